// ==============================================================================
//  gieclk_digitise.sv - 5-bit SAR of vctrl against the ladder
// ==============================================================================

module gieclk_digitise #(
    parameter int SETTLE_CYCLES  = 4,
    parameter int RESOLVE_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       compare,    // cmp_out after its synchroniser, 1 for vctrl above the tap
    output logic       busy,
    output logic       done,
    output logic [4:0] level,
    output logic       cmp_clk,
    output logic [4:0] code
);

    typedef enum logic [1:0] {IDLE, SETTLE, CLOCK, RESOLVE} phase_t;

    phase_t     phase;
    logic [3:0] cycle;
    logic [2:0] bit_index;
    logic [4:0] trial;

    assign busy  = (phase != IDLE);
    assign level = trial;

    // ------------------------------------------------------------------------
    //  Successive approximation
    // ------------------------------------------------------------------------
    // The comparator latches its decision through the reset phase, so it is
    // read RESOLVE_CYCLES after the clock pulse, past the two-flop synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            cycle     <= '0;
            bit_index <= '0;
            trial     <= 5'd16;
            cmp_clk   <= 1'b0;
            code      <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;

            case (phase)
                IDLE: begin
                    cmp_clk <= 1'b0;
                    if (start) begin
                        phase     <= SETTLE;
                        cycle     <= '0;
                        bit_index <= 3'd4;
                        trial     <= 5'b10000;
                    end
                end

                SETTLE: begin
                    cycle <= cycle + 4'd1;
                    if (cycle == 4'(SETTLE_CYCLES - 1)) begin
                        phase   <= CLOCK;
                        cmp_clk <= 1'b1;
                    end
                end

                CLOCK: begin
                    phase   <= RESOLVE;
                    cmp_clk <= 1'b0;
                    cycle   <= '0;
                end

                default: begin
                    cycle <= cycle + 4'd1;
                    if (cycle == 4'(RESOLVE_CYCLES - 1)) begin
                        cycle <= '0;
                        if (bit_index == 3'd0) begin
                            code  <= compare ? trial : trial & 5'b11110;
                            trial <= compare ? trial : trial & 5'b11110;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            trial <= (compare ? trial : trial & ~(5'b1 << bit_index))
                                   | (5'b1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            phase     <= SETTLE;
                        end
                    end
                end
            endcase
        end
    end

endmodule
