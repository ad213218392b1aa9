.. ==============================================================================
..  record.rst - runs of the ring feed work and the figures they printed
.. ==============================================================================

=================
Ring feed runs
=================

Every run below is a schematic run (transistors) unless it says model. Run
folders are runs/feedvco/work/TAG, which git ignores. Commands are given from
the worktree root, with build/venv/bin/python written as python. Corners are
tt 0.70 V 25 C, ss 0.665 V 125 C and ff 0.735 V -40 C with res_scale and
cap_scale 1.0, 1.2 and 0.8. Noise points are range 3 (tt), 6 (ss) and 1 (ff),
band 15, at 0.357 and 0.643 of VDD, unless a temperature is named.

1. Feed noise
=============

runs/feedvco/feedpoints.py runs gieclk/feednoise.py's deck at each point and
integrates the relative density through the plan's loop, set for a 3 MHz
crossover (|1/(1+L)| peaks at 1.166), from 10 kHz to 125 MHz at 3.0 GHz with
d(ln f)/d(ln I) of 0.53 and 0.70. The jitter columns use the one-sided phase
density without a factor of 2. The last column is the 0.70 figure times the
root of 2, the estimate with the factor of 2, so a flat 1.5e-8 reads 1.03 and
1.36 ps in the first two columns and 1.92 ps in the last. Every jitter figure
is a model estimate from schematic spectra.

The table gives the relative density per root hertz and the jitter in ps.

======== ============================== ======== ======== ======== ======== ===== ===== =====
Tag      Point                          I (mA)   1 MHz    3 MHz    10 MHz   0.53  0.70  x1.41
======== ============================== ======== ======== ======== ======== ===== ===== =====
base_tt  tt, 0.2499 V                   3.915    2.70e-8  2.55e-8  2.52e-8  1.774 2.342 3.313
base_tt  tt, 0.4501 V                   4.376    3.05e-8  2.84e-8  2.78e-8  1.973 2.605 3.685
base_ss  ss, 0.2374 V                   4.406    3.00e-8  2.90e-8  2.87e-8  1.999 2.640 3.734
base_ss  ss, 0.4276 V                   4.885    3.25e-8  3.08e-8  2.98e-8  2.115 2.793 3.950
t1_tt    tt, 0.2499 V                   3.915    1.12e-8  9.10e-9  8.79e-9  0.672 0.887 1.255
t1_tt    tt, 0.4501 V                   4.373    1.11e-8  9.23e-9  8.87e-9  0.672 0.888 1.255
t1_ss    ss, 0.2374 V                   4.403    1.10e-8  1.01e-8  9.91e-9  0.710 0.938 1.327
t1_ss    ss, 0.4276 V                   4.879    1.15e-8  1.04e-8  1.01e-8  0.731 0.965 1.365
t1_ff    ff, 0.2624 V                   3.585    1.28e-8  8.52e-9  7.88e-9  0.693 0.915 1.294
t1_ff    ff, 0.4726 V                   4.008    1.21e-8  8.36e-9  7.77e-9  0.664 0.877 1.241
n3_a     tt, 0.2499 V                   3.875    1.02e-8  8.63e-9  8.39e-9  0.631 0.833 1.179
n3_a     tt, 0.4501 V                   4.319    9.81e-9  8.42e-9  8.17e-9  0.610 0.806 1.140
n3_b     ss, 0.2374 V                   4.227    1.06e-8  9.84e-9  9.71e-9  0.690 0.911 1.288
n3_b     ss, 0.4276 V                   4.667    9.70e-9  9.00e-9  8.79e-9  0.629 0.830 1.174
n3_a     ff, 0.2624 V                   3.553    1.13e-8  8.09e-9  7.63e-9  0.649 0.857 1.212
n3_a     ff, 0.4726 V                   3.971    1.07e-8  7.90e-9  7.47e-9  0.620 0.819 1.158
n3_a     tt -40 C, 0.2499 V             3.840    1.01e-8  8.26e-9  7.97e-9  0.614 0.811 1.147
n3_a     tt -40 C, 0.4501 V             4.290    9.75e-9  8.07e-9  7.75e-9  0.593 0.784 1.109
n3_b     tt 125 C, 0.2499 V             3.965    1.06e-8  9.48e-9  9.31e-9  0.679 0.897 1.268
n3_b     tt 125 C, 0.4501 V             4.391    1.01e-8  9.13e-9  8.94e-9  0.649 0.857 1.212
n3_b     ss -40 C, 0.2374 V             4.301    9.86e-9  8.72e-9  8.50e-9  0.623 0.823 1.164
n3_b     ss -40 C, 0.4276 V             4.797    9.44e-9  8.25e-9  7.98e-9  0.589 0.778 1.100
n3_b     ff 125 C, 0.2624 V             3.805    1.14e-8  9.40e-9  9.14e-9  0.702 0.927 1.311
n3_b     ff 125 C, 0.4726 V             4.214    1.08e-8  9.12e-9  8.88e-9  0.672 0.888 1.255
======== ============================== ======== ======== ======== ======== ===== ===== =====

