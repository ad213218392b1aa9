// ==============================================================================
//  gieclk_logic.sv - top of the gieclk logic
// ==============================================================================

module gieclk_logic #(
    parameter int BIAS_CYCLES   = 3200,
    parameter int FILTER_CYCLES = 14400
) (
    input  logic        ref_clk,
    input  logic        fdiv,
    input  logic        rst_n,

    // APB3, clocked by ref_clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // comparators
    input  logic        win_hi,
    input  logic        win_lo,
    input  logic        cmp_out,

    // analog core
    output logic [4:0]  band,
    output logic [2:0]  range,
    output logic [4:0]  icp,
    output logic [4:0]  lvl,
    output logic        en_bias,
    output logic        en_osc,
    output logic        byp,
    output logic        en_div,
    output logic        en_pump,
    output logic        en_pfd,
    output logic        pre_en,
    output logic        cmp_clk,
    output logic        boost,
    output logic [2:0]  p,

    // status
    output logic        locked,
    output logic        loss_of_lock,
    output logic        cal_fail,
    output logic        end_of_bank,
    output logic        handshake_timeout
);

    // ------------------------------------------------------------------------
    //  Reset synchroniser
    // ------------------------------------------------------------------------
    // Asserted at once and released on the second reference edge. The
    // divider domain holds its own synchroniser on fdiv.
    logic [1:0] reset_pipe;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign ref_rst_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    //  Register block
    // ------------------------------------------------------------------------
    logic               enable, standby, spread_en;
    logic               range_override_en, band_override_en, pump_override_en;
    logic [2:0]         range_override;
    logic [4:0]         band_override, pump_override;
    logic [3:0]         m_int;
    logic [19:0]        m_frac;
    logic [3:0]         switch_delay;
    logic [3:0]         state;
    logic               loss;
    logic [4:0]         vctrl_code;
    logic signed [15:0] cal_difference;
    logic               lock_state;
    logic               cal_failed;
    logic               bank_end;
    logic [4:0]         pump_code;
    logic [5:0]         band_step;
    logic [4:0]         recharge;
    logic               handshake_late;

    gieclk_apb u_apb (
        .pclk              (ref_clk),
        .presetn           (ref_rst_n),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .paddr             (paddr),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .pslverr           (pslverr),
        .enable            (enable),
        .standby           (standby),
        .spread_en         (spread_en),
        .range_override_en (range_override_en),
        .band_override_en  (band_override_en),
        .pump_override_en  (pump_override_en),
        .range_override    (range_override),
        .band_override     (band_override),
        .pump_override     (pump_override),
        .m_int             (m_int),
        .m_frac            (m_frac),
        .switch_delay      (switch_delay),
        .locked            (lock_state),
        .loss              (loss),
        .cal_fail          (cal_failed),
        .end_of_bank       (bank_end),
        .state             (state),
        .range_code        (range),
        .band_code         (band),
        .pump_code         (icp),
        .vctrl_code        (vctrl_code),
        .cal_difference    (cal_difference),
        .band_step         (band_step),
        .recharge          (recharge),
        .handshake_late    (handshake_late),
        .loss_sticky       (loss_of_lock),
        .late_sticky       (handshake_timeout)
    );

    // ------------------------------------------------------------------------
    //  Divider domain
    // ------------------------------------------------------------------------
    logic        stop_req;
    logic        stop_ack;
    logic        stop_ack_ref;
    logic [3:0]  m_int_div;
    logic [19:0] m_frac_div;
    logic        spread_div;
    logic [11:0] count_gray;

    gieclk_divider_domain u_divider (
        .clk_div    (fdiv),
        .rst_n      (rst_n),
        .stop_req   (stop_req),
        .stop_ack   (stop_ack),
        .m_int      (m_int_div),
        .m_frac     (m_frac_div),
        .spread_en  (spread_div),
        .p          (p),
        .count_gray (count_gray)
    );

    gieclk_sync #(.WIDTH(1)) u_ack_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (stop_ack),
        .q     (stop_ack_ref)
    );

    // ------------------------------------------------------------------------
    //  Divider cycle count
    // ------------------------------------------------------------------------
    // The Gray count is sampled every reference cycle and differenced, so
    // the count windows never see its 12-bit wrap.
    logic [11:0] count_gray_ref;
    logic [11:0] count_binary;
    logic [11:0] count_last;
    logic [11:0] count_delta;
    logic [3:0]  div_step;

    gieclk_sync #(.WIDTH(12)) u_count_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (count_gray),
        .q     (count_gray_ref)
    );

    always_comb begin
        for (int index = 0; index < 12; index++)
            count_binary[index] = ^(count_gray_ref >> index);
    end

    assign count_delta = count_binary - count_last;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            count_last <= '0;
            div_step   <= '0;
        end else begin
            count_last <= count_binary;
            div_step   <= (count_delta > 12'd15) ? 4'd15 : count_delta[3:0];
        end

    // ------------------------------------------------------------------------
    //  Comparator synchronisers
    // ------------------------------------------------------------------------
    logic win_hi_ref, win_lo_ref, cmp_out_ref;

    gieclk_sync #(.WIDTH(3)) u_compare_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({win_hi, win_lo, cmp_out}),
        .q     ({win_hi_ref, win_lo_ref, cmp_out_ref})
    );

    // ------------------------------------------------------------------------
    //  Search, calibration, lock, drift and digitiser
    // ------------------------------------------------------------------------
    logic       search_start, search_done, search_ranging;
    logic [2:0] search_range;
    logic [4:0] search_band;

    gieclk_search u_search (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .start      (search_start),
        .div_step   (div_step),
        .done       (search_done),
        .ranging    (search_ranging),
        .range_code (search_range),
        .band_code  (search_band),
        .band_step  (band_step)
    );

    logic cal_start, cal_done, cal_level_high;

    gieclk_kvco_cal u_cal (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .start      (cal_start),
        .div_step   (div_step),
        .done       (cal_done),
        .level_high (cal_level_high),
        .pump_code  (pump_code),
        .cal_fail   (cal_failed),
        .difference (cal_difference)
    );

    gieclk_recharge u_recharge (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .start      (cal_done),
        .band_step  (band_step),
        .difference (cal_difference),
        .level      (recharge)
    );

    logic lock_enable, lock_clean;

    gieclk_lock_detect u_lock (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .enable   (lock_enable),
        .div_step (div_step),
        .locked   (lock_state),
        .clean    (lock_clean),
        .loss     (loss)
    );

    logic       drift_enable, drift_load, drift_rearm, drift_busy, drift_pre_en;
    logic [4:0] drift_band, drift_level;

    gieclk_drift u_drift (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .enable       (drift_enable && !band_override_en),
        .load         (drift_load),
        .rearm        (drift_rearm),
        .load_band    (search_band),
        .above        (win_hi_ref),
        .below        (win_lo_ref),
        .recharge     (recharge),
        .switch_delay (switch_delay),
        .band         (drift_band),
        .pre_en       (drift_pre_en),
        .level        (drift_level),
        .busy         (drift_busy),
        .end_of_bank  (bank_end)
    );

    logic       digitise_start, digitise_busy, digitise_done, digitise_clk;
    logic [4:0] digitise_level;

    gieclk_digitise u_digitise (
        .clk     (ref_clk),
        .rst_n   (ref_rst_n),
        .start   (digitise_start),
        .compare (cmp_out_ref),
        .busy    (digitise_busy),
        .done    (digitise_done),
        .level   (digitise_level),
        .cmp_clk (digitise_clk),
        .code    (vctrl_code)
    );

    // ------------------------------------------------------------------------
    //  Sequencer
    // ------------------------------------------------------------------------
    logic       seq_bias, seq_osc, seq_byp, seq_div, seq_pump, seq_pfd, seq_pre_en, seq_boost;
    logic [4:0] seq_lvl;
    logic       use_drift_band, take_settings, load_settings, spread_allowed;

    gieclk_sequencer #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .FILTER_CYCLES (FILTER_CYCLES)
    ) u_sequencer (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .enable         (enable),
        .standby        (standby),
        .stop_ack       (stop_ack_ref),
        .search_done    (search_done),
        .ranging        (search_ranging),
        .cal_done       (cal_done),
        .cal_level_high (cal_level_high),
        .digitise_done  (digitise_done),
        .digitise_level (digitise_level),
        .vctrl_code     (vctrl_code),
        .drift_busy     (drift_busy),
        .drift_pre_en   (drift_pre_en),
        .drift_level    (drift_level),
        .lock_clean     (lock_clean),
        .en_bias        (seq_bias),
        .en_osc         (seq_osc),
        .byp            (seq_byp),
        .en_div         (seq_div),
        .en_pump        (seq_pump),
        .en_pfd         (seq_pfd),
        .pre_en         (seq_pre_en),
        .lvl            (seq_lvl),
        .boost          (seq_boost),
        .stop_req       (stop_req),
        .state          (state),
        .search_start   (search_start),
        .cal_start      (cal_start),
        .digitise_start (digitise_start),
        .drift_load     (drift_load),
        .drift_rearm    (drift_rearm),
        .drift_enable   (drift_enable),
        .use_drift_band (use_drift_band),
        .lock_enable    (lock_enable),
        .take_settings  (take_settings),
        .load_settings  (load_settings),
        .spread_allowed (spread_allowed),
        .handshake_late (handshake_late)
    );

    // ------------------------------------------------------------------------
    //  Divider settings
    // ------------------------------------------------------------------------
    // M and the spread enable are held from the start of a start-up to its
    // end. Search and calibration run at the held M with spread off, so the
    // target count is the window itself.
    logic [3:0]  m_int_held;
    logic [19:0] m_frac_held;
    logic        spread_held;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            m_int_held  <= 4'd12;
            m_frac_held <= '0;
            spread_held <= 1'b0;
        end else if (take_settings) begin
            m_int_held  <= m_int;
            m_frac_held <= m_frac;
            spread_held <= spread_en;
        end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            m_int_div  <= 4'd12;
            m_frac_div <= '0;
            spread_div <= 1'b0;
        end else if (load_settings) begin
            m_int_div  <= m_int_held;
            m_frac_div <= m_frac_held;
            spread_div <= spread_held && spread_allowed;
        end

    // ------------------------------------------------------------------------
    //  Output register
    // ------------------------------------------------------------------------
    // Band and range come from this one register, so every bit of a code
    // changes on the same edge and no intermediate code reaches the ring.
    logic compare_clock;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) compare_clock <= 1'b0;
        else            compare_clock <= seq_pump && !compare_clock;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            band        <= 5'd15;
            range       <= 3'd0;
            icp         <= 5'd16;
            lvl         <= 5'd16;
            en_bias     <= 1'b0;
            en_osc      <= 1'b0;
            byp         <= 1'b1;
            en_div      <= 1'b0;
            en_pump     <= 1'b0;
            en_pfd      <= 1'b0;
            pre_en      <= 1'b0;
            cmp_clk     <= 1'b0;
            boost       <= 1'b0;
            locked      <= 1'b0;
            cal_fail    <= 1'b0;
            end_of_bank <= 1'b0;
        end else begin
            band        <= band_override_en  ? band_override
                         : use_drift_band    ? drift_band : search_band;
            range       <= range_override_en ? range_override : search_range;
            icp         <= pump_override_en  ? pump_override  : pump_code;
            lvl         <= seq_lvl;
            en_bias     <= seq_bias;
            en_osc      <= seq_osc;
            byp         <= seq_byp;
            en_div      <= seq_div;
            en_pump     <= seq_pump;
            en_pfd      <= seq_pfd;
            pre_en      <= seq_pre_en;
            cmp_clk     <= digitise_busy ? digitise_clk : compare_clock;
            boost       <= seq_boost;
            locked      <= lock_state;
            cal_fail    <= cal_failed;
            end_of_bank <= bank_end;
        end

endmodule
