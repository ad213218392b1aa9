.. ==============================================================================
..  ilfd.rst - divide-by-2 failures on the ring's gate lines
.. ==============================================================================

=====================================
Divide-by-2 on the ring's gate lines
=====================================

These entries continue section 3 of the failure log for the divide-by-2
whose output arrays hang on the ring's gate lines pfix and ptune (commit
d1995ea and later). Runs are named as runs/ilfd with their tag, and every
figure is from the schematic unless it says otherwise.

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
