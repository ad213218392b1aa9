=================================
Whole CI runs on a clean clone
=================================

Each run below is `bash .ci/run` on a fresh `git clone` of the commit named,
with an empty HOME, on the eight cores of this machine. The figures come from
the run's own folder build/signoff/gieclk (spec/table.md, spec/values.csv and
each bench's command.log), which is not kept. Settling, step and model rows
use the loop model fitted to transistor runs at the corner (model); band,
ilfd, outbuf and the transistor step run are transistor netlists with
estimated wire loads and no layout (schematic).

1. Commit 7cee03b
=================

The run took 37.9 minutes of wall time (15:23:08 to 16:00:59 UTC), ended with
SIGNOFF OPEN and exit 0, and passed 639 tests. signoff passed 38 of 51 items
in 2187 s. Every failure stood in signoff/pending.

The rows that the quiet feed and the divide-by-2 on the gate lines added read
as below (schematic).

=========================== ============ ============ ============ ==========
Row                         tt           ss           ff           Limit
=========================== ============ ============ ============ ==========
ilfd_margin_low             13.816 %     19.758 %     13.214 %     >= 3
ilfd_margin_high            12.227 %     4.639 %      12.458 %     >= 3
ilfd_margin_low_2x_wire     13.853 %     19.815 %     13.256 %     >= 3
ilfd_margin_high_2x_wire    11.946 %     4.501 %      12.276 %     >= 3
feed_jitter                 0.830 ps     0.898 ps     0.761 ps     <= 1.5
feed_deviation              2.683 %      1.919 %      3.070 %      <= 2
feed_drift                  0.223 %      1.346 %      0.648 %      <= 1.5
=========================== ============ ============ ============ ==========

The band bench read the smallest divide-by-2 against half the ring as 4.69
and 0.71 % at tt (-40 and 125 C), 4.18 and -1.04 % at ss and 4.37 and
0.06 % at ff, and the largest as 8.68, 1.92, 7.58, 1.33, 8.72 and 1.84 %.
band_tracking_min (at least -0.7 %) was missed at ss, 125 C alone, and
feed_deviation at tt and ff.

The CPU time of each bench, from the command logs, is given in the table
below.

=================================== ======================================= ==============
Bench                               Points                                  CPU minutes
=================================== ======================================= ==============
band, one temperature end           62973 to 78065, 224 to 289 a CPU s      3.91 to 4.89
ilfd, one corner and wire scale     77362 to 117152, 146 to 176 a CPU s     7.34 to 13.33
loop, one corner and wire scale     step run 29417 to 38182 at 41 to 51     17.93 to 26.38
                                    a CPU s, settling run 40813 to 56985
                                    at 108 to 115
model, one corner                   26451 to 28377 in ngspice, plus an      3.67 to 4.82
                                    818 thousand point spread run
logic                               14.19 million in eleven runs            10.17
outbuf, one corner                  three runs of about 1.8 s               under 0.1
=================================== ======================================= ==============

The transistor step run took 13.47, 10.21 and 15.58 CPU minutes at tt, ss
and ff (13.03, 9.59 and 14.64 with doubled wires), and the model step run
2.02, 1.76 and 2.41. The benches took about 251 CPU minutes in all.

2. Commit 0267174
=================

The run took 40 minutes of wall time (18:08:31 to 18:48 UTC) and passed 639
tests. signoff passed 38 of 51 items in 2134 s and ended with SIGNOFF FAIL
(exit 2), because lock_typical_freq read 0.0697 ppm at tt and signoff took
a figure that far under its 100 ppm bound for one printed without its unit.
The loop bench prints that figure in ppm, so its entry in
signoff/gieclk.toml now lists it under as_printed. Every other failure stood
in signoff/pending.

The divide-by-2's fixed load of 784 MOS fins and 6 fF a node (failure log
3.37) gave the figures below (schematic).

=========================== ============ ============ ============ ==========
Row                         tt           ss           ff           Limit
=========================== ============ ============ ============ ==========
band_tracking_min, -40 C    4.711 %      4.782 %      3.584 %      >= -0.7
band_tracking_min, 125 C    0.790 %      -0.399 %     -0.465 %     >= -0.7
band_tracking, -40 C        8.658 %      7.990 %      8.185 %      <= 9
band_tracking, 125 C        2.023 %      2.201 %      1.403 %      <= 9
ilfd_margin_low             13.78 %      21.51 %      13.67 %      >= 3
ilfd_margin_high            12.38 %      5.405 %      11.62 %      >= 3
ilfd_margin_low_2x_wire     13.83 %      21.78 %      13.67 %      >= 3
ilfd_margin_high_2x_wire    12.12 %      5.256 %      11.48 %      >= 3
feed_deviation              2.683 %      1.919 %      3.070 %      <= 2
lock_settled_phase          1.571 ps     1.798 ps     1.493 ps     <= 2
lock_freq                   0.0697 ppm   2.603 ppm    0.144 ppm    <= 100
=========================== ============ ============ ============ ==========

3. Commit 2ab3aa8
=================

The run took 35.5 minutes of wall time (07:30:02 to 08:05:32 UTC), ended
with SIGNOFF OPEN and exit 0, and passed 639 tests. signoff passed 39 of 51
items in 2031 s. Every failure stood in signoff/pending. lock_typical_freq
read 0.0697 ppm and passed, now that the loop bench's figure is taken as
printed in ppm.

The commit changes documents, comments and pending reasons alone. Every row
of the table of commit 0267174 above read the same figures to the digits
given there (schematic).

The CPU time of each bench, from the command logs of the run, is given in
the table below.

=================================== ======================================= ==============
Bench                               Points                                  CPU minutes
=================================== ======================================= ==============
band, one temperature end           62961 to 78064, 201 to 261 a CPU s      4.37 to 5.49
ilfd, one corner and wire scale     93668 to 116907, 155 to 187 a CPU s     8.42 to 12.61
loop, one corner and wire scale     step run 29408 to 38068 at 45 to 56     16.13 to 23.59
                                    a CPU s, settling run 40817 to 56980
                                    at 126 to 130
model, one corner                   26451 to 28380 in ngspice, plus an      3.40 to 4.16
                                    818 thousand point spread run
logic, ten model runs               14.19 million                           6.81
outbuf, one corner                  three runs of about 1.7 s               under 0.1
=================================== ======================================= ==============

The transistor step run took 12.37, 9.26 and 13.90 CPU minutes at tt, ss
and ff (11.29, 8.77 and 13.02 with doubled wires), and the model step run
1.74, 1.61 and 2.07. The benches took about 234 CPU minutes in all. The
model and logic figures are sums of the CPU times that each run prints; the
logic bench's Icarus reset test and held-point ring fit print none.
