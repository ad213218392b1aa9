.. ==============================================================================
..  failures.rst - design failures met on gieclk, with cause and fix
.. ==============================================================================

===================
gieclk failure log
===================

Each entry gives the symptom, the cause and the fix, and names the deck or run
that showed it. Entries are grouped by block and kept in the order met.

Folders named under /work/runs were scratch run folders outside the
repository and were not kept, so their figures stand as read at the time and
cannot be read again. Runs kept as records are under runs/ in the repository,
and the whole CI runs in runs/ci/record.rst.

1. Loop bench
=============

The loop was first closed with the fitted oscillator of model/osc.va, the
pump stand-in of model/standins.sp, and the detector, filter and bias in
transistors (1.1 to 1.7). The transistor pump was swapped in next (1.8,
1.11, 1.12), and then the ring, divide-by-2, buffers and divider for the
step runs, which brought back 1.8 and 1.10.

1.1 Reference driver input aborted the run
------------------------------------------

Symptom
   The first loop deck stopped with "timestep too small, trouble with node
   xref.ins" (loop bench, settling deck, tt).

Cause
   The bench driver had a 100 ohm source resistor into the gates of its first
   inverter. The node time constant was well under 0.1 ps, far below any usable
   step.

Fix
   The pulse source drives the first inverter's gates directly. The driver's
   two kit inverters are the source impedance that the block sees.

1.2 Divider phase held as a growing angle
-----------------------------------------

Symptom
   The fitted oscillator (model/osc.va) stopped the settling run at an fdiv edge
   with "timestep too small" (loop bench, settling deck, tt).

Cause
   The divider phase was integrated as an angle that grows without bound, with
   the output a steep function of it. The simulator's relative tolerance on the
   angle widens as it grows, and the edge depended on it through a gain of
   several hundred volts per cycle.

Fix
   The phase is carried as a unit phasor (two integrators with an amplitude
   restoring term), so tolerances stay fixed through a long run.

1.3 OpenVAF dropped the integrator's initial condition
------------------------------------------------------

Symptom
   Changing the start phase of the fitted oscillator did not move its first
   edge (osc test deck, tt).

Cause
   The compiled model ignores the initial-condition argument of idt.

Fix
   The start value is added outside the integral.

1.4 Steep model edge into a kit gate
------------------------------------

Symptom
   With the fitted oscillator driving the two kit inverters that stand in for
   the retiming flop, runs stopped at edges with "trouble with node fdiv_ideal"
   at maximum steps of 20 ps and more (oscillator and inverter test deck, tt).

Cause
   Two causes were found. A steep edge written as an ideal voltage into a gate
   is hard for the solver. Separately, a kit inverter whose input moves slowly
   stops the run when the step allowed is large (the same happened with a
   plain behavioural sine source, so it is not the Verilog-A model).

Fix
   fdiv leaves the model as a sine through 1 kohm and the kit inverters make
   the edge. Every loop deck limits the step to 10 ps.

1.5 MASH word arrived a nanosecond late
---------------------------------------

Symptom
   The divider word changed 1 ns after the fdiv edge that clocked the MASH,
   and the settling deck stopped there with "timestep too small" (loop bench,
   settling deck, tt, 1 ps maximum step).

Cause
   The d_cosim instance was left at its default output delay of 1 ns. A word
   that late also breaks the divider's rule for when a new modulus is taken.

Fix
   The MASH model card sets delay=1p, as the bridges do.

1.6 Transistor decks stopped on edges with loose tolerance
----------------------------------------------------------

Symptom
   With the word on time, the settling deck stopped at a reference edge with
   "timestep too small" at 1 ps maximum step, under trap, gear and KLU alike
   (loop bench, settling deck, tt).

Cause
   The kit's transistors are compiled Verilog-A. After a rejected step
   ngspice restarts Newton from the last iterate rather than a prediction, and
   these devices have no voltage limiting to recover from a poor one. With the
   default relative tolerance of 1e-3 a point was accepted loosely enough for
   the next one to start too far off.

Fix
   Every loop deck runs with reltol=1e-4.

1.7 Runs still stopped at some edges
------------------------------------

Symptom
   With reltol=1e-4 the free-running transistor deck stopped at 12 ns, at a
   reference edge into the disabled detector, and a detector-only deck stopped
   at 12 ns with a 20 ps step limit but ran through at 5 ps and 1 ps (loop
   bench free run and detector test deck, tt).

