# ==============================================================================
#  band.py - band bench: ring tuning curves, tracking and lock
# ==============================================================================

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import resource
import sys

import numpy as np

from . import decks, loopgain, model
from .decks import DeckError, code_bits, level
from .model import BenchError, ShortRun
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
ROOM         = 25.0
DRIFT_STEP   = 25.0
LADDER_CODE  = 16
PROCESSES    = 2

# ------------------------------------------------------------------------------
#  Run lengths
# ------------------------------------------------------------------------------
# Read from the waveforms of scratch decks of this bench (bias and ring with
# the injection load, tt, -40 C, schematic, ranges 1, 3 and 4, bands 0, 15
# and 31, both window ends). From an operating point with ring1 held low the
# first edge comes 0.23 to 0.34 ns after release at full swing, and the
# period is within 1e-3 of its value at 4 ns from 0.8 to 1.2 ns after the
# first edge. After a step of bit 0 the period in which the bank switches is
# off by 1 to 2 %, and the next is within 1e-3. A step of bit 1 or 2 took
# up to one period more, and of bit 3 or 4 (8 or 16 codes) up to three
# more. reltol 1e-3 cut the CPU time by a quarter but left a period noise of
# up to 5e-3 in a chain, a tenth of the window's gain, so it is not used.
# At 1e-4 the error control sets a step of about 3.5 ps in the fastest
# chains, but in a chain of slow bands the 4 ps limit set it: at ss, 125 C,
# range 3, bands 0 to 15 at the window's low end, limits of 4, 6 and 8 ps
# gave 4705, 3300 and 2853 points, with every band read 0.12 and 0.25 %
# below the 4 ps chain, while the fastest chain (range 7, bands 16 to 31,
# -40 C) kept its points at 6 ps and moved by 0.03 % (scratch chain decks,
# schematic, failure log 8.8). A chain's limit is therefore about a fiftieth
# of its shortest ring period, and never below RING_STEP. The first edge came 0.37
# to 0.62 ns after release at ss, 125 C, ranges 0 to 7 (run folder
# build/signoff/band_ss_125).
RING_STEP    = 4e-12
STEPS_A_RING = 50
WHOLE_STEP   = 4e-12
FIRST_EDGE   = 0.75e-9
HELD_SETTLE  = 0.8e-9
SETTLE_AFTER = {0: 1.0, 1: 1.5, 2: 2.0, 3: 3.0, 4: 4.0}
EDGE         = 20e-12

# A band is read over 1.6 periods of its estimate, at least 1.76 of its own
# period. That holds three whole edges, and so one whole period between
# rising or between falling edges, for edges of up to a fifth of a period. The periods inside the reads of the scratch chains
# stayed within 1e-3 of each other, worth about 0.7 %/V of Kvco/f and 0.14 %
# of overlap. A bit-0 step is read one estimated period after the switch,
# which is past the period in which the bank switched.
READ_WINDOW  = 1.6
READ_LEAST   = 1
PERIOD_SLACK = 1.1

# A band's ring frequency over its range's search frequency (band 15,
# mid-window) at the window's low end was 0.737 at band 0 and 1.40 at band
# 31 at tt (failure log 8.5). The line below runs through 0.737 and 1.37,
# and each period estimate is PERIOD_SLACK above it. A chain whose reads
# still come out short runs again with reads half as long again.
BANK_FLOOR   = 0.737
BANK_RISE    = 0.0205

# The search runs hold three periods of a 3.2 GHz ring, as range 0 ran at
# ss (failure log 9.7), after a first edge up to 0.6 ns after release. A run
# too short for its read is repeated as long as its own period needs
# (model.ShortRun).
SEARCH_STOP  = 2.4e-9

# The free-running divide-by-2 starts from phase i held low and comes within
# 1e-3 of its period 1 ns after release at tt, its supply tail then moving
# about 2e-4 a period. Lock reads follow model.LOCK_SETTLE.
FREE_SETTLE  = 1.0e-9
FREE_READS   = 3
LOCK_READS   = model.READ_PERIODS
RING_DRIFT   = 2e-3


@dataclasses.dataclass(frozen=True)
class Point:
    """One code and control voltage source level, at a temperature (None for
    the corner's own)."""

    range_code: int
    band: int
    vctrl: float
    temperature: float | None = None


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def window_end(index, vdd):
    return round(WINDOW[index] * vdd, 5)


def room_reference(temp):
    """Temperature the drift is taken towards: room, or a step above it at room."""
    return ROOM + DRIFT_STEP if temp == ROOM else ROOM


# ------------------------------------------------------------------------------
#  Block wiring
# ------------------------------------------------------------------------------
# Every block is placed through wire(), by port name, so a port that appears
# or moves needs only its net here.

NETS = {
    "bias": {"en": "en", "vss": "0", **{f"lvl{index}": f"lvl{index}" for index in range(5)}},
    "vco":  {"en": "en_osc", "vss": "0"},
    "ilfd": {"en": "en_osc", "iring": "iring_ilfd", "vss": "0", "i": "ia", "q": "qa", "ib": "iba", "qb": "qba"},
    "outbuf": {"en": "en_osc", "vss": "0"},
}

