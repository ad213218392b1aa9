.. ==============================================================================
..  record.rst - runs of the ilfd bench bring-up
.. ==============================================================================

=====================
ilfd bench run record
=====================

1. Runs
=======

Every run is schematic (transistors) on the netlists of commit 641df94 at
the tt corner, 0.70 V, 25 C, with threshold offsets only where a seed is
named. Scratch runs (tag s1-...) used runs/ilfdbench/work/s1, a header with
wire_scale 1 and res_scale and cap_scale 1, and the cells of analog/ for
vco, ilfd, outbuf and bias. The bench runs (tag tt-...) are
``signoff sim signoff/gieclk.toml ilfd -j 1 --corner tt_0p70v_25c --out
build/signoff/ilfd_tt``, which runs the corner's own wire_scale of 1 and
then wire_scale 2.

The table lists the scratch runs, each one deck at range 3, band 15,
vctrl source 0.350 V.

================  ===============================================  ============================================  ===========  =====
Tag               Deck                                             Figures printed                               Time points  CPU s
================  ===============================================  ============================================  ===========  =====
s1-free           band.whole_deck, injection held low              divide-by-2 2.95162 GHz, half ring            886          4.9
                                                                   2.93412 GHz, tracking +0.596 %
s1-feed           ilfd.feed_deck at 25 and 50 C                    half ring 2.93462 and 2.96657 GHz, drift      1280         3.3
                                                                   +1.089 % per 25 C, array 4.0617 and
                                                                   4.0949 mA
s1-up1            chirp from the divide-by-2's frequency, 1e7 /s   free 2.95077 GHz in the deck, slip +10.52 %   5911         25.1
s1-up2            chirp held at +6 %, then 3.54e6 /s               slip +9.24 %                                  7588         32.3
s1-up3            chirp held at +7 %, then 1.25e6 /s               slip +8.48 %                                  12518        53.1
s1-down-approach  ilfd.run_chirp, approach to -13.7 % at -3e7 /s,  free 2.95100 GHz, slip -24.92 %               6589         29.8
                  then -1.06e7 /s
================  ===============================================  ============================================  ===========  =====

The runs s1-up2 and s1-up3 were made with an earlier form of the chirp,
held at their start offset from the injection's start. Their slips were
read with the lock check over the last four edges, since the pull-in at an
offset was still moving over eight.

2. Bench runs
=============

tt-1 ran the bench three times at once (failure log 10.1) and was stopped
after 33 s. tt-2 completed its second round at wire_scale 2 and stopped on
the down chirp (failure log 10.3). It printed tracking_min_pct = -0.404199,
tracking_max_pct = 3.48427, feed_deviation_pct = 21.2385 and
feed_drift_pct_per_25c = 1.23863, with first chirps at range 3, band 15,
0.35 V slipping at +10.496 and -27.423 %. tt-3 stopped on the down chirp
again at wire_scale 2 (failure log 10.4) after the same second round.

tt-4 is the bench's first whole run, both wire scales, at commit a9c2d1b,
exit code 1 because feed_deviation is missed. Later commits renamed its
first chirps and changed only the full sweep's chirps. Its lines are kept in
runs/ilfdbench/work/tt-4 (git-ignored). The table gives the figures it
printed.

============================  ============  ============
Figure                        wire_scale 1  wire_scale 2
============================  ============  ============
ilfd.tracking_min_pct         -0.28391      -0.4042
ilfd.tracking_max_pct         3.5456        3.4843
ilfd.lock_up_pct              9.1156        9.0956
ilfd.lock_down_pct            -19.593       -19.61
ilfd.margin_low_pct           16.742        16.809
ilfd.margin_high_pct          8.8058        8.6546
ilfd.feed_deviation_pct       21.237        21.238
ilfd.feed_drift_pct_per_25c   1.2298        1.2386
ilfd.cpu_minutes              8.3572        8.2661
============================  ============  ============

