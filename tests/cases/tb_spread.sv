// ==============================================================================
//  tb_spread.sv - spread word and MASH word per divider cycle
// ==============================================================================

`timescale 1ps/1ps

module tb_spread;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable;
    logic [3:0]  m_int, spread_int, modulus;
    logic [19:0] m_frac, spread_frac;
    logic [3:0]  integer_before;
    logic [19:0] fraction_before;
    int          integer_part, fraction, cycles, spread;

    gieclk_spread #(.FRAC_BITS(20)) profile (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .m_int       (m_int),
        .m_frac      (m_frac),
        .spread_int  (spread_int),
        .spread_frac (spread_frac)
    );

    gieclk_mash #(.FRAC_BITS(20)) mash (
        .clk     (clk),
        .rst_n   (rst_n),
        .run     (1'b1),
        .m_int   (spread_int),
        .m_frac  (spread_frac),
        .modulus (modulus),
        .p       ()
    );

    initial begin
        if (!$value$plusargs("integer=%d", integer_part) || !$value$plusargs("fraction=%d", fraction)
                || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("spread=%d", spread))
            $fatal(1, "integer, fraction, cycles and spread are needed");
        m_int  = 4'(integer_part);
        m_frac = 20'(fraction);
        enable = spread != 0;

        #500 rst_n = 1'b0;
        #1000 rst_n = 1'b1;

        // Row: the word at the MASH inputs before the edge, the modulus after
        repeat (cycles) begin
            #1000 integer_before = spread_int;
            fraction_before = spread_frac;
            clk = 1'b1;
            #1000 $display("ROW word %0d %0d %0d", integer_before, fraction_before, modulus);
            #1000 clk = 1'b0;
            #1000;
        end
        $display("DONE %0d", cycles);
        $finish;
    end

endmodule