Cause
   The point where a run stops moves with the step limit, and the detector
   deck alone shows it, so it is the solver meeting a fast regenerative node
   (the detector's cross-coupled output pairs) from a poor start point, as in
   1.6.

Fix
   The runner repeats a run that stopped on "timestep too small" with the
   step limit cut by a fifth, at most four times, and prints each repeat. A
   figure only ever comes from a run that reached its end.

1.8 Whole core found no operating point
---------------------------------------

Symptom
   The free-running deck with every block in transistors failed its initial
   operating point after gmin and source stepping (loop bench, free run, tt).

Cause
   The divider's TSPC stages leave dynamic nodes with no DC path while the
   divider is held off, and the compiled transistor models add no gmin of
   their own, so the matrix is near singular at DC.

Fix
   Every loop deck sets rshunt=1e9, a 1 Gohm conductance from each node to
   ground, which gives those nodes a DC value. 1e12 was enough at tt, and the
   divider bench needed 1e9 at ff (5.6 below). On the filter that is 0.35 nA,
   which the pump cancels with a 0.04 ps phase offset.

2. Ring oscillator
==================

2.1 Ring stalled in the fastest band
------------------------------------

Symptom
   With every bank switch open the three ring nodes settled at 0.343 V and
   inj_p never toggled (ring exploration deck, band 31, vctrl 0.35 V, tt).

Cause
   The open switches' bottom plates were pulled to vdd through single-fin
   PMOS devices of about 7 kohm, so every bank capacitor hung on its node
   through a lossy RC and the loop gain fell below the oscillation limit.

Fix
   Bottom plates are biased through 160 kohm / 2^bit resistors, which leaves
   an open bank nearly lossless.

2.2 Tuning bent across the window
---------------------------------

Symptom
   An slvt starving device gave 6.6 % from 0.25 to 0.35 V and 3.8 % from
   0.35 to 0.45 V (band 15, tt).

Cause
   The device was in moderate inversion at the low end, and at the high end
   the ring was limited by its unstarved pull-up.

Fix
   An lvt starving device in triode under a fixed footer, 2.5 % and 2.4 % per
   0.1 V. The local gain still peaks near 0.34 V (20.6 to 28.8 %/V on band
   21), which stays open (3.3 below).

2.3 Ring bench never enabled the ring
-------------------------------------

Symptom
   Every measurement of benches/vco_band.sp failed, with en at 0.

Cause
   The bench's en driver had three inverters.

Fix
   Two inverters.

2.4 Corner spread wider than the band range
-------------------------------------------

Symptom
   Bands 0 and 31 at the window ends cover 2.27 to 4.72 GHz at ss 0.665 V
   125 C and 6.97 to 13.08 GHz at ff 0.735 V -40 C, so neither corner reaches
   any part of 4.76 to 6.4 GHz (ring corner decks, schematic).

Cause
   cap_scale moves the bank with the transistors (1.5x between ss and ff) and
   the drive adds 1.9x. The ring has no bias input to take out process,
   supply or temperature, and a 5-bit linear bank with a 5 % window cannot
   span the 3.9x that would be needed at tt.

Fix
   The ring runs from a current mirrored from the bias block times a 3-bit
   range code, which a range search picks before the band search. The
   remaining spread is in 2.7.

2.5 Injection outputs late after enable
---------------------------------------

Symptom
   The first inj_p edge came 1.7 ns after en, so the edge count of the band
   bench ran out of simulated time (benches/vco_band.sp, first current-fed
   ring, range 3, band 15, tt).

Cause
   The ring now swings from ground to vring, so the splitter tap is
   AC-coupled into a self-biased inverter. With 200 kohm of feedback its
   input took about 2 ns to come down from vdd after wake.

Fix
   50 kohm, which settles in about 0.5 ns and still passes the ring with
   little loss.

2.6 Tuning gain under the window
--------------------------------

Symptom
   Kvco/f was 9.3 %/V at range 3, band 15 (tt), against 21 to 54 %/V
   (benches/vco_band.sp, spot runs at the window ends).

Cause
   The vctrl share came from an NMOS degenerated by 20 kohm. Near the window
   bottom it ran close to threshold, where its own transconductance and not
   the resistor set the share, and at ss 125 C the window sits lower still.

Fix
   An amplifier forces vctrl across a 38 kohm resistor and the current is
   mirrored into the PMOS diode. The share is then vctrl/R against a base
   share of VDD/R, and both scale with the range code.

2.7 ss and ff did not meet in one range
---------------------------------------

Symptom
   At ss 125 C band 15 at mid-window reached only 4.19 GHz at range 7, so
   band 31 at the window top stopped at 6.17 GHz, while at ff -40 C range 0
   already ran at 6.04 GHz (benches/vco_band.sp at ss and ff, ring with
   capacitor loads).

Cause
   At a fixed ring current the frequency still spread by 2.5 from ss to
   ff. The fixed load capacitors follow cap_scale, which is high where the
   drive is weak, and the VDD/R ring current adds 0.79 at ss and 1.31 at ff.

Fix
   The fixed load is an inverted slvt MOS capacitor with its gate at vdd.
   Its capacitance is about 23 % lower at ss and 38 % higher at ff than at
   tt (AC runs on one device, schematic), which works against the drive. A
   share of iring from the constant-gm core, flat over the corners, adds a
   little more. With the bank unit later raised to 12 fF for the span at ff,
   the 5.6 GHz search picks range 3 at tt, 6 at ss and 1 at ff
   (benches/vco_band.sp at each corner, schematic).

2.8 Gain fell at the top range at ss
------------------------------------

Symptom
   Kvco/f was 17.6 %/V at range 7, band 0, ss 125 C, with vring at 0.51 V
   from a 0.665 V supply (benches/vco_band.sp, ss).

Cause
   With 0.15 V across it the output array left saturation, so the ring
   current followed vring more than pbias and the vctrl share was lost.

Fix
   Ring devices from 480 to 800 fins, which brings vring at that point to
   0.45 V and Kvco/f to 28 %/V (spot runs at the window ends, ss).

2.9 Drift at fixed codes with the MOS load
------------------------------------------

Symptom
   The ring fell 1.66 % per 25 C from -40 to 25 C at range 3, band 15,
   mid-window, tt (spot runs of the band bench deck), against 1.5 %.

Cause
   The ring current was almost all VDD/R and flat with temperature, while
   the frequency at fixed current falls with temperature, more so with the
   MOS load than with capacitors.

Fix
   Part of iring comes from the constant-gm core, whose weak-inversion
   current rises with absolute temperature. 46 % of iring overshot to
   +1.15 % per 25 C. With the larger ring devices of 2.8, 32 % gave +1.05 %
   and 20 % gave +0.65 %. At 12 % the bench gives at most 0.43 % per 25 C
   at tt, 0.94 % at ss and 1.13 % at ff (benches/vco_band.sp, schematic).

2.10 Band bench point stopped on its first step
-----------------------------------------------

Symptom
   One point at ff -40 C stopped with "Timestep too small; initial
   timepoint: trouble with node xbias.enb" after twenty resets, and the
   bench ended with exit code 1 (benches/vco_band.sp, ff, range 1, band 15,
   window bottom). The same point alone ran at 5.28 GHz.

Cause
   A simulator stop on the first step after a reset, not a stalled ring.

Fix
   The bench sets rshunt=1e9 and runs a point without a frequency once more
   at a 1 ps step before it counts as a failure.

2.11 Band span too narrow at ff for a hot die
---------------------------------------------

Symptom
   At ff the range picked at -40 C (range 1) had band 0 at the window bottom
   at 4.95 GHz once the die reached 125 C, above 4.76 GHz, and the bench
   ended with exit code 2 (benches/vco_band.sp, ff, 9.3 fF bank unit).

Cause
   At ff the MOS load is about 38 % larger and the bank 20 % smaller, so
   bands 0 to 31 across the window spanned only 1.55, and the ring rises
   about 1 % per 25 C at that corner.

Fix
   Bank unit 12 fF with the switches and plate resistors scaled to match,
   MOS load kept at 1100 fins. Band 0 at the window bottom is now 4.48 GHz
   at 125 C and band 31 at the top 7.03 GHz at -40 C (same bench, ff).

2.12 Feed current noise over its budget (open)
----------------------------------------------

Symptom
   The ring feed's current noise, relative to its current, is 1.9e-7 to
   2.5e-7 per root hertz at 100 kHz and 1.5e-7 to 2.0e-7 at 1 MHz against
   a budget of 1.5e-8 from 100 kHz up (gieclk/feednoise.py decks at tt
   range 3, ss range 6, ff range 1, band 15, and tt at -40 and 125 C,
   schematic).

Cause
   Every mirror stage adds a relative noise of about the square root of
   4kT over its current times its effective gate drive. The reference of
   2.5 uA over 100 kohm alone carries 1.6e-7, and the PMOS diode at 175 uA
   and the NMOS mirrors at 9 to 145 uA each carry a few times 1e-8. A
   low-pass with its corner at 100 kHz passes 0.71 of the reference's noise
   at 100 kHz, and the stages after it are not filtered at all. The
   filter's own resistor adds the square root of 2kTR at its corner, so a
   corner of 100 kHz needs about 1 nF before that term alone sits under the
   budget.

Fix tried
   A 16 kohm and 100 pF low-pass at the fixed share's mirror gate, the
   input diode, the fixed-share mirror and the tuning copy's NMOS pair
   degenerated by about 0.1 V, the enable switch moved under the
   degeneration, the PMOS diode doubled to 96 fins at twice the current,
   and the tuning pair at twice minimum length. The feed is now 1.0e-7 to
   1.8e-7 at 100 kHz and 3.7e-8 to 6.5e-8 from 1 to 100 MHz at the same
   points and both window ends, a factor of 1.3 to 1.9 at 100 kHz and 3 to
   4 above 1 MHz. The tuning path's pole lies at 0.43, 1.09 and 2.3 GHz at
   ss, tt and ff (ac from vctrl to the feed current in the same decks).

Open
   The budget needs the feed's reference and its last stages near the
   ring's own current, or a corner well under 100 kHz, which is a change
   to the plan's power and start-up time.

Measured again
   The ring feed as it stands (no low-pass, fixed and tuning shares into
   one PMOS diode) reads 1.80e-7 to 2.60e-7 per root hertz, worst at
   100 kHz at every point, and 1.43e-7 to 2.09e-7 at 1 MHz
   (gieclk/feednoise.py at tt range 3, ss range 6, ff range 1, band 15,
   both window ends, and tt at -40 and 125 C, run folder
   /work/runs/feed/present, schematic). The bias block carries 1.6e-7 to
   2.0e-7 of it at every offset, the vco's mirror stages and PMOS diode
   1.0e-7 to 1.1e-7 at 100 kHz, and the range segments' 2-fin
   gate switches 1.8e-8 to 2.9e-8 of white noise. Through the plan's loop
   at 3.0 and 2.37 MHz (65.6 and 64.8 deg) this is worth 13.6 to 20.2 ps
   rms from 10 kHz to 125 MHz, by hand estimate from those spectra with a
   ring sensitivity d(ln f)/d(ln I) of 0.53 to 0.70 (Kvco/f of 27.5 to
   36.0 %/V over the held feed's own 51.7 %/V at tt). A flat 1.5e-8 is
   worth 1.03 to 1.52 ps by the same estimate.

2.13 Tuning gain halved at the top of the window
------------------------------------------------

Symptom
   With the tuning amplifier's output device and its copy degenerated by
   70 mV, the model bench at tt fitted a Kvco/f of 36.0 %/V at the bottom
   of the window and 14.6 %/V at the top (M = 9.55), and its bandwidth
   spread to 1.82 to 4.06 MHz (signoff sim model, tt, schematic). The band
   bench's average across the window still read 23 to 28 %/V.

Cause
   The drop left the output device about 0.18 V of headroom with vctrl at
   0.45 V, so it entered triode and its copy no longer followed the current
   through Rvc.

Fix
   Both PMOS devices are no longer degenerated. The held ring's feed
   current now rises 4.5 % over the lower half of the window and 4.4 %
   over the upper half at tt (gieclk/feednoise.py deck, range 3, band 15).

2.14 Feed noise with the low-pass on the array gates (open)
-----------------------------------------------------------

Symptom
   With the low-pass moved to the fixed share's output array gates at a
   100 kHz corner, the feed reads 5.1e-8 to 1.08e-7 at 100 kHz, 1.16e-8 to
   1.79e-8 at 1 MHz and 0.80e-8 to 1.07e-8 from 3 to 100 MHz against
   1.5e-8. It stays within 1.5e-8 from 0.45 to 1.26 MHz up, depending on
   the point (same points and measurement as 2.12, run folder
   /work/runs/feed/a2, hand bench on a scratch variant of the vco and bias
   netlists kept in that folder).

Cause
   A stage of current I whose gate voltage is set with an effective drive
   Veff (I/gm) adds a relative noise of about sqrt(4kT*2/(I*Veff)) in
   thermal noise alone, about 5e-8 for 145 uA at 0.1 V. A gate voltage
   noise vn moves the array current by vn/Veff, and the array runs at
   gm/I of 10.7 per volt (tt), so 1.5e-8 allows 1.4 nV/sqrt(Hz) on its
   gates. The budget at 100 kHz and tt, window bottom, was then:

   - output arrays, 1.0e-8 (flicker at l=60n), unfiltered
   - tuning path, 8e-9 (its output device, Rvc and amplifier)
   - range gate switches, 4e-9 at 48 to 192 fins a device
   - the filter's own thermal term, sqrt(2kTR)/Veff at the corner, 8.7e-9
     for the 100 ohm resistor alone and more with the diode's 1/gm
   - the chain before the filter (bias, iring, input diode, fixed mirror,
     fixed diode) times 0.71 at 100 kHz

   The last term is 7.5e-8 to 8.8e-8 from the vco's chain and 4.9e-8 to
   6.0e-8 from the bias at 100 kHz (tt and ff -40 C, window bottom), mostly
   flicker, and the whole feed still reads 1.8e-8 to 5.0e-8 at 300 kHz. A
   corner at 100 kHz cannot meet the budget at 100 kHz unless everything
   before it is under about 1.6e-8 there.

Fix tried
   The fixed share takes its own PMOS diode (40 fins, 126 uA) and reaches
   its own output array (85.5 fins a unit) through 100 ohm with 1.9 nF to
   vdd on the array gates, a 100 kHz corner with the diode's 0.74 kohm.
   The tuning share drives its own output array (23 fins a unit) straight
   from the tuning amplifier's gate line, with no copy stage. Its output
   device has 64 fins and Rvc is 2.4 kohm (104 to 188 uA across the
   window), and the amplifier runs at 100 uA with a 32-fin input pair and
   32-fin loads. Both arrays scale with the range code, and the range gate
   switches are 24 to 96 times wider. The bias reference runs at 100 uA (Ri
   2.5 kohm, core device 160 fins) with its amplifier at 8 times the
   current. The held feed stays within 0.6 % of the present one at every
   point but tt 125 C (1.0 % low), the tuning pole lies at 1.26 to
   4.0 GHz, and the bias and ring draw 0.21 to 0.31 mA more at tt
   (0.15 to 0.22 mW). By the estimate of 2.12 the feed is worth 0.87 to
   1.40 ps. With 500 pF or 200 pF in place of 1.9 nF it is worth 1.86 to
   3.09 ps or 2.94 to 4.77 ps, within 1.5e-8 only from 5.0 or 11.2 MHz up
   (run folders /work/runs/feed/a2_cf500p and a2_cf200p, hand bench).

2.15 Feed noise with the chain before the filter at four times the current (open)
---------------------------------------------------------------------------------

Symptom
   With the chain that 2.14 showed to dominate made quieter, the feed
   reads 2.8e-8 to 5.9e-8 at 100 kHz, 1.08e-8 to 1.45e-8 at 1 MHz and
   0.80e-8 to 1.04e-8 from 3 to 100 MHz. It stays within 1.5e-8 from 0.28
   to 1.0 MHz up (same points, run folder /work/runs/feed/a3, hand bench).

Cause
   At 100 kHz the bias now dominates (4.3e-8 at tt and 5.2e-8 at ff
   -40 C): the 100 uA core device and Ri, the core's amplifier, and the
   constant-gm share, whose 10 uA core carries a high relative noise into
   12 % of iring. The fixed diode's own noise still reads 0.96e-8 to
   1.05e-8 at 100 kHz, because its 1/gm of 176 ohm is the filter's
   resistance and the corner passes 0.71 of it, and the corner takes 9 nF.

   A lower corner with a large resistor is ruled out by gate leakage of
   the fixed array. Its gates draw 21 nA at tt 25 C, 0.29 uA at ss 125 C
   and 1.09 uA at tt 125 C (1 kohm in series, run folder
   /work/runs/feed/a3_leak1k, hand bench). With 330 kohm and 1 nF (a
   480 Hz corner) the feed reads 1.36e-8 to 1.61e-8 at 25 and -40 C, but
   falls to 0.49 mA at tt 125 C and 2.0 mA at ss 125 C (run folder
   /work/runs/feed/a3_leak330k). A series resistance of about 100 ohm keeps
   that error near 0.1 %. At the 176 ohm node the budget at 100 kHz then
   needs a corner near 14 kHz, about 65 nF.

Fix tried
   On the design of 2.14: iring to the ring at 200 uA (bias output mirror
   296 and 12 fins), the vco's input diode at 96 fins and its fixed mirror
   at 278 fins, both at l=200n, the fixed share at about 520 uA through a 480-fin
   l=200n diode, and 9 nF on the array gates for a 100 kHz corner. The
   held feed stays within 2.3 % of the present one, but its drift moves
   from -0.1 % to +1.0 % between -40 and 25 C at tt, so the ring current's
   blend would need setting again with the band bench. The bias and ring
   draw 0.83 to 0.93 mA more at tt (0.58 to 0.65 mW). By the estimate of
   2.12 the feed is worth 0.74 to 1.16 ps.

Open
   No attempt meets 1.5e-8 at 100 kHz. Meeting it at a 100 kHz corner
   needs the whole chain before the filter under about 1.6e-8 there, and a
   lower corner needs tens of nF on the array gates because their leakage
   bounds the resistor. Both designs meet 1.5e-8 from about 1.3 MHz up and
   cut the feed's jitter share from 14 to 20 ps to about 1 ps. A slow
   servo that supplies the array gates' leakage, so that the filter
   resistor can be large, was not tried. The product keeps the present
   feed.

2.16 Bias filter moved by leakage
---------------------------------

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

2.17 Wake bench stopped after the enable edge
---------------------------------------------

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

2.18 Wake bench stopped at the driver input
-------------------------------------------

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

2.19 Wake kick on pfix
----------------------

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

2.20 Band bench rows missed with the new feed
---------------------------------------------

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

2.21 Feed current sigma over its budget (open)
----------------------------------------------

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
   to 0.67 % at tt but failed as in 2.22.

Open
   The fixed diode at twice the current and larger arrays at a lower
   density were not tried. The feed outside the arrays draws 1.45 mA at tt
   (1.02 mW, 0.79 mW more than the first quiet feed) and 1.90 mA at ff
   (1.40 mW, 1.08 mW more) (runs pow1, pow5).

2.22 Tuning amplifier short of gain at the window's top
-------------------------------------------------------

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

2.23 Feed judged where the loop hides it (closed)
-------------------------------------------------

Symptom
   The three attempts of 2.12, 2.14 and 2.15 were each refused because
   the feed missed 1.5e-8 per root hertz at 100 kHz, so the product kept a
   feed of 1.43e-7 to 2.09e-7 at 1 MHz, worth 8.9 to 20.2 ps through the
   loop by estimate.

Cause
   The criterion sat at 100 kHz, where the loop's error transfer is 0.005.
   Offsets under 300 kHz carry under 1 % of the feed's jitter and 1 to
   10 MHz carry 72 to 87 %. The attempts of 2.14 and 2.15 met 1.5e-8 from
   about 1 MHz up and were worth about 0.9 to 1.4 ps by the estimate of
   2.12, so they were refused for the wrong reason.

Fix
   The feed is judged by its share of the jitter, integrated through the
   model bench's own fitted loop (row feed_jitter, at most 1.5 ps). The feed
   of this revision filters the bias at the fixed mirror's gate and the
   stages after it at the array gates, and the tuning share drives its own
   arrays (2.16 to 2.22). It reads 0.829 ps at tt (model bench, tag
   model_tt3 in runs/gatelines, schematic noise through the fitted loop).

2.24 Feed deviation over 2 % at ff with the ring's chain and arrays degenerated
-------------------------------------------------------------------------------

Symptom
   With 34.6 kohm over the fins in the source of the fixed diode (Npd) and
   of each pfix array (about 90 mV at 2.6 uA a fin), the held feed at ff
   -40 C, range 1, band 15, mid-window still moved +2.666 % for seed 2,
   against +4.237 % for the committed vco (tags devfeed_d90_ff,
   devfeed_base_ff). The rms over seeds 1 to 5 fell from 2.242 to 1.450 %.
   At 19.2 kohm over the fins (about 50 mV) it read +3.092 % and 1.657 %
   (devfeed_d50_ff).

Cause
   By group at ff, the chain fell from 1.299 to 0.594 % rms and the arrays
   from 1.286 to 0.688 %, while the tuning share stayed at 0.914 %
   (devfeed_groups_ff_vco_d90 against mmgroups_ff of runs/feedvco). Seed 2
   draws +1.1 % from the arrays and +0.6 % from the tuning share.

Fix tried
   The same 34.6 kohm over the fins on the tuning output device (Nvp) and
   every ptune array: rms 1.191 %, seed 2 +2.393 % at ff (devfeed_d90t_ff).
   The nominal feed moved from 3.776 to 3.705 mA, so the arrays stayed in
   saturation at ff -40 C.

2.25 Divide-by-2 out of lock on the degenerated gate lines
----------------------------------------------------------

Symptom
   With the vco of the fix tried above, the ilfd bench exited with code 1
   at tt and at ff, with "the divide-by-2 is not in lock before the sweep"
   (phase moving 0.625 and 1.001 output cycles over the last 4 edges at
   wire_scale 1, 0.575 and 1.000 at wire_scale 2). The ring's free-running
   rates were normal (range 3 at 2.824 GHz half ring at tt). No row was
   measured (tags ilfd_tt, ilfd_ff).

Cause
   The divide-by-2's arrays hang on the same pfix and ptune lines with
   their sources on vdd. With the diode and the tuning device degenerated,
   each gate line sits about 90 mV further from vdd, so those arrays carry
   far more than 0.49 of the ring's unit and the divider runs well above
   half the ring.

Fix tried
   The arrays of analog/ilfd.sp were given the same 34.6 kohm over the
   fins. The divide-by-2 then locked, and feed_deviation read 1.716 % at tt
   (seed 2) and 1.783 % at ff (seed 2), against 2.68 and 3.07 % for commit
   7cee03b. feed_drift read 0.311 and 0.329 % per 25 C, the slips lay at
   +10.05 and -27.83 % at tt and +10.13 and -28.05 % at ff, and tracking
   spanned 2.89 to 6.11 % at tt and 4.02 to 9.38 % at ff (tags ilfd_tt2,
   ilfd_ff2).

2.26 Band drift and divide-by-2 tracking missed at ss
-----------------------------------------------------

Symptom
   With the vco and divide-by-2 of the fix tried above, the band bench at
   ss missed two rows: band_drift read 1.549 % per 25 C at -40 C (at most
   1.5) and band_tracking_min read -1.280 % at 125 C (at least -0.7).
   band_overlap held at 0.507 % (at least 0.5). The other band rows were
   met (tag band_ss).

Cause
   Not run down. At ss 125 C the divide-by-2 now runs under half the ring,
   where the committed design kept it 2 to 8 % above, so its degenerated
   arrays lose more current than the ring's do when hot. The 90 mV taken
   from the drain headroom of every array is the likely source, as in
   failure log 4.18, and it also moves the ring's drift at ss.

Open
   The circuit is reverted on this branch. ss on the ilfd bench, the band
   bench at tt and ff, the ilfd bench at wire_scale 2 and the feed's noise
   and power were not run with the degenerated vco and divide-by-2. A
   smaller drop on the arrays than on the diode, or degeneration of the
   fixed diode and chain alone with the arrays left plain, was not tried.
   The ilfd arrays' source nodes carried no wire load in these runs. The
   copies run are runs/devfeed/work/vco_d90t.sp and ilfd_d90t.sp, made with
   runs/devfeed/degenerate.py.


3. Divide-by-2
==============

3.1 Common-mode latch in a CMOS two-stage ring
----------------------------------------------

Symptom
   Starved inverter pairs with cross-coupled inverters settled with stage 1
   high and stage 2 low, or ran with 106 deg spacing (divide-by-2 free-run
   decks, band 15, tt).

Cause
   Each pseudo-differential stage inverts its common mode, so two stages
   give positive common-mode feedback.

Fix
   NMOS pairs with current-source tails and resistive loads, whose common
   mode is set by the load drop (the delay cell of Farazian, section 3.5).

3.2 First current-mode cell did not oscillate
---------------------------------------------

Symptom
   All four outputs sat at 0.57 V.

Cause
   Latch gm times load resistance was about 1.3, short of what the drain and
   buffer loading needed.

Fix
   Larger load resistance and less tail current per fin.

3.3 Slow start with AC-coupled tail injection
---------------------------------------------

Symptom
   At ss the outputs stayed equal for 2.5 ns after en and then started from
   numerical noise.

Cause
   The tail gates charged through the coupling RC (0.8 to 1.4 ns), so the
   held state was lost before the tails conducted.

Fix
   Tails biased straight from the mirror, injection through separate
   rail-driven gates switched by en. The divider starts within 0.2 ns.

3.4 Lock range one-sided
------------------------

Symptom
   Locked from -15 % to +20 % with injection on the forward tails only, and
   more injection moved only the upper edge.

Cause
   The injected current raised the forward-to-latch current ratio, which
   moved the locked centre up.

Fix
   Each input also drives the latch tail of the other stage.

3.5 Tracking over corners with PMOS loads
-----------------------------------------

Symptom
   Band 15 ran 2.0x slower at ss and 2.07x faster at ff than at tt, against
   1.70x and 1.73x for the ring.

Cause
   Triode PMOS loads move with threshold and supply more than the ring's
   inverter drive.

Fix
   Each load is a PMOS switch and a resistor carrying about 60 % of the
   resistance (1.62x and 1.73x).

3.6 Bank not binary
-------------------

Symptom
   A 4.6 % step between bands 15 and 16 against 2.6 % in the ring.

Cause
   An open switch leaves its capacitor in series with the bottom-plate wire
   load, a residual of 40 % of the LSB.

Fix
   Each bank capacitor raised so that closed minus open is binary.

3.7 Control gain too high and bent
----------------------------------

Symptom
   +29 % across the window with a one-fin lvt device.

Cause
   The device ran in weak inversion at the low end.

Fix
   Two fins with 12 kohm source degeneration, +2.4 % and +2.7 % per 0.1 V
   against the ring's +2.5 % and +2.35 %.

3.8 Bench window past the end of the run
----------------------------------------

Symptom
   "out of interval" at the centre point of the divide-by-2 bench.

Cause
   Eight output periods at 2.5 GHz need 3.2 ns after settling.

Fix
   8 ns stop at tt and 11 ns at ss.

3.9 Buffer stand-in loaded the outputs too much
-----------------------------------------------

Symptom
   With analog/outbuf.sp and 20 fF in place of a 1.5 fF and inverter
   stand-in, band 15 ran 6.5 % faster.

Cause
   The stand-in held its gate near AC ground, while outbuf couples into a
   node that follows the input.

Fix
   Bank and fixed load re-centred with outbuf in the bench.

3.10 Input pairs squeezed the tails
-----------------------------------

Symptom
   The first cell on the ring current (16-fin input pairs, symmetric loads)
   did not oscillate. All four outputs settled at 0.38 V and the forward
   tail at 30 mV (divide-by-2 scratch deck, band 15, tt, 50 uA into iring).

Cause
   Each 16-fin pair device carried about 28 uA a fin, which took most of
   the supply as gate drive and left the tail mirror in triode.

Fix
   Wider pairs, 40 fins forward and 120 slvt fins in the latch.

3.11 Replica loop slowed the start
----------------------------------

Symptom
   After en the period grew from 217 to 405 ps over 3 ns before it settled
   (same deck).

Cause
   A 50 fF capacitor on the swing reference charged through about 50 kohm
   (2.5 ns), and vbp slewed down from vdd at 12.5 uA.

Fix
   The reference capacitor was removed and the amplifier tail doubled. The
   bench measures from 4 ns after en.

3.12 Swing tied to vdd, while the ring's is not
-----------------------------------------------

Symptom
   With the swing set to half of vdd, the divider ran 3.6 % faster at
   0.665 V, while the ring on the same 50 uA ran 6 % slower (scratch decks,
   band 15, range 3, tt).

Cause
   The ring hangs from its current source and runs from vring (0.45 V),
   which its slvt inverters set and vdd barely moves. A swing that follows
   vdd gives the divider the opposite supply slope.

Fix
   The swing reference is an slvt NMOS and PMOS diode pair on a
   range-scaled leg, and the swing is 0.65 of its drop.

3.13 Strong latch held the cells
--------------------------------

Symptom
   With latch tails twice the forward tails, the divider did not oscillate
   at tt or ss (scratch decks, band 15).

Cause
   The latch current held each cell against the forward pair.

Fix
   Latch tails 1.5 times the forward current reaching the pairs.

3.14 Frequency follows gm, not current over swing (closed by 3.21)
------------------------------------------------------------------

Symptom
   Against half the ring, with 50 uA into both, the divider moved 17.6 %
   faster at -40 C, 6.1 % slower at 125 C and 16.7 % faster at ff than at
   tt (scratch decks, band 15, range 3, schematic). A larger swing, towards
   the latched regime, was worse: there the frequency fell 4.6 % for each
   1 % of swing.

Cause
   At 0.7 V the cell swing is about 0.2 V, so the pairs never switch fully.
   The latch nearly cancels the load conductance, and each stage then acts
   as an integrator whose rate is the forward pair's gm over the node
   capacitance. gm/I rises at cold and at ff, whereas the ring's rate is
   current over capacitance and vring.

Fix
   Not fixed in this revision. The fixed load and bank were trimmed so that
   the tt error at range 3 lies between +1.9 and -6.7 % (benches/ilfd_lock.sp,
   tt, middle range), and the lock range has to cover the rest. Forward pairs degenerated by a replica-set resistance,
   so that their gm follows current over vring, are the next step.

3.15 Divider barely follows the range code (closed by 3.21)
-----------------------------------------------------------

Symptom
   With 50 uA into iring, band 15 and vctrl 0.35, the divider ran at 2.28,
   2.56 and 2.78 GHz at ranges 0, 3 and 7, while its current and the
   ring's frequency triple over that span (scratch range-sweep deck, tt,
   schematic). Through the bias block it stopped or ran 37 to 39 % slow at
   range 2 (benches/ilfd_lock.sp, tt, first run). A replica load of 5 fins
   instead of 4 moved band 15 at range 3 from 2.56 to 1.69 GHz.

Cause
   The swing reference (one-fin slvt diodes) rises with its current faster
   than vring does, so the swing grows with the range code. Near the
   latched regime of 3.14 a larger swing slows the cells steeply, which
   cancels most of the added current and makes the frequency sensitive to
   the replica's sizes.

Fix
   Not fixed. The reference needs the ring's current density, and the
   cells need to run clear of the latched regime, for instance with the
   pairs sliced with the range legs so that their current density stays
   fixed. The replica is back at 4 load fins.

3.16 Not locked to the ring at band 15
--------------------------------------

Symptom
   Injected by the ring at range 3, band 15 and vctrl 0.35, the outputs
   slipped 21.6 degrees against the injection over five periods
   (benches/ilfd_lock.sp, tt, schematic).

Cause
   The free-running divider sat about 8 % below half the ring there, more
   than the lock range that 4 fins a unit of injection gave.

Fix
   Injection doubled to 8 fins a unit through a 1:2 mirror, and the forward
   legs raised from 12 to 14 fins a unit so that the pairs keep their
   current. The divider then locked with 0.17 degrees of slip and Q at
   89.8 degrees (same bench and corner).

3.17 Far below half the ring at ss (closed by 3.21)
---------------------------------------------------

Symptom
   At ss (0.665 V, 125 C, res_scale and cap_scale 1.2) the bench picked
   range 4. There the divider ran 28 to 44 % below half the ring over bands
   0, 15 and 31 at both window ends, and it did not lock at band 15
   (benches/ilfd_lock.sp, ss, middle range only, schematic).

Cause
   Not separated. The cells' slowing with swing and range (3.14, 3.15)
   acts here, and the ring's fixed load is now inverted MOS capacitance,
   which falls at ss, while the divider's fixed load is passive and rises
   with cap_scale.

Fix
   Not fixed in this revision.

3.18 Passive fixed load against the ring's MOS load at ss
---------------------------------------------------------

Symptom
   Injected by the ring at range 4, band 15 and vctrl 0.35 at ss, the
   divider ran 26.9 % below half the ring and slipped 485 degrees over five
   output periods (scratch lock deck on the committed blocks, ss, schematic).
   At tt the same divider locks at range 2 (bands 14 and 18, vctrl 0.34),
   range 1 band 13 and range 5 band 16 (vctrl 0.35).

Cause
   The fixed load (72 fF a node) was passive, so it rose by cap_scale at ss
   while the ring's fixed load, inverted MOS capacitance, fell. With only
   that load changed to MOS gate capacitance, the free-running error at the
   same point fell to -5.0 % and the divider locked (same deck).

Fix
   Fixed load as slvt NMOS gate capacitors, l = 100 nm and 317 fins a node,
   gate on the node and channel on vss. The outputs stay above 0.38 V
   (ss), so the channel is inverted over the whole swing.

3.19 Small swing and no lock at ff, range 0
-------------------------------------------

Symptom
   At ff (0.735 V, -40 C, res_scale and cap_scale 0.8), range 0, band 16
   and vctrl 0.35, the outputs swung 70 mV and ran 43 % above half the
   ring when free, and did not lock when injected (scratch lock deck, ff,
   schematic, on the divider of 3.18). Ranges 1 and 2 at band 15 locked at
   the same corner.

Cause
   At range 0 the latch pairs carry their lowest current, and at ff and
   -40 C their gm no longer cancels the load conductance. The cells then
   act as a lossy small-signal ring, which runs fast at small swing. With
   80 instead of 120 latch fins the swing fell to 20 mV, and with 160 fins
   the divider locked at ff range 0 but no longer at tt range 5, band 16
   (9 % slow, same deck).

Fix
   Latch pairs of 140 slvt fins lock at ff range 0 and keep tt range 5 in
   the same deck. The netlist keeps 120 fins for now, because no sign-off
   run of the whole configuration was made on 140, and 3.20 shows that no
   single latch size covers both ends.

3.20 Not locked at ss, range 5 (closed by 3.21)
-----------------------------------------------

Symptom
   With the 140-fin latch of 3.19, injected by the ring at ss, range 5,
   band 15 and vctrl 0.35, the divider ran 6.3 % below half the ring and
   slipped 113 degrees over five output periods read from 9 ns (scratch
   lock deck of 14 ns, ss, schematic). Ranges 3 and 4 at band 15 locked at
   the same corner. With 130 latch fins range 5 locked at ss, but ff range
   0, band 16 ran 10.9 % fast and did not lock (same decks).

Cause
   The cells' frequency still follows the pairs' gm and the swing, which
   grows with the range code (3.14, 3.15). The latch size only trades the
   slow end at ff against the fast end at ss, and no single size covers
   both.

Fix
   Not fixed in this revision. Pairs sliced with the range legs, so that
   their current density does not move with the range code, are the next
   step.

3.21 Differential-pair cells cannot follow the ring (fixed by a new cell)
-------------------------------------------------------------------------

Symptom
   After 3.14 to 3.20 the differential-pair divider still ran 6 to 44 %
   off half the ring at ss and ff and at the low and high range codes, and
   no latch size locked both ss range 5 and ff range 0 (scratch lock decks,
   schematic).

Cause
   At 0.7 V the pairs never switch fully, so the cells' rate is set by gm
   and by a swing set apart from the ring's, while the ring's rate is its
   current over its capacitance and vring. No choice of sizes makes two
   different laws agree over corners, temperature and range.

Fix
   The cells are now the ring's own slvt inverters at 40 nm: each of the
   two cells is a pair of forward inverters (240 fins) and a cross-coupled
   latch pair (168 fins), fed from the top by the ring's mirror at half its
   current (7 + 2*range units of 50 fins, the same tuning share), so their
   supply settles at the ring's vring and the frequency follows I/(C*V) as
   the ring's does. The fixed load is MOS gate capacitance in the ring's
   form and the bank has the ring's band-0 to band-31 ratio. Injection
   steers a shared 160-fin sink between the two tails, each of which keeps
   a weak 20-fin path of its own. Sizes were chosen in scratch decks of the
   bias, ring, divider and five buffers (10 ns, schematic):

   - latch at 0.4 or 0.5 of the forward inverter: the cells fell into a
     common-mode state under injection at ss range 6 band 15, or did not
     start at low range; 0.6 to 0.7 keep them differential everywhere
     tried;
   - forward inverters of 240 fins put vtop within 5 mV of vring at tt
     range 3; 120 to 200 fins left the ratio to half the ring moving by 8
     to 16 % between ranges 0 and 7;
   - tail paths of 20, 35, 50 and 80 fins against the shared sink: the
     lock range narrows from about 30 % to about 13 % as the path grows,
     and it lies mostly below the free-running frequency, because the
     injection can only take pull-down away from a cell. 20 fins with the
     latch at 0.7 gave the widest range without the common-mode state.

   With the committed sizes, free-running against half the ring: +6.7 % at
   tt range 3 band 15, +2.7 % at ss range 6, +5.5 % at ff range 1, and
   +0.8 to +8.7 % over bands 0 and 31, vctrl 0.25 and 0.45 and -40 and
   125 C at the three corners (against -37 to +20 % before). Injected by
   the ring at the same codes it locked at every one of those points. Lock
   edges against the ring's band: tt range 3 band 15 locked from -19.8 to
   +11.4 % (not at -22.4 or +13.2 %); ss range 6 locked at -11.7 % and not
   at +15.1 %; ff range 1 locked at -6.7 and +7.8 %. The divider takes 2.1
   to 2.3 mW at these points.

3.22 Upper lock edge short of +12 % at tt
-----------------------------------------

Symptom
   The hand bench ended with "FAIL lock range short of +12 %": at range 3,
   band 15 and vctrl 0.35 the divider locked with the ring stepped from
   -18.4 % (band 4) to +11.4 % (band 20), and not at -19.8 or +13.9 %.
   Free-running it ran +5.5 to +8.4 % above half the ring over ranges 2 to
   4, bands 0, 15 and 31 and both window ends (benches/ilfd_lock.sp, tt,
   schematic, on the divider of 3.21).

Cause
   The tail injection takes pull-down away from one cell at a time, so the
   lock range lies mostly below the free-running frequency (3.21), and the
   free-running frequency sits above half the ring by less than the
   range's offset. The bench steps the ring by whole bands, so the upper
   edge lies somewhere between +11.4 and +13.9 %.

Fix
   None in this revision. Centring the range needs the free-running
   divider about 3 % faster, which would take the free-running tracking
   error past the band bench's 9 % row at ff. Against the specification's
   margin of 3 % on each side, the measured edges leave 11.4 and 18.4 %.

3.23 Divide-by-2 slow to lock after the ring feed changed
---------------------------------------------------------

Symptom
   The model bench stopped at its first lock run at tt: "the divide-by-2
   runs at 2.4263 GHz, +0.74 % off half the ring (2.4085 GHz) from 2.19 ns;
   it is not in lock" (signoff sim model, tt, first lock point). Read edge
   by edge, phase I started 12 % above half the ring and was still pulling
   in 3.4 ns after the ring started.

Cause
   The divide-by-2 still fed itself from its own copy of the first ring
   feed, while the ring's feed had been degenerated and its diode doubled
   (2.12). The two currents no longer kept their ratio, and the
   free-running divider sat near the upper edge of its lock range.

Fix
   The divide-by-2's output array hangs on the ring's pbias line (R31), so
   both arrays take one gate voltage. The same bench then ran through with
   a bandwidth of 2.880 to 2.999 MHz and a phase margin of 70.49 deg at tt.

3.24 Upper lock edge at +8.9 % on the ring's pbias line (open)
--------------------------------------------------------------

Symptom
   With its output array of 50-fin units on the ring's pbias line, the
   divide-by-2 ran +3.4 to +5.2 % above half the ring at tt (range 3,
   bands 0, 15 and 31, vctrl 0.25 and 0.45 V), +0.6 to +0.8 % at ss and
   +4.0 to +4.3 % at ff (band 15, both window ends). At tt it locked from
   -19.8 % (the end of the search) to +8.9 % and not at +11.4 %, and the
   bench ended with "FAIL lock range short of +12 %" (benches/ilfd_lock.sp
   with the middle range only, tt, ss and ff, schematic).

Cause
   The shared pbias line removed the offset that the divider's own feed
   copy had added, so the free-running divider moved 2 to 3 % closer to
   half the ring. Its lock range lies mostly below the free-running
   frequency (3.22), so the upper edge fell with it.

Fix tried
   Units of 53 fins, 6 % over half the ring's unit, raised the free-running
   divider by about 4 %: +7.7 to +9.3 % at tt, past the band bench's 9 %
   row at band 0, +3.8 to +4.2 % at ss and +8.6 to +8.8 % at ff. At tt it
   locked from -18.4 to at least +13.9 %, at ff from at least -14.6 to at
   least +14.7 %, and at ss from -21.0 % to below +11.8 %.

   Units of 52 fins gave +5.3 to +8.1 % at tt over ranges 2 to 4, bands 0,
   15 and 31 and both window ends, +2.7 to +5.7 % at ss and +4.7 to +9.6 %
   at ff (ranges 4 and 2, the same bands and ends but band 15 at the lower
   end at ff, 3.25). At tt the divider locked from -19.8 to +11.4 % and
   not at -21.1 or +13.9 %, and at ss from -22.6 to +8.6 % and not at
   -24.2 or +11.8 %.

   The 50-fin units are kept, because 52 fins put ff band 0 at +9.6 %,
   past the 9 % tracking row, and still left the upper edge short of +12 %
   at tt and ss. With them the divider runs +1.6 to +6.6 % above half the
   ring at ff (range 2, bands 0, 15 and 31, both window ends), locks at ss
   from -22.6 to +5.6 % and not at -24.2 or +8.7 %, and at ff from at
   least -14.6 to +9.3 % and not at +11.1 % (3.25). The bench ends with
   "FAIL lock range short of +12 %". The upper margin against the ring's
   own band is 8.9 % at tt, 5.6 % at ss and 9.3 % at ff, and the spread
   of the tracking error over corners and bands (about 6 %) is wider than
   the room between the 9 % tracking row and a centred lock range, which
   asks for a divider whose frequency follows the ring more closely over
   process (3.21).

3.25 Divide-by-2 bench stopped at ff (open)
-------------------------------------------

Symptom
   With 52-fin output units at ff and -40 C, the free-running run at range
   2, band 15 and vctrl 0.2625 V was aborted after 3263 time points, and the
   lock run with the ring at band 10 found no operating point ("Transient
   op failed, timestep too small", trouble with node vctrl, after gmin and
   source stepping failed on the divider's load capacitors). The bench
   ended with "FAIL divider not running with the ring at band 10"
   (benches/ilfd_lock.sp with the middle range only, ff, schematic).

Cause
   Not found. The same deck with 53-fin units ran every point at ff, and
   tt and ss ran through with 52-fin units.

   Neither raising the operating-point iteration limits (itl1 400, itl6
   200) nor leaving out the free-running point at 0.2625 V and the ring at
   band 10 helped: the lock run with the ring at band 8 was then aborted
   the same way, after the one at band 9 (-7.9 %) had locked.

   With the 50-fin units kept, the lock run with the ring at band 2 was
   aborted the same way after the one at band 3 (-14.6 %) had locked.

Fix
   None yet. The 52-fin units are not kept (3.24). The upper lock edge at
   ff comes from a run of the upper side alone.


3.26 Divide-by-2 on the ring's pbias line not in lock at ss (taken back)
------------------------------------------------------------------------

Symptom
   With the filtered ring feed (2.12, 2.13) and the divide-by-2 hung on the
   ring's pbias line (3.23 to 3.25) the model bench stopped at ss 125 C in
   its lock run at range 6, M = 12.8: the divide-by-2 ran at 3.2528 GHz,
   0.42 % off half the ring (3.2394 GHz), past the bench's 0.3 % from
   2.48 ns on (signoff sim model, ss, run folder
   build/signoff/check_model_ss_0p665v_125c, schematic). ff -40 C ran
   through. The divide-by-2's upper lock edge on that line was +5.6 % at ss,
   band 15 (3.24), and no run had checked range 6 there.

Cause
   The output units of 50 fins that centred tracking at tt (3.24) leave the
   divide-by-2 fast enough at ss range 6 that it either pulls in over more
   than the lock run's 2 ns or does not lock. Which of the two was not
   found before this revision closed.

Fix
   The ring feed and the divide-by-2 on pbias are taken back from this
   revision, and the blocks are those of 3.22 with the tap select of R40
   moved out. The taken-back design is in the history (commits 1f93776 to
   1ffaf80), to come back with a lock run over every range kept at ss and
   ff.

Second attempt
~~~~~~~~~~~~~~

The runs named here are scratch run folders under runs/pbias. All but the
model bench are hand bench decks on the schematic, with the ring of this
revision and the divide-by-2 on its pbias line.

Cause of the low lock range
   The first attempt injected at the tails. With the inputs held low both
   tail switches are closed and both tails rest on the shared 160-fin
   sink, which is the state in which the free-running divider is measured.
   Under injection each tail has the sink for half of every injection
   cycle and only its own 20-fin path for the other half, where the tail
   rises and the cell's falling output slows. The injection can therefore
   only take pull-down away from the free-running state. Its average lowers
   the divider's frequency under injection, and the lock range is centred
   on that lower frequency, about 9 % below the free-running divider at tt
   in 3.24. The cells are inverter latches without a resonator, so their Q
   is low and the range is wide, but the same low Q lets that average move
   the frequency almost one for one. A larger output array moves the
   free-running divider with the range (3.24), so the tracking row and a
   centred range could not both be met that way.

Tail changes tried
   At tt, range 3, band 15 and vctrl 0.35 V, with the ring at band 21
   (+13.95 %) and band 8 (-12.54 %):

   - weak paths of 40 fins and a 240-fin sink locked at neither point
     (run v1_tt);
   - a 320-fin sink locked at -12.54 % only (v2_tt);
   - gate inverters skewed to 6 NMOS fins, so that both tail switches
     overlap, locked at -12.54 % only (v3_tt).

   None moved the free-running divider by more than 0.1 % (+3.67 to
   +3.76 %, against +3.75 % unchanged in t0_tt).

Shunt injection
   A shunt NMOS across each cell's outputs (i to ib, q to qb) is closed at
   twice the output frequency through a second inversion of the ring's
   injection signals, the i shunt while inj_p is high and the q shunt while
   inj_n is high. It pulls a cell's two outputs together around the cell's
   crossing, which can advance the crossing as well as delay it. With the
   inputs held low both shunts are open, so the free-running divider does
   not change.

   - 24 fins beside the tail injection locked at +13.95 and -12.54 % at tt
     (sB24_tt), and with the two gates swapped at neither (sA24_tt). At ss
     range 6 it did not lock with the ring at +11.7 %, where the divider
     ran at 2.72 GHz, below its free-running 2.96 GHz (B24_ss_try2, stopped
     after five points).
   - 48 and 96 fins beside the tail injection made the divider run at the
     ring's own frequency at ss with the ring at +11.7 % (B48_ss, B96_ss).
   - Shunts alone, with both tails kept on the enable sink at their former
     sizes: 24 fins locked at +11.77 and -13.68 % at ss range 6 but slipped
     2.38 degrees at the lower point, close to the 3-degree criterion
     (S24_ss). 36 fins locked at both with at most 0.39 degrees (S36_ss).

Figures with 36-fin shunts alone
   The output array is on the ring's pbias line with 50-fin units, as in
   3.24. The ring steps by bands against the divider's band, and the
   offset is the ring's frequency against its own frequency at the
   divider's band. Lock is a slip under 3 degrees over five output periods
   from 4 ns. Every lock point in the table locked, with at most 0.39
   degrees of slip.

   The table gives the free-running tracking error and the lock points at
   band 15, vctrl 0.35 V, over the ranges named (hand bench decks in the
   form of benches/ilfd_lock.sp, schematic).

   ===== ========== ================ ================== ================== =======
   Point Ranges     Tracking         Locked, ring up    Locked, ring down  Run
   ===== ========== ================ ================== ================== =======
   tt    1, 3, 4    +2.78 to +3.85 % +13.88 to +14.14 % -12.50 to -12.63 % S36w_tt
   ss    3, 5, 6, 7 -0.57 to +0.72 % +11.75 to +11.84 % -13.66 to -13.74 % S36w_ss
   ff    0, 1, 2    +1.81 to +3.96 % +12.85 to +13.05 % -12.48 to -12.53 % S36x_ff
   ===== ========== ================ ================== ================== =======

   Over bands 0 and 31 of the middle range (3 at tt, 6 at ss, 1 at ff) at
   vctrl 0.25 and 0.45 V the tracking error was +3.12 to +5.15 % at tt,
   -0.23 to +3.70 % at ss and -0.34 to +6.32 % at ff. With the divider at
   band 0 it locked to the ring at +14.44 % (tt, ring at band 8), +15.50 %
   (ss, band 7) and +11.82 % (ff, band 9, S36w_ff_try1), and with the
   divider at band 31 at -12.65 % (tt, band 26), -13.65 % (ss, band 27) and
   -12.88 % (ff, band 23). The band codes do not reach the other side of
   bands 0 and 31. The divider drew 1.40 to 2.29 mA, the same as with tail
   injection at the same points, because the shunts carry no standing
   current.

   At ff the lock runs with the ring at band 22 found no operating point at
   ranges 1 and 2 ("Transient op failed, timestep too small" after gmin and
   source stepping, S36w_ff_try1), as in 3.25. Bands 21 and 23 ran, and the
   ff lock points above use band 23. Every run of these decks stops with
   "Timestep too small" at its own end time (6.5 or 7.5 ns), after every
   measured edge.

Model bench at ss
   With the 36-fin shunts alone and the output array on pbias, the model
   bench stopped at ss 125 C: "the divide-by-2 is not in lock with a ring
   at 4.7558 GHz (lock4a_0.txt ia swings 0.00452 V after 2.4404e-09 s; it
   does not oscillate)" (signoff sim model, ss, run folder
   runs/pbias/model_ss, 5.3 CPU minutes, schematic). Its lock runs start
   from an operating point with the divider enabled, so the two cells sit
   at their balanced point. A shunt closed across a cell removes that
   cell's differential signal, so the injection holds the balanced state
   instead of starting the divider. The hand bench decks start the divider
   from the hold of i on the enable edge and never met this state.

Fix
   Not fixed in this revision, and the blocks are those of 3.26 again. The
   shunt design is in the history (commits 5fbbcad to 74f8a8a). It needs a
   start that the shunts cannot hold, for instance shunts that close only
   once the divider swings, then a lock run from the enabled operating
   point at every corner. benches/ilfd_lock.sp now judges the lock edges at
   every range that it picks, not at the middle one only. Run at tt with
   one range and band 15 only, on the blocks of this revision, it gave
   edges of -18.43 and +11.39 % as in 3.22 and ended with "FAIL lock range
   short of +12 %" (runs/pbias/bench_check, 12.3 CPU minutes).

Third attempt
~~~~~~~~~~~~~

The runs named here are scratch run folders under /work/runs/pbias3.

Start
   The shunt design of the second attempt was brought back with a start
   that the shunts cannot hold. Until the divider swings, the ring's inj_p
   pulls phase i alone to ground through an 8-fin kick device, and the
   shunt gates are held low. A swing detector (slvt devices, each gated by
   one output of a cell with its source on the other) pulls a node low
   whenever the outputs stand apart by a threshold, which charges a node
   against a leak, and the resulting run signal hands the injection from
   the kick to the shunts through transmission gates. At the balanced point
   every detector device is off, so the operating point is defined without
   a flop. Each tail now has its own 480-fin enable switch to ground,
   since no injection passes the tails. The sizes below are those of the
   first form, 4-fin devices on cell 1 into 10 fF with a 1-fin leak; the
   form kept is given at the end of this attempt.

   A first detector of 1-fin lvt devices never handed over: at ss, 125 C
   the divider swung from 0.03 to 0.37 V under vtop at 0.40 V, and the
   detector node fell only to 0.48 V (o1_ss, hand bench from the enabled
   operating point, schematic). With 4-fin slvt devices run rose 0.58 ns
   after the ring was released and the divider locked with a slip of
   0.17 degrees (o2v1_ss).

Hand bench
   The table gives the free-running tracking error (bands 0, 15 and 31 and
   both window ends at the middle range, band 15 at the others) and the
   lock points of the ring stepped against the divider's band 15, with
   this start and 50-fin output units (hand bench decks in the form of
   benches/ilfd_lock.sp, schematic, with 4-fin detector devices on cell 1).
   Lock is a slip under 3 degrees over five output periods from 4 ns.

   ========= ======= ================ ======================= =============================== ========
   Point     Ranges  Tracking         Locked, ring up         Locked, ring down               Run
   ========= ======= ================ ======================= =============================== ========
   tt        1, 3, 4 +2.60 to +5.82 % +13.89 to +14.14 %      -12.50 to -12.63 %              b1_tt
   ss        3, 6, 7 +2.33 to +5.03 % +11.73 to +11.84 %      -13.67 to -13.74 %              b1_ss
   ss, -40 C 3, 7    +4.45 to +8.38 % not run                 not run                         t1m40_ss
   ff        0, 1, 2 -0.88 to +5.92 % +11.1 % at range 2 only -11.4 to -11.5 % at ranges 1, 2 b1_ff
   ========= ======= ================ ======================= =============================== ========

   At ff, range 1 the divider did not lock with the ring at band 22, about
   +11.1 % (slip 3.86 degrees), where the second attempt had locked at
   +12.9 %. The runs at ff, range 0 (lock) and range 1 (free-running), and
   at ss, -40 C, range 6, found no operating point, as in 3.25. The
   divider drew 1.45 to 2.36 mA free-running at tt and ss (b1_tt, b1_ss),
   against 1.40 to 2.29 mA in the second attempt, since neither the kick
   nor the shunts carry a standing current.

Model bench at ff
   The model bench stopped at ff, -40 C: "M 9.55: the window run at vp
   0.3675 V drifts -4.08e-03 over its read, more than 0.001; it has not
   settled" (signoff sim model, ff, run folder /work/runs/pbias3/model_ff,
   schematic). The run is the lock run at range 0, band 21. Its read of
   0.7 ns holds three ring edges, and the ring's periods alternate by about
   0.5 ps in 209 ps (208.8 and 209.7 ps in the read) while the divider is
   locked, which is a modulation at the divider's frequency. The divider
   reaches the ring's current only through the shared pbias line, where the
   output array's gate to drain capacitance couples the ripple of vtop.
   The lock reads of the same bench were within 0.14 % of half the ring at
   ff, 0.07 % at tt and 0.04 % at ss, and tt and ss ran through
   (/work/runs/pbias3/model_tt and model_ss).

   The same point in a hand bench deck from the enabled operating point
   (det0_ff, schematic) showed the cause. The locked swing of cell 1 at ff,
   range 0, band 21 reached only 0.3 V, the detector pulled sw low on few
   half cycles, and the 10 fF node with its 1-fin leak fell from 0.67 to
   0.01 V between them, so run fell in every cycle and the kick on phase i
   alone took part in the lock. That asymmetric pull is the modulation at
   the divider's frequency. An RC filter of 10 kohm and 100 fF between
   pbias and the divider's array gates cut the alternation from about
   0.5 to 0.1 ps but left run toggling (alt1b_ff), so it was not kept.

   Changes tried at that point, each from the enabled operating point:

   - a leak of 100 kohm on 20 fF (2 ns) and en clearing go: run still fell
     in most cycles, go between 0.28 and 0.61 V, and the divider slipped
     19.3 degrees over five periods, not in lock (det2_ff); at ss, range 6,
     band 15 run rose at 0.74 ns and stayed high, slip 0.16 degrees
     (det2_ss);
   - 8-fin detector devices on both cells with that leak: at ss, range 6,
     run rose at 0.42 ns, slip 0.12 degrees (det3_ss); at ff the hand deck
     found no operating point ("Transient op failed, timestep too small",
     det3_ff), as in 3.25.

   With the second of these the model bench at ff stopped in the same lock
   run: "the divide-by-2 runs at 2.3946 GHz, +0.32% off half the ring
   (2.3871 GHz) from 2.17 ns; it is not in lock" (signoff sim model, ff,
   /work/runs/pbias3/model_ff_2, schematic). Phase i's periods still moved
   between 414.7 and 422.4 ps against 419 ps for two ring periods, so run
   still fell under the narrowed swing. go was then given a hold of its
   own: once run is high a 1-fin PMOS keeps go high until en falls, so the
   hand-over is made once an enable.

   The model bench at ff then ran through, with every lock read within
   -0.21 % of half the ring (/work/runs/pbias3/model_ff_3, schematic), but
   at ss it stopped again with "the divide-by-2 is not in lock with a ring
   at 4.7558 GHz (lock4a_0.txt ia swings 0.00154 V after 2.44042e-09 s; it
   does not oscillate)" (/work/runs/pbias3/model_ss_2, schematic). With
   the hold, go has two stable states at en high, and the operating point
   at ss took the one with run high, so the shunts held the balanced cells
   as in the second attempt. Phase i stood at 0.26 V through the whole
   run. The hold was taken out again.

   In its place the leak became 1 Mohm on 20 fF, about 20 ns, which holds
   run between the detector's pulses while go still rests on the leak in
   the operating point, and en low clears go. The table gives the model
   bench on that divider (signoff sim model, schematic). The lock read is
   phase i against half the ring from 2 ns after the ring's first edge,
   against the bench's 0.3 %.

   ====== ======================== ================== ========= ======= ============================
   Corner Lock reads               Bandwidth          Margin    CPU     Run folder
   ====== ======================== ================== ========= ======= ============================
   tt     -0.250, +0.048, -0.005 % 2.669 to 3.123 MHz 65.36 deg 6.4 min /work/runs/pbias3/model_tt_3
   ss     -0.085, +0.035, +0.001 % 2.606 to 3.011 MHz 64.49 deg 6.0 min /work/runs/pbias3/model_ss_3
   ff     +0.065, +0.204, +0.152 % 2.846 to 3.260 MHz 62.44 deg 6.6 min /work/runs/pbias3/model_ff_4
   ====== ======================== ================== ========= ======= ============================

   The spread run gave 0.5000 to 0.5002 % at 31.998 to 32.006 kHz. The
   read at tt, range 3 (-0.250 %) is the closest to the bench's limit, and
   the lock reads of the divider with tail injection on its own feed were
   within 0.22 % (3.30).

