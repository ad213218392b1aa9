// ==============================================================================
//  gieclk_divider_domain.sv - MASH, spread and count on the divider clock
// ==============================================================================

module gieclk_divider_domain (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        stop_req,
    output logic        stop_ack,
    input  logic [3:0]  m_int,
    input  logic [19:0] m_frac,
    input  logic        spread_en,
    output logic [2:0]  p,
    output logic [11:0] count_gray
);

    // ------------------------------------------------------------------------
    //  Reset and stop request
    // ------------------------------------------------------------------------
    logic rst_sync_n;
    logic stop_sync;

    gieclk_sync #(.WIDTH(1)) reset_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (rst_sync_n)
    );

    gieclk_sync #(.WIDTH(1)) stop_request_sync (
        .clk   (clk_div),
        .rst_n (rst_sync_n),
        .d     (stop_req),
        .q     (stop_sync)
    );

    // ------------------------------------------------------------------------
    //  Clock gate and acknowledge
    // ------------------------------------------------------------------------
    // The acknowledge is taken one edge after the synchronised request, on the
    // first edge that the gate already blocks. The ring may be disabled only
    // after that, so a runt or late edge from the decaying ring never reaches
    // the held state.
    logic clk_gated;

    gieclk_clock_gate gate (
        .clk       (clk_div),
        .enable    (!stop_sync),
        .clk_gated (clk_gated)
    );

    always_ff @(posedge clk_div or negedge rst_sync_n) begin
        if (!rst_sync_n)
            stop_ack <= 1'b0;
        else
            stop_ack <= stop_sync;
    end

    // ------------------------------------------------------------------------
    //  Spread profile and MASH
    // ------------------------------------------------------------------------
    // m_int, m_frac and spread_en arrive unsynchronised from the reference
    // domain. They may change only while stop_ack is high, so their paths into
    // this domain are static and can be excluded from timing.
    logic [3:0]  spread_int;
    logic [19:0] spread_frac;

    gieclk_spread #(.FRAC_BITS(20)) spread (
        .clk         (clk_gated),
        .rst_n       (rst_sync_n),
        .enable      (spread_en),
        .m_int       (m_int),
        .m_frac      (m_frac),
        .spread_int  (spread_int),
        .spread_frac (spread_frac)
    );

    gieclk_mash #(.FRAC_BITS(20)) mash (
        .clk     (clk_gated),
        .rst_n   (rst_sync_n),
        .run     (1'b1),
        .m_int   (spread_int),
        .m_frac  (spread_frac),
        .modulus (),
        .p       (p)
    );

    // ------------------------------------------------------------------------
    //  Divider cycle count
    // ------------------------------------------------------------------------
    // Only the Gray register leaves the domain, so one bit changes per edge.
    logic [11:0] count;
    logic [11:0] count_next;

    assign count_next = count + 12'd1;

    always_ff @(posedge clk_gated or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            count      <= '0;
            count_gray <= '0;
        end else begin
            count      <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule
