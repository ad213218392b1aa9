# ==============================================================================
#  band.py - band bench: range search, coverage, gain, drift, tracking
# ==============================================================================
"""Band bench of the ring, divide-by-2, buffers and bias in transistors.

Each transient holds one control voltage and steps the range and band codes
through a list, every bit on one edge as the register drives them. Every code
is held for a settling time and then read over one and a half periods of the
slowest output its band can have, from its range's search frequency. The
first code also carries the start-up from the enable.

A step of one band bit settles in 0.5 ns, but after a step of two bits or
more the divide-by-2 pulls in over 2 to 3 ns, so 15 of the 32 codes of a
sweep are read from 2.5 ns on. A fresh transient for each code would add the
operating point and 4 ns of start-up to every code, so codes are chained. A
temperature simulates 8 search runs of 3.35 ns and, for each range kept, two
sweeps of 69 to 77 ns and four check chains of 8 to 11 ns.

At tt and -40 C, with ranges 1 to 4 kept, the bench read 312 codes in 752.6
simulated ns and 229906 time points, which took 5377 CPU s of ngspice, or
7.15 s a nanosecond (band bench through signoff sim, tt, -40 C, schematic).
That is far over the budget of 600 s a temperature, and this method cannot
meet it. The load of about 430 BSIM-CMG devices takes 90 % of the CPU time,
3.1 ms a Newton iteration, and a run takes about 300 time points a
nanosecond and 3.6 iterations a time point at reltol 1e-4. A step limit of
8 ps in place of 4 ps gave 9 % fewer time points but took 23 % more CPU time
on the same chain (scratch runs, tt, -40 C, schematic). The sweeps alone
hold 64 codes for each range kept, at least 1 ns each, or about 1800 CPU s
for four ranges.
"""

import concurrent.futures
import dataclasses
import os
import pathlib
import resource
import sys

import numpy as np

from . import decks
from .decks import level
from .ngspice import DONE, Runner, SimulationError
from .waves import WaveError, edges, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
#  Conditions
# ------------------------------------------------------------------------------

WINDOW       = (0.357, 0.643)
MIDDLE       = 0.5
SEARCH_BAND  = 15
RANGES       = range(8)
BANDS        = range(32)
TARGETS      = np.linspace(2.38e9, 3.2e9, 9)
CHECK_BANDS  = (0, 15, 31)
DRIFT_STEP   = 25.0

# ------------------------------------------------------------------------------
#  Run lengths
# ------------------------------------------------------------------------------
ENABLE       = 50e-12
EDGE         = 20e-12
MAX_STEP     = 4e-12
PROCESSES    = 2

# Every output read holds one and a half periods. The bank floor is a lower
# bound of a band's output, at the window's low end, over its range's search
# frequency. Measured it runs from 0.737 at band 0 to 1.40 at band 31 at tt,
# -40 C, alike in ranges 1 to 4 (failure log, 8.5).
READ_PERIODS = 1.5
BANK_FLOOR   = 0.6
BANK_RISE    = 0.016

# A locked divide-by-2 runs at exactly half the ring, so a larger slip is a
# beat and not edge interpolation.
LOCK_TOLERANCE   = 2e-3
PERIOD_TOLERANCE = 0.01
MINIMUM_PERIODS  = 2


@dataclasses.dataclass(frozen=True)
class Timing:
    """Start-up before the first code ends, dwell of each code after it, the
    settling time before each read, and the time added to both for a step
    that changes CARRY_FLIPS bits or more. Where reads holds one read length for
    each code, a code lasts its settling time and its read instead of the
    dwell."""

    start: float
    dwell: float
    settle: float
    carry: float = 0.0
    reads: tuple = ()


# The ring settles within 2 ns of its enable, the divide-by-2 within about
# 4 ns. A step of one band bit settles within 0.5 ns. After a step of two
# bits or more the divide-by-2 pulls its phase in over 2 to 3 ns, its output
# periods still 0.2 % short 2.5 ns after band 15 to 16 (failure log, 8.5),
# so those codes are read from 2.5 ns on. The large band steps of the chains
# at bands 0, 15 and 31 settle within about 1 ns.
CARRY_FLIPS  = 2
RING         = Timing(start=2.0e-9, dwell=1.3e-9, settle=0.5e-9)
SWEEP        = Timing(start=4.0e-9, dwell=1.3e-9, settle=0.5e-9, carry=2.0e-9)
STEPPED      = Timing(start=4.0e-9, dwell=2.0e-9, settle=1.3e-9)
RING_STEPPED = Timing(start=2.0e-9, dwell=2.0e-9, settle=1.3e-9)


