# gieclk

gieclk is a spread-spectrum PLL clock generator IP for a system on chip, on the
ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by M =
9.6 to 12.8 (9.55 at the bottom of the spread) and delivers four quadrature
phases of a 2.4 to 3.2 GHz core clock. A three-stage current-starved ring runs
at twice the output frequency. Its stage current is mirrored from a bias
current times a 3-bit range code, and a 5-bit bank sets the band inside the
range. A tracking injection-locked divide-by-2, whose output arrays hang on
the ring's own filtered and tuning gate lines and take its range and band
codes, splits the ring into the four phases. A MASH 1-1 drives a multi-modulus divider from 8 to 14, so the loop is
fractional-N and can spread down by 0.5 %. The logic searches range and band,
calibrates the pump current to the ring's gain, detects lock, tracks
temperature drift by band steps, and holds its state through standby.

```
 ref 250M ─►┌─────┐ up/dn ┌──────┐ icp ┌──────┐ vctrl ┌──────┐ inj± ┌──────┐ I Q IB QB ┌────────┐
            │ PFD │──────►│ pump │────►│ LPF  │──┬───►│ ring │─────►│ ILFD │──────────►│ outbuf │─► 4 × 20 fF
 fdiv ─────►└─────┘       └──────┘     └──────┘  │    └──────┘      └──────┘           └────────┘
   ▲            window comparators, precharge ◄──┘     ▲ band, range   ▲ band, range, pfix, ptune (shared)
   │  ┌─────────────┐   P[2:0]   ┌──────────────────────┴────────────┐
   └──│ MMD + retime│◄───────────│ logic: sequencer, band search,    │◄── APB registers
      └─────────────┘◄── I       │ Kvco cal, drift, lock, MASH, SSC  │
                                 └───────────────────────────────────┘
```

## 1. Results

The tables below give the figures of this revision. "Schematic" means the
transistor netlists of analog/ with estimated wire loads and no layout.
"Model" means a behavioural loop fitted to transistor runs at the same corner.
"Hand bench" means a deck of benches/ run alone, outside the sign-off. No
random jitter is given yet. Rows not met stand in signoff/pending with their
reasons.

### 1.1 Sign-off rows