Band bench
   The table gives the band bench on the same divider (signoff sim band at
   -40 and 125 C, schematic), with the free-running divider against half
   the ring at bands 0, 15 and 31 of the ranges kept, both window ends,
   and the largest offset of its lock checks.

   =================== ================ ================= ======== =========================
   Corner, temperature Tracking         Largest lock read CPU      Run folder
   =================== ================ ================= ======== =========================
   ss, -40 C           +5.91 to +8.17 % +0.061 %          17.5 min /work/runs/pbias3/band_ss
   ss, 125 C           +2.80 to +5.45 % +0.095 %          12.7 min /work/runs/pbias3/band_ss
   ff, -40 C           not reached      not reached       stopped  /work/runs/pbias3/band_ff
   ff, 125 C           -1.43 to +0.98 % +0.32 %, failed   9.8 min  /work/runs/pbias3/band_ff
   =================== ================ ================= ======== =========================

   The band bench at ff stopped at both temperatures (signoff sim band,
   ff, run folder /work/runs/pbias3/band_ff, schematic). At 125 C the lock
   check at range 0, band 0, 0.2624 V read "the divide-by-2 runs at
   1.9182 GHz, +0.32% off half the ring (1.9121 GHz) from 2.22 ns; it is
   not in lock", so range 0 at ff is again the slowest to lock, as in the
   model bench runs above. At -40 C the first ring-only range search
   stopped on "Timestep too small" at 0.93 ns with trouble at node
   xbias.enb, and again on its repeat with a 1.64 ps step limit (trouble
   at vctrl). That deck holds the bias and ring with the divide-by-2's
   injection load, which is now two inverter levels instead of an inverter
   and the tail switches. Its cause was not found in this attempt.

Outcome
   Not fixed. The divider of this attempt met the model bench at tt, ss
   and ff and the band bench at ss, but it did not lock in time at ff,
   125 C, range 0, and the band bench at ff, -40 C did not run. The blocks
   stay those of 3.30, with the divide-by-2 on its own feed, and R31 stays
   open after three attempts (3.24, the second attempt above and this
   one). The last form of this attempt (commit 58ae031) had 8-fin slvt
   detector devices on both cells into 20 fF with a 1 Mohm leak, an 8-fin
   kick on phase i, 36-fin shunts, 480-fin tail switches and 50-fin output
   units on pbias. What
   the start needs next is a hand-over that holds at ff, range 0, where the
   closed shunts narrow the swing that the detector sees, without a second
   stable state at en high. benches/ilfd_start.sp is kept: it starts the
   divide-by-2 from the enabled operating point under injection at the
   ranges that ilfd_lock.sp picks, which is how the model bench starts its
   lock runs.

   Run on the divider of 3.30 with the ring at its own band and four bands
   to either side, it locked at every point at tt (ring from -7.6 to
   +9.0 %, slips of 2.0 degrees or less, start_main_tt) and at ff (-5.4 to
   +6.1 %, at most 1.4 degrees, start_main_ff). At ss it ended with "FAIL 3
   checks failed": with the ring four bands up (+11.8 %) it did not lock at
   ranges 3, 4 and 5 (slips of 145 to 189 degrees), which is the upper lock
   edge short of +12 % of 3.24, and at the ring's own band range 5 slipped
   2.3 degrees, close to the 3-degree criterion (start_main_ss). These are
   hand bench decks on the schematic, 3.0 to 3.2 CPU minutes each.

3.27 Divide-by-2 fast of half the ring at -40 C
-----------------------------------------------

Symptom
   The band bench at ss gave a tracking error of +8.48 to +12.03 % at
   -40 C and +3.09 to +7.38 % at 125 C (ranges 3, 5 and 7, bands 0, 15 and
   31, both window ends) against the 9 % row (band bench through signoff
   sim, ss, run folder /work/runs/band/ss_0, schematic). The divide-by-2 ran fast
   of half the ring at every point. From 125 to -40 C it gained 4.6 to 5.6 %
   on the ring at every band and window end, and the window's low end sat
   0.2 to 0.9 % above the high end.

Cause
   Scratch decks of the bench's free-running runs with internal probes
   (ss, -40 and 125 C, ranges 3, 5 and 7, bands 0, 15 and 31, low end,
   run folders /work/runs/band/scratch/base_ss_m40 and base_ss_125, schematic)
   showed the cells' tails at 57 to 89 mV at -40 C and 71 to 106 mV at
   125 C, while the ring's NMOS sit on ground. The tails reach ground
   through the 240-fin injection switches and the shared 160-fin sink,
   whose triode resistance rises with temperature, so the cells' pull-down
   slows more at 125 C than the ring's does. Three changes were made one at
   a time. Against a gain of +5.0, +4.7 and +5.5 % from 125 to -40 C at
   bands 15, 31 and 0 for the committed divider, they gave:

   - the MOS load's gates 50 mV above vdd (a bench source, as a probe
     only): +4.3, +2.6 and +5.2 %, so the MOS load's loss of inversion
     near the top of the swing takes part only at band 31 (exp1_ss_m40,
     exp1_ss_125);
   - both tails tied to ground (probe only): +1.8, -0.3 and +2.8 %
     (runs e2_ss at -40 and 125 C);
   - switches of 480 fins, a sink of 320 and gate inverters of 32 fins,
     the weak paths kept at 20 fins: tails of 32 to 62 mV and +3.5, +2.1
     and +4.3 % (runs f_ss at -40 and 125 C).

   A latch of 120 fins in place of 168 stopped the divider at ss, 125 C
   (e3_ss_125), so the latch ratio was kept.

Fix tried
   The doubled switches and sink of the third case, and output units of
   47.5 fins in place of 50 to take back the 1 to 2 % that the lower tails
   added. With 47-fin units the scratch decks gave +2.4 to +6.8 % at ss,
   +1.4 to +5.0 % at tt and -1.4 to +3.3 % at ff over both temperature
   ends (g_*), and 48-fin units gave +6.5 to +8.4 % at ss, -40 C (h_*).
   The band bench at ss on 47.5-fin units then gave +5.66 to +7.59 % at
   -40 C and +2.94 to +6.05 % at 125 C, but its lock check failed at
   125 C (3.28, run folder /work/runs/band/ss_1, schematic).

3.28 Divide-by-2 held in its common-mode state at ss, 125 C
-----------------------------------------------------------

Symptom
   With the doubled switches of 3.27 the band bench stopped at ss, 125 C:
   "the divide-by-2 runs at 5.4339 GHz, +2.31% off half the ring
   (5.3110 GHz) from 2.51 ns; it is not in lock" at range 7, band 31,
   0.428 V (band bench through signoff sim, ss, run folder /work/runs/band/ss_1,
   deck lock0, schematic). Phase i sat between 0.13 and 0.23 V for 2 ns
   after release, and its first full edge came at 2.46 ns, where that of
   the divider before 3.27 came at 1.2 ns.

Cause
   The stronger injection held both cells in the common-mode state that
   3.21 met with a weak latch. The pull-down that each switch gives its
   cell had doubled, and the gate inverters had doubled with it.

Fix tried
   The switches and their gate inverters back at 240 and 16 fins, and only
   the shared sink grown, to 480 fins, which halves the free-running tail
   resistance as in 3.27 with a switched path a third stronger than before
   3.27. The band bench at ss then gave +5.07 to +7.50 % at -40 C and
   +2.12 to +5.08 % at 125 C, and every lock point locked at -40 C, but at
   125 C the lock run at range 7, band 28, 0.428 V read +0.46 % off half the
   ring from 2.43 ns, past the bench's 0.3 % (run folder /work/runs/band/ss_2,
   deck lock1, schematic). Phase i sat in the common-mode state for about
   1.5 ns after release there, and at band 31 for about 1.7 ns, and both
   were within 0.1 % of half the ring by 3.5 ns. A sink of 360 fins failed
   the same read in a scratch deck (+0.39 %, /work/runs/band/scratch/l_n360).

3.29 Switched path of the first divider, lower tail resistance
--------------------------------------------------------------

Symptom
   As 3.28. Every cut of the tail resistance tried there also made the
   path that a switch gives its cell stronger, and the start at ss,
   125 C, bands 28 to 31 then took longer than the lock runs allow.

Cause
   The free-running tail resistance is half a switch in series with the
   sink, while the injected cell sees a whole switch in series with it.
   Only the second sets how strongly the injection pulls a cell down.

Fix tried
   Switches of 120 fins into a sink of 640 give a switched path within 5 %
   of the 240 into 160 of the divider before 3.27, and a free-running tail
   resistance a third lower. Run on the bench's own lock decks of 3.28
   (ss, 125 C, ranges 3 and 7), every lock point read +0.18 to +0.22 % or
   less off half the ring (/work/runs/band/locktest/p, schematic), and in
   scratch decks the free-running error came to +4.0 to +6.6 % at ss,
   -40 C, +0.2 to +3.4 % at ss, 125 C, +2.0 to +5.9 % at tt, -40 C, +0.2 to
   +1.4 % at tt, 125 C, -1.4 to +4.3 % at ff, -40 C and -1.7 to +0.1 % at
   ff, 125 C with 47.5-fin units (/work/runs/band/scratch/p_*). The output units
   were then raised to 48.5 fins, about 1 % faster, so that the error sits
   above zero at ff, 125 C.

   The band bench at ss then gave +5.10 to +8.11 % at -40 C and +1.39 to
   +4.67 % at 125 C, with every lock point in lock, the largest read
   +0.19 % off half the ring (band bench through signoff sim, ss, run
   folder /work/runs/band/ss_3, schematic). The model bench at ss then
   stopped in a lock run (3.30).

3.30 Model bench lock run late at ss after the sink grew
--------------------------------------------------------

Symptom
   With the divider of 3.29 the model bench stopped at ss: "the
   divide-by-2 runs at 3.2101 GHz, +0.31% off half the ring (3.2001 GHz)
   from 2.49 ns; it is not in lock" (signoff sim model, ss, run folder
   /work/runs/band/model_ss, deck lock4a, schematic). Phase i sat between
   0.18 and 0.26 V from 0.4 to 1.6 ns and was 0.07 % off half the ring at
   3.8 ns, so the divider locked, but later than the read allows.

Cause
   The same slow start from the common-mode state as in 3.28, which the
   larger sink made longer. The same lock deck run with the switches and
   sink changed alone (scratch copies of the bench's deck and netlist,
   /work/runs/band/modellock, schematic) read +0.241 % with 240 into 160
   fins and 50-fin units (the divider before 3.27), +0.291 % with 120 into
   480, +0.30 % (failed) with 120 into 560, +0.31 % (failed) with 120 into
   640, and +0.34 and +0.47 % (both points failed) with 160 into 320. No
   size tried reached the margin of the divider before 3.27 with a lower
   tail resistance.

Fix
   A sink of 480 fins with the 120-fin switches, which passed that read and
   keeps a quarter of the cut in tail resistance. The free-running error in
   scratch decks came to +5.5 to +8.1 % at ss, -40 C and -0.3 to +1.5 % at
   ff, 125 C (/work/runs/band/scratch/q2_*).

   The model bench at ss then ran through its lock runs, with a bandwidth
   of 2.609 to 3.015 MHz, a phase margin of 64.48 deg and a spread of
   0.5002 % at 32.002 kHz (signoff sim model, ss, run folder
   /work/runs/band/model_ss_2, model). The band bench gave the tracking
   errors below, every lock point in lock within 0.22 % of half the ring
   (band bench through signoff sim, schematic, run folders
   /work/runs/band/ss_4, tt_4 and ff_4).

   ====== ================= ================= ============================
   Corner -40 C              125 C             Largest error
   ====== ================= ================= ============================
   ss     +5.06 to +8.07 %  +1.19 to +4.59 %  range 3 band 0 at 0.237 V
   tt     +3.59 to +7.51 %  +1.18 to +2.61 %  range 1 band 0 at 0.250 V
   ff     +0.14 to +5.93 %  -0.65 to +1.13 %  range 0 band 0 at 0.262 V
   ====== ================= ================= ============================

   The error is largest at band 0 at the window's low end at every corner
   and now moves by 3.5 to 5 % from 125 to -40 C, against 4.6 to 5.6 %
   before 3.27. The lock edges were not measured on this divider.

3.31 Upper lock edge short of +12 % on the divider of 3.30 (open)
-----------------------------------------------------------------

Symptom
   benches/ilfd_lock.sp at tt on the divide-by-2 of 3.30 ended with "FAIL
   lock range short of +12 %". At band 15, vctrl 0.35 V the lock edges were
   -19.84 and +8.95 % at range 2, -19.80 and +8.90 % at range 3 and -19.75
   and +11.34 % at range 4, and the free-running divider ran +2.74 to
   +5.18 % off half the ring (hand bench, schematic, scratch folders
   /work/runs/refactor/before and after, the same deck before and after
   its circuit moved into benches/ilfd_circuit.inc).

Cause
   As in 3.24, injection at the tails only takes pull-down away, so the
   lock range lies mostly below the free-running frequency. The divider of
   3.30 met tracking, and its lock range was not measured before this run.

Fix
   None in this revision. The lock-range rows over seeds come with the
   divide-by-2 bench (pending ilfd_margin_low and ilfd_margin_high), and
   the divider on the ring's pbias line that would move the range is
   pending after three attempts (3.26).

3.32 Hand bench found no operating point at -40 C
-------------------------------------------------

Symptom
   Free-running decks of the bias, ring, divide-by-2 and buffers stopped
   before their first time point at ff, -40 C, ranges 4, 6 and 7, and at
   ss, -40 C, range 4, all at band 15 and mid-window ("Transient op failed,
   timestep too small", trouble with node vctrl, after singular-matrix
   warnings at the thermal nodes of the ring's and the divider's MOS
   load capacitors). Tag base.

