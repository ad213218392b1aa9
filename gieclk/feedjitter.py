# ==============================================================================
#  feedjitter.py - the ring feed's jitter share through the loop
# ==============================================================================

import dataclasses
import math

import numpy as np

from . import feednoise, loopgain
from .feednoise import NoiseError
from .waves import WaveError, edges, read_wrdata

# Integration band and loop point of the jitter row
START    = 10e3
STOP     = 125e6
MODULUS  = 12.0
OUTPUT   = 3.0e9
GRID     = 4001

# Sensitivity runs
STEP          = 0.05
SENSE_STOP    = 2.4e-9
SENSE_SETTLE  = 0.8e-9
SENSE_PRINT   = 0.5e-12
SENSE_LIMIT   = 2e-12
READ_PERIODS  = 5
SETTLED       = 2e-3
LINEARITY     = 0.1
# f = I/(3 C vring) with vring rising with I bounds s near one
LARGEST       = 2.0

HELD  = "Vhold xvco.ring1 0 0"
SENSE = "Hsense sense 0 Vhold 1"
PROBE = "Ifeed"


class FeedError(Exception):
    """A feed jitter figure that cannot be trusted."""


# ------------------------------------------------------------------------------
#  Spectrum
# ------------------------------------------------------------------------------

def relative_spectrum(frequency, noise, current, start=START, stop=STOP):
    """(frequency, noise over current) of a .noise spectrum, which must
    cover start to stop with finite positive values."""
    frequency = np.asarray(frequency, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != noise.shape or len(frequency) < 2:
        raise FeedError("the spectrum needs two or more (frequency, noise) points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(noise))):
        raise FeedError("a spectrum value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FeedError("the spectrum's frequencies do not rise from above zero")
    if np.any(noise <= 0):
        raise FeedError("a noise density is not positive")
    if not (math.isfinite(current) and current > 0):
        raise FeedError(f"feed current {current} A")
    if frequency[0] > start * (1 + 1e-9):
        raise FeedError(f"the spectrum starts at {frequency[0]:.4g} Hz, above {start:.4g} Hz")
    if frequency[-1] < stop * (1 - 1e-9):
        raise FeedError(f"the spectrum ends at {frequency[-1]:.4g} Hz, short of {stop:.4g} Hz")
    return frequency, noise / current


def read_relative(path, current, start=START, stop=STOP):
    """relative_spectrum() of a wrdata file of onoise_spectrum."""
    try:
        frequency, noise = feednoise.read_spectrum(path, stop=stop)
    except NoiseError as error:
        raise FeedError(str(error)) from None
    return relative_spectrum(frequency, noise, current, start, stop)


def density_at(frequency, relative, at):
    """Relative density at a frequency inside the spectrum, straight-line
    interpolated on log-log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise FeedError(f"{at:.4g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(relative))))


# ------------------------------------------------------------------------------
#  Phase noise and jitter
# ------------------------------------------------------------------------------
# .noise gives one-sided densities, so S_rel^2 is the one-sided PSD of the
# relative feed current and S_phi below is the one-sided phase PSD in rad^2
# per hertz. Its variance is its integral taken once. The single-sideband
# L(f) is S_phi / 2, so the same variance is also twice the integral of L.

def phase_noise(frequency, relative, sensitivity, output=OUTPUT):
    """One-sided open-loop phase PSD of the output, rad^2/Hz.

    A relative current x moves the output by output * s * x in hertz, and
    phase is 2 pi times the integral of that, so |phi| = output * s * |x| / f.
    """
    return (output * sensitivity * np.asarray(relative, dtype=float) / np.asarray(frequency, dtype=float)) ** 2


def error_transfer(open_loop):
    """1 / (1 + G), the transfer of the ring's own phase noise to the output."""
    return 1 / (1 + np.asarray(open_loop, dtype=complex))


def integrated_jitter(frequency, relative, sensitivity, open_loop, output=OUTPUT, start=START, stop=STOP,
                      points=GRID):
    """rms jitter in seconds of the feed's phase noise through the loop,
    from start to stop.

    open_loop is a function of frequency in Hz giving the open-loop gain G.
    The relative density is interpolated on log-log axes onto a grid of
    points per band, fine enough that the error transfer's peak is resolved.
    """
    frequency, relative = relative_spectrum(frequency, relative, 1.0, start, stop)
    if not (math.isfinite(sensitivity) and sensitivity > 0):
        raise FeedError(f"sensitivity {sensitivity} is not positive")
    grid = np.geomspace(start, stop, points)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(relative)))
    gain = np.asarray(open_loop(grid), dtype=complex)
    if gain.shape != grid.shape or not np.all(np.isfinite(gain)):
        raise FeedError("the open-loop gain is not finite on the grid")
    closed = phase_noise(grid, density, sensitivity, output) * np.abs(error_transfer(gain)) ** 2
    variance = float(np.trapezoid(closed, grid))
    return math.sqrt(variance) / (2 * math.pi * output)


# ------------------------------------------------------------------------------
#  Sensitivity
# ------------------------------------------------------------------------------
# The ring's response to its feed is read with a probe current from vdd
# into vring, beside the output array, at 0 and +-STEP of the held feed
# current, in three runs from the same held start. Every noise of the feed
# reaches vring as a current at the array's output, whether it arises in
# the array or comes through its gates from the bias, diode and filters,
# and the probe's current divides between the ring and the array's output
# conductance exactly as that noise does. s and the relative noise are both
# taken against the held current, which drops out of their product, and
# the settling common to the three runs cancels in the ratio. The response
# is quasi-static, which holds far under the ring frequency and the vring
# pole near 1 GHz.

def vco_nets(text):
    """Net names of the vco subcircuit in netlist text."""
    try:
        body = loopgain.subckt_lines(text, "vco")
    except loopgain.LoopError as error:
        raise FeedError(str(error)) from None
    return {word.lower() for line in body[1:-1] for word in line.split()[1:] if "=" not in word}


def sensitivity_deck(noise_text, current, prefix, step=STEP, stop=SENSE_STOP):
    """The noise deck with its ring released and a probe current into
    vring, run at 0, +step and -step of current. Each run writes ring1 to
    prefix0.txt, prefix1.txt and prefix2.txt."""
    lines = noise_text.splitlines()
    for line in (HELD, SENSE):
        if lines.count(line) != 1:
            raise FeedError(f"the noise deck holds '{line}' {lines.count(line)} times, not once")
    if lines.count(".control") != 1:
        raise FeedError("the noise deck has no single control block")
    if not (math.isfinite(current) and current > 0 and 0 < step < 0.5):
        raise FeedError(f"a probe of {step} times {current} A")
    body = [line for line in lines[:lines.index(".control")] if line not in (HELD, SENSE)]
    body[0] = "* ring sensitivity to its feed, " + body[0].lstrip("* ")
    body += [".options method=trap reltol=1e-4",
             f"{PROBE} vdd xvco.vring dc 0",
             ".ic v(xvco.ring1)=0"]
    run = []
    for index, fraction in enumerate((0.0, step, -step)):
        run += [f"alter {PROBE} dc={fraction * current:.6e}",
                f"tran {SENSE_PRINT:.3g} {stop:.4e} 0 {SENSE_LIMIT:.3e}",
                f"wrdata {prefix}{index}.txt v(xvco.ring1)"]
    body += [".control", *run, f"echo {feednoise.DONE}", ".endc", ".end"]
    return "\n".join(body) + "\n"


def ring_frequency(time, value, settle=SENSE_SETTLE, periods=READ_PERIODS, name="ring1"):
    """(frequency, drift) of a ring released at time zero, read from settle
    after its first rising edge to the end. drift is the second half's
    frequency over the first half's, less one."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    low, high = np.percentile(value, [2, 98])
    if high - low < 0.1:
        raise WaveError(f"{name} swings {high - low:.3g} V; the ring does not run")
    found = edges(time, value, low + 0.3 * (high - low), low + 0.7 * (high - low))
    if len(found) < 2:
        raise WaveError(f"{name} has {len(found)} rising edges; the ring does not run")
    found = found[found >= found[0] + settle]
    if len(found) < periods + 1:
        raise WaveError(f"{name} holds {max(len(found) - 1, 0)} periods after {settle * 1e9:.2f} ns of settling, "
                        f"fewer than {periods}; the run is too short")
    middle = len(found) // 2
    first = middle / (found[middle] - found[0])
    second = (len(found) - 1 - middle) / (found[-1] - found[middle])
    return (len(found) - 1) / (found[-1] - found[0]), float(second / first - 1)


def sensitivity(nominal, plus, minus, step=STEP):
    """(s, s from the upper side, s from the lower side) of d(ln f)/d(ln I)
    from ring frequencies at the nominal feed and at +-step of it. s is the
    central difference. It must be positive, below LARGEST, and the two
    sides must agree within LINEARITY of it."""
    for label, value in (("nominal", nominal), ("plus", plus), ("minus", minus)):
        if not (math.isfinite(value) and value > 0):
            raise FeedError(f"the {label} ring frequency is {value}")
    if not 0 < step < 0.5:
        raise FeedError(f"a step of {step}")
    central = math.log(plus / minus) / math.log((1 + step) / (1 - step))
    upper = math.log(plus / nominal) / math.log(1 + step)
    lower = math.log(nominal / minus) / -math.log(1 - step)
    if not 0 < central < LARGEST:
        raise FeedError(f"the ring's sensitivity to its feed is {central:+.4f}; more feed must speed the ring, "
                        f"by less than {LARGEST:g} times in log")
    if abs(upper - lower) > LINEARITY * central:
        raise FeedError(f"the sensitivity reads {upper:.4f} above and {lower:.4f} below the feed; "
                        "the runs are not settled or the step is not small")
    return central, upper, lower


def read_sensitivity(paths, step=STEP, settle=SENSE_SETTLE):
    """sensitivity() of the three wrdata files of a sensitivity deck, with
    the frequencies and drifts read."""
    readings = []
    for path in paths:
        time, value = read_wrdata(path, ["ring1"])["ring1"]
        found, moved = ring_frequency(time, value, settle, name=f"{path} ring1")
        if abs(moved) > SETTLED:
            raise FeedError(f"{path}: the ring drifts {moved:+.2e} over its read, more than {SETTLED:g}")
        readings.append((found, moved))
    return sensitivity(*(found for found, _ in readings), step), readings


# ------------------------------------------------------------------------------
#  Entry point
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Share:
    """The feed's share at one operating point."""

    jitter: float            # s rms
    noise_1mhz: float        # relative, per root hertz
    noise_3mhz: float
    sensitivity: float
    upper: float
    lower: float
    current: float           # held feed current, A
    frequencies: list        # ring at 0, +step, -step
    drifts: list
    runs: list               # runner names of the noise and sensitivity runs


def measure(runner, corner, range_code, band, vctrl, icp, kvco, impedance, modulus=MODULUS, output=OUTPUT,
            netlist_text=None):
    """The feed's jitter share at (range, band, vctrl) of bias and ring,
    through the loop with pump current icp, output gain kvco in Hz/V and
    the filter's transimpedance impedance(f). corner is a gieclk.decks.Corner;
    runner a gieclk.ngspice Runner."""
    text = netlist_text if netlist_text is not None else open(corner.netlist).read()
    nets = vco_nets(text)
    for net in ("vring", "ring1"):
        if net not in nets:
            raise FeedError(f"subcircuit vco has no net {net}, which the sensitivity runs drive and read")

    # Feed noise, default solver
    name = feednoise.point_name(range_code, band, vctrl)
    data = f"{name}.txt"
    deck = feednoise.noise_deck(corner, range_code, band, vctrl, data)
    log = runner.run(name, deck, attempts=1)
    try:
        current = feednoise.read_dc(log)
    except NoiseError as error:
        raise FeedError(str(error)) from None
    frequency, relative = read_relative(runner.path(data), current)

    # Sensitivity from the same circuit
    sense = f"{name}_sense"
    runner.run(sense, sensitivity_deck(deck, current, f"{sense}_"))
    (central, upper, lower), readings = read_sensitivity([runner.path(f"{sense}_{index}.txt") for index in range(3)])

    # Through the loop
    def open_loop(grid):
        return loopgain.open_loop(grid, icp, kvco, modulus, impedance)
    jitter = integrated_jitter(frequency, relative, central, open_loop, output)
    return Share(jitter, density_at(frequency, relative, 1e6), density_at(frequency, relative, 3e6),
                 central, upper, lower, current, [found for found, _ in readings],
                 [moved for _, moved in readings], [name, sense])
