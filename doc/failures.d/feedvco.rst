.. ==============================================================================
..  feedvco.rst - failures met on the ring's feed and its benches
.. ==============================================================================

=====================
Ring feed failure log
=====================

Entries follow the form of the main failure log. Runs are named by their tag
in runs/feedvco/record.rst.

1. Bias filter moved by leakage
-------------------------------

Symptom
   With the first form of the quiet feed, the held feed current fell 3.9 to
   4.3 % at ss 125 C and 2.8 to 2.9 % at ff 125 C when the bypass was opened,
   and the fixed mirror's gate sat 7.4 mV below iring at ss 125 C (run
   leak1, schematic).

Cause
   The 5 Mohm filter resistor carried about 1.5 nA. Each 1-fin bypass device
   on gmb draws about 0.5 nA at 125 C whatever its flavour (rvt and sram
   read the same as lvt, runs leak_a to leak_d), and the decks' 1 Gohm node
   shunt draws another 0.4 nA.

Fix
   The bias filter became 50 kohm and 40 pF. Its corner near 80 kHz is
   enough because the pfix filter after it takes the rest of the bias's
   noise. The feed now moves 0.17 % at tt and 0.21 to 0.28 % at 125 C when
   the bypass opens (run leak2).

2. Wake bench stopped after the enable edge
-------------------------------------------

Symptom
   The first run of benches/feed_wake.sp at tt stopped 2.1 ns after the
   source edge on "timestep too small" at en_mid, with a 1 ns step limit
   (run wake1, schematic). Every figure read -1 and the bench exited 1.

Cause
   Trapezoidal integration rang on the held nodes after the edge. With a
   20 ps step limit the run went through, but the held ring's current
   alternated between +0.165 and -0.038 % of its settled value from one
   step to the next for tens of nanoseconds (run wake_try, tt, 60 ns).

Fix
   The bench integrates with gear, since nothing in it oscillates. The same
   60 ns then ran through at the 1 ns step limit in 114 points and read
   +0.062 % at release, the mean of the trap run's two levels (run
   wake_try2).

3. Wake bench stopped at the driver input
-----------------------------------------

Symptom
   With the kick capacitor of section 4 in the ring, the wake bench stopped
   on "timestep too small" at en_in, 94 ps after the source edge, at tt and
   ff (runs wake k_tt and k_ff, schematic). Step limits of 1 ns, 200 ps and
   50 ps stopped at the same time point (runs wake try_200p and try_50p).
   With the source driving the first gates directly, in the manner of
   section 1.1 of the main failure log, it stopped at en_mid instead, and
   so did the ring without the kick capacitor (run wake try_nokick).

Cause
   The step control. Limits alone let the step grow between the source edge
   and the driver's output edge, and the kit's devices then failed to
   converge on the driver's nodes of about a femtofarad.

Fix
   A grid source puts a corner every 2 ps from 20 ps before the source edge
   to 620 ps after it, then every 10 ps to 3 ns after it, as
   benches/pfd_offset.sp does around its edges. The run then went through
   at every corner in about 3490 points (runs wake w4_tt, w4_ss, w4_ff).
   The source still drives the first gates directly.

4. Wake kick on pfix
--------------------

Symptom
   The wake bench read +0.062, +0.011 and +0.145 % at release at tt, ss and
   ff, range 7, against 0.2 % (runs wake tt, ss, ff, before the kick
   capacitor). pfix fell 0.072, 0.040 and 0.127 mV at the edge.

Cause
   At wake the arrays of the ring and the divide-by-2 leave triode and their
   drains fall from vdd to about 0.4 V, which draws 12 to 25 fC out of pfix
   through their gate-drain and channel charge. pfix then recovers with the
   filter's 6.25 us time constant, so the error holds over the first
   microsecond.

Fix
   Ckick, 27 fF from en to pfix, returns about 19 fC on the rising enable.
   The feed now lands at -0.005, -0.036 and +0.055 % at tt, ss and ff and
   stays there over the microsecond (runs wake w4_tt, w4_ss, w4_ff).
