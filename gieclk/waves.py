# ==============================================================================
#  waves.py - ngspice waveform files and edge times
# ==============================================================================

import numpy as np


class WaveError(Exception):
    """A waveform file or signal that cannot be measured."""


# ------------------------------------------------------------------------------
#  wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}.

    wrdata writes a time column before every vector, so a file of n vectors has
    2n columns. Every row must be complete and finite, and time must rise.
    """
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error}") from None
    if len(rows) < 3:
        raise WaveError(f"{path}: {len(rows)} rows, too short to measure")
    width = 2 * len(names)
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise WaveError(f"{path}: row {number} has {len(row)} columns, not {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    waves = {}
    for index, name in enumerate(names):
        time, value = table[:, 2 * index], table[:, 2 * index + 1]
        if np.any(np.diff(time) < 0):
            raise WaveError(f"{path}: time runs backwards in {name}")
        waves[name] = (time, value)
    return waves


# ------------------------------------------------------------------------------
#  Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveError("the waveform holds a value that is not finite")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, value, low, high, rising=True):
    """Mid-swing crossing times of full edges only.

    An edge counts when the signal passes from below low to above high (or the
    reverse), so glitches and runts that stay inside the band are ignored.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not low < high:
        raise WaveError("edge thresholds must have low below high")
    middle = (low + high) / 2
    candidates = crossings(time, value, middle, rising)
    state = np.where(value < low, -1, np.where(value > high, 1, 0))
    settled = np.nonzero(state)[0]
    before, after = (-1, 1) if rising else (1, -1)
    found = []
    for left, right in zip(settled[:-1], settled[1:]):
        if state[left] == before and state[right] == after:
            inside = candidates[(candidates >= time[left]) & (candidates <= time[right])]
            if len(inside):
                found.append(inside[-1])
    return np.array(found)
