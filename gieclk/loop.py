# ==============================================================================
#  loop.py - loop bench: ring fit, settling run and step runs
# ==============================================================================

import dataclasses
import json
import os
import pathlib
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from . import caltable, decks, mash, measure
from . import model as model_bench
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
WINDOW = model_bench.WINDOW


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
# The ring is fitted as the model bench fits it (gieclk/model.py): range
# search on a curve through three ranges, band search on the band line, and
# runs at both window ends and mid-window, each read as the model bench
# reads it. Here every point is its own deck from a held operating point,
# without the divider, and RING_DECKS decks run side by side.

RING_DECKS = 3
# At ss with doubled wires the divide-by-2's first output edge came 2.4 ns
# after the ring's from a held start, so the model bench's lock read from
# 2 ns found it still short (failure log 1.29). The loop bench's lock runs
# read it from LOCK_READ after the ring's first edge.
LOCK_STOP = 7.0e-9
LOCK_READ = 4.0e-9


class HeldRing:
    """The model bench's Ring, measure() and measure_kinds(), on one
    decks.ring_point deck a point."""

    def __init__(self, runner, corner, width=RING_DECKS):
        self.runner, self.corner, self.width = runner, corner, width
        self.found, self.decks, self.names = {}, 0, []

    def measure(self, points, kind="search"):
        return self.measure_kinds({kind: points})[kind]

    def measure_kinds(self, requests):
        wanted = {}
        for kind, points in requests.items():
            for point in sorted(set(points)):
                if (point, kind) not in self.found:
                    stop = LOCK_STOP if kind == "lock" else model_bench.RUNS[kind]["stop"]
                    wanted[f"ring_{kind}{self.decks}"] = (kind, point, stop)
                    self.decks += 1
        short = self.run(wanted)
        longer = {f"{name}_long": (kind, point, stop) for name, (kind, point, stop) in short.items()}
        for name, (_, _, stop) in longer.items():
            print(f"note: {name[:-5]} ran too short for its read; run again for {stop * 1e9:.2f} ns", flush=True)
        if self.run(longer):
            raise BenchFailure(f"a ring run stayed too short for its read at {', '.join(longer)}")
        return {kind: {point: self.found[(point, kind)] for point in points} for kind, points in requests.items()}

    def run(self, wanted):
        """Run {name: (kind, point, stop)}; {name: (kind, point, stop needed)} of the runs too short for their read."""
        self.names += list(wanted)
        texts = {name: decks.ring_point(self.corner, point, stop, model_bench.RUNS[kind]["reltol"], f"{name}.txt")
                 for name, (kind, point, stop) in wanted.items()}
        with ThreadPoolExecutor(self.width) as pool:
            futures = [pool.submit(self.runner.run, name, text) for name, text in texts.items()]
        for future in futures:
            future.result()
        short = {}
        for name, (kind, point, _) in wanted.items():
            settings = model_bench.RUNS[kind]
            try:
                found = model_bench.ring_point(self.runner.path(f"{name}.txt"), settings["settle"],
                                               lock=kind == "lock", span=settings["span"], lock_settle=LOCK_READ)
            except model_bench.ShortRun as error:
                short[name] = (kind, point, np.ceil(error.stop / 0.1e-9) * 0.1e-9)
                continue
            self.found[(point, kind)] = found[:3]
        return short


def pump_pick(polynomial, vdd, modulus):
    """(count difference, pump code, cal_fail) that the calibration takes from
    the fitted ring: divider cycles counted over caltable.CYCLES reference
    cycles at each window end, as the logic precharges and counts them."""
    levels = np.array(WINDOW) * vdd
    ring = [ring_frequency(polynomial, level) for level in levels]
    if not all(np.isfinite(value) and value > 0 for value in ring):
        raise BenchFailure(f"the fitted ring gives {ring[0]:.4g} and {ring[1]:.4g} Hz at the window ends")
    low, high = (model_bench.count(value / 2, modulus, caltable.CYCLES) for value in ring)
    difference = high - low
    if difference <= 0:
        raise BenchFailure(f"the fitted ring counts {low} at the low window end and {high} at the high end, so "
                           "its gain does not correct the loop")
    code, failed = caltable.pump_code(difference)
    return difference, code, failed