Cause
   With en low at the operating point the ring's and the divider's
   supplies are clamped, so their nodes are held only by devices that are
   off. At -40 C their leakage is too small to define those nodes, and the
   matrix is singular. The hand benches lacked the 1 Gohm node shunt that
   the project's generated decks carry.

Fix
   rshunt=1e9 in benches/ilfd_lock.sp, benches/ilfd_start.sp and the
   scratch decks. The ff, -40 C, range 6 deck then ran, and with reltol
   1e-4 added as well its tracking error moved by under 0.001 % (+2.0468
   against +2.0474 %), so the shunt does not load the circuit.

3.33 Divide-by-2 on the gate lines slow against the ring at 125 C (fourth attempt)
----------------------------------------------------------------------------------

Symptom
   With the divider of commit d1995ea (latch of 168 fins, 20-fin weak tail
   paths, units of 48.5 and 12.5 fins on pfix and ptune) the free-running
   divider against half the ring at band 15, mid-window, ran +0.8 to
   +2.6 % at -40 C and -4.3 to -0.7 % at 125 C over ranges 0 to 7 at tt, ss
   and ff (tag base). At ff, 125 C, range 0 it read -4.32 %, past the
   -0.7 % that the upper lock margin needs.

Cause
   Probes at tt, ranges 1 and 4, band 15 (tag p1) split the loss of about
   3.8 % from -40 to 125 C. With both tails tied to ground it fell to about
   1.6 %, so the tail switches and sink carry about 2.3 % of it (as in
   3.27). A latch of 144 fins in place of 168 cut it to about 2.7 % and one
   of 132 to about 1.9 % (tag p2), so the latch's contention carries most
   of the rest. Switches and sink in slvt changed nothing (tag p1). The
   corners part on the passive share of the load: trading 110 MOS fins a
   node for 25 fF of passive capacitance moved the divider about +3.3 % at
   ff and -3.7 % at ss against the ring, and left tt where it was (tags p2
   and g1).

Fix tried
   A latch of 132 fins with 10 fF passive for 44 MOS fins and units of
   46.3 fins gave +0.58 to +5.16 % over every point of the table below
   (tag g3), but started from the enabled operating point under injection
   the cells sat in their common-mode state at ss, 125 C, range 6, band 31
   and slipped 369 degrees at range 4, band 15 (tag st1). A latch of 144
   did the same at range 6 (tag st2). Weak tail paths of 40 fins kept the
   cells swinging there (tags st3 va to vk), and 30 fins did not (vl, vm),
   so the divider of commit 01e0b59 had a latch of 144, weak paths of 40
   and units of 49 fins. It ran +2.02 to +8.37 % above half the ring (tag
   g5), but benches/ilfd_start.sp at ss, 125 C and ff, -40 C failed 7 of
   its 12 points: at ss, range 2, band 0 it slipped 36 and 38 degrees and
   at ff, range 2, band 15 73 and 203 degrees between 2.2 and 4.3 ns (tags
   start_ss_125 and start_ff_m40). Read again from 6 ns the same ff point
   had locked (0.02 degrees, tag dg_cur), so the cells took too long to
   leave their balanced point.

   A 1-fin start device from i to ground, always on while en is high, set
   the cells off their balanced point so that they left it at once. In lvt
   with units of 48 fins it put every one of the four hardest start points
   of the two failing benches in lock by 6 ns and three of them by 2.2 ns,
   but it cost the free-running divider 3 to 5 % and widened the spread of
   the tracking error to 7.1 % (-2.96 to +4.17 %, tag g6). In rvt it cost
   3 to 4 % and spread the error over 7.3 % at units of 49 fins (-1.76 and
   +5.51 % at the two extreme points, tag kd) and 8.3 % at 51 fins (+0.45
   and +8.72 %, tag kf), and at 51 fins ff, -40 C, range 1, band 0 slipped
   17 degrees. The start device is therefore not kept.

Fix
   The divider of commit 01e0b59 is kept: a latch of 144 fins, weak tail
   paths of 40 fins, output units of 49 fins on pfix and 12.25 on ptune,
   and 766 MOS fins with 10 fF of passive capacitance on each node. The
   table gives its free-running tracking error against half the ring at
   bands 0, 15 and 31 in the ranges picked for 2.38, 2.79 and 3.2 GHz,
   at both window ends (tag g5).

   ======= ======= ============== ============== ==============
   Corner  Temp.   Band 0         Band 15        Band 31
   ======= ======= ============== ============== ==============
   tt      -40 C   +8.36, +8.27 % +5.91, +6.16 % +6.01, +6.52 %
   tt      125 C   +3.44, +3.54 % +2.94, +3.20 % +4.40, +4.86 %
   ss      -40 C   +7.60, +7.33 % +5.38, +5.26 % +5.90, +6.27 %
   ss      125 C   +2.96, +2.93 % +2.10, +2.02 % +4.66, +4.84 %
   ff      -40 C   +8.29, +8.37 % +5.45, +5.83 % +4.45, +5.14 %
   ff      125 C   +3.33, +3.58 % +2.74, +3.15 % +3.73, +4.36 %
   ======= ======= ============== ============== ==============

   Every point lies between +2.02 and +8.37 %, inside the -0.7 to 9 % of
   the band bench's rows, but above the +6 % aimed at in band 0 at -40 C at
   every corner. The weaker latch and the stronger weak path narrowed the
   lock range to -11.0 and +4.25 % of the divider's own frequency at tt,
   range 2, band 15, mid-window (tag ev), from about -22 and +5.3 %.

   benches/ilfd_lock.sp then met its rows at the three corners, with the
   edges taken at the worst tracking case of each (runs lock_tt, lock_ss
   and lock_ff, 489 to 608 CPU s each). The table gives the result.

   ====== ================ ================ ===============
   Corner Tracking         Lock edges       Margins
   ====== ================ ================ ===============
   tt     +5.00 to +6.34 % -11.81, +4.48 %  6.22, 9.71 %
   ss     +2.02 to +4.98 % -14.06, +4.27 %  9.78, 6.37 %
   ff     +5.42 to +8.34 % -11.81, +4.92 %  4.46, 10.61 %
   ====== ================ ================ ===============

   The band bench at ff ran at -40 C and at 125 C without the stop of 3.25
   and 3.26, and every lock check locked, range 0, band 0 at 125 C
   included (+0.052 % off half the ring). Its tracking error was +5.21 to
   +8.34 % at -40 C and +2.74 to +4.33 % at 125 C (signoff sim band, ff,
   run folder build/signoff/ilfd_band_ff, schematic).

3.34 Divide-by-2 slow to leave its balanced point under injection
-----------------------------------------------------------------

Symptom
   With the divider of 3.33, benches/ilfd_start.sp failed at each of the
   five corner and temperature points run. The slips from 2.2 ns were 36
   and 38 degrees at ss, 125 C, range 2, band 0 and 4.1 at range 7, band
   31, high end; 155 and 48 degrees at ff, -40 C, range 1, band 0 and 73
   and 203 at range 2, band 15; 11 and 47 at tt, -40 C, range 2, band 0;
   45 and 50 at tt, 125 C, range 1, band 0 and 12 and 17 at range 2, band
   15; and 46 at ss, -40 C, range 3, band 0, where that run was stopped
   (bench runs of commit 01e0b59, start_ss_125, start_ff_m40,
   start_tt_m40, start_tt_125 and start_ss_m40).

Cause
   Started from the enabled operating point, the two cells sit at their
   balanced point, and the tail injection drives both outputs of a cell
   alike, so only the small asymmetry of the buffer load on i sets them
   swinging. The weaker latch and weak path of 3.33 leave less gain to grow
   from it, and the lowest bands grow slowest. A 9 ns run of the same deck
   at ff, -40 C, range 2, band 15 was locked from 6 ns (tag dg). The bench
   read also counted the ring's own settling as slip, because the ring's
   period still lengthens after 2 ns and the ten injection periods were
   counted from 2.2 ns while the five output periods started at the
   divider's first edge after it.

Fix tried
   A capacitor of 5 fF from inj_p to phase i, which kicks the cells off
   their balanced point at every injection edge and carries nothing while
   the inputs are held low (2 and 10 fF were run as well, tag ck). With it
   the start bench, counting the injection periods from the edge nearest
   the divider's first edge of its read, locked at tt, 125 C at bands 15
   and 31 (0.24 degrees or less) but slipped 20 and 14 degrees at range 1,
   band 0. Read edge by edge, the divider swung from 1 ns and only its
   phase against the injection still moved, from 0.63 to 0.46 of an
   injection period between 2 and 4 ns, with a time constant near 1 ns. At
   ss, 125 C, range 7, band 31 the cells followed the injection at the
   ring's frequency in their common-mode state at both window ends, and
   range 2, band 0 and range 4, band 15 slipped 9.8 and 3.8 degrees at one
   end each (bench runs start_tt_125 and start_ss_125 of commit c3422db,
   kept in runs/ilfd/work/bench_ck5). The capacitor was taken out again.

Open
   The divider of 3.33 locks at every start point read from 6 ns, but not
   within the 2.2 ns of the model bench's lock read in the lowest bands.
   Its narrower lock range (-11.8 and +4.5 % at tt) makes its phase settle
   more slowly than that of the divider of 3.30, and its weaker latch lets
   the cells rest longer at their balanced point. A start that the
   injection cannot hold in the common-mode state, and a read of the lock
   runs that allows the phase to settle, are both still to be found.

3.35 Model bench stopped in its range search at ss
--------------------------------------------------

Symptom
   `signoff sim signoff/gieclk.toml model --corner ss_0p665v_125c` on the
   divider of 3.33 (commit 01e0b59 merged with the rewired decks of
   641df94) stopped before any lock run: "M 9.55: range 3 could take the
   pick from range 2 within the uncertainty of their outputs (1.29e-03,
   1.92e-03)". The range reads drifted by -4.6e-4 to -2.5e-3 (run folder
   build/signoff/ilfd_model_ss, schematic).

Cause
   The ring's own settling after release, not the divide-by-2. The bench's
   search deck search2a was run again as it stands and with the divider's
   en tied low (tag msearch). The ring's periods from its release were the
   same within 0.22 ps in both, and lengthened from 207.9 to 216.6 ps over
   the seven edges of one read, so they are still settling when the search
   reads them.

Fix
   None in the divide-by-2. The search's read of the ring on the quiet
   feed belongs to the ring and model bench. The band bench at ff, -40 and
   125 C ran through on the same divider (section 3.33 and the record).

3.36 Divide-by-2 of 3.33 not locked in the benches' lock reads
--------------------------------------------------------------

Symptom
   With the feed of 2.16 to 2.22, the bias of 4.11 to 4.18 and the divider
   of 3.33 (latch of 144 fins, 40-fin weak tail paths), the band bench's
   lock checks failed at ss at both temperature ends (range 3 and 4, band
   0: -0.38 and +1.18 % off half the ring from 2.57 ns) and at tt, 125 C
   (range 4, band 31, top of the window: phase i swung 0.13 to 0.19 V, the
   common-mode state of 3.28). The model bench at tt stopped in its lock
   run at M = 9.55 in the same way (tags band_ss2, band_tt2 and model_tt1
   in runs/gatelines, schematic).

Cause
   The weaker latch and the stronger weak tail paths that centred the
   tracking of 3.33 also left the cells slow to leave their balanced point
   (3.34), and at tt, 125 C in the fastest band they did not leave it.

Fix
   The latch is back at 168 fins (0.7 of the forward inverter) and the weak
   tail paths at 20 fins, as in 3.30, while the output units of 3.33 and
   its passive share of the load stay. Every lock check of the band bench
   then locked at tt and ss (tags band_tt3, band_ss3). The tracking fell by
   about 3.5 %, to -2.95 % at ss, 125 C, so the units went up by 4 %, to 51
   fins on pfix and 12.75 on ptune. Tracking then read -1.04 to +8.72 % over
   every corner and both temperature ends (tags band_tt4, band_ss4,
   band_ff4): the smallest, at ss 125 C, misses the own row of at least
   -0.7 %, and the largest, at ff -40 C, sits 0.28 % under the 9 % row. The
   temperature span of the tracking, about 4 % from -40 to 125 C, and the
   spread over corners leave no shift that meets both rows. The divider
   then pulled in for about 3 ns at tt, M = 9.55 (phase i periods of 386,
   402, 410 and 413 ps against 415), which 9.11 covers.

3.37 Divide-by-2 tracking window wider than the rows allow
----------------------------------------------------------

Symptom
   On commit 7cee03b the band bench read the free-running divide-by-2
   against half the ring from -1.04 % (ss, 125 C) to +8.72 % (ff, -40 C),
   schematic. The smallest misses band_tracking_min (at least -0.7 %). The
   span, 9.76 %, is wider than the 9.7 % between the two rows.

Cause
   Each corner alone spans less than 9 % (ss -1.04 to +7.58 %, tt +0.71 to
   +8.68 %, ff +0.06 to +8.72 %), so the width comes from ss sitting about
   1 % below ff at both temperature ends. The corners part on the passive
   share of the fixed load (3.33 in the failure log), and 10 fF a node
   left them apart. The loss of about 5.5 % from -40 to 125 C is the same
   at ss and ff and was not changed here.

Fix
   The passive part of the fixed load is 6 fF a node and the MOS part 784
   fins (from 10 fF and 766 fins). The table gives the band bench's
   tracking after the change (runs/track, schematic).

   ======= ============= ============= ==========
   Corner  Smallest      Largest       Tag
   ======= ============= ============= ==========
   ss      -0.40 %       +7.99 %       band_ss
   ff      -0.47 %       +8.18 %       band_ff
   tt      +0.79 %       +8.66 %       band_tt
   ======= ============= ============= ==========

   Every lock check of the band bench locked (bench exit 0 at each
   corner). The divide-by-2 bench at ss, 125 C kept its margins at 21.51 %
   below and 5.40 % above (21.78 and 5.26 % at twice the wire load, tag
   ilfd_ss), against 4.64 % above before.

Open
   The temperature slope of the divider against the ring, about 5.5 % from
   -40 to 125 C, is unchanged, so the window keeps little room at both
   rows (about 0.2 % below and 0.3 % above). The latch strength and the
   weak tail paths, which carry most of that slope (3.33), were not varied
   here because of their start-up hazards (3.34, 3.36).


4. Pump and bias
================

4.1 Up and down currents differed at ss
---------------------------------------

Symptom
   2.3 % between up alone and down alone at vp 0.25 V, ss
   (benches/chargepump_match.sp).

Cause
   The dummy-node buffer tail could not carry the whole pump current, so the
   dummy node ran to a rail and the off steering switch leaked at 125 C.

Fix
   Buffer tail raised to 48 units, enough for code 31 at every corner.

4.2 Leakage from the idle precharge follower
--------------------------------------------

Symptom
   With both currents steered away, 0.36 uA still reached vp at ss 125 C.

Cause
   The idle follower output rose on its output device's leakage and the open
   slvt precharge gates leaked from it into vc1 and vp.

Fix
   A keeper ties the follower output to the dummy node while pre_en is low.

4.3 Comparator hysteresis
-------------------------

Symptom
   The comparators flipped 6.5 mV late on a slow ramp.

Cause
   The NAND latch loaded the StrongARM outputs unequally, depending on the
   held state.

Fix
   An inverter on each StrongARM output, then a NOR latch.

4.4 Comparator kick on the precharge level
------------------------------------------

Symptom
   pre_lvl rippled 2.5 mV at each comparator clock, so the filter never came
   within 1 mV of it (benches/precharge_step.sp, tt).

Cause
   Kickback of the cmp_ref comparator into the high-impedance ladder tap.

Fix
   That comparator is clocked only while pre_en is low. The bench also ran
   its transient twice and now derives its figures with .meas alone.

4.5 Window comparators kicked every tap
---------------------------------------

Symptom
   pre_lvl still jumped 3 mV at each clock edge.

Cause
   The window comparators kick vlo and vhi, and the ladder carries that to
   every tap.

Fix
   2 pF on vlo and on vhi in the bias block.

4.6 Precharged vctrl 1.4 mV off at ss
-------------------------------------

Symptom
   At release vctrl was 1.43 mV below the ideal level of tap 16, against
   1 mV allowed (benches/precharge_step.sp, ss, with the 34.4 uA ladder of
   1.12 and every node shunted by 1 Gohm).

Cause
   Two parts of similar size. The shunts still pull pre_lvl 0.89 mV low at
   125 C and res_scale 1.2, 0.55 mV of it in the ladder and 0.35 mV across
   the tap tree. The follower is also slower at ss, taking 91 ns to come
   within 1 mV of a 98 mV step, so vctrl was still 0.54 mV short of pre_lvl
   and vc1 0.72 mV short when pre_en fell 100 ns after the step.

Fix
   The ladder resistors are divided by 24 in place of 16 (51.6 uA, 36 uW at
   0.7 V), and the follower is scaled by 1.5 (60 uA tail, every device 1.5
   times the fins), which takes 1/Gm from about 220 to about 150 ohm. The
   dummy-node buffer tail goes to 100 uA at the same time, because at ff the
   code-31 pump current (70 uA) reached the 71 uA of its 80 uA tail. The
   bench then passes at every corner. vctrl is 0.49, 0.45 and 0.46 mV below
   the ideal tap at tt, ss and ff, and comes within 1 mV of pre_lvl in 45,
   65 and 32 ns (benches/precharge_step.sp, schematic).

4.7 Bias enable at full supply stopped the simulator
----------------------------------------------------

Symptom
   With vdd already at 0.665 V, raising the bias en stopped the transient
   about 50 ps after the edge with "Timestep too small ... trouble with node
   en_in" (start-up deck with a second run from the held state, ss 125 C).
   It stopped the same way without the start-up device, with the bias en
   driven straight from the source, with 1 kohm or 10 kohm and 20 ps, 1 ns or
   100 ns edges, and with gear integration. Without the bias block the
   driver alone ran through.

   Scratch decks of the bias alone at ss 125 C with the divide-by-2's ring
   current gone and the tap select moved out showed the same stop 70 ps
   after a 20 ps enable edge, after a 10 us supply ramp (step limit 2 ns and
   100 ps), after a 30 ns ramp (100 ps), and from an operating point at
   full supply with en held for 12 us (2 ns). The bias of the previous
   revision stopped at the same time point. At the stop the start-up device
   was pulling pcg down and the amplifier's tail node, which floats while
   the block is off, sat at 0.34 V. An off-state pull-down on that node did
   not help.

Cause
   Not found. The stop follows the simulator's step control rather than the
   circuit: the same 30 ns ramp ran through with a step limit of 20 ps or
   5 ps, and benches/bias_wake.sp, which differs from the stopping deck only
   in its current probes and wire loads, ran through at 100 ps as well.

Fix
   benches/bias_wake.sp raises en 20 ns after a 30 ns supply ramp with a
   step limit of 20 ps and exits 1 unless the core is up within the window.
   At ss 125 C itail is 10.09 uA and iring 36.0 uA 200 to 250 ns after the
   edge, at tt 9.98 and 43.8 uA, and at ff -40 C 10.12 and 64.9 uA, with
   itail past 5 uA within 0.1 ns of the edge at every corner (schematic,
   on the bias without its divide-by-2 output, which was taken back by
   3.26). On the bias of this revision, with both ring outputs loaded, the
   bench reads 10.09 and 35.9 uA at ss 125 C (make bench-bias_wake,
   schematic); tt and ff were not rerun on it.

4.8 Pump charge not straight in skew at ff (closed)
---------------------------------------------------

Symptom
   benches/pfd_offset.sp failed at ff: the charge a cycle was -0.625 fC at
   -10 ps and +0.520 fC at +10 ps, 0.053 fC off the straight line at zero
   skew against 0.04 allowed. The slope is 62.5 uA while the down pulse
   leads and 52.0 uA while the up pulse leads, against 52.5 uA for code 20.
   At tt and ss the same bench stayed within 0.012 fC of its line. The
   offset itself is -0.010 ps (schematic).

Cause
   The 5 ps step limit of the bench, not the circuit. At the pump's DC
   operating point up and down agree within 0.005 % over vp 0.25 to 0.45 V
   at ff (benches/chargepump_match.sp, /work/runs/pump/match_ff,
   schematic). A scratch deck that gives fdiv a new skew each cycle read
   the same bend at the 5 ps limit (0.060 fC, /work/runs/pump/ms_ff_base)
   and showed the switch gate edges moving with skew by up to 1.7 ps where
   the flops moved by 0.16 ps. The same deck at a 1 ps limit read -0.483,
   +0.037 and +0.562 fC at -10, 0 and +10 ps, and at 0.5 ps -0.483, +0.038
   and +0.562 fC, a bend of -0.002 fC and a slope of 52.3 uA on both sides
   (/work/runs/pump/s_ff_e1 and c_ff_s05p, schematic). The edges at mid
   swing moved by 0.9 to 3.7 ps between the 5 ps and 1 ps limits. A 2 ps limit
   stopped on "timestep too small" at 7.3 ns (/work/runs/pump/c_ff_s2p).

   The figures of 5.7 were made at the 5 ps limit as well, so the offsets
   of -0.47, -0.25 and -0.010 ps given there are off by up to 0.73 ps.

Fix
   The bench keeps its 5 ps limit and adds a grid source with a corner every
   2 ps from 20 ps before each reference edge to 300 ps after it, which
   holds the step under 1 ps while the detector and switches move. On the
   scratch deck the grid gave +0.039, -0.483 and +0.564 fC at ff, within
   0.0015 fC of the 0.5 ps limit at a fifth of its CPU time, and at tt it
   agreed with the 1 ps limit within 0.0013 fC (/work/runs/pump/g_ff_grid2,
   g_tt_grid, c_tt_s1p). The bench now runs the three skews in one
   transient, each twice after two cycles at zero skew, and adds the charge
   of C2 but no longer that of C3, which the R3 current already holds. It
   passes at ff with a bend of -0.0021 fC, a slope of 52.33 uA and an
   offset of -0.74 ps (/work/runs/pump/bench_ff_v1, schematic). The pump
   and detector are unchanged.

4.9 Detector offset past 1 ps at ss -40 C
-----------------------------------------

Symptom
   With the step grid of 4.8 the zero-skew charge at code 20 was +0.0133,
   +0.0114 and +0.0387 fC at tt, ss and ff, an offset of -0.33, -0.36 and
   -0.74 ps (/work/runs/pump/bench_tt_v1, bench_ss_v1, bench_ff_v1). At the
   other temperature ends it was +0.0255 fC (-0.64 ps) at tt -40 C,
   -0.0131 fC (+0.33 ps) at tt 125 C, +0.0358 fC (-1.13 ps) at ss -40 C and
   +0.0035 fC (-0.07 ps) at ff 125 C, so the bench failed its own 1 ps
   bound at ss -40 C (bench_tt_m40, bench_tt_125, bench_ss_m40,
   bench_ff_125, benches/pfd_offset.sp with temp_c edited, schematic).

Cause
   Two parts of opposite sign. While both switches of a pair are off at an
   edge, the source node of the pair runs away (nsrc from 0.30 to 0.17 V at
   ff) and kicks the gates of the arrays through their gate-drain
   capacitance. The down gates hang on a diode of 1.25 uA behind one-fin leg
   switches, and nbias dipped 15 mV. The up gates sit behind the same
   switches on pbias, and gp4 rose 18 mV (scratch deck with probes in the
   switch legs, /work/runs/pump/p_ff_i). 10 pF on every down-array gate
   node moved the zero-skew charge by -0.072 fC at tt, -0.076 fC at ff,
   -0.074 fC at ss -40 C and -0.074 fC at tt 125 C, so the down-gate kick
   costs the same charge at every point. The same on the up-array gates
   moved it by +0.019 fC at ff (z_tt_stiffn, z_ff_stiffn, z_ssm40_stiffn,
   z_tt125_stiffn, z_ff_stiffp, scratch zero-skew decks on the grid,
   schematic). What is left with the down gates held, -0.037 fC at ff and
   ss -40 C, -0.059 fC at tt and -0.086 fC at tt 125 C, comes from the
   switch edges and carries the spread over temperature.

Fix
   Stiff gates were tried first. On both sides they left -0.037 fC at ff
   and -0.067 fC at tt (+0.71 and +1.66 ps, z_ff_stiff, z_tt_stiff), and on
   the down side alone up to -0.086 fC (+2.16 ps at tt 125 C), so neither
   was taken. A capacitor on nsrc slows its fall in the gap and trims the
   down-gate kick by a nearly constant charge. At tt 25 C, 1 fF moved the charge by -0.028 fC and
   3 fF by -0.049 fC (z_tt_cn1f, z_tt_cn3f). 0.5 fF moved it by -0.016,
   -0.013, -0.017 and -0.012 fC at tt, ss -40 C, tt 125 C and ff
   (z_tt_cn05, z_ssm40_cn05, z_tt125_cn05, z_ffm40_cn05), which balances
   the two ends, and Cnsrc is that size. The bench then passes at every
   point. The table gives the zero-skew charge and offset at code 20 with
   Cnsrc (/work/runs/pump/bench_cn_tt, bench_cn_ss, bench_cn_ff,
   bench_cn_tt_m40, bench_cn_tt_125, bench_cn_ss_m40, bench_cn_ff_125,
   schematic).

   ==========  ===========  ===========  ==========  =========
   Point       Charge (fC)  Offset (ps)  Slope (uA)  Bend (fC)
   ==========  ===========  ===========  ==========  =========
   tt 25 C     -0.0030      +0.07        40.13       -0.0013
   tt -40 C    +0.0095      -0.24        39.88       -0.0010
   tt 125 C    -0.0302      +0.76        39.94       -0.0010
   ss 125 C    -0.0015      +0.05        31.48       -0.0005
   ss -40 C    +0.0233      -0.74        31.69       -0.0012
   ff -40 C    +0.0266      -0.51        52.35       -0.0019
   ff 125 C    -0.0102      +0.20        52.26       -0.0015
   ==========  ===========  ===========  ==========  =========

   The spread of 1.5 ps over temperature is the edge part above and is
   left. The pump's DC currents and code steps are unchanged.

