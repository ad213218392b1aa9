.. ==============================================================================
..  feedbias.rst - failures met while sizing the bias for the ring's feed
.. ==============================================================================

==========================
Bias failures, ring's feed
==========================

Each entry gives the symptom, the cause and the fix, and names the run in
runs/feedbias/record.rst that showed it. Every figure is schematic.

1. Ring's feed
==============

1.1 Hand deck read no ring frequency
------------------------------------

Symptom
   The first bias and ring point at tt printed no ring frequency and no
   array current, although inj_p swung from 0 to 0.72 V (tag smoke).

Cause
   The threshold of the period measure was written as a brace expression
   inside the control block, which the measure does not evaluate, and the
   array ammeter inside the ring was named without its instance prefix.

Fix
   A numeric threshold and the name v.xvco.vm_arr. Every later point
   printed its frequency, and each driver lists points without one.

1.2 Drift at fixed codes over 1.5 % on the drain-switched ring
---------------------------------------------------------------

Symptom
   With the previous bias (12 % of iring added from the constant-gm core)
   on the ring with drain-switched arrays, the ring moved -2.61 % per 25 C
   towards 25 C at ff 125 C in range 0, -2.00 % at tt 125 C in range 1 and
   +1.79 % at ff -40 C in range 1, band 15 and mid-window in each (tag
   base, nominal draw).

Cause
   At fixed codes this ring runs faster when hot, and the more so the lower
   its range (tt, range 1: +8.7 % from 25 to 125 C). The constant-gm share,
   which rises with absolute temperature, adds to that instead of opposing
   it. The spread between ranges belongs to the ring, so the bias can only
   move every range of a corner together.

Fix
   See 1.3. The feed now falls with temperature.

1.3 A subtracted copy of the core current moved the cold end more
------------------------------------------------------------------

Symptom
   With 5 and then 7.5 uA of the core current drawn from iring by an slvt
   copy on ng, ff 125 C range 0 still read -2.03 and -1.87 % per 25 C,
   while ss -40 C range 7 went to -0.86 and -1.05 % (tags sub2, sub3).

Cause
   The copy grows less between 25 and 125 C than between -40 and 25 C for
   each 25 C, and the ring needs the opposite: the larger correction when
   hot. Each 2.5 uA moved the cold end by about 0.21 % and the hot end by
   0.15 to 0.17 %, so no amount meets both ends.

Fix
   An rvt sink on ng carries the core current times exp(-dVt/(n*UT)),
   which grows fastest when hot (0.2, 1.2 and 5.7 uA at -40, 25 and 125 C,
   tt). With it the nominal worst was 1.23 % on the previous core (tag
   r16) and is 1.270 % with the final bias (tag final).

1.4 Constant-gm core at half its current once widened
-----------------------------------------------------

Symptom
   With the core at 128 and 512 fins and Rcg unchanged at 7.5 kohm, itail
   read 5.58 uA at tt instead of 10 uA (tag v1).

Cause
   The 4-fin core ran in moderate inversion with 75 mV across Rcg. The
   wide devices put it in weak inversion, where the drop is n*UT*ln(K),
   about 42 mV at K = 4.

Fix
   Rcg 4.1 kohm, then 5.9 kohm with K = 8 (tag final: 9.95 uA at tt).

1.5 Amplifier error followed temperature and its tail current
-------------------------------------------------------------

Symptom
   With a 32 uA tail, the input pair at l=60n and 70 mV of degeneration in
   the output mirrors, vr sat 1.68 % under vlo at ss 125 C against 0.67 %
   at ss -40 C, and the seeded offsets of the tail mirror alone moved iring
   by -0.80 to +0.92 % at ss 125 C (tags v4, g4ss).

Cause
   At 125 C the pair's output-side device sat 0.097 V above the tail node,
   under 3 UT, so the amplifier's gain fell near 20 and vr followed the
   loads' drop, which follows the tail current.

Fix
   Pair at l=100n, a 48 uA tail and 50 mV of degeneration: vr was within
   0.42 % of vlo at every corner and both temperature ends (tag form1).
   The tail mirror was widened (156-fin source, 48 and 192 fins), and its
   share of iring at ss 125 C fell to -0.40 to +0.49 % over the same seeds
   (tag g_v5ss). The gain was still about 22 there: raising the tail
   current by 25 % through one seeded device moved iring by +0.71 % (tag
   sg). With the pair at l=300n (1.8) vr is within 0.48 % (tag final).

1.6 Drift over 1.5 % for two seeds, from the ring's own chain (open)
---------------------------------------------------------------------

Symptom
   With bias and ring both mismatched, seed 1 read 1.605 % per 25 C (ss
   125 C, range 7) and seed 5 1.653 % (ff 125 C, range 0), against
   1.270 % for the nominal draw (tag final).

Cause
   With the bias alone mismatched and the ring nominal, seeds 1 to 5 read
   1.269 to 1.320 % (tag finalb), so the bias moves the drift by at most
   0.05 %. The ring's chain (input diode, fixed mirror and diode, tuning
   amplifier) moves its array current by +8.9 % and -7.0 % for those seeds
   at tt, and its temperature slope moves as a range code would.

Open
   The ring's chain is sized in the ring's own block. At the 1.2 % sigma
   asked of it, the seeds would stay near the nominal figure.

1.7 Bias benches' tail window at the crossing temperatures
----------------------------------------------------------

Symptom
   bias_startup.sp and bias_wake.sp exit with code 1 at ss -40 C (itail
   6.30 uA), tt 125 C (13.70 uA) and ff 125 C (17.49 uA), with iring at
   its operating point in each (tag final, crossings).

Cause
   The benches hold itail within 7 to 13 uA, a window for each corner's own
   temperature. The core current rises with absolute temperature. The
   previous bias read 6.59, 12.85 and 16.84 uA at the same points, so it
   missed at ss -40 C and ff 125 C as well. The wide core in weak inversion
   rises by 38 % from 25 to 125 C at tt, against 29 % before.

Open
   The benches are unchanged apart from their bias instance. At the three
   corners they are made for, both pass with the new bias.

1.8 Ring output near triode at ss 125 C
---------------------------------------

Symptom
   With the core and ring output at 1600 and 840 fins (0.06 uA a fin,
   l=4u, 50 mV of degeneration), iring fell 34 uA/V of its node voltage
   near 0.40 V at ss 125 C, 1 % for 10 mV, against 18 uA/V for the previous
   bias (tag rout). The ring's input diode sets that node, so its own
   offset entered iring twice as strongly as before.

Cause
   The output device had about 0.22 V across it at ss 125 C and sat near
   its saturation edge. Less degeneration did not help (31 and 29 uA/V at
   35 and 25 mV, tag rout).

Fix
   Core, ring output and unit output at twice the fins (3200, 1680 and 40)
   at the same currents: 20 uA/V at ss 125 C, 10 uA/V at tt 25 C (tag
   rout, final). gp rose by 0.07 V, which moved vr 0.8 % high at ss 125 C
   with the pair at l=100n (tag w2), so the pair went to l=300n (0.46 %,
   tag w3) and the sink to 4300 fins to set the drift again (tag final).
