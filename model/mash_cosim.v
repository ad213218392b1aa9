// ==============================================================================
//  mash_cosim.v - d_cosim wrapper of the MASH, one vector each way
// ==============================================================================

`timescale 1ps/1ps

module mash_cosim (
    input  wire [26:0] din,   // {m_frac[19:0], m_int[3:0], run, rst_n, clk}
    output wire [2:0]  dout   // p[2:0]
);

    wire [3:0] modulus;

    gieclk_mash #(.FRAC_BITS(20)) mash (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .run     (din[2]),
        .m_int   (din[6:3]),
        .m_frac  (din[26:7]),
        .modulus (modulus),
        .p       (dout)
    );

endmodule