The sign-off figures below come from the whole `signoff run` of .ci/run on a
clean clone of commit 0267174 (runs/ci/record.rst, section 2). The settling
runs use the ring, the divide-by-2 and the divider fitted at the corner, with
the detector, pump, filter, bias and tap select in transistors (model). They
run until settled or to their 3 us hard end, and to 0.6 us with doubled
wires, where no settled row reads them. The step runs are every block in
transistors (schematic). The band bench reads the ring alone at both
temperature ends of each corner, and the whole deck of ring, divide-by-2 and
buffers for tracking and lock (schematic). The ilfd bench reads the
divide-by-2 and the ring's feed under five seeds of threshold mismatch
(schematic). The feed's jitter is the schematic .noise of bias and ring
integrated through the fitted loop's error transfer, an estimate from device
noise and the ring's measured sensitivity to its feed.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest output, slowest band at the window's low end, -40 / 125 C | 1.627 / 1.695 GHz | 1.637 / 1.589 GHz | 2.035 / 1.849 GHz | at most 2.38 GHz | schematic |
| Highest output, fastest band at the window's high end, -40 / 125 C | 4.869 / 4.702 GHz | 5.446 / 5.205 GHz | 4.488 / 4.479 GHz | at least 3.2 GHz | schematic |
| Smallest overlap of adjacent bands, -40 / 125 C | 4.60 / 3.97 % | 3.18 / 2.32 % | 5.63 / 4.94 % | at least 0.5 % | schematic |
| Kvco/f across the window, every range kept and band, -40 / 125 C | 37.97 to 42.63 / 34.54 to 39.22 %/V | 39.15 to 44.03 / 32.98 to 42.35 %/V | 36.33 to 40.10 / 33.13 to 36.17 %/V | 21 to 54 %/V | schematic |
| Ring drift per 25 C at fixed codes, -40 / 125 C | 0.710 / 0.641 % | 1.115 / 1.475 % | 0.948 / 1.264 % | at most 1.5 % | schematic |
| Largest free-running divide-by-2 against half the ring, -40 / 125 C | 8.66 / 2.02 % | 7.99 / 2.20 % | 8.18 / 1.40 % | at most 9 % | schematic |
| Smallest free-running divide-by-2 against half the ring, -40 / 125 C | 4.71 / 0.79 % | 4.78 / -0.40 % | 3.58 / -0.47 % | at least -0.7 % | schematic |
| Divide-by-2 lock margin below and above, worst band and seed | 13.78 / 12.38 % | 21.51 / 5.40 % | 13.67 / 11.62 % | at least 3 % | schematic |
| Same, every wire load doubled | 13.83 / 12.12 % | 21.78 / 5.26 % | 13.67 / 11.48 % | at least 3 % | schematic |
| Feed's jitter share, 10 kHz to 125 MHz, M = 12, 3.0 GHz (estimate) | 0.830 ps | 0.898 ps | 0.761 ps | at most 1.5 ps | schematic noise, model loop |
| Ring's array current against the nominal draw, worst of seeds 1 to 5 | 2.68 % (missed) | 1.92 % | 3.07 % (missed) | at most 2 % | schematic |
| Ring drift per 25 C at fixed codes, worst draw | 0.223 % | 1.346 % | 0.648 % | at most 1.5 % | schematic |
| Peak-to-peak phase error, last 20 reference cycles | 0.107 ps | 0.185 ps | 0.007 ps | at most 10 ps | model |
| Same, every wire load doubled | 1.274 ps | 0.902 ps | 0.416 ps | at most 10 ps | model |
| Output frequency error, last 20 reference cycles | 0.07 ppm | 2.60 ppm | 0.14 ppm | at most 100 ppm | model |
| Largest phase error of the last 40 cycles | 1.571 ps | 1.798 ps | 1.493 ps | at most 2 ps | model |
| Change of the 20-cycle mean, frequency, last 40 cycles | 0.371 ps, 6.67 ppm | 0.424 ps, 5.20 ppm | 0.145 ps, 4.63 ppm | 0.5 ps, 10 ppm | model |
| Divider cycles of the wrong length, transistor step run, both wire scales | 0 of 12 | 0 of 12 | 0 of 12 | 0 | schematic |
| Sign of the correction of a 100 ps step, both wire scales | +1 | +1 | +1 | +1 | schematic |
| Step response, least-squares distance of the transistor correction from the model's | 3.29 % | 5.89 % | 5.04 % | at most 20 % | model and schematic |
| Bandwidth over M = 9.55 to 12.8 and both window ends | 2.72 to 3.28 MHz | 2.66 to 3.07 MHz | 2.83 to 3.32 MHz | 2.25 to 3.75 MHz | model |
| Phase margin | 65.42 deg | 64.36 deg | 62.37 deg | at least 55 deg | model |
| Spread depth and rate | 0.5000 %, 32.004 kHz | 0.5001 %, 32.004 kHz | 0.5000 %, 32.004 kHz | 0.45 to 0.55 %, 31.68 to 32.32 kHz | model |
| Logic bench failures, reset unknowns, band-step overshoot | 0, 0, 1.230 % | | | 0, 0, at most 1.5 % | model, RTL |
| Buffer output and supply in standby, worst | 5.6e-05 V, 0.186 uA | | | 0.035 V, 1 uA | schematic |

The settling error falls to a small static offset with the
time constant of the loop's slowest pole, near the filter zero (failure log
1.32). The settled bound is judged at checks every 20 ns, and the run stops at
the first check that meets it, so its largest error and mean change sit just
under their bounds by construction. doc/lock_transient.png and
doc/tuning_fit.png are generated by gieclk/plots.py (`make plots
LOOP_RUN=...`) from the tt loop bench of the CI run of 7cee03b.

### 1.2 Block figures

The block figures below come from hand benches and scratch runs of this
revision's blocks, each named.

