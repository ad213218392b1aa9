# ==============================================================================
#  ilfd.py - ilfd bench: divide-by-2 tracking, lock edges and margins
# ==============================================================================

import argparse
import dataclasses
import os
import pathlib
import resource
import sys

import numpy as np

from . import band, decks, loopgain, mismatch, model
from .band import Point
from .decks import DeckError
from .model import BenchError
from .ngspice import DONE, Runner, SimulationError
from .waves import WaveError, edges, read_wrdata

# ------------------------------------------------------------------------------
#  Conditions
# ------------------------------------------------------------------------------

NOMINAL         = 0
SEEDS           = mismatch.SEEDS
DRAWS           = (NOMINAL, *SEEDS)
MISMATCH_CELLS  = ("bias", "vco", "ilfd")
FEED_BAND       = band.SEARCH_BAND

# ------------------------------------------------------------------------------
#  Chirp
# ------------------------------------------------------------------------------
# The injection is a cosine of known phase, squared up by two inverter
# stages of the ring's own splitter sizes, so the divide-by-2 sees real
# edges from a driver of the ring's strength. It is held low, the
# divide-by-2's rest state, for the free-running read of the same run,
# then holds at the divide-by-2's own frequency for PULL_IN_CYCLES output
# cycles and sweeps outward. The divide-by-2 pulled in within about 4.5
# output cycles at tt from 1.7 to 2.9 GHz (runs tt-3 and s1-up1), and the
# lock check reads the last LOCK_WINDOW edges before the sweep.
#
# A chirp passes the lock edge before it slips, because the phase near the
# fold of its locked branch relaxes ever more slowly. For a smooth phase
# equation that delay moves the slip past the static edge by K * rate^(2/3)
# (slow passage through a saddle-node). At tt, range 3, band 15, mid-window
# the upper slip read 10.52, 9.24 and 8.48 % at 1e7, 3.5e6 and 1.25e6 a
# second (scratch chirp runs, schematic, runs/ilfdbench record). Each edge
# is therefore swept at two rates RATE_RATIO apart, 2^(3/2), so that the
# slower chirp's delay is half the other's, and the edge is 2 * slow - fast.
# A first chirp at band 15, mid-window, from the divide-by-2's own
# frequency at FIRST_RATE finds where the edge lies. Both edge chirps then
# pull in at the divide-by-2's own frequency at the worst tracking case,
# move at FIRST_RATE to START_SHARE of that offset, and sweep on from there.
# The first up chirp spans 30 %, because at ff, -40 C the divide-by-2 of
# failure log 3.36 held lock past +15 %.
PULL_IN_CYCLES  = 10
RATE_RATIO      = 2 ** 1.5
FIRST_RATE      = {"up": 1.0e7, "down": -3.0e7}
FIRST_SPAN      = {"up": 0.30, "down": -0.45}
EDGE_RATE       = {"up": 1.0e7 / RATE_RATIO, "down": -3.0e7 / RATE_RATIO}
START_SHARE     = 0.5
CHIRP_STEPS     = 50
LOCK_WINDOW     = 4
LOCK_SPREAD     = 0.02
SLIP            = 0.5
OVERSHOOT_SLACK = 0.002


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
#  Mismatch draws
# ------------------------------------------------------------------------------

def drawn_corner(corner, seed, folder):
    """The corner with its netlist redrawn for seed: delvtrand on every device
    of bias, ring and divide-by-2 (mismatch.apply), the nominal draw as given."""
    if seed == NOMINAL:
        return corner
    text = mismatch.apply(pathlib.Path(corner.netlist).read_text(), seed, MISMATCH_CELLS)
    path = pathlib.Path(folder) / f"netlist_seed{seed}.spice"
    path.write_text(text)
    return dataclasses.replace(corner, netlist=str(path.resolve()))


# ------------------------------------------------------------------------------
#  Feed runs
# ------------------------------------------------------------------------------
# Bias and ring with the injection load, as the band bench runs them, with
# the drain current of every ring device gated by pfix or ptune written out
# beside the ring. Those devices are the ring's output arrays, whatever
# their names, and their sum is the ring's feed. The drift is taken from the
# ring's frequency at fixed codes, which a relock after a temperature step
# relies on, and not from the feed, whose slope is set to cancel the ring's.

def array_devices(corner):
    """Names of the devices of the ring whose gate is pfix or ptune."""
    body = loopgain.subckt_lines(band.cell_text(corner, "vco"), "vco")
    names = [line.split()[0].lower() for line in body[1:-1]
             if line[0] in "Nn" and len(line.split()) > 4 and line.split()[2] in ("pfix", "ptune")]
    if not names:
        raise DeckError("the ring has no devices on pfix or ptune")
    return names


