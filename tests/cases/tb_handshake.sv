// ==============================================================================
//  tb_handshake.sv - sequencer with a divider that never runs
// ==============================================================================

`timescale 1ns/1ps

module tb_handshake;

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
    logic [4:0]  band, icp, lvl;
    logic [2:0]  range, p;
    logic        en_bias, en_osc, byp, en_div, en_pump, en_pfd, pre_en, cmp_clk, boost;
    logic        locked, loss_of_lock, cal_fail, end_of_bank, handshake_timeout;
    logic [3:0]  last_state = '0;
    int          rows = 0;

    gieclk_logic #(.BIAS_CYCLES(8), .FILTER_CYCLES(8)) dut (
        .win_hi  (1'b0),
        .win_lo  (1'b0),
        .cmp_out (1'b0),
        .*
    );

    always #2 ref_clk = ~ref_clk;

    // Row per state change: state, the time-out bit and the cycle
    int cycle = 0;

    always @(negedge ref_clk) begin
        cycle++;
        if (dut.state != last_state) begin
            $display("ROW state %0d %0d %0d", dut.state, handshake_timeout, cycle);
            rows++;
            last_state = dut.state;
        end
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

    task automatic report;
        apb(1'b0, 8'h14, '0);
        $display("ROW status %0d %0d %0d", prdata[4], prdata[11:8], cycle);
        rows++;
    endtask

    // The search and calibration count nothing and end; reload must then
    // give up on the acknowledge, and so must stopping.
    initial begin
        #10 rst_n = 1'b1;
        wait (dut.state == 4'd6);
        repeat (100) @(negedge ref_clk);
        report();
        apb(1'b1, 8'h14, 32'h10);
        report();
        apb(1'b1, 8'h00, 32'h3);
        wait (dut.state == 4'd9);
        repeat (10) @(negedge ref_clk);
        report();
        apb(1'b1, 8'h00, 32'h1);
        repeat (400) @(negedge ref_clk);
        report();
        $display("DONE %0d", rows);
        $finish;
    end

    initial begin
        #200000;
        $fatal(1, "the sequencer hung");
    end

endmodule