@dataclasses.dataclass(frozen=True)
class Point:
    """One code and control voltage."""

    range_code: int
    band: int
    vctrl: float


@dataclasses.dataclass
class Reading:
    """Ring and output frequency at one point, in Hz. The output is nan, with
    the reason in note, where it was not read or could not be."""

    ring: float
    output: float = float("nan")
    note: str = ""


def flips(before, after):
    """Range and band bits that change between two (range, band) codes."""
    return bin(before[0] ^ after[0]).count("1") + bin(before[1] ^ after[1]).count("1")


def schedule(codes, timing):
    """(set, read begin, read end) of each (range, band) code of a chain."""
    if timing.reads and len(timing.reads) != len(codes):
        raise ValueError(f"{len(timing.reads)} read lengths for {len(codes)} codes")
    rows, boundary = [], ENABLE + timing.start
    for number, code in enumerate(codes):
        extra = timing.carry if number and flips(codes[number - 1], code) >= CARRY_FLIPS else 0.0
        length = timing.settle + timing.reads[number] + EDGE if timing.reads else timing.dwell
        end = boundary + length + extra
        rows.append((boundary if number else 0.0, boundary + timing.settle + extra, end - EDGE))
        boundary = end
    return rows


def read_length(search, band):
    """Read window of a band, READ_PERIODS periods of the slowest output the
    band can have in a range whose search frequency (half the ring at band
    15, mid-window) is search, in Hz."""
    if not search > 0 or band not in BANDS:
        raise WaveError(f"no read length for band {band} at a search frequency of {search}")
    return READ_PERIODS / ((BANK_FLOOR + BANK_RISE * band) * search)


def code_starts(codes, timing):
    return [row[0] for row in schedule(codes, timing)]


def windows(codes, timing):
    return [row[1:] for row in schedule(codes, timing)]


def run_stop(codes, timing):
    return schedule(codes, timing)[-1][2] + EDGE


# ------------------------------------------------------------------------------
#  Frequency in a window
# ------------------------------------------------------------------------------

def frequency(time, value, begin, end, low, high, least=MINIMUM_PERIODS):
    """Mean frequency between begin and end, from the periods between full
    rising edges and between full falling edges.

    Both directions are used, so a window of one and a half periods holds at
    least one whole period. Fails when fewer than least periods are found (no
    oscillation) or when the periods spread by more than PERIOD_TOLERANCE
    (not settled, or a beat).
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise WaveError("time and value must be of equal length, at least 2")
    if time[-1] < end or time[0] > begin:
        raise WaveError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not the window {begin:.4g} to {end:.4g} s")
    keep = (time >= begin) & (time <= end)
    periods = []
    for rising in (True, False):
        found = np.diff(edges(time[keep], value[keep], low, high, rising))
        if len(found) > 1:
            middle = np.median(found)
            spread = np.max(np.abs(found - middle)) / middle
            if spread > PERIOD_TOLERANCE:
                raise WaveError(f"periods spread by {spread:.2%} from {begin:.4g} to {end:.4g} s; not settled")
        periods += list(found)
    if len(periods) < least:
        raise WaveError(f"{len(periods)} whole periods from {begin:.4g} to {end:.4g} s; it does not oscillate")
    periods = np.array(periods)
    if np.max(periods) - np.min(periods) > PERIOD_TOLERANCE * np.median(periods):
        raise WaveError(f"rising and falling periods differ from {begin:.4g} to {end:.4g} s; not settled")
    return 1 / np.mean(periods)


def swing_levels(value, vdd, least=0.3):
    """Edge thresholds at 30 and 70 % of the signal's own swing.

    The injection outputs need not reach the rails at the top bands, so the
    ring is read against its own swing, which must be at least least * vdd.
    """
    value = np.asarray(value, dtype=float)
    if value.size < 2:
        raise WaveError("a swing needs at least two samples")
    bottom, top = np.percentile(value, [2, 98])
    if top - bottom < least * vdd:
        raise WaveError(f"swing {top - bottom:.3f} V is under {least * vdd:.3f} V; it does not oscillate")
    return bottom + 0.3 * (top - bottom), bottom + 0.7 * (top - bottom)


def read_chain(path, vdd, codes, timing, output=True):
    """Readings of the codes of one chain, from a wrdata file of v(inj_p) and v(i).

    A ring that does not oscillate fails the chain. An output that cannot be
    read is left nan with the reason, so every other code is still reported.
    """
    waves = read_wrdata(path, ["inj_p", "i"])
    readings = []
    for number, (begin, end) in enumerate(windows(codes, timing)):
        time, value = waves["inj_p"]
        try:
            inside = value[(time >= begin) & (time <= end)]
            reading = Reading(frequency(time, value, begin, end, *swing_levels(inside, vdd)))
        except WaveError as error:
            raise WaveError(f"{path}, code {number}, ring: {error}") from None
        if output:
            time, value = waves["i"]
            try:
                reading.output = frequency(time, value, begin, end, 0.3 * vdd, 0.7 * vdd, least=1)
            except WaveError as error:
                reading.note = f"output: {error}"
        readings.append(reading)
    return readings


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise WaveError("a worst case needs at least one finite value")
    return float(values[np.argmax(np.abs(values))])


def pick_ranges(search, targets):
    """{target: range} whose search frequency is nearest each target, as the
    logic picks it. search is {range: output frequency at band 15, mid-window}."""
    if sorted(search) != list(RANGES):
        raise WaveError(f"the range search holds ranges {sorted(search)}, not 0 to 7")
    codes = np.array(sorted(search))
    found = np.array([search[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(found)) or np.any(found <= 0):
        raise WaveError("a range search frequency is not a positive number")
    return {float(target): int(codes[np.argmin(np.abs(found - target))]) for target in targets}


def overlaps_pct(low, high):
    """Overlap of each band with the next one up, in percent of their mean.

    low and high are one range's output frequencies at the window's low and
    high ends, band 0 first. A negative overlap is a gap.
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or len(low) < 2:
        raise WaveError("band tables must be one-dimensional, equal and at least two bands long")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise WaveError("a band frequency is not finite")
    upper, lower = high[:-1], low[1:]
    return (upper - lower) / ((upper + lower) / 2) * 100


