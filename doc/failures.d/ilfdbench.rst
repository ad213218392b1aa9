.. ==============================================================================
..  ilfdbench.rst - failures met while bringing up the ilfd bench
.. ==============================================================================

===================
ilfd bench failures
===================

Each entry gives the symptom, the cause and the fix, and names the run that
showed it. Runs are listed in runs/ilfdbench/record.rst under their tags.

1. Runs of the bench
====================

1.1 Three runs of the bench at one corner
-----------------------------------------

Symptom
   The first ``signoff sim signoff/gieclk.toml ilfd --corner tt_0p70v_25c``
   started the bench three times at once, in folders tt_0p70v_25c,
   tt_0p70v_25c_wire_scale_1 and tt_0p70v_25c_wire_scale_2, with six
   ngspice processes between them (run tt-1, stopped by hand after 33 s).

Cause
   The rows feed_deviation and feed_drift carried ``at = { wire_scale = 1 }``.
   signoff takes that as a parameter combination of its own beside the
   corner's default, which already has wire_scale 1, so the bench ran once
   for the default rows, once for these two and once for the 2x_wire rows.
   Without -j, signoff also runs every combination side by side.

Fix
   The two rows have no at key, so they are judged at the corner's own
   wire_scale of 1 alone, and the bench runs twice a corner. Runs while
   designing use ``-j 1`` so that one bench at a time holds two ngspice
   processes.

1.2 Feed read of a file with the array currents beside the ring
---------------------------------------------------------------

Symptom
   The synthetic feed case of tests/test_ilfd.py failed with "row 1 has 10
   columns, not 6", and the feed decks of run tt-1 had written the ring and
   five array currents into one file of ten columns. The run was stopped
   before it read them.

Cause
   The ring's read (band.read_held, through model.ring_point) takes a file
   of exactly three vectors, inj_p, inj_n and vctrl.

Fix
   The feed deck writes the ring as the band bench does and the array
   currents to a second file, NAME_array.txt, and the feed read takes the
   ring's read window from the first and averages the currents of the second
   over it (run tt-2).

2. Lock edges
=============

2.2 Down chirp not in lock before its sweep
-------------------------------------------

Symptom
   Run tt-2 at wire_scale 2 stopped with "chirp_down_fast_s0.txt: the
   divide-by-2 is not in lock before the sweep: its phase moves 0.052 output
   cycles over its last 4 edges". That chirp held its injection at -13.7 %,
   half the first chirp's slip of -27.4 %, for 3 ns before sweeping.

Cause
   Pulled in from free running at a large offset, the divide-by-2 takes
   longer than the 3 ns hold to settle its phase. At +6 % the scratch run
   s1-up2 still moved 0.048 output cycles over eight edges after 2.8 ns,
   while from its own frequency (s1-up1) it held within 0.001 after 1.4 ns.

Fix
   Every chirp now holds the injection at the divide-by-2's own frequency
   for the pull-in, then moves at the first chirp's rate to where its sweep
   begins, and sweeps on from there at its own rate. A slip on the approach
   fails the run. The same down chirp then slipped at -24.92 % at tt
   (scratch run s1-down-approach).

2.3 Pull-in longer than its hold at the slowest band
----------------------------------------------------

Symptom
   With the approach of 2.2, run tt-3 at wire_scale 2 stopped again on the
   down chirp with a phase moving 0.200 output cycles over the last four
   edges before the sweep. That chirp ran at range 1, band 0, 0.2499 V,
   where the divide-by-2 runs at 1.73 GHz.

Cause
   The pull-in from the injection's start takes a number of output cycles,
   not a time. The phase settled within 0.001 cycles about 2.5 ns after the
   injection started at 1.73 GHz (4.3 cycles) against 1.4 ns at 2.95 GHz
   (4.1 cycles, s1-up1), so a fixed hold of 3 ns left the lock check
   inside the pull-in at the slow band.

Fix
   The hold is ten output cycles of the chirp's centre, so that the four
   edges of the lock check come after the pull-in at every band (run tt-4).

2.1 Slip of a chirp lies well past the static edge
--------------------------------------------------

Symptom
   Chirps of the injection up from the divide-by-2's own frequency slipped at
   +10.52, +9.24 and +8.48 % at 1e7, 3.5e6 and 1.25e6 a second (tt, range 3,
   band 15, mid-window, scratch runs s1-up1 to s1-up3, schematic). Even at
   the slowest rate, 47 ns of sweep, the slip moved by 0.76 % when the rate
   was cut by 2.83.

Cause
   Near the edge the locked phase sits close to the unstable one and relaxes
   ever more slowly, so a sweep passes the edge before the phase leaves. For
   a smooth phase equation the overshoot grows as the rate to the power 2/3.
   With an upper lock range of about 8 % at 2.9 GHz a rate that keeps the
   overshoot under 0.1 % would take several hundred nanoseconds to cross 1 %.

Fix
   Each edge is swept at two rates 2^(3/2) apart, whose overshoots differ by
   a factor of 2, and the edge is taken as twice the slower slip less the
   faster one. The three scratch slips give +7.96 % from the two faster
   rates and +7.72 % from the two slower ones, so the estimate still carries
   a few tenths of a percent. The first chirp of a run finds where the edge
   lies, so that the two edge chirps start halfway to it.

Open
   The extrapolation is checked against slower chirps only in the scratch
   runs above. The full sweep (make ilfd-full) measures every draw's edges
   the same way, so it checks the edges' spread over seeds, not the delay
   law.

3. Full sweep
=============

3.1 First chirp of a seed ended short of its edge
-------------------------------------------------

Symptom
   The first make ilfd-full at tt (run full-1) stopped with
   "chirp_up_first_s1.txt: no slip up to +15.0 % of the injection over
   two; the lock edge lies beyond the chirp".

Cause
   Each draw's first chirp was centred on the nominal draw's ring at range
   3, band 15, 0.35 V. Seed 1 feeds its ring 11.5 % more current than the
   nominal draw (run tt-4), so its divide-by-2 ran about 8 % above that
   centre, and a sweep to +15 % of the centre reached only about +7 % of
   its own frequency, short of its upper edge near +9 %.

Fix
   Only the nominal draw runs the first chirps, centred on its own search.
   Every draw's edge chirps are centred on its own divide-by-2 at its worst
   tracking case, measured in the same run, and start from half the nominal
   slip and sweep to half as far again beyond it (run full-2).

3.2 Bench form reads the upper margin high (open)
-------------------------------------------------

Symptom
   At tt the full sweep (run full-2) gave a smallest upper margin of
   7.370 % over every band of range 3 with each draw's own edges, against
   8.806 % from the bench (run tt-4) and 8.324 % from the bench's six points
   with the sweep's own nominal edges.

Cause
   Two parts, both of sampling. The divide-by-2 runs slowest against the
   ring in the top bands of the middle range (seed 2, range 3, band 31,
   0.2499 V, -1.159 % against -0.284 % at the six points), and the bench
   reads band 31 only in the top range. The upper edge also moves with
   band and range: +9.116 % at range 4, band 31 against +8.17 to +8.63 %
   at range 3, bands 23 to 31, so the single edge of the bench, read where
   its own tracking is worst, is not the smallest.

Open
   Both rows still hold at tt with more than 4 % to spare. Adding bands
   0, 15 and 31 of the middle range to the bench's points costs about 3 CPU
   minutes a run over its budget of 8, so it is not done; ss and ff have
   not been swept.
