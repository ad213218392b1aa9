# ==============================================================================
#  loop.py - loop bench: ring fit, settling run and step runs
# ==============================================================================

import dataclasses
import json
import os
import pathlib
import sys

import numpy as np

from . import decks, measure
from .decks import FREF, TREF, LoopSetup
from .ngspice import Runner
from .waves import WaveError, edges, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

SETTLE_MODULUS = 12.0
STEP_MODULUS = 11.25
STEP = 100e-12
STEP_CYCLES = 10
# At M = 11.25 the MASH word repeats every four reference cycles.
MASH_PERIOD = 4
LOCK_CYCLES = 20
# The divider takes the p word that the MASH sets after fdiv edge k for the
# cycle that starts at edge k + MODULUS_LATENCY.
MODULUS_LATENCY = 1


def corner_from_environment():
    try:
        return decks.Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                            root=str(ROOT))
    except KeyError as missing:
        sys.exit(f"loop bench: {missing} is not set; run it through signoff")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
#  Ring fit
# ------------------------------------------------------------------------------

def ring_frequencies(path, vdd, start):
    """Ring frequency from inj_p after start, and output frequency from i
    after start + 1.5 ns, once the divide-by-2 has pulled in."""
    waves = read_wrdata(path, ["inj_p", "i", "q", "vctrl"])
    result = []
    for name, full, begin in (("inj_p", False, start), ("i", True, start + 1.5e-9)):
        time, value = waves[name]
        keep = time >= begin
        time, value = time[keep], value[keep]
        low, high = (0.3 * vdd, 0.7 * vdd) if full else np.percentile(value, [5, 95])
        if not full:
            low, high = low + 0.3 * (high - low), low + 0.7 * (high - low)
        found = edges(time, value, low, high)
        if len(found) < 3:
            raise WaveError(f"{path}: {name} has {len(found)} edges after {begin:g} s; it does not oscillate")
        result.append((len(found) - 1) / (found[-1] - found[0]))
    return result


class RingFit:
    """Band choice and vctrl sweep of the transistor ring and divide-by-2.

    The bank is binary-weighted, so the period is close to linear in the band
    code. Bands 8 and 24 at mid-window give that line, the band nearest the
    target is taken from it, and that band is then swept across the window.
    """

    SWEEP = np.array([0.30, 0.50, 0.70])

    def __init__(self, runner, corner, stop=6e-9, start=2.5e-9):
        self.runner, self.corner, self.stop, self.start = runner, corner, stop, start

    def measure(self, named_points):
        """{name: [(band, vctrl), ...]} run side by side; {name: [(ring, output), ...]}."""
        decks_by_name = {name: decks.ring_points(self.corner, points, self.stop, f"{name}_")
                         for name, points in named_points.items()}
        self.runner.run_all(decks_by_name)
        return {name: [ring_frequencies(self.runner.path(f"{name}_{index}.txt"), self.corner.vdd, self.start)
                       for index in range(len(points))]
                for name, points in named_points.items()}

    def bands(self, targets):
        middle = 0.5 * self.corner.vdd
        found = self.measure({"ring_slow": [(8, middle)], "ring_fast": [(24, middle)]})
        slow, fast = found["ring_slow"][0][1], found["ring_fast"][0][1]
        periods = 1 / slow + (1 / fast - 1 / slow) * (np.arange(32) - 8) / 16
        return {target: int(np.argmin(np.abs(1 / periods - target))) for target in targets}, (slow, fast)

    def sweep(self, chosen):
        """{name: band}; {name: (model, volts, ring)} with the ring frequency fitted around mid-window."""
        volts = self.SWEEP * self.corner.vdd
        found = self.measure({name: [(band, volt) for volt in volts] for name, band in chosen.items()})
        fits = {}
        for name, points in found.items():
            ring, output = np.array(points)[:, 0], np.array(points)[:, 1]
            slip = np.max(np.abs(2 * output / ring - 1))
            if slip > 1e-3:
                print(f"note: the divide-by-2 is not locked to the ring in band {chosen[name]} "
                      f"(output off half the ring by up to {slip:.2%}); the fit uses the ring")
            v0 = 0.5 * self.corner.vdd
            c2, c1, c0 = np.polyfit(volts - v0, ring, 2)
            fits[name] = (dict(c0=c0, c1=c1, c2=c2, c3=0.0, v0=v0, vmin=volts[0], vmax=volts[-1]), volts, ring)
        return fits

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
#  Loop measurements
# ------------------------------------------------------------------------------

