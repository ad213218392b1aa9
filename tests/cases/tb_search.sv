// ==============================================================================
//  tb_search.sv - range and band search against a table of counts
// ==============================================================================

`timescale 1ns/1ps

module tb_search;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  div_step = '0;
    logic        done;
    logic        ranging;
    logic [2:0]  range_code;
    logic [4:0]  band_code;
    logic [5:0]  band_step;
    logic [15:0] counts [256];
    string       table_path;
    int          rows = 0;
    int          phase = 0;
    int          start_edge;

    gieclk_search dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .div_step   (div_step),
        .done       (done),
        .ranging    (ranging),
        .range_code (range_code),
        .band_code  (band_code),
        .band_step  (band_step)
    );

    always #5 clk = ~clk;

    // Range trials, by clock edges from the start request
    int edge_count = 0;

    always @(posedge clk)
        edge_count = edge_count + 1;

    always @(ranging)
        if (rst_n) begin
            #2 $display("ROW ranging %0d %0d", edge_count - start_edge, ranging);
            rows++;
        end

    // Oscillator: counts[range * 32 + band] divider cycles every 256 reference
    // cycles, spread evenly, so any 256-cycle window sees exactly that count.
    always @(negedge clk) begin
        phase    = phase + counts[{range_code, band_code}];
        div_step = 4'(phase / 256);
        phase    = phase % 256;
    end

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "table is needed");
        $readmemh(table_path, counts);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        $display("ROW code %0d %0d", range_code, band_code);
        rows++;
        start      = 1'b1;
        start_edge = edge_count;
        @(negedge clk);
        start = 1'b0;

        fork
            forever @(range_code or band_code) begin
                #1 $display("ROW code %0d %0d", range_code, band_code);
                rows++;
            end
            begin
                @(posedge done);
                #2 $display("ROW result %0d %0d", range_code, band_code);
                $display("ROW step %0d %0d", band_step, band_code);
                rows += 2;
                $display("DONE %0d", rows);
                $finish;
            end
            begin
                repeat (20000) @(negedge clk);
                $fatal(1, "search never finished");
            end
        join
    end

endmodule