4.10 Filter leakage with the pump idle is the simulator's shunt
---------------------------------------------------------------

Symptom
   With every pump switch off, 3.9 nA left the filter at vp 0.35 V at tt
   (pump deck of the model bench), worth about +0.5 ps of static offset in
   the settling run (1.28).

Cause
   The 1 Gohm shunt that rshunt=1e9 puts on every node. The pump and filter
   with vp held at 0.35 V and both switches steered away drew 3.89, 3.78
   and 3.90 nA at tt, ss 125 C and ff with rshunt=1e9, and 0.04, 0.08 and
   0.05 nA without it (operating points of
   benches/chargepump_match.sp with the switches off,
   /work/runs/pump/leak_tt, schematic). The circuit's own leakage is under
   0.1 nA, about 0.01 ps at 40 uA.

Fix
   None in the circuit, since no device leaks enough to be worth a change.
   The shunts stay, because the divider's dynamic nodes need a DC path (1.8,
   5.6), so the filter's loss in the settling run is set by rshunt and not
   by the pump.

4.11 Hand deck read no ring frequency
-------------------------------------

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

4.12 Drift at fixed codes over 1.5 % on the drain-switched ring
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
   See 4.13. The feed now falls with temperature.

4.13 A subtracted copy of the core current moved the cold end more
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

4.14 Constant-gm core at half its current once widened
------------------------------------------------------

Symptom
   With the core at 128 and 512 fins and Rcg unchanged at 7.5 kohm, itail
   read 5.58 uA at tt instead of 10 uA (tag v1).

Cause
   The 4-fin core ran in moderate inversion with 75 mV across Rcg. The
   wide devices put it in weak inversion, where the drop is n*UT*ln(K),
   about 42 mV at K = 4.

Fix
   Rcg 4.1 kohm, then 5.9 kohm with K = 8 (tag final: 9.95 uA at tt).

4.15 Amplifier error followed temperature and its tail current
--------------------------------------------------------------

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
   sg). With the pair at l=300n (4.18) vr is within 0.48 % (tag final).

4.16 Drift over 1.5 % for two seeds, from the ring's own chain (open)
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

4.17 Bias benches' tail window at the crossing temperatures
-----------------------------------------------------------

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

4.18 Ring output near triode at ss 125 C
----------------------------------------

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

4.19 Drift over 1.5 % at ss with the divide-by-2 and feed in place
------------------------------------------------------------------

Symptom
   With the bias of 4.18, the feed of 2.16 to 2.22 and the divider on the
   gate lines, the band bench read a drift of 1.513 % per 25 C at ss, -40 C
   (range 6) and 1.795 % at ss, 125 C (range 7), against 1.5, while tt and
   ff read at most 1.29 % (tags band_ss2, band_tt2, band_ff1 in
   runs/gatelines, schematic).

Cause
   At ss the ring runs slower when hot in its upper ranges (-0.86 to
   -1.51 % per 25 C from -40 C and +1.15 to +1.80 % from 125 C over ranges
   3 to 7), so the rvt sink of 4.13, which takes most current when hot,
   over-corrects there, while at -40 C it carries almost nothing and cannot
   help.

Fix
   5 uA of constant-gm current, which rises with temperature, is added to
   the ring's feed, and the VDD/R output is cut by the same share (1515
   fins and 1056 ohm). The band bench read 1.115 and 1.475 % at ss, 0.710
   and 0.641 % at tt and 0.948 and 1.264 % at ff, at -40 and 125 C (tags
   band_ss4, band_tt4, band_ff4). The ss end at 125 C keeps 0.025 % of
   margin.


5. Detector, divider and buffers
================================

5.1 Detector output skew
------------------------

Symptom
   up rose 16 ps after upb fell (benches/pfd_phase.sp, tt, -100 ps).

Cause
   The transmission gate meant to match the q inverter was slower than it.

Fix
   up is driven from qb and upb from q, with a two-fin cross-coupled pair
   between them; skew under 1 ps.

5.2 Detector bench phase sweep not applied
------------------------------------------

Symptom
   Every phase gave the same widths.

Cause
   ngspice 45 does not parse "alterparam phase = $ph\p".

Fix
   The value is computed with let and passed as $&phase_s.

5.3 Divider bench figures lost between runs
-------------------------------------------

Symptom
   Delay, latency and power printed empty or as 700000 uW
   (benches/mmd_count.sp, tt).

Cause
   Vectors made with let after a tran belong to that run's plot and are
   hidden by the next tran, and a meas that names them fails and keeps -1.

Fix
   Every kept vector is declared before the first run, in the const plot.

5.4 Divider timing cases ran at the wrong frequency
---------------------------------------------------

Symptom
   Counts of 2.8 and 5.3 marked as failures.

Cause
   The 20 ps and 100 ps arrival cases ran after the sweep, at its last
   frequency.

Fix
   The arrival cases and the standby run are made inside the 3.52 GHz point.

5.5 Buffer duty cycle
---------------------

Symptom
   48.75 % at 3.2 GHz, 0.4 V peak to peak (benches/outbuf_drive.sp, tt).

Cause
   Equal-fin second and third inverters tripped away from the first stage's
   bias point, and the output PMOS was the slower device.

Fix
   Second stage p/n 6/7, output stage 22/18; duty 49.9 %.

5.6 Divider operating point NaN at ff
-------------------------------------

Symptom
   Every node NaN at ff 0.735 V -40 C (benches/mmd_count.sp), fine at -39 C
   or at 0.7 V.

Cause
   With en low the TSPC stack nodes are held only by off devices whose
   leakage at -40 C is far below gmin.

Fix
   The bench sets rshunt=1e9, as every loop deck does (1.8). The block is
   unchanged.

5.7 Up pulse wider in charge than the down pulse
------------------------------------------------

Symptom
   With equal kit drivers on both detector inputs and no skew, the pump
   delivered a net up charge of +0.255, +0.261 and +0.261 fC a reference
   cycle at tt, ss and ff, which the loop cancels with a static phase
   offset of -6.4, -8.2 and -5.0 ps (fdiv edge minus ref edge). At mid-swing
   the up pulse was only 2.4 ps wider than the down pulse (scratch runs of
   the deck that became benches/pfd_offset.sp, skews of 0 and -20 ps,
   schematic).

Cause
   Not the pump. Driven by four equal drivers with equal 70 ps and 140 ps
   pulses it delivered +0.003 and +0.001 fC, and with the pump idle vp,
   vc1 and vctrl leak 1.1 to 1.9 nA each, mostly into the 1 Gohm shunts,
   worth 0.1 ps (scratch decks, tt, and operating points at each corner).
   A steering pair sends its current to vp from the moment its dummy switch
   opens until its main switch opens. The switch nodes sit at 0.47 V on the
   pmos pair and 0.27 V on the nmos pair and both switches are briefly off
   at every crossing, so both moments lie in the first 0.2 V of the gate
   edges. The up main gate (upb) came one inverter after its dummy gate (up),
   while the down main gate (dn) came one inverter before its dummy gate
   (dnb). The up pulse thus opened on the earlier signal and closed on the
   later one, and the down pulse the reverse.

Fix
   Both sides reach the main gate one inverter after the dummy gate, through
   equal two-fin inverters whose inputs are inverters too: three and four
   stages from the flop on the up side, two and three on the down side. The
   pmos of the complement drivers goes from nfin=3 back to 2 (5.1), and the
   cross-coupled pairs to nfin=1, because at nfin=2 the offset came out
   +0.53, +1.34 and -1.2 ps at tt, ss and ff. At nfin=1 the zero-skew charge
   is +0.020, +0.009 and +0.0006 fC, an offset of -0.50, -0.28 and -0.01 ps
   (scratch offset decks at each corner, schematic). benches/pfd_offset.sp,
   which fits a line through skews of -10, 0 and +10 ps, gives -0.47, -0.25
   and -0.010 ps with slopes of 42.8, 34.5 and 57.3 uA at tt, ss and ff
   (schematic). Input buffers ahead of
   both flops were tried and dropped, since they made the offset with the
   loop bench's drivers (1.25) worse by 0.9 ps.

1.9 Smooth sources stopped the settling run
-------------------------------------------

Symptom
   With the reference and the enables written as tanh sources, the settling
   run stopped at reference edges 6 and 22 ns after release, at 5 ps and
   4 ps step limits (loop bench, settling run, tt). With pulse and PWL
   sources the same deck had run through twice at 5 ps.

Cause
   A pulse or PWL source sets a breakpoint at each corner, and ngspice takes
   the step after a breakpoint at a tenth of the last one. Every reference
   edge then starts from a short step. A smooth source gives no such point,
   so a 5 ps step can land in the middle of the detector's switching.

Fix
   Pulse and PWL sources again, and the repeat of 1.7 extended to four
   repeats, each with the step limit cut by a fifth.

1.10 Model step runs stopped on the divider word
------------------------------------------------

Symptom
   The fitted-model free run at M = 11.25 stopped with "trouble with node p1"
   or "p2" at 5, 4, 3.2, 2.56 and 2.05 ps step limits at ff, and once at 5 ps
   at tt (loop bench, model free run).

Cause
   At a fractional modulus the MASH changes the divider word every cycle. The
   word leaves d_cosim as an event, and the bridge's breakpoint can pull the
   time back across kit transistors that then restart Newton from a poor
   point (1.6).

Fix
   The model's step runs take the same 2 ps limit as the transistor runs.

1.11 Settling run pulled the wrong way after release
----------------------------------------------------

Symptom
   With the detector and pump enabled together at the end of precharge,
   vctrl fell by 6 mV over the first 100 ns while fdiv trailed the reference,
   and the loop was still 150 ps from lock at 420 ns (loop bench, settling
   run, tt).

Cause
   The pump's replica amplifier and current sources start with its enable,
   and the 2 pF on the pump bias takes of the order of 100 ns to settle. Until
   then the up current was short of the down current.

Fix
   The core has a separate detector enable (en_pfd). The pump is enabled from
   the start, while the follower still holds the filter, and the detector
   only at release. The step runs keep the pump on in both the free and the
   stepped run, so the difference between them is the detector's doing.

1.12 Precharge level 7 mV below its tap
---------------------------------------

Symptom
   With the follower holding the filter, vctrl sat at 0.3458 V for tap code
   16, whose level is 0.3532 V, and pre_lvl itself read 0.339 V for code 15
   while the follower ran, against 0.3468 V once it stopped (loop bench,
   settling run and release test deck, tt).

Cause
   The 1 Gohm shunt that every loop deck puts on every node (1.8), and not
   the follower. In an operating point of bias, pump and filter at code 15
   with the follower running, pre_lvl equals its tap to 0.1 uV without the
   shunt. With rshunt=1e9 the tap reads 0.3392 V and pre_lvl 0.3390 V, with
   the follower on or off, because the shunts on the tap nodes and on the
   internal nodes of the tap-tree devices draw about 3 nA a tap. The top of
   the ladder then carries 2.208 uA and the bottom 2.099 uA, and a 2.15 uA
   string with about 80 kohm behind each tap drops 6 to 7.5 mV across the
   window. vlo falls by the same amount, which moves iunit by 2.4 %. Code 16
   gives 0.3457 V, the vctrl of the settling run (scratch operating-point
   decks of the pump, tt, schematic).

Fix
   The ladder resistors are divided by 16 (34.4 uA, 24 uW at 0.7 V), so the
   same shunts move pre_lvl at code 15 by 0.74 mV at tt, 0.90 mV at ss and
   0.59 mV at ff, of which about 0.3 mV is the tap tree (same decks). Without
   the shunt the error stays under 0.1 uV at every corner.
   benches/precharge_step.sp now runs with rshunt=1e9 and fails when pre_lvl
   or the precharged vctrl is more than 1 mV from the ideal tap level.

1.13 Correction sign read from one ripple sample
------------------------------------------------

Symptom
   correction_sign came out -1 at tt in the first whole sign-off run, while
   the vctrl change from the 100 ps step was -2.2, -5.9, -9.9 and -7.8 mV
   over the first four cycles (signoff run, loop bench, tt, wire_scale 1).

Cause
   The sign was taken from the last of the ten samples. At M = 11.25 the
   MASH pattern puts several millivolts of ripple on vctrl each cycle, more
   than one cycle of step charge, and the last sample (+0.07 mV) was ripple.

Fix
   The sign is taken from the summed change over the first eight cycles, two
   whole MASH periods, in which the pattern's charge cancels. On the same run
   that gives -28.4 mV and +1 (-36.5 mV with wire_scale 2). The comparison
   with the model still uses every sample and stays open (104.5 %).

1.14 Settling run would not take a longer step
----------------------------------------------

Symptom
   At a 5 ps step limit the settling run covered 150 ns in 398 s (30605
   points, 77 a second), so a run to 1.1 us would take about 50 minutes.
   With the limit at 10, 20 or 25 ps it stopped on "timestep too small"
   between 60 and 320 ps after the start. With breakpoints every 5 ps over
   the first 3 ns it got to 4.18 ns at 25 ps, 180 ps after a falling edge of
   the reference driver, and at 10 ps and reltol 1e-4 to the first
   reference edge after the detector was enabled. At reltol 1e-5 and 25 ps
   it passed 40 ns at about 124 points a nanosecond, no faster than the
   5 ps run, and stopped at the first reference edge at 88.7 ns (settling
   deck on the fitted oscillator, tt, scratch runs of the loop bench).

Cause
   The stops come where kit gates switch (the reference driver, the
   detector) or where the bias and pump leave their operating point, from a
   point accepted after a long step (1.6). Breakpoint windows around each
   reference edge hold the step short there, but every breakpoint cuts the
   next step to a tenth, so a window of 5 ps corners costs as many points
   as the 5 ps limit itself.

Fix
   None that is faster. The settling run keeps the 5 ps limit and stops
   once it has settled instead of running a fixed span, and the step runs
   go beside it. The fitted divider's edge still leaves the model as a sine
   into two kit inverters; an event edge at the interpolated crossing time
   was not built.

1.15 Settling session stopped at reference edges
------------------------------------------------

Symptom
   In the loop bench run at tt (signoff sim, wire_scale 1, run folder
   build/signoff/gieclk.sim.loop/spec/loop/tt_0p70v_25c_wire_scale_1.0) the
   settling run stopped on "timestep too small" at 90.6 ns with the 5 ps
   limit, on the first falling reference edge after the reference was
   placed and with the detector still off, and at 116.6 ns with 4 ps, on a
   rising reference edge 14 ns after release. The same deck with the
   reference, release and detector enable written into its sources from the
   start ran through to 130 ns at 5 ps, under trap (26215 points, 400 s CPU)
   and under gear (26373 points, 407 s CPU) (scratch batch runs of that
   deck, tt).

Cause
   Not found. The stops come only in the pipe-mode session after the
   reference source has been moved by alter. The same batch deck driven
   through a pipe-mode session, stopped at 85 and 110 ns and resumed
   without alter, ran through to 130 ns at 5 ps (scratch run, tt). The
   step runs, placed by alter at a 2 ps limit, ran through.

Fix
   The settling run was stopped during its third attempt (3.2 ps) so that
   the transistor step run could finish, and the settling figures of that
   run are missing. The placement now comes from a batch run up to 85 ns,
   whose divider edges the settling run repeats exactly, and the settling
   deck starts with the reference, release and detector enable in its
   sources, so that the session is only stopped and resumed for the
   settled checks. A scratch settling run of that form passed 116.6 ns at
   5 ps and reached placement times equal to the sign-off run's to 1 fs
   (88.599 and 102.607 ns); it was not run to its end.

1.16 Step runs stepped at different MASH words
----------------------------------------------

Symptom
   In the same run the transistor step run took its step at divider edge
   4 and the model step run at edge 8, and the model's phase errors carried
   the MASH pattern one cycle later than the transistors' (-93, -180, -263,
   -340 ps against -108, -197, -283, -6 ps). The agreement read 40.9 %.

Cause
   The step edge was the first whole MASH period at least 2 ns after the
   placement, with a period of four. The fitted divider starts 2.5 ns ahead
   of the transistor divider, so its edge 4 fell before that point. At
   M = 11.25 the MASH 1-1 repeats every eight cycles (11 11 12 11 11 12 11
   11), so edges 4 and 8 see different words.

Fix
   The period is eight, the step edge is the first whole period from edge 8
   on, and the bench fails when the two runs step at different edges. The
   model run was repeated with its step at edge 4.

1.17 Step run failed on co-simulation step-backs
------------------------------------------------

Symptom
   The transistor step run failed with five "XSPICE time is behind"
   warnings, each about 1 ps long and each at a divider edge, while every
   word read back after every edge matched the reference (same run).

Cause
   The bench failed on any step-back that spanned a MASH clock edge, which
   is where d_cosim gets its events, not on one that changed a word.

Fix
   The warnings are counted in every run, all and those at a clock edge,
   and printed. A step-back that makes the MASH see an edge twice shifts
   every later word, and the word check after every divider edge fails the
   run on it.

1.18 Model step correction 25 % above the transistors'
------------------------------------------------------

Symptom
   With both step runs stepped at divider edge 4, the model's correction
   over cycles 2 to 9 ran about 25 % above the transistors' (86.2 against
   63.4 ps at cycle 7), and the agreement read 24.6 % against the
   specification's 20 % (transistor step run of the loop bench run at tt,
   and the model step run repeated with its step at edge 4).

Cause
   Not confirmed. Pump, filter and detector are the same transistors in
   both runs, so the difference lies in the oscillator's response to vctrl.
   The model's gain is the slope of a quadratic through 0.21, 0.35 and
   0.49 V, 0.928 GHz/V at the output, which need not be the ring's local
   gain at the 0.3506 V preset.

Fix
   None yet. The candidate is to fit the model from sweep points close to
   the preset, or to fit its gain to a small vctrl step of the transistor
   ring.

1.19 Divide-by-2 read as unlocked while it pulled in
----------------------------------------------------

Symptom
   On the current-fed ring the loop bench stopped after its fit at tt with
   "the divide-by-2 is not locked to the ring in range 3, band 16: its
   output is off half the ring by up to 0.15 %" (loop bench run through
   signoff sim at tt, wire_scale 1, schematic).

Cause
   The divide-by-2 was still pulling in. Read over 1 ns spans of the same
   sweep runs, its output stood +2.3 to +6.1 % off half the ring at 2.5 ns,
   +0.4 to +0.8 % at 3 ns, +0.16 % at 3.5 ns and +0.04 to +0.07 % at 4 ns,
   falling steadily. The sweep read it from 3.5 ns to the 5 ns end, and the
   ring from 2 ns.

Fix
   The sweep runs last 7.5 ns and read both the ring and the divide-by-2
   from 5.5 ns, over the same span. The 0.1 % bound on the slip is kept.

1.20 Range search read the ring before it settled at ss
-------------------------------------------------------

Symptom
   At ss the range search read 2.984 GHz at range 7, band 15, picked range
   7 for M = 12 and range 6 for M = 11.25, and the band step placed both
   targets in band 15. The window sweep of those bands then gave 3.007 to
   3.217 GHz at range 7 and 2.847 to 3.056 GHz at range 6, so neither
   target lay inside its band and the bench stopped (loop bench through
   signoff sim, ss, wire_scale 1, on the divide-by-2 of 3.21, schematic).

Cause
   The search runs last 2.5 ns and read the ring from 1.25 ns. At ss the
   ring starts at about 1.1 ns and its period then falls from 203 to
   166.3 ps over about 2 ns (sweep run of the same bench, range 7, band 15,
   0.2 V), so the search read the ring 3 to 4 % slow.

Fix
   The search runs last 4 ns and read the ring from 3 ns.

1.21 Settling run at ss still moving at 0.7 us
----------------------------------------------

Symptom
   At ss the loop bench ran through for the first time (divide-by-2 of
   3.21): lock_phase 2.32 ps, lock_freq 30.6 ppm, no count error and sign
   +1, but at 0.7 us the phase error still crept from -29.1 to -23.8 ps
   over the last 40 cycles, a mean change of 2.66 ps and 33.7 ppm (loop
   bench through signoff sim, ss, wire_scale 1, schematic).

Cause
   The tail of a type-II loop. The filter is precharged to the ladder code
   nearest the fitted preset, 6.1 mV a code at ss, so C1 starts up to 3 mV
   off, and the loop moves it through the integral path at the rate that
   the phase error itself sets. The tail then decays with about R1*C1,
   390 ns at tt and 562 ns at ss (both passives at 1.2). From about 30 ps
   that needs some 1.5 us to reach 2 ps, where the run ends at 0.7 us for
   CI time.

Fix
   None in this revision. The settled rows at ss stay pending; a run to the
   planned hard end of 3 us costs about 50 CPU minutes a microsecond at the
   5 ps step limit.

1.22 Model step run extrapolated from a modulus-dependent edge
--------------------------------------------------------------

Symptom
   The agreement read 26.7 % at tt, 30.3 % at ss and 32.0 % at ff, with the
   model's correction above the transistors' from the step on. Its
   correction at the step edge itself, before the detector could act, was
   +14.9, +7.5 and +22.6 ps against -0.3, -2.2 and -3.4 ps for the
   transistors (loop bench of the CI run of a728224, transistor and model
   step runs at each corner, schematic and model).

Cause
   The model's fdiv edges were not evenly spaced. The sine of model/osc.va
   meets the first kit inverter below its mid-swing, and its slope there
   falls as one over the modulus, so each edge came early by an amount set
   by the modulus of the cycle it ended. Fitted over edges 1 to 8 of each
   model run, every unit of modulus moved the edge by -1.8 ps at tt,
   -1.1 ps at ss and -2.7 ps at ff, and with that term the residuals fell
   from up to 3.3, 2.0 and 5.0 ps to 0.15, 0.46 and 0.13 ps. The
   transistor divider showed no such term (0.04 to 0.49 ps a unit).
   The placement fits the free divider over the edges between 2 and 16 ns,
   which is three edges of the model run, so its clock period came out
   0.20, 0.10 and 0.30 ps short. Extrapolated to the step edge 8, the
   prediction was early by the figures above and drifted further by about
   2 ps a cycle. The model therefore took a step of 93.8, 102.3 and
   85.2 ps where the transistors took 108.2, 111.3 and 110.0 ps, and its
   correction carried the extrapolation error on top. Measured against a
   line fitted through edges 2 to 8 of each run and divided by each run's
   own step, the two corrections agreed within 8.3, 8.4 and 12.3 %.

Fix
   The sine's amplitude scales with the modulus, so its slope at the
   inverter's threshold no longer depends on it. At M = 12 the amplitude is
   unchanged. With the new model the term fell to -0.46, -0.28 and
   -0.52 ps a unit, and what is left comes from the word register, which
   switches about 3 ps after the edge. Edge 1, which ends the reset word's
   cycle, stayed 0.8 to 1.3 ps late, so both step runs fit the free divider
   from edge 2, and the placement moves from 16 to 22 ns to keep three
   edges. The corrections are taken against the free divider refitted from
   edge 2 through the step edge, which the detector cannot yet have moved.

   The model step runs were repeated with these changes from the saved fits
   of the same CI run at each corner (scratch runs, model). They were
   placed within 0.28 to 0.36 ps and took steps of 107.5, 109.0 and
   106.2 ps. Against the saved transistor step runs, refitted alike, the
   agreement read 0.5 % at tt, 3.1 % at ss and 2.0 % at ff, or 1.2, 5.1
   and 1.6 % with each correction divided by its own step.

   The whole loop bench was then run once at ss (signoff sim, wire_scale 1,
   84.2 CPU minutes). It read an agreement of 2.96 %, with steps of 111.55
   ps in transistors and 109.04 ps in the model. The transistor run's free
   edge came 2.25 ps before its placement, because the ring was still
   speeding up over edges 2 to 4. The loop bench was not run whole at tt
   or ff after the fix.

   Two smaller differences stay in the model. Read against vctrl over the
   transistor step runs, the divide-by-2 output followed vctrl with a gain
   2.4 to 2.9 % below the model's slope at the preset and a lag of about
   330, 550 and 200 ps at tt, ss and ff, which the model does not have.
   The transistor runs also started 147, 591 and 405 ppm fast of the target,
   because the sweep reads the ring from 5.5 ns while it is still creeping
   up by some 50 ppm a nanosecond.

1.23 Tighter tolerances did not make the settling run cheaper
-------------------------------------------------------------

Symptom
   The settling run costs about 3 CPU s a simulated nanosecond at the 5 ps
   limit (1821 s for 600 ns at tt in the CI run of a728224), and at the
   default tolerances a limit of 10, 20 or 25 ps stopped the same deck
   within its first 0.3 ns, with "trouble with node xref.mid" on the
   reference driver while it stood still. itl4 of 50 to 200, gear, xmu of
   0.3, gmin of 1e-15, reltol of 1e-3, abstol of 1e-13 or 1e-14 and chgtol
   of 2e-16 to 1e-15 stopped it too (scratch batch runs of the settle.sp of
   that run, tt, model).

Cause
   With chgtol=1e-16 the run went through at 10 and 20 ps. Before release
   it took 1.8 CPU s a nanosecond at 20 ps, but once the detector ran it
   spent about 380 points of every reference cycle at the reference's two
   edges, half of them under 1 ps, against 175 over the rest of the cycle.
   650 ns took 2022 CPU s and 109525 points, no fewer than the 5 ps run at
   the default tolerances, which takes the edges in its stride. The phase
   errors of the first eleven cycles after release stayed within 1.9, 3.3
   and 8.5 ps of the 5 ps run at 5, 10 and 20 ps, mostly from a start
   placed that much apart by the model's phase integration.

