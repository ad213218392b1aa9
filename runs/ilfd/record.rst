.. ==============================================================================
..  record.rst - divide-by-2 runs on the ring's gate lines
.. ==============================================================================

=====================================
Divide-by-2 runs on the gate lines
=====================================

Every figure here is from the schematic (transistors) unless it says model.
Scratch decks and their logs stay in runs/ilfd/work, which is not kept.

1. Deck forms
=============

Each scratch deck holds the bias, ring, divide-by-2 and five buffers of
benches/ilfd_circuit.inc, with rshunt=1e9 and trap integration at a 2 ps
step limit, one point a deck and two decks at a time, num_threads=1. The
corner sets vdd, res_scale, cap_scale and the model card as in
signoff/gieclk.limits.toml, and the window ends are 0.357 and 0.643 of vdd.
The table gives the three forms.

========= ====================================================================
Form      Run and read
========= ====================================================================
free      en rises at 100 ps, inputs held low, 6 ns. Six ring periods at ring1
          and three divider periods of i - ib from 3.5 ns (3 ns for the range
          search at band 15, mid-window). Tracking error is the divider over
          half the ring, less one.
start     en high at the operating point, ring1 held low at zero, injection
          from the ring at the divider's own band. Slip of five output
          periods against ten injection periods from 2.2 ns (form of
          benches/ilfd_start.sp); dg, ck and kk decks run 9 ns and read the
          slip again from 6 ns.
stim      as free, with the bench clock of ilfd_circuit.inc at f_inj instead
          of the ring. Locked is a slip under 3 degrees over five output
          periods from 4 ns. Edges are bisected from +16 and -32 % of the
          divider's own frequency.
========= ====================================================================

The hand benches were run from copies whose three corner lines were set
for the corner and temperature (runs/ilfd/work/benchrun.sh).

2. Divider of commit d1995ea
============================

Tag base, form free, band 15 at mid-window, ranges 0 to 7. The table gives
the tracking error at the lowest and highest range and its extremes.

======= ======= ========== ========== ===============
Corner  Temp.   Range 0    Range 7    Extremes
======= ======= ========== ========== ===============
tt      -40 C   +0.77 %    +2.46 %    +0.77, +2.47 %
tt      125 C   -3.19 %    -1.41 %    -3.19, -1.28 %
ss      -40 C   +1.52 %    +2.04 %    +1.52, +2.55 %
ss      125 C   -2.63 %    -2.59 %    -2.63, -1.76 %
ff      -40 C   -0.59 %    +2.26 %    -0.59, +2.26 %
ff      125 C   -4.32 %    -0.69 %    -4.32, -0.69 %
======= ======= ========== ========== ===============

The ff and ss decks at -40 C first stopped without an operating point at
ranges 4, 6 and 7 (ff) and 4 (ss); they ran with rshunt=1e9, and the ff,
range 6 point read +2.0468 % with the shunt and +2.0474 % with reltol 1e-4
added (decks x_rshunt, x_rshunt2).

3. Probes and candidates
========================

All free-running at band 15, mid-window, unless a band and end are named.
The table gives the tracking error of each change against the base at the
same point.

===== ============================================ ============================================
Tag   Change                                       Tracking error
===== ============================================ ============================================
p1    tails tied to ground (probe only)            tt range 1: +1.21 (-40 C), -0.43 % (125 C);
                                                   range 4: +3.01, +1.42 %
p1    latch 144 fins                               tt range 1: +4.54, +1.86 %; range 4: +5.60,
                                                   +2.96 %; ff 125 C range 0: -0.13 %
p1    switches and sink in slvt                    tt range 1: +1.46, -2.42 %
p2    latch 132 fins                               tt range 1: +6.23, +4.36 %; ff 125 C range 0:
                                                   +2.34 %; ss -40 C range 4: +7.62 %
p2    latch 144, 700 MOS fins and 25 fF            ff 125 C range 0: +3.12 %; ss -40 C range 4:
                                                   +2.12 %; tt range 1: +4.55, +1.33 %
===== ============================================ ============================================

Whole tracking tables (bands 0, 15 and 31 at both window ends in the
ranges picked for 2.38, 2.79 and 3.2 GHz, six corner and temperature
points) were run for these candidates. Units are the output array's fins
on pfix, with a quarter of that on ptune.

