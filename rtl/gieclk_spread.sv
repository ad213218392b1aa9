// ==============================================================================
//  gieclk_spread.sv - triangular down-spread of the divider word
// ==============================================================================

module gieclk_spread #(
    parameter int FRAC_BITS = 20
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 enable,
    input  logic [3:0]           m_int,
    input  logic [FRAC_BITS-1:0] m_frac,
    output logic [3:0]           spread_int,
    output logic [FRAC_BITS-1:0] spread_frac
);

    // ------------------------------------------------------------------------
    //  Profile constants
    // ------------------------------------------------------------------------
    // 250 MHz over 32 kHz is 7812.5 divider cycles. The half period is rounded
    // down to 3906, which gives 32.002 kHz at a 250 MHz reference.
    localparam int HALF_PERIOD = 3906;
    localparam int WORD_BITS   = 4 + FRAC_BITS;
    localparam int GUARD_BITS  = 16;
    localparam int OFFSET_BITS = FRAC_BITS + GUARD_BITS;
    localparam int SCALE_SHIFT = 24;

    // round(2^(GUARD_BITS + SCALE_SHIFT) * 0.005 / HALF_PERIOD)
    localparam logic [23:0] SCALE = 24'd1407465;

    // ------------------------------------------------------------------------
    //  Step per divider cycle
    // ------------------------------------------------------------------------
    // The step carries 16 bits below the fraction LSB so that 3906 steps add
    // to 0.5 % of M within a small part of one LSB.
    logic [WORD_BITS-1:0]     m_word;
    logic [WORD_BITS+23:0]    product;
    logic [OFFSET_BITS-1:0]   step;

    assign m_word  = {m_int, m_frac};
    assign product = m_word * SCALE + (1 << (SCALE_SHIFT - 1));
    assign step    = OFFSET_BITS'(product >> SCALE_SHIFT);

    // ------------------------------------------------------------------------
    //  Triangle
    // ------------------------------------------------------------------------
    logic [12:0]            phase;
    logic [OFFSET_BITS-1:0] offset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            offset <= '0;
        end else if (!enable) begin
            phase  <= '0;
            offset <= '0;
        end else begin
            phase  <= (phase == 13'(2 * HALF_PERIOD - 1)) ? '0 : phase + 13'd1;
            offset <= (phase < 13'(HALF_PERIOD)) ? offset + step : offset - step;
        end
    end

    // ------------------------------------------------------------------------
    //  Spread word
    // ------------------------------------------------------------------------
    // The offset comes off the whole word, so from an integer M the integer
    // part drops by one and the fraction starts near its top.
    logic [WORD_BITS-1:0] spread_word;

    assign spread_word = m_word - WORD_BITS'(offset >> GUARD_BITS);
    assign spread_int  = spread_word[WORD_BITS-1:FRAC_BITS];
    assign spread_frac = spread_word[FRAC_BITS-1:0];

endmodule
