# ==============================================================================
#  model.py - model bench: block fits, loop gain and spread run
# ==============================================================================

"""CPU cost at tt on one core, schematic blocks of dff6b93, from signoff
sim of this bench on commit bcde9d0. The figures in brackets are from
scratch run r1 of the form before it, which stopped after its lock runs
(failure log 9.6).

    part               points     run       CPU s a point
    range anchors      3          1.8 ns    24.3, 28.9 for range 0 at 2.5 ns   (8 ranges, 2.6 ns, 29.5)
    band line points   5          1.8 ns    26.3                               (15 band trials, 2.6 ns, 27.7)
    window ends        6          2.2 ns    25.1                               (9 window points, 2.6 ns, 31.7)
    lock               3          4.0 ns    42.9                               (3 lock runs, 5.4 ns, 67.4)
    pump               3 codes    DC        5.3
    loop points        6          algebra   0.08
    spread             1          37 us     28.5 at a 200 ps step, about 31 at 50 ps

The whole bench took 541 CPU s, 5.7 minutes on two cores (1138 CPU s up to
the stop in r1).

The feed's noise run and its three sensitivity runs of 2.4 ns, bias and
ring alone, took 0.4 and 6.5 CPU s at tt on commit f7cebb5.
"""

import dataclasses
import json
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import caltable, decks, feedjitter, loopgain, spread, spreadfit
from .feednoise import NoiseError
from .loopgain import FREF
from .ngspice import DONE, Runner, SimulationError
from .waves import WaveError, edges, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

MODULI = (9.55, 12.0, 12.8)
SEARCH_CYCLES = 256
SEARCH_BAND = 15
RANGES = 8
BAND_BITS = 5
# Drift window ends and precharge levels, as fractions of VDD
WINDOW = (5 / 14, 9 / 14)

# Ring runs start from the operating point with the ring, divide-by-2 and
# bias enabled, ring1 held low by an initial condition released at time
# zero. Started from en low, the ring took 4.5 to 5.5 ns to come within 2e-4
# of its final period (failure log 9.6). Each run is read from settle after
# the ring's first edge, for span or to its end, and the drift between the
# two halves of that read is kept as its settling error.
#
# The lock run at mid-window reads phase I and the ring from LOCK_SETTLE
# after the first edge, since the divide-by-2 still pulls in at 2.4 ns at ss
# and at ff, range 0 (failure log 9.8), and for about 3 ns at tt on the
# ring's gate lines, where it runs several percent above half the ring
# (9.11). Its window value is read over the same span as the window ends, so
# that the three points of a window carry the same settling. The window ends
# are read from 1.5 ns, since the ring on its filtered feed drifted by
# 1.1e-3 over a read from 0.9 ns at ss (9.12). A window read may drift by 1e-3, which moves each
# 4096-cycle count of the calibration by at most 4, about a third of a step
# of the pump table. The slowest range runs as long as its read needed at ss
# (failure log 9.7).
RING_HELD = "ring1"
RING_MAX_STEP = 2e-12
RUNS = {"search": dict(stop=1.8e-9, reltol=1e-3, settle=0.6e-9, span=None),
        "slow":   dict(stop=2.5e-9, reltol=1e-3, settle=0.6e-9, span=None),
        "window": dict(stop=2.8e-9, reltol=1e-4, settle=1.5e-9, span=0.7e-9),
        "lock":   dict(stop=5.6e-9, reltol=1e-4, settle=1.5e-9, span=0.7e-9)}
LOCK_SETTLE = 3.2e-9
WINDOW_DRIFT = 1e-3
LOCK_SLIP = 3e-3
READ_PERIODS = 3
DECKS = 2

# The range search runs on a curve of log output against log ring current
# through three ranges. The ring current is 7 + 2 * range units. At tt the
# curve through ranges 0, 3 and 7 met the other five within 0.11 %, against
# the 0.39 % of one count in 256 (scratch run r2 of this bench, all eight
# ranges read, schematic).
RANGE_ANCHORS = (0, 3, 7)
RANGE_UNITS = (7, 2)


