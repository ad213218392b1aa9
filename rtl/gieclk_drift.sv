// ==============================================================================
//  gieclk_drift.sv - band tracking from the window comparators
// ==============================================================================

module gieclk_drift #(
    parameter int TRIGGER_CYCLES = 16,
    parameter int HOLDOFF_CYCLES = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       load,           // take load_band and re-arm
    input  logic       rearm,          // re-arm with the band kept
    input  logic [4:0] load_band,
    input  logic       above,          // vctrl above the window, synchronised
    input  logic       below,
    input  logic [4:0] recharge,       // one band step in ladder codes
    input  logic [3:0] switch_delay,   // reference cycles from recharge start to bank switch
    output logic [4:0] band,
    output logic       pre_en,
    output logic [4:0] level,
    output logic       busy,
    output logic       end_of_bank
);

    typedef enum logic [2:0] {WATCH, FASTER, SLOWER_SWITCH, SLOWER, HOLDOFF} phase_t;

    phase_t     phase;
    logic [4:0] above_cycles;
    logic [4:0] below_cycles;
    logic [8:0] cycle;
    logic [8:0] switch_last;
    logic       end_fast;
    logic       end_slow;
    logic       in_window;

    assign busy        = (phase != WATCH);
    assign end_of_bank = end_fast || end_slow;
    assign in_window   = enable && !above && !below;

    // ------------------------------------------------------------------------
    //  Step sequence
    // ------------------------------------------------------------------------
    // Every step is ordered so that its transient only lowers the frequency.
    // A faster band is preceded by a recharge down by one band step, and the
    // bank switches a fixed number of cycles after the recharge starts, not
    // once vctrl has settled: the follower holds the loop open, and a longer
    // wait leaves a phase lag that the loop then overshoots. A slower band
    // switches first and the filter is recharged up afterwards. The delay is
    // latched at the start of a step, so a register write cannot cut one short.
    //
    // An end code with vctrl still outside the window blocks that direction
    // alone, and the flag clears once vctrl is back inside.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= WATCH;
            above_cycles <= '0;
            below_cycles <= '0;
            cycle        <= '0;
            switch_last  <= '0;
            band         <= 5'd15;
            pre_en       <= 1'b0;
            level        <= 5'd16;
            end_fast     <= 1'b0;
            end_slow     <= 1'b0;
        end else if (load || rearm) begin
            phase        <= WATCH;
            above_cycles <= '0;
            below_cycles <= '0;
            cycle        <= '0;
            pre_en       <= 1'b0;
            end_fast     <= 1'b0;
            end_slow     <= 1'b0;
            if (load)
                band <= load_band;
        end else begin
            if (in_window) begin
                end_fast <= 1'b0;
                end_slow <= 1'b0;
            end

            case (phase)
                WATCH: begin
                    above_cycles <= (enable && above && !end_fast) ? above_cycles + 5'd1 : '0;
                    below_cycles <= (enable && below && !end_slow) ? below_cycles + 5'd1 : '0;

                    if (above_cycles == 5'(TRIGGER_CYCLES - 1) && above && enable && !end_fast) begin
                        if (band == 5'd31) begin
                            end_fast <= 1'b1;
                        end else begin
                            phase       <= FASTER;
                            pre_en      <= 1'b1;
                            level       <= 5'd31 - recharge;
                            cycle       <= '0;
                            switch_last <= (switch_delay == 4'd0) ? 9'd0 : 9'(switch_delay) - 9'd1;
                        end
                    end else if (below_cycles == 5'(TRIGGER_CYCLES - 1) && below && enable && !end_slow) begin
                        if (band == 5'd0) begin
                            end_slow <= 1'b1;
                        end else begin
                            phase       <= SLOWER_SWITCH;
                            band        <= band - 5'd1;
                            switch_last <= (switch_delay == 4'd0) ? 9'd0 : 9'(switch_delay) - 9'd1;
                        end
                    end
                end

                FASTER: begin
                    cycle <= cycle + 9'd1;
                    if (cycle == switch_last) begin
                        band   <= band + 5'd1;
                        pre_en <= 1'b0;
                        phase  <= HOLDOFF;
                        cycle  <= '0;
                    end
                end

                SLOWER_SWITCH: begin
                    phase  <= SLOWER;
                    pre_en <= 1'b1;
                    level  <= recharge;
                    cycle  <= '0;
                end

                SLOWER: begin
                    cycle <= cycle + 9'd1;
                    if (cycle == switch_last) begin
                        pre_en <= 1'b0;
                        phase  <= HOLDOFF;
                        cycle  <= '0;
                    end
                end

                default: begin
                    above_cycles <= '0;
                    below_cycles <= '0;
                    cycle        <= cycle + 9'd1;
                    if (cycle == 9'(HOLDOFF_CYCLES - 1))
                        phase <= WATCH;
                end
            endcase
        end
    end

endmodule
