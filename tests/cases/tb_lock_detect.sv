// ==============================================================================
//  tb_lock_detect.sv - lock flags over windows of given counts
// ==============================================================================

`timescale 1ns/1ps

module tb_lock_detect;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        enable = 1'b0;
    logic [3:0]  div_step = '0;
    logic        locked, clean, loss;
    logic        clean_seen = 1'b0;
    logic        loss_seen  = 1'b0;
    logic [15:0] counts [64];
    string       windows_path;
    int          windows;
    int          phase = 0;

    gieclk_lock_detect dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .div_step (div_step),
        .locked   (locked),
        .clean    (clean),
        .loss     (loss)
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("windows=%s", windows_path) || !$value$plusargs("count=%d", windows))
            $fatal(1, "windows and count are needed");
        $readmemh(windows_path, counts);

        repeat (3) @(negedge clk);
        rst_n  = 1'b1;
        @(negedge clk);
        enable = 1'b1;

        // Window w covers the 256 edges after this point. Its row holds lock
        // after its last edge and every loss or clean pulse of its edges.
        for (int cycle = 0; cycle <= 256 * windows; cycle++) begin
            if (cycle > 0 && cycle % 256 == 0) begin
                $display("ROW window %0d %0d %0d", locked, loss_seen, clean_seen);
                loss_seen  = 1'b0;
                clean_seen = 1'b0;
            end
            if (cycle < 256 * windows) begin
                phase    = phase + counts[cycle / 256];
                div_step = 4'(phase / 256);
                phase    = phase % 256;
            end
            @(negedge clk);
            loss_seen  = loss_seen || loss;
            clean_seen = clean_seen || clean;
        end
        $display("DONE %0d", windows);
        $finish;
    end

endmodule
