// ==============================================================================
//  tb_recharge.sv - band-step recharge over a list of counts
// ==============================================================================

`timescale 1ns/1ps

module tb_recharge;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic [5:0]         band_step = '0;
    logic signed [15:0] difference = '0;
    logic [4:0]         level;
    logic [15:0]        cases [512];
    string              cases_path;
    int                 count;

    gieclk_recharge dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .band_step  (band_step),
        .difference (difference),
        .level      (level)
    );

    always #5 clk = ~clk;

    // Each case is a band step and a difference; the level is read 12 edges
    // after the start pulse, and the inputs are spoiled meanwhile to show
    // that they are taken at the start alone.
    initial begin
        if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("count=%d", count))
            $fatal(1, "cases and count are needed");
        $readmemh(cases_path, cases);

        repeat (3) @(negedge clk);
        $display("ROW reset %0d 0 0", level);
        rst_n = 1'b1;
        for (int index = 0; index < count; index++) begin
            @(negedge clk);
            band_step  = 6'(cases[2 * index]);
            difference = $signed(cases[2 * index + 1]);
            start      = 1'b1;
            @(negedge clk);
            start      = 1'b0;
            band_step  = 6'd63;
            difference = 16'sd1;
            repeat (12) @(negedge clk);
            $display("ROW case %0d %0d %0d", cases[2 * index], $signed(cases[2 * index + 1]), level);
        end
        $display("DONE %0d", count + 1);
        $finish;
    end

endmodule
