# ==============================================================================
#  logic_bench.py - reset test and self-checking loop bench of the logic
# ==============================================================================
"""Reset test of gieclk_logic in Icarus, then the logic in d_cosim with its
loops closed around the loop model in ngspice.

The model's ring is fitted in the same bench from short transistor runs of the
ring with the bias, the divide-by-2 and the buffers as load, each from a held
start as the loop bench fits its ring, and its filter is read from
analog/loopfilter.sp. Every case below is
checked against its expected result, and each failed check adds one to
`failures` and is printed with its reason.

| Case | Run | Expected result |
|---|---|---|
| cold_9p55, cold_10, cold_12, cold_12p8 | cold start at M = 9.55, 10.000, 12.000, 12.8 | range and band within 2 counts of the model's best, pump code from the model's gain, recharge from the reference and within 20 % of the model's band step, divider, pump and detector released on one edge, lock flagged without loss, vctrl in the window, output within 100 ppm of M x 250 MHz |
| cal_fail | cold start at M = 12 with the ring's vctrl share 3.5 times the fit | cal_fail set, pump code clamped to 0, lock flagged, output within 100 ppm |
| band_faster | cold_12, ring slowed by the drift node | every faster step recharges by the logic's recharge and switches 5 cycles later, peak overshoot printed |
| band_slower | cold_12, ring sped up again | every slower step switches before the recharge, peak overshoot printed |
| standby_glitch | cold_12, a late fdiv edge 1 ns and a runt 6 ns after the divider is disabled for standby | MASH, spread and count state the same at wake as when the divider was disabled |
| standby_wake | cold_12, standby then wake | codes held through standby, divider, pump and detector released on one edge, lock flagged again, output within 100 ppm |
| spread | cold start at M = 11.000 with spread | integer part of the word drops to 10 and never exceeds 11, output 0.05 to 0.55 % under M x 250 MHz, lock kept |
| m_write | start at M = 12 from reset, M_INT written to 10 during the search, then a new start | first start-up wholly at M = 12 and locked there, the next at M = 10 |
| standby_spread | M = 10.37 with spread, standby then wake | held state, codes and settings kept, relock, output within the spread after wake |
| bank_end | cold start at M = 12, ring slowed until band 31 cannot hold, then sped up | end of bank flagged at band 31, cleared with vctrl back in the window at band 31, band steps down after |
| slip | bank_end, band 31 held with the output 0.4 % low | loss of lock flagged after 2 +- 1 slipped cycles since lock |
| band_overshoot | cold start at M = 12, the bank's largest step everywhere, vctrl share raised 20 % after the calibration, ring slowed and sped up | steps in order; the peak overshoot after every step is the figure band_step_overshoot_pct |
| bypass | cold_12 | feed bypass equal cycle for cycle to the reference on the run's writes (high while enable is low, through each bias wait and the eight range trials, low otherwise), every filter wait 14400 cycles with the ring off, the analog bypass line falling within 0.4 ns of the logged edges |
| bypass_restart | m_write, a restart after lock | the same, the restart taking the bypass high again through its bias wait |

A case whose run is not built still counts as a failure with the reason
"not built". The bench also fails on any "XSPICE time is behind" warning of
d_cosim, on a run that stops early, and on a log line that does not parse.
"""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

import numpy as np
from scipy import optimize

from gieclk import caltable, decks, icarus, loop
from gieclk import logic_deck as deck
from gieclk.ngspice import Runner, SimulationError
from gieclk.waves import WaveError, read_wrdata

BENCH = icarus.ROOT / "benches" / "logic_reset_tb.sv"
TOP   = "logic_reset_tb"
COSIM = icarus.ROOT / "build" / "logic_cosim" / "logic_cosim.so"
OSDI  = icarus.ROOT / "build" / "model" / "loop_model.osdi"

# Sequencer states that the run must pass through: track, standby and wake.
REQUIRED_STATES = (6, 9, 10)
TRACK, STANDBY_STATE, WAKE_STATE = 6, 9, 10

UNKNOWN_LINE = re.compile(r"UNKNOWN (\w+) (\d+) (\d+)")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Output of the reset testbench
# ------------------------------------------------------------------------------

def read_unknowns(text):
    """(unknown bits, samples, visited-state mask) from the testbench output.

    Every UNKNOWN line names one output bit; a bit named twice counts once.
    The output must end in VISITED, SAMPLES and END lines, and any other line
    of the bench's own vocabulary that does not parse fails the read.
    """
    unknown = set()
    samples = None
    visited = None
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("UNKNOWN", "SAMPLES", "VISITED", "END"):
            continue
        if ended:
            raise BenchError(f"output after the end line: {line!r}")
        if words[0] == "UNKNOWN":
            match = UNKNOWN_LINE.fullmatch(line.strip())
            if match is None:
                raise BenchError(f"unreadable unknown line: {line!r}")
            unknown.add((match.group(1), int(match.group(2))))
        elif words[0] == "END":
            if len(words) != 1:
                raise BenchError(f"unreadable end line: {line!r}")
            ended = True
        else:
            if len(words) != 2 or not words[1].isdigit():
                raise BenchError(f"unreadable line: {line!r}")
            if words[0] == "SAMPLES":
                samples = int(words[1])
            else:
                visited = int(words[1])
    if not ended or samples is None or visited is None:
        raise BenchError("output ends before the testbench finished")
    if samples == 0:
        raise BenchError("no output was sampled")
    return unknown, samples, visited


def missing_states(visited):
    return [state for state in REQUIRED_STATES if not visited >> state & 1]


