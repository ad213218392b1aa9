.. ==============================================================================
..  record.rst - runs of the feed's jitter share
.. ==============================================================================

The feed's share is measured on the schematic of bias and ring (the .noise
deck of gieclk/feednoise.py and three ring runs from the same deck) and
integrated through the loop fitted by the model bench, so every figure here
is a model estimate from schematic noise and sensitivity unless a row says
otherwise. Hand runs were made with a short script in runs/noise/work
around gieclk.feedjitter.measure, one ngspice process at a time.

1. Model bench at tt
====================

`signoff sim signoff/gieclk.toml model --corner tt_0p70v_25c --out
build/signoff/noise_tt`, pinned to one core. Tag tt1 ran on commit 35629c8
(sensitivity read from 0.6 ns after the first edge to 2.0 ns), tag tt2 on
commit f7cebb5 (0.8 to 2.4 ns). Both took the point that the search and
the loop put at 3.0 GHz with M = 12: range 3, band 16, vctrl 0.3498 V,
pump 26.99 uA, Kvco 1.1166 GHz/V (Kvco/f 37.2 %/V).

The printed figures and run costs are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt1
     - tt2
   * - feed_jitter_ps
     - 2.30457
     - 2.30417
   * - feed_noise_1mhz
     - 2.81841e-08
     - 2.81841e-08
   * - feed_noise_3mhz
     - 2.64198e-08
     - 2.64198e-08
   * - Sensitivity d(ln f)/d(ln I), above and below
     - 0.6679 (0.6673, 0.6685)
     - 0.6678 (0.6667, 0.6689)
   * - Ring at the feed and at +5 and -5 % of it
     - 5.9970, 6.1954, 5.7948 GHz
     - 5.9977, 6.1960, 5.7954 GHz
   * - Drift of each read
     - +2.7e-4, +2.9e-4, +2.6e-4
     - +1.7e-4, +1.8e-4, +1.8e-4
   * - Held feed current
     - 4.1318 mA
     - 4.1318 mA
   * - Noise run
     - 103 points, 0.4 CPU s
     - 103 points, 0.4 CPU s
   * - Sensitivity runs
     - 3030 points, 5.6 CPU s
     - 3630 points, 6.5 CPU s

Tag tt2 also printed a bandwidth of 3.018 MHz and a margin of 65.63 deg at
the feed's point. The other rows of the bench read as before (bandwidth
2.667 to 3.258 MHz, margin at least 65.36 deg, spread depth 0.4999 %,
32.006 kHz). The ring node of each sensitivity run swings from 0 to
0.40 V, its period settles within 0.1 ps by the fourth cycle, and more
feed gives a faster ring.

The relative density of tag tt2 is 4.4e-7 at 10 kHz, 7.2e-8 at 100 kHz,
3.6e-8 at 316 kHz, 2.6e-8 to 2.8e-8 from 1 to 100 MHz and 1.7e-8 at 1 GHz.
Through the loop of tag tt2 (error transfer 0.005 at 100 kHz, 0.042 at
300 kHz, 0.32 at 1 MHz, peak 1.17 at 8.4 MHz) the variance splits by band
as follows.

.. list-table::
   :header-rows: 1

   * - Band
     - Jitter
     - Share of the variance
   * - 10 kHz to 300 kHz
     - 0.23 ps
     - 1.0 %
   * - 300 kHz to 1 MHz
     - 0.68 ps
     - 8.7 %
   * - 1 to 10 MHz
     - 1.99 ps
     - 74.8 %
   * - 10 to 125 MHz
     - 0.91 ps
     - 15.5 %

2. Noise by device at tt
========================

Tag tt1-devices is the noise deck of tag tt1 run at 1 MHz and at 3 MHz
alone with a summary of every source (`noise ... dec 1 1e6 1e6 1`, then
`print all` in the noise1 plot). The largest sources are listed below,
as a share of the noise power at the feed.

.. list-table::
   :header-rows: 1

   * - Source
     - 1 MHz
     - 3 MHz
   * - Nvp (tuning share, 4 fins into Rvc)
     - 61.8 %
     - 62.9 %
   * - Rvc (38 kohm)
     - 18.8 %
     - 21.4 %
   * - Rpf (array-gate filter)
     - 4.1 %
     - 0.5 %
   * - Nva_1 and Nva_2 (tuning amplifier pair)
     - 7.0 %
     - 7.2 %
   * - Nva_3, Nva_4, Nrf_b, Nrf_1
     - 6.5 %
     - 6.5 %

Without Nvp and Rvc the feed would read 1.24e-8 at 1 MHz and 1.05e-8 at
3 MHz.

3. Sensitivity at the other corners
===================================

The three ring runs were repeated by hand at ss 0.665 V 125 C (range 6)
and ff 0.735 V -40 C (range 1), band 16 and vctrl at half the supply,
which are guessed codes and not the bench's points, and at tt range 3,
band 16, 0.35 V, to check the read at both read lengths. Tag hand-2.0 used 0.6 to 2.0 ns, tag hand-2.4 used 0.8
to 2.4 ns. The jitter column uses the loop of tag tt1 with the corner's
filter, so it is no row figure. Ring frequency, current and jitter are
from tag hand-2.4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring
     - s, hand-2.0
     - s, hand-2.4
     - Largest drift, 2.0 and 2.4
     - 1 MHz, 3 MHz
     - Jitter
   * - ss
     - 6.305 GHz, 4.633 mA
     - 0.5571
     - 0.5576
     - +9.1e-4, +5.1e-4
     - 3.09e-8, 2.95e-8
     - 2.07 ps
   * - ff
     - 5.235 GHz, 3.787 mA
     - 0.7330
     - 0.7326
     - +2.8e-4, +2.1e-4
     - 2.51e-8, 2.26e-8
     - 2.34 ps
   * - tt
     - 5.998 GHz, 4.132 mA
     - 0.6679
     - 0.6678
     - +2.9e-4, +1.8e-4
     - 2.82e-8, 2.64e-8
     - 2.30 ps

Each sensitivity run of tag hand-2.4 cost 6.4 to 6.9 CPU s and each noise
run 0.3 to 0.4 CPU s. The model bench was not run at ss or ff.
