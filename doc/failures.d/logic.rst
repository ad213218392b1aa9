.. ==============================================================================
..  logic.rst - failures met on the feed bypass of the logic
.. ==============================================================================

==========================
Feed bypass failure log
==========================

Each entry gives the symptom, the cause and the fix, and names the test or
run that showed it. Entries are kept in the order met.

1. Range-trial monitor missed the rise
======================================

Symptom
   tests/cases/tb_search.sv logged the fall of the search's ranging output
   at edge 2177 after the start request but never its rise (Icarus,
   test_search_ranges_in_eight_trials_and_stops_with_the_range_chosen in
   tests/test_logic.py, first version).

Cause
   The monitor was one branch of the fork that the testbench enters after
   the start pulse. The search takes the start on the edge inside that pulse,
   so ranging had already risen when the monitor began to wait for a change.

Fix
   The monitor is its own always block, active from the reset release, and
   the test reads both edges (rise at edge 1, fall at edge 2177).

2. Filter wait judged before its end
====================================

Symptom
   The bench's bypass check reported "the filter wait from cycle 28221 never
   ends" on a synthetic log whose restart was still inside its filter wait at
   the last cycle judged (tests/test_logic_bench.py, first version of
   test_bypass_log_that_follows_the_reference_passes).

Cause
   The check asked for a state change after every entry into the filter
   wait, with no regard to the last cycle of the run. A run that stops inside
   a wait would have failed a correct design.

Fix
   A wait is judged only when the log covers its full 14400 cycles. It fails
   as unending when the state is still the filter wait on the cycle at which
   it should have left (entry plus 14400), and is left unjudged when the run
   ends before that cycle. The test checks both sides of that cycle.

3. A missing bypass fall stops the whole run
============================================

Symptom
   A scratch run of the logic deck for 20 us, asked to time two falls of the
   analog bypass line, ended with "Error: measure byp_fall2 when(WHEN) : out
   of interval", and the runner refused the whole run (runs/logic/work,
   shortmeas, model).

Cause
   Only one fall happens by 20 us, at the end of the bias wait. ngspice
   prints a failed measure as an error, and the runner treats any error line
   as a failed simulation.

Fix
   None in the deck. Each run times exactly the falls that the reference
   gives for its own writes and stop time, so a correct design always meets
   them, and a run whose bypass falls fewer times fails with the measure's
   message. The bench exits non-zero in either case.

4. Analog bypass fall read before its edge
==========================================

Symptom
   The logic bench failed bypass_restart twice: "analog bypass falls +0.000
   ns from the edge before log cycle 35622" and "-0.000 ns ... 52215". The
   same check passed on the two falls of the bypass case and on the first
   two falls of bypass_restart (signoff sim, logic_byp, model).

Cause
   ngspice prints a measured time with seven significant digits, so a fall
   near 142 us or 209 us is known to 100 ps, while the fall itself comes
   about 11 ps after the reference edge (1 ps in each bridge and half of the
   20 ps output edge). The check asked for a fall strictly after the edge,
   and the rounded value came out at or before it.

Fix
   The analog fall must lie within a tenth of a reference cycle (0.4 ns) on
   either side of the logged edge, which still tells every cycle apart at
   any time the bench reaches. The message gives the offset in picoseconds.

5. Time-behind warning in cold_9p55 of the previous revision (open)
===================================================================

Symptom
   The logic bench run on an exported copy of the previous revision (641df94,
   no bypass, one ngspice process at a time) failed cold_9p55 with "d_cosim
   printed 1 'XSPICE time is behind' warnings". The warning came at 27.278 us,
   during the calibration, with the XSPICE time 0.7 fs behind the logic's,
   and no logged word changed at that point. Every other case passed
   (runs/logic/work/base_run, model).

Cause
   Not investigated. The bench counts every such warning as a failure. The
   same case at this revision, where every time after the start-up moves by
   the 57.6 us filter wait, printed no warning (run logic_byp).

Fix
   None here. It is kept open because another shift of the start-up can
   bring it back.
