# ==============================================================================
#  loop.py - loop bench: ring fit, settling run and step runs
# ==============================================================================

import dataclasses
import json
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from . import decks, mash, measure
from .decks import FREF, TREF, LoopSetup
from .ngspice import Runner, SimulationError
from .waves import WaveError, edges, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

SETTLE_MODULUS = 12.0
STEP_MODULUS = 11.25
STEP = 100e-12
STEP_CYCLES = 10
# At M = 11.25 the MASH word repeats every eight divider cycles.
MASH_PERIOD = 8
LOCK_CYCLES = 20
SETTLED_CYCLES = 40
# The divider takes the word that the MASH sets at fdiv edge k for the cycle
# that starts at edge k + 1.
RESET_WORD = 8
MASH_RESET = 1e-9
WINDOW = (0.357, 0.643)


class BenchFailure(Exception):
    """A run that shows the loop or a block not working."""


def corner_from_environment():
    try:
        return decks.Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                            root=str(ROOT), wire_scale=float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")))
    except KeyError as missing:
        sys.exit(f"loop bench: {missing} is not set; run it through signoff")
    except ValueError as error:
        sys.exit(f"loop bench: a corner value is not a number ({error})")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def series(label, values, scale, unit):
    print(f"{label} ({unit}): " + " ".join(f"{value * scale:.2f}" for value in values), flush=True)


# ------------------------------------------------------------------------------
#  Ring fit
# ------------------------------------------------------------------------------

def ring_frequencies(path, vdd, start, output=True, pull_in=1.5e-9):
    """Ring frequency from inj_p after start, and output frequency from i
    after start + pull_in, once the divide-by-2 has pulled in."""
    waves = read_wrdata(path, decks.RING_PROBES)
    # Ring and output are read over the same span, so that a ring still
    # settling does not read as a slip of the divide-by-2.
    wanted = (("inj_p", False, start + pull_in), ("i", True, start + pull_in)) if output else (("inj_p", False, start),)
    result = []
    for name, full, begin in wanted:
        time, value = waves[name]
        keep = time >= begin
        time, value = time[keep], value[keep]
        low, high = (0.3 * vdd, 0.7 * vdd) if full else np.percentile(value, [5, 95])
        if not full:
            low, high = low + 0.3 * (high - low), low + 0.7 * (high - low)
        found = edges(time, value, low, high)
        if len(found) < 3:
            raise BenchFailure(f"{path}: {name} has {len(found)} edges after {begin:g} s; it does not oscillate")
        result.append((len(found) - 1) / (found[-1] - found[0]))
    return result


