.. ==============================================================================
..  devfeed.rst - failures of the source-degenerated ring feed
.. ==============================================================================

Degenerated ring feed
=====================

Source resistors were tried on the feed devices to lower the array current's
sensitivity to threshold offsets without more current. With gm*R near 1, a
threshold offset moves the current by (gm/I) dVt / (1 + gm*R), about half
the undegenerated figure. Runs are listed in runs/devfeed/record.rst, and
every figure below is schematic.

Feed deviation over 2 % at ff with the ring's chain and arrays degenerated
--------------------------------------------------------------------------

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

Divide-by-2 out of lock on the degenerated gate lines
-----------------------------------------------------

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

Band drift and divide-by-2 tracking missed at ss
------------------------------------------------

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
