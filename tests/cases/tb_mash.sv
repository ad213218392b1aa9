// ==============================================================================
//  tb_mash.sv - MASH words, one row per divider cycle
// ==============================================================================

`timescale 1ps/1ps

module tb_mash;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  m_int;
    logic [19:0] m_frac;
    logic [3:0]  modulus;
    logic [2:0]  p;
    int          integer_part, fraction, cycles;

    gieclk_mash #(.FRAC_BITS(20)) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .run     (1'b1),
        .m_int   (m_int),
        .m_frac  (m_frac),
        .modulus (modulus),
        .p       (p)
    );

    initial begin
        if (!$value$plusargs("integer=%d", integer_part) || !$value$plusargs("fraction=%d", fraction)
                || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "integer, fraction and cycles are needed");
        m_int  = 4'(integer_part);
        m_frac = 20'(fraction);

        #500 rst_n = 1'b0;
        #1000 rst_n = 1'b1;

        repeat (cycles) begin
            #1000 clk = 1'b1;
            #1000 $display("ROW word %0d %0d", modulus, p);
            #1000 clk = 1'b0;
            #1000;
        end
        $display("DONE %0d", cycles);
        $finish;
    end

endmodule