class RingFit:
    """Range, band and vctrl sweep of the transistor ring and divide-by-2.

    The range is chosen as the logic does: band 15 at mid-window, the range
    whose output is nearest the target. The bank is binary-weighted, so the
    period is close to linear in the band code. Band 15 and the end band on
    the target's side give that line, and the band nearest the target is
    swept across the window.
    """

    SWEEP = np.array([0.30, 0.50, 0.70])
    SEARCH_STOP = 4e-9
    SEARCH_READ = 3e-9
    # The divide-by-2 on the current-fed ring pulls in over about 3 ns, and
    # read from 3.5 ns it was still 0.15 % off half the ring, so the sweep
    # runs longer and reads it later.
    SWEEP_STOP = 7.5e-9
    SWEEP_PULL_IN = 3.5e-9

    def __init__(self, runner, corner, stop=5e-9, start=2e-9):
        self.runner, self.corner, self.stop, self.start = runner, corner, stop, start
        self.ranged = decks.has_range(corner)
        self.middle = 0.5 * corner.vdd
        self.band15 = {}

    def measure(self, named_points, stop=None, output=True, pull_in=1.5e-9, start=None):
        """{name: [(range, band, vctrl), ...]} run side by side; {name: [(ring, output), ...]}."""
        stop = stop or self.stop
        start = start or min(self.start, stop / 2)
        self.runner.run_all({name: decks.ring_points(self.corner, points, stop, f"{name}_")
                             for name, points in named_points.items()})
        return {name: [ring_frequencies(self.runner.path(f"{name}_{index}.txt"), self.corner.vdd, start, output,
                                        pull_in)
                       for index in range(len(points))]
                for name, points in named_points.items()}

    def ranges(self, targets):
        """{target: range}; every target takes range 4 where the ring has no range port."""
        if not self.ranged:
            return {target: 4 for target in targets}
        groups = {"range_a": [0, 3, 6], "range_b": [1, 4, 7], "range_c": [2, 5]}
        # At ss the ring starts about 1.1 ns after en and settles over 2 ns more
        # (failure log 1.20), so the search reads it from 3 ns.
        found = self.measure({name: [(code, 15, self.middle) for code in codes] for name, codes in groups.items()},
                             stop=self.SEARCH_STOP, output=False, start=self.SEARCH_READ)
        for name, codes in groups.items():
            for code, point in zip(codes, found[name]):
                self.band15[code] = point[0] / 2
        for code in sorted(self.band15):
            print(f"range {code}, band 15, mid-window: output {self.band15[code] / 1e9:.4f} GHz (schematic)", flush=True)
        codes = sorted(self.band15)
        outputs = np.array([self.band15[code] for code in codes])
        return {target: codes[int(np.argmin(np.abs(outputs - target)))] for target in targets}

    def band(self, label, target, code):
        """Band nearest the target in range code, from band 15 and the end band on its side."""
        end = 31 if target > self.band15.get(code, 0.0) else 0
        points = [(code, end, self.middle)] + ([] if code in self.band15 else [(code, 15, self.middle)])
        found = self.measure({f"band_{label}": points})[f"band_{label}"]
        middle = self.band15.get(code) or found[1][1]
        far = found[0][1]
        periods = 1 / middle + (1 / far - 1 / middle) * (np.arange(32) - 15) / (end - 15)
        print(f"range {code}, output at mid-window: band 15 {middle / 1e9:.4f} GHz, band {end} {far / 1e9:.4f} GHz "
              "(schematic)", flush=True)
        return int(np.argmin(np.abs(1 / periods - target)))

    def sweep(self, label, code, band, decks_used=2):
        """(model, volts, ring) with the ring fitted around mid-window. A
        divide-by-2 whose output is not half the ring at any point stops the
        bench."""
        volts = self.SWEEP * self.corner.vdd
        points = [(code, band, volt) for volt in volts]
        split = {f"sweep_{label}_{index}": points[index::decks_used] for index in range(decks_used)}
        found = self.measure(split, stop=self.SWEEP_STOP, pull_in=self.SWEEP_PULL_IN)
        ordered = [None] * len(points)
        for index in range(decks_used):
            ordered[index::decks_used] = found[f"sweep_{label}_{index}"]
        ring, output = np.array(ordered)[:, 0], np.array(ordered)[:, 1]
        slip = np.max(np.abs(2 * output / ring - 1))
        if slip > 1e-3:
            raise BenchFailure(f"the divide-by-2 is not locked to the ring in range {code}, band {band}: its "
                               f"output is off half the ring by up to {slip:.2%} (schematic)")
        v0 = 0.5 * self.corner.vdd
        c2, c1, c0 = np.polyfit(volts - v0, ring, 2)
        return dict(c0=c0, c1=c1, c2=c2, c3=0.0, v0=v0, vmin=volts[0], vmax=volts[-1]), volts, ring

    @staticmethod
    def preset(model, volts, output_target):
        """vctrl at which the fitted output frequency equals the target, or
        None where no vctrl in the fitted range reaches it."""
        coefficients = [model["c3"], model["c2"], model["c1"], model["c0"] - 2 * output_target]
        roots = [root.real + model["v0"] for root in np.roots(coefficients) if abs(root.imag) < 1e-9]
        inside = [root for root in roots if volts[0] <= root <= volts[-1]]
        if inside:
            return min(inside, key=lambda root: abs(root - model["v0"]))
        return None


# ------------------------------------------------------------------------------
#  Waveforms of a session
# ------------------------------------------------------------------------------

def dump(session, model, name, only=None):
    """Write the probes of a stopped session to name.txt and read them back."""
    names, vectors = decks.loop_probes(model)
    if only:
        vectors = [vector for probe, vector in zip(names, vectors) if probe in only]
        names = [probe for probe in names if probe in only]
    path = session.runner.path(f"{name}.txt")
    session.command(f"wrdata {path.name} " + " ".join(vectors))
    return read_wrdata(path, names)


def rising(waves, name, vdd, after=0.0):
    time, value = waves[name]
    found = edges(time, value, 0.3 * vdd, 0.7 * vdd)
    return found[found >= after]


def sample(waves, name, times):
    time, value = waves[name]
    times = np.atleast_1d(times)
    if len(times) and (times[-1] > time[-1] or times[0] < time[0]):
        raise WaveError(f"{name} is sampled outside the run")
    return np.interp(times, time, value)