def ring_frequency(polynomial, vctrl):
    offset = vctrl - polynomial["v0"]
    return polynomial["c0"] + offset * (polynomial["c1"] + offset * (polynomial["c2"] + offset * polynomial["c3"]))


def fit_ring(runner, corner, moduli=(SETTLE_MODULUS, STEP_MODULUS)):
    """{modulus: fit} with the ring polynomial, the preset and the
    calibrated pump code."""
    model_bench.held_net(pathlib.Path(corner.netlist).read_text())
    ring = HeldRing(runner, corner)
    fits = model_bench.fit_moduli(ring, corner, moduli)
    missed = model_bench.unreachable(fits)
    if missed:
        raise BenchFailure("; ".join(missed) + " (schematic); the loop cannot lock there")
    found = {}
    for fit in fits:
        label = fit.label
        polynomial = model_bench.ring_polynomial(fit)
        vstar = model_bench.preset(polynomial, fit.modulus * FREF)
        difference, code, failed = pump_pick(polynomial, corner.vdd, fit.modulus)
        print(f"M = {fit.modulus}: range {fit.range_code}, band {fit.band}, output {fit.outputs[0] / 1e9:.4f} to "
              f"{fit.outputs[-1] / 1e9:.4f} GHz over {fit.volts[0]:.4f} to {fit.volts[-1]:.4f} V, preset "
              f"{vstar:.4f} V, count difference {difference}, pump code {code}"
              + (" (cal_fail, clamped as the logic clamps it)" if failed else "") + " (schematic)", flush=True)
        figure(f"fit_range_{label}", fit.range_code)
        figure(f"fit_band_{label}", fit.band)
        figure(f"fit_vctrl_{label}", vstar)
        figure(f"fit_kvco_ghz_per_v_{label}", polynomial["c1"] / 2 / 1e9)
        figure(f"fit_count_difference_{label}", difference)
        figure(f"fit_pump_code_{label}", code)
        found[fit.modulus] = dict(range_code=fit.range_code, band=fit.band, model=polynomial, vstar=vstar,
                                  volts=list(fit.volts), ring=[2 * output for output in fit.outputs],
                                  difference=difference, code=code, cal_fail=failed)
    cpu = sum(runner.cpu.get(name, 0.0) for name in ring.names)
    print(f"ring fit: {len(ring.names)} held decks, {cpu:.1f} CPU s", flush=True)
    return found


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
# vp, vc1 and vctrl start at the fitted preset by initial condition, the pump
# runs from the start at the calibrated code, and the detector waits for
# release. A batch run up to SETTLE_PLACE gives the divider edges, which the
# settling run repeats exactly, and the reference is written into the
# settling deck so that fdiv trails it by SETTLE_OFFSET, with the detector
# released 2 ns before that edge. Moving the reference by alter in a running
# session stopped the run at later reference edges (failure log, 1.15). From
# SETTLE_FIRST after release the run is checked every SETTLE_EVERY, each
# check 1 ns after a reference edge, and it stops once settled or at its hard
# end.

SETTLE_PLACE = 17e-9
SETTLE_RELEASE = 20e-9
SETTLE_OFFSET = 120e-12
SETTLE_FIRST = 300e-9
SETTLE_EVERY = 20e-9
SETTLE_HARD_END = 3e-6
# No settled row reads the doubled-wire runs (they read lock_phase, the
# count and the sign), so there the run ends 0.6 us after release, when the
# 20-cycle peak-to-peak error has long been within its row.
SETTLE_HARD_END_WIDE = 0.6e-6
# The fitted divider bounds the step to 2 ps at its edges and to 5 ps from
# 200 ps before a rising edge to 300 ps after it, where the detector and pump
# switch (model/osc_edge.va). This limit holds only between those windows.
# A uniform 10 to 25 ps limit stopped the run at kit gates (failure log 1.14,
# 1.23), and 100 ps stopped it after the first rising edge (1.30).
SETTLE_MAX_STEP = 50e-12


