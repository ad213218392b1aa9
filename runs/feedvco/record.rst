.. ==============================================================================
..  record.rst - runs of the ring feed work and the figures they printed
.. ==============================================================================

==============
Ring feed runs
==============

Every run below is a schematic run (transistors), and every jitter figure is
a model estimate made from schematic spectra. Run folders are
runs/feedvco/work/TAG, which git ignores. Commands are given from the
worktree root, with build/venv/bin/python written as python. The corners are
tt 0.70 V 25 C, ss 0.665 V 125 C and ff 0.735 V -40 C, with res_scale and
cap_scale 1.0, 1.2 and 0.8. Noise, mismatch and drift points are range 3
(tt), 6 (ss) and 1 (ff), band 15, at 0.357 and 0.643 of VDD or at
mid-window. "base" is the vco of the first quiet feed (commit d1995ea), kept
as runs/feedvco/work/vco_orig.sp, and "final" is the vco as committed last.

1. Feed noise
=============

runs/feedvco/feedpoints.py runs the deck of gieclk/feednoise.py at each point
and integrates the relative density through the plan's loop, set for a 3 MHz
crossover (|1/(1+L)| peaks at 1.166), from 10 kHz to 125 MHz at 3.0 GHz with
d(ln f)/d(ln I) of 0.53 and 0.70. The two jitter columns integrate the
one-sided phase density with no factor of 2, which gives 1.03 and 1.36 ps
for a flat 1.5e-8. The last column is the 0.70 figure times the root of 2,
the estimate that doubles the integral, for which a flat 1.5e-8 gives
1.92 ps. The largest density from 1 to 30 MHz lies at 1 MHz at every point.

The table gives the relative density per root hertz and the jitter in ps.

====== ================== ======= ======== ======== ======== ===== ===== =====
Tag    Point              I (mA)  1 MHz    3 MHz    10 MHz   0.53  0.70  x1.41
====== ================== ======= ======== ======== ======== ===== ===== =====
base   tt, 0.2499 V       3.915   2.70e-8  2.55e-8  2.52e-8  1.774 2.342 3.313
base   tt, 0.4501 V       4.376   3.05e-8  2.84e-8  2.78e-8  1.973 2.605 3.685
base   ss, 0.2374 V       4.406   3.00e-8  2.90e-8  2.87e-8  1.999 2.640 3.734
base   ss, 0.4276 V       4.885   3.25e-8  3.08e-8  2.98e-8  2.115 2.793 3.950
t1     tt, 0.2499 V       3.915   1.12e-8  9.10e-9  8.79e-9  0.672 0.887 1.255
t1     tt, 0.4501 V       4.373   1.11e-8  9.23e-9  8.87e-9  0.672 0.888 1.255
t1     ss, 0.2374 V       4.403   1.10e-8  1.01e-8  9.91e-9  0.710 0.938 1.327
t1     ss, 0.4276 V       4.879   1.15e-8  1.04e-8  1.01e-8  0.731 0.965 1.365
t1     ff, 0.2624 V       3.585   1.28e-8  8.52e-9  7.88e-9  0.693 0.915 1.294
t1     ff, 0.4726 V       4.008   1.21e-8  8.36e-9  7.77e-9  0.664 0.877 1.241
nF_a   tt, 0.2499 V       3.877   1.09e-8  9.39e-9  9.15e-9  0.681 0.899 1.271
nF_a   tt, 0.4501 V       4.339   1.08e-8  9.45e-9  9.17e-9  0.679 0.896 1.267
nF_b   ss, 0.2374 V       4.232   1.18e-8  1.11e-8  1.10e-8  0.775 1.023 1.447
nF_b   ss, 0.4276 V       4.715   1.21e-8  1.13e-8  1.10e-8  0.785 1.037 1.467
nF_b   ff, 0.2624 V       3.554   1.16e-8  8.52e-9  8.07e-9  0.674 0.891 1.259
nF_b   ff, 0.4726 V       3.979   1.10e-8  8.33e-9  7.89e-9  0.646 0.853 1.206
nF_a   ss -40 C, 0.2374 V 4.302   1.09e-8  9.81e-9  9.60e-9  0.696 0.919 1.300
nF_a   ss -40 C, 0.4276 V 4.809   1.04e-8  9.08e-9  8.76e-9  0.645 0.852 1.205
n5_a   tt -40 C, 0.2499 V 3.842   1.07e-8  8.92e-9  8.64e-9  0.656 0.867 1.226
n5_a   tt -40 C, 0.4501 V 4.300   1.04e-8  8.67e-9  8.33e-9  0.633 0.836 1.182
n5_a   tt 125 C, 0.2499 V 3.970   1.14e-8  1.03e-8  1.02e-8  0.735 0.971 1.373
n5_a   tt 125 C, 0.4501 V 4.433   1.20e-8  1.10e-8  1.08e-8  0.773 1.021 1.444
n5_b   ff 125 C, 0.2624 V 3.809   1.19e-8  9.97e-9  9.72e-9  0.738 0.975 1.379
n5_b   ff 125 C, 0.4726 V 4.249   1.20e-8  1.05e-8  1.02e-8  0.757 1.000 1.414
====== ================== ======= ======== ======== ======== ===== ===== =====