class BenchError(Exception):
    """A run or a fit that leaves the bench without a figure."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: str
    netlist: str
    res_scale: float
    cap_scale: float
    wire_scale: float


def corner_from_environment():
    try:
        return Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                      temp=float(os.environ["SIGNOFF_TEMP"]), header=os.environ["SIGNOFF_HEADER"],
                      netlist=os.environ["SIGNOFF_NETLIST"],
                      res_scale=float(os.environ["SIGNOFF_RES_SCALE"]),
                      cap_scale=float(os.environ["SIGNOFF_CAP_SCALE"]),
                      wire_scale=float(os.environ["SIGNOFF_WIRE_SCALE"]))
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; run it through signoff")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
#  Netlist ports and instances
# ------------------------------------------------------------------------------

def subckt_ports(text):
    """{subcircuit: [ports]} of every .subckt in netlist text, in lower case."""
    ports, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 2:
            current = words[1].lower()
            ports[current] = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0].startswith("+") and current is not None:
            ports[current] += [word.lower() for word in (" ".join(words)[1:]).split() if "=" not in word]
        else:
            current = None
    return ports


def instance(label, cell, ports, nets):
    """An instance line wired by port name, so a port list that changes
    order still lands on the right nets. Every port must be named in nets."""
    if cell not in ports:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise BenchError(f"the bench has no net for port {', '.join(missing)} of {cell}")
    return f"x{label} " + " ".join(nets[port] for port in ports[cell]) + f" {cell}"


def bits(value, width):
    """{index: bit}, index 0 the least significant."""
    return {index: (value >> index) & 1 for index in range(width)}


def preamble(title, corner, reltol=1e-4):
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
            f".options method=trap reltol={reltol:g} rshunt=1e9", f"Vdd vdd 0 {corner.vdd:.4f}",
            "* bench clock driver, kit inverters; the sources drive only its gates",
            ".subckt bench_driver in out vdd vss",
            "Np1 mid in  vdd vdd pmos_lvt l=20n nfin=2",
            "Nn1 mid in  vss vss nmos_lvt l=20n nfin=2",
            "Np2 out mid vdd vdd pmos_lvt l=20n nfin=4",
            "Nn2 out mid vss vss nmos_lvt l=20n nfin=4",
            "Cw  mid vss {0.15f*wire_scale}",
            ".ends bench_driver"]


def wires(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]


# ------------------------------------------------------------------------------
#  Ring, divide-by-2 and buffers
# ------------------------------------------------------------------------------

RING_NETS = {
    "vp": "vp", "vc1": "vc1", "vctrl": "vctrl", "boost": "0",
    "en": "en_osc", "inj_p": "inj_p", "inj_n": "inj_n",
    "i": "ia", "q": "qa", "ib": "iba", "qb": "qba",
    "iring": "iring", "itail": "itail", "iunit": "iunit", "byp": "0", "pfix": "pfix", "ptune": "ptune",
    "vlo": "vlo", "vhi": "vhi",
    "vdd": "vdd", "vss": "0",
    **{f"band{index}": f"band{index}" for index in range(BAND_BITS)},
    **{f"range{index}": f"range{index}" for index in range(3)},
    **{f"tap{index}": f"tap{index}" for index in range(1, 31)},
}


def held_net(text, cell="vco", net=RING_HELD):
    """Fails unless the subcircuit cell of the netlist text has a net named
    net, which the ring runs hold low until time zero."""
    try:
        body = loopgain.subckt_lines(text, cell)
    except loopgain.LoopError as error:
        raise BenchError(str(error)) from None
    nets = {word.lower() for line in body[1:-1] for word in line.split()[1:] if "=" not in word}
    if net.lower() not in nets:
        raise BenchError(f"subcircuit {cell} has no net {net} to start the ring from")


def ring_deck(corner, ports, points, prefix, stop, reltol, settle=None, span=None):
    """The ring with its bias, divide-by-2, buffers and divider, at each
    (range, band, vctrl) of points in turn.

    vctrl is held through the filter's own R3 and C3 from a source at vp. The
    divider stays disabled, so it loads the divider buffer without running.
    """
    lines = preamble("ring, divide-by-2 and buffers at fixed codes", corner, reltol)
    lines += [f"Vband{index} band{index} 0 0" for index in range(BAND_BITS)]
    lines += [f"Vrange{index} range{index} 0 0" for index in range(3)]
    lines += [f"Vvp vp 0 {points[0][2]:.5f}",
              f"Ven_osc en_osc 0 {corner.vdd:.4f}",
              "Ven en 0 {:.4f}".format(corner.vdd)]
    nets = dict(RING_NETS)
    lines += [instance("bias", "bias", ports, nets | {"en": "en"}),
              instance("filter", "loopfilter", ports, nets),
              instance("vco", "vco", ports, nets),
              instance("ilfd", "ilfd", ports, nets)]
    for label, source, output in (("bi", "ia", "i"), ("bq", "qa", "q"), ("bib", "iba", "ib"),
                                  ("bqb", "qba", "qb"), ("bd", "ia", "clkdiv")):
        lines.append(instance(label, "outbuf", ports, {"in": source, "out": output, "en": "en_osc", "vdd": "vdd", "vss": "0"}))
    lines.append(instance("mmd", "mmd", ports, {"clk": "clkdiv", "p2": "vdd", "p1": "0", "p0": "0", "en": "0",
                                                "fdiv": "fdiv", "vdd": "vdd", "vss": "0"}))
    # Kit diodes take the pump's tail and unit currents, which the ring does not use.
    lines += ["Nitail itail itail 0 0 nmos_lvt l=20n nfin=4",
              "Niunit iunit iunit 0 0 nmos_lvt l=20n nfin=4"]
    lines += ["Cli i 0 20f", "Clq q 0 20f", "Clib ib 0 20f", "Clqb qb 0 20f", "Clf fdiv 0 2f"]
    lines += wires(["inj_p", "inj_n", "ia", "qa", "iba", "qba", "clkdiv", "iring", "pfix", "ptune",
                    "itail", "iunit", "vlo", "vhi"])
    # Operating point with ring1 held low, released at time zero
    lines.append(f".ic v(xvco.{RING_HELD})=0")
    run = []
    for index, (code, band, vctrl) in enumerate(points):
        for bit, value in bits(band, BAND_BITS).items():
            run.append(f"alter Vband{bit} dc={corner.vdd if value else 0:.4f}")
        for bit, value in bits(code, 3).items():
            run.append(f"alter Vrange{bit} dc={corner.vdd if value else 0:.4f}")
        run += [f"alter Vvp dc={vctrl:.5f}", f"tran 0.5p {stop:.4e} 0 {RING_MAX_STEP:.3e}",
                f"wrdata {prefix}{index}.txt v(inj_p) v(ia) v(vctrl)"]
    lines += [".control", *run, f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_edges(time, value, start, threshold_fraction=(0.3, 0.7), name="signal"):
    """Rising edges after start, thresholds placed at fractions of the swing
    seen after start; at least three."""
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 3:
        raise WaveError(f"{name} has no samples after {start:g} s")
    low, high = np.percentile(value, [2, 98])
    if high - low < 0.1 * max(abs(high), abs(low), 1e-3):
        raise WaveError(f"{name} swings {high - low:.3g} V after {start:g} s; it does not oscillate")
    found = edges(time, value, low + threshold_fraction[0] * (high - low), low + threshold_fraction[1] * (high - low))
    if len(found) < 3:
        raise WaveError(f"{name} has {len(found)} edges after {start:g} s; it does not oscillate")
    return found


def frequency(time, value, start, threshold_fraction=(0.3, 0.7), name="signal"):
    """Mean frequency from the rising edges after start."""
    found = rising_edges(time, value, start, threshold_fraction, name)
    return (len(found) - 1) / (found[-1] - found[0])


def drift(found):
    """Relative change of frequency from the first half of the edges to the
    second, the two halves sharing the middle edge."""
    found = np.asarray(found, dtype=float)
    if len(found) < 3:
        raise WaveError(f"{len(found)} edges are too few to judge settling")
    middle = len(found) // 2
    first = middle / (found[middle] - found[0])
    second = (len(found) - 1 - middle) / (found[-1] - found[middle])
    return float(second / first - 1)


class ShortRun(WaveError):
    """A ring run that ended before its read held enough periods; stop is
    the run length that would hold them."""

    def __init__(self, text, stop):
        super().__init__(text)
        self.stop = stop


def ring_point(path, settle, lock=False, span=None, lock_settle=LOCK_SETTLE):
    """(output, vctrl, drift, divide-by-2) of one ring run. The output is
    half the ring, read from settle after its first edge for span, or to the
    end of the run, with drift() of the same edges, and vctrl is its mean
    over that span, a little below the source because the ring kicks charge
    back through R3. With lock, phase I of the divide-by-2 and the ring are
    read from lock_settle after the first edge to the end, and phase I must
    run within LOCK_SLIP of half the ring.

    Each read must hold READ_PERIODS periods of the ring, or of the output
    for phase I. A run too short for that, or for span, raises ShortRun with
    the length it needs."""
    waves = read_wrdata(path, ["inj_p", "ia", "vctrl"])
    time, ring = waves["inj_p"]
    started = edges(time, ring, 0.3 * np.max(ring), 0.7 * np.max(ring))
    if len(started) < 2:
        raise WaveError(f"{path} inj_p has {len(started)} edges; the ring does not start")
    period = float(np.max(np.diff(started)))
    start = started[0] + settle
    if span is not None and span < READ_PERIODS * period:
        raise WaveError(f"{path}: a read of {span * 1e9:.2f} ns holds less than {READ_PERIODS} ring periods "
                        f"of {period * 1e12:.1f} ps")
    # (end the read needs, stop to ask for when the run ends sooner)
    needs = [(start + span, start + span + period) if span is not None
             else (start + READ_PERIODS * period, start + (READ_PERIODS + 1) * period)]
    if lock:
        begin = started[0] + lock_settle
        needs.append((begin + READ_PERIODS * 2 * period, begin + (READ_PERIODS + 1) * 2 * period))
    if any(time[-1] < end for end, _ in needs):
        raise ShortRun(f"{path} ends at {time[-1] * 1e9:.3f} ns, before its reads of ring periods of "
                       f"{period * 1e12:.1f} ps end", max(stop for _, stop in needs))
    stop = start + span if span is not None else time[-1]
    keep = time <= stop
    found = rising_edges(time[keep], ring[keep], start, name=f"{path} inj_p")
    output = (len(found) - 1) / (found[-1] - found[0]) / 2
    time, vctrl = waves["vctrl"]
    vctrl = float(np.mean(vctrl[(time >= start) & (time <= stop)]))
    if not lock:
        return output, vctrl, drift(found), None
    begin = started[0] + lock_settle
    half = frequency(*waves["inj_p"], begin, name=f"{path} inj_p") / 2
    try:
        divided = frequency(*waves["ia"], begin, name=f"{path} ia")
    except WaveError as error:
        raise BenchError(f"the divide-by-2 is not in lock with a ring at {2 * half / 1e9:.4f} GHz ({error})") from None
    if abs(divided / half - 1) > LOCK_SLIP:
        raise BenchError(f"{path}: the divide-by-2 runs at {divided / 1e9:.4f} GHz, {divided / half - 1:+.2%} "
                         f"off half the ring ({half / 1e9:.4f} GHz) from {begin * 1e9:.2f} ns; it is not in lock")
    return output, vctrl, drift(found), divided


class Ring:
    """Ring runs at (range, band, vctrl), each point simulated once for each
    kind of run. The points of a kind are dealt over DECKS decks, and at most
    DECKS decks run at a time. A point whose run was too short for its read
    runs once more, alone, as long as the short run shows it needs."""

    def __init__(self, runner, corner, ports):
        self.runner, self.corner, self.ports = runner, corner, ports
        self.found, self.batches = {}, 0

    def measure(self, points, kind="search"):
        """{point: (output frequency, mean vctrl, drift)}; lock runs also
        check the divide-by-2."""
        return self.measure_kinds({kind: points})[kind]

    def measure_kinds(self, requests):
        """measure() for {kind: points}, every deck in one pool."""
        decks = {}
        for kind, points in requests.items():
            wanted = sorted({point for point in points if (point, kind) not in self.found})
            if not wanted:
                continue
            name = f"{kind}{self.batches}"
            self.batches += 1
            for deck in range(min(DECKS, len(wanted))):
                decks[f"{name}{chr(ord('a') + deck)}"] = (kind, wanted[deck::DECKS], RUNS[kind]["stop"])
        short = self.run_decks(decks)
        longer = {f"{deck}_{index}_long": (kind, [point], stop) for (deck, index, kind, point), stop in short.items()}
        for (deck, index, kind, point), stop in short.items():
            print(f"note: {deck}_{index} ran too short for its read; run again for {stop * 1e9:.2f} ns", flush=True)
        if self.run_decks(longer):
            raise BenchError(f"a ring run stayed too short for its read at {', '.join(longer)}")
        return {kind: {point: self.found[(point, kind)] for point in points} for kind, points in requests.items()}

    def run_decks(self, decks):
        """Run {deck: (kind, points, stop)} and read them; {(deck, index,
        kind, point): stop needed} of the runs too short for their read."""
        with ThreadPoolExecutor(DECKS) as pool:
            futures = [pool.submit(self.runner.run, deck, ring_deck(self.corner, self.ports, share, f"{deck}_",
                                                                     **(RUNS[kind] | {"stop": stop})))
                       for deck, (kind, share, stop) in decks.items()]
        for future in futures:
            future.result()
        short = {}
        for deck, (kind, share, _) in decks.items():
            for index, point in enumerate(share):
                try:
                    found = ring_point(self.runner.path(f"{deck}_{index}.txt"), RUNS[kind]["settle"],
                                       lock=kind == "lock", span=RUNS[kind]["span"])
                except ShortRun as error:
                    short[(deck, index, kind, point)] = math.ceil(error.stop / 0.1e-9) * 0.1e-9
                    continue
                self.found[(point, kind)] = found[:3]
        return short


# ------------------------------------------------------------------------------
#  Range and band search, as the logic counts
# ------------------------------------------------------------------------------

def count(output, modulus, cycles):
    """Divider cycles counted in a window of cycles reference periods, with
    the MASH at modulus, as a counter started on a divider edge counts them."""
    if not (output > 0 and modulus > 0 and cycles > 0):
        raise BenchError(f"cannot count an output of {output} Hz at modulus {modulus}")
    return math.floor(cycles * output / (modulus * FREF))


def pick_range(outputs, modulus, cycles=SEARCH_CYCLES):
    """The range whose count is nearest the window; the lower range on a tie."""
    if sorted(outputs) != list(range(RANGES)):
        raise BenchError(f"the range search needs all {RANGES} ranges, has {sorted(outputs)}")
    errors = [abs(count(outputs[code], modulus, cycles) - cycles) for code in range(RANGES)]
    return int(np.argmin(errors))


def range_curve(outputs):
    """Output against range code, a parabola in log output against log ring
    current through the measured {code: output}; three codes or more."""
    if len(outputs) < 3 or not all(value > 0 for value in outputs.values()):
        raise BenchError(f"the range curve needs three positive outputs, has {outputs}")
    codes = sorted(outputs)
    units = np.log([RANGE_UNITS[0] + RANGE_UNITS[1] * code for code in codes])
    fitted = np.polyfit(units, np.log([outputs[code] for code in codes]), 2)

    def output(code):
        return float(np.exp(np.polyval(fitted, np.log(RANGE_UNITS[0] + RANGE_UNITS[1] * code))))
    return output


def range_pick_holds(outputs, drifts, modulus, code, cycles=SEARCH_CYCLES):
    """Fails unless code stays the pick with every range's output anywhere
    within its relative uncertainty in drifts, so that no settling left in a
    read, and no error of the range curve, can change the range."""
    def errors(index):
        reach = abs(drifts[index])
        found = [abs(count(outputs[index] * (1 + sign * reach), modulus, cycles) - cycles) for sign in (-1, 1)]
        if outputs[index] * (1 - reach) <= modulus * FREF <= outputs[index] * (1 + reach):
            return 0, max(found)
        return min(found), max(found)

    _, worst = errors(code)
    for index in range(RANGES):
        if index == code:
            continue
        best, _ = errors(index)
        if best < worst or (best == worst and index < code):
            raise BenchError(f"M {modulus}: range {index} could take the pick from range {code} within the "
                             f"uncertainty of their outputs ({drifts[index]:.2e}, {drifts[code]:.2e})")


# At tt, range 3, the lines through bands 15 and 31 and through bands 15
# and 0 met bands 0 to 31 within 0.31 %, against band steps of 1.6 to 2.9 %
# (scratch deck of ten bands at mid-window, schematic).
def band_line(middle, end_output, end, centre=SEARCH_BAND):
    """Output against band code through the centre band and an end band,
    with the period linear in the code, as a binary bank makes it."""
    if not (middle > 0 and end_output > 0) or end == centre:
        raise BenchError(f"no band line through {middle:g} and {end_output:g} Hz at bands {centre} and {end}")
    slope = (1 / end_output - 1 / middle) / (end - centre)

    def output(band):
        period = 1 / middle + slope * (band - centre)
        if period <= 0:
            raise BenchError(f"the band line gives no output at band {band}")
        return 1 / period
    return output


def band_residual(line, band, measured):
    """(residual, step): measured output at band less the line's, and the
    line's step to the next band, both relative to the line's output."""
    predicted = line(band)
    neighbour = band + 1 if band < (1 << BAND_BITS) - 1 else band - 1
    return measured / predicted - 1, abs(line(neighbour) / predicted - 1)


def search_step(band, bit, output, modulus, cycles=SEARCH_CYCLES):
    """One step of the binary band search: the trial band keeps its bit
    while it counts at or under the window, so the ring is not too fast."""
    trial = band | (1 << bit)
    return trial if count(output, modulus, cycles) <= cycles else band


def band_search(measure, code, middle, moduli, cycles=SEARCH_CYCLES):
    """{modulus: band} from a binary search over the band bits, every
    modulus stepped together so that each step is one batch of runs. The
    trial whose count lies nearest the window is kept, the earlier trial on
    a tie, as the logic keeps it. When the last trial is band 1 and still
    counts over the window, band 0 is counted as one more trial."""
    bands = {modulus: 0 for modulus in moduli}
    best = {modulus: None for modulus in moduli}

    def judge(trials):
        outputs = measure(list(trials.values()))
        for modulus, trial in trials.items():
            found = count(outputs[trial][0], modulus, cycles)
            if best[modulus] is None or abs(found - cycles) < best[modulus][0]:
                best[modulus] = (abs(found - cycles), trial[1])
        return {modulus: outputs[trial][0] for modulus, trial in trials.items()}

    for bit in reversed(range(BAND_BITS)):
        trials = {modulus: (code[modulus], bands[modulus] | (1 << bit), middle) for modulus in moduli}
        outputs = judge(trials)
        for modulus in moduli:
            bands[modulus] = search_step(bands[modulus], bit, outputs[modulus], modulus, cycles)
    fast = [modulus for modulus in moduli if bands[modulus] == 0]
    if fast:
        judge({modulus: (code[modulus], 0, middle) for modulus in fast})
    return {modulus: best[modulus][1] for modulus in moduli}


# ------------------------------------------------------------------------------
#  Window fit and calibration
# ------------------------------------------------------------------------------

def window_gain(volts, outputs):
    """Output gain in Hz/V at the low and high window ends, from a parabola
    through the low end, middle and high end."""
    volts, outputs = np.asarray(volts, dtype=float), np.asarray(outputs, dtype=float)
    if volts.shape != (3,) or outputs.shape != (3,) or not np.all(np.isfinite(outputs)):
        raise BenchError("the window fit needs three finite points")
    if not np.all(np.diff(volts) > 0):
        raise BenchError("the window points must rise in vctrl")
    slope = np.polyder(np.polyfit(volts, outputs, 2))
    return float(np.polyval(slope, volts[0])), float(np.polyval(slope, volts[-1]))


def calibration(low, high, modulus, cycles=caltable.CYCLES):
    """(D, code, cal_fail): the count difference between the window ends over
    cycles reference periods, and the pump code the table gives for it."""
    difference = count(high, modulus, cycles) - count(low, modulus, cycles)
    code, failed = caltable.pump_code(difference)
    return difference, code, failed


# ------------------------------------------------------------------------------
#  Pump current
# ------------------------------------------------------------------------------

# The pump never precharges here, so its level input takes tap 16 straight
# from the ladder and the tap select stays out of the deck.
PUMP_NETS = {
    "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
    "iunit": "iunit", "itail": "itail", "vp": "vp", "vc1": "vc1", "vctrl": "vctrl", "boost": "0",
    "pre_en": "0", "pre_lvl": "tap16", "cmp_clk": "0", "cmp_ref": "tap16",
    "vlo": "vlo", "vhi": "vhi", "win_hi": "win_hi", "win_lo": "win_lo", "cmp_out": "cmp_out",
    "en": "en", "vdd": "vdd", "vss": "0",
    "iring": "iring",
    **{f"icp{index}": f"icp{index}" for index in range(5)},
    **{f"tap{index}": f"tap{index}" for index in range(1, 31)},
}


def pump_deck(corner, ports, codes, volts, data):
    """Up current into a held vp at each code, with up on and then with every
    switch off, so that a bleed or leakage drops out of the difference."""
    lines = preamble("pump up current into a held vp", corner)
    lines += [f"Ven en 0 {corner.vdd:.4f}",
              "Vup_in up_in 0 0", f"Vupb_in upb_in 0 {corner.vdd:.4f}",
              "Vdn_in dn_in 0 0", f"Vdnb_in dnb_in 0 {corner.vdd:.4f}",
              "xdup up_in up vdd 0 bench_driver", "xdupb upb_in upb vdd 0 bench_driver",
              "xddn dn_in dn vdd 0 bench_driver", "xddnb dnb_in dnb vdd 0 bench_driver"]
    lines += [f"Vicp{index} icp{index} 0 0" for index in range(5)]
    lines += [instance("bias", "bias", ports, PUMP_NETS), instance("pump", "chargepump", ports, PUMP_NETS),
              instance("filter", "loopfilter", ports, PUMP_NETS)]
    # A kit diode takes the ring current, which the pump does not use.
    lines += ["Niring iring iring 0 0 nmos_lvt l=60n nfin=8"]
    lines += wires(["up", "upb", "dn", "dnb", "iunit", "itail", "vlo", "vhi", "iring"])
    # The source holds vp; its current is the pump output.
    lines.append(f"Vhold vp 0 {volts[0]:.5f}")
    low, high = min(volts), max(volts)
    sweep = f"dc Vhold {low:.5f} {high:.5f} {(high - low) / 2:.5f}"
    run = []
    for code in codes:
        for bit, value in bits(code, 5).items():
            run.append(f"alter Vicp{bit} dc={corner.vdd if value else 0:.4f}")
        for state, up in (("on", True), ("off", False)):
            run += [f"alter Vup_in dc={corner.vdd if up else 0:.4f}",
                    f"alter Vupb_in dc={0 if up else corner.vdd:.4f}",
                    sweep, f"wrdata {data}_{code}_{state}.txt i(Vhold)"]
    lines += [".control", *run, f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def up_current(on_path, off_path):
    """(vp, up current) from the held-source currents with up on and off."""
    on = read_wrdata(on_path, ["i"])["i"]
    off = read_wrdata(off_path, ["i"])["i"]
    if len(on[0]) != len(off[0]) or not np.allclose(on[0], off[0], atol=1e-6):
        raise WaveError(f"{on_path} and {off_path} were swept over different vp")
    current = on[1] - off[1]
    if np.any(current <= 0):
        raise BenchError(f"{on_path}: the up current is not positive ({current.min():.3g} A); up does not source")
    return on[0], current


# ------------------------------------------------------------------------------
#  Loop points
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Fit:
    """Codes, window runs and calibration of one modulus."""

    modulus: float
    range_code: int
    band: int
    volts: list          # mean vctrl of the low end, middle and high end runs
    outputs: list        # output frequency of the same runs
    difference: int
    code: int
    cal_fail: bool
    residual: float = 0.0    # window middle against the band line, relative
    step: float = 0.0        # the line's step to the next band, relative

    @property
    def label(self):
        return f"m{int(round(self.modulus * 100))}"


@dataclasses.dataclass
class Point:
    """One loop operating point: a modulus at one window end."""

    modulus: float
    end: str
    range_code: int
    band: int
    vctrl: float
    output: float
    kvco: float
    difference: int
    code: int
    cal_fail: bool
    icp: float
    bandwidth: float = 0.0
    margin: float = 0.0

    @property
    def label(self):
        return f"m{int(round(self.modulus * 100))}_{self.end}"


def worst(points):
    """(smallest bandwidth, largest bandwidth, smallest margin), each with its point."""
    if not points:
        raise BenchError("no loop point to judge")
    return (min(points, key=lambda point: point.bandwidth), max(points, key=lambda point: point.bandwidth),
            min(points, key=lambda point: point.margin))


def fit_moduli(ring, corner, moduli=MODULI):
    """Range search, band line, band search, window runs and calibration
    for every modulus.

    Both searches run as the logic's, on fitted outputs instead of on a run
    at every trial: the range curve through RANGE_ANCHORS, and the band line
    of the picked range. Band 15 at the picked range checks the curve, and
    the lock run at the chosen band checks the line. A curve residual over
    one count, or a line residual over half a band step, stops the bench,
    since the search could have ended elsewhere.
    """
    vdd = corner.vdd
    middle = 0.5 * vdd
    levels = (WINDOW[0] * vdd, middle, WINDOW[1] * vdd)

    # Range search on the curve through the anchor ranges
    anchored = ring.measure_kinds({"slow": [(code, SEARCH_BAND, middle) for code in RANGE_ANCHORS[:1]],
                                   "search": [(code, SEARCH_BAND, middle) for code in RANGE_ANCHORS[1:]]})
    anchored = anchored["slow"] | anchored["search"]
    curve = range_curve({code: anchored[(code, SEARCH_BAND, middle)][0] for code in RANGE_ANCHORS})
    codes = {modulus: pick_range({code: curve(code) for code in range(RANGES)}, modulus) for modulus in moduli}

    # Band 15 at the picked ranges, and the end band on the target's side
    top = (1 << BAND_BITS) - 1
    ends = {modulus: top if modulus * FREF > curve(codes[modulus]) else 0 for modulus in moduli}
    found = ring.measure([(codes[modulus], band, middle) for modulus in moduli for band in (SEARCH_BAND, ends[modulus])
                          if (codes[modulus], band, middle) not in anchored])
    measured = {code: reading for (code, band, _), reading in (anchored | found).items() if band == SEARCH_BAND}

    # The pick must hold with every range anywhere within the drift of the
    # reads and the curve's largest residual at the picked ranges.
    residuals = {code: measured[code][0] / curve(code) - 1 for code in measured if code not in RANGE_ANCHORS}
    shown = [f"{code} {measured[code][0] / 1e9:.4f}" if code in measured else f"{code} ({curve(code) / 1e9:.4f})"
             for code in range(RANGES)]
    print("range search, band 15 at mid-window, curve values in brackets (schematic): " + ", ".join(shown) + " GHz")
    print("range reads drift " + ", ".join(f"{code} {measured[code][2]:+.1e}" for code in sorted(measured))
          + "; curve residual at the picked ranges "
          + (", ".join(f"{code} {residual:+.3%}" for code, residual in sorted(residuals.items())) or "none, all anchors"))
    if any(abs(residual) > 1 / SEARCH_CYCLES for residual in residuals.values()):
        raise BenchError("the range curve misses a picked range by more than one count in "
                         f"{SEARCH_CYCLES}; the search cannot run on it")
    unknown = max([abs(residual) for residual in residuals.values()] + [0.0]) \
        + max(abs(reading[2]) for reading in measured.values())
    outputs = {code: measured[code][0] if code in measured else curve(code) for code in range(RANGES)}
    drifts = {code: abs(measured[code][2]) if code in measured else unknown for code in range(RANGES)}
    for modulus in moduli:
        range_pick_holds(outputs, drifts, modulus, codes[modulus])

    # Band line through band 15 and the end band
    lines = {}
    for modulus in moduli:
        code = codes[modulus]
        lines.setdefault(code, {})[ends[modulus]] = band_line(measured[code][0], found[(code, ends[modulus], middle)][0],
                                                              ends[modulus])

    def line(code, band):
        sides = lines[code]
        if len(sides) == 1:
            return next(iter(sides.values()))(band)
        return sides[top if band >= SEARCH_BAND else 0](band)

    def predicted(points):
        return {(code, band, level): (line(code, band),) for code, band, level in points}
    bands = band_search(predicted, codes, middle, moduli)

    # Window runs, every one checked for settling, and lock at mid-window
    ends_found, middles = ring.measure_kinds({
        "window": [(codes[modulus], bands[modulus], level) for modulus in moduli for level in (levels[0], levels[-1])],
        "lock":   [(codes[modulus], bands[modulus], middle) for modulus in moduli]}).values()
    found = ends_found | middles
    fits = []
    for modulus in moduli:
        runs = [found[(codes[modulus], bands[modulus], level)] for level in levels]
        for level, (_, _, moved) in zip(levels, runs):
            if abs(moved) > WINDOW_DRIFT:
                raise BenchError(f"M {modulus}: the window run at vp {level:.4f} V drifts {moved:+.2e} over its read, "
                                 f"more than {WINDOW_DRIFT:g}; it has not settled")
        window = [output for output, _, _ in runs]
        print(f"M {modulus}: window reads drift " + ", ".join(f"{moved:+.1e}" for _, _, moved in runs))
        residual, step = band_residual(lambda band: line(codes[modulus], band), bands[modulus], window[1])
        print(f"M {modulus}: range {codes[modulus]}, band line through bands 15 and {ends[modulus]}, band "
              f"{bands[modulus]} measured {residual:+.3%} off the line, band step {step:.3%} (schematic)")
        if abs(residual) > 0.5 * step:
            raise BenchError(f"M {modulus}: band {bands[modulus]} runs {residual:+.3%} off the band line, more than "
                             f"half its step of {step:.3%}, so the search may have ended at another band")
        difference, code, failed = calibration(window[0], window[-1], modulus)
        fits.append(Fit(modulus, codes[modulus], bands[modulus], [vctrl for _, vctrl, _ in runs], window,
                        difference, code, failed, residual, step))
    return fits


def unreachable(fits):
    """Moduli whose target lies outside the window of their chosen band, so
    the loop could not lock there; a list of sentences."""
    found = []
    for fit in fits:
        target = fit.modulus * FREF
        if not fit.outputs[0] <= target <= fit.outputs[-1]:
            found.append(f"M {fit.modulus} ({target / 1e9:.4f} GHz) lies outside range {fit.range_code}, band {fit.band}, "
                         f"{fit.outputs[0] / 1e9:.4f} to {fit.outputs[-1] / 1e9:.4f} GHz across the window")
    return found


def loop_points(fits, currents):
    """Both window ends of every fit, with the up current at that vctrl."""
    points = []
    for fit in fits:
        gains = window_gain(fit.volts, fit.outputs)
        swept, current = currents[fit.code]
        for end, index, gain in (("low", 0, gains[0]), ("high", -1, gains[1])):
            if gain <= 0:
                raise BenchError(f"M {fit.modulus}, {end} end: the output gain is {gain / 1e9:.4f} GHz/V, "
                                 "so the loop would not correct")
            icp = float(np.interp(fit.volts[index], swept, current))
            points.append(Point(fit.modulus, end, fit.range_code, fit.band, fit.volts[index], fit.outputs[index],
                                gain, fit.difference, fit.code, fit.cal_fail, icp))
    return points


# ------------------------------------------------------------------------------
#  Spread run
# ------------------------------------------------------------------------------
# The fitted ring, divide-by-2 and divider (model/osc.va) close the loop
# through a behavioural detector and a pump at the measured up current, into
# the filter subcircuit itself. The divider-domain logic runs in d_cosim.

OSC_LIBRARY = ROOT / "build" / "model" / "osc.osdi"
DOMAIN_LIBRARY = ROOT / "build" / "spread_cosim" / "spread_cosim.so"
SPREAD_MODULUS = 12.0
SPREAD_RELEASE = 1e-9
SPREAD_SETTLE = 2e-6
SPREAD_STOP = 37e-6
SPREAD_WINDOW = 128
SPREAD_STEP = 100e-12
# The logic's events set most time points. From the same fit at tt, a 200 ps
# step limit gave the depth within 2e-5 and the rate within 1.3e-4 of a 50 ps
# limit, for 12 % less CPU time (model).
SPREAD_MAX_STEP = 200e-12
# Reset delay of the behavioural detector, as the transistor detector's
PFD_RESET_DELAY = 40e-12


def ring_polynomial(fit):
    """Ring frequency (twice the output) as c0, c1, c2 around mid-window,
    held at the window ends outside them."""
    volts = np.asarray(fit.volts)
    middle = float(volts[1])
    c2, c1, c0 = np.polyfit(volts - middle, 2 * np.asarray(fit.outputs), 2)
    return dict(c0=c0, c1=c1, c2=c2, c3=0.0, v0=middle, vmin=float(volts[0]), vmax=float(volts[-1]))


def preset(model, output):
    """vctrl at which the fitted output equals output, inside the fitted window."""
    roots = np.roots([model["c2"], model["c1"], model["c0"] - 2 * output])
    inside = [root.real + model["v0"] for root in roots
              if abs(root.imag) < 1e-12 and model["vmin"] <= root.real + model["v0"] <= model["vmax"]]
    if not inside:
        raise BenchError(f"the fitted ring does not reach {output / 1e9:.4f} GHz inside the window")
    return min(inside, key=lambda root: abs(root - model["v0"]))


def output_gain(model, vctrl):
    """Output gain in Hz/V of the fitted ring at vctrl, half the ring's."""
    if not model["vmin"] <= vctrl <= model["vmax"]:
        raise BenchError(f"vctrl {vctrl:.4f} V lies outside the fitted window")
    return (model["c1"] + 2 * model["c2"] * (vctrl - model["v0"])) / 2


