// ==============================================================================
//  gieclk_mash.sv - MASH 1-1 modulus generator for the divider
// ==============================================================================

module gieclk_mash #(
    parameter int FRAC_BITS = 20
) (
    input  logic                 clk,       // retimed divider output
    input  logic                 rst_n,
    input  logic                 run,       // low holds every state
    input  logic [3:0]           m_int,
    input  logic [FRAC_BITS-1:0] m_frac,
    output logic [3:0]           modulus,   // 8 to 15
    output logic [2:0]           p          // modulus - 8, to the divider
);

    // ------------------------------------------------------------------------
    //  Accumulators
    // ------------------------------------------------------------------------
    logic [FRAC_BITS-1:0] acc1, acc2;
    logic [FRAC_BITS:0]   sum1, sum2;
    logic                 carry2_last;

    // The second stage takes the first stage's residue alone. Adding its
    // carry as well leaves a DC error in the word.
    assign sum1 = {1'b0, acc1} + {1'b0, m_frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[FRAC_BITS-1:0]};

    // ------------------------------------------------------------------------
    //  Noise shaping, c1 + c2 - c2[n-1], -1 to +2
    // ------------------------------------------------------------------------
    logic signed [5:0] next_modulus;

    assign next_modulus = $signed({2'b00, m_int}) + $signed({5'b0, sum1[FRAC_BITS]})
                        + $signed({5'b0, sum2[FRAC_BITS]}) - $signed({5'b0, carry2_last});

    // The divider range is 8 to 15, so the sum is clamped rather than wrapped
    // when a word outside 9 to 13 is programmed.
    logic [3:0] clamped;

    always_comb begin
        if (next_modulus < 6'sd8)
            clamped = 4'd8;
        else if (next_modulus > 6'sd15)
            clamped = 4'd15;
        else
            clamped = next_modulus[3:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            modulus     <= 4'd8;
        end else if (run) begin
            acc1        <= sum1[FRAC_BITS-1:0];
            acc2        <= sum2[FRAC_BITS-1:0];
            carry2_last <= sum2[FRAC_BITS];
            modulus     <= clamped;
        end
    end

    assign p = modulus[2:0];

endmodule
