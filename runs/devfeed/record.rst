.. ==============================================================================
..  record.rst - runs of the degenerated feed and the figures they printed
.. ==============================================================================

=====================
Degenerated feed runs
=====================

Every run below is a schematic run (transistors). Commands are given from
the worktree root, with build/venv/bin/python written as python. Operating
point runs use runs/feedvco/feedmismatch.py and runs/devfeed/feedgroups.py
at ff 0.735 V -40 C, range 1, or tt 0.70 V 25 C, range 3, band 15, vctrl at
half VDD, with offsets on the vco only. Their folders are
runs/feedvco/work/TAG. The vco copies are made by runs/devfeed/degenerate.py
from the vco of commit 7cee03b into runs/devfeed/work:

======== ===================================================== ==============
Copy     Source resistors                                      Command
======== ===================================================== ==============
d50      Npd and pfix arrays, 19.2 kohm over the fins          19200 OUT
d90      Npd and pfix arrays, 34.6 kohm over the fins          34600 OUT
d90t     as d90, plus Nvp and ptune arrays                     34600 OUT --tuning
======== ===================================================== ==============

1. Feed current over seeds
==========================

Command: python runs/feedvco/feedmismatch.py TAG CORNER [--vco COPY]. The
table gives the shift of the held feed from the nominal draw in percent.

================= ====== ======== ======= ======= ======= ======= ======= =====
Tag               Corner I0 (mA)  Seed 1  Seed 2  Seed 3  Seed 4  Seed 5  rms
================= ====== ======== ======= ======= ======= ======= ======= =====
devfeed_base_ff   ff     3.7763   +2.122  +4.237  -0.330  +0.278  -1.583  2.242
devfeed_d50_ff    ff     3.7456   +1.688  +3.092  +0.121  -0.038  -1.139  1.657
devfeed_d90_ff    ff     3.7106   +1.540  +2.666  +0.264  -0.162  -0.970  1.450
devfeed_d90t_ff   ff     3.7046   +0.895  +2.393  -0.050  +0.107  -0.740  1.191
devfeed_d90_tt    tt     3.9082   +1.703  +2.051  +0.517  +0.072  -0.781  1.264
================= ====== ======== ======= ======= ======= ======= ======= =====

2. Groups
=========

Command: python runs/devfeed/feedgroups.py ff runs/devfeed/work/vco_d90.sp
(tag devfeed_groups_ff_vco_d90). The rms over seeds 1 to 5 is 0.594 % for
the input diode, fixed mirror and fixed diode, 0.688 % for the arrays and
0.914 % for the tuning share, against 1.299, 1.286 and 0.898 % for the
committed vco (mmgroups_ff in runs/feedvco/record.rst).

================ ======= ======= ======= ======= =======
Group            Seed 1  Seed 2  Seed 3  Seed 4  Seed 5
================ ======= ======= ======= ======= =======
chain            +0.541  +0.982  +0.333  +0.387  -0.498
arrays           -0.693  +1.122  -0.704  +0.191  -0.308
tuning           +1.713  +0.553  +0.623  -0.717  -0.179
================ ======= ======= ======= ======= =======

3. ilfd bench
=============

Command: signoff sim signoff/gieclk.toml ilfd -j 1 --corner CORNER --out
build/signoff/TAG, output kept in runs/devfeed/work/TAG.log.

ilfd_tt and ilfd_ff ran the d90t vco with analog/ilfd.sp unchanged. Both
corners exited with code 1 before any row: the divide-by-2 was not in lock
before the sweep (phase moving 0.625 and 0.575 output cycles over the last
4 edges at tt, wire_scale 1 and 2, and 1.001 and 1.000 at ff). The ring's
range 3 half rate at tt read 2.8235 GHz.

ilfd_tt2 and ilfd_ff2 ran the d90t vco with the arrays of analog/ilfd.sp
given the same 34.6 kohm over the fins (degenerate() of
runs/devfeed/degenerate.py on Nrf and Nrt of the ilfd, kept as
runs/devfeed/work/ilfd_d90t.sp).
The table gives the ring's array current against the nominal draw in
percent, at wire_scale 1.

========= ======== ======= ======= ======= ======= ======= ====== ======= =========
Tag       I0 (mA)  Draw 1  Draw 2  Draw 3  Draw 4  Draw 5  Dev %  Drift   Slips %
========= ======== ======= ======= ======= ======= ======= ====== ======= =========
ilfd_tt2  4.0523   +1.162  +1.716  +0.413  +0.680  +0.029  1.7164 0.3114  +10.05 -27.83
ilfd_ff2  4.7822   +1.259  +1.783  +0.555  +0.971  +0.184  1.7826 0.3287  +10.13 -28.05
========= ======== ======= ======= ======= ======= ======= ====== ======= =========

Tracking spanned 2.893 to 6.112 % at tt and 4.021 to 9.383 % at ff. The tt
point is range 3, band 15 at 0.35 V, the ff point range 2, band 15 at
0.3675 V.

The wire_scale 2 halves of ilfd_tt2 and ilfd_ff2 were stopped before they
printed, because each bench ran two ngspice processes at once.

4. Band bench
=============

Command: signoff sim signoff/gieclk.toml band -j 1 --corner ss_0p665v_125c
--at temp=-40,125 --out build/signoff/band_ss, with the d90t vco and the
degenerated divide-by-2 of ilfd_tt2 (tag band_ss, output kept in
runs/devfeed/work/band_ss.log). A run at ff was stopped at its start to keep
two ngspice processes. The table gives the figures at each temperature.

====================== ========= ========= ===============
Figure                 -40 C     125 C     Limit
====================== ========= ========= ===============
fout_min_ghz           1.5906    1.6814    at most 2.38
fout_max_ghz           5.5504    4.9710    at least 3.2
overlap_min_pct        1.4145    0.5075    at least 0.5
kvco_min_pct_per_v     29.924    23.729    at least 21
kvco_max_pct_per_v     37.587    31.062    at most 54
drift_pct_per_25c      1.5493    1.3215    at most 1.5
tracking_error_pct     7.7552    1.1642    at most 9
tracking_min_pct       3.2705    -1.2797   at least -0.7
====================== ========= ========= ===============

band_drift and band_tracking_min were missed.