KNOWN = {"en", "en_osc", "byp", "vdd", "0", "vctrl", "inj_p", "inj_n", "pfix", "ptune", "ia", "qa", "iba", "qba",
         "i", "q", "ib", "qb", "clkdiv",
         "iring", "iring_ilfd", "itail", "iunit", "vlo", "vhi", "pre_lvl", *decks.TAPS,
         *code_bits("band", 0), *code_bits("range", 0, 3), *code_bits("lvl", 0)}


def wire(corner, label, cell, nets=None):
    paths = decks.cell_paths(corner)
    wiring = NETS.get(cell, {}) | (nets or {})
    return decks.instance(label, cell, decks.subckt_ports(paths, cell), wiring, KNOWN | set(wiring.values()))


def cell_text(corner, cell):
    """Netlist text that defines cell, from the bench's netlists."""
    for path in decks.cell_paths(corner):
        text = pathlib.Path(path).read_text()
        try:
            loopgain.subckt_lines(text, cell)
            return text
        except loopgain.LoopError:
            continue
    raise DeckError(f"no .subckt {cell} in {', '.join(decks.cell_paths(corner))}")


# ------------------------------------------------------------------------------
#  Injection load
# ------------------------------------------------------------------------------
# The ring's own runs leave the divide-by-2 out and load inj_p and inj_n
# with a copy of the devices that they drive inside it: the gate inverters,
# the switches behind them and the paths that hold the switches' channels.
# The cells' current is absent, so the tails rest at ground.

LOAD_PORTS = ("inj_p", "inj_n", "en", "vdd", "vss")


def injection_load(body):
    """Subcircuit band_injection_load from the divide-by-2's subcircuit lines.

    Takes the devices gated by inj_p and inj_n, the devices gated by their
    outputs, and the devices that tie the channels of those to each other or
    to a rail, with the wire loads of every net taken. A device taken that
    reaches any other net fails, so a changed divide-by-2 cannot leave a load
    half copied.
    """
    devices = [line.split() for line in body[1:-1] if line[0] in "Nn"]
    if not devices:
        raise DeckError("the divide-by-2 holds no transistors")
    rails = {"vdd", "vss"}
    gate_inputs = [words for words in devices if words[2] in ("inj_p", "inj_n")]
    driven = {net for words in gate_inputs for net in (words[1], words[3])} - rails
    switches = [words for words in devices if words[2] in driven]
    channels = {net for words in switches for net in (words[1], words[3])} - rails
    holders = [words for words in devices if words not in switches and words not in gate_inputs
               and {words[1], words[3]} <= channels | rails and {words[1], words[3]} & channels]
    if not gate_inputs or not switches:
        raise DeckError("the divide-by-2 has no gates on inj_p and inj_n driving switches")
    taken = driven | channels
    chosen = gate_inputs + switches + holders
    stray = sorted({net for words in chosen for net in words[1:5]} - taken - set(LOAD_PORTS))
    if stray:
        raise DeckError(f"the divide-by-2's injection devices reach nets {' '.join(stray)} outside the load")
    wires = [line.split() for line in body[1:-1] if line[0] in "Cc"
             and any(net in taken for net in line.split()[1:3])]
    lines = [f".subckt band_injection_load {' '.join(LOAD_PORTS)}"]
    lines += [" ".join(words) for words in chosen + wires]
    lines.append(".ends band_injection_load")
    return lines


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

def sources(corner, point, bands=None):
    """Code and control sources at a point, later points altering them, or
    with band sources stepped by chain_sources when bands are given."""
    values = code_bits("range", point.range_code, 3) | code_bits("lvl", LADDER_CODE) | {"en": 1, "en_osc": 1, "byp": 0}
    lines = bands or decks.statics(corner, code_bits("band", point.band))
    lines = lines + decks.statics(corner, values)
    lines += [f"Vvp vp 0 {point.vctrl:.5f}",
              "R3 vp vctrl {6k*res_scale}",
              "C3 vctrl 0 {0.25p*cap_scale}"]
    return lines


def bias_loads(corner, with_divider, with_ring=True):
    """Kit diodes for the bias outputs that no block of the deck takes, each
    of the size of the input diode that would take it."""
    ports = decks.subckt_ports(decks.cell_paths(corner), "bias")
    taken = with_divider and "iring" in decks.subckt_ports(decks.cell_paths(corner), "ilfd")
    lines = ["Nitail_d itail itail 0 0 nmos_lvt l=60n nfin=4",
             "Niunit_d iunit iunit 0 0 nmos_lvt l=60n nfin=4"]
    if "iring_ilfd" in ports and not taken:
        lines.append("Niring_ilfd iring_ilfd iring_ilfd 0 0 nmos_lvt l=60n nfin=16")
    if not with_ring:
        lines.append("Niring_d iring iring 0 0 nmos_lvt l=60n nfin=8")
    return lines


