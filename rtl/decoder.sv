// =============================================================================
// decoder.sv  Binary-to-thermometer decoder with cell test select
// =============================================================================

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic        test_en,
    input  logic [4:0]  test_sel,
    output logic [18:0] q
);

    localparam int Cells = 19;

    // Input register
    logic [7:0] code;
    logic       test_mode;
    logic [4:0] test_cell;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= '0;
            test_mode <= 1'b0;
            test_cell <= '0;
        end else begin
            code      <= d;
            test_mode <= test_en;
            test_cell <= test_sel;
        end
    end

    // Segment decode
    logic [3:0]  segment;
    logic [14:0] unary;
    logic [18:0] normal;
    logic [18:0] selected;

    assign segment = code[7:4];

    always_comb begin
        for (int j = 1; j <= 15; j++)
            unary[j-1] = (segment >= 4'(j));
    end

    assign normal = {unary, code[3:0]};

    always_comb begin
        for (int k = 0; k < Cells; k++)
            selected[k] = (test_cell == 5'(k));
    end

    // Output register
    // The cells see only register outputs, so no decode hazard reaches the
    // latches. Reset steers every cell to outn.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= '0;
        else
            q <= test_mode ? selected : normal;
    end

endmodule
