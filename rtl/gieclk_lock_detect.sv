// ==============================================================================
//  gieclk_lock_detect.sv - lock and loss-of-lock by cycle counts
// ==============================================================================

module gieclk_lock_detect #(
    parameter int WINDOW_CYCLES = 256,
    parameter int CLEAN_WINDOWS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] div_step,
    output logic       locked,
    output logic       clean,    // pulse at the end of a window within one count
    output logic       loss      // pulse when lock is dropped
);

    logic [7:0]        cycle;
    logic [15:0]       count;
    logic [15:0]       total;
    logic [2:0]        clean_windows;
    logic              window_end;
    logic              within_one;
    logic signed [5:0] slip;
    logic signed [5:0] slip_next;
    logic              slipped;

    assign window_end = (cycle == 8'(WINDOW_CYCLES - 1));
    assign total      = count + 16'(div_step);
    assign within_one = (total >= 16'(WINDOW_CYCLES - 1)) && (total <= 16'(WINDOW_CYCLES + 1));

    // ------------------------------------------------------------------------
    //  Running slip count
    // ------------------------------------------------------------------------
    // Divider minus reference cycles since lock. The sampled count may read
    // one early or late against the reference edge, so only a move by two is
    // a slip, wherever it falls across the windows.
    assign slip_next = slip + 6'(div_step) - 6'sd1;
    assign slipped   = (slip_next >= 6'sd2) || (slip_next <= -6'sd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle         <= '0;
            count         <= '0;
            clean_windows <= '0;
            slip          <= '0;
            locked        <= 1'b0;
            clean         <= 1'b0;
            loss          <= 1'b0;
        end else begin
            clean <= 1'b0;
            loss  <= 1'b0;

            if (!enable) begin
                cycle         <= '0;
                count         <= '0;
                clean_windows <= '0;
                slip          <= '0;
                locked        <= 1'b0;
            end else if (locked && slipped) begin
                cycle         <= '0;
                count         <= '0;
                clean_windows <= '0;
                slip          <= '0;
                locked        <= 1'b0;
                loss          <= 1'b1;
            end else begin
                cycle <= cycle + 8'd1;
                count <= total;
                slip  <= locked ? slip_next : 6'sd0;

                if (window_end) begin
                    count <= '0;
                    if (within_one) begin
                        clean <= 1'b1;
                        if (clean_windows < 3'(CLEAN_WINDOWS))
                            clean_windows <= clean_windows + 3'd1;
                        if (clean_windows == 3'(CLEAN_WINDOWS - 1))
                            locked <= 1'b1;
                    end else begin
                        clean_windows <= '0;
                        slip          <= '0;
                        locked        <= 1'b0;
                        loss          <= locked;
                    end
                end
            end
        end
    end

endmodule