def hard_end(corner):
    return SETTLE_HARD_END if corner.wire_scale == 1 else SETTLE_HARD_END_WIDE


def settle_state(waves, vdd, release, check):
    """measure.settled_at over the reference edges since release."""
    ref = rising(waves, "ref", vdd, release)
    div = rising(waves, "fdiv", vdd, release - TREF / 2)
    return measure.settled_at(ref, div, TREF, check, SETTLED_CYCLES)


def place_settle(waves, vdd):
    """Reference and release times from the divider edges so far."""
    index, predicted, _ = free_divider(waves, vdd, SETTLE_MODULUS, "settle")
    reference = predicted[predicted >= SETTLE_RELEASE + 2e-9][0] - SETTLE_OFFSET
    return reference, reference - 2e-9


def settle(runner, corner, name, setup, model_fit, max_step=SETTLE_MAX_STEP):
    """The settling run as a session; returns its figures and whether it settled."""
    vdd = corner.vdd
    names, vectors = decks.loop_probes(model_fit)
    wanted = ["fdiv", "pa2", "pa1", "pa0"]
    control = [f"tran 0.5p {SETTLE_PLACE:.6e} 0 {max_step:.4e}",
               f"wrdata {name}_place.txt " + " ".join(vector for probe, vector in zip(names, vectors) if probe in wanted)]
    runner.run(f"{name}_place", decks.loop_deck(corner, setup, model_fit, control))
    reference, release = place_settle(read_wrdata(runner.path(f"{name}_place.txt"), wanted), vdd)
    first = reference - np.floor((reference - SETTLE_PLACE - 0.5e-9) / TREF) * TREF
    placed = dataclasses.replace(setup, first_ref=first, release=release)
    text = decks.loop_deck(corner, placed, model_fit)
    last = measure.check_time(first, TREF, release + hard_end(corner))
    print(f"{name}: release at {release * 1e9:.3f} ns, reference {SETTLE_OFFSET * 1e12:.0f} ps ahead of fdiv, "
          f"hard end {(last - release) * 1e6:.3f} us after release"
          + ("" if corner.wire_scale == 1 else f" (wire_scale {corner.wire_scale:g}, where no settled row reads it)"),
          flush=True)
    log = {}

    def procedure(session, step):
        check = measure.check_time(first, TREF, release + SETTLE_FIRST)
        session.command(f"stop when time > {check:.9e}", f"tran 0.5p {last + 0.2e-9:.9e} 0 {step:.4e}")
        while True:
            waves = dump(session, model_fit, name, ["ref", "fdiv"])
            _, _, state, why = settle_state(waves, vdd, release, check)
            print(f"{name} at {(check - release) * 1e9:.0f} ns after release: " + (why if state is None else
                  f"worst {state.worst * 1e12:.2f} ps, mean change {state.mean_change * 1e12:.3f} ps, "
                  f"{state.ppm:.2f} ppm" + (", settled" if state.settled() else "")), flush=True)
            if (state is not None and state.settled()) or check >= last:
                break
            check = min(measure.check_time(first, TREF, check + SETTLE_EVERY), last)
            session.command("delete all", f"stop when time > {check:.9e}", "resume")
        log.update(check=check, step=step)
        return dump(session, model_fit, name)

    waves = runner.drive(name, text, procedure, max_step)
    errors, div, state, why = settle_state(waves, vdd, release, log["check"])
    result = dict(errors=errors, state=state, why=why, release=release, reached=log["check"], step=log["step"],
                  start_error=errors[0], hard_end=last, vctrl=sample(waves, "vctrl", [log["check"]])[0],
                  wire_scale=corner.wire_scale, icp_code=setup.icp_code)
    if state is not None:
        result["lock_phase"] = measure.lock_phase_pp(errors, LOCK_CYCLES)
        result["lock_ppm"] = measure.frequency_error_ppm(div, TREF, LOCK_CYCLES)
    clock = divider_edges(waves, vdd)
    read = words_read(waves, clock[clock < waves["fdiv"][0][-1] - 400e-12], vdd)
    check_words(name, read, SETTLE_MODULUS)
    result["words"] = len(read)
    result["cosim_warnings"] = check_cosim(runner, name, clock)
    result["timing"] = runner.cpu.get(f"{name}_place", 0.0), runner.cpu.get(name, 0.0)
    return result


