// ==============================================================================
//  gieclk_kvco_cal.sv - Kvco calibration of the pump code
// ==============================================================================

module gieclk_kvco_cal #(
    parameter int SETTLE_CYCLES = 64
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [3:0]         div_step,
    output logic               done,
    output logic               level_high,   // 1 while the filter sits at the window top
    output logic [4:0]         pump_code,
    output logic               cal_fail,
    output logic signed [15:0] difference
);

    `include "gieclk_cal_table.svh"

    typedef enum logic [1:0] {IDLE, LOW, HIGH, DECIDE} phase_t;

    phase_t             phase;
    logic [12:0]        cycle;
    logic [15:0]        count;
    logic [15:0]        count_low;
    logic signed [16:0] measured;
    logic [4:0]         code;
    logic               fail;
    logic               window_end;

    assign window_end = (cycle == 13'(SETTLE_CYCLES + CAL_CYCLES - 1));
    assign level_high = (phase == HIGH);

    // ------------------------------------------------------------------------
    //  Table look-up
    // ------------------------------------------------------------------------
    // Code c is taken for B[c+1] < D <= B[c]. A difference above B[0] or at
    // or below B[32] clamps to the end code and flags the calibration.
    always_comb begin
        code = '0;
        fail = 1'b0;
        if (measured > $signed({1'b0, cal_bound(6'd0)})) begin
            code = 5'd0;
            fail = 1'b1;
        end else if (measured <= $signed({1'b0, cal_bound(6'(CAL_CODES))})) begin
            code = 5'(CAL_CODES - 1);
            fail = 1'b1;
        end else begin
            for (int index = 1; index < CAL_CODES; index++)
                if (measured <= $signed({1'b0, cal_bound(6'(index))}))
                    code = code + 5'd1;
        end
    end

    // ------------------------------------------------------------------------
    //  Counts at both window ends
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            cycle      <= '0;
            count      <= '0;
            count_low  <= '0;
            measured   <= '0;
            pump_code  <= 5'd16;
            cal_fail   <= 1'b0;
            difference <= '0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;

            case (phase)
                IDLE: begin
                    cycle <= '0;
                    count <= '0;
                    if (start)
                        phase <= LOW;
                end

                LOW, HIGH: begin
                    cycle <= cycle + 13'd1;
                    if (cycle >= 13'(SETTLE_CYCLES))
                        count <= count + 16'(div_step);
                    if (window_end) begin
                        cycle <= '0;
                        count <= '0;
                        if (phase == LOW) begin
                            count_low <= count + 16'(div_step);
                            phase     <= HIGH;
                        end else begin
                            measured <= $signed({1'b0, count + 16'(div_step)}) - $signed({1'b0, count_low});
                            phase    <= DECIDE;
                        end
                    end
                end

                default: begin
                    pump_code  <= code;
                    cal_fail   <= fail;
                    difference <= (measured > 17'sd32767)  ? 16'sh7fff
                                : (measured < -17'sd32768) ? 16'sh8000
                                : measured[15:0];
                    done       <= 1'b1;
                    phase      <= IDLE;
                end
            endcase
        end
    end

endmodule
