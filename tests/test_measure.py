# ==============================================================================
#  test_measure.py - lock, count, sign and agreement figures
# ==============================================================================

import numpy as np
import pytest

from gieclk.measure import (correction_sign, count_errors, cycle_counts, frequency_error_ppm,
                            lock_phase_pp, phase_errors, step_agreement_pct)
from gieclk.waves import WaveError

PERIOD = 4e-9


# ------------------------------------------------------------------------------
#  Phase error
# ------------------------------------------------------------------------------

def test_late_divider_gives_positive_error():
    ref = np.arange(30) * PERIOD
    errors = phase_errors(ref, ref + 30e-12, PERIOD)
    assert np.allclose(errors, 30e-12, atol=1e-16)


def test_swapped_edges_give_the_opposite_sign():
    ref = np.arange(30) * PERIOD
    errors = phase_errors(ref + 30e-12, ref, PERIOD)
    assert np.allclose(errors, -30e-12, atol=1e-16)


def test_unlocked_divider_fails():
    ref = np.arange(30) * PERIOD
    with pytest.raises(WaveError):
        phase_errors(ref, ref[::2], PERIOD)


def test_loose_errors_of_an_unlocked_divider():
    ref = np.arange(10) * PERIOD
    div = np.arange(10) * PERIOD * 1.1 + 1e-12
    errors = phase_errors(ref, div, PERIOD, strict=False)
    assert errors[3] == pytest.approx(3 * 0.4e-9 + 1e-12)
    assert errors[0] == pytest.approx(1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_picks_the_extremes_in_either_order(order):
    errors = np.zeros(25)
    errors[8], errors[20] = order * 3e-12, -order * 5e-12
    assert lock_phase_pp(errors) == pytest.approx(8e-12)


def test_peak_to_peak_looks_only_at_the_last_cycles():
    errors = np.zeros(40)
    errors[5] = 50e-12
    errors[30] = 2e-12
    assert lock_phase_pp(errors, 20) == pytest.approx(2e-12)


def test_peak_to_peak_fails_on_short_record():
    with pytest.raises(WaveError):
        lock_phase_pp(np.zeros(10), 20)


# ------------------------------------------------------------------------------
#  Frequency
# ------------------------------------------------------------------------------

def test_frequency_error_of_100_ppm():
    div = np.arange(30) * PERIOD / (1 + 100e-6)
    assert frequency_error_ppm(div, PERIOD) == pytest.approx(100.0, rel=1e-6)


def test_frequency_error_sees_a_factor_of_two():
    div = np.arange(30) * PERIOD * 2
    assert frequency_error_ppm(div, PERIOD) == pytest.approx(5e5, rel=1e-9)


def test_frequency_error_fails_on_nan():
    div = np.arange(30) * PERIOD
    div[25] = np.nan
    with pytest.raises(WaveError):
        frequency_error_ppm(div, PERIOD)


# ------------------------------------------------------------------------------
#  Divider count
# ------------------------------------------------------------------------------

def synthetic_divider(moduli, clock_period=1 / 3e9):
    clock = np.arange(sum(moduli) + 5) * clock_period
    starts = np.concatenate([[0], np.cumsum(moduli)])
    return clock, clock[starts]


def test_counts_follow_the_moduli():
    moduli = [11, 12, 10, 12, 11, 13, 8, 15]
    clock, div = synthetic_divider(moduli)
    counts = cycle_counts(clock, div)
    assert list(counts) == moduli
    assert count_errors(counts, moduli) == 0


def test_one_wrong_cycle_counts_once():
    moduli = [11, 12, 10, 12]
    clock, div = synthetic_divider([11, 12, 11, 12])
    assert count_errors(cycle_counts(clock, div), moduli) == 1


def test_counts_fail_on_mismatched_lengths():
    with pytest.raises(WaveError):
        count_errors([11, 12], [11, 12, 10])


def test_counts_fail_on_unordered_edges():
    with pytest.raises(WaveError):
        cycle_counts([0.0, 1.0, 2.0], [1.0, 0.5, 2.0])


# ------------------------------------------------------------------------------
#  Correction sign
# ------------------------------------------------------------------------------

def test_late_reference_pulls_vctrl_down():
    assert correction_sign([0.0, -1e-3, -2e-3], step=100e-12, kvco=1.5e9) == 1


def test_wrong_direction_is_minus_one():
    assert correction_sign([0.0, 1e-3, 2e-3], step=100e-12, kvco=1.5e9) == -1


def test_negative_gain_flips_the_sign():
    assert correction_sign([0.0, 1e-3, 2e-3], step=100e-12, kvco=-1.5e9) == 1


def test_sign_follows_the_sum_not_the_last_sample():
    assert correction_sign([-3e-3, -6e-3, -4e-3, 1e-3], step=100e-12, kvco=1.5e9) == 1


def test_sign_fails_without_movement():
    with pytest.raises(WaveError):
        correction_sign([0.0, 0.0], step=100e-12, kvco=1.5e9)


# ------------------------------------------------------------------------------
#  Step agreement
# ------------------------------------------------------------------------------

def test_agreement_of_ten_percent():
    transistors = np.array([0.0, -1e-3, -2e-3, -3e-3])
    model = transistors * 1.1
    assert step_agreement_pct(transistors, model) == pytest.approx(10.0)


def test_agreement_scales_by_the_transistor_response():
    small = np.array([0.0, -1e-3, -2e-3])
    large = np.array([0.0, -2e-3, -4e-3])
    assert step_agreement_pct(small, large) == pytest.approx(100.0)
    assert step_agreement_pct(large, small) == pytest.approx(50.0)


def test_agreement_fails_on_truncated_model():
    with pytest.raises(WaveError):
        step_agreement_pct([0.0, 1.0, 2.0], [0.0, 1.0])