def kvco_pct_per_volt(low, high, v_low, v_high):
    """Gain across the window over the mean frequency, in %/V."""
    if not v_high > v_low:
        raise WaveError("the window's high end must lie above its low end")
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise WaveError("gain needs finite frequencies in pairs")
    if np.any(low <= 0) or np.any(high <= 0):
        raise WaveError("gain needs positive frequencies")
    return (high - low) / (v_high - v_low) / ((high + low) / 2) * 100


def drift_pct_per_25c(at_corner, near, corner_temp, near_temp):
    """Frequency change from the corner temperature to the one nearer 25 C,
    per 25 C, in percent of the corner's frequency. Signed, one per pair."""
    if corner_temp == near_temp:
        raise WaveError("drift needs two different temperatures")
    at_corner, near = np.asarray(at_corner, dtype=float), np.asarray(near, dtype=float)
    if at_corner.shape != near.shape or at_corner.size == 0:
        raise WaveError("drift needs frequencies in pairs")
    if np.any(at_corner <= 0) or np.any(near <= 0):
        raise WaveError("drift needs positive frequencies")
    return (near - at_corner) / at_corner * 100 * DRIFT_STEP / abs(near_temp - corner_temp)


def tracking_error_pct(free_output, ring):
    """Free-running divide-by-2 against half the ring, in percent."""
    free_output, ring = np.asarray(free_output, dtype=float), np.asarray(ring, dtype=float)
    if free_output.shape != ring.shape or ring.size == 0:
        raise WaveError("tracking needs frequencies in pairs")
    if np.any(ring <= 0) or np.any(free_output <= 0):
        raise WaveError("tracking needs positive frequencies")
    return (free_output / (ring / 2) - 1) * 100


def near_temperature(temp):
    """The temperature 25 C nearer to 25 C (25 C itself steps up)."""
    if temp < 25:
        return temp + DRIFT_STEP
    return temp - DRIFT_STEP if temp > 25 else 25 + DRIFT_STEP


def window_end(index, vdd):
    return round(WINDOW[index] * vdd, 5)


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

def code_source(name, corner, values, codes, timing):
    """A logic level that takes values[k] for code k of a chain."""
    times = code_starts(codes, timing)
    pairs = [(0.0, values[0])]
    for time, before, after in zip(times[1:], values, values[1:]):
        pairs += [(time, before), (time + EDGE, after)]
    text = " ".join(f"{time:.6e} {level(bit, corner)}" for time, bit in pairs)
    return f"V{name} {name} 0 pwl({text})"