def divider_edges(waves, vdd):
    """fdiv edges that clock the MASH, the first one after its reset."""
    return rising(waves, "fdiv", vdd, MASH_RESET + 25e-12)


def words_read(waves, div, vdd):
    """The word the MASH holds after each divider edge, read 300 ps later."""
    after = div + 300e-12
    bit = [np.round(sample(waves, f"pa{index}", after) / vdd) for index in (2, 1, 0)]
    return (8 + 4 * bit[0] + 2 * bit[1] + bit[2]).astype(int)


def check_words(label, read, modulus):
    integer, fraction = mash.split(modulus)
    departures = measure.word_departures(read, mash.words(integer, fraction, len(read)))
    if len(departures):
        raise BenchFailure(f"{label}: the MASH word departs from the reference at divider edge "
                           f"{departures[0]} (read {read[departures[0]]})")


def cycle_moduli(read):
    """Length of each divider cycle k (edge k to k + 1) from the words read
    back, with the divider's one-cycle latency."""
    return np.concatenate([[RESET_WORD], read[:-1]])


def check_cosim(runner, label, div):
    """(all, at a MASH clock edge) counts of the co-simulation step-back
    warnings of a run. A step-back at a clock edge can make the MASH see the
    edge twice, which shifts every word after it, so check_words on the words
    of every edge is what fails a run whose word was changed."""
    found = measure.cosim_warnings(runner.path(f"{label}.log").read_text(errors="replace"))
    return len(found), len(measure.warnings_at_edges(found, div))


# ------------------------------------------------------------------------------
#  Settling run
# ------------------------------------------------------------------------------
# The follower holds the filter at the ladder code nearest the fitted preset
# until release, with the pump on from the start (failure log, 1.11). The
# operating point already holds vc1 and vctrl at the tap to 0.01 mV, so
# release waits only for enough divider edges to place the reference
# (1.26). A batch run up to SETTLE_PLACE gives the divider edges, which the
# settling run repeats exactly, and the reference is written into the
# settling deck so that fdiv trails it by SETTLE_OFFSET, with the detector and
# the filter released 2 ns before that edge. Moving the reference by alter in a running session stopped the run
# at later reference edges (failure log, 1.15). From SETTLE_FIRST after
# release the run is checked every SETTLE_EVERY and stops once settled, or
# once the loop no longer moves (the last 40 errors within 2 ps of each
# other, a line through the last 20 moving by at most 0.5 ps, the same mean
# change and frequency bounds). A static phase offset then stays in the
# figures and fails the settled phase row, but running on would not change
# it.

SETTLE_PLACE = 25e-9
SETTLE_RELEASE = 40e-9
SETTLE_OFFSET = 120e-12
SETTLE_FIRST = 250e-9
SETTLE_EVERY = 50e-9
# The run ends 0.6 us after release rather than at the planned 3 us, because
# each microsecond costs about 50 CPU minutes at the 5 ps limit and CI could
# not hold six runs of it. A run not settled by then prints its figures and
# leaves the settled rows to judge them.
SETTLE_END = SETTLE_RELEASE + 0.6e-6
# Limits of 10 to 25 ps stopped the run at reference edges (failure log, 1.14),
# and tighter charge tolerances that let a 20 ps limit run through cost as many
# points at the detector's edges once locked (1.23).
SETTLE_MAX_STEP = 5e-12


def ladder_code(vctrl, vdd):
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    return int(np.clip(round((vctrl - low) / (high - low) * 31), 0, 31))


def settle_state(waves, vdd, release):
    """(phase errors, divider edges up to the last reference cycle, settling
    figures or None, reason) over the reference edges since release. The
    errors are taken loosely, but the last SETTLED_CYCLES must each find a
    divider edge within half a cycle or the loop is not locked."""
    ref = rising(waves, "ref", vdd, release)
    div = rising(waves, "fdiv", vdd, release - TREF / 2)
    end = waves["fdiv"][0][-1]
    ref = ref[ref < end - TREF / 2]
    if len(ref) < SETTLED_CYCLES + 1:
        raise WaveError(f"only {len(ref)} reference edges since release")
    errors = measure.phase_errors(ref, div, TREF, strict=False)
    last = div[np.argmin(np.abs(div - ref[-1]))]
    div = div[div <= last]
    try:
        measure.phase_errors(ref[-SETTLED_CYCLES:], div, TREF)
    except WaveError as error:
        return errors, div, None, str(error)
    return errors, div, measure.settling(errors, div, TREF, SETTLED_CYCLES), ""


