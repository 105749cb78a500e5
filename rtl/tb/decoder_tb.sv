// =============================================================================
// decoder_tb.sv  Self-checking decoder bench against a reference model
// =============================================================================

`timescale 1ns / 1ps

module decoder_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  d = 8'hff;
    logic        twos_complement = 1'b0;
    logic        test_en = 1'b0;
    logic [4:0]  test_sel = '0;
    logic        standby = 1'b0;
    logic        power_down = 1'b0;
    logic [18:0] q;
    logic        park;
    logic        pwdn;

    int failures = 0;
    int checks = 0;

    decoder dut (.*);

    always #2.5 clk = ~clk;

    // Reference model
    // A two's complement code c is offset binary c + 128, modulo 256.
    function automatic logic [18:0] reference(logic [7:0] code, logic signed_code, logic enable,
                                              logic [4:0] select, logic quiet);
        logic [14:0] unary;
        logic [7:0]  level;
        if (quiet)
            return '0;
        if (enable)
            return (select < 19) ? (19'd1 << select) : '0;
        level = signed_code ? 8'(int'(code) + 128) : code;
        unary = 15'h7fff >> (15 - level[7:4]);
        if (level[7:4] == 0)
            unary = '0;
        return {unary, level[3:0]};
    endfunction

    // Inputs taken at each rising edge, newest first. Outputs after edge n
    // answer the inputs taken at edge n - 1, and the mode outputs also those
    // taken at edge n - 2. Reset stands for a standby request already taken.
    logic [18:0] expected_q;
    logic        quiet_1, quiet_2, power_down_1, power_down_2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected_q   <= '0;
            quiet_1      <= 1'b1;
            quiet_2      <= 1'b1;
            power_down_1 <= 1'b0;
            power_down_2 <= 1'b0;
        end else begin
            expected_q   <= reference(d, twos_complement, test_en, test_sel, standby | power_down);
            quiet_1      <= standby | power_down;
            quiet_2      <= quiet_1;
            power_down_1 <= power_down;
            power_down_2 <= power_down_1;
        end
    end

    logic [18:0] staged_q;
    logic        staged_park, staged_pwdn;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            staged_q      <= '0;
            staged_park   <= 1'b1;
            staged_pwdn   <= 1'b0;
        end else begin
            staged_q      <= expected_q;
            staged_park   <= quiet_1 | quiet_2;
            staged_pwdn   <= power_down_1 & power_down_2;
        end
    end

    // Gated registers
    // The input register holds at every edge that sees a mode pin high, and
    // the output register once q = 0 has been taken. Each gated clock must
    // pulse exactly at the edges where its register is open.
    logic [14:0] held_inputs;
    logic        input_open, output_open;
    int          input_pulses = 0;
    int          output_pulses = 0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held_inputs <= '0;
        else if (!(standby | power_down))
            held_inputs <= {d, twos_complement, test_en, test_sel};
    end

    always @(posedge clk) begin
        input_open  = !(standby | power_down);
        output_open = !(quiet_1 & quiet_2);
    end

    always @(posedge dut.input_clk) input_pulses++;
    always @(posedge dut.output_clk) output_pulses++;

    // Checks at each falling edge
    always @(negedge clk) begin
        checks++;
        if (q !== staged_q || park !== staged_park || pwdn !== staged_pwdn) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0.1f ns: q = %05h park = %b pwdn = %b, expected %05h %b %b",
                         $realtime, q, park, pwdn, staged_q, staged_park, staged_pwdn);
        end
        if ({dut.code, dut.signed_code, dut.test_mode, dut.test_cell} !== held_inputs
            || input_pulses != int'(input_open) || output_pulses != int'(output_open)) begin
            failures++;
            if (failures <= 10)
                $display("gating mismatch at %0.1f ns: inputs %04h, expected %04h, pulses %0d %0d, expected %0d %0d",
                         $realtime, {dut.code, dut.signed_code, dut.test_mode, dut.test_cell}, held_inputs,
                         input_pulses, output_pulses, input_open, output_open);
        end
        input_pulses  = 0;
        output_pulses = 0;
    end

    // Stimulus, changed on falling edges
    task automatic apply(logic [7:0] code, logic signed_code, logic enable, logic [4:0] select,
                         logic sleep, logic off);
        @(negedge clk);
        d               = code;
        twos_complement = signed_code;
        test_en         = enable;
        test_sel        = select;
        standby         = sleep;
        power_down      = off;
    endtask

    int unsigned state = 32'h1234_5678;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (int code = 0; code < 256; code++)
            apply(8'(code), 1'b0, 1'b0, 5'd0, 1'b0, 1'b0);

        for (int code = -128; code < 128; code++)
            apply(8'(code), 1'b1, 1'b0, 5'd0, 1'b0, 1'b0);

        for (int select = 0; select < 32; select++)
            apply(8'hff, 1'b0, 1'b1, 5'(select), 1'b0, 1'b0);

        // Each mode entered and left under a ramp, one clock and four clocks long
        for (int length = 1; length <= 4; length += 3) begin
            for (int mode = 0; mode < 3; mode++) begin
                for (int step = 0; step < 6 + length; step++)
                    apply(8'(17 * step), 1'b0, 1'b0, 5'd0,
                          (step >= 3 && step < 3 + length) && mode != 1,
                          (step >= 3 && step < 3 + length) && mode != 0);
            end
        end

        // Fixed-seed xorshift, so every run is the same. A mode request is
        // held for several clocks as it would be in use.
        for (int step = 0; step < 4000; step++) begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            apply(state[7:0], state[15], state[8] & state[9], state[14:10],
                  state[16] & state[17] & state[18], state[16] & state[17] & ~state[18]);
            if (state[16] & state[17])
                repeat (int'(state[20:19])) apply(state[7:0], state[15], 1'b0, 5'd0,
                                                  state[18], ~state[18]);
        end

        // Reset in the middle of a run, with a mode asserted, then left with
        // both pins low
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) apply(8'h5a, 1'b0, 1'b0, 5'd0, 1'b1, 1'b1);
        @(negedge clk);
        rst_n = 1'b1;
        for (int code = 255; code >= 0; code--)
            apply(8'(code), 1'b0, 1'b0, 5'd0, 1'b0, 1'b0);

        // Reset with power-down held through the release, so that pwdn
        // rises at the third edge, then power-down left
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) apply(8'ha5, 1'b0, 1'b0, 5'd0, 1'b0, 1'b1);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (6) apply(8'h3c, 1'b1, 1'b0, 5'd0, 1'b0, 1'b1);
        for (int code = 0; code < 64; code++)
            apply(8'(5 * code), 1'b1, 1'b0, 5'd0, 1'b0, 1'b0);

        repeat (3) @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
