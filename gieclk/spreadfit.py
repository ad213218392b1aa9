# ==============================================================================
#  spreadfit.py - spread triangle depth and rate from divider edges
# ==============================================================================

import numpy as np
from scipy.optimize import least_squares

from .waves import WaveError, crossings

WORD_DELAY = 300e-12


def divider_edges(time, fdiv, vdd):
    """Rising crossings of the model divider output through mid-supply."""
    found = crossings(time, fdiv, vdd / 2)
    if len(found) < 3:
        raise WaveError(f"the divider output has {len(found)} rising edges; it does not run")
    return found


def words_at(time, bits, edges, vdd):
    """The modulus each edge sets, from the p bits read WORD_DELAY after it;
    bits holds p2, p1 and p0."""
    if edges[-1] + WORD_DELAY > time[-1]:
        raise WaveError("the last divider edge leaves no time to read its word")
    levels = [np.interp(edges + WORD_DELAY, time, bit) / vdd for bit in bits]
    for level in levels:
        if np.any((level > 0.2) & (level < 0.8)):
            raise WaveError("a p bit sits between the rails when it is read")
    return 8 + 4 * np.round(levels[0]) + 2 * np.round(levels[1]) + np.round(levels[2])


def align(read, reference, most=8):
    """The offset k at which read[k:] agrees with the reference word for
    word, so that read[k + j] == reference[j]; the first offset that fits.
    At least half of what was read must be compared."""
    read, reference = np.asarray(read), np.asarray(reference)
    for offset in range(most + 1):
        length = min(len(read) - offset, len(reference))
        if length >= len(read) // 2 and np.array_equal(read[offset:offset + length], reference[:length]):
            return offset
    raise WaveError(f"the divider words read back depart from the reference at every offset up to {most}")


def window_frequencies(edges, words, cycles):
    """(centre time, output frequency) over consecutive windows of divider
    cycles. Cycle j runs from edge j to edge j + 1 at the word edge j set."""
    edges, words = np.asarray(edges, dtype=float), np.asarray(words, dtype=float)
    if len(words) < len(edges) - 1:
        raise WaveError(f"{len(words)} words for {len(edges) - 1} divider cycles")
    if np.any(np.diff(edges) <= 0):
        raise WaveError("divider edges must rise in time")
    count = (len(edges) - 1) // cycles
    if count < 1:
        raise WaveError(f"fewer than {cycles} divider cycles")
    starts = np.arange(count) * cycles
    stops = starts + cycles
    totals = np.add.reduceat(words[:count * cycles], starts)
    spans = edges[stops] - edges[starts]
    return (edges[stops] + edges[starts]) / 2, totals / spans


def triangle(parameters, time):
    """A down triangle: top, depth, time of a bottom and period."""
    top, depth, bottom, period = parameters
    phase = np.mod((time - bottom) / period, 1.0)
    return top - depth * (1 - 2 * np.minimum(phase, 1 - phase))


def fit_triangle(time, frequency, period_guess):
    """(top, depth, bottom time, period) of the triangle through the points.

    The points must span at least one whole fitted period, and the fit must
    leave a residual under a tenth of the depth, or it fails.
    """
    time, frequency = np.asarray(time, dtype=float), np.asarray(frequency, dtype=float)
    if time.ndim != 1 or time.shape != frequency.shape or len(time) < 8:
        raise WaveError("too few points for a triangle")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(frequency))):
        raise WaveError("a point of the triangle is not finite")
    top, low = np.percentile(frequency, [99, 1])
    if top <= low:
        raise WaveError("the output frequency does not move")
    start = [top, top - low, time[np.argmin(frequency)], period_guess]
    found = least_squares(lambda parameters: triangle(parameters, time) - frequency, start,
                          x_scale=[top - low, top - low, period_guess / 10, period_guess / 10])
    top, depth, bottom, period = found.x
    residual = np.sqrt(np.mean(found.fun ** 2))
    if not found.success or depth <= 0 or period <= 0:
        raise WaveError("no triangle fits the output frequency")
    if time[-1] - time[0] < period:
        raise WaveError(f"the points span {(time[-1] - time[0]) * 1e6:.2f} us, less than one period "
                        f"of {period * 1e6:.2f} us")
    if residual > 0.1 * depth:
        raise WaveError(f"the triangle leaves a residual of {residual / depth:.1%} of its depth")
    return top, depth, bottom, period
