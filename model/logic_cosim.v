// ==============================================================================
//  logic_cosim.v - d_cosim wrapper of the whole logic, with event log
// ==============================================================================

`timescale 1ps/1ps

module logic_cosim (
    input  wire [29:0] din,   // {data[19:0], index[2:0], write, cmp_out, win_lo, win_hi, rst_n, fdiv, ref_clk}
    output wire [26:0] dout   // {band[4:0], range[2:0], icp[4:0], lvl[4:0], en_osc, byp, en_div, en_pfd, pre_en, boost, p[2:0]}
);

    wire        ref_clk = din[0];
    wire        fdiv    = din[1];
    wire        rst_n   = din[2];
    wire        win_hi  = din[3];
    wire        win_lo  = din[4];
    wire        cmp_out = din[5];
    wire        write   = din[6];
    wire [2:0]  index   = din[9:7];
    wire [19:0] data    = din[29:10];

    // --------------------------------------------------------------------------
    //  Register writes
    // --------------------------------------------------------------------------
    // A rising write request becomes one APB write to address 4 x index. The
    // request is sampled on the reference clock, so the bench may change it at
    // any time, but it must hold index and data for at least four cycles.
    reg  [1:0]  write_pipe;
    reg         psel, penable;
    reg  [7:0]  paddr;
    reg  [31:0] pwdata;

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            write_pipe <= 2'b00;
            psel       <= 1'b0;
            penable    <= 1'b0;
            paddr      <= 8'd0;
            pwdata     <= 32'd0;
        end else begin
            write_pipe <= {write_pipe[0], write};
            if (write_pipe == 2'b01) begin
                psel   <= 1'b1;
                paddr  <= {3'd0, index, 2'b00};
                pwdata <= {12'd0, data};
            end else if (psel && !penable) begin
                penable <= 1'b1;
            end else begin
                psel    <= 1'b0;
                penable <= 1'b0;
            end
        end

    // --------------------------------------------------------------------------
    //  Logic under test
    // --------------------------------------------------------------------------
    wire [31:0] prdata;
    wire        pready, pslverr;
    wire [4:0]  band, icp, lvl;
    wire [2:0]  range, p;
    wire        en_bias, en_osc, byp, en_div, en_pump, en_pfd, pre_en, cmp_clk, boost;
    wire        locked, loss_of_lock, cal_fail, end_of_bank, handshake_timeout;

    gieclk_logic logic_top (
        .ref_clk           (ref_clk),
        .fdiv              (fdiv),
        .rst_n             (rst_n),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (1'b1),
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

    assign dout = {band, range, icp, lvl, en_osc, byp, en_div, en_pfd, pre_en, boost, p};

    // --------------------------------------------------------------------------
    //  Event log
    // --------------------------------------------------------------------------
    // One STATUS line per reference cycle in which a watched output or the
    // sequencer state changed, numbered by reference cycle since reset. HOLD
    // lines carry the divider-domain state that standby must keep, and SPREAD
    // lines the integer part of the spread word. The lines go to stdout,
    // since the vlnggen shim frees the Verilator context after set-up and
    // file output then crashes ngspice at exit.
    reg  [31:0] cycle;
    reg  [35:0] status_last;
    reg  [3:0]  spread_last;
    reg         write_error;
    wire [35:0] status = {logic_top.state, band, range, icp, lvl, en_bias, en_osc, byp, en_div, en_pump, en_pfd, pre_en,
                          boost, locked, loss_of_lock, cal_fail, end_of_bank, handshake_timeout, pslverr};
    wire [3:0]  spread_int = logic_top.u_divider.spread_int;

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            cycle       <= 32'd0;
            status_last <= 36'd0;
            spread_last <= 4'd0;
            write_error <= 1'b0;
        end else begin
            cycle <= cycle + 32'd1;

            if (status != status_last || cycle == 32'd0) begin
                status_last <= status;
                $display("STATUS %0d state %0d band %0d range %0d icp %0d lvl %0d en_bias %0d en_osc %0d byp %0d en_div %0d en_pump %0d en_pfd %0d pre_en %0d boost %0d locked %0d loss %0d cal_fail %0d end_of_bank %0d handshake %0d cal_difference %0d vctrl_code %0d band_step %0d recharge %0d m_int %0d m_frac %0d",
                         cycle, logic_top.state, band, range, icp, lvl, en_bias, en_osc, byp, en_div, en_pump, en_pfd, pre_en,
                         boost, locked, loss_of_lock, cal_fail, end_of_bank, handshake_timeout,
                         $signed(logic_top.cal_difference), logic_top.vctrl_code, logic_top.band_step,
                         logic_top.recharge, logic_top.m_int_div, logic_top.m_frac_div);
                if (logic_top.state == 4'd9 || logic_top.state == 4'd10)
                    $display("HOLD %0d state %0d acc1 %0d acc2 %0d carry %0d modulus %0d phase %0d offset %0d count %0d",
                             cycle, logic_top.state,
                             logic_top.u_divider.mash.acc1, logic_top.u_divider.mash.acc2,
                             logic_top.u_divider.mash.carry2_last, logic_top.u_divider.mash.modulus,
                             logic_top.u_divider.spread.phase, logic_top.u_divider.spread.offset,
                             logic_top.u_divider.count);
            end

            if (spread_int != spread_last) begin
                spread_last <= spread_int;
                $display("SPREAD %0d int %0d frac %0d", cycle, spread_int, logic_top.u_divider.spread_frac);
            end

            if (pslverr && !write_error) begin
                write_error <= 1'b1;
                $display("APBERROR %0d address %0d", cycle, paddr);
            end
        end

endmodule
