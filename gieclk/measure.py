# ==============================================================================
#  measure.py - lock, count, sign and agreement figures
# ==============================================================================

import dataclasses
import re

import numpy as np

from .waves import WaveError


def _series(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise WaveError(f"{name} needs at least {least} values, has {values.size}")
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{name} holds a value that is not finite")
    return values


# ------------------------------------------------------------------------------
#  Phase and frequency
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, div_edges, period, strict=True):
    """Divider edge minus reference edge, for each reference edge.

    Positive means the divider is late. With strict, every reference edge
    must find a divider edge within half a period, or the loop is not locked;
    without it the nearest divider edge is taken however far it is.
    """
    ref = _series(ref_edges, "reference edges")
    div = _series(div_edges, "divider edges")
    if period <= 0:
        raise WaveError("the reference period must be positive")
    errors = []
    for edge in ref:
        nearest = div[np.argmin(np.abs(div - edge))]
        if strict and abs(nearest - edge) > period / 2:
            raise WaveError(f"no divider edge within half a period of the reference edge at {edge:.6g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_phase_pp(errors, cycles=20):
    """Peak-to-peak phase error over the last cycles, in seconds."""
    tail = _series(errors, "phase errors", cycles)[-cycles:]
    return float(tail.max() - tail.min())


def frequency_error_ppm(div_edges, ref_period, cycles=20):
    """Mean divider frequency over the last cycles against the reference, in ppm."""
    div = _series(div_edges, "divider edges", cycles + 1)[-(cycles + 1):]
    if ref_period <= 0:
        raise WaveError("the reference period must be positive")
    mean_period = (div[-1] - div[0]) / cycles
    return float(abs(ref_period / mean_period - 1.0) * 1e6)


# ------------------------------------------------------------------------------
#  Divider count
# ------------------------------------------------------------------------------

def cycle_counts(clock_edges, div_edges):
    """Clock edges that fall in each divider cycle [div_k, div_k+1)."""
    clock = _series(clock_edges, "clock edges", 2)
    div = _series(div_edges, "divider edges", 2)
    if np.any(np.diff(div) <= 0) or np.any(np.diff(clock) <= 0):
        raise WaveError("edge times must rise")
    return np.array([np.count_nonzero((clock >= start) & (clock < stop))
                     for start, stop in zip(div[:-1], div[1:])])


def count_errors(counts, moduli):
    """Divider cycles whose length differs from the modulus asked for."""
    counts = _series(counts, "counts")
    moduli = _series(moduli, "moduli")
    if len(counts) != len(moduli):
        raise WaveError(f"{len(counts)} counted cycles against {len(moduli)} moduli")
    return int(np.count_nonzero(counts != moduli))


# ------------------------------------------------------------------------------
#  Step response
# ------------------------------------------------------------------------------

def correction_sign(delta_vctrl, step, kvco):
    """+1 when the control voltage moves to cancel a phase step, else -1.

    step is the reference delay added (positive: reference later, so the
    divider leads and the oscillator must slow down). kvco is the oscillator
    gain; the correcting move of vctrl has the sign of -step * kvco. The move
    is the sum of the samples given, so a caller passes whole MASH periods
    and the ripple of the modulus pattern drops out.
    """
    delta = _series(delta_vctrl, "control voltage change")
    if step == 0 or kvco == 0:
        raise WaveError("the step and the oscillator gain must not be zero")
    moved = delta.sum()
    if moved == 0:
        raise WaveError("the control voltage did not move")
    return 1 if np.sign(moved) == -np.sign(step) * np.sign(kvco) else -1


def divider_fit(edges, moduli, least=3):
    """(start, clock period) of a free-running divider, fitted by least
    squares to edges[k] = start + period * (moduli[0] + ... + moduli[k-1]).

    moduli[k] is the length of the cycle from edges[k] to edges[k + 1], so the
    MASH pattern is carried into the extrapolation. With least = 2 two edges
    give the line exactly.
    """
    if least < 2:
        raise WaveError("a divider line needs at least two edges")
    edges = _series(edges, "divider edges", least)
    moduli = _series(moduli, "moduli", len(edges) - 1)[:len(edges) - 1]
    counts = np.concatenate([[0.0], np.cumsum(moduli)])
    period, start = np.polyfit(counts, edges, 1)
    if period <= 0:
        raise WaveError("the divider edges do not advance")
    return float(start), float(period)


def step_corrections(edges, predicted):
    """Divider edges after a phase step against the free-running divider
    extrapolated from before it. This is the step minus the phase error, with
    the MASH pattern and any residual frequency offset removed; it is positive
    when the divider is pulled later."""
    edges = _series(edges, "divider edges after the step")
    predicted = _series(predicted, "extrapolated divider edges")
    if len(edges) != len(predicted):
        raise WaveError(f"{len(edges)} divider edges against {len(predicted)} extrapolated ones")
    return edges - predicted


def step_agreement_pct(transistors, model, first=2, last=9):
    """How far the least-squares ratio of two step corrections lies from one,
    in percent, over cycles first to last. A loop gain 20 % off reads about
    20; a ratio that is not positive means opposite signs and fails."""
    reference = _series(transistors, "transistor correction", last + 1)[first:last + 1]
    other = _series(model, "model correction", last + 1)[first:last + 1]
    energy = float(np.dot(other, other))
    if energy == 0:
        raise WaveError("the model correction is zero")
    ratio = float(np.dot(reference, other)) / energy
    if ratio <= 0:
        raise WaveError(f"transistor and model corrections have opposite signs (ratio {ratio:.3g})")
    return abs(ratio - 1.0) * 100.0


# ------------------------------------------------------------------------------
#  Settled criterion
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Settling:
    """Phase and frequency figures over the last reference cycles."""

    worst: float        # largest |phase error|, s
    mean_change: float  # |mean of the last span - mean of the span before|, s
    ppm: float          # divider frequency against the reference

    def settled(self, worst=2e-12, mean_change=0.5e-12, ppm=10.0):
        return self.worst <= worst and self.mean_change <= mean_change and self.ppm <= ppm


def settling(errors, div_edges, period, cycles=40):
    """Settled figures over the last cycles reference cycles, whose errors are
    split into two equal spans for the mean change. div_edges must end at the
    divider edge of the last reference cycle."""
    if cycles < 2 or cycles % 2:
        raise WaveError("the settled span must be an even number of cycles")
    tail = _series(errors, "phase errors", cycles)[-cycles:]
    half = cycles // 2
    return Settling(worst=float(np.max(np.abs(tail))),
                    mean_change=float(abs(tail[half:].mean() - tail[:half].mean())),
                    ppm=frequency_error_ppm(div_edges, period, cycles))


# A check stops the simulator between the reference's rising and falling
# edges, since a run stopped and resumed on a reference edge can stall there.
CHECK_DELAY = 1e-9


def check_time(first_edge, period, after, delay=CHECK_DELAY):
    """The first time at or after after that lies delay after a reference
    edge, the edges being first_edge + k * period."""
    if not (period > 0 and np.isfinite(first_edge) and np.isfinite(after)):
        raise WaveError("a check time needs a finite first edge and a positive period")
    cycles = max(0, int(np.ceil((after - delay - first_edge) / period - 1e-9)))
    return float(first_edge + cycles * period + delay)


def settled_at(ref_edges, div_edges, period, check, cycles=40, delay=CHECK_DELAY, slack=0.25e-9):
    """(errors, divider edges, Settling or None, reason) of a run stopped at
    check, over the reference edges up to it. The check must fall delay after
    the last of them (within slack). Every reference edge takes the nearest
    divider edge however far, but each of the last cycles must find one within
    half a period, or the loop is not locked and no figures are given."""
    ref = _series(ref_edges, "reference edges")
    div = _series(div_edges, "divider edges")
    ref = ref[ref <= check]
    if len(ref) < cycles + 1:
        raise WaveError(f"only {len(ref)} reference edges before the check at {check:.6g} s")
    if abs(check - ref[-1] - delay) > slack:
        raise WaveError(f"the check at {check:.6g} s lies {(check - ref[-1]) * 1e9:.3f} ns after the last reference "
                        f"edge, not {delay * 1e9:.3f} ns")
    errors = phase_errors(ref, div, period, strict=False)
    last = div[np.argmin(np.abs(div - ref[-1]))]
    div = div[div <= last]
    try:
        phase_errors(ref[-cycles:], div, period)
    except WaveError as error:
        return errors, div, None, str(error)
    return errors, div, settling(errors, div, period, cycles), ""


# ------------------------------------------------------------------------------
#  MASH words
# ------------------------------------------------------------------------------

def word_departures(read, reference):
    """Indices at which the words read back depart from the reference."""
    read = _series(read, "words read back")
    reference = _series(reference, "reference words")
    if len(reference) < len(read):
        raise WaveError(f"{len(read)} words read against {len(reference)} reference words")
    return np.nonzero(read != reference[:len(read)])[0]


# ------------------------------------------------------------------------------
#  Co-simulation warnings
# ------------------------------------------------------------------------------

BEHIND = re.compile(r"XSPICE time is behind vtime:\s*XSPICE\s+(\S+)\s+Cosim\s+(\S+)")


def cosim_warnings(log_text):
    """(XSPICE time, co-simulator time) of each "time is behind" warning."""
    found = []
    for match in BEHIND.finditer(log_text):
        try:
            found.append((float(match.group(1)), float(match.group(2))))
        except ValueError:
            raise WaveError(f"unreadable co-simulation warning: {match.group(0)!r}") from None
    if len(found) != log_text.count("time is behind"):
        raise WaveError("a co-simulation warning could not be read")
    return found


def warnings_at_edges(warnings, clock_edges, guard=5e-12):
    """Warnings whose stepped-back span holds a clock edge, so that the logic
    may have seen that edge twice and changed its word."""
    edges = np.asarray(clock_edges, dtype=float)
    return [(early, late) for early, late in warnings
            if np.any((edges >= min(early, late) - guard) & (edges <= max(early, late) + guard))]
