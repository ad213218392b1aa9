# ==============================================================================
#  mash.py - bit-true reference of the MASH 1-1 and its word
# ==============================================================================

import numpy as np

FRACTION_BITS = 20
LOWEST, HIGHEST = 8, 15


def split(modulus, fraction_bits=FRACTION_BITS):
    """(integer, fraction code) of a modulus, the fraction rounded to the LSB."""
    whole = int(round(modulus * (1 << fraction_bits)))
    return whole >> fraction_bits, whole & ((1 << fraction_bits) - 1)


def words(integer, fraction, cycles, fraction_bits=FRACTION_BITS):
    """Moduli held by the MASH register after each of its first cycles clock
    edges, from reset (both accumulators and the delayed carry at zero).

    The second accumulator adds the first one's new residue, and the word is
    integer + c1 + c2 - c2 of the cycle before, clamped to the divider's 8 to 15.
    """
    return modulate(np.full(cycles, integer), np.full(cycles, fraction), fraction_bits)


def modulate(integers, fractions, fraction_bits=FRACTION_BITS):
    """Moduli as in words(), with the integer and fraction code given for each
    cycle, as they stand at the MASH inputs before that cycle's edge."""
    integers = np.asarray(integers, dtype=np.int64)
    fractions = np.asarray(fractions, dtype=np.int64)
    if integers.shape != fractions.shape or integers.ndim != 1:
        raise ValueError("integers and fractions must be one-dimensional and of one length")
    size = 1 << fraction_bits
    if fractions.size and (fractions.min() < 0 or fractions.max() >= size):
        raise ValueError(f"a fraction code is outside 0 to {size - 1}")

    first = second = 0
    carry_before = 0
    result = np.empty(integers.size, dtype=int)
    for cycle, (integer, fraction) in enumerate(zip(integers.tolist(), fractions.tolist())):
        first += fraction
        carry1, first = first >> fraction_bits, first & (size - 1)
        second += first
        carry2, second = second >> fraction_bits, second & (size - 1)
        result[cycle] = min(max(integer + carry1 + carry2 - carry_before, LOWEST), HIGHEST)
        carry_before = carry2
    return result
