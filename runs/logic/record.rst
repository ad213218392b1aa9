.. ==============================================================================
..  record.rst - runs of the feed bypass work on the logic
.. ==============================================================================

==========================
Feed bypass runs
==========================

Every run below used one ngspice process at a time with one thread. The
logic bench runs were made with GIECLK_LOGIC_PROCESSES=1, which sets the
ring fit and the model runs to one deck at a time, so their CPU times are
those of an otherwise shared but uncrowded machine. Scratch folders are in
runs/logic/work (not kept in git) and bench folders in build/signoff.

1. Scratch runs
===============

The table below gives the scratch runs of the logic deck, made with
runs/logic/work/one_run.py on the fit of tests/test_logic_bench.py (a
synthetic ring, not a transistor fit) and start_writes at M = 12.

.. list-table::
   :header-rows: 1

   * - Tag
     - Command
     - Figures printed
     - Source
   * - trial
     - ``build/venv/bin/python runs/logic/work/one_run.py trial 82e-6``
     - 15.3 CPU s for 82 us; bypass high over cycles 0 to 3264 and 17681 to
       19857; filter wait from cycle 3263; analog falls at 13.06201 and
       79.43406 us; no reason from the bypass check
     - RTL in d_cosim around the model
   * - shortmeas
     - ``build/venv/bin/python runs/logic/work/one_run.py shortmeas 20e-6 2``
     - byp_fall1 = 1.306201e-05; "Error: measure byp_fall2 when(WHEN) : out
       of interval", run refused (failure log 7.9)
     - RTL in d_cosim around the model

The Icarus run of model/logic_cosim.v in runs/logic/work/wrap (tb_wrap.v,
enable written 0 at 40 ns and 1 at 104 ns, no fdiv) logged state 1 at cycle
31, state 11 at 3231, the bypass low at 3232, state 2 at 17631 and the
bypass high at 17649 (RTL).

2. Logic bench
==============

The table below gives the logic bench runs. Each was started from the
worktree's root after ``make build``.

.. list-table::
   :header-rows: 1

   * - Tag
     - Command
     - Figures printed
     - Source
   * - logic_byp1
     - ``GIECLK_LOGIC_PROCESSES=1 signoff sim signoff/gieclk.toml logic --out build/signoff/logic_byp``
       at commit a7a8e67 (folder moved to build/signoff/logic_byp1)
     - reset_samples = 33400, reset_unknowns = 0, failures = 2 (bypass_restart,
       analog falls read at +0.000 and -0.000 ns from their edges, failure log
       of the bypass, 4), band_step_overshoot_pct = 1.2192, cpu_s = 478.2;
       exit 1
     - RTL, model
   * - logic_byp2
     - the same at commit f2f0d9a (folder moved to build/signoff/logic_byp2)
     - reset_unknowns = 0, failures = 0, band_step_overshoot_pct = 1.2192,
       cpu_s = 483.4
     - RTL, model
   * - logic_byp
     - ``GIECLK_LOGIC_PROCESSES=1 signoff sim signoff/gieclk.toml logic --out build/signoff/logic_byp``
       at commit 70e5acf
     - reset_samples = 33400, reset_unknowns = 0, failures = 0,
       band_step_overshoot_pct = 1.2192, cpu_s = 493.9; rows logic_bench,
       logic_reset and logic_band_step_overshoot met
     - RTL, model
   * - base
     - ``build/venv/bin/python -m gieclk.logic_bench --folder runs/logic/work/base_run``
       from runs/logic/work/base, a ``git archive`` of 641df94 (no bypass)
       with its two run counts set to one, built with its own Makefile
     - reset_samples = 19000, reset_unknowns = 0, failures = 1 (cold_9p55,
       one XSPICE time-behind warning, failure log 7.11),
       band_step_overshoot_pct = 1.2200, cpu_s = 359.6; exit 1
     - RTL, model

In logic_byp every case passed. The bypass lines read "bypass high over
cycles 0 to 3264, 17681 to 19857; filter waits from cycles 3263" for the
cold_12 run and "0 to 3204, 17621 to 19797, 32406 to 35622, 50039 to 52215;
filter waits from cycles 3203, 35621" for m_write, whose restart is written
at 129.6 us. Every cold start flagged lock at cycle 30859, 30797 cycles after
the sequencer left the off state on cycle 62, and m_write at cycle 30799 from
reset. Its model runs took:

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
   * - cold_9p55, cold_10, cold_12p8, cal_fail
     - 126.6 us each
     - 30.6, 27.6, 30.0, 29.1 s
   * - cold_12
     - 199.6 us
     - 49.7 s
   * - spread
     - 137.6 us
     - 31.9 s
   * - m_write
     - 256.2 us
     - 61.1 s
   * - standby_spread
     - 157.6 us
     - 41.4 s
   * - bank_end
     - 183.6 us
     - 44.9 s
   * - overshoot
     - 179.6 us
     - 43.9 s

The model runs come to 390.2 CPU s for 1621 us of simulated time, about
0.24 CPU s a simulated microsecond. The filter waits add 57.6 us to each of
the eleven start-ups of the bench, 634 us in all, and the whole bench took
134 CPU s (37 %) more than the base run on the same ring fit (493.9 against
359.6 CPU s). The base run's ring fit, its cases other than cold_9p55 and its
overshoot (1.2200 against 1.2192 %) agree with logic_byp, so the other
figures that moved from those of the README's earlier runs follow the ring
fit of the rewired decks, not the bypass.

3. Tests
========

``make pytest`` at commit 4086827 gave 530 passed in 35.4 s, among them
the Icarus reset test of the design, the bypass against its reference
through a restart in tests/cases/tb_logic_loop.sv, the planted bypass held
through the band search (tests/cases/bypass_held_through_search.patch),
which fails that comparison, and the search's eight range trials (RTL).
``verilator --lint-only -Wall`` of rtl/*.sv with top gieclk_logic, and of
model/logic_cosim.v with rtl/*.sv, printed the same warnings before and
after the bypass (2 and 5, none on the new lines).