def run_reset(rtl, folder):
    """Compile the RTL in folder rtl with the reset testbench and run it."""
    rtl = pathlib.Path(rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    command = [icarus.tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(rtl),
               "-s", TOP, "-o", str(image), str(BENCH)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    text = icarus.run_bench(image, {}, timeout=600)
    (folder / "run.log").write_text(text)
    return read_unknowns(text)



# ------------------------------------------------------------------------------
#  Ring fit
# ------------------------------------------------------------------------------

FIT_CELLS     = ("vco", "ilfd", "outbuf", "bias", "loopfilter")
FIT_RANGES    = [(0, 15), (3, 15), (7, 15)]
FIT_BANDS     = [(3, 0), (3, 8), (3, 23), (3, 31)]
FIT_NAMES     = ("r0", "r1", "r2", "r3", "b1", "b2", "b3", "s0", "s1", "q")
# Largest misfit of any fitted point, relative
FIT_TOLERANCE = 0.01
SHARE_LIMITS  = (0.15, 0.55)

V_MIDDLE      = 0.35


def fit_points():
    """Every range mid-window, three ranges at both window ends for the vctrl
    share, and the band shape at one end."""
    points = [(code, 15, V_MIDDLE) for code in range(8)]
    points += [(code, band, volts) for volts in (0.25, 0.45) for code, band in FIT_RANGES]
    points += [(code, band, 0.25) for code, band in FIT_BANDS]
    return points


def model_output(fit, range_code, band_code, vctrl, gain=1.0):
    """Output frequency in Hz of the loop model, as loop_model.va computes it."""
    x = min(max(vctrl, SHARE_LIMITS[0]), SHARE_LIMITS[1]) - V_MIDDLE
    b = band_code - 15
    log_ring = (fit["r0"] + range_code * (fit["r1"] + range_code * (fit["r2"] + range_code * fit["r3"]))
                + b * (fit["b1"] + b * (fit["b2"] + b * fit["b3"])))
    share = (fit["s0"] + fit["s1"] * range_code) * x + fit["q"] * x * x
    return float(np.exp(log_ring) * (1.0 + gain * share) / 2.0)


def fit_ring(points):
    """Loop model parameters from [(range, band, vctrl, output Hz)].

    Fails when fewer points than parameters are given, when a point is not a
    positive finite frequency, or when the fit misses a point by more than
    FIT_TOLERANCE.
    """
    if len(points) < len(FIT_NAMES):
        raise BenchError(f"{len(points)} fit points for {len(FIT_NAMES)} parameters")
    table = np.array(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)) or np.any(table[:, 3] <= 0):
        raise BenchError("fit points must be (range, band, vctrl, positive output frequency)")
    if len(set(table[:, 2])) < 3:
        raise BenchError("the fit needs points at three control voltages at least")

    def misfit(values):
        fit = dict(zip(FIT_NAMES, values))
        return [model_output(fit, *point[:3]) / point[3] - 1 for point in table]

    start = np.zeros(len(FIT_NAMES))
    start[0] = np.log(2 * np.median(table[:, 3]))
    found = optimize.least_squares(misfit, start, x_scale="jac")
    fit = dict(zip(FIT_NAMES, (float(value) for value in found.x)))
    worst = float(np.max(np.abs(misfit(found.x))))
    if worst > FIT_TOLERANCE:
        raise BenchError(f"the ring fit misses a point by {worst:.2%}")
    return fit, worst


def defines_cells(text, cells):
    """True when a netlist holds a subcircuit of every cell named."""
    found = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
    return all(cell in found for cell in cells)


def netlist_corner(folder):
    """The typical corner with the fit's cells.

    The logic bench runs without cells of its own, so signoff's netlist is
    used only when it defines the fit's cells, and the schematics of analog/
    otherwise. Its header is used when set.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        header = folder / "header.spice"
        header.write_text(f"* tt_0p70v_25c\n.include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
                          ".param vdd=0.7\n.param wire_scale=1\n.param res_scale=1.0\n.param cap_scale=1.0\n")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not defines_cells(pathlib.Path(netlist).read_text(), FIT_CELLS):
        netlist = folder / "cells.spice"
        netlist.write_text("".join((icarus.ROOT / "analog" / f"{cell}.sp").read_text() for cell in FIT_CELLS))
    return decks.Corner(name="tt_0p70v_25c", vdd=deck.VDD, header=str(header), netlist=str(netlist),
                        root=str(icarus.ROOT))


def measure_ring(folder):
    """[(range, band, vctrl, output Hz)] from held-start ring runs, one point a
    deck, as the loop bench fits its ring."""
    ring = loop.HeldRing(Runner(pathlib.Path(folder) / "fit"), netlist_corner(folder), processes(loop.RING_DECKS))
    points = fit_points()
    found = ring.measure(points, kind="slow")
    return [(code, band, volts, found[(code, band, volts)][0]) for code, band, volts in points]


# ------------------------------------------------------------------------------
#  Expected results from the model
# ------------------------------------------------------------------------------

SEARCH_WINDOW = 256
SEARCH_LEVEL  = 16
COUNT_SLACK   = 2
LADDER_CODES  = 31
PPM_LIMIT     = 100.0
WINDOW_VOLTS  = (0.357 * deck.VDD, 0.643 * deck.VDD)


def ladder(code):
    return deck.VDD * (0.357 + code * 0.286 / 31)


def count_error(fit, modulus, range_code, band_code, gain=1.0):
    """Distance of a search window's count from its target, in counts."""
    ratio = model_output(fit, range_code, band_code, ladder(SEARCH_LEVEL), gain) / (modulus * decks.FREF)
    return abs(SEARCH_WINDOW * ratio - SEARCH_WINDOW)


def search_reasons(fit, modulus, range_code, band_code, gain=1.0):
    """Why the codes found are not the model's nearest, within COUNT_SLACK counts."""
    reasons = []
    best = min(count_error(fit, modulus, code, 15, gain) for code in range(8))
    own = count_error(fit, modulus, range_code, 15, gain)
    if own > best + COUNT_SLACK:
        reasons.append(f"range {range_code} is {own:.1f} counts off at band 15, the best range {best:.1f}")
    best = min(count_error(fit, modulus, range_code, code, gain) for code in range(32))
    own = count_error(fit, modulus, range_code, band_code, gain)
    if own > best + COUNT_SLACK:
        reasons.append(f"band {band_code} is {own:.1f} counts off, the best band {best:.1f}")
    return reasons


def model_difference(fit, modulus, range_code, band_code, gain=1.0):
    """Calibration count difference that the model gives, window top minus bottom."""
    top, bottom = (model_output(fit, range_code, band_code, ladder(code), gain) for code in (31, 0))
    return caltable.CYCLES * (top - bottom) / (modulus * decks.FREF)


def ppm(frequency, modulus):
    return (frequency * 1e9 / (modulus * decks.FREF) - 1) * 1e6


def nearest_range(fit, modulus, gain=1.0):
    """Range that the search takes for the model: nearest count at band 15,
    the lower range on a tie. Fails when two ranges lie within COUNT_SLACK."""
    errors = [count_error(fit, modulus, code, 15, gain) for code in range(8)]
    order = sorted(range(8), key=lambda code: (errors[code], code))
    if errors[order[1]] - errors[order[0]] <= COUNT_SLACK:
        raise BenchError(f"ranges {order[0]} and {order[1]} are within {COUNT_SLACK} counts at M = {modulus}")
    return order[0]


# ------------------------------------------------------------------------------
#  Band-step recharge
# ------------------------------------------------------------------------------

def recharge_level(band_step, difference):
    """Ladder codes of one band step, as gieclk_recharge.sv computes them:
    496 band_step / difference rounded half up, difference at least one,
    clamped to 31."""
    if not 0 <= band_step < 64 or not -(1 << 15) <= difference < 1 << 15:
        raise BenchError(f"band step {band_step} or difference {difference} outside its register")
    gain = max(difference, 1)
    return min(LADDER_CODES, (992 * band_step + gain) // (2 * gain))


def model_recharge(fit, modulus, range_code, band_code, gain=1.0):
    """Ladder codes that one band step of the model needs at a band, the mean
    of the steps on either side, from the same counts the logic takes."""
    sides = [side for side in (band_code - 1, band_code + 1) if 0 <= side <= 31]
    if not sides:
        raise BenchError(f"band {band_code} has no neighbour")
    middle = ladder(SEARCH_LEVEL)
    here = model_output(fit, range_code, band_code, middle, gain)
    step = np.mean([abs(model_output(fit, range_code, side, middle, gain) - here) for side in sides])
    counts = SEARCH_WINDOW * step / (modulus * decks.FREF)
    return LADDER_CODES * (counts / SEARCH_WINDOW) / (model_difference(fit, modulus, range_code, band_code, gain)
                                                      / caltable.CYCLES)


def recharge_reasons(row, fit, modulus, gain=1.0):
    """Why the recharge of a status row is not the reference's from its own
    counts, or more than one code and 20 % from the model's band step."""
    reasons = []
    expected = recharge_level(row["band_step"], row["cal_difference"])
    if row["recharge"] != expected:
        reasons.append(f"recharge {row['recharge']} codes from band step {row['band_step']} and difference "
                       f"{row['cal_difference']}, the reference gives {expected}")
    model = model_recharge(fit, modulus, row["range"], row["band"], gain)
    if abs(row["recharge"] - model) > 1 + 0.2 * model:
        reasons.append(f"recharge {row['recharge']} codes, the model's band step needs {model:.1f}")
    return reasons


def largest_step_fit(fit):
    """The fit with every band step as large as the bank's largest."""
    steps = [np.log(model_output(fit, 0, band + 1, V_MIDDLE) / model_output(fit, 0, band, V_MIDDLE))
             for band in range(31)]
    if min(steps) <= 0:
        raise BenchError("the fitted bank does not rise with the band code")
    return fit | {"b1": float(max(steps)), "b2": 0.0, "b3": 0.0}


# ------------------------------------------------------------------------------
#  Event log of the wrapper
# ------------------------------------------------------------------------------

EVENT   = re.compile(r"(STATUS|HOLD|SPREAD|APBERROR) (\d+)((?: [a-z_0-9]+ -?\d+)+)")
KEYWORD = re.compile(r"\b(STATUS|HOLD|SPREAD|APBERROR)\b")
BEHIND  = re.compile(r"XSPICE time is behind", re.I)
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s+from=", re.M)
FALL    = re.compile(r"^byp_fall(\d+)\s*=\s*(\S+)\s*$", re.M)


@dataclasses.dataclass
class Log:
    """Events of one run, by kind, each {'cycle': n, field: value}."""

    status: list
    hold: list
    spread: list
    apb_errors: list

    def at(self, cycle):
        """The status in force at a cycle."""
        before = [row for row in self.status if row["cycle"] <= cycle]
        if not before:
            raise BenchError(f"no status at or before cycle {cycle}")
        return before[-1]

    def between(self, first, last):
        return [row for row in self.status if first <= row["cycle"] <= last]


def read_events(text):
    """Events of the wrapper in a run's output. ngspice's progress lines end
    in a carriage return, so lines are split at both. Every line that names
    an event must parse, cycles must not run backwards, and the first status
    must come at cycle 0."""
    kinds = {"STATUS": [], "HOLD": [], "SPREAD": [], "APBERROR": []}
    last = -1
    for number, line in enumerate(text.splitlines(), 1):
        if not KEYWORD.search(line):
            continue
        match = EVENT.fullmatch(line.strip())
        if match is None:
            raise BenchError(f"event line {number} does not parse: {line[:80]!r}")
        words = match.group(3).split()
        row = {"cycle": int(match.group(2))} | {key: int(value) for key, value in zip(words[::2], words[1::2])}
        if row["cycle"] < last:
            raise BenchError(f"event line {number} goes back to cycle {row['cycle']}")
        last = row["cycle"]
        kinds[match.group(1)].append(row)
    if not kinds["STATUS"] or kinds["STATUS"][0]["cycle"] != 0:
        raise BenchError("the event log does not start with the status at cycle 0")
    return Log(kinds["STATUS"], kinds["HOLD"], kinds["SPREAD"], kinds["APBERROR"])


def read_measures(text, names):
    """{name: value} of the run's averages; a missing or unreadable one fails."""
    found = {}
    for name, value in MEASURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise BenchError(f"average {name} reads {value!r}") from None
    missing = [name for name in names if name.lower() not in found or not np.isfinite(found[name.lower()])]
    if missing:
        raise BenchError(f"averages missing from the log: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_falls(text, count):
    """Times of the first count falls of the analog bypass line, in order;
    a missing, repeated or unreadable one fails."""
    found = {}
    for number, value in FALL.findall(text):
        try:
            time = float(value)
        except ValueError:
            raise BenchError(f"bypass fall {number} reads {value!r}") from None
        if int(number) in found or not np.isfinite(time):
            raise BenchError(f"bypass fall {number} read twice or not finite")
        found[int(number)] = time
    times = [found.get(number) for number in range(1, count + 1)]
    if None in times:
        raise BenchError(f"{sum(time is not None for time in times)} of {count} bypass falls in the log")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("bypass falls out of order")
    return times


def cycle_of(time):
    return int(np.floor((time - deck.CYCLE_ZERO) / decks.TREF))


def band_steps(log, first, last):
    """[(cycle, direction, pre_en cycle)] of every band step between two cycles.

    The pre_en cycle is the rise of the recharge that belongs to the step:
    for a faster band the last rise before the switch, for a slower one the
    first rise after it (None where there is none).
    """
    rows = [log.at(first)] + log.between(first + 1, last)
    rises = [now["cycle"] for before, now in zip(rows, rows[1:]) if now["pre_en"] and not before["pre_en"]]
    steps = []
    for before, now in zip(rows, rows[1:]):
        change = now["band"] - before["band"]
        if change == 0:
            continue
        if change > 0:
            earlier = [cycle for cycle in rises if cycle <= now["cycle"]]
            steps.append((now["cycle"], change, earlier[-1] if earlier else None))
        else:
            later = [cycle for cycle in rises if cycle >= now["cycle"]]
            steps.append((now["cycle"], change, later[0] if later else None))
    return steps


SWITCH_CYCLES = 5


def step_order_reasons(log, steps, switch=SWITCH_CYCLES):
    """Why a band step is out of order: a faster band must be recharged down
    by the logic's own recharge and switched exactly switch cycles after the
    recharge starts, and a slower one switched before the recharge up."""
    reasons = []
    previous = 0
    for cycle, change, rise in steps:
        if abs(change) != 1:
            reasons.append(f"band moved by {change} at cycle {cycle}")
        elif change > 0:
            if rise is None or rise <= previous:
                reasons.append(f"faster band at cycle {cycle} without a recharge before it")
                continue
            row = log.at(rise)
            if row["lvl"] != LADDER_CODES - row["recharge"]:
                reasons.append(f"recharge before cycle {cycle} at level {row['lvl']}, "
                               f"not {LADDER_CODES - row['recharge']}")
            if cycle - rise != switch:
                reasons.append(f"faster band at cycle {cycle}, {cycle - rise} cycles after its recharge, not {switch}")
        else:
            if rise is None or rise - cycle > 4:
                reasons.append(f"slower band at cycle {cycle} without a recharge after it")
            elif log.at(rise)["lvl"] != log.at(rise)["recharge"]:
                reasons.append(f"recharge after cycle {cycle} at level {log.at(rise)['lvl']}, "
                               f"not {log.at(rise)['recharge']}")
        previous = cycle
    return reasons


def peak_overshoot_ppm(time, output, modulus, start, length=2e-6):
    """Largest output frequency over start to start + length, in ppm over M x fref."""
    keep = (time >= start) & (time <= start + length)
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"the waveform holds no samples from {start:.4g} s on")
    return ppm(float(np.max(output[keep])), modulus)


def overshoot_pct(time, output, modulus, starts, length=2e-6):
    """Largest output frequency over start to start + length after every
    start, in percent over M x fref; a step that leaves the frequency under
    M x fref reads zero or below."""
    if not len(starts):
        raise BenchError("no band step to measure")
    return max(peak_overshoot_ppm(time, output, modulus, start, length) for start in starts) / 1e4


def slip_cycles(time, output, modulus, start, end):
    """Reference minus divider cycles from start to end, the divider at the
    output over M (output in GHz, trapezoidal)."""
    keep = (time >= start) & (time <= end)
    if end <= start or np.count_nonzero(keep) < 10:
        raise BenchError(f"the waveform holds too few samples from {start:.4g} to {end:.4g} s")
    time, output = time[keep], output[keep]
    rate = decks.FREF - output * 1e9 / modulus
    return float(np.sum((rate[1:] + rate[:-1]) / 2 * np.diff(time)))


def settle_time(time, output, target, start, tolerance):
    """Time from start until output stays within tolerance of target to the end."""
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"the waveform holds no samples from {start:.4g} s on")
    time, output = time[keep], output[keep]
    outside = np.nonzero(np.abs(output - target) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(output) - 1:
        raise BenchError(f"the output is not within {tolerance:g} of {target:g} at the end")
    return float(time[outside[-1] + 1] - start)


# ------------------------------------------------------------------------------
#  Feed bypass
# ------------------------------------------------------------------------------
# Edges are reference edges numbered as the log's cycles (edge 0 at
# deck.CYCLE_ZERO). A log line at cycle n shows the outputs as the edge
# before it left them.

BIAS_CYCLES   = 3200
FILTER_CYCLES = 14400
OSC_CYCLES    = 16
RANGE_TRIALS  = 8
TRIAL_CYCLES  = 16 + SEARCH_WINDOW
FILTER_STATE  = 11

# The sequencer first acts on the third edge, after the reset synchroniser.
RESET_EDGES   = 2

# The wrapper samples a write request on the first edge after it rises and
# starts the APB write on the next. The register takes it two edges later,
# and the sequencer acts on the new value one edge after that.
WRITE_EDGES   = 4

# An analog bypass edge lies within this of the reference edge that set it.
# ngspice prints a measured time to seven digits, 100 ps at 200 us.
BRIDGE_DELAY  = 0.1 * decks.TREF


def enable_edges(writes):
    """[(edge, enable)] of every change of the enable bit written to CONTROL,
    at the edge on which the sequencer first acts on it. Enable resets high."""
    enable, changes = 1, []
    for time, index, data in sorted(writes):
        if index != deck.CONTROL or data & deck.ENABLE == enable:
            continue
        position = (time + deck.WRITE_SETUP - deck.CYCLE_ZERO) / decks.TREF
        if position < 0 or abs(position - round(position)) < 0.01:
            raise BenchError(f"write request at {time + deck.WRITE_SETUP:.4e} s lies on or before a reference edge")
        enable = data & deck.ENABLE
        changes.append((int(np.floor(position)) + 1 + WRITE_EDGES, 1 if enable else 0))
    return changes


def bypass_reference(enables, last, bias=BIAS_CYCLES, filter_cycles=FILTER_CYCLES):
    """[(edge, value)] changes of the registered bypass over edges 0 to last,
    from (0, 1). It is high in reset, while enable is low, through each bias
    wait and through the eight range trials, which start one edge after the
    sequencer enters the search, and low otherwise."""
    events = [(RESET_EDGES, 1)] + list(enables)
    if any(later[0] <= earlier[0] for earlier, later in zip(events, events[1:])):
        raise BenchError(f"enable changes at edges {[edge for edge, _ in events]} are not in order after reset")
    high = [(0, RESET_EDGES)]
    for (edge, value), (end, _) in zip(events, events[1:] + [(last + 1, None)]):
        if not value:
            high.append((edge, end))
            continue
        search = edge + bias + filter_cycles + OSC_CYCLES
        trials = (search + 1, search + 1 + RANGE_TRIALS * TRIAL_CYCLES)
        high.append((edge, min(edge + bias, end)))
        if trials[0] < end:
            high.append((trials[0], min(trials[1], end)))

    # the decode after edge n reaches the output on edge n + 1
    level = np.zeros(last + 1, dtype=int)
    level[0] = 1
    for begin, end in high:
        level[min(begin + 1, last + 1):min(end + 1, last + 1)] = 1
    changes = [(0, int(level[0]))]
    changes += [(int(edge), int(level[edge])) for edge in np.nonzero(np.diff(level))[0] + 1]
    return changes


def rows_in(log, first, last):
    """Status rows in force over cycles first to last."""
    return [log.at(first)] + log.between(first + 1, last)


def change_text(changes):
    return ", ".join(f"{value} at {cycle}" for cycle, value in changes[:3]) or "none"


def logged_changes(log, key, last):
    """[(cycle, value)] of one field over cycles 0 to last, from its value at cycle 0."""
    rows = [row for row in log.status if row["cycle"] <= last]
    changes = [(rows[0]["cycle"], rows[0][key])]
    for row in rows[1:]:
        if row[key] != changes[-1][1]:
            changes.append((row["cycle"], row[key]))
    return changes


def bypass_reasons(log, writes, last, falls=None):
    """Why the logged bypass is not the reference's, bit for bit over cycles
    0 to last on the run's own writes, or the ring did not start exactly
    FILTER_CYCLES cycles after each bias wait, with the bias on, the loop
    filter held and the bypass low in between. falls holds the times of the
    analog bypass line's falls, which must follow the log's within
    BRIDGE_DELAY."""
    reference = bypass_reference(enable_edges(writes), last - 1)
    expected = reference[:1] + [(edge + 1, value) for edge, value in reference[1:]]
    found = logged_changes(log, "byp", last)
    reasons = []
    if found != expected:
        first = next(index for index in range(len(found) + 1)
                     if index == len(found) or index == len(expected) or found[index] != expected[index])
        reasons.append(f"bypass changes {change_text(found[first:])}, the reference {change_text(expected[first:])}")

    # wait read from the outputs that the core sees
    waits = [cycle for cycle, value in found[1:] if not value and not log.at(cycle)["en_osc"]]
    if not waits:
        reasons.append("no filter wait")
    for begin in waits:
        starts = [row["cycle"] for row in log.status if begin < row["cycle"] <= last and row["en_osc"]]
        if not starts:
            if begin + FILTER_CYCLES <= last:
                reasons.append(f"the ring never starts after the filter wait from cycle {begin}")
            continue
        end = starts[0]
        if end - begin != FILTER_CYCLES:
            reasons.append(f"filter wait of {end - begin} cycles from cycle {begin}, not {FILTER_CYCLES}")
        inside = rows_in(log, begin, end - 1)
        if any(row["byp"] or not row["pre_en"] or not row["en_bias"] for row in inside):
            reasons.append(f"bypass high, bias off or filter released during the filter wait from cycle {begin}")
        if not any(row["state"] == FILTER_STATE for row in rows_in(log, begin - 1, end)):
            reasons.append(f"state {FILTER_STATE} never logged in the filter wait from cycle {begin}")

    if falls is not None:
        logged = [cycle for cycle, value in found[1:] if not value]
        if len(falls) != len(logged):
            reasons.append(f"{len(falls)} falls of the analog bypass, {len(logged)} in the log")
        for time, cycle in zip(falls, logged):
            late = time - deck.cycle_time(cycle - 1)
            if abs(late) > BRIDGE_DELAY:
                reasons.append(f"analog bypass falls {late * 1e12:+.0f} ps from the edge before log cycle {cycle}")
    return reasons


def bypass_summary(log, last):
    """One line of the bypass's high spans and filter waits, in cycles."""
    found = logged_changes(log, "byp", last)
    spans = [(cycle, next((later for later, value in found if later > cycle and not value), None))
             for cycle, value in found if value]
    waits = [row["cycle"] for before, row in zip(log.status, log.status[1:])
             if row["state"] == FILTER_STATE and before["state"] != FILTER_STATE]
    return ("bypass high over cycles " + ", ".join(f"{begin} to {end}" for begin, end in spans)
            + "; filter waits from cycles " + ", ".join(str(cycle) for cycle in waits))


# ------------------------------------------------------------------------------
#  Runs and cases
# ------------------------------------------------------------------------------

# Every time after a start-up's filter wait is moved by the wait.
FILTER_WAIT  = FILTER_CYCLES * decks.TREF

COLD         = {"cold_9p55": 9.55, "cold_10": 10.0, "cold_12": 12.0, "cold_12p8": 12.8}
CHECK_TIME   = 69e-6 + FILTER_WAIT
AVERAGE      = 2e-6
CAL_GAIN     = 3.5
SPREAD_M     = 11.0
SPREAD_STOP  = 80e-6 + FILTER_WAIT
SPREAD_DEPTH = (-5500.0, -500.0)

# cold_12 continues with the band steps, standby and wake
RAMP_DOWN    = (74e-6 + FILTER_WAIT, 92e-6 + FILTER_WAIT)
RAMP_UP      = (100e-6 + FILTER_WAIT, 118e-6 + FILTER_WAIT)
STANDBY_TIME = 126e-6 + FILTER_WAIT
WAKE_TIME    = 128e-6 + FILTER_WAIT
STEPPED_STOP = 142e-6 + FILTER_WAIT

# M written during the search of the start-up that follows reset at M = 12,
# then a new start at the written M
WRITTEN_M    = 10.0
WRITE_TIME   = 20e-6 + FILTER_WAIT
RESTART_TIME = 72e-6 + FILTER_WAIT
RESTART_STOP = RESTART_TIME + CHECK_TIME

# Standby and wake at a fractional M with spread
HELD_M       = 10.37
HELD_STANDBY = 84e-6 + FILTER_WAIT
HELD_WAKE    = 86e-6 + FILTER_WAIT
HELD_STOP    = 100e-6 + FILTER_WAIT

# End of the bank: the ring slows until band 31 cannot hold the output, holds
# there with the output SLIP under M x 250 MHz, and speeds up until the band
# steps back down
BANK_M       = 12.0
BANK_START   = 72e-6 + FILTER_WAIT
BANK_RATE    = 0.015e6        # drift per second
SLIP         = 0.004
SLIP_HOLD    = 10e-6
RETURN       = 4e-6
LEFT_HOLD    = 16e-6
LEFT_MARGIN  = 0.01

# Band-step overshoot: the bank's largest step everywhere, and the vctrl share
# raised by STRAY after the calibration
OVERSHOOT_M    = 12.0
STRAY          = 1.2
STRAY_RAMP     = (70e-6 + FILTER_WAIT, 71e-6 + FILTER_WAIT)
OVERSHOOT_STOP = 122e-6 + FILTER_WAIT


def drift_depth(fit):
    """Ring slow-down that carries vctrl from the window middle well past an end."""
    share = abs((fit["s0"] + 3 * fit["s1"]) * (WINDOW_VOLTS[1] - WINDOW_VOLTS[0]))
    return min(0.15, 1.5 * share)


def bank_drift(fit):
    """Drift of the bank_end run and its times: (points, slip start, slip end,
    left start, stop). At the slip level band 31 with vctrl at the top of the
    model's share gives the output SLIP low; at the left level band 31 at the
    window's low end is LEFT_MARGIN fast."""
    range_code = nearest_range(fit, BANK_M)
    target = BANK_M * decks.FREF
    slipping = (1 - SLIP) * target / model_output(fit, range_code, 31, SHARE_LIMITS[1])
    left = (1 + LEFT_MARGIN) * target / model_output(fit, range_code, 31, ladder(0))
    if not 0.3 < slipping < left < 1.0:
        raise BenchError(f"drift levels {slipping:.3f} and {left:.3f} do not fit the run")
    slip_start = BANK_START + (1 - slipping) / BANK_RATE
    slip_end = slip_start + SLIP_HOLD
    left_start = slip_end + RETURN
    stop = left_start + LEFT_HOLD
    points = [(0.0, 1.0), (BANK_START, 1.0), (slip_start, slipping), (slip_end, slipping), (left_start, left)]
    return points, slip_start, slip_end, left_start, stop


def plan(fit):
    """The runs of the bench, {name: Run}."""
    runs = {}
    for name, modulus in COLD.items():
        stop = STEPPED_STOP if name == "cold_12" else CHECK_TIME
        runs[name] = deck.Run(name, stop, deck.start_writes(modulus), start=deck.start_delay(modulus),
                              averages={"fout_check": ("fout", CHECK_TIME - AVERAGE, CHECK_TIME),
                                        "vctrl_check": ("vctrl", CHECK_TIME - AVERAGE, CHECK_TIME)})
    stepped = runs["cold_12"]
    depth = drift_depth(fit)
    stepped.drift = [(0.0, 1.0), (RAMP_DOWN[0], 1.0), (RAMP_DOWN[1], 1.0 - depth),
                     (RAMP_UP[0], 1.0 - depth), (RAMP_UP[1], 1.0)]
    stepped.writes += [(STANDBY_TIME, deck.CONTROL, deck.ENABLE | deck.STANDBY),
                       (WAKE_TIME, deck.CONTROL, deck.ENABLE)]
    stepped.averages["fout_end"] = ("fout", STEPPED_STOP - AVERAGE, STEPPED_STOP)
    runs["cal_fail"] = deck.Run("cal_fail", CHECK_TIME, deck.start_writes(12.0), gain=CAL_GAIN,
                                averages={"fout_check": ("fout", CHECK_TIME - AVERAGE, CHECK_TIME)})
    runs["spread"] = deck.Run("spread", SPREAD_STOP, deck.start_writes(SPREAD_M, deck.ENABLE | deck.SPREAD),
                              start=deck.start_delay(SPREAD_M),
                              averages={"fout_check": ("fout", SPREAD_STOP - 8e-6, SPREAD_STOP)})

    integer, _ = deck.modulus_words(WRITTEN_M)
    runs["m_write"] = deck.Run("m_write", RESTART_STOP,
                               [(WRITE_TIME, deck.M_INT, integer), (RESTART_TIME, deck.CONTROL, 0),
                                (RESTART_TIME + deck.WRITE_SLOT, deck.CONTROL, deck.ENABLE)],
                               averages={"fout_check": ("fout", CHECK_TIME - AVERAGE, CHECK_TIME),
                                         "fout_restart": ("fout", RESTART_STOP - AVERAGE, RESTART_STOP)})

    runs["standby_spread"] = deck.Run(
        "standby_spread", HELD_STOP,
        deck.start_writes(HELD_M, deck.ENABLE | deck.SPREAD)
        + [(HELD_STANDBY, deck.CONTROL, deck.ENABLE | deck.STANDBY | deck.SPREAD),
           (HELD_WAKE, deck.CONTROL, deck.ENABLE | deck.SPREAD)], start=deck.start_delay(HELD_M),
        averages={"fout_end": ("fout", HELD_STOP - 4e-6, HELD_STOP)})

    points, _, _, _, stop = bank_drift(fit)
    runs["bank_end"] = deck.Run("bank_end", stop, [], drift=points)

    steep = largest_step_fit(fit)
    depth = drift_depth(steep)
    runs["overshoot"] = deck.Run(
        "overshoot", OVERSHOOT_STOP, deck.start_writes(OVERSHOOT_M), native=True,
        averages={"fout_check": ("fout", CHECK_TIME - AVERAGE, CHECK_TIME)},
        drift=[(0.0, 1.0), (RAMP_DOWN[0], 1.0), (RAMP_DOWN[1], 1.0 - depth), (RAMP_UP[0], 1.0 - depth),
               (RAMP_UP[1], 1.0)],
        stray=[(0.0, 1.0), (STRAY_RAMP[0], 1.0), (STRAY_RAMP[1], STRAY)])

    for run in runs.values():
        changes = bypass_reference(enable_edges(run.writes), cycle_of(run.stop) - 1)
        run.bypass_falls = sum(1 for _, value in changes[1:] if not value)
    return runs


def fits(fit):
    """The ring parameters of each run: the overshoot run has the bank's largest step."""
    return {"overshoot": largest_step_fit(fit)}


@dataclasses.dataclass
class Result:
    """What one run left: its event log, averages and waveform."""

    log: Log
    measures: dict
    time: np.ndarray
    output: np.ndarray
    falls: list = None               # times of the analog bypass line's falls


def lock_reasons(log, last, after=0):
    """Why the loop is not locked at cycle last, or lost lock after cycle after."""
    reasons = []
    row = log.at(last)
    if row["state"] != TRACK:
        reasons.append(f"state {row['state']} at cycle {last}, not track")
    if not row["locked"]:
        reasons.append(f"lock not flagged by cycle {last}")
    if any(entry["loss"] for entry in log.between(after, last)):
        reasons.append("loss of lock flagged")
    if any(entry["handshake"] for entry in log.between(0, last)):
        reasons.append("a divider-domain handshake timed out")
    return reasons


def release_reasons(log, first, last):
    """Why the divider, pump and detector were not released together on one
    edge, with the precharge released on it and the divider disabled before
    it, at every entry into track between two cycles."""
    reasons = []
    rows = log.between(first, last)
    entries = [now["cycle"] for before, now in zip(rows, rows[1:])
               if now["state"] == TRACK and before["state"] != TRACK]
    if not entries:
        return [f"no entry into track between cycles {first} and {last}"]
    for entry in entries:
        before = log.at(entry)
        after = log.at(entry + 1)
        if before["en_div"] or before["en_pfd"] or before["en_pump"]:
            reasons.append(f"divider, pump or detector already on at the entry into track at cycle {entry}")
        if not (after["en_div"] and after["en_pfd"] and after["en_pump"]) or after["pre_en"]:
            reasons.append(f"divider, pump and detector not released on one edge at cycle {entry + 1}")
    return reasons


def frequency_reasons(value, modulus, name):
    error = ppm(value, modulus)
    print(f"{name}: output {value:.7f} GHz, {error:+.1f} ppm from M x 250 MHz (model)")
    return [] if abs(error) <= PPM_LIMIT else [f"output {error:+.1f} ppm from M x 250 MHz"]


def cold_reasons(name, result, fit, modulus, gain=1.0, expect_fail=False, last_time=CHECK_TIME):
    log = result.log
    last = cycle_of(last_time)
    reasons = lock_reasons(log, last)
    tracking = [row for row in log.status if row["state"] == TRACK]
    if not tracking:
        return reasons + ["never reached track"]
    first = tracking[0]
    range_code, band_code, pump = first["range"], first["band"], first["icp"]
    expected = model_difference(fit, modulus, range_code, band_code, gain)
    code, fails = caltable.pump_code(round(expected))
    print(f"{name}: range {range_code}, band {band_code}, pump code {pump}, cal_fail {first['cal_fail']}, "
          f"cal difference {first['cal_difference']} (model {expected:.1f}, code {code}), "
          f"band step {first['band_step']} counts, recharge {first['recharge']} codes "
          f"(model {model_recharge(fit, modulus, range_code, band_code, gain):.1f}), "
          f"locked at cycle {next((row['cycle'] for row in log.status if row['locked']), 'never')}")
    reasons += search_reasons(fit, modulus, range_code, band_code, gain)
    reasons += recharge_reasons(first, fit, modulus, gain)
    reasons += release_reasons(log, 0, last)
    if expect_fail:
        if not first["cal_fail"]:
            reasons.append("cal_fail not set")
        if pump != 0:
            reasons.append(f"pump code {pump}, not clamped to 0")
    else:
        if first["cal_fail"]:
            reasons.append("cal_fail set")
        if abs(pump - code) > 1:
            reasons.append(f"pump code {pump}, the model's gain gives {code}")
    reasons += frequency_reasons(result.measures["fout_check"], modulus, name)
    if "vctrl_check" in result.measures:
        vctrl = result.measures["vctrl_check"]
        if not WINDOW_VOLTS[0] <= vctrl <= WINDOW_VOLTS[1]:
            reasons.append(f"vctrl {vctrl:.4f} V outside the window")
    return reasons


def step_reasons(result, direction, window, name, modulus=COLD["cold_12"]):
    """Order of the band steps of one direction in a window, and the peak
    overshoot after each in percent (None when there is no step)."""
    log = result.log
    steps = [step for step in band_steps(log, cycle_of(window[0]), cycle_of(window[1])) if np.sign(step[1]) == direction]
    if not steps:
        return ["no band step"], None
    reasons = step_order_reasons(log, steps)
    for cycle, change, rise in steps:
        peak = peak_overshoot_ppm(result.time, result.output, modulus, deck.cycle_time(cycle))
        print(f"{name}: band {log.at(cycle - 1)['band']} to {log.at(cycle)['band']} at cycle {cycle}, "
              f"recharge {log.at(cycle - 1)['recharge']} codes from cycle {rise}, peak output {peak:+.1f} ppm "
              f"over M x 250 MHz within 2 us (model)")
    if any(row["end_of_bank"] for row in log.between(cycle_of(window[0]), cycle_of(window[1]))):
        reasons.append("end of bank flagged")
    peak = overshoot_pct(result.time, result.output, modulus, [deck.cycle_time(cycle) for cycle, _, _ in steps])
    return reasons, peak


def glitch_reasons(result, standby_time=STANDBY_TIME):
    """The glitch circuit fires on the fall of en_div, so the divider-domain
    state logged on that cycle must still hold at wake. Each log line holds the
    values from just before its edge, so en_div fell at the edge before the
    first line that shows it low."""
    log = result.log
    request = cycle_of(standby_time)
    wakes = [row["cycle"] for row in log.status if row["cycle"] >= request and row["state"] == WAKE_STATE]
    if not wakes:
        return ["wake never reached"]
    disabled = [row["cycle"] for row in log.between(request, wakes[0])
                if row["state"] == STANDBY_STATE and not row["en_div"]]
    if not disabled:
        return ["the divider was never disabled in standby"]
    before = [row for row in log.hold if row["cycle"] < disabled[0]]
    after = [row for row in log.hold if row["cycle"] == wakes[0]]
    if not before or not after:
        return ["no held state logged when the divider was disabled and at wake"]
    return [f"{key} changed in standby from {before[-1][key]} to {after[0][key]}"
            for key in ("acc1", "acc2", "carry", "modulus", "phase", "offset", "count") if before[-1][key] != after[0][key]]


def wake_reasons(result, standby_time=STANDBY_TIME, stop=STEPPED_STOP, modulus=COLD["cold_12"], name="standby_wake"):
    log = result.log
    request = cycle_of(standby_time)
    before = log.at(request)
    wakes = [row for row in log.status if row["cycle"] >= request and row["state"] == WAKE_STATE]
    if not wakes:
        return ["wake never reached"]
    wake = wakes[0]
    reasons = [f"{key} {before[key]} before standby, {wake[key]} at wake"
               for key in ("range", "band", "icp", "recharge", "m_int", "m_frac") if before[key] != wake[key]]
    if wake["lvl"] != wake["vctrl_code"]:
        reasons.append(f"wake precharges to level {wake['lvl']}, the digitised code is {wake['vctrl_code']}")
    relocked = [row["cycle"] for row in log.status if row["cycle"] > wake["cycle"] and row["locked"]]
    print(f"{name}: vctrl code {wake['vctrl_code']}, wake at cycle {wake['cycle']}, lock flagged "
          f"{len(relocked) and (relocked[0] - wake['cycle']) * decks.TREF * 1e6:.2f} us after wake (model)")
    reasons += lock_reasons(log, cycle_of(stop), wake["cycle"])
    reasons += release_reasons(log, wake["cycle"], cycle_of(stop))
    return reasons


def standby_wake_reasons(result):
    reasons = wake_reasons(result)
    target = COLD["cold_12"] * decks.FREF / 1e9
    wake = [row for row in result.log.status if row["cycle"] >= cycle_of(STANDBY_TIME) and row["state"] == WAKE_STATE]
    if wake:
        settled = settle_time(result.time, result.output, target, deck.cycle_time(wake[0]["cycle"]), 1e-3)
        print(f"standby_wake: output within 1 MHz {settled * 1e6:.2f} us after wake (model)")
    return reasons + frequency_reasons(result.measures["fout_end"], COLD["cold_12"], "standby_wake")


def spread_reasons(result):
    log = result.log
    reasons = lock_reasons(log, cycle_of(SPREAD_STOP))
    tracking = [row["cycle"] for row in log.status if row["state"] == TRACK]
    if not tracking:
        return reasons + ["never reached track"]
    words = [row for row in log.spread if row["cycle"] >= tracking[0] - 64]
    integer = int(SPREAD_M)
    print("spread: integer part " + ", ".join(f"{row['int']} at cycle {row['cycle']}" for row in words))
    if not any(row["int"] == integer - 1 for row in words):
        reasons.append(f"the integer part never drops to {integer - 1}")
    if any(row["int"] > integer for row in words):
        reasons.append(f"the integer part rises above {integer}")
    error = ppm(result.measures["fout_check"], SPREAD_M)
    print(f"spread: mean output {error:+.0f} ppm from M x 250 MHz over the last 8 us (model)")
    if not SPREAD_DEPTH[0] <= error <= SPREAD_DEPTH[1]:
        reasons.append(f"mean output {error:+.0f} ppm, outside {SPREAD_DEPTH[0]:.0f} to {SPREAD_DEPTH[1]:.0f} ppm")
    return reasons


def m_write_reasons(result, fit):
    """M written during the search must leave the start-up at M = 12, and the
    next start must run at the written M."""
    log = result.log
    written, _ = deck.modulus_words(WRITTEN_M)
    search = [row["cycle"] for row in log.status if row["state"] == 3]
    if not search or search[0] > cycle_of(WRITE_TIME):
        return ["the write did not fall in the search"]
    result_first = Result(log, {"fout_check": result.measures["fout_check"]}, result.time, result.output)
    reasons = cold_reasons("m_write", result_first, fit, 12.0)
    held = {row["m_int"] for row in log.between(search[0], cycle_of(RESTART_TIME))}
    if held != {12}:
        reasons.append(f"the divider took M_INT {sorted(held)} during the first start-up, not 12 alone")
    restart = [row for row in log.between(cycle_of(RESTART_TIME), cycle_of(RESTART_STOP)) if row["state"] == TRACK]
    if not restart:
        return reasons + ["the second start never reached track"]
    if restart[0]["m_int"] != written:
        reasons.append(f"the second start runs at M_INT {restart[0]['m_int']}, not {written}")
    reasons += lock_reasons(log, cycle_of(RESTART_STOP), restart[0]["cycle"])
    reasons += search_reasons(fit, WRITTEN_M, restart[0]["range"], restart[0]["band"])
    reasons += frequency_reasons(result.measures["fout_restart"], WRITTEN_M, "m_write, next start")
    return reasons


def standby_spread_reasons(result):
    """Standby at a fractional M with spread: held state, codes and settings
    kept, relock, and the spread still in place after wake."""
    reasons = glitch_reasons(result, HELD_STANDBY)
    reasons += wake_reasons(result, HELD_STANDBY, HELD_STOP, HELD_M, "standby_spread")
    held = [row for row in result.log.hold if row["cycle"] >= cycle_of(HELD_STANDBY)]
    if held and held[0]["offset"] == 0 and held[0]["phase"] == 0:
        reasons.append("the spread profile was not running at standby")
    error = ppm(result.measures["fout_end"], HELD_M)
    print(f"standby_spread: mean output {error:+.0f} ppm from M x 250 MHz over the last 4 us (model)")
    if not SPREAD_DEPTH[0] - 500 <= error <= 100:
        reasons.append(f"mean output {error:+.0f} ppm after wake, outside {SPREAD_DEPTH[0] - 500:.0f} to 100 ppm")
    return reasons


def bank_end_reasons(result, fit):
    """Band 31 reached with vctrl above the window sets the flag, the flag
    clears once vctrl is back inside with band 31 kept, and the band then
    steps down."""
    log = result.log
    _, slip_start, slip_end, left_start, stop = bank_drift(fit)
    reasons = []
    flagged = [row for row in log.status if row["end_of_bank"]]
    if not flagged:
        return ["end of bank never flagged"]
    first = flagged[0]
    if first["band"] != 31:
        reasons.append(f"end of bank flagged at band {first['band']}")
    cleared = [row for row in log.status if row["cycle"] > first["cycle"] and not row["end_of_bank"]]
    if not cleared:
        return reasons + ["end of bank never cleared"]
    if cleared[0]["band"] != 31:
        reasons.append(f"end of bank cleared at band {cleared[0]['band']}, not by vctrl back in the window")
    left = [row for row in log.status if row["cycle"] > cleared[0]["cycle"] and row["band"] < 31]
    if not left:
        reasons.append("the band never stepped down from 31")
    print(f"bank_end: band 31 at cycle {next(row['cycle'] for row in log.status if row['band'] == 31)}, "
          f"end of bank from cycle {first['cycle']} to {cleared[0]['cycle']}, "
          f"band {left[0]['band'] if left else 31} at cycle {left[0]['cycle'] if left else 'never'} (model)")
    reasons += lock_reasons(log, cycle_of(stop), cycle_of(left_start) + 2048)
    return reasons


def slip_reasons(result, fit):
    """With band 31 held and vctrl at its rail the output runs SLIP under M x
    250 MHz; loss of lock must be flagged once two cycles have slipped since lock."""
    log = result.log
    _, slip_start, slip_end, _, _ = bank_drift(fit)
    rate = -slip_cycles(result.time, result.output, BANK_M, slip_start, slip_end) / (SLIP_HOLD * decks.FREF)
    print(f"slip: output {rate * 1e6:+.0f} ppm from M x 250 MHz over the slip hold (model)")
    if not -1.5 * SLIP < rate < -0.5 * SLIP:
        return [f"the slip hold runs {rate * 1e6:+.0f} ppm, not near {-SLIP * 1e6:+.0f} ppm"]
    losses = [row["cycle"] for before, row in zip(log.status, log.status[1:]) if row["loss"] and not before["loss"]]
    if not losses:
        return ["loss of lock never flagged"]
    rises = [row["cycle"] for before, row in zip(log.status, log.status[1:])
             if row["locked"] and not before["locked"] and row["cycle"] < losses[0]]
    if not rises:
        return ["loss of lock flagged before lock"]
    slipped = slip_cycles(result.time, result.output, BANK_M, deck.cycle_time(rises[-1]), deck.cycle_time(losses[0]))
    print(f"slip: loss of lock at cycle {losses[0]}, {slipped:.2f} cycles slipped since lock at cycle {rises[-1]} (model)")
    if not 1.0 <= slipped <= 3.0:
        return [f"loss of lock flagged after {slipped:.2f} slipped cycles, not 2 within one"]
    return []


def overshoot_reasons(result, steep, figures):
    """Order of every step of the overshoot run. Its peak overshoot goes into
    figures, for the own row to judge."""
    reasons = cold_reasons("overshoot", result, steep, OVERSHOOT_M, last_time=STRAY_RAMP[0])
    faster, peak_faster = step_reasons(result, 1, (RAMP_DOWN[0], RAMP_UP[0]), "overshoot faster", OVERSHOOT_M)
    slower, peak_slower = step_reasons(result, -1, (RAMP_UP[0], OVERSHOOT_STOP - 2e-6), "overshoot slower",
                                       OVERSHOOT_M)
    reasons += faster + slower
    peaks = [peak for peak in (peak_faster, peak_slower) if peak is not None]
    if peaks:
        figures["band_step_overshoot_pct"] = max(peaks)
        print(f"overshoot: peak {max(peaks):.3f} % over M x 250 MHz after every band step, vctrl share x {STRAY}, "
              f"largest band step {100 * (np.exp(steep['b1']) - 1):.2f} % (model)")
    return reasons


def bypass_check(name, result, run):
    """The bypass of one run against the reference on the run's own writes."""
    last = cycle_of(run.stop) - 1
    print(f"{name}: {bypass_summary(result.log, last)} (RTL in d_cosim)")
    return bypass_reasons(result.log, run.writes, last, result.falls)


def cases(results, fit, figures=None):
    """{case: reasons}, a case whose run is missing reading "not built"."""
    figures = {} if figures is None else figures
    steep = largest_step_fit(fit)

    def stepped(direction, window, name):
        return lambda result: step_reasons(result, direction, window, name)[0]

    checks = {name: (name, lambda result, name=name: cold_reasons(name, result, fit, COLD[name])) for name in COLD}
    checks |= {
        "cal_fail": ("cal_fail", lambda result: cold_reasons("cal_fail", result, fit, 12.0, CAL_GAIN, True)),
        "band_faster": ("cold_12", stepped(1, (RAMP_DOWN[0], RAMP_UP[0]), "band_faster")),
        "band_slower": ("cold_12", stepped(-1, (RAMP_UP[0], STANDBY_TIME), "band_slower")),
        "standby_glitch": ("cold_12", glitch_reasons),
        "standby_wake": ("cold_12", standby_wake_reasons),
        "spread": ("spread", spread_reasons),
        "m_write": ("m_write", lambda result: m_write_reasons(result, fit)),
        "standby_spread": ("standby_spread", standby_spread_reasons),
        "bank_end": ("bank_end", lambda result: bank_end_reasons(result, fit)),
        "slip": ("bank_end", lambda result: slip_reasons(result, fit)),
        "band_overshoot": ("overshoot", lambda result: overshoot_reasons(result, steep, figures)),
        "bypass": ("cold_12", lambda result: bypass_check("bypass", result, plan(fit)["cold_12"])),
        "bypass_restart": ("m_write", lambda result: bypass_check("bypass_restart", result, plan(fit)["m_write"])),
    }
    found = {}
    for case, (run_name, check) in checks.items():
        result = results.get(run_name)
        if isinstance(result, str):
            found[case] = [result]
            continue
        if result is None:
            found[case] = ["not built"]
            continue
        try:
            found[case] = check(result)
        except (BenchError, KeyError) as error:
            found[case] = [f"cannot be checked: {error}"]
    return found


# ------------------------------------------------------------------------------
#  Loop runs
# ------------------------------------------------------------------------------

PROCESSES = 2


def processes(default):
    """Runs at once: $GIECLK_LOGIC_PROCESSES when set, else default."""
    value = os.environ.get("GIECLK_LOGIC_PROCESSES")
    if value is None:
        return default
    if not value.isdigit() or int(value) < 1:
        raise BenchError(f"GIECLK_LOGIC_PROCESSES reads {value!r}, not a whole number of runs")
    return int(value)


def simulate(run_plan, fit, folder, run_fits=None):
    """Run every deck, two at a time, and read it. {run: Result, or the reason
    it failed}. run_fits gives a run its own ring parameters."""
    run_fits = run_fits or {}
    for path in (COSIM, OSDI):
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make build")

    def one(name, plan_run):
        runner = Runner(pathlib.Path(folder) / name, osdi=[OSDI])
        runner.path(f"{name}_source.txt").write_text(deck.source_text(plan_run.writes))
        text = runner.run(name, deck.deck_text(plan_run, run_fits.get(name, fit), COSIM, f"{name}.txt"), 1)
        points, _ = runner.timings[name]
        print(f"run {name}: {plan_run.stop * 1e6:.1f} us, {points} points, {runner.cpu[name]:.1f} CPU s", flush=True)
        behind = len(BEHIND.findall(text))
        if behind:
            raise BenchError(f"d_cosim printed {behind} 'XSPICE time is behind' warnings")
        log = read_events(text)
        if log.apb_errors:
            raise BenchError(f"a register write was refused at cycle {log.apb_errors[0]['cycle']}")
        measures = read_measures(text, list(plan_run.averages))
        falls = read_falls(text, plan_run.bypass_falls)
        waves = read_wrdata(runner.path(f"{name}.txt"), ["fout", "vctrl"])
        time, output = waves["fout"]
        if time[-1] < plan_run.stop * 0.999:
            raise BenchError(f"the waveform ends at {time[-1]:.4g} s")
        return Result(log, measures, time, output, falls)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(processes(PROCESSES)) as pool:
        futures = {name: pool.submit(one, name, plan_run) for name, plan_run in run_plan.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, SimulationError, WaveError, OSError) as error:
                results[name] = f"run {name} failed: {error}"
    return results


def check(results, fit):
    """Failed checks of every case, printed with their reasons, and the figures."""
    figures = {}
    found = cases(results, fit, figures)
    failures = 0
    for case, reasons in found.items():
        if reasons:
            failures += len(reasons)
            for reason in reasons:
                print(f"case {case}: FAIL: {reason}")
        else:
            print(f"case {case}: pass")
    return failures, figures


def loop_bench(folder):
    """Fit, run and check; returns the number of failures and the figures."""
    folder = pathlib.Path(folder)
    points = measure_ring(folder)
    fit, worst = fit_ring(points)
    print("ring fit (schematic, tt): " + " ".join(f"{key} {value:.6g}" for key, value in fit.items())
          + f", worst misfit {worst:.3%}")
    for range_code, band_code, vctrl, output in sorted(points):
        print(f"fit point: range {range_code} band {band_code:2d} vctrl {vctrl:.3f} V: "
              f"output {output / 1e9:.4f} GHz, model {model_output(fit, range_code, band_code, vctrl) / 1e9:.4f} GHz")

    return check(simulate(plan(fit), fit, folder, fits(fit)), fit)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset test and loop bench of gieclk_logic")
    parser.add_argument("--rtl", default=str(icarus.RTL), help="folder of the RTL under test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR, else a temporary one)")
    parser.add_argument("--reset-only", action="store_true", help="run the Icarus reset test alone")
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="gieclk_logic_") as scratch:
        folder = pathlib.Path(arguments.folder or scratch)
        try:
            unknown, samples, visited = run_reset(arguments.rtl, folder / "reset")
        except (BenchError, icarus.SimulationError, subprocess.TimeoutExpired) as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1

        for name, position in sorted(unknown):
            print(f"unknown output bit: {name}[{position}]")
        print(f"reset_samples = {samples}")
        print(f"reset_unknowns = {len(unknown)}")
        absent = missing_states(visited)
        if absent:
            print(f"logic bench failed: the run never reached states {absent}", file=sys.stderr)
            return 1
        if unknown:
            print("logic bench failed: outputs unknown after reset", file=sys.stderr)
            return 1
        if arguments.reset_only:
            return 0

        try:
            failures, figures = loop_bench(folder / "loop")
        except (BenchError, loop.BenchFailure, loop.model_bench.BenchError, SimulationError, WaveError) as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
