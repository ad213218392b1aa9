# ==============================================================================
#  spread.py - bit-true reference of the down-spread profile
# ==============================================================================

import numpy as np

from gieclk import mash

# Profile and count, as in rtl/gieclk_spread.sv and gieclk_divider_domain.sv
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


def domain(stop_levels):
    """stop_ack and the count of clocked cycles after each divider clock edge,
    given stop_req as it stands at each edge, with the reset released before
    the first edge.

    The reset and the stop request each pass two flops. An edge reaches the
    MASH, profile and count only if the synchronised request was low in the
    clock's low phase before it.
    """
    reset_first = reset_second = 0
    meta = stopped = ack = 0
    count = 0
    acks, counts = [], []
    for level in stop_levels:
        if reset_second and not stopped:
            count += 1
        if reset_second:
            ack, stopped, meta = stopped, meta, int(bool(level))
        reset_first, reset_second = 1, reset_first
        acks.append(ack)
        counts.append(count)
    return np.array(acks), np.array(counts)


class ProfileError(ValueError):
    pass


def profile(whole):
    """(period, falling, rising, depth) of a down-spread triangle given as the
    whole word (integer and fraction code together) at each divider cycle.

    The period runs from the first top to the second, and the depth is in
    fraction LSBs. Fewer than two tops, or a slope that turns back, fails.
    """
    whole = np.asarray(whole, dtype=np.int64)
    if whole.ndim != 1 or whole.size < 3:
        raise ProfileError("too few cycles for a profile")
    top = whole.max()
    tops = np.flatnonzero(whole == top)
    if tops.size < 2:
        raise ProfileError("fewer than two tops, so no whole period")
    first, second = tops[0], tops[1]
    span = whole[first:second + 1]
    bottom = first + int(np.argmin(span))
    if np.any(np.diff(whole[first:bottom + 1]) > 0) or np.any(np.diff(whole[bottom:second + 1]) < 0):
        raise ProfileError("the profile turns back inside a slope")
    return int(second - first), int(bottom - first), int(second - bottom), int(top - whole[bottom])