def place_settle(waves, vdd):
    """Reference and release times from the divider edges so far."""
    index, predicted, _ = free_divider(waves, vdd, SETTLE_MODULUS, "settle")
    reference = predicted[predicted >= SETTLE_RELEASE + 2e-9][0] - SETTLE_OFFSET
    return reference, reference - 2e-9


def settle(runner, corner, name, setup, model, max_step=SETTLE_MAX_STEP):
    """The settling run as a session; returns its figures and whether it settled."""
    vdd = corner.vdd
    names, vectors = decks.loop_probes(model)
    wanted = ["fdiv", "pa2", "pa1", "pa0"]
    control = [f"tran 0.5p {SETTLE_PLACE:.6e} 0 {max_step:.4e}",
               f"wrdata {name}_place.txt " + " ".join(vector for probe, vector in zip(names, vectors) if probe in wanted)]
    runner.run(f"{name}_place", decks.loop_deck(corner, setup, model, control))
    reference, release = place_settle(read_wrdata(runner.path(f"{name}_place.txt"), wanted), vdd)
    first = reference - np.floor((reference - SETTLE_PLACE - 0.5e-9) / TREF) * TREF
    placed = dataclasses.replace(setup, first_ref=first, release=release)
    text = decks.loop_deck(corner, placed, model)
    log = {}

    def procedure(session, step):
        check = release + SETTLE_FIRST
        session.command(f"stop when time > {check:.6e}", f"tran 0.5p {SETTLE_END:.6e} 0 {step:.4e}")
        while True:
            waves = dump(session, model, name, ["ref", "fdiv"])
            errors, div, state, why = settle_state(waves, vdd, release)
            reached = waves["fdiv"][0][-1]
            done = state is not None and (state.settled() or state.still())
            print(f"{name} at {reached * 1e9:.0f} ns: " + (why if state is None else
                  f"worst {state.worst * 1e12:.2f} ps, spread {state.spread * 1e12:.2f} ps, "
                  f"mean change {state.mean_change * 1e12:.3f} ps, drift {state.drift * 1e12:.2f} ps, "
                  f"{state.ppm:.2f} ppm"
                  + (", settled" if state.settled() else ", still" if done else "")), flush=True)
            if done or reached >= SETTLE_END * (1 - 1e-6):
                break
            check = min(check + SETTLE_EVERY, SETTLE_END)
            if check >= SETTLE_END:
                session.command("delete all", "resume")
            else:
                session.command("delete all", f"stop when time > {check:.6e}", "resume")
        log.update(release=release, reached=reached, step=step)
        return dump(session, model, name)

    waves = runner.drive(name, text, procedure, max_step)
    errors, div, state, why = settle_state(waves, vdd, log["release"])
    result = dict(errors=errors, state=state, why=why, release=log["release"], reached=log["reached"],
                  step=log["step"], start_error=errors[0], vctrl=sample(waves, "vctrl", [log["reached"]])[0])
    if state is not None:
        result["lock_phase"] = measure.lock_phase_pp(errors, LOCK_CYCLES)
        result["lock_ppm"] = measure.frequency_error_ppm(div, TREF, LOCK_CYCLES)
    clock = divider_edges(waves, vdd)
    read = words_read(waves, clock[clock < waves["fdiv"][0][-1] - 400e-12], vdd)
    check_words(name, read, SETTLE_MODULUS)
    result["words"] = len(read)
    result["cosim_warnings"] = check_cosim(runner, name, clock)
    return result


def settle_setup(model, vstar, vdd, band=0, range_code=4):
    return LoopSetup(band=band, range_code=range_code, modulus=SETTLE_MODULUS,
                     precharge_code=ladder_code(vstar, vdd), phi0=0.25)