def settle_setup(fit, band=0, range_code=4):
    return LoopSetup(band=band, range_code=range_code, modulus=SETTLE_MODULUS, vctrl=fit["vstar"],
                     icp_code=fit["code"], phi0=0.25)


def report_settle(result, prefix=""):
    failures = []
    series(f"{prefix}settling run, phase error of the last {SETTLED_CYCLES} cycles", result["errors"][-SETTLED_CYCLES:],
           1e12, "ps")
    figure(f"{prefix}settle_start_error_ps", result["start_error"] * 1e12)
    figure(f"{prefix}settle_end_us", (result["reached"] - result["release"]) * 1e6)
    figure(f"{prefix}settle_hard_end_us", (result["hard_end"] - result["release"]) * 1e6)
    figure(f"{prefix}settle_vctrl", result["vctrl"])
    figure(f"{prefix}settle_pump_code", result["icp_code"])
    figure(f"{prefix}settle_max_step_ps", result["step"] * 1e12)
    figure(f"{prefix}settle_words_checked", result["words"])
    figure(f"{prefix}settle_cosim_warnings", result["cosim_warnings"][0])
    figure(f"{prefix}settle_cosim_warnings_at_edges", result["cosim_warnings"][1])
    if abs(result["start_error"]) < 100e-12:
        failures.append(f"the settling run started only {result['start_error'] * 1e12:.1f} ps off")
    state = result["state"]
    if state is None:
        failures.append(f"the settling run is not locked {(result['reached'] - result['release']) * 1e6:.3f} us "
                        f"after release ({result['why']})")
        return failures
    figure(f"{prefix}lock_phase_ps", result["lock_phase"] * 1e12)
    figure(f"{prefix}lock_freq_ppm", result["lock_ppm"])
    figure(f"{prefix}lock_settled_phase_ps", state.worst * 1e12)
    figure(f"{prefix}lock_mean_change_ps", state.mean_change * 1e12)
    figure(f"{prefix}lock_settled_ppm", state.ppm)
    if state.settled():
        return failures
    reason = (f"the settling run reached its hard end {(result['hard_end'] - result['release']) * 1e6:.2f} us after "
              f"release without settling (worst {state.worst * 1e12:.2f} ps, mean change "
              f"{state.mean_change * 1e12:.3f} ps, {state.ppm:.2f} ppm)")
    if result["wire_scale"] != 1:
        print(f"note: {reason}; at wire_scale {result['wire_scale']:g} no settled row reads it", flush=True)
    else:
        failures.append(reason)
    return failures


# ------------------------------------------------------------------------------
#  Step runs
# ------------------------------------------------------------------------------
# The run starts with the pump on at the calibrated code, the detector off
# and vctrl preset at the fitted value. The session runs on until divider
# edges STEP_FIT_EDGE to STEP_FIRST_EDGE - 1 and their words are in, fits
# the free divider over them, carrying the MASH pattern, and places the
# reference STEP behind the extrapolated divider edge k0, the first from
# STEP_FIRST_EDGE on that leaves STEP_LEAD after the placement. The
# transistor run picks k0 and the model run takes the same edge, so both
# see the same word at the step. The detector is enabled 1 ns ahead of that
# reference edge, and the run ends 1 ns after the last reference edge that a
# figure reads. The corrections are taken against the free divider fitted
# again through edge k0, which the detector reaches first, so that the
# extrapolation error of the placement does not enter them.

# Edge 1 ends the reset word's cycle, and the model's word register switches
# just after its edge, which left edge 1 about 1 ps late in the model and
# its three-edge fit 5 ps off at k0 (failure log, 1.22). Both runs fit from
# edge 2. The placement takes edges 2 and 3 alone, since the corrections
# are fitted again through k0, so no divider cycle runs only for the
# placement (1.33).
STEP_FIT_EDGE = 2
STEP_FIRST_EDGE = STEP_FIT_EDGE + 2
STEP_LEAD = 2e-9
# The divider starts last at ss with doubled wires (edge 0 at 5.3 ns), so
# edge 3 comes by about 18 ns everywhere.
STEP_LOOK_FIRST = 14e-9
STEP_LOOK_LAST = 40e-9
# The ring's own edges set the transistor run's step, about 1.7 ps, from its
# start to its end. A 4 or 10 ps limit took 9 to 11 % fewer points but no
# less CPU time, and the truncation tolerances moved no point (failure log
# 1.36).
STEP_MAX_STEP = 2e-12
# A looser reltol made the transistor run 30 % cheaper, but at ss it stopped
# where the session resumed after placing the reference (failure log, 1.24).
# The model's divider word switches every cycle, which stopped model runs at
# 5 ps at the default tolerances (1.10). A tight charge tolerance lets the
# model run take 10 ps between edges.
MODEL_STEP_MAX_STEP = 10e-12
MODEL_STEP_TOLERANCES = f"{decks.TOLERANCES} chgtol=1e-16 abstol=1e-13"
RING_START = 2e-9
# The model run waits for the transistor run's placement, about 20 ns of
# the whole transistor loop.
STEP_EDGE_WAIT = 3600.0


def free_divider(waves, vdd, modulus, label, first_edge=0, least=3):
    """(edge index, time) of the coming divider edges, extrapolated from the
    free-running edges so far, from first_edge on, with the reference MASH
    words and the divider's latency, and the fitted clock period."""
    div = divider_edges(waves, vdd)
    read = words_read(waves, div[div < waves["fdiv"][0][-1] - 400e-12], vdd)
    moduli = cycle_moduli(read)
    usable = np.nonzero((div >= RING_START) & (np.arange(len(div)) >= first_edge))[0]
    if len(usable) < least or len(moduli) < usable[-1]:
        raise BenchFailure(f"{label}: {len(usable)} divider edges before {waves['fdiv'][0][-1]:g} s, too few to "
                           "place the reference")
    first = usable[0]
    start, period = measure.divider_fit(div[first:usable[-1] + 1], moduli[first:usable[-1]], least)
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


def next_look(div, end, wanted=STEP_FIRST_EDGE, settle=0.6e-9):
    """None once divider edges 0 to wanted - 1 have come with their words
    read (400 ps after each edge), else the time to look again: just after
    the edge wanted - 1 that the last two edges predict, or 2 ns on."""
    div = np.asarray(div, dtype=float)
    whole = div[div < end - 400e-12]
    if len(whole) >= wanted and np.count_nonzero(whole[STEP_FIT_EDGE:] >= RING_START) >= wanted - STEP_FIT_EDGE:
        return None
    if len(div) < 2:
        return end + 2e-9
    return max(div[-1] + (wanted - len(div)) * (div[-1] - div[-2]), div[-1]) + settle


def step_edge(index, predicted, placed, k0=None):
    """(k0, its predicted time): the first edge from STEP_FIRST_EDGE on that
    leaves STEP_LEAD after the placement, or the given k0, which must."""
    index, predicted = np.asarray(index), np.asarray(predicted)
    if k0 is None:
        valid = (index >= STEP_FIRST_EDGE) & (predicted >= placed + STEP_LEAD)
        if not np.any(valid):
            raise BenchFailure("no divider edge is predicted after the placement")
        k0 = int(index[valid][0])
    chosen = predicted[index == k0]
    if len(chosen) != 1 or chosen[0] < placed + STEP_LEAD:
        raise BenchFailure(f"divider edge {k0} comes less than {STEP_LEAD * 1e9:g} ns after the placement at "
                           f"{placed * 1e9:.3f} ns")
    return k0, float(chosen[0])


class StepEdge:
    """The step edge, picked by the transistor run and followed by the model run."""

    def __init__(self):
        self.ready = threading.Event()
        self.k0, self.reason = None, ""

    def offer(self, k0):
        if not self.ready.is_set():
            self.k0 = k0
            self.ready.set()
        return self.k0

    def abandon(self, reason):
        if not self.ready.is_set():
            self.reason = reason
            self.ready.set()

    def wait(self, label):
        if not self.ready.wait(STEP_EDGE_WAIT):
            raise BenchFailure(f"{label}: the transistor run gave no step edge within {STEP_EDGE_WAIT:.0f} s")
        if self.k0 is None:
            raise BenchFailure(f"{label}: no step edge, since the transistor run stopped ({self.reason})")
        return self.k0


def place_step(waves, vdd, label, k0=None):
    """The step edge k0 with its extrapolated free-running edges, and the clock period."""
    index, predicted, period = free_divider(waves, vdd, STEP_MODULUS, label, STEP_FIT_EDGE, STEP_FIRST_EDGE - STEP_FIT_EDGE)
    placed = waves["fdiv"][0][-1]
    try:
        k0, _ = step_edge(index, predicted, placed, k0)
    except BenchFailure as error:
        raise BenchFailure(f"{label}: {error}") from None
    return k0, predicted[index >= k0][:STEP_CYCLES], period


def step_run(runner, corner, name, setup, model, edge, leader):
    """One step run as a session; returns its corrections and checks. The
    leader picks the step edge; the other run waits for it."""
    vdd = corner.vdd
    text = decks.loop_deck(corner, setup, model, tolerances=MODEL_STEP_TOLERANCES if model else decks.TOLERANCES,
                           sine=bool(model))
    max_step = MODEL_STEP_MAX_STEP if model else STEP_MAX_STEP
    log = {}

    def procedure(session, step):
        look = STEP_LOOK_FIRST
        session.command(f"stop when time > {look:.9e}", f"tran 0.5p {STEP_LOOK_LAST + 60e-9:.6e} 0 {step:.4e}")
        while True:
            waves = dump(session, model, f"{name}_place")
            placed = waves["fdiv"][0][-1]
            look = next_look(divider_edges(waves, vdd), placed)
            if look is None:
                break
            if look > STEP_LOOK_LAST:
                raise BenchFailure(f"{name}: divider edges 0 to {STEP_FIRST_EDGE - 1} have not come by "
                                   f"{placed * 1e9:.1f} ns")
            session.command("delete all", f"stop when time > {look:.9e}", "resume")
        chosen = (edge.k0 if edge.ready.is_set() else None) if leader else edge.wait(name)
        k0, predicted, period = place_step(waves, vdd, name, chosen)
        if leader:
            edge.offer(k0)
        reference = predicted[0] + STEP
        first = reference - np.floor((reference - placed - 0.3e-9) / TREF) * TREF
        end = reference + (STEP_CYCLES - 1) * TREF + 1e-9
        print(f"{name}: placed at {placed * 1e9:.3f} ns, step at divider edge {k0}, reference edge at "
              f"{reference * 1e9:.3f} ns, run ends at {end * 1e9:.3f} ns", flush=True)
        session.command("delete all",
                        decks.alter("ref", decks.pulse_train(corner, first)),
                        decks.alter("en_pfd", decks.level_step(corner, reference - 1e-9)),
                        f"stop when time > {end:.6e}", "resume")
        log.update(k0=k0, predicted=predicted, period=period, reference=reference, step=step, placed=placed)
        return dump(session, model, name)

    try:
        waves = runner.drive(name, text, procedure, max_step)
    except (BenchFailure, WaveError, SimulationError) as error:
        if leader:
            edge.abandon(str(error))
        raise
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

