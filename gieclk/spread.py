# ==============================================================================
#  spread.py - bit-true reference of the down-spread profile
# ==============================================================================

import numpy as np

from gieclk import mash

HALF_PERIOD = 3906
PERIOD = 2 * HALF_PERIOD
DEPTH = 0.005
GUARD_BITS = 16
SCALE_SHIFT = 24
SCALE = 1407465
COUNT_BITS = 12


def step(integer, fraction, fraction_bits=mash.FRACTION_BITS):
    """Offset added each divider cycle, in units of 2^-(fraction bits + 16)."""
    word = (integer << fraction_bits) | fraction
    return (word * SCALE + (1 << (SCALE_SHIFT - 1))) >> SCALE_SHIFT


def offsets(integer, fraction, cycles, fraction_bits=mash.FRACTION_BITS):
    """Profile offset, in fraction LSBs, standing before each of the first
    cycles edges after reset (so the first is zero)."""
    increment = step(integer, fraction, fraction_bits)
    phase = np.arange(cycles) % PERIOD
    level = np.where(phase <= HALF_PERIOD, phase, PERIOD - phase)
    return (level * increment) >> GUARD_BITS


def spread_words(integer, fraction, cycles, enabled=True, fraction_bits=mash.FRACTION_BITS):
    """(integer, fraction code) at the MASH inputs before each edge. The
    offset is taken from the whole word, never from the fraction alone."""
    size = 1 << fraction_bits
    if not 0 <= fraction < size:
        raise ValueError(f"fraction code {fraction} is outside 0 to {size - 1}")
    whole = np.full(cycles, (integer << fraction_bits) | fraction, dtype=np.int64)
    if enabled:
        whole = whole - offsets(integer, fraction, cycles, fraction_bits)
    whole &= (1 << (fraction_bits + 4)) - 1
    return whole >> fraction_bits, whole & (size - 1)


def words(integer, fraction, cycles, enabled=True, fraction_bits=mash.FRACTION_BITS):
    """Moduli held by the MASH register after each of the first cycles edges
    with the profile in front of it."""
    integers, fractions = spread_words(integer, fraction, cycles, enabled, fraction_bits)
    return mash.modulate(integers, fractions, fraction_bits)


def gray(count):
    """Gray code of a divider cycle count, as the domain sends it."""
    count = int(count) % (1 << COUNT_BITS)
    return count ^ (count >> 1)


def from_gray(code):
    """Count from its Gray code."""
    code = int(code)
    if not 0 <= code < (1 << COUNT_BITS):
        raise ValueError(f"Gray code {code} is outside {COUNT_BITS} bits")
    count = 0
    while code:
        count ^= code
        code >>= 1
    return count
