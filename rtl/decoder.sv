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

    // Input register
    logic [7:0] code;
    logic       signed_code;
    logic       test_mode;
    logic [4:0] test_cell;
    logic       standby_mode;
    logic       power_down_mode;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code            <= '0;
            signed_code     <= 1'b0;
            test_mode       <= 1'b0;
            test_cell       <= '0;
            standby_mode    <= 1'b0;
            power_down_mode <= 1'b0;
        end else begin
            code            <= d;
            signed_code     <= twos_complement;
            test_mode       <= test_en;
            test_cell       <= test_sel;
            standby_mode    <= standby;
            power_down_mode <= power_down;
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
    // latches. Reset steers every cell to outn, and so does either mode.
    logic quiet;
    logic was_quiet;
    logic was_power_down;

    assign quiet = standby_mode | power_down_mode;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q              <= '0;
            was_quiet      <= 1'b0;
            was_power_down <= 1'b0;
            park           <= 1'b0;
            pwdn           <= 1'b0;
        end else begin
            q              <= quiet ? '0 : (test_mode ? selected : normal);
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