def point_runs(corner, points, prefix, stops, steps, probes):
    """Control lines: each point's codes, vctrl and temperature, then a
    transient with its own step limit and its data."""
    if len(steps) != len(points):
        raise DeckError(f"{len(steps)} step limits for {len(points)} points")
    run, temperature = [], None
    for index, (point, stop, max_step) in enumerate(zip(points, stops, steps)):
        changes = code_bits("band", point.band) | code_bits("range", point.range_code, 3)
        run += [f"alter V{name} dc={level(bit, corner)}" for name, bit in changes.items()]
        run.append(f"alter Vvp dc={point.vctrl:.5f}")
        if point.temperature != temperature:
            if point.temperature is None:
                raise DeckError("a deck's points at the corner's temperature must come first")
            run.append(f"option temp={point.temperature:g}")
            temperature = point.temperature
        run += [f"tran 0.5p {stop:.4e} 0 {max_step:.3e}", f"wrdata {prefix}{index}.txt {probes}"]
    return run


def ring_lines(corner, point, bands=None):
    """Bias and ring with the injection load, from an operating point with
    ring1 held low (model.ring_deck)."""
    lines = decks.preamble("band bench, bias and ring with the divide-by-2's injection load", corner)
    lines += sources(corner, point, bands)
    lines += injection_load(loopgain.subckt_lines(cell_text(corner, "ilfd"), "ilfd"))
    lines += [wire(corner, "xbias", "bias"),
              wire(corner, "xvco", "vco"),
              "xload inj_p inj_n en_osc vdd 0 band_injection_load",
              *bias_loads(corner, with_divider=False)]
    nets = ["vp", "inj_p", "inj_n", "iring", "pfix", "ptune", "itail", "iunit", "vlo", "vhi", "pre_lvl"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]
    lines.append(f".ic v(xvco.{model.RING_HELD})=0")
    return lines


# model.ring_point reads three columns, the second only in a lock read
RING_PROBES = "v(inj_p) v(inj_n) v(vctrl)"


def ring_deck(corner, points, prefix, stops, steps=None):
    """One transient a point, each from the held operating point."""
    run = point_runs(corner, points, prefix, stops, steps or [RING_STEP] * len(points), RING_PROBES)
    return "\n".join([*ring_lines(corner, points[0]), ".control", *run, f"echo {DONE}", ".endc", ".end"]) + "\n"


def own_feed(corner):
    """True when the divide-by-2 takes its own iring, False when it hangs on
    the ring's gate lines and so cannot run without the ring."""
    ports = decks.subckt_ports(decks.cell_paths(corner), "ilfd")
    lines = "pfix" in ports or "pbias" in ports
    if ("iring" in ports) == lines:
        raise DeckError("the divide-by-2 must take either iring or the ring's gate lines")
    return "iring" in ports


def holds_ring(corner, injection):
    """True when a whole deck carries the ring: always under injection, and
    free-running only when the divide-by-2 has no feed of its own."""
    return injection or not own_feed(corner)