base is base_tt and base_ss (``python runs/feedvco/feedpoints.py base_tt
tt``), t1 is t1_tt, t1_ss and t1_ff on the new tuning share alone, nF_a and
nF_b ran the final vco from runs/feedvco/work/vco_ampF2.sp (``--vco``, points
ss:-40 tt and ss ff), and n5_a and n5_b ran it as analog/vco.sp (points
tt:-40 tt:125 and ff:125). Two intermediate forms are not final: n3 (64-fin
slvt amplifier inputs, 80-fin loads) read 9.4e-9 to 1.14e-8 at 1 MHz over
the same points, and n4 (32-fin lvt inputs) read up to 1.35e-8 at ss -40 C,
window bottom (n4_c), the case of failure log 2.22.

Device shares at 1 MHz come from the deck of one point with its noise line
set to a single frequency and every source printed (runs/feedvco/work/dbg,
summed per device by runs/feedvco/noiseshares.py). At tt, 0.4501 V, the base
vco gives 1.99e-8 from the output device Nvp, 1.27e-8 from Rvc, 6.1e-9 from
Rpf and 4.2e-9 to 5.6e-9 from each amplifier device, of 2.70e-8. The vco of
t1 gives 5.4e-9 from Rpf, 5.0e-9 from Nvp, 3.7e-9 from the 700-fin fixed
array and 2.5e-9 from Rvc, of 1.11e-8. The vco of n4 at ss -40 C, 0.2374 V,
gives 5.1e-9 to 5.2e-9 from each of the four amplifier devices, of 1.35e-8.

2. Leakage at the filter nodes
==============================

runs/feedvco/feedleak.py runs the noise deck's operating point with the
bypass open and closed, with the ring's enable high and low (bias on), at
mid-window. The shift is the feed current with the bypass open against
closed, with the ring enabled.

====== ================== =================== ================ ========
Tag    Point              pfix-pdiode (mV)    gmb-iring (mV)   Shift
====== ================== =================== ================ ========
leak1  ss 125 C, range 0  0.122               -7.365           -4.28 %
leak1  ss 125 C, range 7  0.150               -7.365           -3.91 %
leak1  ff 125 C, range 0  0.091               -4.896           -2.91 %
leak1  ff 125 C, range 7  0.108               -4.896           -2.81 %
leak5  ss 125 C, range 0  0.120 (0.130)       -0.634           -0.286 %
leak5  ss 125 C, range 7  0.146 (0.171)       -0.634           -0.282 %
leak5  ff 125 C, range 0  0.088 (0.098)       -0.434           -0.209 %
leak5  ff 125 C, range 7  0.104 (0.129)       -0.434           -0.214 %
leak5  ss -40 C, range 7  0.029 (0.040)       -0.214           -0.134 %
leak5  ff -40 C, range 7  0.018 (0.027)       -0.141           -0.084 %
leak5  tt 25 C, range 3   0.052 (0.063)       -0.281           -0.167 %
====== ================== =================== ================ ========

