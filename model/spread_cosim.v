// ==============================================================================
//  spread_cosim.v - d_cosim wrapper of the divider-domain logic
// ==============================================================================

`timescale 1ps/1ps

module spread_cosim (
    input  wire [27:0] din,   // {m_frac[19:0], m_int[3:0], spread_en, stop_req, rst_n, clk_div}
    output wire [2:0]  dout   // p[2:0]
);

    gieclk_divider_domain domain (
        .clk_div    (din[0]),
        .rst_n      (din[1]),
        .stop_req   (din[2]),
        .stop_ack   (),
        .m_int      (din[7:4]),
        .m_frac     (din[27:8]),
        .spread_en  (din[3]),
        .p          (dout),
        .count_gray ()
    );

endmodule
