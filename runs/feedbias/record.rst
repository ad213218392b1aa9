.. ==============================================================================
..  record.rst - runs of the bias sized for the ring's feed
.. ==============================================================================

=====================================
Bias for the ring's feed, run record
=====================================

Every figure below is schematic (transistors) and comes from ngspice with
one thread, the kit's BSIM-CMG models and the corners of the specification
(tt 0.70 V, res_scale and cap_scale 1.0; ss 0.665 V, 1.2; ff 0.735 V, 0.8).
"Previous bias" is analog/bias.sp of commit 1aec6ef, "form1" that of commit
3d24780 and "final" that of the commit holding this record.

1. Decks
========

The runs used the decks below. Scratch copies and outputs stay in
runs/feedbias/work, which is not kept.

- Ring point: runs/feedbias/decks/ring_point.sp, bias and ring at fixed
  codes (band 15, vctrl at half of VDD through R3 and C3, byp low, the
  divide-by-2's injection gates as load), read at the operating point for
  iring and the bias supply and over four inj_p periods after 1.4 ns for
  the ring. A scratch driver wrote one such deck a point, with netlists from
  gieclk.mismatch.apply (seed 0 is the nominal draw), and read the ring's
  array current through a zero-volt source placed between the drain
  switches and vring in a scratch copy of vco.sp. The divide-by-2's arrays
  on pfix and ptune are not in these decks.
- Drift: ring points at -40, 25 and 125 C, in every range that the search
  keeps at that corner and end, drift_pct_per_25c as gieclk/band.py defines
  it (frequency at the end against 25 C, scaled to 25 C). The search ran
  band 15 at mid-window in ranges 0 to 7 with the previous bias and kept the
  nearest range to each of the nine targets from 2.38 to 3.2 GHz: tt -40 C
  2 to 4, tt 125 C 1 to 4, ss -40 C 3 to 7, ss 125 C 2 to 7, ff -40 C 1 to
  3, ff 125 C 0 to 2. Every run below uses those ranges.
- Noise: runs/feedbias/decks/feed_noise.sp, .noise without KLU of the bias
  alone, iring into a copy of the ring's 8-fin input diode.
- Start-up and wake: benches/bias_startup.sp and benches/bias_wake.sp with
  the corner lines edited in a scratch copy.
- Output conductance: the bias with a voltage source on iring, swept from
  0.30 to 0.50 V.

2. Feed current under mismatch
==============================

Tag final: ring points at tt 25 C range 3, ss 125 C range 4 and ff -40 C
range 2, seeds 0 to 5, with bias and ring mismatched. Sigma is over the six
draws, relative to their mean. The last column is the ring frequency's
sigma.

======  ======  =====================================  ========  =========  ==========
corner  figure  seeds 1 to 5 against seed 0 (%)        seed 0    sigma (%)  ring sigma
======  ======  =====================================  ========  =========  ==========
tt      iring   +0.43 +0.32 +0.19 -0.18 +1.51          49.90 uA  0.59
tt      array   +8.94 -1.96 +1.38 -1.52 -7.03          4.01 mA   5.24       3.61 %
ss      iring   +0.85 +1.34 -0.02 -0.69 +2.00          35.15 uA  0.99
ss      array   +6.59 -1.43 +0.79 -2.03 -5.00          3.30 mA   3.88       2.49 %
ff      iring   +0.39 +0.05 +0.28 -0.04 +1.46          67.06 uA  0.56
ff      array   +11.35 -2.56 +1.75 -1.59 -8.48         4.68 mA   6.52       4.72 %
======  ======  =====================================  ========  =========  ==========

Tag finalmmb is the same with the bias alone mismatched and the ring
nominal.

======  ======  =====================================  =========
corner  figure  seeds 1 to 5 against seed 0 (%)        sigma (%)
======  ======  =====================================  =========
tt      iring   +0.42 +0.06 +0.20 -0.22 +1.37          0.56
tt      array   +0.30 +0.04 +0.15 -0.15 +0.98          0.40
ss      iring   +0.82 +0.76 +0.00 -0.77 +1.68          0.85
ss      array   +0.51 +0.47 +0.00 -0.49 +1.04          0.53
ff      iring   +0.38 -0.13 +0.29 -0.06 +1.36          0.55
ff      array   +0.30 -0.10 +0.22 -0.05 +1.05          0.43
======  ======  =====================================  =========

With the previous bias (tag base, same points, bias and ring mismatched)
iring moved +4.27, -1.91, +28.23, +18.14 and +45.00 % at tt (sigma
15.99 %), and the array current's sigma was 9.23, 5.67 and 12.51 % at tt,
ss and ff. Form1 read an iring sigma of 0.67, 1.04 and 0.67 % (tag form1).

Groups of bias devices, one group mismatched at a time (tag g_v5ss, the
form1 devices, ring points at ss 125 C range 3 without the transient, seeds
1, 2, 3, 5, 7 and 10): the output mirror (core and ring output) moved iring
by -0.56 to +1.03 %, the constant-gm core with the sink by -0.39 to
+0.92 %, the amplifier's pair and loads by -0.49 to +0.34 % and its tail
path by -0.40 to +0.49 %. Before the tail path was widened (tag g4ss, seeds
3, 7 and 10) that last group moved iring by -0.80 to +0.92 %.

3. Drift at fixed codes
=======================

Each entry is the largest drift over the kept ranges at that corner and end,
in percent per 25 C, with its range. Tags final (bias and ring mismatched),
finalb (bias alone mismatched), form1 and base (previous bias, nominal
draw).

======  ====  ===========  ===========  ===========  ===========  ===========  ===========  =====
tag     seed  tt -40 C     tt 125 C     ss -40 C     ss 125 C     ff -40 C     ff 125 C     worst
======  ====  ===========  ===========  ===========  ===========  ===========  ===========  =====
base    0     +1.34 (r2)   -2.00 (r1)   +0.82 (r3)   -1.43 (r2)   +1.79 (r1)   -2.61 (r0)   2.611
final   0     +0.47 (r2)   -0.65 (r1)   -0.97 (r7)   +1.27 (r7)   +0.86 (r1)   -1.24 (r0)   1.270
final   1     -0.72 (r4)   +0.88 (r4)   -1.60 (r7)   +1.61 (r7)   -0.42 (r3)   -0.88 (r0)   1.605
final   2     +0.67 (r2)   -0.82 (r1)   -0.69 (r7)   +1.05 (r7)   +1.03 (r1)   -1.35 (r0)   1.348
final   3     +0.34 (r2)   +0.61 (r4)   -1.14 (r7)   +1.36 (r7)   +0.78 (r1)   -1.20 (r0)   1.360
final   4     +0.52 (r2)   -0.66 (r1)   -0.88 (r7)   +1.26 (r7)   +0.95 (r1)   -1.27 (r0)   1.266
final   5     +1.02 (r2)   -1.05 (r1)   +0.58 (r3)   +0.96 (r7)   +1.51 (r1)   -1.65 (r0)   1.653
finalb  1     +0.47 (r2)   -0.68 (r1)   -0.97 (r7)   +1.23 (r7)   +0.87 (r1)   -1.28 (r0)   1.280
finalb  2     +0.51 (r2)   -0.72 (r1)   -0.94 (r7)   +1.20 (r7)   +0.91 (r1)   -1.32 (r0)   1.320
finalb  3     +0.45 (r2)   -0.63 (r1)   -0.99 (r7)   +1.30 (r7)   +0.85 (r1)   -1.22 (r0)   1.297
finalb  4     +0.44 (r2)   -0.59 (r1)   -1.00 (r7)   +1.32 (r7)   +0.84 (r1)   -1.19 (r0)   1.319
finalb  5     +0.44 (r2)   -0.65 (r1)   -1.00 (r7)   +1.27 (r7)   +0.84 (r1)   -1.25 (r0)   1.269
form1   0     +0.41 (r2)   -0.67 (r1)   -1.07 (r7)   +1.27 (r7)   +0.85 (r1)   -1.27 (r0)   1.273
form1   1     -0.76 (r4)   +0.91 (r4)   -1.70 (r7)   +1.62 (r7)   -0.44 (r3)   -0.92 (r0)   1.700
form1   5     +0.95 (r2)   -1.06 (r1)   -0.49 (r7)   +0.98 (r7)   +1.59 (r1)   -1.70 (r0)   1.695
======  ====  ===========  ===========  ===========  ===========  ===========  ===========  =====

Steps towards the blend, nominal draw, worst over the same points: the
constant-gm share subtracted through an slvt copy of 5 and 7.5 uA read 2.034
and 1.867 % (tags sub2, sub3); an rvt sink of 16 fins on the previous 4-fin
core read 1.230 % (tag r16) and one of 28 fins 1.892 % (tag r28). Form1 with
the bias alone mismatched read 1.287 to 1.365 % (tag form1b).

4. Operating point, power and noise
===================================

Tag final, operating point with the ring disabled (ring point deck at range
3). vr error is vr against 5/14 of VDD, and the sink is the rvt device on
ng. Power is the bias supply, ladder and enable included. The previous bias
drew 99.1 uW at tt 25 C, form1 205.0 uW.

======  ======  ========  ===========  ========  =======  ========
corner  temp    iring     bias supply  vr error  sink     itail
======  ======  ========  ===========  ========  =======  ========
tt      -40 C   50.93 uA  189.8 uW     -0.16 %   0.26 uA  7.73 uA
tt      25 C    49.90 uA  204.3 uW     -0.08 %   1.30 uA  9.95 uA
tt      125 C   44.98 uA  230.2 uW     +0.48 %   6.49 uA  13.70 uA
ss      -40 C   40.10 uA  142.5 uW     -0.21 %   0.21 uA  6.30 uA
ss      125 C   35.15 uA  173.4 uW     +0.46 %   5.17 uA  11.12 uA
ff      -40 C   67.06 uA  261.3 uW     -0.15 %   0.33 uA  9.87 uA
ff      125 C   59.40 uA  315.4 uW     +0.42 %   8.45 uA  17.49 uA
======  ======  ========  ===========  ========  =======  ========

Tags noise-base, noise-form1 and noise-final give the relative current
noise at iring per root hertz.

=====================  ========  ========  ========
point                  100 kHz   1 MHz     3 MHz
=====================  ========  ========  ========
previous, tt 25 C      3.51e-7   3.12e-7   3.07e-7
previous, ss 125 C     3.95e-7   3.52e-7   3.39e-7
previous, ff -40 C     3.01e-7   2.69e-7   2.66e-7
form1, tt 25 C         6.90e-8   6.88e-8   6.89e-8
form1, ss 125 C        1.00e-7   9.96e-8   9.94e-8
form1, ff -40 C        5.43e-8   5.43e-8   5.44e-8
final, tt 25 C         7.48e-8   7.48e-8   7.51e-8
final, ss 125 C        1.14e-7   1.14e-7   1.13e-7
final, ff -40 C        5.78e-8   5.78e-8   5.80e-8
=====================  ========  ========  ========

Tag rout: iring falls by 10, 20 and 8 uA/V of node voltage between 0.38 and
0.42 V at tt 25 C, ss 125 C and ss -40 C (final), against 15, 34 and 11 uA/V
for form1 and 13 and 18 uA/V for the previous bias at tt and ss 125 C. With
form1's degeneration cut to 35 and 25 mV it read 31 and 29 uA/V at ss
125 C. The ring's input diode held the node at 0.39 to 0.42 V in every run
above.

5. Start-up and wake
====================

Tags startup-final and wake-final: each bench at the corner it is written
for (ss 125 C, tt 25 C, ff -40 C) passed with code 0, iring 35.15, 49.90 and
67.06 uA, itail 11.12, 9.95 and 9.87 uA, iunit 0.992, 1.244 and 1.631 uA.
After en rises, iring stays within 1 % of its final value from 82, 76 and
72 ns and within 0.1 % from 106, 95 and 100 ns, with a peak 3.7, 4.4 and
4.3 % above it. The previous bias passed both benches at the same corners
(tags startup-base, wake-base).

At the crossings both benches exit with code 1 on their itail window alone
(ss -40 C 6.30 uA, tt 125 C 13.70 uA, ff 125 C 17.49 uA), with iring at its
operating point, and pass at tt -40 C, ss 125 C and ff -40 C (tag
crossings, failure log 4.17).

The other hand benches that place the bias were run once at the corner
written in them, with the final bias: chargepump_match.sp (mis_max 1.52 %,
iup_min 39.37 uA), precharge_step.sp (c1_err 0.097 mV, p_idle 106.7 uW),
pfd_offset.sp (static offset 0.171 ps) and pfd_phase.sp (reset delay
48.2 ps). Each printed pass and exited with code 0 (make bench-NAME).

6. Intermediate forms
=====================

The runs below were made on forms that were not kept. They are cited by the
failure log.

=====  ===========================================================  ===================================================
tag    form and point                                               figures
=====  ===========================================================  ===================================================
smoke  previous bias, ring point at tt 25 C, range 3                no ring frequency printed, inj_p swung 0 to 0.72 V
v1     core at 128 and 512 fins with Rcg 7.5 kohm, operating point  itail 5.58 uA at tt 25 C
v4     32 uA amplifier tail, pair at l=60n, 70 mV degeneration,     vr 1.68 % under vlo at ss 125 C, 0.67 % at ss -40 C
       operating point at every corner and end
sg     tail path of v4 at 48 uA (pair at l=100n, 50 mV), seed 7's   tail current +25 %, iring +0.71 %
       offset on the tail diode alone, ss 125 C
w2     form1 with the mirror at twice the fins, operating point     vr 0.80 % over vlo at ss 125 C, 0.68 % at tt 125 C
w3     w2 with the pair at l=300n, operating point                  vr 0.46 % over vlo at ss 125 C, 0.48 % at tt 125 C
=====  ===========================================================  ===================================================