PROBES_MODEL = ["ref", "fdiv", "vctrl", "pa2", "pa1", "pa0"]
PROBES_CORE = PROBES_MODEL + ["clkdiv"]


def loop_deck(corner, name, setup, model=None):
    text, _ = decks.loop_deck(corner, setup, f"{name}.txt", model)
    return text


def loop_waves(runner, name, model=None):
    return read_wrdata(runner.path(f"{name}.txt"), PROBES_MODEL if model else PROBES_CORE)


def rising(waves, name, vdd, after=0.0):
    time, value = waves[name]
    found = edges(time, value, 0.3 * vdd, 0.7 * vdd)
    return found[found >= after]


def sample(waves, name, times):
    time, value = waves[name]
    if times[-1] > time[-1] or times[0] < time[0]:
        raise WaveError(f"{name} is sampled outside the run")
    return np.interp(times, time, value)


def moduli_asked(waves, div_edges, vdd):
    """The modulus word each divider edge sets, read 300 ps after the edge."""
    after = div_edges + 300e-12
    word = [np.round(sample(waves, f"pa{bit}", after) / vdd) for bit in (2, 1, 0)]
    return 8 + 4 * word[0] + 2 * word[1] + word[2]


def count_check(waves, vdd, after):
    div = rising(waves, "fdiv", vdd, after)
    clock = rising(waves, "clkdiv", vdd, after)
    counts = measure.cycle_counts(clock, div)
    asked = moduli_asked(waves, div, vdd)
    latency = MODULUS_LATENCY
    return measure.count_errors(counts[latency:], asked[:len(counts) - latency]), len(counts) - latency


# ------------------------------------------------------------------------------
#  Settling run
# ------------------------------------------------------------------------------

SETTLE_RELEASE = 100e-9
SETTLE_STOP = 600e-9
SETTLE_LAG = 150e-12
WINDOW = (0.357, 0.643)


def ladder_code(vctrl, vdd):
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    return int(np.clip(round((vctrl - low) / (high - low) * 31), 0, 31))


def settle_setup(model, vstar, vdd):
    """Precharged to the ladder code nearest the fitted preset, released 2 ns
    before a reference edge, with the fitted ring's divider phase chosen so
    that fdiv trails that edge by about 150 ps.

    The MASH holds modulus 8 until the first fdiv edge after reset, and 12
    after it, which fixes the start phase.
    """
    code = ladder_code(vstar, vdd)
    level = (WINDOW[0] + code * (WINDOW[1] - WINDOW[0]) / 31) * vdd
    x = level - model["v0"]
    output = (model["c0"] + x * (model["c1"] + x * (model["c2"] + x * model["c3"]))) / 2
    first_ref = 2e-9
    edge = first_ref + np.ceil((SETTLE_RELEASE - first_ref) / TREF) * TREF + SETTLE_LAG
    long, short = SETTLE_MODULUS / output, 8 / output
    first = edge - np.floor(edge / long) * long
    while first > short:
        first -= long
    if first <= 0:
        first += long
    phi0 = 1 - first / short if first <= short else 0.0
    return LoopSetup(band=0, modulus=SETTLE_MODULUS, precharge_code=code, release=SETTLE_RELEASE,
                     first_ref=first_ref, stop=SETTLE_STOP, max_step=5e-12, phi0=float(phi0))


def settle_figures(waves, vdd, setup):
    """Phase and frequency error over the last reference cycles."""
    ref = rising(waves, "ref", vdd, setup.release)
    div = rising(waves, "fdiv", vdd, setup.release)
    ref = ref[ref < setup.stop - TREF / 2]
    try:
        errors = measure.phase_errors(ref[-LOCK_CYCLES:], div, TREF)
    except WaveError as error:
        print(f"note: the settling run is not locked ({error}); the nearest divider edges are measured")
        errors = measure.phase_errors(ref[-LOCK_CYCLES:], div, TREF, strict=False)
    phase = measure.lock_phase_pp(errors, LOCK_CYCLES)
    ppm = measure.frequency_error_ppm(div[div <= ref[-1] + TREF / 2], TREF, LOCK_CYCLES)
    final = sample(waves, "vctrl", np.array([ref[-1]]))[0]
    return phase, ppm, final, errors