Fix
   None. The settling run keeps the 5 ps limit and the default tolerances.
   The lever left is an fdiv edge that does not need the ring's steps,
   which is not built.

1.24 Step runs set the loop bench's CPU time
--------------------------------------------

Symptom
   The transistor step runs took 1469 to 2637 CPU s a corner, 206 CPU
   minutes over the six loop benches, and the model step runs 469 to 599 s,
   about a third of the 88-minute CI (loop bench logs of the CI run of
   a728224).

Cause
   The transistor run takes its steps from the ring's truncation error, about
   1.5 ps on average, so its 2 ps limit hardly binds, and the cost is that of
   the ring's edges at reltol 1e-4. The model run was held at the same 2 ps
   limit because its divider word stopped it at 5 ps (1.10).

Fix
   The transistor step run was moved to reltol 1e-3. Side by side at tt,
   16 ns of the step deck of that CI run took 273 CPU s against 391 at
   1e-4, with the last divider edge 0.84 ps apart, and free runs of 60 ns
   went through at ss and ff (scratch runs, schematic). In the next whole
   CI run, though, the ss step runs at both wire scales stopped at 22 ns,
   where the session resumes after placing the reference ("trouble with
   node ven_osc#branch"), and were repeated at a 1.6 ps limit, which costs
   about what the looser tolerance saved (loop bench logs of the CI run of
   6f53de5, stopped by hand). The transistor step run is back at reltol
   1e-4. The model step run takes chgtol=1e-16 and abstol=1e-13 with a
   10 ps limit. At ff it ran in 296 against 428 CPU s, and its corrections
   stayed within 0.66 ps of the 2 ps run's (scratch rerun from the saved fit,
   model). In the CI run of 9440374 the ff model step run still stopped at
   10 and 8 ps and ran through at 6.4 ps, 459 CPU s in all, while tt and ss
   took 345 and 281 s. The settling run gains nothing from the same
   tolerances (1.23).

1.25 Settled phase held at -12 ps at tt
---------------------------------------

Symptom
   At tt the settling run stopped at 603 ns with every error of the last
   40 cycles between -13.06 and -12.03 ps, against 2 ps for the settled
   phase (loop bench of the CI run of a728224, tt, model). At 349 to 400 ns
   the same run read -14.9 to -14.0 ps.

Cause
   Three parts, measured apart. The detector's output stage gave -6.4 ps
   (5.7). The rest comes from the bench. The fitted divider's stand-in
   (model/settle_core.sp) turns a 0.44 mV/ps sine into fdiv through a
   two-fin and a four-fin inverter, and its edge takes 13.5 ps from 20 to
   80 %, against 2.7 ps for ref from the bench driver and 3.9 ps for the
   transistor divider in the step run of the same CI run. With those two
   drivers in place of equal ones on the mended detector, the zero-skew
   charge moved from +0.020 to +0.10 fC, about -2 ps (scratch offset deck,
   tt, schematic). Last, the run had not settled. vc1 still fell while
   vctrl held, the tail of 1.21, and its pull on the phase shrinks with
   R1*C1.

   The settling deck of that CI run, with the detector of this revision
   and the other blocks unchanged, read -8.60 to -7.48 ps over the last 40
   cycles at 400 ns, means -8.32 and -7.91 ps, where the CI run read -14.9
   to -14.0 ps (scratch run, tt, 400 ns, 1233 CPU s, model). vc1 fell
   0.10 mV over the last 95 ns with vctrl steady, about 54 nA out of C1,
   which holds about -5.4 ps of that error. The same deck with two more kit
   inverters ahead of fdiv, which gave fdiv a 4.2 ps edge, read -7.65 and
   -7.76 ps at 269 and 309 ns against -8.60 and -8.21 ps (scratch run, tt,
   320 ns, 1189 CPU s, model), so in the loop the stand-in's edge is worth
   0.5 to 1 ps. Neither run was long enough to reach its static offset.

Fix
   The detector (5.7). A further pair of kit inverters in the stand-in
   gave an edge of 5.05 ps from 20 to 80 % (scratch placement run of the
   settling deck, tt, model), but in the next whole CI run the settling
   run at tt stopped on "timestep too small" at 64.6 ns at 5 ps and at the
   first divider edge, 2.04 ns, at 4 ps, and at ff the runner's repeats
   came down to 2.56 ps (loop bench logs of the CI run of 6f53de5, stopped
   by hand). With two inverters the same tt deck ran through 70 ns at 5 ps,
   while at ff it still stopped at the first divider edge at 5 ps and ran
   through 70 ns at 4 ps (scratch runs, model). The stand-in is back at two
   inverters, and its edge stays 13.5 ps, worth 0.5 to 1 ps of the settled
   phase. The tail is 1.21.

1.26 Settling run waited 100 ns before release
----------------------------------------------

Symptom
   The placement run and the start of every settling run simulated 85 and
   100 ns of precharge before release, about 600 CPU s of each loop bench
   and 60 CPU minutes of a whole CI (loop bench logs of the CI run of
   a728224).

Cause
   The wait dates from 1.11, when the pump was enabled only at release. The
   pump is now on from the start, and in that CI run vc1 and vctrl stood at
   their tap within 0.01 mV from the first nanosecond to release at every
   corner and both wire scales (settle.txt of each loop bench, model).

Fix
   The placement run ends at 25 ns and release comes at 40 ns, which leaves
   five divider edges to fit even at ss with doubled wires, where the first
   comes at 2.0 ns (scratch placement run, ss, wire_scale 2, model). The
   run ends 0.6 us after release, as before.

1.27 Settling run called still at a turning point of its tail
-------------------------------------------------------------

Symptom
   At tt the settling run stopped at 343 ns as no longer moving, and printed
   that its largest error was its static offset. Over its last 40 cycles
   the error went from -7.97 to -8.72 ps and back to -7.56 ps, still
   rising by 0.05 ps a cycle at the end (loop bench of the CI run of
   9440374, tt, model). The settled rows judged those figures and failed,
   so no row was passed by it, but the note was wrong.

Cause
   The loop's slow tail turned near 320 ns. Around a turning point the two
   20-cycle means are nearly equal and the spread is small, so the still
   criterion (spread within 2 ps, mean change within 0.5 ps, 10 ppm) held
   while the loop was still moving.

Fix
   The still criterion also asks that a line fitted through the last 20
   errors moves by at most 0.5 ps over them, the bound of the mean change.
   Recomputed from the waveforms of that run, it reads 0.68 ps at tt at
   343 ns, so the run would have gone on, and 0.32 ps at ff at 640 ns,
   where the run was still called still. The mended criterion has not yet
   been through a whole CI run, and tests/test_measure.py holds a turning
   point and drifts of both signs on either side of the bound.

1.28 Settling run crept under 2 ps only at 1.38 us
--------------------------------------------------

Symptom
   The rebuilt settling run at tt (exact preset by initial condition, pump
   code 13 from the bench's own window fit, reference 116.7 ps off) met
   the mean-change and frequency bounds 0.74 us after release (0.498 ps,
   7.4 ppm) but settled only at 1.383 us, with every error of the last 40
   cycles between -2.00 and -1.96 ps and a largest error of 1.998 ps
   against the bound of 2. The error overshot to -19.3 ps at 186 ns, fell
   to -2.94 ps at 0.64 us and -2.41 ps at 0.80 us, and then crept by about
   0.01 ps every 20 ns, -2.19 ps at 0.94 us and -2.05 ps at 1.10 us. The
   run took 287379 points and 4388 CPU s, 3.1 CPU s a simulated ns, so the
   bench took 111.4 CPU minutes against the 82.1 of the run it replaces
   (make loop, signoff sim at tt, wire_scale 1, run folder
   build/signoff/gieclk.sim.loop/spec/loop/tt_0p70v_25c_wire_scale_1.0,
   model).

Cause
   A static offset near -1.9 ps, which leaves the settled bound 0.1 ps or
   less, so the run waits for the last tenths of a picosecond of a slow
   creep. Known shares are the detector's -0.47 ps at code 20 (5.7) and the
   fitted divider stand-in's edge, 0.5 to 1 ps (1.25). The filter loses
   3.9 nA at 0.35 V with every pump switch off (pump deck of the model
   bench at tt, same revision), worth about +0.5 ps at 30.6 uA, of the
   other sign. vc1 moved 2.6 uV over the last 200 ns, about 0.4 nA into
   C1, so the creep is not the filter's tail. Its cause was not found.

Fix
   None in this revision. The form of the run cannot shorten a static
   offset, and a run that misses the bound by such an offset goes on to its
   hard end at 3 us, about 150 CPU minutes. The levers are the offset of
   the detector and pump and the stand-in's edge. ss and ff were not run.

1.29 Divide-by-2 read before its first edges at ss with doubled wires
---------------------------------------------------------------------

Symptom
   In the whole CI run of b9a1690 the loop bench at ss with doubled wires
   stopped in its ring fit: the lock run at range 6, band 16, 0.3325 V read
   phase I 1.16 % above half the ring from 2.52 ns, and the bench exited
   before its settling and step runs, so the doubled-wire loop rows at ss
   had no figure (loop bench log of that run, schematic).

Cause
   From the held start the ring's first edge came at 0.52 ns, and phase I's
   first edge only at 2.93 ns. Its first periods were 326.1, 328.3 and
   329.1 ps against 329.7 ps for twice the ring, and the run ended at 4 ns,
   so the read held three short periods. The same deck run to 9 ns read
   phase I within 0.003 % from 4 ns after the ring's first edge (scratch
   run of that deck, schematic). The model bench's lock read from 2 ns
   suits its decks, which carry no doubled wires.

Fix
   The loop bench's lock runs last 7 ns and read phase I from 4 ns after the
   ring's first edge (loop.LOCK_STOP, loop.LOCK_READ). On the 9 ns run of
   the failing deck that read gives 3.0330 GHz against half the ring at
   3.0319 GHz. The whole loop bench was not rerun at ss with doubled wires
   before this revision closed.

1.30 Settling run held at its 5 ps limit over the whole cycle
-------------------------------------------------------------

Symptom
   The settling run costs about 3.3 CPU s a simulated nanosecond. In a batch
   run of the settling deck of the loop bench at tt to 40 ns after release
   it took 819 points a reference cycle, 205 a nanosecond, with a median
   step of 5.00 ps and about 50 points within 100 ps of each edge of ref and
   fdiv, so only a quarter of the points served the edges. 12787 points
   took 199.7 CPU s, 15.6 ms a point at 2.4 Newton iterations (run folder
   /work/runs/loop/bound/base, model).

Cause
   The 5 ps limit binds everywhere, not only at the edges (1.14). A uniform
   longer limit stops the run, because the kit's devices put no charge
   tolerance in force at the default chgtol and ngspice steps over fast
   nodes until Newton fails (1.6, 1.23).

Fix
   The fitted divider (model/osc_edge.va) bounds the step itself: 2 ps
   within 30 ps of each of its edges, 5 ps from 200 ps before to 300 ps
   after a rising edge, where the detector and pump act, and 5 ps over the
   first 2 ns. Between those windows the tran limit is 50 ps. Attempts on
   the same deck to 40 ns after release, each a scratch batch run in
   /work/runs/loop/bound (model):

   ============================================  ===========================================
   Attempt                                       Result
   ============================================  ===========================================
   edge bounds only, 50 ps (new50)               stopped at 0.62 ns, trouble with node ref
   chgtol 1e-15, 20 ps (c15)                     stopped at 0.19 ns
   chgtol 1e-16, 20 ps (c16)                     ran, 189 points a ns, median step 0.91 ps
   first 2 ns at 5 ps, 50 ps (n50)               ran, 65 points a ns, 91.8 CPU s in all
   the same at 25 ps (n25)                       ran, 80 points a ns, 99.7 CPU s
   the same at 100 ps (m100)                     stopped at 3.34 ns, 340 ps after a rising edge
   5 ps instead of 2 ps at falling edges (m50)   stopped at 38.66 ns at a falling fdiv edge
   ============================================  ===========================================

   The early stops came from the pump's three comparator latches, which
   leave their balanced operating point of 0.32 V within the first
   nanosecond at up to 54 V/ns (a 2 ns dump of every node, run folder
   /work/runs/loop/bound/early, model). n50 is the form taken. After
   release it costs about 20 ms a point at 2.7 iterations, about 1.3 CPU s
   a simulated nanosecond.

   The divider phase could no longer be a phasor turned by the trapezoidal
   rule, which lags by (w h)^2/12, about 500 ppm at a 50 ps step. The
   phasor of model/osc.va alone at a constant control fell 2.09 ps a cycle
   behind the ideal phase at a 50 ps limit (run folder
   /work/runs/loop/phasor, model). The new model integrates only the
   departure of the divider frequency from 250 MHz, so a constant frequency
   is integrated exactly at any step, and tests/test_osc_edge.py holds its
   edges within 0.1 ps of the ideal phase at a constant control and within
   0.3 ps on a control ramp.

1.31 Stand-in edge of 13.5 ps against 2.7 ps for the reference
--------------------------------------------------------------

Symptom
   In the same batch run the fdiv edge from the fitted divider took 13.35 to
   13.48 ps from 20 to 80 %, against 2.92 ps for ref, so the detector saw
   unequal edges, worth 0.5 to 1 ps of static offset (1.25, 1.28) (run
   folder /work/runs/loop/bound/base, model).

Cause
   The stand-in turned a sine of 0.44 mV/ps into the edge through a two-fin
   and a four-fin inverter.

Fix
   The model now gives its edge the shape of the reference source (a tanh
   of the divider phase, 9 ps from 20 to 80 %, through 1 kohm), and it
   leaves through inverters of the reference driver's size (four and eight
   fins). In run n50 fdiv took 2.67 to 2.71 ps from 20 to 80 %, against
   2.92 ps for ref (model).

1.32 Slow creep at tt is the loop's slowest pole
------------------------------------------------

Symptom
   The creep of 1.28 (about 0.01 ps every 20 ns at 1.1 us) had no known
   cause, and 1.28 ruled out the filter's tail from the 0.4 nA into C1.

Cause
   It is the tail of the loop's slowest closed-loop pole, which sits near the
   filter zero (R1*C1 = 234 ns). The linear loop with the tt fit (31.25 uA
   at pump code 13, 0.994 GHz/V at the preset, M = 12, the filter of
   analog/loopfilter.sp) has its poles at 166, 54, 13 and 1.2 ns, all real.
   In the loop bench at tt on the mended stand-in (1.30, 1.31) the error
   overshot to -16.8 ps at 186 ns after release and then decayed with a time
   constant of 130 to 175 ns to a static offset of -0.55 ps, while vc1 fell
   in step from 370.741 mV at 500 ns to 370.587 mV at 880 ns (signoff sim at
   tt, wire_scale 1, run folder /work/runs/loop/tt_ws1, model). 1.28 read
   the charge wrongly: 0.4 nA into C1 is 1.6 aC a reference cycle, or
   0.05 ps of phase error at 31 uA, which is the size of the creep that was
   left.

Fix
   None is needed in the loop. With the static offset at -0.55 ps instead
   of about -1.9 ps, the run settled 0.883 us after release (worst 1.29 ps,
   mean change 0.409 ps, 4.73 ppm). The last 40 errors fell by about
   0.035 ps a cycle to -0.54 ps and then held within 0.03 ps. The change of
   slope at about 810 ns is sharper than a single pole gives, and its cause
   was not found.

1.33 Model step response 21.7 % off the transistors at ss with the edge model
-----------------------------------------------------------------------------

Symptom
   With the edge model of 1.30 and 1.31 in both model runs, the loop bench
   at ss read a step agreement of 21.70 % against 20 (model corrections
   0.11 to 39.95 ps over cycles 0 to 9, transistors -0.07 to 32.73 ps),
   where the CI run of b9a1690 read 8.67 %. At tt it read 6.32 % against
   1.92 % (signoff sim, wire_scale 1, run folders /work/runs/loop/ss_ws1 and
   /work/runs/loop/tt_ws1, model and schematic).

Cause
   Not found. The model step run was repeated alone from the saved ss fit
   at the same step edge, against the transistor corrections of that bench
   (scratch runs in /work/runs/loop/agree, model):

   ==========================================================  =========
   Fitted divider in the model step run                        Agreement
   ==========================================================  =========
   edge model, as in the bench (new)                           21.94 %
   edge model without its step bounds (nobound)                21.70 %
   edge model into the former two- and four-fin pair (stage)   21.03 %
   edge width scaled with the modulus (fixed_ss)               21.09 %
   phasor and sine into the four- and eight-fin pair (sine)    12.18 %
   phasor and sine into the two- and four-fin pair (old)       9.11 %
   ==========================================================  =========

   The step bounds and the edge's dependence on the modulus are not the
   cause, and the output stage moves it by about 3 %. The rest lies between
   the phasor with its sine and the integrated departure with its tanh
   edge. The difference from the sine model grows by about 0.5 ps a cycle,
   as a biased fit of the free divider before the step would.

Fix
   The model step run keeps the sine stand-in (gieclk_model_divider_sine
   in model/settle_core.sp, on model/osc.va), and only the settling run,
   which is at a fixed modulus of 12, takes the edge model. With the
   bench's code the model step run repeated alone from each bench's saved
   fit and step edge read 2.30 % at tt, 9.11 % at ss and 0.43 % at ff
   against that bench's transistor corrections (run folders
   /work/runs/loop/agree/final_tt, final_ss and final_ff, model). The whole
   loop bench at tt on this revision read 5.12 % with the step at edge 4
   (run folder /work/runs/loop/tt_ws1_final, model and schematic). ss and
   ff were not run whole again.

1.34 Transistor step run held one divider cycle for the placement
-----------------------------------------------------------------

Symptom
   The transistor step run took 29.1 and 20.2 CPU minutes at tt and ss
   (36514 and 31062 points, step at divider edge 5, run to 60.4 ns at tt),
   against a budget of 15 (run folders /work/runs/loop/tt_ws1 and ss_ws1,
   schematic).

Cause
   Edge 4 was simulated only so that the placement had three edges to fit.
   The corrections are fitted again through the step edge, so the
   placement needs only a line through edges 2 and 3. Every other cycle is
   read by a figure: the start of the ring and divider up to edge 2, the
   fit edges, and cycles 0 to 9 after the step for the agreement and the
   sign.

Fix
   The placement fits edges 2 and 3 (measure.divider_fit with least=2), and
   the step falls at edge 4 in both step runs. At ff the transistor run was
   placed at 15.100 ns, stepped at 18.864 ns and ended at 55.864 ns, about
   4 ns sooner, with its free edge 0.32 ps off the placement (model 0.16
   ps), and the agreement read 1.41 % (signoff sim at ff, wire_scale 1, run
   folder /work/runs/loop/ff_ws1, model and schematic). The run still took
   28.7 CPU minutes (39522 points), so the step run stays over its budget.
   At tt it ended at 56.444 ns instead of 60.355 ns and took 34134 points
   against 36514, 1638.6 CPU s (run folder /work/runs/loop/tt_ws1_final,
   schematic). ss was not run with this change.

1.35 Transistor step run found no operating point at ff
-------------------------------------------------------

Symptom
   In the whole CI run of 8dedbbf the loop bench at ff, wire_scale 1,
   stopped in its transistor step run: the transient operating point with
   vp, vc1 and vctrl held at 0.356484 V by initial condition failed after
   dynamic gmin, true gmin and source stepping, with every node at NaN, in
   all five tries of the runner (loop bench log of that run, ff,
   schematic). The same deck with doubled wires found its point by dynamic
   gmin stepping, and a plain operating point of the failing deck, without
   the initial condition, converged as well.

Cause
   The divide-by-2 of 3.30. With the blocks of b5bcec1 for the divide-by-2
   and the rest unchanged the same transient operating point converged by
   dynamic gmin stepping, and with the pump's new 0.5 fF capacitor taken
   out it still failed (scratch batch runs of that deck to 20 ps, ff,
   schematic). With the oscillator held off the divide-by-2's cells have
   no tail current, so their nodes are set only by leakage, and the
   operating point is near singular, as in 3.25. gminsteps and srcsteps of
   100 and a gmin of 1e-13 failed the same way.

Fix
   The transistor deck gives the preset as a nodeset as well as an initial
   condition, so that Newton starts from it. The failing deck then found its
   point by dynamic gmin stepping, with vc1 and vctrl at 0.356484 V, and the
   tt deck of the same run found the same point with and without the
   nodeset (phase I at 1.17 uV in both, 3e-15 V apart, scratch
   batch runs to 20 ps, schematic). The model decks keep the initial
   condition alone.

1.36 Transistor step run over its budget at any step limit
----------------------------------------------------------

Symptom
   The transistor step run took 21.7 to 29.3 CPU minutes against its
   budget of 15 in the whole CI run of 831ccf1, at a 2 ps step limit over
   its whole length (loop bench logs of that run, schematic). In the loop
   bench at tt on this revision, run through signoff sim, it took the same
   33442 points as in that CI run and 18.9 CPU minutes (run folder
   /work/runs/step/tt_ws1, schematic), so the cost of a point moved with
   the load of the machine while the points stayed.

Cause
   The ring, not the limit or the detector, sets the step. In that bench
   run the transistor step run took 595 points a nanosecond before the
   step, and after it 600 within 300 ps of a ref or fdiv edge and 596
   elsewhere. In the step deck of the same bench, run in batch to 8 ns with
   the same fit, the points fell as evenly (596 a nanosecond near fdiv
   edges, 598 elsewhere), with the ring running from 0.7 ns and no
   reference edge at all. 47 % of the steps sat at the 2 ps limit,
   but with the limit at 4 ps only 0.03 % reached it, at a median step of
   1.74 ps. The load of the kit's devices took 58.5 of the 65.9 s of a 4 ns
   run, so the cost follows Newton iterations, not points. Scratch batch
   runs in /work/runs/step/lever_tt (8 ns) and lever2_tt to lever4_tt
   (4 ns), tt, schematic:

   ========================================  ======  ========  ==========  ======
   Setting                                   Points  Rejected  Iterations  CPU s
   ========================================  ======  ========  ==========  ======
   2 ps limit, 8 ns (s2)                     4718                          134.2
   4 ps limit, 8 ns (s4)                     4296                          143.6
   10 ps limit, 8 ns (s10)                   4203                          140.3
   2 ps limit, 4 ns (a2)                     2325    427       9399        72.9
   10 ps limit, 4 ns (a10)                   1930    733       9276        70.3
   2 ps, bypass=1, 4 ns (a2bypass)           2325    427       9399        71.6
   10 ps, trtol 1 or 25 (t1, t25)            1930    733       9276        70.8
   10 ps, ltereltol 2e-3 or 4e-3 (lr2, lr4)  1930    733       9276        69.1
   10 ps, reltol 1e-3 (r3)                   none                              none
   ========================================  ======  ========  ==========  ======

   Run r3 stopped at 84 ps on "timestep too small".

   A longer limit takes fewer points but rejects more, and the iterations
   stay the same. The truncation tolerances do not move a single point, so
   neither a step governor in windows around the reference edges nor a
   looser error control between them has steps to take away. The divider's
   clock ran 63 ppm slower at 4 ps than at 2 ps (a period of 355.600
   against 355.578 ps over 4 to 8 ns), which a limit that changes between
   the fit edges and the step would carry into the corrections.

Fix
   None in the step control. The transistor step run keeps its 2 ps limit
   and reltol 1e-4. Its length is set by the figures (divider edges 2 and
   3 for the placement, the step at edge 4, and nine reference cycles after
   it for the agreement and the sign), so the run stays over its budget.
   The one cycle left to take out is the placement's: a step at edge 3,
   placed from edges 1 and 2, would save about 3.9 of its 56 ns, 7 %, but
   the model's edge 1 comes about 1 ps late after the reset word (1.22),
   which would enter the model's free divider. The budget of 15 CPU
   minutes holds the 33442 points of tt only at 27 ms a point, against
   34 ms in the bench run above and 47 ms in the CI run of 831ccf1.

1.37 Model step run over its budget of 2 CPU minutes
----------------------------------------------------

Symptom
   The model step run took 4.8 to 6.2 CPU minutes in the whole CI run of
   831ccf1 against a budget of 2 (loop bench logs of that run, model). Run
   alone from the fit of this revision at tt, stepped at divider edge 4, it
   took 164.3 CPU s for 9973 points (scratch run
   /work/runs/step/model_base_tt, model), and 166.6 CPU s for the same
   points in the loop bench at tt (run folder /work/runs/step/tt_ws1,
   model).

Cause
   In the loop bench at tt on this revision the model step run took 129
   points a nanosecond before the step, and after it 518 within 300 ps of a
   ref or fdiv edge and 134 elsewhere (run folder /work/runs/step/tt_ws1,
   model). In the model step run of 1.33 (run folder
   /work/runs/loop/tt_ws1_final, model) a reference cycle after the step
   held about 800 points. About 290 fell in the 300 ps after the reference
   edge, where the transistor detector and pump switch under the run's
   tight charge tolerance, about 100 at the fdiv edge, and about 400 sat at
   the 10 ps limit between the edges. Before the step 78 % of the points
   sat at the limit.