| Figure | Value | Run | Source |
|---|---|---|---|
| Ring current from the bias (iring), 25 C | 49.90, 39.17 and 65.78 uA at tt, ss and ff; 0.59, 0.99 and 0.56 % sigma over five seeds of bias and ring | runs/feedbias/record.rst, tag final | schematic |
| Constant-gm tail current (itail), start-up on a 10 us supply ramp | 9.98, 10.09 and 10.12 uA at tt, ss and ff, half value 6.3, 6.8 and 5.8 us into the ramp | benches/bias_startup.sp, each corner | schematic |
| Range picked at band 15 for 4.8, 5.6 and 6.4 GHz ring | 1, 3, 4 (tt), 3, 6, 7 (ss), 1, 1, 2 (ff) | benches/vco_band.sp, each corner | schematic |
| Ring band 0 (window low) to band 31 (window high), range picked for 5.6 GHz | 4.31 to 8.86 (tt), 3.99 to 9.61 (ss), 4.16 to 7.03 GHz (ff) | same | schematic |
| Ring Kvco/f across the window | 29.1 to 36.0 (tt), 26.6 to 34.9 (ss), 31.8 to 36.7 %/V (ff) | same | schematic |
| Ring supply power at the 5.6 GHz pick | 2.95 (tt), 2.76 (ss), 3.00 mW (ff) | same | schematic |
| Ring drift at band 15, mid-window, -40 to 125 C | 0.43 (tt), 0.94 (ss), 1.13 % (ff) per 25 C | same | schematic |
| Adjacent-band overlap at bands 15/16 and 30/31 | 4.5 / 3.8 (tt), 2.9 / 2.0 (ss), 6.2 / 5.7 % (ff) | same | schematic |
| Divide-by-2 free-running against half the ring, bands 0, 15 and 31 at both window ends of the ranges kept | +4.78 to +7.99 % (ss -40 C), -0.40 to +2.20 % (ss 125 C), +4.71 to +8.66 % (tt -40 C), +0.79 to +2.02 % (tt 125 C), +3.58 to +8.18 % (ff -40 C), -0.47 to +1.40 % (ff 125 C) | band bench through signoff sim, runs/track tags band_ss, band_tt, band_ff (failure log 3.37) | schematic |
| Divide-by-2 lock edges against its own frequency, chirped injection at the worst tracking case | +9.04 and -19.74 % at tt | ilfd bench, runs/gatelines tag ilfd_tt1 | schematic |
| Divide-by-2 start from the enabled operating point under injection, read within 2.2 ns | locked at tt and ff, not at ss 125 C in ranges 6 and 7 (pending ilfd_start); the band and model benches read lock from 3.2 ns and locked at every corner | benches/ilfd_start.sp, runs/gatelines tags start_tt1, start_ss1, start_ff1 (failure log 3.34, 9.11) | schematic |
| Divide-by-2 supply power | 0.85 to 2.03 mW over the ranges kept (tt, ss, ff) on the divider of failure log 3.33 | runs/ilfd/record.rst | schematic |
| Precharge of vc1, vp and vctrl to 1 mV | 45.3 to 47.5 ns (tt), 64.6 to 67.5 ns (ss), 30.4 to 32.1 ns (ff); vctrl within 0.5 mV of its tap | benches/precharge_step.sp, each corner | schematic |
| Detector width difference at +-200 ps, reset pulse at 0 ps | +198.0 / -202.1 ps, 71.2 / 73.3 ps (tt); ss and ff not rerun on this detector | benches/pfd_phase.sp loaded by the pump, tt | schematic |
| Static phase offset of detector and pump, equal kit drivers, code 20 | +0.07 (tt), +0.05 (ss), -0.51 ps (ff); at the other temperature ends -0.24 and +0.76 ps (tt -40 and 125 C), -0.74 ps (ss -40 C), +0.20 ps (ff 125 C); slope 40.13, 31.48 and 52.35 uA; at most 0.0019 fC off a straight line in skew (failure log 4.8, 4.9) | benches/pfd_offset.sp, each corner and both temperature ends | schematic |
| Filter loss with the pump idle, vp 0.35 V | 0.04 (tt), 0.08 (ss 125 C), 0.05 nA (ff) without the simulator's 1 Gohm shunts, 3.89, 3.78 and 3.90 nA with them (failure log 4.10) | operating point of benches/chargepump_match.sp with the switches off | schematic |
| Ring feed current noise relative to its current, at 1 / 3 MHz, both window ends | 1.09e-8 / 9.4e-9 (tt), 1.18e-8 / 1.11e-8 (ss), 1.16e-8 / 8.5e-9 (ff) per root hertz | runs/feedvco/record.rst, tags nF_a, nF_b, n5 | schematic |
| Ring feed at release from standby, against its settled current | -0.005 (tt), -0.042 (ss), +0.057 % (ff) | benches/feed_wake.sp, runs/gatelines tags wake_tt1, wake_ss1, wake_ff1 | schematic |
| Leakage into pfix at 125 C with every off switch | 4.9 nA (ss), 5.2 nA (ff), 0.15 and 0.10 mV across the filter resistor | runs/feedvco, tag leak5 | schematic |
| Pump up/down mismatch, code 20 | 0.0148 % (tt) | benches/chargepump_match.sp, tt | schematic |
| Divider counts every modulus 8 to 15 | up to 14 GHz | benches/mmd_count.sp, tt | schematic |
| Buffer into 20 fF | swing 0.713 V, duty 49.94 % from a symmetric input; through the divide-by-2 the outputs' duty is below 49 % at tt; edges 22 ps | benches/outbuf_drive.sp, tt | schematic |
| MASH 1-1 words against the bit-true reference and fracpll | equal at M = 9 and 11 with fractions 0.25, 0.371, 0.5 and 0.8, 400 cycles each | tests/test_mash.py (Icarus) | RTL |
| Spread profile at M = 10, 12 and 11.25 | period 7812 divider cycles (32.002 kHz), depth 0.5 % of M within one LSB, no wrap at integer M | tests/test_spread.py (Icarus) | RTL |
| Logic reset test, 33400 samples of every output bit | 0 unknown | logic bench run logic_byp (runs/logic/record.rst), Icarus | RTL |
| Logic cold starts at M = 9.55, 10.000, 12.000 and 12.8 | ranges 1, 2, 3, 4; bands 17, 12, 16, 15; pump codes 8, 9, 10, 10; band-step recharge 8 ladder codes at each (model 8.4, 7.8, 8.7, 8.8); lock flagged at cycle 30859, 30797 cycles after the start; output within 1.2 ppm of M x 250 MHz | same | model (ring fitted to the transistors at tt) |
| Feed bypass | high through the bias wait and the range trials, low from the range's choice on, high again on a restart, equal cycle for cycle to the bench's reference; ring started 14400 cycles after each fall at the end of a bias wait | same | RTL around the model |
| Calibration out of table (vctrl gain x 3.5) | difference 1071, cal_fail set, code clamped to 0, loop locked | same | model |
| Peak output overshoot after a band step | +0.98 to +1.09 % (faster, recharge 5 cycles before the switch), +0.063 to +0.078 % (slower, switch first) at the fitted gain; 1.219 % with the vctrl share raised 20 % and the largest band step (2.89 %) everywhere, against the own row's 1.5 % | same | model |
| Standby and wake | codes held, within 1 MHz 0.12 us with the model's divider started on en_div; the core has no divider enable yet, so on transistors the divider runs from the ring's enable and the first phase error at release lies anywhere in the reference period; lock flagged 5.19 us after wake; at M = 10.37 with spread on, held state and codes kept and lock flagged 5.19 us after wake | same | model |
| Spread from M = 11.000 | integer part drops to 10, mean output -4356 ppm over the last 8 us of the run | same | model |
| M written during the search, end of bank, slow slip | start-up kept at M = 12, the next start at 10; band 31 reached, end-of-bank flag set and cleared, band 30 taken again; a 0.4 % slip flagged as loss of lock after 2.03 slipped cycles | same | model |

