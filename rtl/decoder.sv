// =============================================================================
// decoder.sv  Binary-to-thermometer decoder with cell test select
// =============================================================================

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic        twos_complement,
    input  logic        test_en,
    input  logic [4:0]  test_sel,
    input  logic        standby,
    input  logic        power_down,
    output logic [18:0] q,
    output logic        park,
    output logic        pwdn
);

    localparam int Cells = 19;

    // Clock gates
    // The input register is enabled from the mode pins, which meet the same
    // setup as d, so it takes the code at the edge where the mode register
    // falls. The output register stops once it has taken q = 0.
    logic standby_mode;
    logic power_down_mode;
    logic quiet;
    logic was_quiet;
    logic input_enable;
    logic output_enable;
    logic input_clk;
    logic output_clk;

    assign quiet         = standby_mode | power_down_mode;
    assign input_enable  = ~(standby | power_down);
    assign output_enable = ~(quiet & was_quiet);

    sg13g2_lgcp_1 input_gate  (.GCLK(input_clk),  .CLK(clk), .GATE(input_enable));
    sg13g2_lgcp_1 output_gate (.GCLK(output_clk), .CLK(clk), .GATE(output_enable));

    // Mode register
    // Reset leaves the macro in standby, so a reset during sleep never
    // turns the bias and the cells on.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            standby_mode    <= 1'b1;
            power_down_mode <= 1'b0;
        end else begin
            standby_mode    <= standby;
            power_down_mode <= power_down;
        end
    end

    // Input register
    logic [7:0] code;
    logic       signed_code;
    logic       test_mode;
    logic [4:0] test_cell;

    always_ff @(posedge input_clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= '0;
            signed_code <= 1'b0;
            test_mode   <= 1'b0;
            test_cell   <= '0;
        end else begin
            code        <= d;
            signed_code <= twos_complement;
            test_mode   <= test_en;
            test_cell   <= test_sel;
        end
    end

    // Two's complement to offset binary
    logic [7:0] offset_code;

    assign offset_code = {code[7] ^ signed_code, code[6:0]};

    // Segment decode
    logic [3:0]  segment;
    logic [14:0] unary;
    logic [18:0] normal;
    logic [18:0] selected;

    assign segment = offset_code[7:4];

    always_comb begin
        for (int j = 1; j <= 15; j++)
            unary[j-1] = (segment >= 4'(j));
    end

    assign normal = {unary, offset_code[3:0]};

    always_comb begin
        for (int k = 0; k < Cells; k++)
            selected[k] = (test_cell == 5'(k));
    end

    // Output register
    // The cells see only register outputs, so no decode hazard reaches the
    // latches. Reset and either mode hold q = 0, and park keeps the cells off.
    always_ff @(posedge output_clk or negedge rst_n) begin
        if (!rst_n)
            q <= '0;
        else
            q <= quiet ? '0 : (test_mode ? selected : normal);
    end

    // Mode sequence
    logic was_power_down;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            was_quiet      <= 1'b1;
            was_power_down <= 1'b0;
            park           <= 1'b1;
            pwdn           <= 1'b0;
        end else begin
            was_quiet      <= quiet;
            was_power_down <= power_down_mode;
            // park falls one clock after q resumes, so the latches already
            // hold real codes when the switches are released
            park           <= quiet | was_quiet;
            // pwdn rises one clock after q is forced low, so every latch has
            // taken q = 0 before the clock tree is held
            pwdn           <= power_down_mode & was_power_down;
        end
    end

endmodule
