# ==============================================================================
#  measure.py - lock, count, sign and agreement figures
# ==============================================================================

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


def step_agreement_pct(transistors, model):
    """Largest difference between two step responses, in percent of the
    largest excursion of the transistor response."""
    reference = _series(transistors, "transistor response", 2)
    other = _series(model, "model response", 2)
    if len(reference) != len(other):
        raise WaveError(f"responses of {len(reference)} and {len(other)} samples")
    scale = np.max(np.abs(reference))
    if scale == 0:
        raise WaveError("the transistor response is zero")
    return float(np.max(np.abs(reference - other)) / scale * 100.0)