def report_settle(result, prefix=""):
    failures = []
    series(f"{prefix}settling run, phase error of the last {SETTLED_CYCLES} cycles", result["errors"][-SETTLED_CYCLES:],
           1e12, "ps")
    figure(f"{prefix}settle_start_error_ps", result["start_error"] * 1e12)
    figure(f"{prefix}settle_end_us", result["reached"] * 1e6)
    figure(f"{prefix}settle_vctrl", result["vctrl"])
    figure(f"{prefix}settle_max_step_ps", result["step"] * 1e12)
    figure(f"{prefix}settle_words_checked", result["words"])
    figure(f"{prefix}settle_cosim_warnings", result["cosim_warnings"][0])
    figure(f"{prefix}settle_cosim_warnings_at_edges", result["cosim_warnings"][1])
    if abs(result["start_error"]) < 100e-12:
        failures.append(f"the settling run started only {result['start_error'] * 1e12:.1f} ps off")
    state = result["state"]
    if state is None:
        failures.append(f"the settling run is not locked at {result['reached'] * 1e9:.0f} ns ({result['why']})")
        return failures
    figure(f"{prefix}lock_phase_ps", result["lock_phase"] * 1e12)
    figure(f"{prefix}lock_freq_ppm", result["lock_ppm"])
    figure(f"{prefix}lock_settled_phase_ps", state.worst * 1e12)
    figure(f"{prefix}lock_mean_change_ps", state.mean_change * 1e12)
    figure(f"{prefix}lock_settled_ppm", state.ppm)
    figure(f"{prefix}lock_settled_spread_ps", state.spread * 1e12)
    figure(f"{prefix}lock_settled_drift_ps", state.drift * 1e12)
    if not state.settled():
        print(f"note: the settling run is not settled at {result['reached'] * 1e9:.0f} ns"
              + (" (it no longer moves; the largest error is its static offset)" if state.still() else "")
              + "; the settled rows judge its figures", flush=True)
    return failures


# ------------------------------------------------------------------------------
#  Step runs
# ------------------------------------------------------------------------------
# The run starts with the pump on, the detector off and vctrl preset at the
# fitted value. At STEP_PLACE the session fits the free divider edges,
# carrying the MASH pattern, and places the reference STEP behind the
# extrapolated divider edge k0, the first at or after STEP_FIRST_EDGE whose
# index is a whole number of MASH periods, so that transistor and model runs
# see the same word at the step. The detector is enabled 1 ns ahead of that
# reference edge. The corrections are taken against the free divider fitted
# again through edge k0, which the detector reaches first, so that the
# extrapolation error of the placement does not enter them.

STEP_PLACE = 22e-9
STEP_FIRST_EDGE = 8
# Edge 1 ends the reset word's cycle, and the model's word register switches
# just after its edge, which left edge 1 about 1 ps late in the model and
# its three-edge fit 5 ps off at k0 (failure log, 1.22). Both runs fit from
# edge 2. The placement at 22 ns leaves three edges from edge 2 on even where
# the divider starts last (edge 0 at 5.3 ns at ss with doubled wires).
STEP_FIT_EDGE = 2
STEP_MAX_STEP = 2e-12
# A looser reltol made the transistor run 30 % cheaper, but at ss it stopped
# where the session resumed after placing the reference (failure log, 1.24).
# The model's divider word switches every cycle, which stopped model runs at
# 5 ps at the default tolerances (1.10). A tight charge tolerance lets the
# model run take 10 ps between edges.
MODEL_STEP_MAX_STEP = 10e-12
MODEL_STEP_TOLERANCES = f"{decks.TOLERANCES} chgtol=1e-16 abstol=1e-13"
RING_START = 2e-9


def free_divider(waves, vdd, modulus, label, first_edge=0):
    """(edge index, time) of the coming divider edges, extrapolated from the
    free-running edges so far, from first_edge on, with the reference MASH
    words and the divider's latency, and the fitted clock period."""
    div = divider_edges(waves, vdd)
    read = words_read(waves, div[div < waves["fdiv"][0][-1] - 400e-12], vdd)
    moduli = cycle_moduli(read)
    usable = np.nonzero((div >= RING_START) & (np.arange(len(div)) >= first_edge))[0]
    if len(usable) < 3 or len(moduli) < usable[-1]:
        raise BenchFailure(f"{label}: {len(usable)} divider edges before {waves['fdiv'][0][-1]:g} s, too few to "
                           "place the reference")
    first = usable[0]
    start, period = measure.divider_fit(div[first:usable[-1] + 1], moduli[first:usable[-1]])
    integer, fraction = mash.split(modulus)
    words = cycle_moduli(mash.words(integer, fraction, 1024))
    predicted = start + period * np.concatenate([[0.0], np.cumsum(words[first:])])
    return np.arange(first, first + len(predicted)), predicted, period


def free_through(div, moduli, first, k0, count):
    """Free-running divider edges k0 to k0 + count - 1 from a line fitted to
    edges first to k0. moduli[k] is the length of cycle k."""
    if not 0 <= first <= k0 - 2:
        raise BenchFailure(f"edges {first} to {k0} are too few to fit the free divider")
    if len(div) <= k0 or len(moduli) < k0 + count - 1:
        raise BenchFailure(f"{len(div)} divider edges and {len(moduli)} cycle lengths do not reach edge {k0} "
                           f"and {count} cycles on")
    start, period = measure.divider_fit(div[first:k0 + 1], moduli[first:k0])
    counts = np.concatenate([[0.0], np.cumsum(moduli[first:k0 + count - 1])])
    return start + period * counts[k0 - first:]