Fix
   None. The 10 ps limit and chgtol 1e-16 with abstol 1e-13 stay. Attempts
   from the same fit and step edge, each a scratch run in /work/runs/step
   (model):

   ===============================================================  ================================================
   Attempt                                                          Result
   ===============================================================  ================================================
   default tolerances, 10 ps (model_deftol_tt)                      stopped at 73 and 85 ps at 10 and 8 ps, and at
                                                                    16.48 ns at 6.4 ps, as in 1.10 (the 5.12 ps
                                                                    repeat was not run to its end)
   10 ps in windows around the sine's crossings, 20 ps between      stopped at 15.47 ns, on the detector enable
   (gov20_tt, model/osc.va with $bound_step)
   the same at 16 ps between                                        stopped at 38.46 ns, on a falling reference edge
   the same at 12.8 ps between                                      ran, 9079 points and 154.3 CPU s, corrections
                                                                    within 0.87 ps of the 10 ps run's
   ===============================================================  ================================================

   A governed run saves about 6 % where it runs through, and the windows
   would have to cover the reference's falling edges and the detector
   enable as well. The model step run is left over its budget.

1.38 Whole CI over 60 minutes on the same points
------------------------------------------------

Symptom
   The whole .ci/run on a clean clone of 61c6ca5 passed (SIGNOFF OPEN, 32
   of 47 items) but took 63 minutes of wall time on eight cores, against 50
   for d7ec60b and 56 for 831ccf1. The two later commits differ from
   d7ec60b only in tests and documents. The loop and band benches
   simulated the same points, and every figure was the same (run folder
   build/signoff/gieclk of each CI run, model and schematic).

Cause
   The cost of a point rose by about a quarter for every bench at once:
   the benches took about 420 CPU minutes against about 335, the
   transistor step run at ff 35.5 CPU minutes against 27.4 for the same
   38847 points, and the band bench at ff, -40 C 8.3 against 7.2 for the
   same 61658 points. At 420 CPU minutes eight cores need 52 minutes even
   when perfectly packed. The step run at ff sets the end. With 15 ngspice
   runs counted at once on the eight cores 30 minutes into the run, it had
   about three quarters of a core and took 48 minutes of wall time.

Fix
   None in this revision. The CI stays within 60 minutes only while a point
   costs no more than in the run of d7ec60b, so the bound needs a cut in
   CPU time, most of all in the loop bench with doubled wires (118 and 153
   CPU minutes over its three corners in the two runs).

Closed
   The CI run of 7cee03b took 37.9 minutes of wall time and about 251 CPU
   minutes of benches, at about half the cost a point of the run of
   61c6ca5 (runs/ci/record.rst). No bench was cut for it, so a run at the
   older cost would again come near the ceiling.

6. Divider-domain logic
=======================

6.1 Second MASH stage added the first stage's carry
---------------------------------------------------

Symptom
   At M = 11.25 the MASH gave 11 11 12 12 10 12 11 12 10 from reset, where a
   MASH 1-1 gives 11 11 12 11 11 12 11 11 with a period of eight and no 10
   (rtl/gieclk_mash.sv in Icarus with tests/cases/tb_mash.sv, 4096 cycles).

Cause
   The second accumulator summed the first stage's whole 21-bit result, carry
   included, instead of its 20-bit residue. Part of the quantisation error
   then left the word unshaped.

Fix
   The second accumulator adds the residue alone. tests/test_mash.py compares
   the words bit for bit with gieclk.mash and fracpll at eight settings, and
   applies tests/cases/mash_carry_bug.patch to a copy to show that the old
   form fails.

7. Reference-domain logic
=========================

7.1 Band search never counted band 0
------------------------------------

Symptom
   With every band faster than the target (600 to 690 divider cycles per
   256 reference cycles at range 0), the search ended at band 1, not band 0
   (rtl/gieclk_search.sv in Icarus with tests/cases/tb_search.sv, case
   all_fast of tests/test_logic.py).

Cause
   The search keeps the nearest of its binary-search trials. When every trial
   bit is cleared the result is band 0, which is never set as a trial and so
   was never counted, and band 1 was kept as the nearest one seen.

Fix
   When the last trial is band 1 and its count is over the target, band 0 is
   counted in one more 256-cycle window before the nearest is chosen. The
   Python reference in tests/test_logic.py takes the same extra window.

7.2 Band code passed its reset value for one cycle after calibration
--------------------------------------------------------------------

Symptom
   Around gieclk_logic with an ideal loop, the band went 19, 15, 19 over two
   reference cycles as the calibration ended (tests/cases/tb_logic_loop.sv,
   first version, Icarus).

Cause
   The output band switches to the drift tracker's register when the
   sequencer leaves calibration, but the tracker was loaded with the search
   result on that same edge, so for one cycle it still held its reset value.
   The ring would have seen a band 4 codes slow.

Fix
   The tracker is loaded when the search ends, a whole calibration before its
   band reaches the output. test_loop_band_codes_follow_the_search_and_one_drift_step
   in tests/test_logic.py lists every band code shown and fails on the old order.

7.3 Loop model locked 414 ppm low
---------------------------------

Symptom
   In the first cold start of the logic bench at M = 11.2, the logic found
   its codes and flagged lock, but the model's output settled at 2.79884 GHz,
   414 ppm under M x 250 MHz (scratch run of model/loop_model.va with the
   logic in d_cosim, 70 us, model).

Cause
   fdiv left the model through an ADC bridge, which sees a crossing only at
   the next time point, up to a 0.5 ns step late. The modulus from the MASH
   then reached the divider phase late by the same amount, and with the
   modulus swinging by one or two from cycle to cycle the late switch
   shortens divider cycles on average, so the loop settles low.

Fix
   The model bounds each step to land 0.5 ps past the next fdiv edge, and it
   places that edge 4.5 ps ahead of the whole cycle to cover the bridge, OR
   gate, flop and DAC delays. The same run then settled 1.4 ppm under.

7.4 Logic bench runs aborted at exit
------------------------------------

Symptom
   Five of the six runs of the first whole logic bench ended with "free():
   double free detected" and exit code -6 after their last time point, so
   none of their cases could be read (logic bench, tt, model).

Cause
   The wrapper wrote its event log with $fopen and $fdisplay. The vlnggen
   shim deletes the Verilator context at the end of its set-up while the
   model still refers to it, so Verilator's file table is used after it has
   been freed and ngspice aborts when it closes the file.

Fix
   The wrapper prints its events with $display into the run's log, where
   ngspice's progress lines end in carriage returns, so the bench splits lines
   at both. Every line that names an event must parse, so a garbled line
   fails the run.

7.5 Logic bench run crawled while the divider was held
------------------------------------------------------

Symptom
   With the divider's own enable in the loop model, the cal_fail run of the
   logic bench reached 4.8 us in 8 CPU minutes, where cold_12 ran 142 us in
   about 1.5 minutes. A 3 us cut of the same deck took 2 s at gain 1 and more
   than 120 s at gain 3.5 (scratch runs of the cal_fail deck, model).

Cause
   The model bounds every step to land just past the next fdiv edge. A held
   divider rests one whole cycle and the start delay before its first edge,
   and with the ring off as well the start delay is zero, so the phase sat
   on a whole cycle. A rounding error of 1e-16 on the gain-dependent rate
   put it just under, and every step was bounded to the 0.5 ps floor.

Fix
   The bound is lifted while the divider is disabled (one second is added
   to it through the enable). The same 3 us cut then took 1.4 s at both
   gains.

7.6 Band-step overshoot over 1.5 % with C1 at 50 pF (closed)
------------------------------------------------------------

Symptom
   In the band_overshoot case of the logic bench (the bank's largest step,
   2.92 %, at every band and the vctrl share raised 20 % after the
   calibration) the output peaked 1.540 to 1.548 % over M x 250 MHz about
   22 ns after each faster step, and 0.99 % after each slower one, against
   the own row's 1.5 %. The cold_12 steps at the fitted gain peaked 1.14 to
   1.24 % (logic bench through signoff sim at tt, run folder
   build/signoff/gieclk.sim.logic, figure band_step_overshoot_pct 1.5477,
   model).

Cause
   analog/loopfilter.sp still holds C1 at 50 pF, and the bench reads its
   filter from there. With 51 pF behind the 300 ohm follower, the fixed
   5-cycle wait (20 ns) leaves vc1 about three quarters of the way to its
   new level. When the follower lets go at the bank switch, vp and vctrl
   share charge with vc1 and vctrl rises 43 mV in 20 ns, which is the peak.
   The 5 cycles were chosen for 31 pF on the follower (design review R44).

Fix
   None in the logic. The same decks with C1 at 30 pF (a scratch copy of
   the filter) peaked 1.120 to 1.126 % after the faster steps of the
   band_overshoot run and 0.85 to 0.94 % in cold_12. With C1 at 30 pF in
   analog/loopfilter.sp the logic bench of the CI run of b9a1690 read a
   peak of 1.189 % in band_overshoot and 0.81 to 0.92 % after the faster
   steps of cold_12 (model).

7.7 Range-trial monitor missed the rise
---------------------------------------

Symptom
   tests/cases/tb_search.sv logged the fall of the search's ranging output
   at edge 2177 after the start request but never its rise (Icarus,
   test_search_ranges_in_eight_trials_and_stops_with_the_range_chosen in
   tests/test_logic.py, first version).

Cause
   The monitor was one branch of the fork that the testbench enters after
   the start pulse. The search takes the start on the edge inside that pulse,
   so ranging had already risen when the monitor began to wait for a change.

Fix
   The monitor is its own always block, active from the reset release, and
   the test reads both edges (rise at edge 1, fall at edge 2177).

7.8 Filter wait judged before its end
-------------------------------------

Symptom
   The bench's bypass check reported "the filter wait from cycle 28221 never
   ends" on a synthetic log whose restart was still inside its filter wait at
   the last cycle judged (tests/test_logic_bench.py, first version of
   test_bypass_log_that_follows_the_reference_passes).

Cause
   The check asked for a state change after every entry into the filter
   wait, with no regard to the last cycle of the run. A run that stops inside
   a wait would have failed a correct design.

Fix
   A wait is judged only when the log covers its full 14400 cycles. It fails
   as unending when the state is still the filter wait on the cycle at which
   it should have left (entry plus 14400), and is left unjudged when the run
   ends before that cycle. The test checks both sides of that cycle.

7.9 A missing bypass fall stops the whole run
---------------------------------------------

Symptom
   A scratch run of the logic deck for 20 us, asked to time two falls of the
   analog bypass line, ended with "Error: measure byp_fall2 when(WHEN) : out
   of interval", and the runner refused the whole run (runs/logic/work,
   shortmeas, model).

Cause
   Only one fall happens by 20 us, at the end of the bias wait. ngspice
   prints a failed measure as an error, and the runner treats any error line
   as a failed simulation.

Fix
   None in the deck. Each run times exactly the falls that the reference
   gives for its own writes and stop time, so a correct design always meets
   them, and a run whose bypass falls fewer times fails with the measure's
   message. The bench exits non-zero in either case.

7.10 Analog bypass fall read before its edge
--------------------------------------------

Symptom
   The logic bench failed bypass_restart twice: "analog bypass falls +0.000
   ns from the edge before log cycle 35622" and "-0.000 ns ... 52215". The
   same check passed on the two falls of the bypass case and on the first
   two falls of bypass_restart (signoff sim, logic_byp, model).

Cause
   ngspice prints a measured time with seven significant digits, so a fall
   near 142 us or 209 us is known to 100 ps, while the fall itself comes
   about 11 ps after the reference edge (1 ps in each bridge and half of the
   20 ps output edge). The check asked for a fall strictly after the edge,
   and the rounded value came out at or before it.

Fix
   The analog fall must lie within a tenth of a reference cycle (0.4 ns) on
   either side of the logged edge, which still tells every cycle apart at
   any time the bench reaches. The message gives the offset in picoseconds.

7.11 Time-behind warning in cold_9p55 of the previous revision (open)
---------------------------------------------------------------------

Symptom
   The logic bench run on an exported copy of the previous revision (641df94,
   no bypass, one ngspice process at a time) failed cold_9p55 with "d_cosim
   printed 1 'XSPICE time is behind' warnings". The warning came at 27.278 us,
   during the calibration, with the XSPICE time 0.7 fs behind the logic's,
   and no logged word changed at that point. Every other case passed
   (runs/logic/work/base_run, model).

Cause
   Not investigated. The bench counts every such warning as a failure. The
   same case at this revision, where every time after the start-up moves by
   the 57.6 us filter wait, printed no warning (run logic_byp).

Fix
   None here. It is kept open because another shift of the start-up can
   bring it back.


8. Band bench
=============

8.1 Looser tolerance stopped the chained runs
---------------------------------------------

Symptom
   With reltol=1e-3, six of the twelve chains of the first bench run stopped
   with "timestep too small, trouble with node vctrl" and were repeated at a
   3.2 ps step limit (band bench, tt, -40 C, first cut of the ring and
   divide-by-2). A cut-down chain stopped at 60 ps with 1e-3 and ran through
   with 1e-4.

Cause
   As in 1.6. The looser tolerance was tried to save about a quarter of the
   CPU time, and the repeats cost more than that.

Fix
   The bench keeps the project's reltol=1e-4.

8.2 Ring still moving when the read window opened
-------------------------------------------------

Symptom
   In the range search chain the ring period jumped from 171 to 213 ps at the
   step from range 3 to range 4 and then took about 1 ns to settle from 180 to
   155 ps, so the read 0.5 ns after the step failed on a 1.6 % period spread
   (band bench, tt, -40 C, search chain). With 1.3 ns to settle the same step
   still failed at 125 C, where the period went from 188 to 239 ps and was
   still 0.3 % off 2 ns later. A step from band 31 to band 0 moved the period
   by 1 % over 0.8 ns in a scratch chain.

Cause
   A range step changes the ring's mirror current, whose gate node settles
   much more slowly than a bank switch. Large band steps open and close
   several bank bits at once. The cause inside the ring was not traced
   further here.

Fix
   The range search starts every range from its own operating point. The
   chains at bands 0, 15 and 31 hold each code for 2.0 ns and read it from
   1.3 ns on. The band sweep steps one code up at a time and reads from 0.5 ns
   after each step. Every read still fails when its periods spread by more
   than 1 %.

8.3 Divide-by-2 read before it had pulled in
--------------------------------------------

Symptom
   With the divide-by-2 on the ring current, the range search read outputs of
   1.53 to 2.36 GHz against half-ring frequencies of 2.22 to 4.19 GHz, 2.5 ns
   after the enable (band bench, tt, 125 C, search runs).

Cause
   The divide-by-2 takes about 4 ns to settle after its enable (3.11), and
   the first code of every chain was read from 2.5 ns on.

Fix
   Chains that read the divide-by-2 start their first code 4 ns after the
   enable. The search and drift chains, which read the ring alone, keep 2 ns.

8.4 Carry steps of the band sweep not settled
---------------------------------------------

