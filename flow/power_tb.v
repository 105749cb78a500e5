// =============================================================================
// power_tb.v  Routed decoder on the sine table, in or out of a mode
// =============================================================================

`timescale 1ns / 1ps

module power_tb;

    localparam integer Codes  = 128;
    localparam integer WarmUp = 16;
    localparam integer Entry  = 8;

    reg        clk = 1'b0;
    reg        clock_on = 1'b1;
    reg        rst_n = 1'b0;
    reg  [7:0] d = 8'd0;
    reg        twos_complement = 1'b0;
    reg        test_en = 1'b0;
    reg  [4:0] test_sel = 5'd0;
    reg        standby = 1'b0;
    reg        power_down = 1'b0;
    wire [18:0] q;
    wire       park;
    wire       pwdn;

    reg  [7:0] table_codes [0:Codes-1];
    integer    periods;
    integer    clock;
    integer    mismatches = 0;

    // Activity
    integer    sleep;
    integer    off;
    integer    held;
    integer    stopped;

    decoder dut (.clk(clk), .rst_n(rst_n), .d(d), .twos_complement(twos_complement), .test_en(test_en),
                 .test_sel(test_sel), .standby(standby), .power_down(power_down), .q(q), .park(park), .pwdn(pwdn));

    // The clock stops low once clock_on falls.
    always #2.5 if (clock_on || clk) clk = ~clk;

    function [18:0] thermometer(input [7:0] code);
        integer j;
        begin
            thermometer[3:0] = code[3:0];
            for (j = 1; j <= 15; j = j + 1)
                thermometer[3 + j] = (code[7:4] >= j);
        end
    endfunction

    // Outputs expected in the dumped clocks
    function outputs_right(input integer clock);
        begin
            if (sleep || off)
                outputs_right = q === 19'd0 && park === 1'b1 && pwdn === (off != 0);
            else
                outputs_right = q === thermometer(table_codes[(clock - 2) % Codes]) && park === 1'b0 && pwdn === 1'b0;
        end
    endfunction

    // A mode is entered Entry clocks ahead of the dump, so that q, park and
    // pwdn have settled in it, and a stopped clock falls for the last time
    // before it. Codes change 0.3 ns after each rising edge, as the benches
    // and the constraints have them.
    initial begin
        $readmemh("codes.hex", table_codes);
        if (!$value$plusargs("periods=%d", periods)) periods = 4;
        if (!$value$plusargs("standby=%d", sleep)) sleep = 0;
        if (!$value$plusargs("power_down=%d", off)) off = 0;
        if (!$value$plusargs("held=%d", held)) held = 0;
        if (!$value$plusargs("stopped=%d", stopped)) stopped = 0;
        if (^table_codes[Codes-1] === 1'bx) begin
            $display("power_tb: the code table is not whole");
            $finish;
        end

        #7.3 rst_n = 1'b1;
        for (clock = 0; clock < WarmUp + periods * Codes; clock = clock + 1) begin
            if (clock == WarmUp - Entry) begin
                standby    = sleep != 0;
                power_down = off != 0;
            end
            if (clock == WarmUp - 1 && stopped)
                clock_on = 1'b0;
            if (clock == WarmUp) begin
                $dumpfile("decoder.vcd");
                $dumpvars(0, dut);
            end
            if (clock >= WarmUp && !outputs_right(clock))
                mismatches = mismatches + 1;
            if (!held || clock < WarmUp)
                d = table_codes[clock % Codes];
            if (clock_on)
                @(posedge clk);
            else
                #4.7;
            #0.3;
        end
        $display("power_tb: standby %0d, power_down %0d, data held %0d, clock stopped %0d, %0d periods of %0d codes, %0d mismatches",
                 sleep, off, held, stopped, periods, Codes, mismatches);
        $finish;
    end

endmodule