def report_timing(runner):
    for name, (points, seconds) in runner.timings.items():
        cpu = runner.cpu.get(name, 0.0)
        rate = f", {points / cpu:.0f} points per CPU second" if cpu > 0 else ""
        print(f"run {name}: {points} points, {cpu:.1f} s CPU, {seconds:.1f} s wall{rate}", flush=True)
    figure("cpu_minutes", sum(runner.cpu.values()) / 60)


def settle_chain(runner, corner, fit):
    setup = settle_setup(fit)
    return fit, settle(runner, corner, "settle", setup, fit["model"])


def step_chain(runner, corner, fit, with_model=True):
    """Both step runs side by side. The model's is left out where no row
    reads the agreement (the doubled-wire runs)."""
    setup = LoopSetup(band=fit["band"], range_code=fit["range_code"], modulus=STEP_MODULUS, vctrl=fit["vstar"],
                      icp_code=fit["code"], phi0=0.5)
    edge = StepEdge()
    with ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(step_run, runner, corner, "step", setup, None, edge, True)
        model = pool.submit(step_run, runner, corner, "model_step", setup, fit["model"], edge, False) \
            if with_model else None
        return fit, transistors.result(), model.result() if model else None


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
    """The ring fit at M = 12 and 11.25, then the settling run and both step
    runs side by side, at most three ngspice processes at a time."""
    failures = []
    fits = fit_ring(runner, corner)
    chains = {}
    with ThreadPoolExecutor(2) as pool:
        futures = {pool.submit(settle_chain, runner, corner, fits[SETTLE_MODULUS]): "settling",
                   pool.submit(step_chain, runner, corner, fits[STEP_MODULUS], corner.wire_scale == 1): "step"}
        for future in as_completed(futures):
            name = futures[future]
            try:
                chains[name] = future.result()
                failures += report_settle(chains[name][1]) if name == "settling" else report_step(*chains[name])
            except (BenchFailure, WaveError, SimulationError, model_bench.BenchError) as error:
                failures.append(f"{name} chain: {error}")
    summary = {"corner": corner.name, "vdd": corner.vdd, "fits": {str(modulus): fit for modulus, fit in fits.items()}}
    if "settling" in chains:
        summary["release"] = chains["settling"][1]["release"]
    (runner.folder / "summary.json").write_text(json.dumps(summary, indent=1))
    report_timing(runner)
    return failures


def transistor_settle(runner, corner):
    """The settling run with every block in transistors, timed. It is a make
    target outside CI; no row reads it."""
    fit = fit_ring(runner, corner, (SETTLE_MODULUS,))[SETTLE_MODULUS]
    setup = settle_setup(fit, fit["band"], fit["range_code"])
    result = settle(runner, corner, "settle_transistors", setup, None, max_step=STEP_MAX_STEP)
    failures = report_settle(result, "transistor_")
    report_timing(runner)
    return failures


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = corner_from_environment()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop"
    runner = Runner(work, osdi=[ROOT / "build" / "model" / "osc_edge.osdi", ROOT / "build" / "model" / "osc.osdi"])
    print(f"loop bench at {corner.name}, {corner.vdd} V; runs in {work}", flush=True)
    try:
        if "--transistor-settle" in sys.argv:
            failures = transistor_settle(runner, corner)
        else:
            failures = bench(runner, corner)
    except (BenchFailure, WaveError, SimulationError, model_bench.BenchError) as error:
        report_timing(runner)
        sys.exit(f"loop bench: {error}")
    if failures:
        sys.exit("loop bench: " + "; ".join(failures))


if __name__ == "__main__":
    main()
