// ==============================================================================
//  tb_kvco_cal.sv - pump code from given counts at both window ends
// ==============================================================================

`timescale 1ns/1ps

module tb_kvco_cal;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic [3:0]         div_step = '0;
    logic               done, level_high, cal_fail;
    logic [4:0]         pump_code;
    logic signed [15:0] difference;
    logic [15:0]        counts [64];
    string              cases_path;
    int                 cases;
    int                 phase = 0;
    int                 low, high;

    gieclk_kvco_cal dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .div_step   (div_step),
        .done       (done),
        .level_high (level_high),
        .pump_code  (pump_code),
        .cal_fail   (cal_fail),
        .difference (difference)
    );

    always #5 clk = ~clk;

    // low or high divider cycles every 4096 reference cycles, spread evenly
    always @(negedge clk) begin
        phase    = phase + (level_high ? high : low);
        div_step = 4'(phase / 4096);
        phase    = phase % 4096;
    end

    initial begin
        if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("count=%d", cases))
            $fatal(1, "cases and count are needed");
        $readmemh(cases_path, counts);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (int index = 0; index < cases; index++) begin
            low  = counts[2 * index];
            high = counts[2 * index + 1];
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            @(posedge done);
            #2 $display("ROW case %0d %0d %0d", pump_code, cal_fail, difference);
        end
        $display("DONE %0d", cases);
        $finish;
    end

endmodule
