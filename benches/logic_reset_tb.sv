// ==============================================================================
//  logic_reset_tb.sv - unknown outputs of gieclk_logic after reset
// ==============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int RESET_CYCLES   = 20;
    localparam int RUN_CYCLES     = 33400;
    localparam int STANDBY_CYCLE  = 30400;
    localparam int WAKE_CYCLE     = 31400;
    localparam int SIGNALS        = 22;

    // ------------------------------------------------------------------------
    //  Clocks and stimulus
    // ------------------------------------------------------------------------
    // fdiv runs from time zero at its own period, unrelated to the reference,
    // so the divider domain leaves reset on its own edges.
    logic        ref_clk = 1'b0;
    logic        fdiv    = 1'b0;
    logic        rst_n   = 1'b1;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = 8'h00;
    logic [31:0] pwdata  = '0;
    logic        win_hi  = 1'b0;
    logic        win_lo  = 1'b0;
    logic        cmp_out = 1'b1;

    always #2.0  ref_clk = ~ref_clk;
    always #2.05 fdiv    = ~fdiv;

    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [4:0]  band, icp, lvl;
    logic [2:0]  range, p;
    logic        en_bias, en_osc, byp, en_div, en_pump, en_pfd, pre_en, cmp_clk, boost;
    logic        locked, loss_of_lock, cal_fail, end_of_bank, handshake_timeout;

    gieclk_logic dut (
        .ref_clk           (ref_clk),
        .fdiv              (fdiv),
        .rst_n             (rst_n),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .paddr             (paddr),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .pslverr           (pslverr),
        .win_hi            (win_hi),
        .win_lo            (win_lo),
        .cmp_out           (cmp_out),
        .band              (band),
        .range             (range),
        .icp               (icp),
        .lvl               (lvl),
        .en_bias           (en_bias),
        .en_osc            (en_osc),
        .byp               (byp),
        .en_div            (en_div),
        .en_pump           (en_pump),
        .en_pfd            (en_pfd),
        .pre_en            (pre_en),
        .cmp_clk           (cmp_clk),
        .boost             (boost),
        .p                 (p),
        .locked            (locked),
        .loss_of_lock      (loss_of_lock),
        .cal_fail          (cal_fail),
        .end_of_bank       (end_of_bank),
        .handshake_timeout (handshake_timeout)
    );

    // ------------------------------------------------------------------------
    //  Unknown bits
    // ------------------------------------------------------------------------
    // Each output bit is reported once, the first time it reads X or Z.
    logic seen [SIGNALS][32];
    int   samples = 0;

    task automatic check(input int index, input string name, input logic [31:0] value, input int width);
        for (int position = 0; position < width; position++)
            if ((value[position] === 1'bx || value[position] === 1'bz) && !seen[index][position]) begin
                seen[index][position] = 1'b1;
                $display("UNKNOWN %s %0d %0t", name, position, $time);
            end
    endtask

    task automatic check_outputs;
        check(0,  "prdata",            prdata,                  32);
        check(1,  "pready",            32'(pready),             1);
        check(2,  "pslverr",           32'(pslverr),            1);
        check(3,  "band",              32'(band),               5);
        check(4,  "range",             32'(range),              3);
        check(5,  "icp",               32'(icp),                5);
        check(6,  "lvl",               32'(lvl),                5);
        check(7,  "en_bias",           32'(en_bias),            1);
        check(8,  "en_osc",            32'(en_osc),             1);
        check(9,  "en_pump",           32'(en_pump),            1);
        check(10, "en_pfd",            32'(en_pfd),             1);
        check(11, "pre_en",            32'(pre_en),             1);
        check(12, "cmp_clk",           32'(cmp_clk),            1);
        check(13, "boost",             32'(boost),              1);
        check(14, "p",                 32'(p),                  3);
        check(15, "locked",            32'(locked),             1);
        check(16, "loss_of_lock",      32'(loss_of_lock),       1);
        check(17, "cal_fail",          32'(cal_fail),           1);
        check(18, "end_of_bank",       32'(end_of_bank),        1);
        check(19, "en_div",            32'(en_div),             1);
        check(20, "handshake_timeout", 32'(handshake_timeout),  1);
        check(21, "byp",               32'(byp),                1);
        samples++;
    endtask

    // ------------------------------------------------------------------------
    //  APB
    // ------------------------------------------------------------------------
    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel   = 1'b1;
        pwrite = write;
        paddr  = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    //  Run
    // ------------------------------------------------------------------------
    // Outputs are read on every falling reference edge from the assertion of
    // reset on. Reads walk the register map, so every prdata path is checked.
    int          cycle   = 0;
    logic [15:0] visited = '0;

    always @(negedge ref_clk)
        if (rst_n)
            visited[dut.state] = 1'b1;

    initial begin
        foreach (seen[index, position])
            seen[index][position] = 1'b0;

        #1 rst_n = 1'b0;
        fork
            forever begin
                @(negedge ref_clk);
                check_outputs();
                cycle++;
            end
            begin
                repeat (RESET_CYCLES) @(negedge ref_clk);
                rst_n = 1'b1;

                while (cycle < STANDBY_CYCLE)
                    apb(1'b0, 8'((cycle / 3) % 10 * 4), '0);
                apb(1'b1, 8'h00, 32'h0000_0003);
                while (cycle < WAKE_CYCLE)
                    apb(1'b0, 8'h14, '0);
                apb(1'b1, 8'h00, 32'h0000_0001);
                while (cycle < RUN_CYCLES)
                    apb(1'b0, 8'((cycle / 3) % 10 * 4), '0);

                $display("VISITED %0d", visited);
                $display("SAMPLES %0d", samples);
                $display("END");
                $finish;
            end
        join
    end

endmodule
