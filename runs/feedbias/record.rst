.. ==============================================================================
..  record.rst - runs of the bias sized for the ring's feed
.. ==============================================================================

=====================================
Bias for the ring's feed, run record
=====================================

Every figure below is schematic (transistors) and comes from ngspice with
one thread, the kit's BSIM-CMG models and the corners of the specification
(tt 0.70 V, res_scale and cap_scale 1.0; ss 0.665 V, 1.2; ff 0.735 V, 0.8).
"Previous bias" is analog/bias.sp of commit 1aec6ef, "final" that of the
commit holding this record.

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
draws, relative to their mean.

======  ============  =====================================  ========  =========  ===========
corner  figure        seeds 1 to 5 against seed 0 (%)        seed 0    sigma (%)  ring sigma
======  ============  =====================================  ========  =========  ===========
tt      iring         +0.55 +0.40 +0.23 -0.12 +1.74          49.64 uA  0.67
tt      array         +9.06 -1.92 +1.41 -1.49 -6.90          4.00 mA   5.24       3.61 %
ss      iring         +0.88 +1.55 -0.06 -0.55 +2.17          34.62 uA  1.04
ss      array         +6.70 -1.32 +0.78 -1.96 -4.95          3.27 mA   3.89       2.50 %
ff      iring         +0.56 +0.05 +0.35 -0.01 +1.73          66.96 uA  0.67
ff      array         +11.49 -2.57 +1.81 -1.57 -8.28         4.67 mA   6.51       4.71 %
======  ============  =====================================  ========  =========  ===========

Tag finalmmb is the same with the bias alone mismatched and the ring
nominal.

======  ============  =====================================  =========
corner  figure        seeds 1 to 5 against seed 0 (%)        sigma (%)
======  ============  =====================================  =========
tt      iring         +0.53 +0.02 +0.24 -0.18 +1.53          0.62
tt      array         +0.38 +0.01 +0.17 -0.12 +1.09          0.44
ss      iring         +0.85 +0.59 -0.03 -0.68 +1.64          0.81
ss      array         +0.53 +0.37 -0.02 -0.43 +1.02          0.51
ff      iring         +0.55 -0.15 +0.36 -0.03 +1.62          0.66
ff      array         +0.43 -0.12 +0.28 -0.03 +1.24          0.50
======  ============  =====================================  =========

With the previous bias (tag base, same points) iring moved +4.27, -1.91,
+28.23, +18.14 and +45.00 % at tt (sigma 15.99 %), and the array current
sigma was 9.23, 5.67 and 12.51 % at tt, ss and ff.

Groups of bias devices, one group mismatched at a time (tags g4ss, g_v5ss,
ring points at ss 125 C range 3 without the transient, seeds 1, 2, 3, 5, 7
and 10): on the final form the output mirror (core and ring output) moves
iring by -0.56 to +1.03 %, the constant-gm core with the sink by -0.39 to
+0.92 %, the amplifier's pair and loads by -0.49 to +0.34 % and its tail
path by -0.40 to +0.49 %. Before the tail path was widened (tag g4ss) that
last group moved iring by -0.80 to +0.92 %. Tag sg: a seed-7 offset of the
tail diode alone raised the tail current by 25 % and iring by 0.71 %.

3. Drift at fixed codes
=======================

Each entry is the largest drift over the kept ranges at that corner and end,
in percent per 25 C, with its range. Tags final (bias and ring mismatched),
finalb (bias alone mismatched) and base (previous bias, nominal draw).

