// =============================================================================
// decoder_tb.sv  Self-checking decoder bench against a reference model
// =============================================================================

`timescale 1ns / 1ps

module decoder_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  d = 8'hff;
    logic        test_en = 1'b0;
    logic [4:0]  test_sel = '0;
    logic [18:0] q;

    int failures = 0;
    int checks = 0;

    decoder dut (.*);

    always #2.5 clk = ~clk;

    // Reference model
    function automatic logic [18:0] reference(logic [7:0] code, logic enable, logic [4:0] select);
        logic [14:0] unary;
        if (enable)
            return (select < 19) ? (19'd1 << select) : '0;
        unary = 15'h7fff >> (15 - code[7:4]);
        if (code[7:4] == 0)
            unary = '0;
        return {unary, code[3:0]};
    endfunction

    // Two register stages, as the decoder's output is one clock after its input
    logic [18:0] staged, expected;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            staged   <= '0;
            expected <= '0;
        end else begin
            staged   <= reference(d, test_en, test_sel);
            expected <= staged;
        end
    end

    always @(negedge clk) begin
        checks++;
        if (q !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ps: q = %05h, expected %05h", $time, q, expected);
        end
    end

    // Stimulus, changed on falling edges
    task automatic apply(logic [7:0] code, logic enable, logic [4:0] select);
        @(negedge clk);
        d        = code;
        test_en  = enable;
        test_sel = select;
    endtask

    int unsigned state = 32'h1234_5678;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (int code = 0; code < 256; code++)
            apply(8'(code), 1'b0, 5'd0);

        for (int select = 0; select < 32; select++)
            apply(8'hff, 1'b1, 5'(select));

        // Fixed-seed xorshift, so every run is the same
        for (int step = 0; step < 4000; step++) begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            apply(state[7:0], state[8] & state[9], state[14:10]);
        end

        // Reset in the middle of a run
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) apply(8'h5a, 1'b0, 5'd0);
        @(negedge clk);
        rst_n = 1'b1;
        for (int code = 255; code >= 0; code--)
            apply(8'(code), 1'b0, 5'd0);

        repeat (3) @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
