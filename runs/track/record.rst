.. ==============================================================================
..  record.rst - band and ilfd bench runs on the divide-by-2 load mix
.. ==============================================================================

Runs on analog/ilfd.sp with 784 MOS fins and 6 fF passive a node (from 766
fins and 10 fF on commit 7cee03b), every other block as on that commit,
schematic. Logs are in runs/track/work (not kept in git).

1. Band bench
=============

Each corner was run as `signoff sim signoff/gieclk.toml band -j 1 --corner
CORNER --at temp=-40,125 --out build/signoff/band_NAME`. The table gives the
tracking figures it printed, in percent against half the ring.

.. list-table::
   :header-rows: 1

   * - Tag
     - Corner
     - -40 C smallest, largest
     - 125 C smallest, largest
     - Exit
   * - band_ss
     - ss_0p665v_125c
     - +4.78, +7.99
     - -0.40, +2.20
     - 0
   * - band_ff
     - ff_0p735v_m40c
     - +3.58, +8.18
     - -0.47, +1.40
     - 0
   * - band_tt
     - tt_0p70v_25c
     - +4.71, +8.66
     - +0.79, +2.02
     - 0

The other rows at ss read drift 1.12 and 1.47 %/25 C (row at most 1.5),
overlap 3.18 and 2.32 %, Kvco 33.0 to 44.0 %/V. At ff they read drift 0.95
and 1.26 %/25 C, overlap 5.63 and 4.94 %, Kvco 33.1 to 40.1 %/V. At tt they read drift 0.71 and 0.64 %/25 C,
overlap 4.60 and 3.97 %, Kvco 34.5 to 42.6 %/V.

2. Divide-by-2 bench
====================

`signoff sim signoff/gieclk.toml ilfd -j 1 --corner ss_0p665v_125c --out
build/signoff/ilfd_ss`, tag ilfd_ss, exit 0.
It printed margin_low 21.51 % and margin_high 5.40 % (rows at least 3 %),
and at wire_scale 2 margin_low 21.78 %, margin_high 5.26 %, lock edges
-23.46 and +6.06 %, tracking -0.76 to +2.20 %. Feed deviation read
1.92 % (at most 2) and feed drift 1.35 %/25 C (at most 1.5).