### 1.3 Register map

The APB3 slave runs on the reference clock. pready is always high, and an
address not listed sets pslverr and reads zero.

| Offset | Name | Bits (reset value) | Access |
|---|---|---|---|
| 0x00 | CONTROL | [0] enable (1), [1] standby request (0), [2] spread enable (0), [4] range override (0), [5] band override, which also stops drift tracking (0), [6] pump code override (0) | RW |
| 0x04 | M_INT | [3:0] integer part of M (12) | RW |
| 0x08 | M_FRAC | [19:0] fraction of M (0) | RW |
| 0x0C | OVERRIDE | [2:0] range (3), [12:8] band (15), [20:16] pump code (16) | RW |
| 0x10 | DRIFT | [11:8] band switch delay in reference cycles (5; 0 acts as 1), latched when a step starts | RW |
| 0x14 | STATUS | [0] locked, [1] loss of lock, sticky, write 1 to clear, [2] cal_fail, [3] end of bank in either direction, clear once vctrl is back in the window, [4] handshake time-out, sticky, write 1 to clear, [11:8] state | RO, bits 1 and 4 W1C |
| 0x18 | CODES | [2:0] range, [12:8] band, [20:16] pump code, [28:24] vctrl code | RO |
| 0x1C | CAL_DIFF | last calibration count difference, 16-bit signed, sign-extended | RO |
| 0x20 | STEP | [5:0] band step from the search, the count difference of its last two adjacent band trials over 256 cycles, clamped to 63 (0), [12:8] recharge of one band step in ladder codes (12) | RO |

