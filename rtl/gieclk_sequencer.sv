// ==============================================================================
//  gieclk_sequencer.sv - start-up, calibration, lock, standby and wake
// ==============================================================================

module gieclk_sequencer #(
    parameter int BIAS_CYCLES   = 256,
    parameter int OSC_CYCLES    = 16,
    parameter int RELOAD_CYCLES = 32,
    parameter int WAKE_CYCLES   = 16
) (
    input  logic       clk,
    input  logic       rst_n,

    // requests and handshakes
    input  logic       enable,
    input  logic       standby,
    input  logic       stop_ack,          // synchronised
    input  logic       search_done,
    input  logic       cal_done,
    input  logic       cal_level_high,
    input  logic       digitise_done,
    input  logic [4:0] digitise_level,
    input  logic [4:0] vctrl_code,
    input  logic       drift_busy,
    input  logic       drift_pre_en,
    input  logic [4:0] drift_level,
    input  logic       lock_clean,

    // analog controls, before the output register
    output logic       en_bias,
    output logic       en_osc,
    output logic       en_pump,
    output logic       en_pfd,
    output logic       pre_en,
    output logic [4:0] lvl,
    output logic       boost,
    output logic       stop_req,

    // sub-block controls
    output logic [3:0] state,
    output logic       search_start,
    output logic       cal_start,
    output logic       digitise_start,
    output logic       drift_load,
    output logic       drift_rearm,
    output logic       drift_enable,
    output logic       use_drift_band,
    output logic       lock_enable,
    output logic       load_settings,
    output logic       spread_allowed
);

    // ------------------------------------------------------------------------
    //  States
    // ------------------------------------------------------------------------
    localparam logic [3:0] OFF      = 4'd0;
    localparam logic [3:0] BIAS     = 4'd1;
    localparam logic [3:0] START    = 4'd2;
    localparam logic [3:0] SEARCH   = 4'd3;
    localparam logic [3:0] CAL      = 4'd4;
    localparam logic [3:0] RELOAD   = 4'd5;
    localparam logic [3:0] TRACK    = 4'd6;
    localparam logic [3:0] DIGITISE = 4'd7;
    localparam logic [3:0] STOPPING = 4'd8;
    localparam logic [3:0] STANDBY  = 4'd9;
    localparam logic [3:0] WAKE     = 4'd10;

    localparam logic [4:0] LEVEL_MID = 5'd16;

    logic [15:0] cycle;
    logic        resumed;
    logic        pump_settled;

    // ------------------------------------------------------------------------
    //  Enables and levels
    // ------------------------------------------------------------------------
    assign en_bias  = (state != OFF);
    assign en_osc   = (state >= START) && (state != STANDBY);
    assign en_pump  = (state == TRACK) || (state == DIGITISE) || (state == STOPPING);
    assign en_pfd   = en_pump && pump_settled;
    assign stop_req = (state <= START) || (state >= STOPPING) || (state == RELOAD && !resumed);

    always_comb begin
        pre_en = 1'b0;
        lvl    = LEVEL_MID;
        case (state)
            BIAS, START, SEARCH, RELOAD: pre_en = 1'b1;
            CAL: begin
                pre_en = 1'b1;
                lvl    = cal_level_high ? 5'd31 : 5'd0;
            end
            TRACK: begin
                pre_en = drift_pre_en;
                lvl    = drift_level;
            end
            DIGITISE:          lvl = digitise_level;
            STOPPING, STANDBY: lvl = vctrl_code;
            WAKE: begin
                pre_en = 1'b1;
                lvl    = vctrl_code;
            end
            default: ;
        endcase
    end

    assign lock_enable    = (state == TRACK) || (state == DIGITISE);
    assign drift_enable   = (state == TRACK);
    assign use_drift_band = (state >= RELOAD);
    assign spread_allowed = (state == RELOAD);

    // Static settings cross into the divider domain only while it is stopped.
    assign load_settings = (state <= START) || (state == RELOAD && !resumed && stop_ack);

    // ------------------------------------------------------------------------
    //  Transitions
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            cycle          <= '0;
            resumed        <= 1'b0;
            pump_settled   <= 1'b0;
            boost          <= 1'b0;
            search_start   <= 1'b0;
            cal_start      <= 1'b0;
            digitise_start <= 1'b0;
            drift_load     <= 1'b0;
            drift_rearm    <= 1'b0;
        end else begin
            search_start   <= 1'b0;
            cal_start      <= 1'b0;
            digitise_start <= 1'b0;
            drift_load     <= 1'b0;
            drift_rearm    <= 1'b0;
            pump_settled   <= en_pump;
            cycle          <= cycle + 16'd1;

            if (!enable) begin
                state <= OFF;
                cycle <= '0;
                boost <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        cycle <= '0;
                    end

                    BIAS:
                        if (cycle == 16'(BIAS_CYCLES - 1)) begin
                            state <= START;
                            cycle <= '0;
                        end

                    START:
                        if (cycle == 16'(OSC_CYCLES - 1)) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end

                    // The drift band is loaded here, well before it drives the
                    // output in RELOAD, so the band code never passes its reset value.
                    SEARCH:
                        if (search_done) begin
                            state      <= CAL;
                            cal_start  <= 1'b1;
                            drift_load <= 1'b1;
                        end

                    CAL:
                        if (cal_done) begin
                            state   <= RELOAD;
                            cycle   <= '0;
                            resumed <= 1'b0;
                        end

                    // Stop the divider, load M and the spread enable, restart.
                    // The filter returns to mid-window meanwhile.
                    RELOAD:
                        if (!resumed) begin
                            if (stop_ack)
                                resumed <= 1'b1;
                        end else if (!stop_ack && cycle >= 16'(RELOAD_CYCLES - 1)) begin
                            state <= TRACK;
                        end

                    TRACK: begin
                        if (lock_clean)
                            boost <= 1'b0;
                        if (standby && !drift_busy) begin
                            state          <= DIGITISE;
                            digitise_start <= 1'b1;
                        end
                    end

                    DIGITISE: begin
                        if (lock_clean)
                            boost <= 1'b0;
                        if (digitise_done)
                            state <= STOPPING;
                    end

                    STOPPING: begin
                        boost <= 1'b0;
                        if (stop_ack)
                            state <= STANDBY;
                    end

                    STANDBY:
                        if (!standby) begin
                            state <= WAKE;
                            cycle <= '0;
                        end

                    WAKE:
                        if (cycle == 16'(WAKE_CYCLES - 1)) begin
                            state       <= TRACK;
                            boost       <= 1'b1;
                            drift_rearm <= 1'b1;
                        end

                    default: begin
                        state <= OFF;
                        cycle <= '0;
                    end
                endcase
            end
        end
    end

endmodule