===== ====== ===== ===== ======== ====================== ======================
Tag   Latch  Weak  Unit  Load     Tracking error         Worst points
===== ====== ===== ===== ======== ====================== ======================
g1    144    20    48.5  700+25f  -1.64 to +9.48 %       ss 125 C, ff -40 C
g2    132    20    48.5  810      +3.16 to +10.88 %      ff 125 C, ss -40 C
g3    132    20    46.3  766+10f  +0.58 to +5.16 %       ss 125 C, tt -40 C
g5    144    40    49    766+10f  +2.02 to +8.37 %       ss 125 C, ff -40 C
g6    144    40    48    766+10f  -2.96 to +4.17 %       ss 125 C, ff -40 C;
                                                         1-fin lvt start device
===== ====== ===== ===== ======== ====================== ======================

4. Starts from the enabled operating point
==========================================

Form start, at the points named, ss 125 C range 6 band 31 at the high end
and range 4 band 15 at the low end unless named. The table gives the slip
in degrees, from 2.2 ns and, where read, from 6 ns.

===== ============================================ ==============================================
Tag   Divider                                      Slip
===== ============================================ ==============================================
st1   latch 132, weak 20, unit 47                  common-mode state (range 6); 369 (range 4)
st2   d1995ea                                      -2.96 (range 6); -0.58 (range 4)
st2   c5: latch 144, weak 20, unit 47              common-mode state; -12.45
st3   va: latch 168, weak 40, unit 48.5            -0.21; -2.03
st3   vb: latch 144, weak 40, unit 47              -0.33; -5.22
st3   ve: latch 156, weak 40, unit 47.5            -0.27; +2.80
st3   vf: latch 144, weak 60, unit 47.5            +0.26; -19.62
st3   vg: latch 132, weak 60, unit 47              -2.93; common-mode state
st3   vj: latch 144, weak 40, unit 49              -0.52; -1.63
st3   vk: latch 156, weak 40, unit 49.5            -0.25; +2.58
st3   vl, vm: latch 144 and 150, weak 30           not locked at range 6 (396, 376)
dg    vj, ff -40 C range 2 band 15 low end         230 from 2.2 ns, 0.02 from 6 ns
dg    d1995ea, ss 125 C range 2 band 0 low end     2.88 from 2.2 ns, 0.00 from 6 ns
===== ============================================ ==============================================

The start device and start capacitor were tried on vj's sizes at four
points: ss 125 C range 6 band 31 high end, ss 125 C range 2 band 0 low end,
ff -40 C range 1 band 0 low end and ff -40 C range 2 band 15 low end (kk),
or tt 125 C range 1 band 0, tt 125 C range 2 band 15, ss -40 C range 3
band 0 and ff -40 C range 2 band 15, all at the low end (ck). The table
gives the slips from 2.2 ns in that order.

===== ============================================ ==============================================
Tag   Start element                                Slip
===== ============================================ ==============================================
kk kb 1-fin lvt to ground, unit 48                 -2.44, +1.09, -8.66, +0.20
kk kd 1-fin rvt to ground, unit 49                 -1.09, -1.76, -5.53, +0.34
kk kf 1-fin rvt to ground, unit 51                 -1.08, -2.04, +17.09, -0.86
ck    2 fF from inj_p to i                         -10.00, -1.43, -4.17, -0.94
ck    5 fF                                         -19.02, -0.33, -1.20, -0.61
ck    10 fF                                        -7.34, +1.20, +1.31, -0.68
===== ============================================ ==============================================

Free-running with the start device, the tracking error at ss 125 C range 4
band 15 low end and tt -40 C range 1 band 0 low end read -1.76 and +5.51 %
(kd) and +0.45 and +8.72 % (kf), against +2.10 and +8.36 % without it (g5).
At tt 125 C range 1 band 0 with 5 fF the divider's periods from 2 ns ran
522, 529, 535, 540 and 542 ps against 543 ps at the end, while the ring's
own periods still lengthened, which is the drift the start bench's read now
takes out.

5. Hand benches on the kept divider
===================================

The kept divider is that of commit 01e0b59 (analog/ilfd.sp at commit
2ea217c is the same). Each run is the bench as committed with its corner
lines set, named by its tag, with its CPU time.

