// ==============================================================================
//  tb_drift.sv - band steps from a comparator schedule
// ==============================================================================

`timescale 1ns/1ps

module tb_drift;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        load  = 1'b0;
    logic        above = 1'b0;
    logic        below = 1'b0;
    logic [4:0]  start_band, recharge;
    logic [3:0]  switch_delay;
    logic [4:0]  band, level;
    logic        pre_en, busy, end_of_bank;
    logic [1:0]  schedule [4096];
    logic [11:0] last;
    string       schedule_path;
    int          cycles, band_value, step_value, delay_value, change_cycle, changed_delay;
    int          rows = 0;

    gieclk_drift dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (1'b1),
        .load         (load),
        .rearm        (1'b0),
        .load_band    (start_band),
        .above        (above),
        .below        (below),
        .recharge     (recharge),
        .switch_delay (switch_delay),
        .band         (band),
        .pre_en       (pre_en),
        .level        (level),
        .busy         (busy),
        .end_of_bank  (end_of_bank)
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("band=%d", band_value) || !$value$plusargs("step=%d", step_value)
                || !$value$plusargs("delay=%d", delay_value))
            $fatal(1, "schedule, cycles, band, step and delay are needed");
        if (!$value$plusargs("change=%d", change_cycle))
            change_cycle = -1;
        if (!$value$plusargs("changed=%d", changed_delay))
            changed_delay = delay_value;
        start_band   = 5'(band_value);
        recharge     = 5'(step_value);
        switch_delay = 4'(delay_value);
        $readmemh(schedule_path, schedule);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        load  = 1'b1;
        @(negedge clk);
        load = 1'b0;
        last = {band, pre_en, level, end_of_bank};
        $display("ROW change -1 %0d %0d %0d %0d", band, pre_en, level, end_of_bank);
        rows++;

        // Comparator bits for edge n are set before it, and the outputs are
        // read just after it; each change gives one row tagged n. The switch
        // delay may be written once, before edge change.
        for (int cycle = 0; cycle < cycles; cycle++) begin
            {above, below} = schedule[cycle];
            if (cycle == change_cycle)
                switch_delay = 4'(changed_delay);
            @(posedge clk);
            #1;
            if ({band, pre_en, level, end_of_bank} != last) begin
                $display("ROW change %0d %0d %0d %0d %0d", cycle, band, pre_en, level, end_of_bank);
                rows++;
            end
            last = {band, pre_en, level, end_of_bank};
            @(negedge clk);
        end
        $display("DONE %0d", rows);
        $finish;
    end

endmodule
