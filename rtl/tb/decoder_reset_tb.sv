// =============================================================================
// decoder_reset_tb.sv  Decoder outputs known and right through reset
// =============================================================================

`timescale 1ns / 1ps

module decoder_reset_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        rst_n;
    logic [7:0]  d;
    logic        twos_complement;
    logic        test_en;
    logic [4:0]  test_sel;
    logic        standby;
    logic        power_down;
    logic [18:0] q;
    logic        park;
    logic        pwdn;

    int unknowns = 0;
    int failures = 0;
    int samples = 0;

    decoder dut (.*);

    // The clock stops low while clock_on is low.
    always #2.5 if (clock_on || clk) clk = ~clk;

    function automatic logic [18:0] thermometer(logic [7:0] code);
        thermometer[3:0] = code[3:0];
        for (int j = 1; j <= 15; j++)
            thermometer[3 + j] = (code[7:4] >= 4'(j));
    endfunction

    // ---------------------------------------------------------------- checks
    task automatic sample();
        samples++;
        for (int k = 0; k < 19; k++)
            if ($isunknown(q[k]))
                unknowns++;
        if ($isunknown(park))
            unknowns++;
        if ($isunknown(pwdn))
            unknowns++;
    endtask

    task automatic sample_clocks(int clocks);
        repeat (clocks) begin
            @(negedge clk);
            sample();
        end
    endtask

    task automatic expect_outputs(string step, logic [18:0] code, logic parked, logic powered_down);
        sample();
        if (q !== code || park !== parked || pwdn !== powered_down) begin
            failures++;
            $display("%s at %0.1f ns: q = %05h park = %b pwdn = %b, expected %05h %b %b",
                     step, $realtime, q, park, pwdn, code, parked, powered_down);
        end
    endtask

    task automatic expect_parked(string step);
        sample();
        if (q !== '0 || park !== 1'b1) begin
            failures++;
            $display("%s at %0.1f ns: q = %05h park = %b, expected q = 0 and park high", step, $realtime, q, park);
        end
    endtask

    // After a reset with both mode pins low: q = 0 past the first edge, the
    // code of the first edge past the second, park low past the third
    task automatic standby_exit(string step, logic [7:0] first, logic [7:0] second);
        d = first;
        @(negedge clk);
        expect_outputs(step, '0, 1'b1, 1'b0);
        d = second;
        @(negedge clk);
        expect_outputs(step, thermometer(first), 1'b1, 1'b0);
        @(negedge clk);
        expect_outputs(step, thermometer(second), 1'b0, 1'b0);
    endtask

    // Gated clocks
    // Once the inputs are known, neither gated clock may be unknown, and
    // neither may pulse while a mode is held.
    logic gates_watched = 1'b0;
    int   gated_pulses = 0;

    always @(dut.input_clk or dut.output_clk)
        if (gates_watched && $isunknown({dut.input_clk, dut.output_clk})) begin
            failures++;
            $display("gated clock unknown at %0.1f ns", $realtime);
        end

    always @(posedge dut.input_clk or posedge dut.output_clk)
        gated_pulses++;

    task automatic held_mode(string step, logic sleep, logic off);
        logic [7:0] code;
        code       = d;
        standby    = sleep;
        power_down = off;
        d          = ~code;
        repeat (2) @(negedge clk);
        gated_pulses = 0;
        repeat (6) begin
            d = d + 8'd37;
            @(negedge clk);
            expect_outputs(step, '0, 1'b1, off);
        end
        if (gated_pulses != 0) begin
            failures++;
            $display("%s: %0d gated clock pulses while the mode was held", step, gated_pulses);
        end
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        // Power-up: every input unknown, then reset asserted
        rst_n           = 1'bx;
        d               = 'x;
        twos_complement = 1'bx;
        test_en         = 1'bx;
        test_sel        = 'x;
        standby         = 1'bx;
        power_down      = 1'bx;
        #1 rst_n = 1'b0;
        #0.1 expect_outputs("power-up reset", '0, 1'b1, 1'b0);

        // Clock running with unknown inputs while reset holds
        repeat (4) begin
            @(negedge clk);
            expect_outputs("reset, inputs unknown", '0, 1'b1, 1'b0);
        end

        // Release between edges with known inputs
        d               = 8'h80;
        twos_complement = 1'b0;
        test_en         = 1'b0;
        test_sel        = 5'd0;
        standby         = 1'b0;
        power_down      = 1'b0;
        #1 rst_n = 1'b1;
        gates_watched = 1'b1;
        standby_exit("standby exit after reset", 8'h80, 8'h3c);
        sample_clocks(8);

        // Test mode after reset
        test_en  = 1'b1;
        test_sel = 5'd7;
        repeat (2) @(negedge clk);
        expect_outputs("test mode", 19'd1 << 7, 1'b0, 1'b0);
        sample_clocks(4);

        // Each mode held with the codes moving, then back to normal codes
        test_en = 1'b0;
        held_mode("standby held", 1'b1, 1'b0);
        held_mode("power-down held", 1'b0, 1'b1);
        held_mode("both modes held", 1'b1, 1'b1);
        standby         = 1'b0;
        power_down      = 1'b0;
        twos_complement = 1'b1;
        sample_clocks(4);
        twos_complement = 1'b0;

        // Reset during power-down with the clock stopped low: park high and
        // q = 0 from the reset on, power-down again by the third rising edge
        // once the clock runs
        power_down = 1'b1;
        sample_clocks(4);
        clock_on = 1'b0;
        #10 rst_n = 1'b0;
        repeat (5) #1 expect_parked("stopped clock, in reset");
        rst_n = 1'b1;
        repeat (20) #1 expect_parked("stopped clock, after reset");
        clock_on = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #0.5 expect_parked("restarted clock");
        end
        expect_outputs("third edge after restart", '0, 1'b1, 1'b1);
        sample_clocks(4);

        // Power-down left, then a reset with both mode pins low and the clock
        // stopped, and the standby exit once it runs
        power_down = 1'b0;
        sample_clocks(6);
        clock_on = 1'b0;
        #10 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        repeat (10) #1 expect_parked("stopped clock, pins low");
        clock_on = 1'b1;
        standby_exit("standby exit after restart", 8'hc5, 8'h2e);
        sample_clocks(4);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