def feed_deck(corner, points, prefix, stops, steps):
    """One held transient a point, the ring written as the band bench
    writes it and the array currents beside it in PREFIXk_array.txt."""
    currents = " ".join(f"@n.xvco.{name}[ids]" for name in array_devices(corner))
    run = []
    for line in band.point_runs(corner, points, prefix, stops, steps, band.RING_PROBES):
        run.append(line)
        if line.startswith("wrdata "):
            run.append(f"wrdata {line.split()[1].removesuffix('.txt')}_array.txt {currents}")
    lines = band.ring_lines(corner, points[0])
    return "\n".join([*lines, f".save {band.RING_PROBES} {currents}", ".control", *run, f"echo {DONE}", ".endc",
                      ".end"]) + "\n"


def read_feed(path, point, count):
    """(half ring, array current in A) of a feed run, the current averaged
    over the ring's read, from HELD_SETTLE after its first edge."""
    path = pathlib.Path(path)
    half = band.read_held(path, point)
    time, ring = read_wrdata(path, ["inj_p", "inj_n", "vctrl"])["inj_p"]
    started = edges(time, ring, 0.3 * np.max(ring), 0.7 * np.max(ring))
    waves = read_wrdata(path.with_name(path.stem + "_array.txt"), [f"array{index}" for index in range(count)])
    time = waves["array0"][0]
    total = sum(waves[f"array{index}"][1] for index in range(count))
    keep = time >= started[0] + band.HELD_SETTLE
    if keep.sum() < 3:
        raise WaveError(f"{path}: the array currents end before the ring's read")
    current = abs(float(np.trapezoid(total[keep], time[keep]) / (time[keep][-1] - time[keep][0])))
    if not current > 0:
        raise BenchError(f"{path}: the ring's arrays carry no current")
    return half, current


# ------------------------------------------------------------------------------
#  Chirp deck
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Chirp:
    """An injection at 2 * centre, held from inject_on for PULL_IN_CYCLES, then
    moving at approach (relative offset a second) to start and on at rate
    to span. The divide-by-2 pulls in fastest at its own frequency, so the
    hold is there and the approach takes it to where the sweep begins."""

    centre: float
    start: float
    rate: float
    span: float
    approach: float = 0.0

    @property
    def inject_on(self):
        """End of the free-running read: its settling and FREE_READS periods
        of an output up to a tenth slower than centre, with half a period to spare."""
        return band.FREE_SETTLE + (band.FREE_READS + 1.5) * 1.1 / self.centre

    @property
    def sweep_start(self):
        return self.inject_on + PULL_IN_CYCLES / self.centre

    @property
    def rate_start(self):
        """End of the approach, where the sweep at rate begins."""
        if self.start == 0:
            return self.sweep_start
        if self.approach * self.start <= 0:
            raise DeckError(f"an approach at {self.approach:g} a second never reaches {self.start:+.4f}")
        return self.sweep_start + self.start / self.approach

    @property
    def stop(self):
        return self.rate_start + abs((self.span - self.start) / self.rate)

    def offset(self, time):
        """Relative offset of the injection over two against centre."""
        time = np.asarray(time, dtype=float)
        approach = self.approach * np.clip(time - self.sweep_start, 0.0, self.rate_start - self.sweep_start)
        return approach + self.rate * np.clip(time - self.rate_start, 0.0, None)

    def cycles(self):
        """Injection phase expression in cycles, for a B source."""
        begin, turn = f"{self.sweep_start:.6e}", f"{self.rate_start:.6e}"
        held = f"{2 * self.centre:.9e}*(time-{self.inject_on:.6e})"
        reach = f"(min(time,{turn})-{begin})"
        approach = f"{self.centre * self.approach:.9e}*{reach}*{reach}"
        swept = f"(time-{turn})*({2 * self.centre * self.start:.9e}+{self.centre * self.rate:.9e}*(time-{turn}))"
        return f"({held}+(time>{begin}?{approach}:0)+(time>{turn}?{swept}:0))"

    def fastest(self):
        return 2 * self.centre * (1 + max(0.0, self.start, self.span))

    def slower(self):
        """The same chirp with its sweep RATE_RATIO times slower."""
        return dataclasses.replace(self, rate=self.rate / RATE_RATIO)