def spread_deck(corner, ports, model, icp, vctrl, library, data):
    vdd = corner.vdd
    integer = int(SPREAD_MODULUS)
    fraction = round((SPREAD_MODULUS - integer) * (1 << 20))
    word = [(fraction >> index) & 1 for index in reversed(range(20))]
    word += [(integer >> index) & 1 for index in reversed(range(4))]
    inputs = " ".join("d_one" if bit else "d_zero" for bit in word)
    lines = [f"* spread run, fitted ring and dividers, M = {SPREAD_MODULUS}",
             f".include {corner.header}", f".include {corner.netlist}",
             ".options method=trap reltol=1e-4", f"Vdd vdd 0 {vdd:.4f}",
             f"Vref ref 0 pulse(0 {vdd:.4f} 2n 10p 10p {1 / FREF / 2 - 10e-12:.6e} {1 / FREF:.6e})",
             f"Vrst rst 0 pwl(0 0 {SPREAD_RELEASE:.4e} 0 {SPREAD_RELEASE + 20e-12:.4e} {vdd:.4f})",
             ".model gieclk_osc_fit gieclk_osc " + " ".join(f"{key}={value:.8g}" for key, value in model.items())
             + f" vdd={vdd:.4f} phi0=0",
             "Nosc vctrl pa2 pa1 pa0 fdiv fout gieclk_osc_fit",
             "",
             "* bridges and logic constants",
             f".model gieclk_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
             f".model gieclk_dac dac_bridge out_low=0 out_high={vdd:.4f} t_rise=10p t_fall=10p",
             ".model gieclk_one d_pullup", ".model gieclk_zero d_pulldown",
             "aone d_one gieclk_one", "azero d_zero gieclk_zero",
             "ain [ref fdiv rst] [d_ref d_fdiv d_rstn] gieclk_adc",
             "",
             "* detector and pump",
             ".model gieclk_dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
             f".model gieclk_reset d_and rise_delay={PFD_RESET_DELAY:.3e} fall_delay=1p",
             "aup d_one d_ref d_zero d_reset d_up d_upb gieclk_dff",
             "adn d_one d_fdiv d_zero d_reset d_dn d_dnb gieclk_dff",
             "areset [d_up d_dn] d_reset gieclk_reset",
             "apump [d_up d_dn] [up dn] gieclk_dac",
             f"Bpump 0 vp i = {icp:.6e} * (v(up) - v(dn)) / {vdd:.4f}",
             instance("filter", "loopfilter", ports, {"vp": "vp", "vc1": "vc1", "vctrl": "vctrl", "boost": "0",
                                                       "vss": "0"}),
             "",
             "* divider-domain logic",
             f".model gieclk_domain d_cosim simulation=\"{library}\" delay=1p",
             f"alogic [{inputs} d_one d_zero d_rstn d_fdiv] [d_p2 d_p1 d_p0] gieclk_domain",
             "aword [d_p2 d_p1 d_p0] [pa2 pa1 pa0] gieclk_dac",
             f".ic v(vp)={vctrl:.6f} v(vc1)={vctrl:.6f} v(vctrl)={vctrl:.6f}",
             ".control",
             f"tran {SPREAD_STEP:.3e} {SPREAD_STOP:.4e} 0 {SPREAD_MAX_STEP:.3e}",
             "linearize v(fdiv) v(pa2) v(pa1) v(pa0)",
             f"wrdata {data} v(fdiv) v(pa2) v(pa1) v(pa0)",
             f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread_figures(path, vdd):
    """(depth in %, rate in kHz, words checked) of one spread run."""
    waves = read_wrdata(path, ["fdiv", "pa2", "pa1", "pa0"])
    time, fdiv = waves["fdiv"]
    found = spreadfit.divider_edges(time, fdiv, vdd)
    words = spreadfit.words_at(time, [waves[name][1] for name in ("pa2", "pa1", "pa0")], found[:-1], vdd)
    integer = int(SPREAD_MODULUS)
    fraction = round((SPREAD_MODULUS - integer) * (1 << 20))
    offset = spreadfit.align(words, spread.words(integer, fraction, len(words)))
    keep = found[:-1] >= SPREAD_SETTLE
    first = int(np.argmax(keep))
    centres, outputs = spreadfit.window_frequencies(found[first:], words[first:], SPREAD_WINDOW)
    top, depth, _, period = spreadfit.fit_triangle(centres, outputs, spread.PERIOD / FREF)
    return depth / top * 100, 1 / period / 1e3, len(words) - offset, top


def main():
    corner = corner_from_environment()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    runner = Runner(work, osdi=[OSC_LIBRARY])
    netlist = pathlib.Path(corner.netlist).read_text()
    ports = subckt_ports(netlist)
    print(f"model bench at {corner.name}, {corner.vdd} V, {corner.temp:g} C; runs in {work}")

    # Filter at this corner's scales
    try:
        network = loopgain.read_filter(netlist, corner.res_scale, corner.cap_scale, corner.wire_scale)
    except loopgain.LoopError as error:
        sys.exit(f"model bench: {error}")
    print("filter at this corner (schematic values): "
          + ", ".join(f"{name} {size:.4g}" for name, _, _, _, size in network.elements))
    if network.ignored:
        print("filter transistors taken as off: " + " ".join(network.ignored))

    # Ring searches, window runs and calibration
    ring = Ring(runner, corner, ports)
    try:
        held_net(netlist)
        fits = fit_moduli(ring, corner)
    except (BenchError, WaveError, SimulationError) as error:
        sys.exit(f"model bench: {error}")

    # Pump up current at each calibrated code
    codes = sorted({fit.code for fit in fits})
    levels = (WINDOW[0] * corner.vdd, 0.5 * corner.vdd, WINDOW[1] * corner.vdd)
    try:
        runner.run("pump", pump_deck(corner, ports, codes, levels, "pump"))
        currents = {code: up_current(runner.path(f"pump_{code}_on.txt"), runner.path(f"pump_{code}_off.txt"))
                    for code in codes}
        points = loop_points(fits, currents)
    except (BenchError, WaveError, SimulationError) as error:
        sys.exit(f"model bench: {error}")

    # Loop gain at every point
    failures = unreachable(fits)
    for point in points:
        try:
            point.bandwidth, point.margin = loopgain.bandwidth_and_margin(point.icp, point.kvco, point.modulus,
                                                                         network.transimpedance)
        except loopgain.LoopError as error:
            failures.append(f"M {point.modulus}, {point.end} end: {error}")

    # Points and figures
    print("point       range  band  vctrl V  output GHz  Kvco GHz/V  Kvco/f %/V      D  code  Icp uA  unit uA"
          "  bw MHz  pm deg")
    for point in points:
        unit = point.icp / (caltable.UNITS_OFFSET + point.code)
        print(f"{point.label:<11} {point.range_code:>5} {point.band:>5} {point.vctrl:>8.4f} {point.output / 1e9:>11.4f}"
              f" {point.kvco / 1e9:>11.4f} {point.kvco / point.output * 100:>11.2f} {point.difference:>6}"
              f" {point.code:>5} {point.icp * 1e6:>7.2f} {unit * 1e6:>8.4f} {point.bandwidth / 1e6:>7.3f}"
              f" {point.margin:>7.2f}")
    for fit in fits:
        figure(f"range_{fit.label}", fit.range_code)
        figure(f"band_{fit.label}", fit.band)
        figure(f"count_difference_{fit.label}", fit.difference)
        figure(f"pump_code_{fit.label}", fit.code)
        figure(f"cal_fail_{fit.label}", int(fit.cal_fail))
    for point in points:
        figure(f"kvco_ghz_per_v_{point.label}", point.kvco / 1e9)
        figure(f"kvco_pct_per_v_{point.label}", point.kvco / point.output * 100)
        figure(f"icp_ua_{point.label}", point.icp * 1e6)
    (work / "points.json").write_text(json.dumps([dataclasses.asdict(point) for point in points], indent=1))
    for name, (rows, seconds) in runner.timings.items():
        print(f"run {name}: {rows} time points in {seconds:.1f} s, {runner.cpu[name]:.1f} CPU s")
    if failures:
        sys.exit("model bench: " + "; ".join(failures))

    low, high, margin = worst(points)
    print(f"worst: smallest bandwidth at {low.label}, largest at {high.label}, smallest margin at {margin.label}")
    figure("bw_min_mhz", low.bandwidth / 1e6)
    figure("bw_max_mhz", high.bandwidth / 1e6)
    figure("pm_min_deg", margin.margin)

    # Spread run at M = 12 with the fitted ring
    try:
        for library in (OSC_LIBRARY, DOMAIN_LIBRARY):
            if not library.exists():
                raise BenchError(f"{library} is missing; run make build")
        fit = next(fit for fit in fits if fit.modulus == SPREAD_MODULUS)
        model = ring_polynomial(fit)
        vctrl = preset(model, SPREAD_MODULUS * FREF)
        swept, current = currents[fit.code]
        icp = float(np.interp(vctrl, swept, current))
        runner.run("spread", spread_deck(corner, ports, model, icp, vctrl, DOMAIN_LIBRARY, "spread.txt"))
        depth, rate, checked, top = spread_figures(runner.path("spread.txt"), corner.vdd)
    except (BenchError, WaveError, SimulationError) as error:
        sys.exit(f"model bench: spread run: {error}")
    rows, seconds = runner.timings["spread"]
    # d_cosim warns when the simulator steps back past a logic event. Every
    # word read back has matched the reference, so none of them moved a word.
    behind = runner.path("spread.log").read_text(errors="replace").count("XSPICE time is behind vtime")
    print(f"spread run: preset {vctrl:.4f} V, pump {icp * 1e6:.2f} uA, {checked} divider words as the reference "
          f"after {behind} step-back warnings, top {top / 1e9:.5f} GHz, {rows} points in {seconds:.1f} s, "
          f"{runner.cpu['spread']:.1f} CPU s (model)")
    figure("spread_depth_pct", depth)
    figure("spread_khz", rate)

    # Feed jitter share at M = 12, where the search and the loop put 3.0 GHz
    try:
        fit = next((fit for fit in fits if fit.modulus == feedjitter.MODULUS), None)
        if fit is None:
            raise BenchError(f"no fit at M = {feedjitter.MODULUS:g}")
        model = ring_polynomial(fit)
        vctrl = preset(model, feedjitter.OUTPUT)
        swept, current = currents[fit.code]
        icp = float(np.interp(vctrl, swept, current))
        kvco = output_gain(model, vctrl)
        bandwidth, margin = loopgain.bandwidth_and_margin(icp, kvco, feedjitter.MODULUS, network.transimpedance)
        share = feedjitter.measure(runner, decks.Corner(name=corner.name, vdd=corner.vdd, header=corner.header,
                                                        netlist=corner.netlist, root=str(ROOT),
                                                        wire_scale=corner.wire_scale),
                                   fit.range_code, fit.band, vctrl, icp, kvco, network.transimpedance,
                                   netlist_text=netlist)
    except (feedjitter.FeedError, NoiseError, WaveError, SimulationError, decks.DeckError, loopgain.LoopError,
            BenchError) as error:
        sys.exit(f"model bench: feed jitter: {error}")
    for name in share.runs:
        rows, seconds = runner.timings[name]
        print(f"run {name}: {rows} time points in {seconds:.1f} s, {runner.cpu[name]:.1f} CPU s")
    print(f"feed at range {fit.range_code}, band {fit.band}, vctrl {vctrl:.4f} V: held current "
          f"{share.current * 1e3:.4f} mA, ring at the feed and +-{feedjitter.STEP:.0%} of it "
          + ", ".join(f"{found / 1e9:.4f}" for found in share.frequencies) + " GHz, reads drift "
          + ", ".join(f"{moved:+.1e}" for moved in share.drifts)
          + f"; sensitivity {share.sensitivity:.4f} ({share.upper:.4f} above, {share.lower:.4f} below) (schematic)")
    print(f"feed through the loop at M = {feedjitter.MODULUS:g}: Kvco {kvco / 1e9:.4f} GHz/V, pump {icp * 1e6:.2f} uA, "
          f"bandwidth {bandwidth / 1e6:.3f} MHz, margin {margin:.2f} deg, {feedjitter.START / 1e3:g} kHz to "
          f"{feedjitter.STOP / 1e6:g} MHz (estimate, model loop)")
    figure("feed_jitter_ps", share.jitter * 1e12)
    figure("feed_noise_1mhz", share.noise_1mhz)
    figure("feed_noise_3mhz", share.noise_3mhz)


if __name__ == "__main__":
    main()