Symptom
   The step from band 15 to band 16 gave one period of 266 ps against 217 ps
   and the read 0.5 ns later failed on its period spread, which stopped the
   bench (band bench, tt, 125 C, sweep of range 0 at the window's high end).

Cause
   A carry changes up to five bank bits at once, so the ring and the
   divide-by-2 take longer to settle than after a single bit.

Fix
   A step that changes more than two bits is held 0.8 ns longer and read
   0.8 ns later.

8.5 Slow bands unread and divide-by-2 still pulling in at tt, -40 C
-------------------------------------------------------------------

Symptom
   On the rebuilt divide-by-2 (3.21) the bench stopped with 9 of 256 sweep
   points flagged as not locked and no tracking, minimum or overlap figure
   (band bench through signoff sim, tt, -40 C, schematic, run folder
   build/work/band/runs/base_tt_m40). In range 1 at bands 0 to 4 the output
   ran at 1.64 to 1.89 GHz and four of its reads found no whole period in
   the 0.78 ns window, as did the free-running read at band 0, 0.25 V. At
   range 1 band 8, 0.25 V, the output periods after the step from band 7
   were 577.5, 523.9, 526.9 and 527.4 ps against twice the ring's 264.9 ps,
   so the read from 1.3 ns on gave a slip of +0.57 %. The other flagged
   points follow steps of two bits or more (+0.45 % at band 6, -0.28 % at
   band 16, +0.29 % at range 2 band 2). The run took 4005 CPU s, or 6.89 s a
   simulated nanosecond.

Cause
   The read window was sized for an output of 2.3 GHz at band 0, but every
   kept range spans about a factor of two across its bands and the window's
   ends, so the lowest kept range reaches 1.64 GHz. After a step of two or
   more bank bits the rebuilt divide-by-2 pulls its phase in over more than
   2 ns, longer than the 0.5 to 1.3 ns that the sweep allows.

Fix
   Each sweep and free-running code is read over 1.5 periods of a lower
   bound of its own output: its range's search frequency times 0.6 + 0.016
   per band, against a measured 0.737 at band 0 and 1.40 at band 31. Held
   5 ns in a scratch chain (range 1, 0.25 V, tt, -40 C, schematic), the
   output periods came within 0.2 % of twice the ring's 2.0 to 2.9 ns after
   steps of two bits or more (bands 6, 8 and 16), and every one locked, so a
   step of two bits or more is now read from 2.5 ns on. In a sweep of range
   1 at 0.25 V with the new windows and the old settling, every output was
   read and only bands 6 and 14, both after two-bit steps, stayed over
   0.2 % (same conditions). With both changes the whole bench at tt, -40 C
   read every code, and all 256 sweep points locked within 0.12 % (run
   folder build/work/band/runs/fix_tt_m40). The longer holds raise its cost
   to 5377 CPU s.

8.6 Ring period spread at band 31 in a free-running chain at 125 C (open)
-------------------------------------------------------------------------

Symptom
   At tt, 125 C the bench stopped on the ring read of range 4, band 31,
   0.25 V, in its free-running chain: the ring periods from 9.33 to 9.75 ns
   were 108.2, 108.0, 108.8 and 107.7 ps rising and 108.4, 108.2, 108.5 and
   107.9 ps falling, a spread of 1.02 % against the 1 % tolerance (band
   bench through signoff sim, tt, 125 C, schematic, run folder
   build/work/band/runs/fix_tt_125). The chain had stopped once on
   "timestep too small" and run again at a 3.2 ps step limit. All 256 sweep
   points of that run had locked within 0.073 % before it stopped.

Cause
   Not traced. The periods alternate by about 0.5 ps around 108.2 ps,
   which is of the order of the edge interpolation error at a 3.2 ps step.

Fix
   Open.

8.7 Band reads after an opening bank bit ran fast
-------------------------------------------------

Symptom
   In the first run of the new bench form, with one chain a range and
   window end stepping up from band 0, the ring read at range 4, band 31,
   0.250 V gave 4.5834 GHz of half ring, while the held whole-deck lock run
   of the same point gave 4.5449 GHz, 0.84 % lower (band bench through
   signoff sim, tt, -40 C, schematic, run folder
   build/signoff/gieclk.sim.band.m40first). The held points of that run ran
   0.5 to 0.9 % under the chain at bands 15 to 31 and within 0.02 % at band
   0. A held run of bias and ring alone at the same point came to 4.5490 GHz
   after 6.5 ns, still rising by about 2e-4 a nanosecond, and the plate of
   bank bit 4 of stage 1 sat at 0.71 to 0.75 V. In a chain through bands 0,
   8, 16, 24, 28, 30 and 31 the same plate was at 0.31 V 0.5 ns after band
   31 was set and at 0.48 V 4.5 ns later, with the half ring falling from
   4.594 to 4.562 GHz (scratch decks, tt, -40 C, schematic).

Cause
   A bank switch that opens leaves its plate at ground, and the plate
   recovers towards band_d through its bias resistor and the single-fin
   band_d driver, which is shared by the three stages. For bit 4 the plate
   rose as with a time constant of about 8 ns, and while it is low the ring
   runs fast. A
   chain stepping up from band 0 opens bit 4 at band 16 and bit 3 at bands
   8 and 24, so most bands above 7 were read during a recovery. A held start
   begins with every open plate at its DC level and drifts by about 0.2 %
   over 5 ns at band 31 as the ring's swing moves the plates, so neither
   form gives the settled value exactly. The slow ring drift of 8.6 after a
   band step fits the same mechanism.

Fix
   The bench now runs two chains a range and window end, from band 31 down
   through 16 and from band 15 down through 0, each from the held operating
   point at its first band and on through a Gray code. Every step changes
   one bit, bit 4 never opens inside a chain and bit 3 never opens again. In
   a chain of all 32 bands in that order from band 31, bands 0, 16 and 31
   came within 0.05, 0.05 and 0.2 % of held runs, and band 15, read after
   bit 3 had opened again, stayed 0.57 % fast, which the split into two
   chains removes (scratch decks, tt, -40 C, schematic). The recovery time
   of the plates belongs to the ring and is left to its own design; it
   moves every band read by up to about 0.2 %.

8.8 Band bench over its CPU budget (open)
-----------------------------------------

Symptom
   With every band at both window ends in ranges 1 to 4, the bench took
   16.7 CPU minutes at 125 C (82285 time points) and 22.6 at -40 C (95129)
   against its budget of 10 a temperature (band bench through signoff sim,
   tt, schematic, run folder build/signoff/band_tt). The sweep chains took
   66 and 69 % of it and the whole-deck tracking and lock runs 23 %. With
   reads of 2.5 periods in place of 3 the -40 C run had 87221 points, 8 %
   fewer, and took 23.2 CPU minutes, its figures within 0.03 %/V of Kvco/f
   and 0.004 % of overlap of the longer reads (run folder
   build/signoff/band_tt_m40_trim).

Cause
   The deck runs at about 3.7 ps a step, set by the error control at
   reltol 1e-4, and every band needs about four ring periods to settle and
   be read. The points a CPU second of the sweep chains ranged from 56 to
   136 between runs while other benches shared the machine, and a scratch
   chain of 32 bands ran at 108 (8879 points in 82 CPU s). At 108 the
   trimmed -40 C run would take 13.5 CPU minutes. The bias block still
   holds the tap select, whose idle devices design review R40 puts at about
   a quarter of the CPU time of such decks.

   In the whole CI run of b9a1690 the bench took 9.5 and 12.5 CPU minutes
   at tt (125 and -40 C), 11.5 and 14.4 at ss and 8.5 and 11.3 at ff (run
   folder build/signoff/gieclk). Run alone at ss on the same blocks it took
   10.8 and 13.6 minutes for 92593 and 101332 points (band bench through
   signoff sim, run folder /work/runs/band/ss_0, schematic). At ss, -40 C
   the sweep chains held 80 % of the points and 67 % of the CPU time, and
   the whole-deck free-running and lock runs 12 % of the points but 26 % of
   the CPU time, at about 55 points a CPU second against 150 in the ring's
   own decks.

Fix
   The bench prints the points, CPU seconds and points a CPU second of
   every run and the total as cpu_minutes. What changed:

   - A chain reads each band over 1.6 estimated periods, on whichever kind
     of edge gives a whole period, in place of 2.5 periods that had to
     hold one whole period of each kind. A bit-0 step is read 1.0
     estimated period after the switch in place of 1.2.
   - Each chain and each held point after the search but the room points
     (8.10) takes a step limit of a fiftieth of its ring period estimate,
     never below 4 ps. In the
     slowest chain at ss, 125 C, limits of 4, 6 and 8 ps gave 4705, 3300
     and 2853 points, and the reads moved by 0.12 and 0.25 %, while the
     fastest chain at -40 C kept its points at 6 ps (scratch chain decks,
     /work/runs/band/steptest, schematic).
   - The free-running runs leave out the ring when the divide-by-2 has a
     feed of its own, and the tracking error is taken against the chain's
     reading at the same codes. The ring's reading in the old free-running
     runs had agreed with its chain within 0.06 % (/work/runs/band/ss_0).
     These runs fell from 107 to 26 CPU seconds at ss, -40 C.

   A truncation-error tolerance of 15 in place of 7 cut the fastest chain's
   points by 22 % but raised its CPU time from 22.2 to 29.0 s (same
   folder), so it is not used.

   On the divider of 3.30 the bench took the CPU time below (band bench
   through signoff sim, schematic, run folders /work/runs/band/ss_4, tt_4
   and ff_4, while five to eight other ngspice runs shared the machine).

   ====== ============ =============== ===============================
   Corner Temperature  Time points     CPU minutes (points a CPU s)
   ====== ============ =============== ===============================
   ss     -40 C        82478           10.94 (126)
   ss     125 C        75563           8.25 (153)
   tt     -40 C        70928           7.38 (160)
   tt     125 C        63158           7.43 (142)
   ff     -40 C        61614           6.50 (158)
   ff     125 C        53452           6.13 (145)
   ====== ============ =============== ===============================

   The points at ss fell by 19 and 18 % from the run of the old blocks. The
   same ss points of 3.29 took 7.93 and 6.71 minutes on a quieter machine
   (172 and 188 points a CPU second, /work/runs/band/ss_3), so ss, -40 C is
   under the budget only at 137 points a CPU second or more. The lock runs
   are now the dearest part at about 50 points a CPU second, 21 % of the CPU
   time at ss, -40 C for 8 % of the points. The row stays open for ss,
   -40 C until a whole CI gives its cost per point. After 8.10 the ff
   bench took 9.31 and 7.46 minutes for 61658 and 53452 points, at 110 and
   119 points a CPU second while the machine was busier
   (/work/runs/band/ff_5).

   The table below gives where the points go at ss, -40 C (band bench
   through signoff sim, schematic, run folder /work/runs/bandtime/ss_m40_0,
   82488 points in 346 CPU s on a quiet machine).

   ============================ ======== ======= ================
   Runs                         Points   CPU s   Points a CPU s
   ============================ ======== ======= ================
   Sweep chains, 20             63661    230.2   277
   Lock, 4 points               6397     63.0    102
   Range search, 8 points       5086     20.8    245
   Free-running, 6 points       4231     20.8    203
   Room temperature, 5 points   3113     11.0    283
   ============================ ======== ======= ================

   Inside the chains 16.0 % of the points fall between release and the
   first read, 37.9 % in the settling after each step, 42.9 % in the reads
   and 3.1 % on the switching edges. The 43 operating points take 0.4 to
   1.2 CPU s each, about 30 CPU s or 9 % of the bench.

   Lock runs with their length from the chain's reading at the same point,
   in place of the period estimate that runs up to 1.4 times long at the
   fast bands at ss, fell from 6397 to 6012 points at ss, -40 C, with every
   other run and every figure unchanged (run folder
   /work/runs/bandtime/ss_m40_1). The shorter reads hold more of the
   pull-in tail, so at ss, 125 C the three fast lock points read +0.188,
   +0.248 and +0.217 % off half the ring against +0.168, +0.216 and
   +0.197 % before (/work/runs/band/ss_4). For about 4 CPU s that narrows
   the lock check's margin to its 0.3 % from 0.08 to 0.05 %, so the lock
   runs keep the period estimate.

   The other ways to leave points out were measured and give little:

   - Read windows. At band 31 at ss the period estimate is up to 1.41
     times the true period. Estimates 2 % above the true periods would
     shorten the chains by 5.2 % of their simulated time (computed from the
     chain readings of ss_m40_0), and the settling in true periods would
     shrink with them.
   - Settling. Against the last whole period before the next switch, the
     first whole period after a switch was off by up to 1.8, 3.7, 11.4 and
     23.3 % after steps of bits 0 to 3, and the second by up to 0.45 %
     after a bit-0 step (ss_m40_0, every chain). The read after the bit-1
     step to band 12 in range 3 at the low end still lay 0.3 % from the
     period after it, so the settling cannot be cut without moving the
     band reads.
   - Start. After release the ring period creeps by 2 to 6 % in the first
     nanosecond and was still 0.25 % short 0.76 ns after the first edge in
     range 3, band 31, at the window's low end. The splitter's self-bias
     (tap_in, 0.388 down to 0.33 V) and the open bank plates (0.665 up to
     about 0.70 V) move over the same time (scratch deck
     /work/runs/bandtime/chainexp/creep.sp, schematic). Every range and
     window end needs two held starts, because bits 3 and 4 must never open
     inside a chain (8.7).
   - Lock pull-in. Read from 1.5 ns after the ring's first edge in place of
     2.0 ns, the fast lock points of /work/runs/band/ss_4 at 125 C came up
     to 2.0 % off half the ring, against the 0.3 % of the lock check.
   - Blocks. With the five buffers cut to their input stage (no N2, N3 or
     20 fF load) a lock run at range 7, band 31 kept 1826 of its 1827
     points for 8 % less CPU time, and two free-running runs took 25 % less,
     but the free-running output moved by -0.03 and -0.08 % (hand bench,
     /work/runs/bandtime/lockexp, ss, -40 C). The buffers stay whole as the
     divide-by-2's load.
   - Operating points. ngspice's noopiter cut the four operating points of
     a search deck from 2.14 to 1.42 s and one chain's from 0.85 to 0.42 s,
     but took another chain's from 0.72 to 3.28 s and a lock deck's from
     2.17 to 2.52 s (/work/runs/bandtime/chainexp), so it is not used.

   The bench therefore stands within about 5 % of the points that its reads
   need. With the shorter lock runs it took the CPU time below (band bench
   through signoff sim, schematic, run folders /work/runs/bandtime/final_ss,
   final_tt and final_ff, two ngspice runs at a time while other runs
   shared the machine).

   ====== ============ =============== =============================== ==========
   Corner Temperature  Time points     CPU minutes (points a CPU s)    Wall
   ====== ============ =============== =============================== ==========
   ss     -40 C        82103           6.99 (196)                      216 s
   ss     125 C        75286           4.71 (266)                      145 s
   tt     -40 C        70741           6.90 (171)                      214 s
   tt     125 C        62991           4.81 (218)                      157 s
   ff     -40 C        61517           5.09 (202)                      160 s
   ff     125 C        53333           4.50 (198)                      139 s
   ====== ============ =============== =============================== ==========

   At the 125 points a CPU second of the whole CI of 831ccf1 the ss,
   -40 C run would take 10.9 CPU minutes. It is under its budget at 137
   points a CPU second or more, and it reaches 8 minutes only at 171.

   In the whole CI run of d7ec60b, on the lock runs of the period estimate,
   the bench took 9.79 CPU minutes at ss, -40 C for 82488 points at 140
   points a CPU second, and 5.84 to 7.58 at the other five temperature ends
   (band bench in the whole signoff run, schematic, run folder
   build/signoff/gieclk/spec/band). In that of 61c6ca5, where every bench's
   point cost about a quarter more (1.38), it took 9.34 at ss, -40 C and
   6.58 to 8.61 at the others. Every temperature met its budget in both, ss,
   -40 C by 0.2 and 0.7 minutes.

8.9 Lock run found no operating point at ss, -40 C
--------------------------------------------------

Symptom
   The lock run at range 3, band 0, 0.237 V, the point of the lowest
   output, stopped with "Transient op failed, timestep too small" after
   gmin and source stepping had failed, five times with step limits from 4
   down to 1.64 ps, and the bench exited without its lock check (band bench
   through signoff sim, ss, -40 C, schematic, run folder
   build/signoff/band_ss_m40, deck lock0). The free-running run of the same
   point, with phase i of the divide-by-2 held low in the operating point,
   had converged.

Cause
   With the ring held still, the injected divide-by-2 has a symmetric
   operating point that Newton's method did not reach from the held ring.
   Cutting the step limit cannot help an operating point.

Fix
   The lock runs hold phase i low in the operating point as the
   free-running runs do, so the divide-by-2 starts from one side. The four
   lock points of that run then converged and locked, -0.004 to +0.081 %
   off half the ring (scratch run of the bench's lock decks on the same
   header and netlist, ss, -40 C, schematic). The whole bench has not been
   run again at ss, -40 C.

8.10 Drift read against a coarser step at ff, -40 C
---------------------------------------------------

Symptom
   The band bench at ff gave a drift of +1.504 % per 25 C at range 0,
   band 15, -40 C, against the 1.5 % row (band bench through signoff sim,
   ff, run folder /work/runs/band/ff_4, schematic). The whole CI of
   b9a1690 had read 1.491 % there.

Cause
   The room-temperature point took the step limit of its own ring period
   (4.395 ps, 8.8), while the search point that it is compared with ran at
   4 ps. A coarser step reads a ring slow by up to 0.1 %, which enters the
   drift directly.

Fix
   The room points keep the search's step limit. The bench at ff then read
   +1.499 % at range 0, -40 C and 1.453 % at 125 C, and met every row at
   both ends (band bench through signoff sim, ff, run folder
   /work/runs/band/ff_5, schematic). The margin at ff, -40 C is 0.001 %.
   The ring is not changed here; its drift moved from the 1.491 % of the
   whole CI with the lighter injection load of 3.29. The ss and tt runs of
   8.8 and 3.30 were made before this fix, with room points at step limits
   of up to 4.3 ps. Their largest drift figures, 1.035 % at ss and 1.003 %
   at tt, lie about 0.5 % inside the row.

9. Model bench
==============

9.1 Target outside the chosen band at ss and ff
-----------------------------------------------

Symptom
   At ss 0.665 V 125 C every range gave 1.536 GHz at band 15, the band search
   ended at band 31, and band 31 covers 2.269 to 2.361 GHz across the window.
   At ff 0.735 V -40 C every range gave 4.564 GHz and band 1 covers 3.532 to
   3.733 GHz. No modulus from 9.55 to 12.8 lies inside its band, so the bench
   stopped without a bandwidth or margin (model bench on the blocks of
   a465a06, ss and ff, schematic). At ss the calibration also clamped the
   pump code to 31 and set cal_fail for M = 12 and 12.8.

Cause
   The ring of a465a06 has the range ports, but its stage current does not
   follow the range code yet, so every range runs alike and the band misses
   the output range at both corners, as in 2.4.

Fix
   None in the bench. It stops wherever a target lies outside the window of
   the chosen band, because the gain of a loop that cannot lock there means
   nothing. The bandwidth and phase-margin rows at ss and ff wait for the
   ring's range current.

9.2 Band search of the bench never counted band 0
-------------------------------------------------

Symptom
   In the ff run of 9.1 every band trial ran fast and the search kept band 1
   (model bench on the blocks of a465a06, ff).

Cause
   The bench followed the first form of the logic's search, which 7.1 mended
   later.

Fix
   When the last trial is band 1 and still counts over the window, the bench
   counts band 0 as one more trial, as rtl/gieclk_search.sv now does.

9.3 Divide-by-2 read before it had started
------------------------------------------

Symptom
   With the current-fed ring and the divide-by-2 on the ring current, phase
   I gave one to three rising edges between 1.8 and 3.2 ns at every window
   point, at periods of 530 to 1790 ps against 280 to 465 ps for half the
   ring, and the bench stopped on the first point as out of lock (model
   bench on the blocks of 737f0e9, tt, schematic).

Cause
   The divide-by-2's swing loop takes about 3 ns after en to settle (3.11),
   and the bench read its lock from 1.8 ns.

Fix
   The window runs read the ring alone over 1.5 ns. One lock run a modulus,
   at mid-window in the chosen range and band, lasts 5.4 ns and reads phase
   I from 4 ns, as the divide-by-2's own bench does.

9.4 Divide-by-2 out of lock at tt (closed by 3.21)
--------------------------------------------------

Symptom
   In the lock runs at mid-window, phase I settled to a 456.9 ps period
   against 453.2 ps for half the ring at M = 9.55 (range 1, band 13), so
   0.8 % slow, and alternated between 336 and 375 ps against 287.3 ps at
   M = 12.8 (range 5, band 16). The bench stopped with no bandwidth, margin
   or spread figure (model bench on the blocks of d0f5ce2, tt, schematic).
   On the same blocks phase I ran at 1.597 GHz against 2.375 GHz for half
   the ring at ss (M = 9.55), and its swing fell to 65 mV with the ring at
   4.465 GHz at ff (M = 9.55, range 0, band 16).

Cause
   The divide-by-2's free-running frequency does not follow the ring across
   the ranges (3.14 and 3.15), so at these ranges half the ring lies
   outside its lock range.

Fix
   None in the bench, which must stop where the output is not half the ring.
   The rows wait for the divide-by-2's tracking.

9.5 Current-fed ring started after the search read began
--------------------------------------------------------

Symptom
   At ss every range search run gave one or two ring edges, the first at
   1.0 to 1.17 ns, and the bench stopped as "does not oscillate" (model
   bench on the blocks of d0f5ce2, ss, search runs of 1.3 ns read from
   0.4 ns).

Cause
   The current-fed ring waits for its bias mirror after en, which takes
   about 1 ns at ss 0.665 V 125 C. The first-cut ring started within 0.1 ns.

Fix
   Each run reads the ring from 0.4 ns after its own first full edge, and
   the search and window runs last 2.6 ns.

9.6 Ring read while its mirror still settled
--------------------------------------------

Symptom
   The bench stopped at M = 12.8 with the divide-by-2 0.60 % above half the
   ring (3.2655 against 3.2462 GHz) in the lock run at range 4, band 16
   (model bench on the blocks of dff6b93, tt, scratch run r1, schematic).
   Over the same span from 4.0 ns, phase I ran within 8e-5 of half the
   ring, so the divide-by-2 was locked and the ring read was low. In an
   8 ns run at range 6, band 15 the ring came within 2e-4 of its final
   period 4.5 ns after the enable at tt, and at range 7 about 5.5 ns after
   it at ss. The 2.6 ns search read of range 6 at tt was 2.3 % slow.

Cause
   With en rising at 50 ps, the ring's mirror and supply settle with a time
   constant of about 0.4 ns and a tail of 1e-3 over the following 2 ns. The
   bench read the ring from 0.4 ns after its first edge, and the lock run
   read the ring and phase I over different spans.

Fix
   Each ring run starts from the operating point with the ring, divide-by-2
   and bias enabled and ring1 held low by an initial condition, which is
   released at time zero. The ring is then within 1e-3 of its final period
   0.4 ns (tt, range 6) and 0.65 ns (ss, range 7) after its first edge,
   and phase I is locked within two of its periods. The ring and phase I
   are read over the same span, and the drift between the two halves of
   that span is kept. A window run that drifts more than 5e-4 stops the
   bench, and so does a range pick that the drift of a read could change.

9.7 Search run too short for the slowest range at ss
----------------------------------------------------

Symptom
   The range 0 anchor (band 15, mid-window) showed two ring edges after its
   settle, and the bench stopped as "does not oscillate" (signoff sim of the
   model bench at ss on commit d16b3ef, schematic). The ring ran at
   3.24 GHz, settled, from a first edge at 0.62 ns.

Cause
   The 1.8 ns search run was read from 0.6 ns after the first edge, which
   left 0.58 ns, less than two periods of 309 ps.

Fix
   A read must hold three periods of the ring, or of the output in a lock
   run. A run that ends sooner is repeated alone, as long as the period
   seen in it needs, and a repeat that is still short stops the bench.

9.8 Divide-by-2 read while it pulled in at ss, range 3
------------------------------------------------------

Symptom
   In the lock run at M = 9.55 (range 3, band 15, mid-window) phase I ran
   1.14 % above half the ring (2.4054 against 2.3784 GHz), and the bench
   stopped (signoff sim of the model bench at ss on commit e0f7207,
   schematic). In a 5 ns run of the same point its periods from 1.19 ns
   were 398.4, 413.4, 418.0, 419.6, 420.2 and 420.4 ps against 420.6 ps for
   twice the ring, so the divide-by-2 was pulling in, 0.6 % short at 2.4 ns
   and within 0.05 % from 3.7 ns (scratch run lockss, ss, schematic).

Cause
   At ss, 125 C and range 3 the ring settles with a time constant of about
   0.3 ns after its first edge at 0.44 ns, and the divide-by-2 follows with
   a pull-in of about 0.45 ns a step. The 2.8 ns lock run read phase I from
   0.9 ns after the first edge.

Fix
   The lock runs last 4.0 ns and read phase I, with the ring over the same
   span, from 2.0 ns after the first edge. A read from 1.7 ns left phase I
   0.55 % fast at ff, range 0, band 21 (signoff sim at ff on commit
   784053f). Their window value is read as the window ends are, over
   0.7 ns from 0.9 ns after the first edge, so that the three points of a
   window carry the same settling.

9.9 Search runs stopped at a 3 ps step limit at ff
--------------------------------------------------

Symptom
   With the search runs at a 3 ps step limit, two search decks stopped with
   "timestep too small" at ff, and one of them stopped again at 2.4, 1.92,
   1.54 and 1.23 ps, so the bench ended without a figure (signoff sim of the
   model bench at ff on commit 793e542, schematic).

Cause
   As in 1.6 and 8.1, the kit's transistors can stop a run at an edge with
   reltol 1e-3 once the step limit is loose. The runner's repeat cuts the
   step limit of the first tran line of a deck alone, so the later points of
   a deck kept 3 ps.

Fix
   The search runs keep the 2 ps step limit of the other ring runs.

9.10 Feed jitter row missed at tt (open)
----------------------------------------

Symptom
   The model bench at tt reads feed_jitter_ps = 2.30 against a row of at
   most 1.5 ps, with the feed at 2.82e-8 per root hertz relative at 1 MHz
   and 2.64e-8 at 3 MHz (runs/noise, tag tt1, range 3, band 16,
   vctrl 0.3498 V, schematic noise and sensitivity through the fitted loop).
   Tag tt2, with the longer sensitivity read, reads 2.30 ps again.
   The sensitivity reads 0.668, with 0.667 above and 0.669 below the feed,
   so the ring runs were settled and the step was small.

Cause
   The tuning share's voltage-to-current stage carries most of the noise.
   Per-device .noise of the same deck at 1 and 3 MHz (tag tt1-devices)
   gives Nvp 62 to 63 % and Rvc 19 to 21 % of the power. Rvc is 38 kohm at
   about 9 uA, and its current is mirrored about 81 times (4 fins into
   325 fins of ptune arrays at range 3), so its thermal noise alone is
   about 1.2e-8 of the whole feed. The tuning share is not filtered,
   because its path must keep its pole above 40 MHz. The fixed
   share's filters work: without Nvp and Rvc the feed would read 1.24e-8
   at 1 MHz and 1.05e-8 at 3 MHz, under the 1.5e-8 that the budget needs.

Open
   The tuning stage needs a larger current through a smaller resistor, or
   a smaller mirror ratio into the ptune arrays, at an unchanged Kvco/f.
   This is a change to the ring's tuning share, which is designed in the
   vco block. The row stays in signoff/pending until it is met.

9.11 Divide-by-2 on the gate lines read while it pulled in
----------------------------------------------------------

Symptom
   The model bench at tt stopped in its lock run at M = 9.55: "the
   divide-by-2 runs at 2.4402 GHz, +1.28% off half the ring (2.4094 GHz)
   from 2.19 ns; it is not in lock" (tag model_tt2 in runs/gatelines,
   schematic).

Cause
   The divide-by-2 of 3.36 runs 4 to 9 % above half the ring, so it pulls
   in over several output periods: 386, 402, 410 and 413 ps against 415 ps
   for two ring periods, within 0.5 % by about 3 ns.

Fix
   The lock runs of the model bench read from 3.2 ns after the first edge
   (LOCK_SETTLE) and run to 5.6 ns, and the band bench's lock runs follow
   the same constant. The model bench at tt then ran through (tag
   model_tt3).

9.12 Window ends read while the ring on its filtered feed settled
-----------------------------------------------------------------

Symptom
   The model bench at ss stopped: "M 12.0: the window run at vp 0.3325 V
   drifts -1.13e-03 over its read, more than 0.001; it has not settled",
   and the other window reads drifted by -7.3e-4 to -8.2e-4 (tag
   model_ss1 in runs/gatelines, schematic).

Cause
   The ring on the quiet feed still settles about 1 ns after its release
   from the held operating point (3.35 found the same in the range search
   deck with the divider off), and the read began 0.9 ns after the first
   edge.

Fix
   The window ends and the lock run's ring are read from 1.5 ns after the
   first edge, and the window runs end at 2.8 ns.


10. ilfd bench
==============

10.1 Three runs of the bench at one corner
------------------------------------------

Symptom
   The first ``signoff sim signoff/gieclk.toml ilfd --corner tt_0p70v_25c``
   started the bench three times at once, in folders tt_0p70v_25c,
   tt_0p70v_25c_wire_scale_1 and tt_0p70v_25c_wire_scale_2, with six
   ngspice processes between them (run tt-1, stopped by hand after 33 s).

Cause
   The rows feed_deviation and feed_drift carried ``at = { wire_scale = 1 }``.
   signoff takes that as a parameter combination of its own beside the
   corner's default, which already has wire_scale 1, so the bench ran once
   for the default rows, once for these two and once for the 2x_wire rows.
   Without -j, signoff also runs every combination side by side.

Fix
   The two rows have no at key, so they are judged at the corner's own
   wire_scale of 1 alone, and the bench runs twice a corner. Runs while
   designing use ``-j 1`` so that one bench at a time holds two ngspice
   processes.

10.2 Feed read of a file with the array currents beside the ring
----------------------------------------------------------------

Symptom
   The synthetic feed case of tests/test_ilfd.py failed with "row 1 has 10
   columns, not 6", and the feed decks of run tt-1 had written the ring and
   five array currents into one file of ten columns. The run was stopped
   before it read them.

Cause
   The ring's read (band.read_held, through model.ring_point) takes a file
   of exactly three vectors, inj_p, inj_n and vctrl.

Fix
   The feed deck writes the ring as the band bench does and the array
   currents to a second file, NAME_array.txt, and the feed read takes the
   ring's read window from the first and averages the currents of the second
   over it (run tt-2).

10.3 Down chirp not in lock before its sweep
--------------------------------------------

Symptom
   Run tt-2 at wire_scale 2 stopped with "chirp_down_fast_s0.txt: the
   divide-by-2 is not in lock before the sweep: its phase moves 0.052 output
   cycles over its last 4 edges". That chirp held its injection at -13.7 %,
   half the first chirp's slip of -27.4 %, for 3 ns before sweeping.

Cause
   Pulled in from free running at a large offset, the divide-by-2 takes
   longer than the 3 ns hold to settle its phase. At +6 % the scratch run
   s1-up2 still moved 0.048 output cycles over eight edges after 2.8 ns,
   while from its own frequency (s1-up1) it held within 0.001 after 1.4 ns.

Fix
   Every chirp now holds the injection at the divide-by-2's own frequency
   for the pull-in, then moves at the first chirp's rate to where its sweep
   begins, and sweeps on from there at its own rate. A slip on the approach
   fails the run. The same down chirp then slipped at -24.92 % at tt
   (scratch run s1-down-approach).

10.4 Pull-in longer than its hold at the slowest band
-----------------------------------------------------

Symptom
   With the approach of 2.2, run tt-3 at wire_scale 2 stopped again on the
   down chirp with a phase moving 0.200 output cycles over the last four
   edges before the sweep. That chirp ran at range 1, band 0, 0.2499 V,
   where the divide-by-2 runs at 1.73 GHz.

Cause
   The pull-in from the injection's start takes a number of output cycles,
   not a time. The phase settled within 0.001 cycles about 2.5 ns after the
   injection started at 1.73 GHz (4.3 cycles) against 1.4 ns at 2.95 GHz
   (4.1 cycles, s1-up1), so a fixed hold of 3 ns left the lock check
   inside the pull-in at the slow band.

Fix
   The hold is ten output cycles of the chirp's centre, so that the four
   edges of the lock check come after the pull-in at every band (run tt-4).

10.5 Slip of a chirp lies well past the static edge
---------------------------------------------------

Symptom
   Chirps of the injection up from the divide-by-2's own frequency slipped at
   +10.52, +9.24 and +8.48 % at 1e7, 3.5e6 and 1.25e6 a second (tt, range 3,
   band 15, mid-window, scratch runs s1-up1 to s1-up3, schematic). Even at
   the slowest rate, 47 ns of sweep, the slip moved by 0.76 % when the rate
   was cut by 2.83.

Cause
   Near the edge the locked phase sits close to the unstable one and relaxes
   ever more slowly, so a sweep passes the edge before the phase leaves. For
   a smooth phase equation the overshoot grows as the rate to the power 2/3.
   With an upper lock range of about 8 % at 2.9 GHz a rate that keeps the
   overshoot under 0.1 % would take several hundred nanoseconds to cross 1 %.

Fix
   Each edge is swept at two rates 2^(3/2) apart, whose overshoots differ by
   a factor of 2, and the edge is taken as twice the slower slip less the
   faster one. The three scratch slips give +7.96 % from the two faster
   rates and +7.72 % from the two slower ones, so the estimate still carries
   a few tenths of a percent. The first chirp of a run finds where the edge
   lies, so that the two edge chirps start halfway to it.

Open
   The extrapolation is checked against slower chirps only in the scratch
   runs above. The full sweep (make ilfd-full) measures every draw's edges
   the same way, so it checks the edges' spread over seeds, not the delay
   law.

10.6 First chirp of a seed ended short of its edge
--------------------------------------------------

Symptom
   The first make ilfd-full at tt (run full-1) stopped with
   "chirp_up_first_s1.txt: no slip up to +15.0 % of the injection over
   two; the lock edge lies beyond the chirp".

Cause
   Each draw's first chirp was centred on the nominal draw's ring at range
   3, band 15, 0.35 V. Seed 1 feeds its ring 11.5 % more current than the
   nominal draw (run tt-4), so its divide-by-2 ran about 8 % above that
   centre, and a sweep to +15 % of the centre reached only about +7 % of
   its own frequency, short of its upper edge near +9 %.

Fix
   Only the nominal draw runs the first chirps, centred on its own search.
   Every draw's edge chirps are centred on its own divide-by-2 at its worst
   tracking case, measured in the same run, and start from half the nominal
   slip and sweep to half as far again beyond it (run full-2).

10.7 Bench form reads the upper margin high (open)
--------------------------------------------------

Symptom
   At tt the full sweep (run full-2) gave a smallest upper margin of
   7.370 % over every band of range 3 with each draw's own edges, against
   8.806 % from the bench (run tt-4) and 8.324 % from the bench's six points
   with the sweep's own nominal edges.

Cause
   Two parts, both of sampling. The divide-by-2 runs slowest against the
   ring in the top bands of the middle range (seed 2, range 3, band 31,
   0.2499 V, -1.159 % against -0.284 % at the six points), and the bench
   reads band 31 only in the top range. The upper edge also moves with
   band and range: +9.116 % at range 4, band 31 against +8.17 to +8.63 %
   at range 3, bands 23 to 31, so the single edge of the bench, read where
   its own tracking is worst, is not the smallest.

Open
   Both rows still hold at tt with more than 4 % to spare. Adding bands
   0, 15 and 31 of the middle range to the bench's points costs about 3 CPU
   minutes a run over its budget of 8, so it is not done; ss and ff have
   not been swept.

10.8 Bench over its CPU budget at tt and ff (open)
--------------------------------------------------

Symptom
   In the whole CI run of 7cee03b the ilfd bench took 10.9 and 11.2 CPU
   minutes at tt and 13.3 and 13.2 at ff (wire_scale 1 and 2), against a
   budget of 8, and 7.3 and 7.8 at ss (runs/ci/record.rst, section 1,
   schematic). Its points were 106312, 105731, 117152 and 116287 at tt
   and ff, at 146 to 176 points a CPU second.

Cause
   The chirps that find the lock edges are about 61 thousand of the points
   at tt, and the first up chirp was widened to a span of 30 % (10.6), so
   that it reaches the upper edge at ff. At ff the ring runs in a lower
   range, where a held point and a chirp need more points for the same
   number of cycles.

Open
   The chirps were not shortened in this revision. A cut needs the chirp's
   rate raised while its slip stays within the static edge (10.5), which
   was not run. The whole CI stayed within its ceiling at 37.9 minutes.
   Pending ilfd_bench_cpu.