# ------------------------------------------------------------------------------
#  Step runs
# ------------------------------------------------------------------------------
# Both runs keep the pump enabled. The free run holds the detector off; the
# stepped run repeats it with the detector on and the reference 100 ps behind
# the divider's mean phase, so the change of vctrl between the two is the
# loop's response to the step and to the MASH pattern, which cancels over
# whole MASH periods.

LEAD = 6e-9
# The model has no ring, but its divider word still switches every cycle,
# which stopped runs at 5 ps (failure log, 1.10).
MODEL_STEP = 2e-12


def free_setup(band, vstar, max_step=2e-12):
    return LoopSetup(band=band, modulus=STEP_MODULUS, vctrl=vstar, pump_on=False, first_ref=LEAD,
                     stop=LEAD + (STEP_CYCLES + 2) * TREF, max_step=max_step, phi0=0.0)


def stepped_setup(band, vstar, free_waves, vdd, max_step=2e-12):
    div = rising(free_waves, "fdiv", vdd, LEAD - TREF / 2)
    ref = rising(free_waves, "ref", vdd, LEAD - TREF / 2)
    driver = ref[0] - LEAD
    cycles = np.arange(len(div))
    slope, intercept = np.polyfit(cycles, div, 1)
    first = intercept + slope * np.searchsorted(intercept + slope * cycles, LEAD)
    source = first - driver + STEP
    setup = LoopSetup(band=band, modulus=STEP_MODULUS, vctrl=vstar, pump_on=True, release=source - 1e-9,
                      first_ref=source, stop=source + STEP_CYCLES * TREF + 0.5e-9, max_step=max_step, phi0=0.0)
    return setup, slope


def step_response(free_waves, stepped_waves, setup):
    times = setup.first_ref + np.arange(STEP_CYCLES) * TREF + 0.9 * TREF
    return sample(stepped_waves, "vctrl", times) - sample(free_waves, "vctrl", times)


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def transistor_settle(runner, corner):
    """The settling run with every block in transistors, timed. It is a make
    target outside CI; its result decides whether the two-run form is needed."""
    fit = RingFit(runner, corner)
    target = SETTLE_MODULUS * FREF
    chosen, _ = fit.bands([target])
    model, volts, ring = fit.sweep({"m1200": chosen[target]})["m1200"]
    vstar = fit.preset(model, volts, target)
    if vstar is None:
        sys.exit("transistor settle: the ring cannot reach the target in the nearest band")
    setup = dataclasses.replace(settle_setup(model, vstar, corner.vdd), band=chosen[target], max_step=1e-12)
    runner.run("settle_transistors", loop_deck(corner, "settle_transistors", setup))
    phase, ppm, final, errors = settle_figures(loop_waves(runner, "settle_transistors"), corner.vdd, setup)
    rows, seconds = runner.timings["settle_transistors"]
    print(f"band {chosen[target]}, fitted preset {vstar:.4f} V, precharge code {setup.precharge_code}")
    figure("transistor_settle_seconds", seconds)
    figure("transistor_settle_points_per_second", rows / seconds)
    figure("transistor_lock_phase_ps", phase * 1e12)
    figure("transistor_lock_freq_ppm", ppm)


