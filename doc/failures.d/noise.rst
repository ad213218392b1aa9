.. ==============================================================================
..  noise.rst - failures met on the feed's jitter share
.. ==============================================================================

==========================
Feed jitter share failures
==========================

Each entry gives the symptom, the cause and the fix, and names the run that
showed it. The runs are listed in runs/noise/record.rst.

1. Feed jitter row missed at tt (open)
--------------------------------------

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
