.. ==============================================================================
..  failures.rst - design failures met on gieclk, with cause and fix
.. ==============================================================================

===================
gieclk failure log
===================

Each entry gives the symptom, the cause and the fix, and names the deck or run
that showed it. Entries are grouped by block and kept in the order met.

1. Loop bench
=============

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
------------------------------------------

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
-------------------------------------------------------

Symptom
   Changing the start phase of the fitted oscillator did not move its first
   edge (osc test deck, tt).

Cause
   The compiled model ignores the initial-condition argument of idt.

Fix
   The start value is added outside the integral.

1.4 Steep model edge into a kit gate
-------------------------------------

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
-----------------------------------------------------------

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