def main():
    corner = corner_from_environment()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop"
    runner = Runner(work, osdi=[ROOT / "build" / "model" / "osc.osdi"])
    vdd = corner.vdd
    print(f"loop bench at {corner.name}, {vdd} V; runs in {work}")
    if "--transistor-settle" in sys.argv:
        transistor_settle(runner, corner)
        return

    # Ring fit at both moduli
    fit = RingFit(runner, corner)
    results, summary = {}, {"corner": corner.name, "vdd": vdd, "fits": {}}
    moduli = {f"m{int(modulus * 100)}": modulus for modulus in (SETTLE_MODULUS, STEP_MODULUS)}
    chosen, (slow, fast) = fit.bands([modulus * FREF for modulus in moduli.values()])
    print(f"output at mid-window: band 8 {slow / 1e9:.4f} GHz, band 24 {fast / 1e9:.4f} GHz (schematic)")
    fits = fit.sweep({label: chosen[modulus * FREF] for label, modulus in moduli.items()})
    unreachable = []
    for label, modulus in moduli.items():
        model, volts, ring = fits[label]
        band = chosen[modulus * FREF]
        vstar = fit.preset(model, volts, modulus * FREF)
        if vstar is None:
            unreachable.append(f"M = {modulus} ({modulus * FREF / 1e9:.4f} GHz) in band {band}, "
                               f"{ring[0] / 2e9:.4f} to {ring[-1] / 2e9:.4f} GHz over {volts[0]:.3f} to {volts[-1]:.3f} V")
            continue
        results[modulus] = (band, model, vstar)
        summary["fits"][label] = dict(modulus=modulus, band=band, model=model, vstar=vstar,
                                      volts=list(volts), ring=list(ring))
        print(f"M = {modulus}: band {band}, ring {ring[0] / 1e9:.4f} to {ring[-1] / 1e9:.4f} GHz over "
              f"{volts[0]:.3f} to {volts[-1]:.3f} V, preset {vstar:.4f} V (schematic)")
        figure(f"fit_band_{label}", band)
        figure(f"fit_vctrl_{label}", vstar)
        figure(f"fit_kvco_ghz_per_v_{label}", model["c1"] / 2 / 1e9)
    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    if unreachable:
        # The loop cannot lock where the ring misses the target in the band
        # nearest to it, so the long runs are not made and every loop figure
        # of this corner fails with the reason.
        sys.exit("loop bench: the ring cannot reach " + "; ".join(unreachable) + " (schematic); the loop cannot lock here")

    # Settling run and both free runs side by side, then both stepped runs
    settle_model = results[SETTLE_MODULUS][1]
    settle = settle_setup(settle_model, results[SETTLE_MODULUS][2], vdd)
    band, model, vstar = results[STEP_MODULUS]
    runner.run_all({
        "settle": loop_deck(corner, "settle", settle, settle_model),
        "free": loop_deck(corner, "free", free_setup(band, vstar)),
        "model_free": loop_deck(corner, "model_free", free_setup(band, vstar, MODEL_STEP), model),
    })
    free = loop_waves(runner, "free")
    model_free = loop_waves(runner, "model_free", model)
    stepped, slope = stepped_setup(band, vstar, free, vdd)
    model_stepped, _ = stepped_setup(band, vstar, model_free, vdd, MODEL_STEP)
    runner.run_all({
        "step": loop_deck(corner, "step", stepped),
        "model_step": loop_deck(corner, "model_step", model_stepped, model),
    })

    # Settling figures, fitted ring and dividers
    phase, ppm, final, errors = settle_figures(loop_waves(runner, "settle", settle_model), vdd, settle)
    print(f"settling run: last {LOCK_CYCLES} phase errors (ps): " + " ".join(f"{error * 1e12:.2f}" for error in errors))
    figure("lock_phase_ps", phase * 1e12)
    figure("lock_freq_ppm", ppm)
    figure("settle_vctrl", final)

    # Step figures, transistors against the fitted model
    step_waves = loop_waves(runner, "step")
    delta = step_response(free, step_waves, stepped)
    delta_model = step_response(model_free, loop_waves(runner, "model_step", model), model_stepped)
    print("vctrl change per cycle, transistors (mV): " + " ".join(f"{value * 1e3:.3f}" for value in delta))
    print("vctrl change per cycle, model (mV):       " + " ".join(f"{value * 1e3:.3f}" for value in delta_model))
    errors_free, cycles_free = count_check(free, vdd, LEAD - TREF / 2)
    errors_step, cycles_step = count_check(step_waves, vdd, LEAD - TREF / 2)
    figure("count_cycles", cycles_free + cycles_step)
    figure("count_errors", errors_free + errors_step)
    whole = STEP_CYCLES // MASH_PERIOD * MASH_PERIOD
    figure("correction_sign", measure.correction_sign(delta[:whole], STEP, model["c1"]))
    figure("step_agreement_pct", measure.step_agreement_pct(delta, delta_model))
    figure("step_divider_period_ns", slope * 1e9)
    for name, (rows, seconds) in runner.timings.items():
        if seconds > 0:
            print(f"run {name}: {rows} time points in {seconds:.1f} s, {rows / seconds:.0f} points/s")


if __name__ == "__main__":
    main()