def place_step(waves, vdd, label, k0=None):
    """The step edge k0 with its extrapolated free-running edges; k0 is the
    first whole MASH period at or after STEP_FIRST_EDGE that leaves 2 ns
    after the placement, unless given."""
    index, predicted, period = free_divider(waves, vdd, STEP_MODULUS, label, STEP_FIT_EDGE)
    if k0 is None:
        valid = (index >= STEP_FIRST_EDGE) & (index % MASH_PERIOD == 0) & (predicted >= STEP_PLACE + 2e-9)
        k0 = int(index[valid][0])
    elif predicted[index == k0][0] < waves["fdiv"][0][-1] + 2e-9:
        raise BenchFailure(f"{label}: divider edge {k0} comes too soon after the placement")
    return k0, predicted[index >= k0][:STEP_CYCLES], period


def step_run(runner, corner, name, setup, model):
    """One step run as a session; returns its corrections and checks."""
    vdd = corner.vdd
    text = decks.loop_deck(corner, setup, model, tolerances=MODEL_STEP_TOLERANCES if model else decks.TOLERANCES)
    max_step = MODEL_STEP_MAX_STEP if model else STEP_MAX_STEP
    log = {}

    def procedure(session, step):
        session.command(f"stop when time > {STEP_PLACE:.6e}", f"tran 0.5p {STEP_PLACE + 80e-9:.6e} 0 {step:.4e}")
        k0, predicted, period = place_step(dump(session, model, f"{name}_place"), vdd, name)
        reference = predicted[0] + STEP
        first = reference - np.floor((reference - STEP_PLACE - 0.3e-9) / TREF) * TREF
        end = reference + (STEP_CYCLES - 1) * TREF + 1e-9
        session.command("delete all",
                        decks.alter("ref", decks.pulse_train(corner, first)),
                        decks.alter("en_pfd", decks.level_step(corner, reference - 1e-9)),
                        f"stop when time > {end:.6e}", "resume")
        log.update(k0=k0, predicted=predicted, period=period, reference=reference, step=step)
        return dump(session, model, name)

    waves = runner.drive(name, text, procedure, max_step)
    return step_figures(runner, name, waves, model, log, vdd)


def step_figures(runner, name, waves, model, log, vdd):
    """Corrections, counts and checks of a step run from its waveforms and
    its placement (k0, predicted, reference, period, step)."""
    k0, predicted, reference = log["k0"], log["predicted"], log["reference"]
    div = divider_edges(waves, vdd)
    read = words_read(waves, div[div < waves["fdiv"][0][-1] - 400e-12], vdd)
    check_words(name, read, STEP_MODULUS)
    after = div[k0:k0 + STEP_CYCLES]
    ref = rising(waves, "ref", vdd, reference - TREF / 2)[:STEP_CYCLES]
    if len(after) < STEP_CYCLES or len(ref) < STEP_CYCLES:
        raise BenchFailure(f"{name}: {len(after)} divider and {len(ref)} reference edges after the step")
    errors = measure.phase_errors(ref, after, TREF)
    usable = np.nonzero((div >= RING_START) & (np.arange(len(div)) >= STEP_FIT_EDGE))[0]
    integer, fraction = mash.split(STEP_MODULUS)
    moduli = cycle_moduli(mash.words(integer, fraction, k0 + STEP_CYCLES))
    free = free_through(div, moduli, int(usable[0]) if len(usable) else k0, k0, STEP_CYCLES)
    corrections = measure.step_corrections(after, free)
    whole = STEP_CYCLES // MASH_PERIOD * MASH_PERIOD
    times = reference + np.array([0, whole]) * TREF - 0.5e-9
    result = dict(errors=errors, corrections=corrections, k0=k0, words=len(read), step=log["step"],
                  step_taken=ref[0] - free[0], placement_error=free[0] - predicted[0],
                  vc1_change=np.diff(sample(waves, "vc1", times)), period=log["period"],
                  cosim_warnings=check_cosim(runner, name, div))
    result["timing"] = (runner.timings[name][0], runner.cpu[name]) if name in runner.cpu else (0, 0.0)
    if not model:
        result.update(count_check(waves, div, read, vdd))
        result["ilfd_slip"] = ilfd_slip(waves, vdd)
    return result