def chain_deck(corner, codes, vctrl, data, timing=SWEEP, injection=True, temperature=None):
    """Bias, ring, divide-by-2 and five buffers, stepped through codes.

    codes is a list of (range, band). With injection off, the divide-by-2's
    injection gates are held low by a bench driver and the ring's injection
    outputs carry only their wire load, so the divide-by-2 runs free.
    """
    lines = decks.preamble("band bench, ring and divide-by-2 stepped through codes", corner)

    # Codes, one edge for every bit
    per_bit = {}
    for range_code, band in codes:
        for name, bit in (decks.code_bits("band", band) | decks.code_bits("range", range_code, 3)).items():
            per_bit.setdefault(name, []).append(bit)
    lines += [code_source(name, corner, values, codes, timing) for name, values in per_bit.items()]
    lines += decks.statics(corner, {"en": 1, "en_buf": 1})

    # The buffers are enabled from the start, because their AC-coupled
    # input takes about 1.5 ns to self-bias after an enable.
    lines.append(decks.step_source("en_osc", corner, ENABLE))

    # Control voltage through the filter's R3 and C3
    lines += [f"Vctl vp 0 {vctrl:.5f}",
              "R3 vp vctrl {6k*res_scale}",
              "C3 vctrl 0 {0.25p*cap_scale}"]

    # Bias, with the pump's input diodes as its other loads
    lines += ["xbias en iring_vco itail iunit vlo vhi " + " ".join(f"tap{index}" for index in range(30, 0, -1))
              + " vdd 0 bias",
              "Nitail_d itail itail 0 0 nmos_lvt l=60n nfin=4",
              "Niunit_d iunit iunit 0 0 nmos_lvt l=60n nfin=4"]

    # Ring and divide-by-2
    bits = "band4 band3 band2 band1 band0 range2 range1 range0"
    lines.append(f"xvco vctrl {bits} iring_vco en_osc inj_p inj_n pbias vdd 0 vco")
    held = []
    if injection:
        lines.append(f"xilfd inj_p inj_n pbias {bits} en_osc ia qa iba qba vdd 0 ilfd")
    else:
        lines += ["Vhold hold_src 0 0",
                  "xhold_p hold_src inj_held_p vdd 0 bench_driver",
                  "xhold_n hold_src inj_held_n vdd 0 bench_driver",
                  f"xilfd inj_held_p inj_held_n pbias {bits} en_osc ia qa iba qba vdd 0 ilfd"]
        held = ["inj_held_p", "inj_held_n"]

    # Buffers, the fifth on phase i
    lines += ["xbi  ia  i      en_buf vdd 0 outbuf",
              "xbq  qa  q      en_buf vdd 0 outbuf",
              "xbib iba ib     en_buf vdd 0 outbuf",
              "xbqb qba qb     en_buf vdd 0 outbuf",
              "xbd  ia  clkdiv en_buf vdd 0 outbuf",
              *(f"Cl_{net} {net} 0 20f" for net in ("i", "q", "ib", "qb", "clkdiv"))]

    # Wire loads
    nets = ["vp", "inj_p", "inj_n", "pbias", "ia", "qa", "iba", "qba", "iring_vco", "itail", "iunit",
            "vlo", "vhi", *held]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]

    run = [f"option temp={temperature:g}"] if temperature is not None else []
    run += [f"tran 0.5p {run_stop(codes, timing):.4e} 0 {MAX_STEP:.3e}", f"wrdata {data} v(inj_p) v(i)"]
    lines += [".control", *run, f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Chain:
    """Codes stepped at one control voltage, circuit and temperature."""

    name: str
    vctrl: float
    codes: list
    timing: Timing = SWEEP
    injection: bool = True
    temperature: float | None = None
    output: bool = True


class Bench:
    """Writes, runs and reads the chains of one corner and temperature."""

    def __init__(self, runner, corner):
        self.runner, self.corner = runner, corner
        self.spans = {}

    def measure(self, chains):
        """{chain name: {Point: Reading}}, chains run PROCESSES at a time."""
        texts = {chain.name: chain_deck(self.corner, chain.codes, chain.vctrl, f"{chain.name}.txt", chain.timing,
                                        chain.injection, chain.temperature) for chain in chains}
        with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
            futures = [pool.submit(self.runner.run, name, text, 3) for name, text in texts.items()]
            for future in concurrent.futures.as_completed(futures):
                if future.exception():
                    pool.shutdown(cancel_futures=True)
                    raise future.exception()
        found = {}
        for chain in chains:
            self.spans[chain.name] = run_stop(chain.codes, chain.timing)
            readings = read_chain(self.runner.path(f"{chain.name}.txt"), self.corner.vdd, chain.codes,
                                  chain.timing, chain.output)
            found[chain.name] = {Point(code, band, chain.vctrl): reading
                                 for (code, band), reading in zip(chain.codes, readings)}
        return found


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def summarise(picked, sweep, free, shifted, vdd, temp):
    """Figures of one corner and temperature from the readings.

    Returns {figure: value, or the WaveError that kept it from being
    computed}, the lines that say where each worst case lies, and the number
    of sweep points at which the divide-by-2 is not locked to the ring.
    """
    kept = sorted(set(picked.values()))
    ends = (window_end(0, vdd), window_end(1, vdd))
    near = near_temperature(temp)
    lines, results = [], {}

    def table(code, volts, kind):
        return np.array([getattr(sweep[Point(code, band, volts)], kind) for band in BANDS])

    def measured(values, what):
        if not np.all(np.isfinite(values)):
            raise WaveError(f"{what} holds an output that was not read")
        return values

    def overlap():
        found = {code: overlaps_pct(measured(table(code, ends[0], "output"), f"range {code}"),
                                    table(code, ends[1], "output")) for code in kept}
        for code, values in found.items():
            lowest = int(np.argmin(values))
            lines.append(f"range {code}: smallest overlap {values[lowest]:.3f} % between bands {lowest} and {lowest + 1}")
        return min(values.min() for values in found.values())

    # Coverage and overlap
    bottom, top = picked[min(picked)], picked[max(picked)]
    unlocked = sum(not abs(2 * reading.output / reading.ring - 1) <= LOCK_TOLERANCE for reading in sweep.values())
    figures = {"fout_min_ghz": lambda: measured(table(bottom, ends[0], "output"), f"range {bottom}").min() / 1e9,
               "fout_max_ghz": lambda: measured(table(top, ends[1], "output"), f"range {top}").max() / 1e9,
               "overlap_min_pct": overlap}

    # Ring gain, drift and tracking
    checked = sorted(free, key=lambda point: (point.range_code, point.band, point.vctrl))
    gains = np.concatenate([kvco_pct_per_volt(table(code, ends[0], "ring"), table(code, ends[1], "ring"), *ends)
                            for code in kept])
    drift = drift_pct_per_25c([sweep[point].ring for point in checked], [shifted[point].ring for point in checked],
                              temp, near)
    rings = np.array([free[point].ring for point in checked])
    outputs = np.array([free[point].output for point in checked])
    for point, change, output, ring in zip(checked, drift, outputs, rings):
        lines.append(f"range {point.range_code} band {point.band:2d} at {point.vctrl:.4f} V: ring drift "
                     f"{change:+.3f} % per 25 C towards {near:g} C, free divide-by-2 "
                     f"{(2 * output / ring - 1) * 100:+.3f} % off half the ring {free[point].note}")
    figures |= {"kvco_min_pct_per_v": gains.min,
                "kvco_max_pct_per_v": gains.max,
                "drift_pct_per_25c": lambda: abs(worst(drift)),
                "tracking_error_pct": lambda: abs(worst(tracking_error_pct(
                    measured(outputs, "the free-running divide-by-2"), rings))),
                "range_bottom": lambda: bottom,
                "range_top": lambda: top}
    for name, compute in figures.items():
        try:
            results[name] = float(compute())
        except WaveError as error:
            results[name] = error
    return results, lines, unlocked


def cost_lines(spans, cpu, points):
    """CPU seconds, simulated ns and time points of each kind of chain.

    spans, cpu and points are {chain name: value}, the kind being the name
    up to its first underscore. A chain without its CPU time or time points
    fails, so a cost is never printed from part of the runs.
    """
    missing = sorted(set(spans) - set(cpu)) + sorted(set(spans) - set(points))
    if not spans or missing:
        raise ValueError(f"no CPU time or time points for chains {', '.join(missing) or 'at all'}")
    kinds = {}
    for name in spans:
        kinds.setdefault(name.split("_")[0], []).append(name)
    lines = ["kind     chains   simulated ns   time points   CPU s   CPU s a ns"]
    for kind, names in [*kinds.items(), ("all", list(spans))]:
        simulated = sum(spans[name] for name in names) * 1e9
        seconds = sum(cpu[name] for name in names)
        lines.append(f"{kind:8s} {len(names):6d}   {simulated:12.1f}   {sum(points[name] for name in names):11d}"
                     f"   {seconds:5.0f}   {seconds / simulated:10.2f}")
    return lines


def corner_from_environment():
    try:
        corner = decks.Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                              header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                              root=str(ROOT))
        return corner, float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"band bench: {missing} is not set; run it through signoff")


