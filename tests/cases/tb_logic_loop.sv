// ==============================================================================
//  tb_logic_loop.sv - gieclk_logic around an ideal behavioural loop
// ==============================================================================

`timescale 1ns/1ps

module tb_logic_loop;

    logic        ref_clk = 1'b0;
    logic        fdiv    = 1'b0;
    logic        rst_n   = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        win_hi  = 1'b0;
    logic        win_lo  = 1'b0;
    logic        cmp_out = 1'b0;
    logic [4:0]  band, icp, lvl;
    logic [2:0]  range, p;
    logic        en_bias, en_osc, byp, en_div, en_pump, en_pfd, pre_en, cmp_clk, boost;
    logic        locked, loss_of_lock, cal_fail, end_of_bank, handshake_timeout;
    int          rows = 0;

    gieclk_logic dut (.*);

    always #2 ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------
    //  Ring and loop
    // ------------------------------------------------------------------------
    // fdiv over the reference is the range's current times 2 % a band times
    // 5 % across the window (v from 0 to 1), scaled by a drift factor. With
    // the loop closed, v goes at once to where that ratio is one.
    real drift = 1.0;
    real v     = 0.5;
    real ratio = 1.0;
    real range_scale [8] = '{0.58, 0.68, 0.80, 0.93, 1.09, 1.27, 1.48, 1.73};

    function automatic real ring(input int range_code, input int band_code, input real control);
        return drift * range_scale[range_code] * (1.0 + 0.02 * (band_code - 15)) * (1.0 + 0.05 * (control - 0.5));
    endfunction

    always @(posedge ref_clk) begin
        if (pre_en)
            v = lvl / 31.0;
        else if (en_pfd)
            v = 0.5 + (1.0 / ring(range, band, 0.5) - 1.0) / 0.05;
        if (v > 1.3)  v = 1.3;
        if (v < -0.3) v = -0.3;
        ratio = ring(range, band, v);
    end

    always @(posedge cmp_clk) begin
        win_hi  <= #0.5 (v > 1.0);
        win_lo  <= #0.5 (v < 0.0);
        cmp_out <= #0.5 (v > lvl / 31.0);
    end

    always begin
        if (!en_osc || !en_div) begin
            fdiv = 1'b0;
            @(posedge ref_clk);
        end else begin
            #(2.0 / ratio) fdiv = ~fdiv;
        end
    end

    // ------------------------------------------------------------------------
    //  Rows
    // ------------------------------------------------------------------------
    logic [3:0] last_state = '0;

    always @(negedge ref_clk)
        if (dut.state != last_state) begin
            $display("ROW state %0d %0d", $time / 1000, dut.state);
            rows++;
            last_state = dut.state;
        end

    always @(band) begin
        $display("ROW band %0d %0d", $time / 1000, band);
        rows++;
    end

    always @(boost) begin
        $display("ROW boost %0d %0d", $time / 1000, boost);
        rows++;
    end

    // Bypass after each reference edge and enable writes on the edge that
    // takes them, edges counted from the reset release
    int   edge_count  = -1;
    logic bypass_last = 1'bx;

    always @(posedge ref_clk)
        if (rst_n) begin
            edge_count = edge_count + 1;
            if (psel && penable && pwrite && paddr == 8'h00) begin
                $display("ROW enable %0d %0d", edge_count, pwdata[0]);
                rows++;
            end
        end

    always @(negedge ref_clk)
        if (edge_count >= 0 && byp !== bypass_last) begin
            $display("ROW byp %0d %0d", edge_count, byp);
            rows++;
            bypass_last = byp;
        end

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

    task automatic report(input string tag, input logic [7:0] address);
        apb(1'b0, address, '0);
        $display("ROW %s %0d %0d", tag, $time / 1000, $signed(prdata));
        rows++;
    endtask

    // ------------------------------------------------------------------------
    //  Cold start, drift, standby and wake
    // ------------------------------------------------------------------------
    // M_INT is written to 10 during the search; the start-up keeps 12.
    // Reset is released between edges, so that the first edge is certain.
    initial begin
        #11 rst_n = 1'b1;
        repeat (19400) @(negedge ref_clk);
        apb(1'b1, 8'h04, 32'd10);
        $display("ROW mdiv %0d %0d", dut.state, dut.m_int_div);
        rows++;
        repeat (12000) @(negedge ref_clk);
        $display("ROW mdiv %0d %0d", dut.state, dut.m_int_div);
        rows++;
        report("status", 8'h14);
        report("codes", 8'h18);
        report("caldiff", 8'h1C);
        report("step", 8'h20);

        // the ring slows by 4 % over 20 us
        repeat (5000) begin
            @(negedge ref_clk);
            drift = drift - 0.04 / 5000;
        end
        repeat (2000) @(negedge ref_clk);
        report("status", 8'h14);

        apb(1'b1, 8'h00, 32'h3);
        repeat (400) @(negedge ref_clk);
        report("codes", 8'h18);

        // 1 % faster while in standby
        drift = drift + 0.01;
        apb(1'b1, 8'h00, 32'h1);
        repeat (3000) @(negedge ref_clk);
        report("status", 8'h14);

        // enable written 0 then 1, on to the band search
        if ($test$plusargs("restart")) begin
            apb(1'b1, 8'h00, 32'h0);
            repeat (20) @(negedge ref_clk);
            apb(1'b1, 8'h00, 32'h1);
            repeat (20200) @(negedge ref_clk);
        end

        $display("ROW end %0d %0d", edge_count, byp);
        rows++;
        $display("DONE %0d", rows);
        $finish;
    end

endmodule