=====  ====  ===========  ===========  ===========  ===========  ===========  ===========  =====
tag    seed  tt -40 C     tt 125 C     ss -40 C     ss 125 C     ff -40 C     ff 125 C     worst
=====  ====  ===========  ===========  ===========  ===========  ===========  ===========  =====
base   0     +1.34 (r2)   -2.00 (r1)   +0.82 (r3)   -1.43 (r2)   +1.79 (r1)   -2.61 (r0)   2.61
final  0     +0.41 (r2)   -0.67 (r1)   -1.07 (r7)   +1.27 (r7)   +0.85 (r1)   -1.27 (r0)   1.273
final  1     -0.76 (r4)   +0.91 (r4)   -1.70 (r7)   +1.62 (r7)   -0.44 (r3)   -0.92 (r0)   1.700
final  2     +0.62 (r2)   -0.84 (r1)   -0.78 (r7)   +1.04 (r7)   +1.01 (r1)   -1.45 (r0)   1.454
final  3     +0.28 (r2)   -0.61 (r1)   -1.23 (r7)   +1.37 (r7)   +0.75 (r1)   -1.25 (r0)   1.371
final  4     +0.48 (r2)   -0.70 (r1)   -0.99 (r7)   +1.25 (r7)   +0.94 (r1)   -1.33 (r0)   1.328
final  5     +0.95 (r2)   -1.06 (r1)   -0.49 (r7)   +0.98 (r7)   +1.59 (r1)   -1.70 (r0)   1.695
finalb 1     +0.40 (r2)   -0.70 (r1)   -1.09 (r7)   +1.25 (r7)   +0.84 (r1)   -1.32 (r0)   1.322
finalb 2     +0.45 (r2)   -0.74 (r1)   -1.03 (r7)   +1.22 (r7)   +0.89 (r1)   -1.37 (r0)   1.365
finalb 3     +0.39 (r2)   -0.65 (r1)   -1.09 (r7)   +1.30 (r7)   +0.82 (r1)   -1.21 (r0)   1.299
finalb 4     +0.39 (r2)   -0.63 (r1)   -1.11 (r7)   +1.31 (r7)   +0.82 (r1)   -1.25 (r0)   1.314
finalb 5     +0.22 (r2)   -0.68 (r1)   -1.13 (r7)   +1.28 (r7)   +0.80 (r1)   -1.29 (r0)   1.287
=====  ====  ===========  ===========  ===========  ===========  ===========  ===========  =====

Steps towards the final blend, nominal draw, worst over the same points:
the constant-gm share subtracted through an slvt copy of 5 and 7.5 uA read
2.034 and 1.867 % (tags sub2, sub3); an rvt sink of 16 fins on the previous
4-fin core read 1.230 % (tag r16) and one of 28 fins 1.892 % (tag r28).

4. Operating point, power and noise
===================================

Tag final, operating point with the ring disabled (ring point deck at range
3). vr error is vr against 5/14 of VDD. Power is the bias supply, ladder
and enable included. The previous bias drew 99.1 uW at tt 25 C.

======  ======  ========  ===========  ========  =========
corner  temp    iring     bias supply  vr error  itail
======  ======  ========  ===========  ========  =========
tt      -40 C   50.81 uA  190.5 uW     -0.36 %   7.73 uA
tt      25 C    49.64 uA  205.0 uW     -0.40 %   9.95 uA
tt      125 C   44.82 uA  230.7 uW     -0.16 %   13.70 uA
ss      -40 C   39.88 uA  143.3 uW     -0.42 %   6.30 uA
ss      125 C   34.62 uA  173.9 uW     -0.21 %   11.12 uA
ff      -40 C   66.96 uA  262.0 uW     -0.34 %   9.87 uA
ff      125 C   59.54 uA  315.9 uW     -0.15 %   17.49 uA
======  ======  ========  ===========  ========  =========

Tags noise-base and noise-final, relative current noise at iring per root
hertz.

=====================  ========  ========  ========
point                  100 kHz   1 MHz     3 MHz
=====================  ========  ========  ========
previous, tt 25 C      3.51e-7   3.12e-7   3.07e-7
previous, ss 125 C     3.95e-7   3.52e-7   3.39e-7
previous, ff -40 C     3.01e-7   2.69e-7   2.66e-7
final, tt 25 C         6.90e-8   6.88e-8   6.89e-8
final, ss 125 C        1.00e-7   9.96e-8   9.94e-8
final, ff -40 C        5.43e-8   5.43e-8   5.44e-8
=====================  ========  ========  ========

Tag rout: the final iring falls by 15, 34 and 11 uA/V of node voltage near
0.40 V at tt 25 C, ss 125 C and ss -40 C, against 13 and 18 uA/V for the
previous bias at tt and ss 125 C. The ring's input diode held the node at
0.39 to 0.42 V in every run above.

5. Start-up and wake
====================

Tags startup-final and wake-final: each bench at the corner it is written
for (ss 125 C, tt 25 C, ff -40 C) passed with code 0, iring 34.62, 49.64 and
66.96 uA, itail 11.12, 9.95 and 9.87 uA, iunit 0.985, 1.240 and 1.628 uA.
After en rises, iring stays within 1 % of its final value from 67, 61 and
63 ns and within 0.1 % from 89, 86 and 81 ns, with a peak 4.8, 6.1 and
5.8 % above it. The previous bias passed both benches at the same corners
(tags startup-base, wake-base).

At the crossings both benches exit with code 1 on their itail window alone
(ss -40 C 6.30 uA, tt 125 C 13.70 uA, ff 125 C 17.49 uA), with iring at its
operating point, and pass at tt -40 C, ss 125 C and ff -40 C (tag
crossings, failure log 1.7).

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
=====  ===========================================================  ===================================================