def count_check(waves, div, read, vdd):
    """Ring edges counted in every divider cycle against its modulus."""
    clock = rising(waves, "clkdiv", vdd, div[0] - TREF)
    counts = measure.cycle_counts(clock, div[:len(read) + 1])
    moduli = cycle_moduli(read)[1:len(counts)]
    return dict(count_cycles=len(moduli), count_errors=measure.count_errors(counts[1:len(moduli) + 1], moduli))


def ilfd_slip(waves, vdd):
    """Largest relative gap between the divide-by-2 output and half the ring."""
    time, value = waves["inj_p"]
    keep = time >= RING_START
    low, high = np.percentile(value[keep], [5, 95])
    ring = edges(time[keep], value[keep], low + 0.3 * (high - low), low + 0.7 * (high - low))
    output = rising(waves, "i", vdd, RING_START + 1.5e-9)
    if len(ring) < 3 or len(output) < 3:
        raise BenchFailure("the ring or the divide-by-2 does not run in the transistor step run")
    return abs(2 * (len(output) - 1) / (output[-1] - output[0]) / ((len(ring) - 1) / (ring[-1] - ring[0])) - 1)


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def fit_modulus(fit, modulus, code, decks_used):
    """Band, fit and preset for one modulus in range code; stops the bench
    where the ring cannot reach the target."""
    label = f"m{int(modulus * 100)}"
    target = modulus * FREF
    band = fit.band(label, target, code)
    model, volts, ring = fit.sweep(label, code, band, decks_used)
    vstar = fit.preset(model, volts, target)
    if vstar is None:
        raise BenchFailure(f"the ring cannot reach M = {modulus} ({target / 1e9:.4f} GHz) in range {code}, band "
                           f"{band}: {ring[0] / 2e9:.4f} to {ring[-1] / 2e9:.4f} GHz over {volts[0]:.3f} to "
                           f"{volts[-1]:.3f} V (schematic); the loop cannot lock here")
    print(f"M = {modulus}: range {code}, band {band}, ring {ring[0] / 1e9:.4f} to {ring[-1] / 1e9:.4f} GHz over "
          f"{volts[0]:.3f} to {volts[-1]:.3f} V, preset {vstar:.4f} V (schematic)", flush=True)
    figure(f"fit_range_{label}", code)
    figure(f"fit_band_{label}", band)
    figure(f"fit_vctrl_{label}", vstar)
    figure(f"fit_kvco_ghz_per_v_{label}", model["c1"] / 2 / 1e9)
    return dict(range_code=code, band=band, model=model, vstar=vstar, volts=list(volts), ring=list(ring))


def report_timing(runner):
    for name, (points, seconds) in runner.timings.items():
        cpu = runner.cpu.get(name, 0.0)
        rate = f", {points / cpu:.0f} points per CPU second" if cpu > 0 else ""
        print(f"run {name}: {points} points, {cpu:.1f} s CPU, {seconds:.1f} s wall{rate}", flush=True)
    figure("cpu_minutes", sum(runner.cpu.values()) / 60)


def settle_chain(runner, corner, fit, code):
    fitted = fit_modulus(fit, SETTLE_MODULUS, code, decks_used=2)
    setup = settle_setup(fitted["model"], fitted["vstar"], corner.vdd)
    return fitted, settle(runner, corner, "settle", setup, fitted["model"])


def step_chain(runner, corner, fit, code, with_model=True):
    """Both step runs side by side. The model's is left out where no row
    reads the agreement (the doubled-wire runs)."""
    fitted = fit_modulus(fit, STEP_MODULUS, code, decks_used=1)
    setup = LoopSetup(band=fitted["band"], range_code=fitted["range_code"], modulus=STEP_MODULUS,
                      vctrl=fitted["vstar"], phi0=0.5)
    with ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(step_run, runner, corner, "step", setup, None)
        model = pool.submit(step_run, runner, corner, "model_step", setup, fitted["model"]) if with_model else None
        return fitted, transistors.result(), model.result() if model else None