def main():
    corner, temp = corner_from_environment()
    vdd = corner.vdd
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "band"
    bench = Bench(Runner(work), corner)
    failures = []
    print(f"band bench at {corner.name}, {vdd} V, {temp:g} C; runs in {work} (schematic)")

    # Range search. The logic counts the divided output, which is exactly half
    # the ring once the divide-by-2 is locked, so half the ring is compared
    # here and the lock is checked in every band of the ranges kept. Each
    # range starts from its own operating point, because a range step takes
    # the ring over 2 ns to settle (failure log, 8.2).
    middle = round(MIDDLE * vdd, 5)
    found = bench.measure([Chain(f"search_r{code}", middle, [(code, SEARCH_BAND)], RING) for code in RANGES])
    search = {point: reading for part in found.values() for point, reading in part.items()}
    for code in RANGES:
        reading = search[Point(code, SEARCH_BAND, middle)]
        print(f"range {code}: band {SEARCH_BAND} at {middle:.4f} V, half ring {reading.ring / 2e9:.4f} GHz, "
              f"output {reading.output / 1e9:.4f} GHz {reading.note}")
    picked = pick_ranges({code: search[Point(code, SEARCH_BAND, middle)].ring / 2 for code in RANGES}, TARGETS)
    kept = sorted(set(picked.values()))
    print("range kept per target: " + ", ".join(f"{target / 1e9:.3f} GHz {code}" for target, code in picked.items()))

    # Bands, tracking and drift of the ranges kept. Each output read is sized
    # from its range's search frequency.
    ends = (window_end(0, vdd), window_end(1, vdd))
    near = near_temperature(temp)
    chains = []
    for code in kept:
        rate = search[Point(code, SEARCH_BAND, middle)].ring / 2
        sweep_timing = dataclasses.replace(SWEEP, reads=tuple(read_length(rate, band) for band in BANDS))
        free_timing = dataclasses.replace(STEPPED, reads=tuple(read_length(rate, band) for band in CHECK_BANDS))
        for side, volts in zip(("low", "high"), ends):
            checks = [(code, band) for band in CHECK_BANDS]
            chains += [Chain(f"sweep_r{code}_{side}", volts, [(code, band) for band in BANDS], sweep_timing),
                       Chain(f"free_r{code}_{side}", volts, checks, free_timing, injection=False),
                       Chain(f"drift_r{code}_{side}", volts, checks, RING_STEPPED, temperature=near, output=False)]
    found = bench.measure(chains)
    sweep, free, shifted = ({point: reading for name, part in found.items() if name.startswith(kind)
                             for point, reading in part.items()} for kind in ("sweep", "free", "drift"))

    # Band table, lock and figures
    print("range band  vctrl V   half ring GHz   output GHz   slip %")
    for point in sorted(sweep, key=lambda point: (point.range_code, point.vctrl, point.band)):
        reading = sweep[point]
        slip = (2 * reading.output / reading.ring - 1) * 100
        flag = "" if abs(slip) <= LOCK_TOLERANCE * 100 else f"  not locked {reading.note}"
        print(f"{point.range_code:5d} {point.band:4d}  {point.vctrl:.4f}   {reading.ring / 2e9:13.4f}   "
              f"{reading.output / 1e9:10.4f}   {slip:+6.3f}{flag}")
    results, lines, unlocked = summarise(picked, sweep, free, shifted, vdd, temp)
    print("\n".join(lines))
    if unlocked:
        failures.append(f"the divide-by-2 is not locked to the ring at {unlocked} of {len(sweep)} points")
    for name, value in results.items():
        if isinstance(value, WaveError):
            failures.append(f"{name}: {value}")
        else:
            figure(name, value)

    # Cost, the total with the operating points and any repeated runs
    runner = bench.runner
    print("\n".join(cost_lines(bench.spans, runner.cpu, {name: rows for name, (rows, _) in runner.timings.items()})))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime
    simulated = sum(bench.spans.values()) * 1e9
    codes = len(RANGES) + sum(len(chain.codes) for chain in chains)
    print(f"cost: {codes} codes, {simulated:.1f} ns simulated in {seconds:.1f} CPU s of ngspice, "
          f"{seconds / simulated:.2f} s a nanosecond (schematic)")
    if failures:
        sys.exit("band bench: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError) as error:
        sys.exit(f"band bench: {error}")
