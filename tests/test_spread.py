# ==============================================================================
#  test_spread.py - down-spread profile against its reference
# ==============================================================================

import numpy as np
import pytest

from gieclk import icarus, spread
from gieclk.mash import FRACTION_BITS, split
from gieclk.mash import words as mash_words

MODULI = [10.0, 12.0, 11.25]
CYCLES = 2 * spread.PERIOD + 100


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spread")
    return icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_spread.sv",
                                [icarus.RTL / "gieclk_spread.sv", icarus.RTL / "gieclk_mash.sv"], folder)


@pytest.fixture(scope="module")
def runs(bench):
    result = {}
    for modulus in MODULI:
        integer, fraction = split(modulus)
        text = icarus.run_bench(bench, {"integer": integer, "fraction": fraction,
                                        "cycles": CYCLES, "spread": 1})
        result[modulus] = np.array([values for _, values in icarus.read_rows(text, 3)])
    return result


def whole(rows):
    return (rows[:, 0] << FRACTION_BITS) | rows[:, 1]


# ------------------------------------------------------------------------------
#  RTL against the reference
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("modulus", MODULI)
def test_rtl_matches_reference(runs, modulus):
    integer, fraction = split(modulus)
    rows = runs[modulus]
    integers, fractions = spread.spread_words(integer, fraction, CYCLES)
    assert np.array_equal(rows[:, 0], integers)
    assert np.array_equal(rows[:, 1], fractions)
    assert np.array_equal(rows[:, 2], spread.words(integer, fraction, CYCLES))


def test_rtl_without_spread_is_the_plain_mash(bench):
    integer, fraction = split(11.25)
    text = icarus.run_bench(bench, {"integer": integer, "fraction": fraction, "cycles": 500, "spread": 0})
    rows = np.array([values for _, values in icarus.read_rows(text, 3)])
    assert np.all(rows[:, 0] == integer) and np.all(rows[:, 1] == fraction)
    assert np.array_equal(rows[:, 2], mash_words(integer, fraction, 500))


# ------------------------------------------------------------------------------
#  Profile figures from the RTL
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("modulus", MODULI)
def test_period_and_slopes(runs, modulus):
    period, falling, rising, _ = spread.profile(whole(runs[modulus]))
    assert (period, falling, rising) == (7812, 3906, 3906)


@pytest.mark.parametrize("modulus", MODULI)
def test_depth_is_half_a_percent_of_the_modulus(runs, modulus):
    _, _, _, depth = spread.profile(whole(runs[modulus]))
    assert abs(depth - spread.DEPTH * modulus * (1 << FRACTION_BITS)) <= 1


@pytest.mark.parametrize("modulus", MODULI)
def test_mean_word_over_a_period(runs, modulus):
    mean = runs[modulus][:spread.PERIOD, 2].mean()
    assert abs(mean - modulus * (1 - spread.DEPTH / 2)) < 1e-3


@pytest.mark.parametrize("modulus", [10.0, 12.0])
def test_integer_modulus_lowers_the_integer_part(runs, modulus):
    rows = runs[modulus]
    words = whole(rows)
    top = int(modulus) << FRACTION_BITS
    assert words.max() == top
    assert words.min() >= top - spread.DEPTH * top - 1
    assert set(rows[words < top, 0]) == {int(modulus) - 1}
    assert rows[:, 2].min() >= int(modulus) - 2 and rows[:, 2].max() <= int(modulus) + 1


def test_fractional_modulus_keeps_its_integer_part(runs):
    assert set(runs[11.25][:, 0]) == {11}


# ------------------------------------------------------------------------------
#  Profile measurement
# ------------------------------------------------------------------------------

def triangle(top, falling, rising, fall_step, rise_step, periods=2):
    down = top - fall_step * np.arange(falling)
    up = top - fall_step * falling + rise_step * np.arange(rising)
    return np.concatenate([np.concatenate([down, up])] * periods + [[top]])


def test_profile_of_a_known_triangle():
    assert spread.profile(triangle(100, 5, 3, 3, 5)) == (8, 5, 3, 15)


def test_profile_slopes_in_the_other_order():
    assert spread.profile(triangle(100, 3, 5, 5, 3)) == (8, 3, 5, 15)


def test_profile_from_the_middle_of_a_slope():
    assert spread.profile(triangle(100, 5, 3, 3, 5)[2:]) == (8, 5, 3, 15)


def test_profile_of_less_than_a_period_fails():
    with pytest.raises(spread.ProfileError):
        spread.profile(triangle(100, 5, 3, 3, 5, periods=1)[:-1])


def test_profile_that_turns_back_fails():
    words = triangle(100, 5, 3, 3, 5)
    words[2] = words[1] + 1
    with pytest.raises(spread.ProfileError):
        spread.profile(words)


# ------------------------------------------------------------------------------
#  Reference
# ------------------------------------------------------------------------------

def test_offsets_form_the_triangle():
    integer, fraction = split(10.0)
    offsets = spread.offsets(integer, fraction, 2 * spread.PERIOD + 1)
    assert offsets[0] == 0 and offsets[spread.PERIOD] == 0 and offsets[2 * spread.PERIOD] == 0
    assert int(np.argmax(offsets[:spread.PERIOD])) == spread.HALF_PERIOD
    assert np.all(np.diff(offsets[:spread.HALF_PERIOD + 1]) > 0)


def test_step_scales_with_the_modulus():
    assert spread.step(12, 0) == pytest.approx(1.2 * spread.step(10, 0), rel=1e-6)


def test_spread_reference_rejects_a_fraction_out_of_range():
    with pytest.raises(ValueError):
        spread.spread_words(10, 1 << FRACTION_BITS, 10)


def test_gray_code_round_trip():
    assert [spread.gray(count) for count in range(6)] == [0, 1, 3, 2, 6, 7]
    assert spread.gray(4096) == 0
    assert all(spread.from_gray(spread.gray(count)) == count for count in range(4096))
    with pytest.raises(ValueError):
        spread.from_gray(4096)


def test_domain_reference_holds_while_stopped():
    levels = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0]
    acks, counts = spread.domain(levels)
    assert list(counts) == [0, 0, 1, 2, 3, 4, 4, 4, 4, 4, 5, 6]
    assert list(acks) == [0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0]
