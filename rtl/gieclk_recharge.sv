// ==============================================================================
//  gieclk_recharge.sv - band-step recharge from search and calibration
// ==============================================================================

module gieclk_recharge #(
    parameter logic [4:0] RESET_LEVEL = 5'd12
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [5:0]         band_step,    // counts between adjacent bands in 256 cycles
    input  logic signed [15:0] difference,   // calibration counts across the window in 4096 cycles
    output logic [4:0]         level
);

    // ------------------------------------------------------------------------
    //  Ladder codes of one band step
    // ------------------------------------------------------------------------
    // The window spans 31 ladder codes, so one band step is
    // 31 * (band_step / 256) / (difference / 4096) = 496 band_step / difference
    // codes, rounded as (992 band_step + difference) / (2 difference) and
    // clamped to 31. A difference under one is taken as one.
    logic [23:0] numerator;
    logic [23:0] denominator;
    logic [23:0] remainder;
    logic [23:0] divisor;
    logic [14:0] gain;
    logic [4:0]  quotient;
    logic [2:0]  bit_index;
    logic        busy;

    assign gain        = (difference < 16'sd1) ? 15'd1 : difference[14:0];
    assign numerator   = 24'd992 * 24'(band_step) + 24'(gain);
    assign denominator = {8'd0, gain, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            bit_index <= '0;
            level     <= RESET_LEVEL;
        end else if (start) begin
            if (numerator >= denominator << 5) begin
                busy  <= 1'b0;
                level <= 5'd31;
            end else begin
                busy      <= 1'b1;
                remainder <= numerator;
                divisor   <= denominator << 4;
                quotient  <= '0;
                bit_index <= 3'd4;
            end
        end else if (busy) begin
            if (remainder >= divisor) begin
                remainder           <= remainder - divisor;
                quotient[bit_index] <= 1'b1;
            end
            divisor <= divisor >> 1;
            if (bit_index == 3'd0) begin
                busy  <= 1'b0;
                level <= (remainder >= divisor) ? (quotient | 5'd1) : quotient;
            end else begin
                bit_index <= bit_index - 3'd1;
            end
        end
    end

endmodule
