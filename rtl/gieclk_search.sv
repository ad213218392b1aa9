// ==============================================================================
//  gieclk_search.sv - range search and binary band search
// ==============================================================================

module gieclk_search #(
    parameter int SETTLE_CYCLES = 16,
    parameter int WINDOW_CYCLES = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] div_step,    // divider cycles seen in the last reference cycle
    output logic       done,
    output logic       ranging,
    output logic [2:0] range_code,
    output logic [4:0] band_code,
    output logic [5:0] band_step    // count between the last two trials, adjacent bands
);

    localparam logic [4:0] BAND_MID = 5'd15;

    typedef enum logic [1:0] {IDLE, RANGE, BAND} phase_t;

    phase_t      phase;
    logic [9:0]  cycle;
    logic [15:0] count;
    logic [15:0] total;
    logic [15:0] error;
    logic [15:0] best_error;
    logic [15:0] last_total;
    logic [15:0] step;
    logic [2:0]  best_range;
    logic [4:0]  best_band;
    logic [2:0]  bit_index;
    logic        extra;
    logic        window_end;

    // ------------------------------------------------------------------------
    //  Count against the window
    // ------------------------------------------------------------------------
    assign window_end = (cycle == 10'(SETTLE_CYCLES + WINDOW_CYCLES - 1));
    assign ranging    = (phase == RANGE);
    assign total      = count + 16'(div_step);

    assign step = (total >= last_total) ? total - last_total : last_total - total;

    always_comb begin
        if (total >= 16'(WINDOW_CYCLES))
            error = total - 16'(WINDOW_CYCLES);
        else
            error = 16'(WINDOW_CYCLES) - total;
    end

    // ------------------------------------------------------------------------
    //  Trials
    // ------------------------------------------------------------------------
    // Ranges are tried from 0 up and bands by successive approximation, and
    // the trial nearest the target is kept in each. Ties keep the earlier
    // trial. For a monotonic bank the band trials include the two codes on
    // either side of the target, so nearest of all is nearest of two. The
    // last two trials are always adjacent codes (xx10 then xx01 or xx11, or
    // band 1 then band 0), so their counts give one band step of the bank.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            cycle      <= '0;
            count      <= '0;
            best_error <= '0;
            last_total <= '0;
            band_step  <= '0;
            best_range <= '0;
            best_band  <= BAND_MID;
            bit_index  <= '0;
            extra      <= 1'b0;
            range_code <= '0;
            band_code  <= BAND_MID;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;

            if (phase == IDLE) begin
                cycle <= '0;
                count <= '0;
                if (start) begin
                    phase      <= RANGE;
                    range_code <= 3'd0;
                    band_code  <= BAND_MID;
                end
            end else begin
                cycle <= cycle + 10'd1;
                if (cycle >= 10'(SETTLE_CYCLES))
                    count <= count + 16'(div_step);

                if (window_end) begin
                    cycle <= '0;
                    count <= '0;

                    if (phase == RANGE) begin
                        if (range_code == 3'd0 || error < best_error) begin
                            best_error <= error;
                            best_range <= range_code;
                        end
                        if (range_code == 3'd7) begin
                            phase      <= BAND;
                            range_code <= (error < best_error) ? range_code : best_range;
                            band_code  <= 5'b10000;
                            bit_index  <= 3'd4;
                        end else begin
                            range_code <= range_code + 3'd1;
                        end
                    end else begin
                        last_total <= total;
                        if ((bit_index == 3'd4 && !extra) || error < best_error) begin
                            best_error <= error;
                            best_band  <= band_code;
                        end
                        if (bit_index != 3'd0) begin
                            // Keep the trial bit while the count is at or under the target.
                            band_code <= (total <= 16'(WINDOW_CYCLES) ? band_code : band_code & ~(5'b1 << bit_index))
                                       | (5'b1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end else if (!extra && band_code == 5'd1 && total > 16'(WINDOW_CYCLES)) begin
                            // Every trial ran fast, so band 0 gets a window of its own.
                            extra     <= 1'b1;
                            band_code <= 5'd0;
                        end else begin
                            phase     <= IDLE;
                            done      <= 1'b1;
                            extra     <= 1'b0;
                            band_step <= (step > 16'd63) ? 6'd63 : step[5:0];
                            band_code <= (error < best_error) ? band_code : best_band;
                        end
                    end
                end
            end
        end
    end

endmodule
