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
     - Not built yet: relock row and relock make target (pending).
   * - R3
     - A band step switched before the recharge settled gave 96.9 % cycles.
     - Serious
     - Each step is ordered so that its transient only lowers the frequency.
     - Not built yet: ramp_period row and logic bench case (pending).
   * - R4
     - Band search and calibration counted at the integer part of M, 6.7 % low
       at M = 12.8.
     - Serious
     - The MASH runs at the programmed M during search and calibration.
     - Not built yet: logic bench cold starts (pending). The loop bench's own
       band search aims at the full M.
   * - R5
     - The filter gave 61.9 deg, 54.7 deg at the edge of the gain budget, and
       a failed calibration kept the nominal code.
     - Serious
     - R1 7.8 k, C1 50 p, C2 1.0 p, R3 6 k, C3 0.25 p; 4096-cycle counts; 5-bit
       pump code of 1.25 uA; cal_fail clamps the code.
     - analog/loopfilter.sp and analog/chargepump.sp carry the values. The
       bandwidth and phase-margin rows and the calibration-fail case are not
       built yet (pending).
   * - R6
     - Down-spread from an integer M wrapped the MASH fraction (12.94 asked
       for 11.94).
     - Moderate
     - The profile is subtracted from the whole word before the split.
     - Not built yet: spread profile logic and its cases (pending).
   * - R7
     - A decaying ring could clock the MASH with a runt at standby entry.
     - Moderate
     - The divider domain stops itself by request and acknowledge, and fdiv
       rests low while disabled.
     - analog/mmd.sp holds fdiv low with en low (benches/mmd_count.sp). The
       logic case is not built yet (pending).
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
