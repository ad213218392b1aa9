.. ==============================================================================
..  record.rst - runs of the ring and divide-by-2 on the gate lines
.. ==============================================================================

Runs on the netlists of commit d1995ea (first form of the quiet feed, the
divide-by-2 of failure log 3.30 on pfix and ptune), schematic.

1. Ring alone against the previous ring
=======================================

Hand decks work/ring.sp.in through work/runring.sh (bias and ring, 3.2 ns
from en, frequency of inj_p over eight periods after the fourth rise, ring
supply current over the same span). The previous ring is the vco of commit
b3496bb (work/vco_old.sp).

.. list-table::
   :header-rows: 1

   * - Tag
     - Corner, range, band, vctrl
     - Previous ring
     - This ring
   * - tt
     - tt 25 C, 3, 15, 0.35 V
     - 5.820 GHz, 4.188 mA
     - 5.875 GHz, 4.207 mA
   * - ss7
     - ss 125 C 0.665 V, 7, 31, 0.2375 V
     - 9.984 GHz, 4.387 mA
     - 11.250 GHz, 5.187 mA

At ss the previous fixed mirror drained through its enable switch, which
took about 18 % of its current at 125 C (operating points of work/op_*.sp:
101 uA against 119 uA in the fixed diode).

2. Band bench at tt
===================

`signoff sim signoff/gieclk.toml band --corner tt_0p70v_25c --at
temp=-40,125 --out build/signoff/band_tt_lines`, commit 641df94.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 125 C
   * - Lowest and highest output
     - 1.865, 4.829 GHz
     - 1.839, 5.012 GHz
   * - Smallest overlap
     - 4.82 %
     - 3.01 %
   * - Kvco/f
     - 38.63 to 42.23 %/V
     - 29.54 to 34.06 %/V
   * - Drift per 25 C towards 25 C
     - 1.333 %
     - 1.963 % (over 1.5)
   * - Tracking, bands 0, 15, 31, both ends
     - +1.07 to +4.74 %
     - -2.16 to -0.16 %
   * - CPU
     - 3.20 min
     - 3.03 min

The lock checks locked within 0.07 % of half the ring at both ends.