At wire_scale 1 the nominal draw's divide-by-2 ran +0.396 to +2.518 % off
half the ring at the six points (range 1 band 0, range 3 band 15, range 4
band 31, both window ends). The upper edge was read at range 4, band 31,
0.2499 V from slips at +10.182 and +9.649 % (edge +9.116 %), the lower at
range 1, band 0, 0.2499 V from slips at -23.316 and -21.454 % (edge
-19.593 %). In those chirp decks, with the ring stopped in its drains, the
divide-by-2 ran free at 4.5912 and 1.7274 GHz against 4.5905 and 1.7276
GHz beside the running ring. The smallest margins were 16.742 % below at
seed 3 (range 1, band 0, 0.2499 V) and 8.806 % above at seed 2 (range 3,
band 15, 0.2499 V).

The slow up chirp was read by eye. Phase i swung 0.063 to 0.456 V and the
injection drivers 0 to 0.71 V. The phase against the injection settled
within 0.002 output cycles after the pull-in, moved 0.15 cycles along its
locked branch as the sweep went on, and moved by a further 0.40 cycles
from 43.9 to 44.9 ns, about five output periods, as it slipped.

The ring's array current at range 3, band 15, 0.35 V was 4.0617 mA in the
nominal draw and 3.9192 to 4.9243 mA over the seeds (-3.509 to +21.237 %).
The ring drifted +1.089 % per 25 C towards 50 C in the nominal draw and
-0.503 to +1.230 % over the seeds.

The table gives the cost of tt-4 by kind of run, in time points and CPU
seconds, from the bench's own cost lines.

===========  ==========================  ==========================
Runs         wire_scale 1                wire_scale 2
===========  ==========================  ==========================
search       5394 points, 14.6 s         5341 points, 14.5 s
tracking     30325 points, 199.9 s       30117 points, 197.1 s
feed         7772 points, 20.5 s         7728 points, 20.0 s
chirps       61279 points, 266.5 s       60943 points, 264.3 s
all          104770 points, 501.4 s      104129 points, 496.0 s
===========  ==========================  ==========================

3. Full sweep
=============

The full sweep is ``make ilfd-full CORNER=tt_0p70v_25c``, which runs
``signoff sim signoff/gieclk.toml ilfd_full -j 1 --corner tt_0p70v_25c``
and keeps the bench's lines in runs/ilfd_full/tt_0p70v_25c.txt. It reads
every band of range 3, the range picked for the middle target, at both
window ends beside the bench's six points, for the nominal draw and seeds 1
to 5, and each draw's own lock edges at its own worst tracking cases.

full-1 stopped on the first up chirp of seed 1 (failure log 10.6). full-2
ran to its end at wire_scale 1 and printed the figures in the table below
(schematic), with 625500 time points and 66.3 CPU minutes, of which
330913 points and 2422 CPU s were tracking runs and 281421 points and 1515
CPU s chirps.

========================================  ========
Figure                                    full-2
========================================  ========
ilfd_full.tracking_min_pct                -1.1589
ilfd_full.tracking_max_pct                3.5456
ilfd_full.lock_up_pct                     8.6325
ilfd_full.lock_down_pct                   -19.593
ilfd_full.margin_low_pct                  16.742
ilfd_full.margin_high_pct                 7.3735
ilfd_full.ci_margin_low_difference_pct    -0.82605
ilfd_full.ci_margin_high_difference_pct   0.95423
========================================  ========

The nominal draw's upper edge was read at range 3, band 29, 0.2499 V, the
worst tracking case of the sweep for that draw, at +8.632 %, against
+9.116 % at range 4, band 31 in tt-4. Over the draws the upper edges lay
from +8.174 to +8.632 % and the lower from -23.498 to -19.593 %. The
smallest tracking error, -1.159 %, was seed 2 at range 3, band 31, 0.2499
V, a band that the bench's six points leave out in that range.

Computed with the nominal draw's edges, the bench's six points give margins
of 16.742 % below and 8.324 % above. Every band of the middle range with
each draw's own edges gives 17.568 % below and 7.370 % above. The bench's
form therefore reads the upper margin 0.954 % high at tt and the lower
0.826 % low. Run tt-4 itself, whose upper edge came from range 4, band 31,
read 8.806 % above, 1.436 % over the full sweep. The draws' own edges moved a draw's worst upper margin by at
most 0.457 % (seed 5) against the nominal draw's edges.

tt-5 repeated the bench run of tt-4 at commit e5433af, after the merge of
main and the full sweep's changes. Every figure printed matched tt-4 to
the last digit at both wire scales. It took the same 104770 and 104129 time
points, but 9.90 and 9.81 CPU minutes, the machine being busier.
