// ==============================================================================
//  tb_divider_domain.sv - standby entry and release of the divider domain
// ==============================================================================

`timescale 1ps/1ps

module tb_divider_domain;

    logic        clk_div  = 1'b0;
    logic        rst_n    = 1'b1;
    logic        stop_req = 1'b0;
    logic        stop_ack;
    logic [3:0]  m_int;
    logic [19:0] m_frac;
    logic        spread_en;
    logic [2:0]  p;
    logic [11:0] count_gray;
    int          integer_part, fraction, spread, runt;
    int          cycles_before, cycles_stopped, cycles_after;
    int          rows = 0;

    gieclk_divider_domain dut (
        .clk_div    (clk_div),
        .rst_n      (rst_n),
        .stop_req   (stop_req),
        .stop_ack   (stop_ack),
        .m_int      (m_int),
        .m_frac     (m_frac),
        .spread_en  (spread_en),
        .p          (p),
        .count_gray (count_gray)
    );

    // Row: tag, stop_req at the edge, then stop_ack, count_gray and p after it
    task automatic edge_row(input string tag, input int high);
        logic request;
        request = stop_req;
        clk_div = 1'b1;
        #high clk_div = 1'b0;
        #(1000 - high);
        rows++;
        $display("ROW %s %0d %0d %0d %0d", tag, request, stop_ack, count_gray, p);
    endtask

    task automatic cycle(input string tag);
        #1000 edge_row(tag, 2000);
        #1000;
    endtask

    initial begin
        if (!$value$plusargs("integer=%d", integer_part) || !$value$plusargs("fraction=%d", fraction)
                || !$value$plusargs("spread=%d", spread) || !$value$plusargs("before=%d", cycles_before)
                || !$value$plusargs("stopped=%d", cycles_stopped) || !$value$plusargs("after=%d", cycles_after)
                || !$value$plusargs("runt=%d", runt))
            $fatal(1, "integer, fraction, spread, before, stopped, after and runt are needed");
        m_int     = 4'(integer_part);
        m_frac    = 20'(fraction);
        spread_en = spread != 0;

        // Outputs must be known while reset is held, before any clock edge
        #500 rst_n = 1'b0;
        #600 rows++;
        $display("ROW reset 0 %0d %0d %0d", stop_ack, count_gray, p);
        #600 rst_n = 1'b1;

        repeat (cycles_before) cycle("run");

        // Request between edges, then clock on until acknowledged
        #300 stop_req = 1'b1;
        for (int wait_cycles = 0; !stop_ack; wait_cycles++) begin
            if (wait_cycles == 8)
                $fatal(1, "no stop_ack after 8 cycles");
            cycle("stopping");
        end

        // Decaying ring: a 25 ps runt, then a late edge from a leaking node
        if (runt != 0) begin
            #700 edge_row("runt", 25);
            #9000 edge_row("late", 600);
            #40000;
        end

        // Wake: the divider runs again before the request falls
        repeat (cycles_stopped) cycle("stopped");
        #300 stop_req = 1'b0;
        repeat (cycles_after) cycle("run");

        $display("DONE %0d", rows);
        $finish;
    end

endmodule