Commands: ``python runs/feedvco/feedpoints.py base_tt tt`` and the same for
the other tags, with the points tt ff tt:-40 (n3_a) and ss tt:125 ss:-40
ff:125 (n3_b). base is the vco of the first quiet feed, t1 has the new
tuning share alone, and n3 is the vco as committed. The largest density from
1 to 30 MHz sits at 1 MHz at every point.

Device shares at 1 MHz, from the feednoise deck of the 0.4501 V point with
its noise line set to one frequency and every source printed
(runs/feedvco/work/dbg, summed per device by runs/feedvco/noiseshares.py):
with the base vco (base_tt's deck) the output device Nvp gives 1.99e-8, Rvc
1.27e-8, Rpf 6.1e-9 and each amplifier device 4.2e-9 to 5.6e-9, of 2.70e-8
in all. With the new tuning share (t1_tt's deck) Rpf gives 5.4e-9, Nvp
5.0e-9, the 700-fin fixed array 3.7e-9 and Rvc 2.5e-9, of 1.11e-8.

2. Leakage at the filter nodes
==============================

runs/feedvco/feedleak.py runs the noise deck's operating point with the
bypass open and closed, with the ring's enable high and low (bias on), at
mid-window. The shift is the feed current with the bypass open against
closed.

======== ===================== ================== ================= ========
Tag      Point                 pfix-pdiode (mV)   gmb-iring (mV)    Shift
======== ===================== ================== ================= ========
leak1    ss 125 C, range 0     0.122              -7.365            -4.28 %
leak1    ss 125 C, range 7     0.150              -7.365            -3.91 %
leak1    ff 125 C, range 0     0.091              -4.896            -2.91 %
leak1    ff 125 C, range 7     0.108              -4.896            -2.81 %
leak3    ss 125 C, range 0     0.120 (0.130)      -0.633            -0.288 %
leak3    ss 125 C, range 7     0.146 (0.172)      -0.633            -0.283 %
leak3    ff 125 C, range 0     0.088 (0.098)      -0.434            -0.210 %
leak3    ff 125 C, range 7     0.104 (0.129)      -0.434            -0.214 %
leak3    ss -40 C, range 7     0.029 (0.040)      -0.215            -0.140 %
leak3    ff -40 C, range 7     0.018 (0.027)      -0.141            -0.090 %
leak3    tt 25 C, range 3      0.051 (0.062)      -0.281            -0.167 %
======== ===================== ================== ================= ========

Values in parentheses are in standby (ring enable low). leak1 is the base
vco. leak_a to leak_d (ss 125 C, range 7, base vco) read -4.943 and -4.951 mV
at gmb with one bypass device removed, and -7.371 and -7.369 mV with both
in rvt and in sram. leak2 (the stacked chain before the amplifier's inputs
grew) read the same as leak3 within 0.001 mV. Command:
``python runs/feedvco/feedleak.py leak3 ss:125:0 ss:125:7 ff:125:0 ff:125:7
ss:-40:7 ff:-40:7 tt:25:3``.

3. Mismatch
===========

runs/feedvco/feedmismatch.py applies gieclk/mismatch.py to the vco (bias
nominal), seeds 0 to 5, and reads the held feed current at mid-window.

======== ==================== ===================================================== ========
Tag      Point                Seeds 1 to 5 against seed 0                           Sigma
======== ==================== ===================================================== ========
mm1_tt   tt r3 b15, base vco  +3.815, -2.366, -0.262, +0.952, -7.705 %              4.310 %
mm3_tt   tt r3 b15            +2.201, +2.584, +0.225, +0.539, -1.094 %              1.507 %
mm3_ss   ss r6 b15            +1.574, +1.136, +0.301, +0.169, -0.561 %              0.841 %
mm3_ff   ff r1 b15            +2.049, +3.921, -0.423, +0.208, -1.553 %              2.161 %
======== ==================== ===================================================== ========

runs/feedvco/feedgroups.py keeps the offsets of one group at a time. At tt
(mmgroups) the rms over the seeds is 1.020 % for the input diode, fixed
mirror and fixed diode, 0.611 % for the output arrays and 0.669 % for the
tuning share. At ff (mmgroups_ff) it is 1.300, 1.287 and 0.835 %.

4. Temperature, power, tuning path and drain switches
======================================================

drift1 (``python runs/feedvco/feeddrift.py drift1 runs/feedvco/work/vco_orig.sp
analog/vco.sp``, held feed at mid-window, -40, 25 and 125 C) gave these
slopes per 25 C over -40 to 25 C and 25 to 125 C: tt +1.019 and +1.336 %
for the base vco against +0.317 and +0.532 % now, ss +0.663 and +0.641
against -0.293 and -0.304 %, ff +1.175 and +1.904 against +0.628 and
+1.246 %.

pow1 (``python runs/feedvco/feedpower.py pow1 runs/feedvco/work/vco_orig.sp
analog/vco.sp``, the noise deck's supply less the array current) gave
0.3320 against 1.4644 mA at tt (0.232 against 1.025 mW), 0.2905 against
1.1531 mA at ss and 0.4279 against 1.9155 mA at ff.

pole2 (``python runs/feedvco/feedpole.py pole2 ss:7 tt:7 ff:7 ss:0``, ac from
vctrl to the array current with both tuning arrays on ptune) gave the -3 dB
frequency and dI/dvctrl at the window's ends: ss range 7 1214 and 1607 MHz
(2.497 and 1.776 mA/V), tt range 7 2288 and 2916 MHz (3.235 and 3.257 mA/V),
ff range 7 4319 and 5527 MHz (4.208 and 4.783 mA/V), ss range 0 822 and
956 MHz (0.951 and 0.727 mA/V). No point peaks above its low-frequency gain.

sw (runs/feedvco/work/sw/sw.sp and nosw.sp, bias and running ring with the
divide-by-2's gate copies, ss range 7 band 31, vctrl 0.4276 V, 3.2 ns
transient, averages over cycles 4 to 12): with the drain switches the drop
is 12.2 mV on the base segment and 12.3 mV on segment 2, the ring runs at
10.813 GHz and draws 5.771 mA, and without them at 10.947 GHz and 5.875 mA.
The vco's static draw is 1.192 mA at that point (st.sp, enable low), so the
array current is 4.579 against 4.683 mA, 2.2 % lower.

5. Wake
=======

benches/feed_wake.sp at range 7, band 15, mid-window, run from build/benches
on copies that set the corner (runs/feedvco/work/wake/feed_wake_CORNER.sp).
The figures are the feed against its settled value with the ring enabled.

============ ========== ========== ========== ========== =========== ======
Run          Release    100 ns     1 us       Window      pfix step   Exit
============ ========== ========== ========== ========== =========== ======
wake tt      +0.0618 %  +0.0630 %  +0.0545 %  max 0.064   -0.0717 mV  0
wake ss      +0.0105 %  +0.0213 %  +0.0192 %  max 0.021   -0.0404 mV  0
wake ff      +0.1446 %  +0.1413 %  +0.1129 %  max 0.145   -0.1269 mV  0
w4_tt        -0.0051 %  -0.0029 %  -0.0026 %  min -0.005  +0.0036 mV  0
w4_ss        -0.0358 %  -0.0242 %  -0.0220 %  min -0.035  +0.0383 mV  0
w4_ff        +0.0549 %  +0.0537 %  +0.0429 %  max 0.055   -0.0479 mV  0
============ ========== ========== ========== ========== =========== ======

The wake runs are before the kick capacitor and the grid source, w4 the
bench as committed (3487 or 3488 points each). wake1 (tt, trap, 1 ns limit)
stopped at 22.08 ns. wake_try (trap, 20 ps limit, 60 ns) alternated between
+0.165 and -0.038 % from step to step. wake_try2 (gear, 1 ns limit, 60 ns)
read +0.062 % at release in 114 points. k_tt and k_ff (kick capacitor, 1 kohm
source resistor) stopped at en_in 94 ps after the edge, try_200p and
try_50p at the same point, and try_nokick at en_mid at 21.88 ns. k_ss and
w3_ss ran through and read -0.0357 % at release. try_grid (tt, 60 ns) read
-0.0051 %.

6. Band bench
=============

``make band`` (signoff sim band at each corner, -40 and 125 C) on the vco as
committed, tags band_tt, band_ss and band_ff, and the same command in a copy
of the worktree with the base vco, band_base_tt, band_base_ss and
band_base_ff. Each figure is the row's worst over both temperatures.

================ ============= ============= ============= ============= =============
Row              band_tt       band_ss       band_ff       band_base_tt  band_base_ff
================ ============= ============= ============= ============= =============
fmin (GHz)       1.875         1.681         2.026         1.865         2.041
fmax (GHz)       4.847         5.383         4.258         4.829         4.390
overlap (%)      2.852         1.107         3.968         3.011         4.087
drift (%)        1.529         0.657         2.288         1.963         2.596
Kvco/f min       28.62         26.52         28.01         29.54         29.27
Kvco/f max       40.84         43.20         39.50         42.23         39.99
tracking (%)     4.791         5.027         3.656         4.735         3.600
tracking min (%) -2.261        -1.918        -3.931        -2.158        -3.628
================ ============= ============= ============= ============= =============

band_base_ss stopped at 125 C on its lock check (the divide-by-2 at
1.5727 GHz, +0.32 % off half the ring, not in lock), so it gave no rows.
