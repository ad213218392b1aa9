# ==============================================================================
#  test_mash.py - MASH 1-1 against its reference and fracpll
# ==============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest
from fracpll import mash_sequence

from gieclk import icarus
from gieclk.mash import FRACTION_BITS, modulate, split, words

FRACTIONS = [0.25, 0.371, 0.5, 0.8]
INTEGERS = [9, 11]
CYCLES = 400


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mash")
    return icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_mash.sv",
                                [icarus.RTL / "gieclk_mash.sv"], folder)


def simulate(image, integer, fraction, cycles=CYCLES):
    text = icarus.run_bench(image, {"integer": integer, "fraction": fraction, "cycles": cycles})
    rows = np.array([values for _, values in icarus.read_rows(text, 2)])
    return rows[:, 0], rows[:, 1]


# ------------------------------------------------------------------------------
#  Reference
# ------------------------------------------------------------------------------

def test_quarter_from_zero_accumulators():
    assert list(words(9, 1 << 18, 11) - 9) == [0, 0, 1, 0, 0, 1, 0, 0, 0, 0, 1]


def test_quarter_has_period_eight_and_no_dip_below_the_integer():
    sequence = words(11, 1 << 18, 64)
    assert set(sequence) == {11, 12}
    assert np.array_equal(sequence[8:], sequence[:-8])
    assert not np.array_equal(sequence[4:], sequence[:-4])


@pytest.mark.parametrize("integer", INTEGERS)
@pytest.mark.parametrize("modulus_fraction", FRACTIONS)
def test_reference_matches_fracpll(integer, modulus_fraction):
    fraction = split(integer + modulus_fraction)[1]
    expected = mash_sequence(fraction, 1 << FRACTION_BITS, 2, 3000)
    assert np.array_equal(words(integer, fraction, 3000) - integer, expected)


@pytest.mark.parametrize("modulus_fraction", FRACTIONS)
def test_mean_over_a_whole_period_is_the_programmed_modulus(modulus_fraction):
    integer, fraction = split(9 + modulus_fraction)

    # Both accumulators return to zero after twice the first one's period
    period = 2 * (1 << FRACTION_BITS) // math.gcd(fraction, 1 << FRACTION_BITS)
    sequence = words(integer, fraction, period)
    assert abs(sequence.mean() - (9 + modulus_fraction)) < 1e-3
    assert sequence.min() >= 8 and sequence.max() <= 11


def test_words_clamp_to_the_divider_range():
    assert words(15, split(0.8)[1], 200).max() == 15
    assert words(8, split(0.8)[1], 200).min() == 8


def test_reference_rejects_a_fraction_out_of_range():
    with pytest.raises(ValueError):
        words(9, 1 << FRACTION_BITS, 10)
    with pytest.raises(ValueError):
        words(9, -1, 10)
    with pytest.raises(ValueError):
        modulate([9, 9, 9], [0, 0])


# ------------------------------------------------------------------------------
#  RTL, bit for bit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("integer", INTEGERS)
@pytest.mark.parametrize("modulus_fraction", FRACTIONS)
def test_rtl_matches_reference(bench, integer, modulus_fraction):
    fraction = split(integer + modulus_fraction)[1]
    modulus, p = simulate(bench, integer, fraction)
    expected = words(integer, fraction, CYCLES)
    assert np.array_equal(modulus, expected)
    assert np.array_equal(p, expected - 8)


@pytest.mark.parametrize("integer", [8, 15])
def test_rtl_clamps_as_the_reference(bench, integer):
    fraction = split(0.8)[1]
    modulus, _ = simulate(bench, integer, fraction)
    assert np.array_equal(modulus, words(integer, fraction, CYCLES))


def test_carry_into_the_second_stage_is_caught(tmp_path, cases):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(icarus.RTL / "gieclk_mash.sv", copy)
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(cases / "mash_carry_bug.patch")],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    image = icarus.compile_bench(cases / "tb_mash.sv", [copy / "gieclk_mash.sv"], tmp_path / "build")
    integer, fraction = split(11.25)
    modulus, _ = simulate(image, integer, fraction)
    assert not np.array_equal(modulus, words(integer, fraction, CYCLES))
    assert 10 in modulus


# ------------------------------------------------------------------------------
#  Bench output
# ------------------------------------------------------------------------------

GOOD = "ROW word 9 1\nROW word 10 2\nDONE 2\n"


def test_rows_are_read():
    assert icarus.read_rows(GOOD, 2) == [("word", [9, 1]), ("word", [10, 2])]


@pytest.mark.parametrize("text", [
    "ROW word 9 1\nROW word 10 2\n",
    "ROW word 9 1\nROW word 10 2\nDONE 3\n",
    "ROW word 9 1\nROW word x 2\nDONE 2\n",
    "ROW word 9 1\nROW word 10\nDONE 2\n",
    "ROW word 9 1\nDONE 1\nROW word 10 2\n",
    "",
])
def test_short_or_garbled_output_fails(text):
    with pytest.raises(icarus.SimulationError):
        icarus.read_rows(text, 2)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(icarus.shutil, "which", lambda name: None)
    with pytest.raises(icarus.SimulationError):
        icarus.tool("iverilog")
