// ==============================================================================
//  gieclk_sequencer.sv - start-up, calibration, lock, standby and wake
// ==============================================================================

module gieclk_sequencer #(
    parameter int BIAS_CYCLES      = 3200,
    parameter int FILTER_CYCLES    = 14400,
    parameter int OSC_CYCLES       = 16,
    parameter int RELOAD_CYCLES    = 32,
    parameter int WAKE_CYCLES      = 16,
    parameter int HANDSHAKE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,

    // requests and handshakes
    input  logic       enable,
    input  logic       standby,
    input  logic       stop_ack,          // synchronised
    input  logic       search_done,
    input  logic       ranging,           // range trials under way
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
    output logic       byp,
    output logic       en_div,
    output logic       en_pump,
    output logic       en_pfd,
    output logic       pre_en,
    output logic [4:0] lvl,
    output logic       boost,
    output logic       stop_req,          // registered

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
    output logic       take_settings,
    output logic       load_settings,
    output logic       spread_allowed,
    output logic       handshake_late     // pulse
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
    localparam logic [3:0] FILTER   = 4'd11;

    localparam logic [4:0] LEVEL_MID = 5'd16;

    logic [15:0] cycle;
    logic        stopped;      // divider domain acknowledged in reload
    logic        resumed;      // divider domain running again after a release
    logic        waiting;
    logic        timed_out;
    logic [6:0]  wait_cycles;

    // ------------------------------------------------------------------------
    //  Enables and levels
    // ------------------------------------------------------------------------
    // The divider, pump and detector are released together on one edge, so
    // the first phase error is set by the divider's start and not by chance.
    // The core has no divider enable yet, so en_div drives nothing and the
    // core's divider runs from en_osc.
    assign en_bias = (state != OFF);
    assign en_osc  = (state >= START) && (state <= WAKE) && (state != STANDBY);
    assign en_div  = (state == SEARCH) || (state == CAL) || (state == RELOAD && !stopped)
                  || (state == TRACK) || (state == DIGITISE) || (state == STOPPING);
    assign en_pump = (state == TRACK) || (state == DIGITISE) || (state == STOPPING);
    assign en_pfd  = en_pump;

    // The feed's filters are shorted while the bias starts and while the
    // range trials change the ring's current, and are left alone from the
    // range's choice on, so that standby and wake do not wait for them.
    assign byp = (state == OFF) || (state == BIAS) || (state == SEARCH && ranging);

    always_comb begin
        pre_en = 1'b0;
        lvl    = LEVEL_MID;
        case (state)
            BIAS, FILTER, START, SEARCH, RELOAD: pre_en = 1'b1;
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
    assign use_drift_band = (state >= RELOAD) && (state <= WAKE);
    assign spread_allowed = (state == RELOAD);

    // M and the spread enable are taken from the registers in OFF alone, so a
    // write during a start-up waits for the next one. Static settings cross
    // into the divider domain only while it is stopped.
    assign take_settings = (state == OFF);
    assign load_settings = (state <= START) || (state == FILTER) || (state == RELOAD && stopped && stop_ack);

    // ------------------------------------------------------------------------
    //  Handshake time-out
    // ------------------------------------------------------------------------
    // A wait for the divider domain that passes HANDSHAKE_CYCLES is given up
    // and flagged, so a dead divider cannot hang the sequencer.
    assign waiting   = (state == RELOAD && !stopped) || (state == STOPPING) || (state == TRACK && !resumed);
    assign timed_out = waiting && (wait_cycles == 7'(HANDSHAKE_CYCLES));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_cycles    <= '0;
            handshake_late <= 1'b0;
        end else begin
            wait_cycles    <= (waiting && !timed_out) ? wait_cycles + 7'd1 : '0;
            handshake_late <= timed_out;
        end
    end

    // ------------------------------------------------------------------------
    //  Stop request
    // ------------------------------------------------------------------------
    // Registered here, so no decode glitch reaches the divider domain.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) stop_req <= 1'b1;
        else        stop_req <= !((state == SEARCH) || (state == CAL) || (state == TRACK) || (state == DIGITISE));

    // ------------------------------------------------------------------------
    //  Transitions
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            cycle          <= '0;
            stopped        <= 1'b0;
            resumed        <= 1'b1;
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
            cycle          <= cycle + 16'd1;

            if (!enable) begin
                state   <= OFF;
                cycle   <= '0;
                boost   <= 1'b0;
                resumed <= 1'b1;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        cycle <= '0;
                    end

                    // The bias starts with the feed's filters shorted, so they
                    // follow it. The wait leaves room for the constant-gm start on
                    // a slow supply (half current 6.3 us into a 10 us ramp).
                    BIAS:
                        if (cycle == 16'(BIAS_CYCLES - 1)) begin
                            state <= FILTER;
                            cycle <= '0;
                        end

                    // Eight time constants of the array-gate filter with its
                    // resistor and capacitor both 20 % high (7.2 us), so the
                    // fixed current has settled when the ring starts.
                    FILTER:
                        if (cycle == 16'(FILTER_CYCLES - 1)) begin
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
                            stopped <= 1'b0;
                        end

                    // Stop the divider domain and the divider, load M and the
                    // spread enable, and hold the filter at mid-window. The
                    // release into TRACK is one edge for divider, pump and detector.
                    RELOAD:
                        if (!stopped) begin
                            cycle <= '0;
                            if (stop_ack || timed_out)
                                stopped <= 1'b1;
                        end else if (cycle == 16'(RELOAD_CYCLES - 1)) begin
                            state   <= TRACK;
                            resumed <= 1'b0;
                        end

                    TRACK: begin
                        if (!stop_ack || timed_out)
                            resumed <= 1'b1;
                        if (lock_clean)
                            boost <= 1'b0;
                        if (standby && !drift_busy && resumed) begin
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
                        if (stop_ack || timed_out)
                            state <= STANDBY;
                    end

                    STANDBY:
                        if (!standby) begin
                            state <= WAKE;
                            cycle <= '0;
                        end

                    // The ring and divide-by-2 start while the follower
                    // precharges; the divider is released after them.
                    WAKE:
                        if (cycle == 16'(WAKE_CYCLES - 1)) begin
                            state       <= TRACK;
                            resumed     <= 1'b0;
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
