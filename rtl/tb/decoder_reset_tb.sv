// =============================================================================
// decoder_reset_tb.sv  Decoder outputs known through and after reset
// =============================================================================

`timescale 1ns / 1ps

module decoder_reset_tb;

    logic        clk = 1'b0;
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
    int samples = 0;

    decoder dut (.*);

    always #2.5 clk = ~clk;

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
        #0.1 sample();

        // Clock running with unknown inputs while reset holds
        sample_clocks(4);

        // Release between edges with known inputs
        @(negedge clk);
        d               = 8'h80;
        twos_complement = 1'b0;
        test_en         = 1'b0;
        test_sel        = 5'd0;
        standby         = 1'b0;
        power_down      = 1'b0;
        #1 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        sample_clocks(8);

        // Test mode after reset
        test_en  = 1'b1;
        test_sel = 5'd7;
        repeat (2) @(negedge clk);
        sample_clocks(4);

        // Each mode after reset, then back to normal codes
        test_en = 1'b0;
        standby = 1'b1;
        sample_clocks(4);
        standby    = 1'b0;
        power_down = 1'b1;
        sample_clocks(4);
        power_down      = 1'b0;
        twos_complement = 1'b1;
        sample_clocks(4);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