def report_step(step_fit, stepped, modelled):
    """Step figures, transistors against the fitted model, printed as soon
    as both step runs are done."""
    runs = (("transistors", stepped),) + ((("model", modelled),) if modelled else ())
    for label, result in runs:
        series(f"phase error after the step, {label}", result["errors"], 1e12, "ps")
        series(f"correction, {label}", result["corrections"], 1e12, "ps")
        print(f"step taken, {label}: {result['step_taken'] * 1e12:.2f} ps at the reference node, free edge "
              f"{result['placement_error'] * 1e12:+.2f} ps off its placement", flush=True)
    figure("step_edge_index", stepped["k0"])
    if modelled and modelled["k0"] != stepped["k0"]:
        raise BenchFailure(f"the model run was stepped at divider edge {modelled['k0']} and the transistor run at "
                           f"{stepped['k0']}, so they see different MASH words at the step")
    figure("count_cycles", stepped["count_cycles"])
    figure("count_errors", stepped["count_errors"])
    figure("ilfd_slip_pct", stepped["ilfd_slip"] * 100)
    figure("step_vc1_change_mv", stepped["vc1_change"][0] * 1e3)
    figure("correction_sign", measure.correction_sign(stepped["vc1_change"], STEP, step_fit["model"]["c1"]))
    if modelled:
        figure("step_agreement_pct", measure.step_agreement_pct(stepped["corrections"], modelled["corrections"]))
    else:
        print("note: no model step run at this wire scale, so no agreement figure; no row reads it here", flush=True)
    checked = [result for _, result in runs]
    figure("step_words_checked", sum(result["words"] for result in checked))
    figure("step_cosim_warnings", sum(result["cosim_warnings"][0] for result in checked))
    figure("step_cosim_warnings_at_edges", sum(result["cosim_warnings"][1] for result in checked))
    for name, result in zip(("step", "model_step"), checked):
        points, seconds = result["timing"]
        print(f"run {name}: {points} points, {seconds:.1f} s CPU", flush=True)
    if stepped["ilfd_slip"] > 1e-3:
        return [f"the divide-by-2 is not locked to the ring in the step run ({stepped['ilfd_slip']:.2%})"]
    return []


def bench(runner, corner):
    """The settling chain (fit at M = 12, then the settling run) and the step
    chain (fit at M = 11.25, then both step runs) go side by side, at most
    three ngspice processes at a time."""
    failures = []
    fit = RingFit(runner, corner)
    ranges = fit.ranges([SETTLE_MODULUS * FREF, STEP_MODULUS * FREF])
    chains = {}
    with ThreadPoolExecutor(2) as pool:
        futures = {pool.submit(settle_chain, runner, corner, fit, ranges[SETTLE_MODULUS * FREF]): "settling",
                   pool.submit(step_chain, runner, corner, fit, ranges[STEP_MODULUS * FREF],
                               corner.wire_scale == 1): "step"}
        for future in as_completed(futures):
            name = futures[future]
            try:
                chains[name] = future.result()
                failures += report_settle(chains[name][1]) if name == "settling" else report_step(*chains[name])
            except (BenchFailure, WaveError, SimulationError) as error:
                failures.append(f"{name} chain: {error}")
    (runner.folder / "summary.json").write_text(json.dumps({"corner": corner.name, "vdd": corner.vdd, "fits": {
        str(modulus): chains[name][0] for name, modulus in (("settling", SETTLE_MODULUS), ("step", STEP_MODULUS))
        if name in chains}}, indent=1))
    report_timing(runner)
    return failures


def transistor_settle(runner, corner):
    """The settling run with every block in transistors, timed. It is a make
    target outside CI; no row reads it."""
    fit = RingFit(runner, corner)
    code = fit.ranges([SETTLE_MODULUS * FREF])[SETTLE_MODULUS * FREF]
    fitted = fit_modulus(fit, SETTLE_MODULUS, code, decks_used=3)
    setup = settle_setup(fitted["model"], fitted["vstar"], corner.vdd, fitted["band"], fitted["range_code"])
    result = settle(runner, corner, "settle_transistors", setup, None, max_step=STEP_MAX_STEP)
    failures = report_settle(result, "transistor_")
    report_timing(runner)
    return failures


def main():
    corner = corner_from_environment()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop"
    runner = Runner(work, osdi=[ROOT / "build" / "model" / "osc.osdi"])
    print(f"loop bench at {corner.name}, {corner.vdd} V; runs in {work}", flush=True)
    try:
        failures = (transistor_settle if "--transistor-settle" in sys.argv else bench)(runner, corner)
    except (BenchFailure, WaveError, SimulationError) as error:
        report_timing(runner)
        sys.exit(f"loop bench: {error}")
    if failures:
        sys.exit("loop bench: " + "; ".join(failures))


if __name__ == "__main__":
    main()
