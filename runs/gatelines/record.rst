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

3. Whole-design runs
====================

Each run below is `signoff sim signoff/gieclk.toml BENCH --corner ...` on
the merged blocks (schematic unless it says model), in the folder named.
The tags are those of the failure log.

.. list-table::
   :header-rows: 1

   * - Tag
     - Netlists
     - Bench, corner
     - Outcome
   * - band_ff1
     - feed of the vco branch at 19cdcaa, bias of 3d24780, divider of
       01e0b59 (latch 144, weak paths 40)
     - band, ff, -40 and 125 C
     - every row met: drift 0.308 and 0.850 %, tracking +5.31 to +8.33 %
       and +1.88 to +4.34 %, every lock check locked
   * - band_ss2, band_tt2
     - final feed, bias of 2f017f5, the same divider
     - band, ss and tt, -40 and 125 C
     - lock checks failed at ss (range 3 and 4, band 0) and tt 125 C
       (range 4, band 31, common-mode state); drift 1.513 and 1.795 % at
       ss, 0.636 % at tt -40 C
   * - model_tt1
     - the same
     - model, tt
     - lock run at M = 9.55 not locked, phase i at the ring's frequency
   * - band_ss3, band_tt3
     - latch 168 and weak paths 20 (commit abce249)
     - band, ss and tt, -40 and 125 C
     - every lock check locked; tracking +1.45 to +4.55 % and -2.95 to
       -0.94 % at ss, +1.79 to +5.62 % and -1.83 to -0.09 % at tt; drift
       1.510 and 1.795 % at ss
   * - band_ss4, band_tt4, band_ff4
     - units of 51 and 12.75 fins, 5 uA constant-gm share (commit eaaa102,
       lock reads of abce249)
     - band, every corner, -40 and 125 C
     - drift 1.115 / 1.475 % (ss), 0.710 / 0.641 % (tt), 0.948 / 1.264 %
       (ff); tracking +4.18 to +7.58 / -1.04 to +1.33 % (ss), +4.69 to
       +8.68 / +0.71 to +1.92 % (tt), +4.37 to +8.72 / +0.06 to +1.84 %
       (ff); lowest output at most 2.035 GHz, highest at least 4.479 GHz,
       overlap at least 2.32 %, Kvco/f 32.98 to 44.03 %/V; every lock
       check locked
   * - model_tt2
     - commit eaaa102 before its lock reads
     - model, tt
     - lock run at M = 9.55: phase i 1.28 % off half the ring from 2.19 ns,
       still pulling in
   * - model_tt3
     - commit eaaa102
     - model, tt
     - bandwidth 2.732 to 3.278 MHz, margin 65.44 deg, spread 0.49999 % at
       31.9985 kHz; feed at M = 12 1.049e-8 at 1 MHz and 9.04e-9 at 3 MHz
       per root hertz, feed_jitter 0.829 ps (estimate, schematic noise
       through the model loop)
   * - model_ss1
     - commit eaaa102
     - model, ss
     - window run at M = 12 drifted -1.13e-3 over its read
   * - ilfd_tt1
     - commit 02504c9
     - ilfd, tt, wire_scale 1
     - margins 13.83 % below and 12.21 % above; tracking +2.91 to +7.37 %
       over the draws; lock edges +9.04 and -19.74 % of the divide-by-2's
       own frequency; the ring's array current +2.31, +2.68, +0.58, +1.13
       and -0.35 % off the nominal draw's 4.187 mA for seeds 1 to 5; drift
       towards 50 C at most 0.223 % per 25 C; 11.0 CPU minutes
   * - loop_tt1
     - commit eaaa102
     - loop, tt, wire_scale 1
     - every row met: settled 1.653 ps, mean change 0.397 ps, 7.54 ppm,
       peak-to-peak 0.106 ps, 0.42 ppm, count 0, sign +1, agreement
       3.03 %
   * - model_ss2, model_ff1
     - commit 02504c9
     - model, ss and ff
     - bandwidth 2.662 to 3.065 MHz (ss) and 2.831 to 3.327 MHz (ff),
       margin 64.36 and 62.37 deg, spread 0.5001 and 0.5000 %;
       feed_jitter 0.898 ps (ss) and 0.761 ps (ff)
   * - ilfd_ss1, ilfd_ff1
     - commit 02504c9
     - ilfd, ss and ff
     - stopped: the ring read from 0.8 ns after release moved -2.1e-3 at ss
       (seed 5, range 3, band 0); the read now starts at 1.3 ns

4. Start from the enabled operating point
=========================================

benches/ilfd_start.sp of commit 02504c9 run from runs/gatelines/work/start_tt,
start_ss and start_ff, with the corner lines edited for ss and ff (schematic).
It reads the lock within 2.2 ns of release.

.. list-table::
   :header-rows: 1

   * - Tag
     - Corner
     - Outcome
   * - start_tt1
     - tt, 25 C
     - every check passed, exit 0
   * - start_ss1
     - ss, 125 C
     - 4 checks failed: not locked at range 6, band 15 (both window ends)
       and range 7, band 31, within the read
   * - start_ff1
     - ff, -40 C
     - every check passed, exit 0

5. Wake of the feed with the divide-by-2 on the gate lines
==========================================================

benches/feed_wake.sp of commit 7cee03b (bias, ring and divide-by-2, range 7,
band 15, mid-window) run from runs/gatelines/work/wake, with the corner line
edited for ss (0.665 V, 125 C, res_scale and cap_scale 1.2) and ff (0.735 V,
-40 C, 0.8). The figures are the ring's array current against its settled
value with the ring enabled (schematic).

.. list-table::
   :header-rows: 1

   * - Tag
     - Settled
     - Release
     - 100 ns
     - 1 us
     - Window
     - CPU
   * - wake_tt1
     - 6.403 mA
     - -0.0050 %
     - -0.0028 %
     - -0.0025 %
     - -0.0048 to -0.0025 %
     - 17.3 s, exit 0
   * - wake_ss1
     - 4.494 mA
     - -0.0425 %
     - -0.0301 %
     - -0.0274 %
     - -0.0418 to -0.0274 %
     - 12.7 s, exit 0
   * - wake_ff1
     - 8.661 mA
     - +0.0569 %
     - +0.0556 %
     - +0.0444 %
     - +0.0444 to +0.0569 %
     - 10.4 s, exit 0
