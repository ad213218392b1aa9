# gieclk

gieclk is a spread-spectrum PLL clock generator IP for a system on chip, on the
ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by M =
9.6 to 12.8 (9.55 at the bottom of the spread) and delivers four quadrature
phases of a 2.4 to 3.2 GHz core clock. A three-stage current-starved ring runs
at twice the output frequency, and a tracking injection-locked divide-by-2,
which copies the ring's band code and control voltage, splits it into the four
phases. A MASH 1-1 drives a multi-modulus divider from 8 to 14, so the loop is
fractional-N and can spread down by 0.5 %.

```
 ref 250M ─►┌─────┐ up/dn ┌──────┐ icp ┌──────┐ vctrl ┌──────┐ inj± ┌──────┐ I Q IB QB ┌────────┐
            │ PFD │──────►│ pump │────►│ LPF  │──┬───►│ ring │─────►│ ILFD │──────────►│ outbuf │─► 4 × 20 fF
 fdiv ─────►└─────┘       └──────┘     └──────┘  │    └──────┘      └──────┘           └────────┘
   ▲            window comparators, precharge ◄──┘     ▲ band[4:0]     ▲ band, vctrl (copied)
   │  ┌─────────────┐   P[2:0]   ┌──────────────────────┴────────────┐
   └──│ MMD + retime│◄───────────│ logic: MASH (built), sequencer,   │
      └─────────────┘◄── I       │ band search, drift, lock, SSC     │
                                 └───────────────────────────────────┘
```

## 1. Results

The table below gives the figures of this revision. "Schematic" means the
transistor netlists of analog/ with estimated wire loads and no layout.
"Model" means the settling run, in which the ring, divide-by-2 and divider are
the phase-integrating model of model/osc.va fitted to the transistor ring at
the same corner, while the detector, pump, filter and bias stay in
transistors. No random jitter is given yet.

RESULTS_TABLE

The loop is run in the two-run form. One settling run at M = 12 with the
fitted ring gives the lock figures, and ten reference cycles with every block
in transistors, started in lock at M = 11.25 with a 100 ps reference delay,
give the divider count, the sign of the correction and the comparison with
the model. A whole settling run in transistors is estimated in section 4.

The ring covers 4.76 to 6.4 GHz at tt only. At ss and ff its range misses the
band altogether (failure log, 2.4), so the loop rows at those corners stay in
signoff/pending with that reason.

## 2. Set-up and use

Two commands do all set-up on a fresh machine. The first runs the closed loop at
the typical corner and prints its figures. The second runs every test and the
sign-off, as CI does.

```
make setup loop
bash .ci/run
```

`make test` runs pytest on the measurement code, prints signoff/pending and
then runs `signoff run signoff/gieclk.toml` whole. The hand benches of each
block are plain ngspice decks in benches/; the first line of each says how to
run it.

## 3. Sign-off

The project needs the `signoff` command (installed on the machine, see `signoff
help`). It runs the project's benches at the corners of the locked limits file
signoff/gieclk.limits.toml, which is a copy of the specification's limits and is
never edited. The last line of its output is the verdict. Only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason, and is not signed off. Every row not yet met,
and every part of the specification not yet built, stands in that file.

## 4. Bench timing

The table below gives the CPU time of each bench at the typical corner on one
core of this machine, from the runs named, with other benches running beside
them.

TIMING_TABLE

## 5. Repository

The table below gives the folders.

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit per block, and gieclk_core.sp that wires them |
| benches/ | hand benches of the blocks, plain ngspice decks |
| rtl/ | SystemVerilog logic (the MASH) |
| model/ | fitted oscillator (Verilog-A), the settling core, stand-ins, the d_cosim wrapper |
| gieclk/ | Python: deck writers, the loop bench, measurements |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review table, failure log |
