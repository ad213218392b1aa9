.. ==============================================================================
..  design_review.rst - findings against the plan and what covers them
.. ==============================================================================

==========================
gieclk design review table
==========================

1. Findings
===========

The plan was read by reviewers who had only the requirements and the plan, and
each finding below came with a failing case. The table gives the case, its
severity, the fix taken and the test or run that covers it. Where that test is
not built yet the entry says so, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pump had no output port, so it drove the C3 node through R1 + R3
       (bandwidth near 8 MHz), and precharge through R1 took 1.3 us.
     - Serious
     - The pump drives vp, the filter exposes vc1, and a follower under 300 ohm
       drives vc1, vp and vctrl together.
     - benches/precharge_step.sp, run by hand at tt: vc1, vp and vctrl within
       1 mV of a 103 mV step in 60.4 ns, and within 0.31 mV after release
       (schematic). The relock row is not built yet.
   * - R2
     - Relock from the window top after standby took 0.8 to 1.0 us with no
       temperature change, and a band step added 1 us.
     - Serious
     - vctrl is digitised to 5 bits at standby entry and restored on wake, the
       divider restarts on a reference edge, drift tracking may step at once,
       ring drift budgeted at 1.5 % per 25 C.
     - Digitise, hold and restore are in rtl/ and the logic bench's standby
       and wake case (met, model). The relock row and make target are not
       built yet (pending).
   * - R3
     - A band step switched before the recharge settled gave 96.9 % cycles.
     - Serious
     - Each step is ordered so that its transient only lowers the frequency.
     - tests/test_logic.py and the logic bench's band-step cases (met, model).
       The ramp_period row is not built yet (pending).
   * - R4
     - Band search and calibration counted at the integer part of M, 6.7 % low
       at M = 12.8.
     - Serious
     - The MASH runs at the programmed M during search and calibration.
     - Logic bench cold starts at M = 9.55, 10.000, 12.000 and 12.8, row
       logic_bench (met, model).
   * - R5
     - The filter gave 61.9 deg, 54.7 deg at the edge of the gain budget, and
       a failed calibration kept the nominal code.
     - Serious
     - R1 7.8 k, C1 50 p, C2 1.0 p, R3 6 k, C3 0.25 p; 4096-cycle counts; 5-bit
       pump code of 1.25 uA; cal_fail clamps the code.
     - analog/loopfilter.sp and analog/chargepump.sp carry the values. The
       logic bench's calibration-fail case (met, model). The bandwidth and
       phase-margin rows, met at tt, ss and ff (model bench, model with
       schematic fits).
   * - R6
     - Down-spread from an integer M wrapped the MASH fraction (12.94 asked
       for 11.94).
     - Moderate
     - The profile is subtracted from the whole word before the split.
     - tests/test_spread.py at M = 10.000, 12.000 and 11.25, and the logic
       bench's spread case from an integer M (met).
   * - R7
     - A decaying ring could clock the MASH with a runt at standby entry.
     - Moderate
     - The divider domain stops itself by request and acknowledge, and fdiv
       rests low while disabled.
     - analog/mmd.sp holds fdiv low with en low (benches/mmd_count.sp),
       tests/test_divider_domain.py (runt and late edge), and the logic
       bench's standby case (met).
   * - R8
     - The ramp could not see the divide-by-2 lose lock.
     - Moderate
     - The model carries the fitted tracking error and lock range.
     - Not built yet: ramp rows (pending). The loop bench prints a note when
       the divide-by-2 is not locked to the ring in its fit.
   * - R9
     - The divide-by-2 bench needed about 6000 transients a corner.
     - Serious
     - Tracking error in short runs, lock edges at bands 0, 15 and 31 and the
       worst case.
     - Not built yet: ilfd rows (pending).
   * - R10
     - The CI run added to at least 65 minutes.
     - Serious
     - Budgets in CPU minutes, the loop in two-run form, each bench timed.
     - README timing table, from the loop bench runs.
   * - R11
     - Continuous Verilog-A posts an edge at the next time point, so the edge
       error equals the step.
     - Moderate
     - Edges become digital events at the interpolated crossing time.
     - Not built yet: model_edge_events (pending). The settling run uses a
       sine output and kit inverters, so its edges are resolved by the
       simulator's own step control.
   * - C1
     - With no enable on the output buffers, standby left the self-biased
       input stage at its threshold, so the four clocks could rest at mid-rail
       or toggle, with shoot-through in all five buffers.
     - Serious
     - outbuf has an enable that opens the self-bias and forces the output
       low. The core drives it with the oscillator enable.
     - Own sign-off rows outbuf_standby_level and outbuf_standby_supply
       (benches/outbuf_standby.sp, every corner), and the standby case of
       benches/outbuf_drive.sp.
   * - R12
     - The ring's footers are full-on switches, so its range is the raw drive
       of the devices: 2.27 to 4.72 GHz at ss and 6.97 to 13.08 GHz at ff.
     - Serious
     - Stage currents mirrored from the bias's ring current times a 3-bit
       range code, picked by a range search before the band search.
     - benches/vco_band.sp at tt, ss and ff: one range places 4.76 to 6.4 GHz
       inside the bank at each (schematic). Loop rows lock_phase, lock_freq,
       lock_count and lock_sign at every corner in the CI run. Band rows at
       every corner and both temperature ends (pending: the band bench runs
       outside CI).
   * - R13
     - No constant-gm bias, and the ring fell 1.95 % per 25 C at fixed codes.
     - Serious
     - Constant-gm core with start-up for the tails, and a ring current
       blended from VDD/R and constant-gm current for the drift budget.
     - benches/bias_startup.sp on a 10 us supply ramp at tt, ss and ff. Own
       row band_drift (pending at 1.65 % per 25 C, tt -40 C); the raised
       enable at full supply is open (failure log 4.7).
   * - R14
     - The divide-by-2 tracked the ring by coincidence, and ran 13.6 % fast at
       res_scale 0.8 against a lock edge at -12 %.
     - Serious
     - Tails from the ring current, range, band and vctrl, a diode of at
       least 16 fins, biased bank plates. The replica-biased symmetric
       loads were built and dropped: differential pairs at 0.7 V follow gm,
       not current over swing (failure log 3.14 to 3.20). The cells are now
       the ring's own inverters fed from a half-size copy of its mirror, so
       the swing is set as the ring's is (3.21).
     - analog/ilfd.sp takes iring, range, band and vctrl. Scratch decks of
       3.21: +0.8 to +8.7 % free-running against half the ring and locked
       at every point tried over tt, ss, ff, bands 0, 15 and 31, both window
       ends and -40 and 125 C (schematic). Own row band_tracking, met at
       every corner and both temperature ends in the band bench of the CI
       run of 831ccf1 after the tails' pull-down was strengthened (failure
       log 3.27 to 3.30). The ilfd rows are pending, because the ilfd bench
       is not built yet.
   * - R15
     - The pump's unit path near threshold (35 to 45 % sigma), replicas not
       1:1, and no bleed.
     - Serious
     - Unit path sized for 3 % sigma, 1:1 replicas, a bleed of about 12 %.
     - Not built yet: the pump mismatch bench, spur row and jitter estimate
       come with the mismatch work (pending).
   * - R16
     - A ring of 0.69 mW adds about 3.9 ps of jitter.
     - Serious
     - About 3 mW in the ring.
     - benches/vco_band.sp: 2.76 to 3.00 mW over the corners (schematic).
       The jitter row is not built yet (pending).
   * - R17
     - 2-fin comparator inputs give about 20 mV sigma against a 6.45 mV step.
     - Serious
     - Inputs of at least 32 fins or auto-zero.
     - Not built yet: the seeded comparator case of the pump bench (pending).
   * - R18
     - Phase I carries the divider buffer as well as its own.
     - Moderate
     - A dummy buffer on Q, IB and QB.
     - Not built yet: the duty rows (pending).
   * - R19
     - The second MASH accumulator added the first one's carry, giving the
       words 11 11 12 12 10 12 11 12 10 at M = 11.25.
     - Serious
     - The second accumulator adds the residue alone.
     - tests/test_mash.py: bit-true against gieclk/mash.py and fracpll at
       four fractions, with the carry planted on a copy. The loop bench
       checks every word it reads back.
   * - R20
     - Model and transistors were compared on steps of 114 and 177 ps.
     - Serious
     - Divider latency in the model, the same MASH word at the step, errors
       compared against the step.
     - model/settle_core.sp takes the modulus one cycle late, and the loop
       bench fails when the two step runs step at different MASH edges. Both
       runs fit the free divider from edge 2 and read their corrections
       against it refitted through the step edge, and the model's fdiv sine
       scales with the modulus (failure log 1.22), tests/test_loop_step.py.
       model_agreement row.
   * - R21
     - At 600 ns the error was still 11 ps and falling, and failures were
       printed as notes.
     - Serious
     - The settling run lasts until settled, as own rows, and every such
       failure stops the bench.
     - Own rows lock_settled_phase, lock_mean_change and lock_settled_freq,
       tests/test_measure.py, and bench exits on failure. The run stops once
       settled or at its 3 us hard end, and one that reaches the hard end
       fails its rows. The detector's offset is within 0.76 ps at every
       corner and temperature end (benches/pfd_offset.sp, failure log 4.9),
       and the settled rows are met at every corner in the CI run of 831ccf1
       (model).
   * - R22
     - Pending keys that covered every corner hid a failure at tt and met
       doubled-wire rows.
     - Serious
     - Pending keys narrowed to the failing items.
     - signoff/pending, keys NAME:spec:ROW:ITEM where a row fails at some
       corners only, read at every revision.
   * - R23
     - 0.611 GHz/V at band 21 needs pump code 27, so 10 % less gain clamps it.
     - Serious
     - Output gain 0.64 to 1.4 GHz/V at every corner, range, band and window
       end.
     - benches/vco_band.sp: 0.57 to 1.40 GHz/V inside the output range, so
       one point is under 0.64 GHz/V. Own rows band_kvco_min and
       band_kvco_max (pending, band bench outside CI); the bandwidth rows met
       at tt, ss and ff.
   * - R24
     - CI took 58 minutes with one corner locking.
     - Serious
     - fdiv as an event edge, the step runs beside the settling run, no runs
       that no row reads.
     - The step chain runs beside the settling chain (gieclk/loop.py), the
       model step run takes a 10 ps limit, and the settling run is released
       at 40 ns (failure log 1.24 and 1.26). Tighter tolerances did not make
       the settling run cheaper (1.23), and the event-edge fdiv is not built
       (pending). README timing table.
   * - R25
     - Waiting for vctrl to settle before a faster-band switch left 97.7 %
       cycles.
     - Serious
     - The bank switches 2.5 follower time constants after the recharge
       starts.
     - rtl/gieclk_drift.sv, tests/test_logic.py (order and delay of each
       step) and the logic bench, which prints the peak overshoot: +1.30 to
       +1.41 % for faster steps in the model. ramp_period not built.
   * - R26
     - Relock needed 908 to 1180 ns at ss inside the drift budget.
     - Serious
     - Wake-time boost: pump current times four, half of R1 shorted.
     - Not built yet: the boost switch in the filter and the relock row come
       with the relock work (pending).
   * - R27
     - Per-cycle differences passed model gains from 0.53 to 1.55 times the
       transistors'.
     - Serious
     - Least-squares ratio of the corrections over cycles 2 to 9, its
       distance from one in percent.
     - gieclk/measure.py step_agreement_pct, tests/test_measure.py with gain
       errors of +20 and -20 % reading 20 %, and the model_agreement row.
   * - R28
     - The CPU budget summed to 429 minutes and the ilfd bench would take
       hours.
     - Serious
     - Every budget is points times a measured cost per point, and the full
       sweeps are recorded make targets.
     - README timing table with points and cost per point. The model bench
       runs 8 to 9 CPU minutes a corner against 10. The band bench runs about
       90 CPU minutes a temperature on the rebuilt divide-by-2 against 10, so
       it stays outside CI (pending).
   * - R29
     - With the vctrl share fixed, Kvco/f fell to 15.9 to 17.4 %/V at the top
       range.
     - Serious
     - The vctrl share scales with the range code in the ring and the
       divide-by-2.
     - analog/vco.sp and analog/ilfd.sp scale the vctrl share with the range
       code. Own rows band_kvco_min and band_kvco_max (pending).
   * - R30
     - Noise on the ring's 3.84 mA feed, a 2.5 uA reference multiplied about
       1500 times with no filter, is worth 10 to 15 ps through a 3 MHz loop.
     - Serious
     - The fixed share reaches the output array through an RC low-pass at its
       mirror gate (corner 100 kHz), and the mirrors, PMOS diode and tuning copy
       are long and degenerated.
     - Not in this revision, unmet after three recorded attempts. The present
       feed reads 1.80e-7 to 2.60e-7 per root hertz at 100 kHz (gieclk/feednoise.py,
       schematic). A 16 kohm and 100 pF low-pass with degenerated mirrors read
       1.0 to 1.8e-7 (2.12) and was taken back with the divide-by-2 on pbias
       (3.26). The low-pass on the array gates with a 100 uA reference read
       5.1e-8 to 1.08e-7, and the chain before it at four times the current
       2.8e-8 to 5.9e-8, both within 1.5e-8 from about 1.3 MHz up but with 1.9
       and 9 nF on the array gates (2.14, 2.15, hand bench). Gate leakage of the
       array bounds the filter resistor, so a 100 kHz corner cannot pass the
       chain before it quietly enough. The feed's share of the jitter estimate
       is not built (pending feed_noise, gieclk:spec:jitter).
   * - R31
     - The divide-by-2 follows the ring through mirror chains of its own, which
       threshold mismatch moves by about 7 % in frequency.
     - Serious
     - The divide-by-2's output array hangs on the ring's own pbias line, so
       only the two output arrays mismatch.
     - Not in this revision, unmet after three recorded attempts. With tail
       injection on the ring's pbias line the divide-by-2 tracked within +3.4
       to +5.2 % at tt with lock edges of -19.8 and +8.9 % (3.24) and fell out
       of lock at ss range 6 in the model bench (3.26). Tail injection only
       takes pull-down away, so it slows the divider and centres its lock
       range below the free-running frequency. A shunt across each cell locked
       from about -12.5 to +11.8 % or more at tt, ss and ff in
       benches/ilfd_lock.sp (schematic), but it held the cells at their
       balanced point from an enabled start, so the model bench at ss found no
       oscillation (3.26, second attempt). A start kick on phase i, handed to
       the shunts by a swing detector, met the model bench at every corner
       and the band bench at ss, but at ff range 0 the narrowed swing gave the
       kick back, and a lock check at 125 C read +0.32 % off half the ring
       (3.26, third attempt). benches/ilfd_start.sp starts the divide-by-2
       from the enabled operating point, as the model bench does. Pending
       ilfd_pbias_line. The ilfd rows over five seeds come with the
       divide-by-2 bench (pending).
   * - R32
     - The pump's unit current passes 2 to 4-fin devices in the constant-gm core
       and its output, about 50 % sigma against 3 %.
     - Serious
     - The 3 % sizing applies to the whole unit path from the constant-gm core
       to the pump's arrays.
     - Not built yet. It goes with the pump bench over seeded draws and the
       bandwidth rows rerun with its spread (pending pump_mismatch).
   * - R33
     - M written to 10 during a search at 12 gave band 19, and drift tracking
       then walked the band to 10 over 10 us.
     - Serious
     - M and the spread enable are taken once when a start-up begins and held to
       its end.
     - rtl/gieclk_sequencer.sv holds both from the start of a start-up. Logic
       bench case m_write (row logic_bench, model).
   * - R34
     - The divider free-runs through the divide-by-2's start, so the detector is
       enabled up to 4 ns off, and the model always starts at zero error.
     - Serious
     - The divider has its own enable, released on a reference edge once the
       divide-by-2 runs, with the detector enabled on that edge, and the model
       starts its divider phase where the transistors' would be.
     - rtl/gieclk_sequencer.sv releases the divider (en_div), pump and detector
       on one reference edge. The logic bench's loop model starts the divider
       7.83 of 8 cycles after release, the latency of the divider bench (row
       logic_bench, model). The relock row is not built yet (pending).
   * - R35
     - A fixed recharge of 12 ladder codes is 1.6 to 4.2 % of frequency, so the
       loop catches up by running fast (+1.30 to +1.41 %).
     - Serious
     - The recharge step is computed from the calibrated gain and the band step
       measured by the search.
     - rtl/gieclk_recharge.sv, checked bit for bit against a Python reference in
       tests/test_logic.py, and the logic bench's cold starts (recharge of 9 to
       11 codes against 9.3 to 10.2 from the model).
   * - R36
     - End of bank at band 31 stops tracking both ways, so vctrl rails when the
       die cools.
     - Moderate
     - Only the exhausted direction is blocked, and the flag clears once vctrl
       is back in the window.
     - rtl/gieclk_drift.sv and logic bench case bank_end, which reaches band 31
       and leaves it (row logic_bench, model).
   * - R37
     - One slip per 256-cycle window (0.39 %) keeps the lock flag high.
     - Moderate
     - A running count of divider minus reference cycles since lock, flagged
       when it moves by two.
     - rtl/gieclk_lock_detect.sv, logic bench case slip (a 0.4 % slip flagged
       after 2.02 slipped cycles, model) and the planted test bug
       tests/cases/lock_slip_ignored.patch, which tests/test_logic.py catches.
   * - R38
     - The settling run ended 0.64 us after release, from the nearest ladder
       tap, at pump code 20 where the calibration picks 10 to 19, and a linear
       model needs 0.74 to 1.20 us.
     - Serious
     - vp, vc1 and vctrl preset exactly by .ic, the calibrated pump code, C1
       down to 30 pF, checks 1 ns after a reference edge, no still criterion, a
       hard end at 3 us.
     - C1 is 30 pF in analog/loopfilter.sp, with the fracpll cross-check in
       tests/test_model.py. gieclk/loop.py presets by initial condition at the
       calibrated code, checks 1 ns after a reference edge and has no still
       criterion, and the sign-off runs it to settled or its 3 us hard end. The
       fitted divider of model/osc_edge.va gives fdiv an edge shaped like the
       reference's and bounds the step only near its edges (failure log 1.30,
       1.31). In the CI run of 831ccf1 the settling run settled 0.843, 0.883 and
       0.683 us after release at tt, ss and ff (model), and the settled rows
       are met at every corner.
   * - R39
     - The band bench read the output through the divide-by-2 in long chains, 90
       CPU minutes a temperature.
     - Serious
     - Tuning curves from bias and ring with the divide-by-2's injection devices
       as load, the whole deck only for tracking and lock at the extreme points.
     - gieclk/band.py, declared as the band bench. In the CI runs of 831ccf1,
       d7ec60b and 61c6ca5 every band row, tracking included, was met at every corner and both
       temperature ends on the divide-by-2 of failure log 3.30. In the CI runs
       of d7ec60b and 61c6ca5 the bench took 5.8 to 9.8 CPU minutes a
       temperature against 10, and run alone 4.5 to 7.0. It stands within about 5 % of the points
       that its reads need (8.8).
   * - R40
     - The 134 devices of the tap select sat in every deck, about a quarter of
       their CPU, and the ring fit carried the divider.
     - Moderate
     - The tap select becomes its own block (tapsel), and ring fits use held
       starts without the divider.
     - analog/tapsel.sp. The ring fits of the loop, model, logic and band
       benches leave it out, and both whole-loop runs keep it.
   * - R41
     - Through the loop's own error transfer the feed's noise gives 22.9 ps, and
       a 3e-8 per root hertz budget still 4.4 ps at the low-bandwidth corner.
     - Serious
     - Low-pass corner at 100 kHz and feed noise at most 1.5e-8 per root hertz
       relative from 100 kHz up.
     - As R30 (pending feed_noise).
   * - R42
     - With the bleed not boosted, the loop must move 360 ps when boost falls, a
       relock of 1.15 to 1.4 us.
     - Serious
     - The bleed is drawn from the pump's unit array and boosted with it, and
       the relock run judges the 1 MHz row after boost falls.
     - Not built yet. The bleed goes with the pump bench, and the run past the
       end of boost with the relock row (pending pump_mismatch, filter_boost,
       gieclk:spec:relock).
   * - R43
     - A tuning amplifier scaled with the range on top of the scaled output
       array would give 15.5 to 17.2 %/V at range 0.
     - Serious
     - The tuning amplifier has a fixed size and the output array scales both
       shares once.
     - analog/vco.sp scales both shares once in its output array.
       benches/vco_band.sp reads Kvco/f of 26.6 to 36.7 %/V over tt, ss and ff
       (schematic, README block figures), and the band bench's Kvco rows judge
       every range kept.
   * - R44
     - The 33 ns band-step wait belonged to a 51 pF C1. With 31 pF the
       overshoot reached 1.46 to 1.78 %.
     - Serious
     - The bank switches 5 reference cycles after the recharge starts, and the
       logic bench judges the overshoot with 20 % more gain and the largest bank
       step.
     - The reset value of the band switch delay is 5 reference cycles, latched
       when a step starts (rtl/gieclk_drift.sv). The logic bench's own row
       logic_band_step_overshoot read 1.189 % with the gain raised 20 % and the
       largest bank step (CI run of b9a1690, model).
   * - R45
     - The transistor step run costs about 22 CPU s a simulated nanosecond, and
       one run's CPU time moved 1.6 to 1.8 times between two CI runs.
     - Serious
     - Loop bench budget of 45 minutes a run, the pump bench in the table,
       budgets as points times a cost per point renewed from each CI.
     - The README's timing table from the CI run of b9a1690: 67 to 98 CPU
       minutes a loop bench against 45, and 84.5 minutes of wall time (pending
       ci_time, loop_bench_cpu).
   * - R46
     - The feed's own row sat at 100 kHz, where the loop's error transfer is
       0.005, so the product kept a feed worth 8.9 to 20.2 ps.
     - Serious
     - The row is the feed's jitter share through the fitted loop. The bias
       is filtered at the fixed mirror's gate and the stages after it at the
       array gates (290 pF in all), and the tuning share drives its own
       arrays.
     - Own row feed_jitter of the model bench (gieclk/feedjitter.py, tests
       cross-checked with fracpll 0.7.0). It read 0.829 ps at tt (tag
       model_tt3 in runs/gatelines, estimate).
   * - R47
     - The divide-by-2's own feed chain moved its current against the ring's
       by a sigma of 10.2 % under mismatch, past its upper margin.
     - Serious
     - Its output arrays hang on the ring's gate lines pfix and ptune, so
       only the arrays mismatch (failure log 3.33, 3.36).
     - The ilfd bench (gieclk/ilfd.py) with five seeds at both wire scales
       and its four margin rows.
   * - R48
     - The 4-fin bias core gave the ring's feed a 12.5 % sigma, and seed 1
       drifted +4.14 % per 25 C.
     - Serious
     - Core, amplifier and mirrors sized for mismatch, the input mirror
       chain as wide stacks, the temperature slope set by an rvt sink and a
       5 uA constant-gm share (failure log 4.11 to 4.19).
     - The ilfd bench's own rows feed_deviation and feed_drift, at every
       corner.
   * - R49
     - The core enables the divider with en_osc, so the divider's edge lies
       anywhere in the reference period at every release.
     - Serious
     - An en_div port on the core, driven as the logic drives it.
     - Not built yet (pending).
   * - R50
     - The pump's up sources take 218 ns to bias after the release that
       enables them.
     - Serious
     - The pump's bias held through standby, or the pump enabled ahead.
     - Not built yet (pending pump_mismatch).
   * - R51
     - 1 fF more on up and upb alone moves the static offset by 0.81 ps.
     - Moderate
     - An unequal-load case in the pump bench.
     - Not built yet (pending pump_mismatch).
   * - R52
     - Enable written 0 then 1 in the search or the calibration keeps stale
       codes.
     - Serious
     - Every state machine cleared when its state is left or enable falls.
     - Not built yet. The feed bypass follows the search's state and so
       stays right through such a restart (logic bench case
       bypass_restart).
   * - R53
     - The overshoot row raises the gain where the recharge follows it, at
       tt only.
     - Serious
     - Gain raised through the pump current, a one-count-short recharge,
       fits at tt and ff.
     - Not built yet.
   * - R54
     - The first lock window after a release is never clean.
     - Moderate
     - Windows start once the divider domain has resumed.
     - Not built yet.
   * - R55
     - The logic bench's wake check reads the row before the precharge rises.
     - Moderate
     - Read the row where the precharge rises.
     - Not built yet.
   * - R56
     - The doubled-wire lock row passes on a loop still settling.
     - Serious
     - The settled rule and hard end at both wire scales.
     - Not built yet.
   * - R57
     - The agreement row compares the transistor step run with the settling
       core and by a gain ratio alone.
     - Serious
     - Compare with the behavioural loop, gain ratio and rms residual.
     - Not built yet (pending model_fitted_loop).
   * - R58
     - The settled rows read the window at its first crossing.
     - Moderate
     - A 40-cycle hold after the first window that meets the bounds.
     - Not built yet.
   * - R59
     - Mutations of the count check, the slip, the MASH bit order, the run
       guards and the band coverage left every test passing.
     - Serious
     - A synthetic case with a known answer for each.
     - Not built yet.
   * - R60
     - The same points cost 209 and about 420 CPU minutes in two CI runs.
     - Moderate
     - Budgets in simulated points and a cost per point from each CI.
     - The README's timing table gives each bench's points and cost a point.
   * - R61
     - Standby emptied the feed's filter, a wake of about 15 us through R.
     - Serious
     - The feed carries no enable; the ring and the divide-by-2 stop in
       their arrays' drains, so both filter nodes stay biased.
     - benches/feed_wake.sp: the feed within -0.005, -0.042 and +0.057 % of
       its settled current at release at tt, ss and ff with the divide-by-2
       on the gate lines (runs/gatelines, tags wake_tt1, wake_ss1 and
       wake_ff1, schematic). The relock row is not built yet.
   * - R62
     - With a bleed, vc1's change over a MASH period reads +1 for a correct,
       a swapped and a dead pump.
     - Serious
     - The sign read from the step's own charge, less the bleed's.
     - Not built yet; the pump has no bleed yet.
   * - R63
     - The ilfd bench's every-band form and the settling hold did not fit
       the budget table.
     - Serious
     - The ilfd bench's CI form keeps the points that set its rows, the
       every-band sweep is make ilfd-full, and the tap select is rebuilt
       small.
     - gieclk/ilfd.py at about 105 thousand points a run (runs/ilfdbench);
       make ilfd-full. The tap select is not rebuilt yet.
   * - R64
     - A divide-by-2 on the fixed line alone would not follow vctrl and
       would lose 2.4 to 3.9 % of tracking.
     - Serious
     - Its arrays are split like the ring's and hang on pfix and ptune, its
       free-running frequency held at or above half the ring's.
     - The band bench's own row band_tracking_min (at least -0.7 %) beside
       band_tracking, and the ilfd rows.
   * - R65
     - Range switches on the filtered gate line add their noise or leak 31
       nA to 0.42 uA into it.
     - Serious
     - Range segments and enable switch in the arrays' drains, and nothing
       that switches hangs on pfix.
     - pfix leaks 4.9 nA at ss 125 C and 5.2 nA at ff 125 C with every off
       switch, an offset of 0.15 and 0.10 mV (runs/feedvco, tag leak5,
       schematic); the feed_jitter and drift rows.