ilfd_lock.sp at tt, 25 C (tag lock_tt, 608 CPU s) picked ranges 1, 3 and 4
and gave the tracking errors below. The table gives each point with the
divider's supply power.

===== ===== ======== ============= ========
Range Band  vctrl    Tracking      Power
===== ===== ======== ============= ========
1     0     0.2499 V +6.34 %       0.93 mW
1     0     0.4501 V +6.30 %       1.03 mW
3     15    0.2499 V +5.00 %       1.31 mW
3     15    0.4501 V +5.14 %       1.46 mW
4     31    0.2499 V +5.61 %       1.49 mW
4     31    0.4501 V +6.08 %       1.65 mW
===== ===== ======== ============= ========

At the worst case (range 3, band 15, 0.2499 V, free-running 2.974 GHz) the
bench clock locked from -11.81 to +4.48 % of the divider's own frequency
and not at -12.38 or +4.59 %, which gives margins of 6.22 % (lower) and
9.71 % (upper). The bench ended with exit code 0.

The bench clock runs, bisected at tt, 25 C, range 2, band 15, mid-window
(tag ev, e = +4.83 %), gave edges of -11.0 and +4.25 % (not at -11.5 or
+4.5 %).

6. Sign-off benches
===================

`signoff sim signoff/gieclk.toml band -j 1 --corner ff_0p735v_m40c --at
temp=-40,125 --out build/signoff/ilfd_band_ff` on commit 01e0b59 merged
with 641df94 ran through at both temperatures. The table gives its
figures.

=========================== =================== ===================
Figure                      -40 C               125 C
=========================== =================== ===================
Ranges kept                 1 to 3              0 to 2
Lowest, highest output      2.0401, 4.4949 GHz  2.0149, 4.3895 GHz
Smallest overlap            5.55 %              3.91 %
Kvco/f                      35.94 to 39.98 %/V  28.10 to 32.28 %/V
Drift per 25 C              1.78 % (over 1.5)   2.60 % (over 1.5)
Tracking                    +5.21 to +8.34 %    +2.74 to +4.33 %
Largest lock read           +0.038 %            +0.052 %
CPU                         3.63 min            2.67 min
=========================== =================== ===================

Every lock check locked, among them range 0, band 0 at 125 C. The drift
row is the ring feed's.

`signoff sim signoff/gieclk.toml model -j 1 --corner ss_0p665v_125c --out
build/signoff/ilfd_model_ss` on the same divider stopped in its range
search with "M 9.55: range 3 could take the pick from range 2 within the
uncertainty of their outputs (1.29e-03, 1.92e-03)", before any lock run.
Its search deck search2a run again as it stands and with the divider's en
tied low (tag msearch, runs/ilfd/work/msearch) gave ring periods within
0.22 ps of each other, lengthening from 207.9 to 216.6 ps over one read.

ilfd_lock.sp at ss, 0.665 V, 125 C (tag lock_ss, 489 CPU s) and at ff,
0.735 V, -40 C (tag lock_ff, 511 CPU s) ended with exit code 0. The table
gives the three corners.

====== ====== ================ ============================ =========== ================ ================
Corner Ranges Tracking         Worst case, free-running     Lock edges  Margins (low,    Power
                                                                        high)
====== ====== ================ ============================ =========== ================ ================
tt     1 3 4  +5.00 to +6.34 % range 3, band 15, 0.2499 V   -11.81,     6.22, 9.71 %     0.93 to 1.65 mW
                               2.974 GHz                    +4.48 %
ss     2 4 7  +2.02 to +4.98 % range 4, band 15, 0.4276 V   -14.06,     9.78, 6.37 %     0.85 to 1.55 mW
                               2.850 GHz                    +4.27 %
ff     1 2 3  +5.42 to +8.34 % range 3, band 31, 0.2624 V   -11.81,     4.46, 10.61 %    1.28 to 2.03 mW
                               4.394 GHz                    +4.92 %
====== ====== ================ ============================ =========== ================ ================

The edges are the last offsets that locked; the next offsets out, which did
not lock, were -12.38 and +4.59 % (tt), -14.63 and +4.38 % (ss) and -12.38
and +5.03 % (ff).