The state field reads 0 off, 1 bias, 2 start, 3 search, 4 calibration, 5
reload, 6 track, 7 digitise, 8 stopping, 9 standby, 10 wake and 11 filter
wait. M and the spread enable are taken once when a start-up begins and held
to its end, so a write during a start-up takes effect at the next one (enable
written 0, then 1). Enable resets high, so the start-up after reset runs at
M = 12.0. Between calibration and lock the sequencer stops the divider, loads
M and the spread enable with the filter back at mid-level, and releases the
pump and detector on one reference edge. The core has no divider enable yet,
so en_div drives nothing and the divider runs whenever the ring runs. Standby
keeps them. A request or acknowledge between the clock domains that waits
more than 64 reference cycles sets the handshake time-out bit, and the
sequencer carries on.

### 1.4 Start-up and feed bypass

The ring's feed is filtered twice, by 50 kohm and 40 pF at the fixed mirror's
gate and by 25 kohm and 250 pF into the fixed arrays' gate line. The logic's
output byp drives the core's port of that name, and while it is high both
filters are shorted. It is registered with the other core controls and resets
high. The table below gives the start-up that follows reset or enable written
1, in reference cycles.

| Step | State | Cycles | byp | Ring (en_osc) |
|---|---|---|---|---|
| Bias wait | 1 bias | 3200 (12.8 us) | high | off |
| Filter wait | 11 filter wait | 14400 (57.6 us) | low | off |
| Ring start | 2 start | 16 | low | on |
| Range trials, ranges 0 to 7 at band 15 | 3 search | 8 x 272 | high | on |
| Band trials | 3 search | 272 each, 5 or 6 (1360 at M = 12) | low | on |
| Calibration, reload, track to the lock flag | 4, 5, 6 | 8322, 38 and 1281 at M = 12 | low | on |

The bias wait leaves room for the constant-gm start on a slow supply. The
filter wait is 9.2 time constants of the array-gate filter at its nominal
6.25 us, and 6.4 with its resistor and capacitor both 20 % high (pending
feed_filter_wait). byp rises on the edge after the search
takes its start and falls on the edge that sets the chosen range, before the
first band trial counts. It stays low through calibration, lock, drift
tracking, standby and wake, because the feed stays biased through standby, so
a wake never waits for the filters. It is high while enable is low, so a
restart goes through the bias wait with the filters shorted again.

From the edge on which the sequencer leaves the off state to the first lock
flag, a start-up takes 30797 reference cycles (123.2 us) at every M of the
logic bench (run logic_byp of runs/logic/record.rst, RTL around the model).

A band step's recharge is computed after calibration as round(496 x S / D)
ladder codes, clamped to 31, with S the band step read by the search and D
the calibration difference. For a faster band the filter is recharged down by
that amount and the bank switches the programmed delay later. For a slower
band the bank switches first and the filter is then recharged up. Loss of lock
is flagged when the running count of divider minus reference cycles since
lock moves by two.

The pump code is calibrated from the count difference D over 4096 reference
cycles at the two window ends, with code c taken for B[c+1] < D <= B[c] and
B[k] = round(6553.6 / (k + 11.5)). gieclk/caltable.py holds the table and
writes rtl/gieclk_cal_table.svh.

## 2. Set-up and use

Two commands do all set-up on a fresh machine. The first runs the closed loop at
the typical corner and prints its figures. The second runs every test and the
sign-off, as CI does.

```
make setup loop
bash .ci/run
```

`make loop` runs the loop bench at tt with the corner's own wire loads, and
prints the bench's lines as it goes: the ring fit, then the settling run's
check every 20 ns and the step runs' placement. The settling run ends once
settled or at its 3 us hard end, as in the sign-off. The transistor step run,
19 CPU minutes at tt run alone, sets the target's time of about 22 minutes on an
idle machine. At its end each row that is not met is printed with its figure and
the key under which it stands in signoff/pending, and the target fails only on
a missed row that is not listed there.

`make test` runs pytest on the measurement code, prints signoff/pending and
then runs `signoff run signoff/gieclk.toml` whole. `make band` runs the band
bench at the three corners and both temperature ends outside the sign-off.
The hand benches of each block are plain ngspice decks in benches/; the first
line of each says how to run it.

## 3. Sign-off

The project needs the `signoff` command (installed on the machine, see `signoff
help`). It runs the project's benches at the corners of the locked limits file
signoff/gieclk.limits.toml, which is a copy of the specification's limits and is
never edited. The last line of its output is the verdict. Only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason, and is not signed off. Every row not yet met,
and every part of the specification not yet built, stands in that file.