Values in parentheses are in standby. leak1 is the base vco and leak5 the
final one (``python runs/feedvco/feedleak.py leak5 ss:125:0 ss:125:7
ff:125:0 ff:125:7 ss:-40:7 ff:-40:7 tt:25:3``). leak_a to leak_d (ss 125 C,
range 7, base vco) read -4.943 and -4.951 mV at gmb with one of the two
bypass devices removed, and -7.371 and -7.369 mV with both in rvt or both
in sram.

3. Mismatch
===========

runs/feedvco/feedmismatch.py applies gieclk/mismatch.py to the vco (bias
nominal) and reads the held feed current at mid-window for seeds 0 to 5.

====== ============= ===================================================== ========
Tag    Point         Seeds 1 to 5 against seed 0                           Sigma
====== ============= ===================================================== ========
mm1_tt tt, base vco  +3.815, -2.366, -0.262, +0.952, -7.705 %              4.310 %
mm5_tt tt            sigma of the five shifts                              1.618 %
mm5_ss ss            sigma of the five shifts                              0.929 %
mm5_ff ff            sigma of the five shifts                              2.280 %
====== ============= ===================================================== ========

runs/feedvco/feedgroups.py keeps the offsets of one group at a time. On the
final vco the rms over the five seeds is 1.018 % for the input diode, fixed
mirror and fixed diode, 0.611 % for the output arrays and 0.743 % for the
tuning share at tt (mmgroups), and 1.299, 1.286 and 0.898 % at ff
(mmgroups_ff).

4. Temperature, power, tuning path and drain switches
======================================================

Held feed current per 25 C, from -40 to 25 C and from 25 to 125 C
(runs/feedvco/feeddrift.py): base (drift1) tt +1.019 and +1.336 %, ss +0.663
and +0.641 %, ff +1.175 and +1.904 %; final (drift5) tt +0.331 and +0.558 %,
ss -0.280 and -0.278 %, ff +0.641 and +1.269 %.

Supply of the noise deck less the array current (runs/feedvco/feedpower.py):
base (pow1) 0.3320, 0.2905 and 0.4279 mA at tt, ss and ff (0.232 mW at tt);
final (pow5) 1.4539, 1.1454 and 1.9027 mA (1.018, 0.762 and 1.399 mW).

vcs against vctrl at both window ends (runs/feedvco/feedtrack.py, track5,
final): tt -0.28 and -0.51 %, ss 125 C -0.51 and -1.73 %, ss -40 C -0.31
and -0.41 %, ff -40 C -0.18 and -0.18 %, ff 125 C -0.23 and -0.77 %, with
the amplifier's tail at 9.8 to 83.7 uA. The same points on the base vco
(tail2) read -0.01 to -1.15 %.

ac from vctrl to the array current with both tuning arrays on ptune
(runs/feedvco/feedpole.py, pole5, final), -3 dB frequency and dI/dvctrl at
the window's bottom and top: ss range 7 790 and 1012 MHz (2.523 and 2.877
mA/V), tt range 7 1405 and 1974 MHz (3.254 and 4.029 mA/V), ff range 7 2379
and 3568 MHz (4.225 and 5.148 mA/V), ss range 0 650 and 779 MHz (0.961 and
1.190 mA/V). No point peaks above its low-frequency gain. The base vco
(pole_orig) read 2.494 and 2.647 mA/V at ss range 7 and 3.260 and 3.949 mA/V
at tt range 7. pole_nvp120 (a 120 nm output device of 192 fins on an
intermediate vco) read a rise of 27, 22 and 17 % at ss, tt and ff.

