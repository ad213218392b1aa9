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

5. Band bench rows missed with the new feed
-------------------------------------------

Symptom
   The band bench (make band, every corner at -40 and 125 C, schematic)
   missed two rows with this feed: the drift at fixed codes read 1.545 % at
   tt 125 C and 2.301 % at ff 125 C against 1.5 %, and the smallest
   tracking error read -2.272, -1.951 and -3.910 % at tt, ss and ff 125 C
   against -0.7 % (run band3). Kvco/f read 28.8 to 44.0 %/V at every
   corner, range kept and band, within 21 to 54 %/V. With 32-fin lvt inputs
   in the tuning amplifier the bench also stopped at ss 125 C on its lock
   check at the highest output (run band2).

Cause
   Both rows are missed by the ring of the first quiet feed as well. The
   same bench on that ring read a drift of 1.963 % at tt and 2.596 % at ff,
   and a smallest tracking error of -2.158 % at tt and -3.628 % at ff, and
   at ss 125 C it stopped on the lock check (runs band_base_tt,
   band_base_ff, band_base_ss). The old fixed mirror gained about 8 % from
   -40 to 125 C because its drain followed the fixed diode's level, and the
   stacked mirror does not, so the feed now rises 0.3 to 1.3 % per 25 C
   instead of 0.6 to 1.9 % (runs drift1, drift5). That lowers the ring's
   drift by about 0.4 % per 25 C. The tracking error moved by 0.1 to 0.3 %
   only, since the divide-by-2 hangs on the same gate lines in the same
   ratio.

Open
   The drift at tt 125 C is 0.045 % over the row. The blend of VDD/R and
   constant-gm current in the bias sets the drift, and it was set against
   the old mirror's slope. The lock check at ss 125 C passes with the
   final amplifier (run band3) but failed on two other forms of the ring at
   +0.32 % from half the ring, so it has little margin.

6. Feed current sigma over its budget (open)
--------------------------------------------

Symptom
   With threshold offsets on every transistor of the vco (seeds 1 to 5,
   bias nominal), the held feed current reads a sigma of 1.62 % at tt,
   0.93 % at ss and 2.28 % at ff, band 15, mid-window, against about 1.2 %
   (runs mm5_tt, mm5_ss, mm5_ff, schematic). The first quiet feed read
   4.31 % at tt (run mm1_tt).

Cause
   With the offsets drawn on one group at a time, the rms over the five
   seeds is 1.02 % from the input diode, fixed mirror and fixed diode,
   0.61 % from the output arrays and 0.74 % from the tuning share at tt
   (range 3), and 1.30, 1.29 and 0.90 % at ff -40 C (range 1), where the
   arrays have 900 fins on pfix and run at a higher gm/I (runs mmgroups and
   mmgroups_ff). The fixed diode must run at the arrays' density to keep
   its ratio over corners, so its offset, about 11.6 per volt times 20 mV
   over the root of its fins, falls only with its current. At 384 fins and
   1 mA it gives 1.2 % of the fixed share, and a sigma of 1.2 % in all would
   need it near 2 mA, beyond the power allowed. The arrays alone exceed the
   budget at ff range 1.

Fix tried
   Input diode and fixed mirror as stacks of sixteen 60 nm devices (64 and
   1325 fins), the fixed diode at 384 fins, and the tuning output device at
   96 fins. The tuning amplifier's inputs at 64 fins cut the tuning group
   to 0.67 % at tt but failed as in section 7.

Open
   The fixed diode at twice the current and larger arrays at a lower
   density were not tried. The feed outside the arrays draws 1.45 mA at tt
   (1.02 mW, 0.79 mW more than the first quiet feed) and 1.90 mA at ff
   (1.40 mW, 1.08 mW more) (runs pow1, pow5).

7. Tuning amplifier short of gain at the window's top
-----------------------------------------------------

Symptom
   With 64-fin slvt inputs and 80-fin loads in the tuning amplifier, vcs
   fell 2.0 % short of vctrl at the window's top at tt and 5.2 % at ss, and
   1.3 % at the bottom at ss, where the first quiet feed was within 1.15 %
   (run tail2, operating points at range 3, 6 and 1, band 15). At ss range 7
   dI/dvctrl fell from 2.497 to 1.776 mA/V across the window (run pole2).

Cause
   The wide slvt inputs ran at a low Vgs, so vtail sat 0.05 V under ptune
   with vctrl at 0.43 V and Nva_2 left saturation. The 80-fin loads ran at
   a tenth of the output device's density, so vomir sat well above ptune
   and the mirror's drains did not match.

Fix
   The loads went to 12 fins, at the output device's density. 32-fin lvt
   inputs then held vcs within 0.93 % of vctrl (run ampvar, variant J), but
   at ss -40 C and the window's bottom they left vtail near ground, the
   tail at a few microamperes and the feed at 1.35e-8 at 1 MHz (run n4_c).
   The inputs are 16-fin slvt. vcs now follows vctrl within -0.18 to
   -0.51 % at every point but ss 125 C at the top (-1.73 %) and ff 125 C at
   the top (-0.77 %) (run track5), and the feed reads at most 1.21e-8 (runs
   nF_a, nF_b, n5_a, n5_b).

Open
   A plain NMOS pair cannot keep both its tail and its inputs in saturation
   across 0.237 to 0.428 V at ss with its output at ptune. dI/dvctrl rises
   by 14, 24 and 22 % from the window's bottom to its top at ss, tt and ff,
   range 7 (run pole5), against 6 and 21 % at ss and tt for the first quiet
   feed (run pole_orig). The output device's drain follows vcs while the
   arrays' drains sit near vring, so their ratio grows with vctrl, and a
   120 nm output device cut the rise by a fifth only (run pole_nvp120). An
   NMOS follower between the amplifier and ptune, inside the loop, would
   lift the pair's drain by about 0.2 V. It was not tried.
