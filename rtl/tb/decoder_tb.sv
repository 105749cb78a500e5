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
    // taken at edge n - 2.
    logic [18:0] expected_q;
    logic        quiet_1, quiet_2, power_down_1, power_down_2;
    logic        expected_park, expected_pwdn;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected_q   <= '0;
            quiet_1      <= 1'b0;
            quiet_2      <= 1'b0;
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
            staged_park   <= 1'b0;
            staged_pwdn   <= 1'b0;
        end else begin
            staged_q      <= expected_q;
            staged_park   <= quiet_1 | quiet_2;
            staged_pwdn   <= power_down_1 & power_down_2;
        end
    end

    always @(negedge clk) begin
        checks++;
        if (q !== staged_q || park !== staged_park || pwdn !== staged_pwdn) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ps: q = %05h park = %b pwdn = %b, expected %05h %b %b",
                         $time, q, park, pwdn, staged_q, staged_park, staged_pwdn);
        end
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

        // Reset in the middle of a run, with a mode asserted
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) apply(8'h5a, 1'b0, 1'b0, 5'd0, 1'b1, 1'b1);
        @(negedge clk);
        rst_n = 1'b1;
        for (int code = 255; code >= 0; code--)
            apply(8'(code), 1'b0, 1'b0, 5'd0, 1'b0, 1'b0);

        repeat (3) @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