def whole_deck(corner, points, prefix, stops, injection=True, steps=None):
    """Bias, ring, divide-by-2 and five buffers, one transient a point, each
    from an operating point with ring1 and phase i held low.

    With injection off, the divide-by-2's injection inputs are held low by
    bench drivers and it runs free. Its tracking is taken against the ring's
    own chain at the same codes, so the ring is left out of the deck unless
    the divide-by-2 hangs on its pbias line, and then it drives the
    injection load as in its own runs. Phase i is held low in the operating
    point so that the divide-by-2 starts from one side (failure log 8.9).
    """
    with_ring = holds_ring(corner, injection)
    lines = decks.preamble("band bench, ring, divide-by-2 and buffers" if with_ring
                           else "band bench, free-running divide-by-2 and buffers", corner)
    lines += sources(corner, points[0])
    lines += [wire(corner, "xbias", "bias"), *bias_loads(corner, with_divider=True, with_ring=with_ring)]
    if with_ring:
        lines.append(wire(corner, "xvco", "vco"))
    held = []
    if injection:
        lines.append(wire(corner, "xilfd", "ilfd"))
    else:
        if with_ring:
            lines += injection_load(loopgain.subckt_lines(cell_text(corner, "ilfd"), "ilfd"))
            lines.append("xload inj_p inj_n en_osc vdd 0 band_injection_load")
        lines += ["Vhold hold_src 0 0",
                  "xhold_p hold_src inj_held_p vdd 0 bench_driver",
                  "xhold_n hold_src inj_held_n vdd 0 bench_driver",
                  wire(corner, "xilfd", "ilfd", {"inj_p": "inj_held_p", "inj_n": "inj_held_n"})]
        held = ["inj_held_p", "inj_held_n"]

    # Buffers, the fifth on phase i as the divider's
    for label, phase, output in (("xbi", "ia", "i"), ("xbq", "qa", "q"), ("xbib", "iba", "ib"), ("xbqb", "qba", "qb"),
                                 ("xbd", "ia", "clkdiv")):
        lines.append(wire(corner, label, "outbuf", {"in": phase, "out": output}))
    lines += [f"Cl_{net} {net} 0 20f" for net in ("i", "q", "ib", "qb", "clkdiv")]
    nets = ["vp", *(["inj_p", "inj_n", "pfix", "ptune"] if with_ring else []), "ia", "qa", "iba", "qba", "iring",
            "itail", "iunit", "vlo", "vhi", "pre_lvl", *held]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]
    lines.append(f".ic v(xvco.{model.RING_HELD})=0 v(ia)=0" if with_ring else ".ic v(ia)=0")
    probes = " ".join(f"v({name})" for name in free_columns(with_ring))
    run = point_runs(corner, points, prefix, stops, steps or [WHOLE_STEP] * len(points), probes)
    lines += [".control", *run, f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Sweep chains
# ------------------------------------------------------------------------------
# A chain holds one range and one window end, every bit of a step on one
# edge as the register drives them. Two chains visit the bands, one from
# band 31 through 16 and one from band 15 through 0, each from the held
# operating point at its first band and on through a Gray code, so that
# each step changes one bit and the larger bits open least often. A bank
# plate that opens starts at ground and recovers through its bias resistor
# and the weak band_d driver, about 8 ns for bit 4, and a band read after it
# runs fast (failure log 8.7). In these chains bit 4 never opens and bit 3
# never opens again.

CHAIN_ORDERS = {f"b{top}": [top ^ (index ^ (index >> 1)) for index in range(16)] for top in (31, 15)}


def settle_periods(before, after):
    """Ring periods to wait after a band step, by the largest bit it changes."""
    flipped = before ^ after
    if flipped == 0:
        raise ValueError(f"band {before} to {after} is no step")
    return SETTLE_AFTER[flipped.bit_length() - 1]


def period_estimates(search, bands):
    """Upper bound of the ring period of each band, from the ring frequency
    of its range at band 15, mid-window, in Hz."""
    if not search > 0:
        raise WaveError(f"no period estimate from a search frequency of {search}")
    return [PERIOD_SLACK / ((BANK_FLOOR + BANK_RISE * band) * search) for band in bands]


def chain_schedule(bands, periods):
    """(switch, read begin, read end) of each band of a chain.

    The first band is read from FIRST_EDGE + HELD_SETTLE after release. Each
    later band is read from its settling time after its switch up to the next
    switch. Every read spans READ_WINDOW periods of its estimate, so that at
    least READ_LEAST whole periods of one kind of edge fall inside it.
    """
    if len(bands) != len(periods) or not bands:
        raise ValueError(f"{len(periods)} periods for {len(bands)} bands")
    rows, switch = [], 0.0
    for index, (band, period) in enumerate(zip(bands, periods)):
        if index == 0:
            begin = FIRST_EDGE + HELD_SETTLE
        else:
            begin = switch + settle_periods(bands[index - 1], band) * period
        end = begin + READ_WINDOW * period
        rows.append((switch, begin, end))
        switch = end + EDGE
    return rows


def chain_sources(corner, bands, switches):
    """PWL band sources that take bands[k] from switches[k]."""
    lines = []
    for name in code_bits("band", 0):
        bit = int(name[-1])
        values = [(band >> bit) & 1 for band in bands]
        pairs = [(0.0, values[0])]
        for time, before, after in zip(switches[1:], values, values[1:]):
            pairs += [(time, before), (time + EDGE, after)]
        text = " ".join(f"{time:.6e} {level(value, corner)}" for time, value in pairs)
        lines.append(f"V{name} {name} 0 pwl({text})")
    return lines


def point_step(search, point):
    """Step limit of a held point, as chain_step() of its band's estimate,
    from {range: half ring at band 15, mid-window}."""
    return chain_step(period_estimates(2 * search[point.range_code], [point.band]))


def chain_step(periods):
    """Step limit of a chain: STEPS_A_RING a ring period at its fastest band,
    from the period estimates, and never below RING_STEP."""
    if not periods or min(periods) <= 0:
        raise ValueError("a chain's step needs positive period estimates")
    return max(RING_STEP, min(periods) / PERIOD_SLACK / STEPS_A_RING)


def chain_deck(corner, range_code, vctrl, bands, periods, data):
    """One transient through bands from the held operating point."""
    rows = chain_schedule(bands, periods)
    stepped = chain_sources(corner, bands, [row[0] for row in rows])
    run = [f"tran 0.5p {rows[-1][2] + EDGE:.4e} 0 {chain_step(periods):.3e}", f"wrdata {data} {RING_PROBES}"]
    lines = ring_lines(corner, Point(range_code, bands[0], vctrl), stepped)
    return "\n".join([*lines, ".control", *run, f"echo {DONE}", ".endc", ".end"]) + "\n"


class ShortRead(WaveError):
    """A read that held too few periods; period is the longest it can have had."""

    def __init__(self, text, period):
        super().__init__(text)
        self.period = period


def period_read(time, value, begin, end, least=READ_LEAST, both=True):
    """Mean period of the whole rising and falling periods of a full-swing
    signal between begin and end, and the number found. With both, each kind
    of edge must give least whole periods and the number is the smaller;
    otherwise the kinds that give any are used and their sum must reach least."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time[0] > begin or time[-1] < end:
        raise WaveError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not the read {begin:.4g} to {end:.4g} s")
    keep = (time >= begin) & (time <= end)
    if keep.sum() < 3:
        raise WaveError(f"no samples from {begin:.4g} to {end:.4g} s")
    bottom, top = np.percentile(value[keep], [2, 98])
    if top - bottom < 0.3 * max(abs(top), abs(bottom), 1e-3):
        raise WaveError(f"swing {top - bottom:.3g} V from {begin:.4g} to {end:.4g} s; it does not oscillate")
    low, high = bottom + 0.3 * (top - bottom), bottom + 0.7 * (top - bottom)
    means, counts = [], []
    for rising in (True, False):
        found = edges(time[keep], value[keep], low, high, rising)
        counts.append(len(found) - 1)
        if len(found) - 1 >= (least if both else 1):
            means.append((found[-1] - found[0]) / (len(found) - 1))
    count = min(counts) if both else sum(max(number, 0) for number in counts)
    if count < least or not means:
        raise ShortRead(f"{count} whole periods from {begin:.4g} to {end:.4g} s, fewer than {least}",
                        (end - begin) / max(min(counts), 1))
    return float(np.mean(means)), count


def read_chain(path, bands, periods):
    """Half the ring at each band of a chain, with the first band read from
    HELD_SETTLE after the ring's first edge. A band whose read held too few
    periods raises ShortRead naming it."""
    waves = read_wrdata(path, ["inj_p", "inj_n", "vctrl"])
    time, value = waves["inj_p"]
    started = edges(time, value, 0.3 * np.max(value), 0.7 * np.max(value))
    if len(started) < 2:
        raise WaveError(f"{path}: inj_p has {len(started)} edges; the ring does not start")
    rows = chain_schedule(bands, periods)
    if started[0] + HELD_SETTLE >= rows[0][2]:
        raise ShortRead(f"{path}: the ring's first edge at {started[0] * 1e9:.3f} ns leaves band {bands[0]} no "
                        f"settled read before {rows[0][2] * 1e9:.3f} ns", periods[0])
    readings = []
    for band, (_, begin, end) in zip(bands, rows):
        if band == bands[0]:
            begin = started[0] + HELD_SETTLE
        try:
            period, _ = period_read(time, value, begin, end, both=False)
        except ShortRead as error:
            raise ShortRead(f"{path}, band {band}: {error}", error.period) from None
        except WaveError as error:
            raise WaveError(f"{path}, band {band}: {error}") from None
        readings.append(1 / period / 2)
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


def pick_ranges(search, targets=TARGETS):
    """{target: range} as the logic's search picks it at each target output,
    from {range: output at band 15, mid-window} (model.pick_range)."""
    if sorted(search) != list(RANGES):
        raise WaveError(f"the range search holds ranges {sorted(search)}, not 0 to 7")
    if not all(np.isfinite(value) and value > 0 for value in search.values()):
        raise WaveError("a range search frequency is not a positive number")
    return {float(target): model.pick_range(search, target / decks.FREF) for target in targets}


def overlaps_pct(low, high):
    """Overlap of each band with the next one up, in percent of their mean.

    low and high are one range's frequencies at the window's low and high
    ends, band 0 first: band k's high end against band k+1's low end. A
    negative overlap is a gap.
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


def drift_pct_per_25c(at_temp, at_reference, temp, reference):
    """Frequency change from temp towards the reference temperature, per
    25 C, in percent of the frequency at temp. Signed, one per pair."""
    if temp == reference:
        raise WaveError("drift needs two different temperatures")
    at_temp, at_reference = np.asarray(at_temp, dtype=float), np.asarray(at_reference, dtype=float)
    if at_temp.shape != at_reference.shape or at_temp.size == 0:
        raise WaveError("drift needs frequencies in pairs")
    if not (np.all(at_temp > 0) and np.all(at_reference > 0)):
        raise WaveError("drift needs positive frequencies")
    return (at_reference - at_temp) / at_temp * 100 * DRIFT_STEP / abs(reference - temp)


def tracking_error_pct(free_output, half_ring):
    """Free-running divide-by-2 against half the ring, in percent."""
    free_output, half_ring = np.asarray(free_output, dtype=float), np.asarray(half_ring, dtype=float)
    if free_output.shape != half_ring.shape or half_ring.size == 0:
        raise WaveError("tracking needs frequencies in pairs")
    if not (np.all(half_ring > 0) and np.all(free_output > 0)):
        raise WaveError("tracking needs positive frequencies")
    return (free_output / half_ring - 1) * 100


def band_tables(sweep, code, ends):
    """Half the ring of every band of one range at the window's low and high ends."""
    try:
        return [np.array([sweep[Point(code, band, volts)] for band in BANDS]) for volts in ends]
    except KeyError as missing:
        raise WaveError(f"the sweep holds no reading at {missing}") from None


def coverage(picked, sweep, ends):
    """Figures of the tuning curves and the points that set them.

    picked is {target: range}, sweep {Point: half ring} over every range
    kept, band and window end. Returns ({figure: value}, {label: [Point]})
    with the lowest output in the range picked for the lowest target, the
    highest in the range picked for the highest, and the smallest overlap
    and the gain over every range kept.
    """
    kept = sorted(set(picked.values()))
    tables = {code: band_tables(sweep, code, ends) for code in kept}
    bottom, top = picked[min(picked)], picked[max(picked)]
    lowest = int(np.argmin(tables[bottom][0]))
    highest = int(np.argmax(tables[top][1]))
    overlaps = {code: overlaps_pct(*tables[code]) for code in kept}
    narrow = min(kept, key=lambda code: (overlaps[code].min(), code))
    band = int(np.argmin(overlaps[narrow]))
    gains = np.concatenate([kvco_pct_per_volt(*tables[code], *ends) for code in kept])
    results = {"fout_min_ghz": tables[bottom][0][lowest] / 1e9,
               "fout_max_ghz": tables[top][1][highest] / 1e9,
               "overlap_min_pct": float(overlaps[narrow][band]),
               "kvco_min_pct_per_v": float(gains.min()),
               "kvco_max_pct_per_v": float(gains.max())}
    places = {"lowest output": [Point(bottom, lowest, ends[0])],
              "highest output": [Point(top, highest, ends[1])],
              "smallest overlap": [Point(narrow, band, ends[1]), Point(narrow, band + 1, ends[0])]}
    return results, places


def tracking_points(picked, ends):
    """Bands 0, 15 and 31 at both window ends: band 0 in the range picked
    for the lowest target, 15 for the middle one and 31 for the highest."""
    targets = sorted(picked)
    codes = (picked[targets[0]], picked[targets[len(targets) // 2]], picked[targets[-1]])
    return [Point(code, band, volts) for code, band in zip(codes, CHECK_BANDS) for volts in ends]


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

class Bench:
    """Runs decks PROCESSES at a time in one folder and keeps each run's
    codes, time points and CPU seconds."""

    def __init__(self, runner, corner):
        self.runner, self.corner = runner, corner
        self.codes = {}
        self.search = None

    def run_all(self, decks_to_run):
        """Run {name: (text, codes)}, the first given first."""
        with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
            futures = [pool.submit(self.runner.run, name, text) for name, (text, _) in decks_to_run.items()]
            for future in concurrent.futures.as_completed(futures):
                if future.exception():
                    pool.shutdown(cancel_futures=True)
                    raise future.exception()
        for name, (_, codes) in decks_to_run.items():
            self.codes[name] = self.codes.get(name, 0) + codes

    def held(self, kind, points, stops, read, whole=False, injection=True, share=2):
        """held_decks() and read_held() of one kind, run on their own."""
        batch = held_decks(self.corner, kind, points, stops, whole, injection, share, self.search)
        self.run_all({name: (text, len(group)) for name, (text, group) in batch.items()})
        return self.finish(kind, batch, read, whole, injection)

    def finish(self, kind, batch, read, whole=False, injection=True):
        """Readings of a held batch that has run. Points whose runs were too
        short are run again alone, as long as their reads ask, once."""
        found, longer = read_batch(self.runner, batch, read)
        if not longer:
            return found
        print(f"note: {kind} runs too short for their reads, run again longer: "
              + ", ".join(f"range {point.range_code} band {point.band} at {point.vctrl:.4f} V" for point, _ in longer),
              flush=True)
        again = held_decks(self.corner, f"{kind}_long", [point for point, _ in longer], [stop for _, stop in longer],
                           whole, injection, 1, self.search)
        self.run_all({name: (text, len(group)) for name, (text, group) in again.items()})
        more, still = read_batch(self.runner, again, read)
        if still:
            raise BenchError(f"{kind} runs stayed too short for their reads")
        return found | more


def held_decks(corner, kind, points, stops, whole=False, injection=True, share=2, search=None):
    """{deck name: (text, [(Point, stop)])}, share points a deck. With the
    search's frequencies, each point's step limit follows its ring period
    (point_step)."""
    batch = {}
    for start in range(0, len(points), share):
        group, lengths = points[start:start + share], stops[start:start + share]
        steps = [point_step(search, point) for point in group] if search else None
        name = f"{kind}{start // share}"
        text = (whole_deck(corner, group, f"{name}_", lengths, injection, steps) if whole
                else ring_deck(corner, group, f"{name}_", lengths, steps))
        batch[name] = (text, list(zip(group, lengths)))
    return batch


def read_batch(runner, batch, read):
    """({Point: reading}, [(Point, longer stop)]) of a held batch."""
    found, longer = {}, []
    for name, (_, group) in batch.items():
        for index, (point, stop) in enumerate(group):
            try:
                found[point] = read(runner.path(f"{name}_{index}.txt"), point)
            except ShortRun as error:
                longer.append((point, math.ceil(error.stop / 0.1e-9) * 0.1e-9))
            except ShortRead:
                longer.append((point, 1.5 * stop))
    return found, longer


def read_held(path, point):
    """Half the ring from a held start, which must have settled within RING_DRIFT."""
    half, _, moved, _ = model.ring_point(path, HELD_SETTLE)
    if abs(moved) > RING_DRIFT:
        raise BenchError(f"{path}: range {point.range_code}, band {point.band}, {point.vctrl:.4f} V: the ring moves "
                         f"{moved:+.1e} over its read, more than {RING_DRIFT:g}; it has not settled")
    return half


def read_free(path, point, with_ring):
    """Free-running output from FREE_SETTLE to the end of the run, from phase
    i and vctrl, with the ring's inj_p before them when the deck holds the
    ring (free_columns)."""
    waves = read_wrdata(path, free_columns(with_ring))
    time = waves["ia"][0]
    try:
        output, _ = period_read(*waves["ia"], FREE_SETTLE, time[-1], least=FREE_READS)
    except ShortRead:
        raise
    except WaveError as error:
        raise BenchError(f"{path}: the free-running divide-by-2 does not run at range {point.range_code}, band "
                         f"{point.band}, {point.vctrl:.4f} V ({error})") from None
    return 1 / output


def free_columns(with_ring):
    """Names of a whole deck's vectors, as whole_deck() writes them."""
    return ["inj_p", "ia", "vctrl"] if with_ring else ["ia", "vctrl"]


def free_reader(corner):
    """read_free() for the corner's free-running decks (holds_ring)."""
    with_ring = holds_ring(corner, injection=False)
    return lambda path, point: read_free(path, point, with_ring)


def read_lock(path, point):
    """Phase i locked to half the ring (model.ring_point), or BenchError."""
    half, _, _, output = model.ring_point(path, HELD_SETTLE, lock=True)
    return half, output


def sweep_chains(search, kept, ends):
    """{chain name: (range, vctrl, bands, period estimates)} of the ranges
    kept at both window ends, from {range: half ring at band 15, mid-window}."""
    chains = {}
    for code in kept:
        for side, volts in zip(("low", "high"), ends):
            for label, bands in CHAIN_ORDERS.items():
                chains[f"sweep_r{code}_{side}_{label}"] = (code, volts, bands, period_estimates(2 * search[code], bands))
    return chains


def chain_decks(corner, chains):
    return {name: (chain_deck(corner, code, volts, bands, periods, f"{name}.txt"), len(bands))
            for name, (code, volts, bands, periods) in chains.items()}


def read_chains(bench, chains):
    """{Point: half ring} of the chains; a chain with a short read runs again
    once with every estimate half as long again."""
    found, short = {}, {}
    for name, (code, volts, bands, periods) in chains.items():
        try:
            values = read_chain(bench.runner.path(f"{name}.txt"), bands, periods)
        except ShortRead as error:
            print(f"note: {error}; the chain runs again with longer reads", flush=True)
            short[f"{name}_long"] = (code, volts, bands, [1.5 * period for period in periods])
            continue
        found |= {Point(code, band, volts): value for band, value in zip(bands, values)}
    if short:
        bench.run_all(chain_decks(bench.corner, short))
        for name, (code, volts, bands, periods) in short.items():
            values = read_chain(bench.runner.path(f"{name}.txt"), bands, periods)
            found |= {Point(code, band, volts): value for band, value in zip(bands, values)}
    return found


# ------------------------------------------------------------------------------
#  Cost
# ------------------------------------------------------------------------------

def cost_lines(codes, points, cpu):
    """Codes, time points, CPU seconds and points a CPU second of each run,
    then of all. codes, points and cpu are {run: value}; a run without its
    time points or CPU time fails, so no cost is printed from part of the runs."""
    missing = sorted(set(codes) - set(cpu)) + sorted(set(codes) - set(points))
    if not codes or missing:
        raise ValueError(f"no CPU time or time points for runs {', '.join(missing) or 'at all'}")
    if any(cpu[name] <= 0 for name in codes):
        raise ValueError("a run took no CPU time")
    lines = ["run                  codes   time points    CPU s   points a CPU s"]
    for name in [*codes, "all"]:
        names = list(codes) if name == "all" else [name]
        count = sum(points[item] for item in names)
        seconds = sum(cpu[item] for item in names)
        lines.append(f"{name:20s} {sum(codes[item] for item in names):5d}   {count:11d}   {seconds:6.1f}"
                     f"   {count / seconds:14.1f}")
    return lines


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def corner_from_environment():
    try:
        corner = decks.Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                              header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                              root=str(ROOT))
        return corner, float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"band bench: {missing} is not set; run it through signoff")


def free_stop(half_ring, band):
    """Run length of a free-running point: its settling and its reads of an
    output up to a tenth slower than half the ring's lower bound."""
    ring_period = period_estimates(2 * half_ring, [band])[0]
    return FREE_SETTLE + (FREE_READS + 1.5) * 2 * ring_period * PERIOD_SLACK


def lock_stop(half_ring, band):
    """Run length of a lock point from its range's search frequency in Hz:
    the reserve for the first edge, the pull-in and LOCK_READS output periods
    of the band's period estimate, with half a period to spare."""
    ring_period = period_estimates(2 * half_ring, [band])[0]
    return FIRST_EDGE + model.LOCK_SETTLE + (LOCK_READS + 1.5) * 2 * ring_period


def main():
    corner, temp = corner_from_environment()
    vdd = corner.vdd
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "band"
    bench = Bench(Runner(work), corner)
    failures = []
    ends = (window_end(0, vdd), window_end(1, vdd))
    middle = round(MIDDLE * vdd, 5)
    reference = room_reference(temp)
    print(f"band bench at {corner.name}, {vdd} V, {temp:g} C; runs in {work} (schematic)")
    model.held_net(cell_text(corner, "vco"))

    # Range search
    found = bench.held("search", [Point(code, SEARCH_BAND, middle) for code in RANGES], [SEARCH_STOP] * len(RANGES),
                       read_held, share=4)
    search = {point.range_code: half for point, half in found.items()}
    bench.search = search
    for code in RANGES:
        print(f"range {code}: band {SEARCH_BAND} at {middle:.4f} V, half ring {search[code] / 1e9:.4f} GHz")
    picked = pick_ranges(search)
    kept = sorted(set(picked.values()))
    print("range picked per target: " + ", ".join(f"{target / 1e9:.3f} GHz {code}" for target, code in picked.items()))

    # Sweep chains, room-temperature points and free-running points in one pool
    chains = sweep_chains(search, kept, ends)
    # The room points keep the search's step limit, because the drift is
    # their difference from the search and a coarser step reads a ring slow.
    room = held_decks(corner, "room", [Point(code, SEARCH_BAND, middle, reference) for code in kept],
                      [SEARCH_STOP] * len(kept), share=4)
    checks = tracking_points(picked, ends)
    free = held_decks(corner, "free", checks, [free_stop(search[point.range_code], point.band) for point in checks],
                      whole=True, injection=False, share=3, search=search)
    bench.run_all(chain_decks(corner, chains) | {name: (text, len(group)) for name, (text, group) in free.items()}
                  | {name: (text, len(group)) for name, (text, group) in room.items()})
    swept = read_chains(bench, chains)
    warm = bench.finish("room", room, read_held)
    running = bench.finish("free", free, free_reader(corner), whole=True, injection=False)

    # Band table
    print("range band  vctrl V   half ring GHz")
    for point in sorted(swept, key=lambda point: (point.range_code, point.vctrl, point.band)):
        print(f"{point.range_code:5d} {point.band:4d}  {point.vctrl:.4f}   {swept[point] / 1e9:13.4f}")

    # Figures of the tuning curves, drift and tracking
    results, places = coverage(picked, swept, ends)
    for label, points in places.items():
        print(f"{label}: " + ", ".join(f"range {point.range_code} band {point.band} at {point.vctrl:.4f} V "
                                      f"({swept[point] / 1e9:.4f} GHz)" for point in points))
    drift = drift_pct_per_25c([search[code] for code in kept],
                              [warm[Point(code, SEARCH_BAND, middle, reference)] for code in kept], temp, reference)
    for code, change in zip(kept, drift):
        print(f"range {code} band {SEARCH_BAND} at {middle:.4f} V: ring {change:+.3f} % per 25 C towards {reference:g} C")
    missing = [point for point in checks if point not in swept]
    if missing:
        raise BenchError("no chain reading of the ring at the tracking points "
                         + ", ".join(f"range {point.range_code} band {point.band} at {point.vctrl:.4f} V" for point in missing))
    errors = tracking_error_pct([running[point] for point in checks], [swept[point] for point in checks])
    for point, error in zip(checks, errors):
        print(f"range {point.range_code} band {point.band:2d} at {point.vctrl:.4f} V: free-running divide-by-2 "
              f"{running[point] / 1e9:.4f} GHz, {error:+.3f} % off half the ring of its chain ({swept[point] / 1e9:.4f} GHz)")
    results |= {"drift_pct_per_25c": abs(worst(drift)), "tracking_error_pct": max(errors),
                "tracking_min_pct": min(errors),
                "range_bottom": picked[min(picked)], "range_top": picked[max(picked)]}
    for name, value in results.items():
        figure(name, value)

    # The feed's current noise (feed_noise_per_root_hz), from a .noise of bias
    # and ring at this temperature's operating point, is not measured yet.

    # Lock at the points that set the lowest and highest output and the smallest overlap
    targets = list(dict.fromkeys(point for points in places.values() for point in points))
    try:
        locked = bench.held("lock", targets, [lock_stop(search[point.range_code], point.band) for point in targets],
                            read_lock, whole=True, share=2)
        for point in targets:
            half, output = locked[point]
            print(f"lock: range {point.range_code} band {point.band} at {point.vctrl:.4f} V, phase i {output / 1e9:.4f} "
                  f"GHz, {(output / half - 1) * 100:+.3f} % off half the ring, which runs "
                  f"{(half / swept[point] - 1) * 100:+.3f} % off its own run with the injection load")
    except BenchError as error:
        failures.append(f"lock check: {error}")

    # Cost, the total with the operating points and any repeated runs
    runner = bench.runner
    print("\n".join(cost_lines(bench.codes, {name: rows for name, (rows, _) in runner.timings.items()}, runner.cpu)))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_minutes", (used.ru_utime + used.ru_stime) / 60)
    if failures:
        sys.exit("band bench: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError, BenchError, DeckError) as error:
        sys.exit(f"band bench: {error}")
