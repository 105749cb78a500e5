// =============================================================================
// power_tb.v  Routed decoder running the sine code table
// =============================================================================

`timescale 1ns / 1ps

module power_tb;

    localparam integer Codes  = 128;
    localparam integer WarmUp = 16;

    reg        clk = 1'b0;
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

    decoder dut (.clk(clk), .rst_n(rst_n), .d(d), .twos_complement(twos_complement), .test_en(test_en),
                 .test_sel(test_sel), .standby(standby), .power_down(power_down), .q(q), .park(park), .pwdn(pwdn));

    always #2.5 clk = ~clk;

    function [18:0] thermometer(input [7:0] code);
        integer j;
        begin
            thermometer[3:0] = code[3:0];
            for (j = 1; j <= 15; j = j + 1)
                thermometer[3 + j] = (code[7:4] >= j);
        end
    endfunction

    // Codes change 0.3 ns after each rising edge, as the benches and the
    // constraints have them.
    initial begin
        $readmemh("codes.hex", table_codes);
        if (!$value$plusargs("periods=%d", periods)) periods = 4;
        if (^table_codes[Codes-1] === 1'bx) begin
            $display("power_tb: the code table is not whole");
            $finish;
        end

        #7.3 rst_n = 1'b1;
        for (clock = 0; clock < WarmUp + periods * Codes; clock = clock + 1) begin
            if (clock == WarmUp) begin
                $dumpfile("decoder.vcd");
                $dumpvars(0, dut);
            end
            // q holds the code set two clocks before, with both modes off
            if (clock >= WarmUp && (q !== thermometer(table_codes[(clock - 2) % Codes]) || park !== 1'b0
                                    || pwdn !== 1'b0))
                mismatches = mismatches + 1;
            d = table_codes[clock % Codes];
            @(posedge clk);
            #0.3;
        end
        $display("power_tb: %0d periods of %0d codes, %0d mismatches", periods, Codes, mismatches);
        $finish;
    end

endmodule