## 4. Bench timing

The table below gives the CPU time of each bench on one core of this
machine, from the whole CI run of 2ab3aa8 (runs/ci/record.rst, section 3),
with up to eight benches running beside each other. Each budget is the
bench's simulated points times its measured cost per point.

| Bench or run | CPU time | Points and cost | Budget |
|---|---|---|---|
| loop bench, ring fit (held points) | 1.5 to 2.0 min a corner (11 to 13 decks) | 910 to 3538 points a deck, 132 to 222 a CPU second | 3 min |
| loop bench, settling run to settled (0.6 us with doubled wires) | 7.5 min at tt (56980 points, settled 0.863 us), 7.2 at ss (56399, 0.863 us), 5.8 at ff (43527, 0.643 us); 5.5, 5.3 and 5.6 min with doubled wires | 126 to 130 points per CPU second | 25 min |
| loop bench, transistor step run (step at divider edge 4) | 12.4 min at tt (33758 points), 9.3 at ss (29468), 13.9 at ff (38068); 11.3, 8.8 and 13.0 with doubled wires | 45 to 56 points per CPU second | 15 min |
| loop bench, model step run | 1.7 min at tt, 1.6 at ss, 2.1 at ff | 9340 to 10592 points, 85 to 97 per CPU second | 2 min |
| loop bench, whole, one corner | 23.3 (tt), 19.8 (ss), 23.6 (ff); 18.7, 16.1 and 20.7 with doubled wires | | 45 min |
| band bench, one temperature | 5.5 and 4.4 min at tt (-40 and 125 C), 5.4 and 5.0 at ss, 5.2 and 4.5 at ff | 62961 to 78064 points, 201 to 261 per CPU second | 10 min |
| ilfd bench, one corner and wire scale | 10.8 and 10.4 min at tt, 9.1 and 8.4 at ss, 12.6 and 12.3 at ff | 93668 to 116907 points, 155 to 187 per CPU second | 8 min |
| model bench | 3.9, 3.4 and 4.2 min at tt, ss and ff, summed over its runs | 26451 to 28380 points in ngspice and a spread run of 818 thousand model points | 10 min |
| logic bench, ten model runs | 6.8 min, summed over the runs; the Icarus reset test and the held-point ring fit print no CPU time | 14.19 million model points | 15 min with the flow |
| outbuf bench | under 0.1 min a corner | three runs of about 1.7 s | |
| whole .ci/run on a clean clone, eight cores | 35.5 min of wall time, about 234 CPU minutes of benches | | 60 min wall |

Only the model step run at ff (2.1 against 2 CPU minutes) and the ilfd bench
at every corner and wire scale (8.4 to 12.6 against 8) stayed over their
budgets (pending loop_bench_cpu and ilfd_bench_cpu). The ilfd bench's chirps,
which find the lock edges, are about 64 thousand of its 106 thousand points
at tt. A point cost about 12 % more in the CI run of 7cee03b, where the
transistor step run at ff took 15.6 CPU minutes for 38182 points.

The filter wait of the start-up (section 1.4) adds 57.6 us to each of the
logic bench's eleven start-ups, 634 us of simulated time in all. Run alone
with one ngspice process at a time (GIECLK_LOGIC_PROCESSES=1), the logic bench
took 8.2 CPU minutes, 2.2 more than a copy of the previous revision on the
same ring fit (493.9 against 359.6 CPU s, runs logic_byp and base of
runs/logic/record.rst). Its model runs cost about 0.24 CPU s a simulated
microsecond.

The whole settling run in transistors would take hours, so the loop bench uses
the two-run form, and `make settle-transistors` runs it outside CI. It was not
run to completion for this revision.

## 5. Repository

The table below gives the folders.

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit per block, and gieclk_core.sp that wires them |
| benches/ | hand benches of the blocks as plain ngspice decks, and the logic's reset testbench |
| rtl/ | SystemVerilog logic: sequencer, range and band search, Kvco calibration, lock detection, drift tracking, digitiser, APB registers, divider domain with MASH and spread profile |
| model/ | fitted oscillators (Verilog-A), the settling core, the d_cosim wrappers of the logic |
| gieclk/ | Python: deck writers, the loop, band, model and logic benches, measurements, references of the MASH, spread and calibration table |
| tests/ | pytest tests of the measurements and the logic, with their inputs and planted test bugs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review table, failure log, plots |