def chirp_sources(corner, chirp):
    """Antiphase cosines from zero, held low until they start, into drivers
    of the ring's splitter sizes."""
    middle = corner.vdd / 2
    half = 1 / (4 * chirp.centre)
    phase = f"6.283185307*{chirp.cycles()}"
    return [
        "* injection driver, the ring's splitter arm and driver",
        ".subckt inj_driver in out vdd vss",
        "Np1 mid in vdd vdd pmos_lvt l=20n nfin=3",
        "Nn1 mid in vss vss nmos_lvt l=20n nfin=2",
        "Np2 out mid vdd vdd pmos_lvt l=20n nfin=4",
        "Nn2 out mid vss vss nmos_lvt l=20n nfin=3",
        "Cw  mid vss {0.15f*wire_scale}",
        ".ends inj_driver",
        f"Bchirp_p chirp_p 0 V = time < {chirp.inject_on:.6e} ? 0 : {middle:.5f}*(1-cos({phase}))",
        f"Bchirp_n chirp_n 0 V = time < {chirp.inject_on + half:.6e} ? 0 : {middle:.5f}*(1+cos({phase}))",
        "xdrive_p chirp_p drive_p vdd 0 inj_driver",
        "xdrive_n chirp_n drive_n vdd 0 inj_driver",
    ]


CHIRP_COLUMNS = ["ia", "drive_p", "vctrl"]


def chirp_deck(corner, point, chirp):
    """Bias, ring feed with the ring stopped in its drains, divide-by-2 on
    the chirp and five buffers, from an operating point with phase i low.
    The deck has no control block, and a session runs it (run_chirp)."""
    # The ring stops in its drains while its gate lines stay biased, so no
    # point is spent on it. The divide-by-2 ran free within 0.02 % of its
    # rate beside the running ring (run tt-4 of the runs/ilfdbench record).
    lines = decks.preamble("ilfd bench, divide-by-2 on a chirped injection", corner)
    lines += band.sources(corner, point)
    lines += ["Vring_off ring_off 0 0",
              band.wire(corner, "xbias", "bias"),
              *band.bias_loads(corner, with_divider=True),
              band.wire(corner, "xvco", "vco", {"en": "ring_off", "inj_p": "ring_p", "inj_n": "ring_n"}),
              band.wire(corner, "xilfd", "ilfd", {"inj_p": "drive_p", "inj_n": "drive_n"})]
    lines += chirp_sources(corner, chirp)
    for label, phase, output in (("xbi", "ia", "i"), ("xbq", "qa", "q"), ("xbib", "iba", "ib"), ("xbqb", "qba", "qb"),
                                 ("xbd", "ia", "clkdiv")):
        lines.append(band.wire(corner, label, "outbuf", {"in": phase, "out": output}))
    lines += [f"Cl_{net} {net} 0 20f" for net in ("i", "q", "ib", "qb", "clkdiv")]
    nets = ["vp", "ring_p", "ring_n", "drive_p", "drive_n", "pfix", "ptune", "ia", "qa", "iba", "qba", "iring",
            "itail", "iunit", "vlo", "vhi", "pre_lvl"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]
    lines += [".ic v(ia)=0", ".end"]
    return "\n".join(lines) + "\n"


def chirp_step(chirp):
    return 1 / chirp.fastest() / CHIRP_STEPS


# ------------------------------------------------------------------------------
#  Phase against the injection
# ------------------------------------------------------------------------------

def full_swing_edges(time, value, name):
    """Rising mid-swing edges of a full-swing signal, thresholds at 30 and
    70 % of its swing."""
    bottom, top = np.percentile(value, [1, 99])
    if top - bottom < 0.3 * max(abs(top), 1e-3):
        raise WaveError(f"{name} swings {top - bottom:.3g} V; it does not run")
    return edges(time, value, bottom + 0.3 * (top - bottom), bottom + 0.7 * (top - bottom))


def relative_phase(output_edges, injection_edges):
    """(times, phase) of the output against the injection, in output cycles.

    At each output edge the injection's phase is interpolated between its
    own edges, in cycles, and half of it less the output's own count is
    the phase. It is constant in lock and moves by half a cycle at every
    slip, since the divide-by-2 has two locked states one injection cycle
    apart. Output edges outside the injection's edges are left out.
    """
    output_edges, injection_edges = np.asarray(output_edges, float), np.asarray(injection_edges, float)
    if len(injection_edges) < 2 or np.any(np.diff(injection_edges) <= 0):
        raise WaveError("the injection needs two rising edges at least, in order")
    inside = (output_edges >= injection_edges[0]) & (output_edges <= injection_edges[-1])
    times = output_edges[inside]
    if len(times) < 2:
        raise WaveError("fewer than two output edges fall among the injection's")
    count = np.nonzero(inside)[0]
    injection = np.interp(times, injection_edges, np.arange(len(injection_edges)))
    return times, injection / 2 - count