Drain switches (runs/feedvco/work/sw, sw.sp and nosw.sp, bias and running
ring with the divide-by-2's gate copies, ss 125 C, range 7, band 31, vctrl
0.4276 V, 3.2 ns transient, averages over cycles 4 to 12, final vco, logs
sw5.log, nosw5.log and st5.log): with the switches the drop is 12.2 mV on
the base segment and 12.3 mV on segment 2, the ring runs at 10.866 GHz and
the supply carries 5.808 mA. Without them the ring runs at 11.002 GHz and
the supply carries 5.914 mA. The vco's static draw at that point is
1.194 mA (enable low), so the arrays carry 4.614 against 4.720 mA, 2.2 %
less behind the switches.

5. Wake
=======

benches/feed_wake.sp at range 7, band 15, mid-window, run from build/benches
on copies that set the corner (runs/feedvco/work/wake/feed_wake_CORNER.sp).
The figures are the feed against its settled value with the ring enabled.

======== ========== ========== ========== ============ ========== ======
Run      Release    100 ns     1 us       Window       pfix step  Exit
======== ========== ========== ========== ============ ========== ======
tt       +0.0618 %  +0.0630 %  +0.0545 %  to +0.064 %  -0.072 mV  0
ss       +0.0105 %  +0.0213 %  +0.0192 %  to +0.021 %  -0.040 mV  0
ff       +0.1446 %  +0.1413 %  +0.1129 %  to +0.145 %  -0.127 mV  0
w6_tt    -0.0051 %  -0.0029 %  -0.0026 %  to -0.005 %  +0.003 mV  0
w6_ss    -0.0356 %  -0.0240 %  -0.0218 %  to -0.035 %  +0.038 mV  0
w6_ff    +0.0548 %  +0.0535 %  +0.0428 %  to +0.055 %  -0.048 mV  0
======== ========== ========== ========== ============ ========== ======

tt, ss and ff are the bench before the kick capacitor and the grid source,
w6 the final vco and bench (3487 or 3488 points each). wake1 (tt, trap, 1 ns
limit) stopped at 22.08 ns. wake_try (trap, 20 ps limit, 60 ns) alternated
between +0.165 and -0.038 % from step to step. wake_try2 (gear, 1 ns limit,
60 ns) read +0.062 % at release in 114 points. k_tt and k_ff (kick
capacitor, 1 kohm source resistor) stopped at en_in 94 ps after the edge,
try_200p and try_50p at the same time point, and try_nokick at en_mid at
21.88 ns. try_grid (tt, 60 ns, grid source) read -0.0051 % at release.
fail_check, a copy of the final bench with the limit cut to 0.001 %, printed
its FAIL line and exited 1 at tt.

The array-gate filter's time constant, Rpf times Cpf, is 6.25 us at tt,
9.0 us at ss and 4.0 us at ff (eight of them 50, 72 and 32 us); the fixed
diode's 86 ohm adds little. The bias filter's is 2.0, 2.9 and 1.3 us.

6. Band bench
=============

``make band`` (signoff sim band at each corner, -40 and 125 C) on the final
vco (band3), and the same command in a copy of the worktree with the base
vco (band_base_tt, band_base_ss, band_base_ff). Each figure is the row's
worst over both temperatures.

================ ========= ========= ========= ============ ============
Row              band3 tt  band3 ss  band3 ff  base tt      base ff
================ ========= ========= ========= ============ ============
fmin (GHz)       1.876     1.682     2.027     1.865        2.041
fmax (GHz)       4.855     5.410     4.279     4.829        4.390
overlap (%)      3.288     1.516     4.468     3.011        4.087
drift (%)        1.545     0.642     2.301     1.963        2.596
Kvco/f min       30.78     28.79     30.49     29.54        29.27
Kvco/f max       42.21     44.03     40.50     42.23        39.99
tracking (%)     4.796     5.021     3.642     4.735        3.600
tracking min (%) -2.272    -1.951    -3.910    -2.158       -3.628
================ ========= ========= ========= ============ ============

band_base_ss stopped at 125 C on its lock check (the divide-by-2 at
1.5727 GHz, +0.32 % off half the ring, not in lock), so it gave no rows.
band2, on the intermediate vco with 32-fin lvt amplifier inputs, stopped the
same way at ss 125 C (5.4346 GHz, +0.32 % off half the ring).
