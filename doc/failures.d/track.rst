.. ==============================================================================
..  track.rst - divide-by-2 tracking against the ring over corners
.. ==============================================================================

1. Divide-by-2 tracking window wider than the rows allow
--------------------------------------------------------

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
   rows (about 0.2 % below and 0.8 % above). The latch strength and the
   weak tail paths, which carry most of that slope (3.33), were not varied
   here because of their start-up hazards (3.34, 3.36).