def injection_line(injection_edges, begin, end):
    """(slope, intercept) of the injection frequency against time between
    begin and end, a least-squares line through its periods."""
    injection_edges = np.asarray(injection_edges, float)
    middles = (injection_edges[1:] + injection_edges[:-1]) / 2
    rates = 1 / np.diff(injection_edges)
    keep = (middles >= begin) & (middles <= end)
    if keep.sum() < 4:
        raise WaveError(f"{keep.sum()} injection periods from {begin:.4g} to {end:.4g} s, too few for its frequency")
    slope, intercept = np.polyfit(middles[keep], rates[keep], 1)
    return float(slope), float(intercept)


def slip_time(times, phase, sweep_start):
    """Time at which the phase first lies SLIP output cycles from where it
    held over the last LOCK_WINDOW edges before sweep_start.

    Lock is read from the phase alone. The injection's pull on the phase
    repeats every injection cycle, and a locked divide-by-2 sits on the
    rising side of that pull, between its least and its greatest value, a
    stretch shorter than one injection cycle or half an output cycle. A
    phase that has moved by SLIP from a locked start has therefore left
    that stretch and slipped, and no locked state, however late it is seen
    or however far the chirp has moved it, reads as a slip. The start must
    itself be locked: its phase may spread by no more than LOCK_SPREAD.
    """
    times, phase = np.asarray(times, float), np.asarray(phase, float)
    before = np.nonzero(times < sweep_start)[0]
    if len(before) < LOCK_WINDOW:
        raise WaveError(f"{len(before)} output edges before the sweep, fewer than {LOCK_WINDOW}")
    held = phase[before[-LOCK_WINDOW:]]
    if np.ptp(held) > LOCK_SPREAD:
        raise BenchError(f"the divide-by-2 is not in lock before the sweep: its phase moves "
                         f"{np.ptp(held):.3f} output cycles over its last {LOCK_WINDOW} edges")
    moved = np.abs(phase - held.mean())
    after = np.nonzero((times >= sweep_start) & (moved >= SLIP))[0]
    if not len(after):
        return None
    index = after[0]
    if times[index - 1] < sweep_start:
        raise BenchError("the divide-by-2 slips at the start of the sweep")
    fraction = (SLIP - moved[index - 1]) / (moved[index] - moved[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def read_chirp(path, chirp, final=True):
    """(free-running output, offset at the slip) of a chirp run, the offset
    being the injection over two against that output, less one. A run not
    yet final that has not slipped gives None for the offset.

    The free-running output is read before the injection starts. The
    injection frequency at the slip comes from a line through the measured
    injection periods of the sweep, so the drivers' delays are counted.
    """
    waves = read_wrdata(path, CHIRP_COLUMNS)
    time, output = waves["ia"]
    try:
        period, _ = band.period_read(time, output, band.FREE_SETTLE, chirp.inject_on, least=band.FREE_READS)
    except WaveError as error:
        raise BenchError(f"{path}: no free-running read before the injection starts ({error})") from None
    free = 1 / period
    injected = time > chirp.inject_on
    injection_edges = full_swing_edges(time[injected], waves["drive_p"][1][injected], f"{path} drive_p")
    times, phase = relative_phase(full_swing_edges(time, output, f"{path} ia"), injection_edges)
    try:
        slipped = slip_time(times, phase, chirp.sweep_start)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    if slipped is None and not final:
        return free, None
    if slipped is None:
        raise BenchError(f"{path}: no slip up to {chirp.span * 100:+.1f} % of the injection over two; "
                         f"the lock edge lies beyond the chirp")
    if slipped < chirp.rate_start:
        raise BenchError(f"{path}: the divide-by-2 slips at {slipped * 1e9:.3f} ns, on the approach to "
                         f"{chirp.start * 100:+.2f} %, before the sweep")
    slope, intercept = injection_line(injection_edges, chirp.rate_start, time[-1])
    offset = (slope * slipped + intercept) / 2 / free - 1
    return free, float(offset)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def extrapolated_edge(fast, slow):
    """Static lock edge from slips at two rates RATE_RATIO apart, fast first,
    both as relative offsets. The slower slip must lie no further out, since
    its delay past the edge is the smaller, and on the same side."""
    if not (np.isfinite(fast) and np.isfinite(slow)) or fast == 0 or fast * slow <= 0:
        raise BenchError(f"slips at {fast:+.4f} and {slow:+.4f} do not lie on one side")
    if abs(slow) > abs(fast) + OVERSHOOT_SLACK:
        raise BenchError(f"the slower chirp slipped further out ({slow * 100:+.2f} %) than the faster "
                         f"({fast * 100:+.2f} %); the delay law does not hold")
    edge = 2 * slow - fast
    if edge * slow <= 0:
        raise BenchError(f"the edge from slips at {fast * 100:+.2f} and {slow * 100:+.2f} % crosses zero")
    return float(edge)


def margin_high_pct(error_pct, up_pct):
    """Room above the ring's half frequency, in percent, for a tracking
    error and an upper lock edge against the divide-by-2's own frequency."""
    return ((1 + up_pct / 100) * (1 + error_pct / 100) - 1) * 100


def margin_low_pct(error_pct, down_pct):
    """Room below the ring's half frequency, in percent; down_pct is negative."""
    return (1 - (1 + down_pct / 100) * (1 + error_pct / 100)) * 100


def lowest(values):
    """(key, value) of the smallest of {key: value}; the first key on a tie."""
    if not values:
        raise WaveError("a worst case needs at least one value")
    for key, value in values.items():
        if not np.isfinite(value):
            raise WaveError(f"{key}: {value} is not a finite value")
    key = min(values, key=lambda item: values[item])
    return key, values[key]


def largest_magnitude(values):
    """(key, value) of the largest magnitude of {key: value}, with its sign."""
    key, _ = lowest({key: -abs(value) for key, value in values.items()})
    return key, values[key]


def deviation_pct(values, reference):
    """{key: value / reference - 1} in percent, for positive values."""
    if not reference > 0 or not all(value > 0 for value in values.values()):
        raise WaveError("a deviation needs positive values")
    return {key: (value / reference - 1) * 100 for key, value in values.items()}


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

CHECK_EVERY = 2.0e-9
PROCESSES   = band.PROCESSES


class Pool:
    """Runs decks and chirp sessions PROCESSES at a time in one folder and
    keeps the number of points of each run."""

    def __init__(self, runner):
        self.runner = runner
        self.codes = {}

    def run(self, decks_to_run=None, chirps=None):
        """Run {name: (text, points)} and {name: (corner, point, chirp)} side
        by side, chirps first; returns {chirp name: (free, offset)}."""
        import concurrent.futures

        tasks = [(name, lambda name=name, job=job: (name, run_chirp(self.runner, name, *job)), 1)
                 for name, job in (chirps or {}).items()]
        tasks += [(name, lambda name=name, text=text: (name, self.runner.run(name, text)), count)
                  for name, (text, count) in (decks_to_run or {}).items()]
        results = {}
        with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
            futures = [pool.submit(task) for _, task, _ in tasks]
            for future in concurrent.futures.as_completed(futures):
                if future.exception():
                    pool.shutdown(cancel_futures=True)
                    raise future.exception()
                name, result = future.result()
                results[name] = result
        for name, _, count in tasks:
            self.codes[name] = self.codes.get(name, 0) + count
        return {name: results[name] for name in chirps or {}}


def run_chirp(runner, name, corner, point, chirp):
    """(free, offset) of one chirp, run in a session that stops CHECK_EVERY
    after the sweep starts and then every CHECK_EVERY until the slip or
    the end of the span."""

    def procedure(session, step):
        check = chirp.sweep_start + CHECK_EVERY
        session.command(f"stop when time > {check:.9e}", f"tran 0.5p {chirp.stop:.6e} 0 {step:.4e}")
        while True:
            path = runner.path(f"{name}.txt")
            session.command(f"wrdata {path.name} " + " ".join(f"v({probe})" for probe in CHIRP_COLUMNS))
            final = check >= chirp.stop
            free, offset = read_chirp(path, chirp, final)
            if offset is not None:
                return free, offset
            check = min(check + CHECK_EVERY, chirp.stop)
            session.command("delete all", f"stop when time > {check:.9e}", "resume")

    return runner.drive(name, chirp_deck(corner, point, chirp), procedure, chirp_step(chirp))


def held_batch(corner, kind, points, stops, build, share):
    """{deck name: (text, [(Point, stop)])}, share points a deck, each deck
    from build(corner, points, prefix, stops)."""
    batch = {}
    for start in range(0, len(points), share):
        group, lengths = points[start:start + share], stops[start:start + share]
        name = f"{kind}{start // share}"
        batch[name] = (build(corner, group, f"{name}_", lengths), list(zip(group, lengths)))
    return batch


def to_run(batch):
    return {name: (text, len(group)) for name, (text, group) in batch.items()}


def settle_batch(pool, corner, kind, batch, read, build):
    """Readings of a batch that has run; points whose runs were too short
    for their reads run again alone, as long as their reads ask, once."""
    found, longer = band.read_batch(pool.runner, batch, read)
    if not longer:
        return found
    print(f"note: {kind} runs too short for their reads, run again longer: "
          + ", ".join(f"range {point.range_code} band {point.band} at {point.vctrl:.4f} V" for point, _ in longer),
          flush=True)
    again = held_batch(corner, f"{kind}_long", [point for point, _ in longer], [stop for _, stop in longer], build, 1)
    pool.run(to_run(again))
    more, still = band.read_batch(pool.runner, again, read)
    if still:
        raise BenchError(f"{kind} runs stayed too short for their reads")
    return found | more


def free_build(search):
    """Whole free-running decks: ring, held divide-by-2 and buffers."""
    def build(corner, group, prefix, lengths):
        steps = [band.point_step(search, point) for point in group]
        return band.whole_deck(corner, group, prefix, lengths, injection=False, steps=steps)
    return build


def feed_build(corner, group, prefix, lengths):
    return feed_deck(corner, group, prefix, lengths, [band.RING_STEP] * len(group))


# The ring on its filtered feed still settles about 1 ns after release at ss,
# so its read in the whole runs starts later than the band bench's held read.
RING_SETTLE = 1.3e-9


def read_ring(path, point, settle=RING_SETTLE):
    """Half the ring of a whole run, read from settle after its first edge,
    which must have settled within the band bench's RING_DRIFT."""
    half, _, moved, _ = model.ring_point(path, settle)
    if abs(moved) > band.RING_DRIFT:
        raise BenchError(f"{path}: range {point.range_code}, band {point.band}, {point.vctrl:.4f} V: the ring moves "
                         f"{moved:+.1e} over its read, more than {band.RING_DRIFT:g}; it has not settled")
    return half


def read_tracking(path, point):
    """(half ring, free-running divide-by-2) of one whole free-running run."""
    return read_ring(path, point), band.read_free(path, point, with_ring=True)


def ring_build(corner, group, prefix, lengths):
    return band.ring_deck(corner, group, prefix, lengths)


def first_chirps(corner, point, centre):
    """The chirps of the nominal draw that find each edge, from the
    divide-by-2's own frequency."""
    return {f"chirp_{side}_first": (corner, point, Chirp(centre, 0.0, FIRST_RATE[side], FIRST_SPAN[side]))
            for side in FIRST_RATE}


def edge_chirps(drawn, draws, worst, tracking, first):
    """Both rates of each edge at the draw's worst tracking case for it, from
    START_SHARE of the nominal first chirp's slip to half as far again
    beyond it. Each draw's chirps are centred on its own divide-by-2, so a
    draw whose feed moves it keeps its edges inside the sweep."""
    chirps = {}
    for seed in draws:
        for side, point in worst[seed].items():
            reached = first[f"chirp_{side}_first"][1]
            fast = Chirp(tracking[seed][point][1], START_SHARE * reached, EDGE_RATE[side], 1.5 * reached,
                         FIRST_RATE[side])
            chirps[f"chirp_{side}_fast_s{seed}"] = (drawn[seed], point, fast)
            chirps[f"chirp_{side}_slow_s{seed}"] = (drawn[seed], point, fast.slower())
    return chirps


def own_edge_margins(errors, edges_pct, ci_points):
    """Margins of the full sweep with each draw's own edges against those
    with the nominal draw's.

    errors is {(draw, Point): tracking %} and edges_pct {draw: {"up": %,
    "down": %}}. Returns ({draw: (up, down, smallest low margin with its own
    edges, with the nominal edges, smallest high margin the same)},
    {"ci_low", "ci_high": smallest margins at ci_points with the nominal
    edges, "full_low", "full_high": smallest over every point with each
    draw's own edges}).
    """
    def smallest(margins, keys):
        return lowest({key: margins[key] for key in keys})[1]

    corner = edges_pct[NOMINAL]
    low = {key: margin_low_pct(value, corner["down"]) for key, value in errors.items()}
    high = {key: margin_high_pct(value, corner["up"]) for key, value in errors.items()}
    own_low = {key: margin_low_pct(value, edges_pct[key[0]]["down"]) for key, value in errors.items()}
    own_high = {key: margin_high_pct(value, edges_pct[key[0]]["up"]) for key, value in errors.items()}
    rows = {}
    for seed in sorted({key[0] for key in errors}):
        own = [key for key in errors if key[0] == seed]
        rows[seed] = (edges_pct[seed]["up"], edges_pct[seed]["down"], smallest(own_low, own), smallest(low, own),
                      smallest(own_high, own), smallest(high, own))
    ci = [key for key in errors if key[1] in ci_points]
    if not ci:
        raise WaveError("none of the bench's own points is in the sweep")
    compared = {"ci_low": smallest(low, ci), "ci_high": smallest(high, ci),
                "full_low": lowest(own_low)[1], "full_high": lowest(own_high)[1]}
    return rows, compared


def describe(point):
    return f"range {point.range_code} band {point.band:2d} at {point.vctrl:.4f} V"


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gieclk.ilfd")
    parser.add_argument("--full", action="store_true",
                        help="every band of the middle range at both window ends and every draw's own lock edges")
    options = parser.parse_args(argv)
    corner, temp = band.corner_from_environment()
    wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
    vdd = corner.vdd
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "ilfd"
    pool = Pool(Runner(work))
    ends = (band.window_end(0, vdd), band.window_end(1, vdd))
    middle = round(band.MIDDLE * vdd, 5)
    reference = band.room_reference(temp)
    print(f"ilfd bench at {corner.name}, {vdd} V, {temp:g} C, wire_scale {wire_scale:g}; runs in {work} (schematic)"
          + (", full sweep" if options.full else ""))
    print(f"mismatch: delvtrand on every device of {', '.join(MISMATCH_CELLS)}, sigma "
          f"{mismatch.SIGMA_ONE_FIN * 1e3:g} mV over the square root of the fin count, seeds "
          f"{' '.join(str(seed) for seed in SEEDS)} and the nominal draw (seed {NOMINAL})", flush=True)
    model.held_net(band.cell_text(corner, "vco"))
    if not band.holds_ring(corner, injection=False):
        raise DeckError("the divide-by-2 has a feed of its own; this bench needs it on the ring's gate lines")
    drawn = {seed: drawn_corner(corner, seed, work) for seed in DRAWS}
    edge_draws = DRAWS if options.full else (NOMINAL,)

    # Range search
    search_batch = band.held_decks(corner, "search", [Point(code, band.SEARCH_BAND, middle) for code in band.RANGES],
                                   [band.SEARCH_STOP] * len(band.RANGES), share=4)
    pool.run(to_run(search_batch))
    found = settle_batch(pool, corner, "search", search_batch, band.read_held, ring_build)
    search = {point.range_code: half for point, half in found.items()}
    for code in band.RANGES:
        print(f"range {code}: band {band.SEARCH_BAND} at {middle:.4f} V, half ring {search[code] / 1e9:.4f} GHz")
    picked = band.pick_ranges(search)
    centre_code = picked[sorted(picked)[len(picked) // 2]]
    print("range picked per target: " + ", ".join(f"{target / 1e9:.3f} GHz {code}" for target, code in picked.items()))

    # Tracking, feed and the first chirps
    checks = band.tracking_points(picked, ends)
    if options.full:
        checks += [Point(centre_code, number, volts) for number in band.BANDS for volts in ends
                   if Point(centre_code, number, volts) not in checks]
    stops = [band.free_stop(search[point.range_code], point.band) for point in checks]
    feed_points = [Point(centre_code, FEED_BAND, middle), Point(centre_code, FEED_BAND, middle, reference)]
    builds = {"free": free_build(search), "feed": feed_build}
    batches = {(kind, seed): held_batch(drawn[seed], f"{kind}_s{seed}_", points, lengths, builds[kind], share)
               for seed in DRAWS
               for kind, points, lengths, share in (("free", checks, stops, 3),
                                                    ("feed", feed_points, [band.SEARCH_STOP] * 2, 2))}
    count = len(array_devices(corner))
    readers = {"free": read_tracking, "feed": lambda path, point: read_feed(path, point, count)}
    first = pool.run({name: job for batch in batches.values() for name, job in to_run(batch).items()},
                     first_chirps(corner, feed_points[0], search[centre_code]))
    tracking, feed = {}, {}
    for (kind, seed), batch in batches.items():
        readings = settle_batch(pool, drawn[seed], f"{kind}_s{seed}_", batch, readers[kind], builds[kind])
        (tracking if kind == "free" else feed)[seed] = readings

    # Tracking table
    errors = {seed: {point: band.tracking_error_pct([free], [half])[0]
                     for point, (half, free) in tracking[seed].items()} for seed in DRAWS}
    print("draw  point                           half ring GHz   divide-by-2 GHz   tracking %")
    for seed in DRAWS:
        for point in checks:
            half, free = tracking[seed][point]
            print(f"{seed:4d}  {describe(point)}   {half / 1e9:13.4f}   {free / 1e9:15.4f}   {errors[seed][point]:+10.3f}")
    every = {(seed, point): errors[seed][point] for seed in DRAWS for point in checks}
    _, low = lowest(every)
    _, high = lowest({key: -value for key, value in every.items()})
    figure("tracking_min_pct", low)
    figure("tracking_max_pct", -high)

    # Feed under mismatch
    at_temp = {seed: feed[seed][feed_points[0]] for seed in DRAWS}
    at_reference = {seed: feed[seed][feed_points[1]] for seed in DRAWS}
    deviation = deviation_pct({seed: at_temp[seed][1] for seed in SEEDS}, at_temp[NOMINAL][1])
    drift = {seed: float(band.drift_pct_per_25c([at_temp[seed][0]], [at_reference[seed][0]], temp, reference)[0])
             for seed in DRAWS}
    print(f"feed at {describe(feed_points[0])}: the ring's array current, and the ring's drift towards {reference:g} C")
    print("draw   array mA   against nominal %   half ring GHz   drift % per 25 C")
    for seed in DRAWS:
        against = f"{deviation[seed]:+17.3f}" if seed in deviation else f"{'':>17s}"
        print(f"{seed:4d}   {at_temp[seed][1] * 1e3:8.4f}   {against}   {at_temp[seed][0] / 1e9:13.4f}   {drift[seed]:+16.3f}")
    figure("feed_deviation_pct", abs(largest_magnitude(deviation)[1]))
    figure("feed_drift_pct_per_25c", abs(largest_magnitude(drift)[1]))

    # Lock edges
    for name, (free, offset) in first.items():
        print(f"{name}: from {describe(feed_points[0])}, free-running {free / 1e9:.4f} GHz, slip at "
              f"{offset * 100:+.3f} %")
    worst = {}
    for seed in edge_draws:
        own = {point: value for (draw, point), value in every.items() if draw == seed}
        worst[seed] = {"up": lowest(own)[0], "down": lowest({key: -value for key, value in own.items()})[0]}
    chirped = pool.run(chirps=edge_chirps(drawn, edge_draws, worst, tracking, first))
    edges_pct = {}
    for seed in edge_draws:
        edges_pct[seed] = {}
        for side in FIRST_RATE:
            point = worst[seed][side]
            fast = chirped[f"chirp_{side}_fast_s{seed}"]
            slow = chirped[f"chirp_{side}_slow_s{seed}"]
            edge = extrapolated_edge(fast[1], slow[1]) * 100
            edges_pct[seed][side] = edge
            print(f"draw {seed} lock edge {side} at {describe(point)} (tracking {errors[seed][point]:+.3f} %): "
                  f"free-running {fast[0] / 1e9:.4f} GHz against {tracking[seed][point][1] / 1e9:.4f} GHz free "
                  f"beside the ring, slips at {fast[1] * 100:+.3f} and {slow[1] * 100:+.3f} %, edge {edge:+.3f} %")
    up, down = edges_pct[NOMINAL]["up"], edges_pct[NOMINAL]["down"]
    figure("lock_up_pct", up)
    figure("lock_down_pct", down)

    # Margins from the corner's edges
    print("draw  point                           tracking %   margin low %   margin high %")
    high_margin = {key: margin_high_pct(value, up) for key, value in every.items()}
    low_margin = {key: margin_low_pct(value, down) for key, value in every.items()}
    for seed, point in every:
        print(f"{seed:4d}  {describe(point)}   {every[(seed, point)]:+10.3f}   {low_margin[(seed, point)]:12.3f}"
              f"   {high_margin[(seed, point)]:13.3f}")
    (seed, point), value = lowest(low_margin)
    print(f"smallest margin below at draw {seed}, {describe(point)}")
    figure("margin_low_pct", value)
    (seed, point), value = lowest(high_margin)
    print(f"smallest margin above at draw {seed}, {describe(point)}")
    figure("margin_high_pct", value)

    # Own edges against the corner's
    if options.full:
        rows, compared = own_edge_margins(every, edges_pct, band.tracking_points(picked, ends))
        print("draw   own edges up, down %   margin low own / corner %   margin high own / corner %")
        for seed, (up_own, down_own, low_own, low_corner, high_own, high_corner) in rows.items():
            print(f"{seed:4d}   {up_own:+8.3f} {down_own:+8.3f}   {low_own:10.3f} / {low_corner:8.3f}   "
                  f"{high_own:11.3f} / {high_corner:8.3f}")
        print(f"CI form (bands 0, 15 and 31, the corner's edges): margin low {compared['ci_low']:.3f} %, "
              f"high {compared['ci_high']:.3f} %")
        print(f"every band with each draw's own edges: margin low {compared['full_low']:.3f} %, "
              f"high {compared['full_high']:.3f} %")
        figure("ci_margin_low_difference_pct", compared["ci_low"] - compared["full_low"])
        figure("ci_margin_high_difference_pct", compared["ci_high"] - compared["full_high"])

    # Cost
    runner = pool.runner
    points = {name: rows for name, (rows, _) in runner.timings.items()}
    print("\n".join(band.cost_lines(pool.codes, points, runner.cpu)))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_minutes", (used.ru_utime + used.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError, BenchError, DeckError, mismatch.MismatchError, loopgain.LoopError) as error:
        sys.exit(f"ilfd bench: {error}")
