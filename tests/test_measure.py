# ==============================================================================
#  test_measure.py - lock, count, sign and agreement figures
# ==============================================================================

import numpy as np
import pytest

from gieclk.measure import (CHECK_DELAY, check_time, correction_sign, cosim_warnings, count_errors, cycle_counts,
                            divider_fit, frequency_error_ppm, lock_phase_pp, phase_errors, settled_at, settling,
                            step_agreement_pct, step_corrections, warnings_at_edges, word_departures)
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

def loop_corrections(gain, step=100e-12, cycles=10):
    """Corrections of a sampled type-II loop to a phase step: each cycle the
    error moves the frequency by gain and the phase by half that again."""
    correction, slope, found = 0.0, 0.0, []
    for _ in range(cycles):
        found.append(correction)
        error = step - correction
        slope += gain * error
        correction += slope + 0.5 * gain * error
    return np.array(found)


def test_equal_corrections_agree():
    model = loop_corrections(0.01)
    assert step_agreement_pct(model, model) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ratio", [1.2, 0.8])
def test_scaled_correction_reads_its_scale(ratio):
    model = loop_corrections(0.01)
    assert step_agreement_pct(model * ratio, model) == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("error", [0.2, -0.2])
def test_loop_gain_error_reads_about_twenty(error):
    model = loop_corrections(0.005)
    transistors = loop_corrections(0.005 * (1 + error))
    assert step_agreement_pct(transistors, model) == pytest.approx(20.0, abs=3.0)


def test_agreement_ignores_the_first_two_cycles():
    model = loop_corrections(0.01)
    transistors = model.copy()
    transistors[:2] += 50e-12
    assert step_agreement_pct(transistors, model) == pytest.approx(0.0, abs=1e-9)


def test_agreement_sees_a_factor_of_two():
    model = loop_corrections(0.01)
    assert step_agreement_pct(model * 2, model) == pytest.approx(100.0)
    assert step_agreement_pct(model / 2, model) == pytest.approx(50.0)


def test_swapped_sign_fails():
    model = loop_corrections(0.01)
    with pytest.raises(WaveError):
        step_agreement_pct(-model, model)


def test_agreement_fails_on_truncated_model():
    model = loop_corrections(0.01)
    with pytest.raises(WaveError):
        step_agreement_pct(model, model[:8])


def test_agreement_fails_on_a_dead_model():
    with pytest.raises(WaveError):
        step_agreement_pct(loop_corrections(0.01), np.zeros(10))


# ------------------------------------------------------------------------------
#  Free divider and corrections
# ------------------------------------------------------------------------------

def test_divider_fit_carries_the_mash_pattern():
    moduli = np.array([11, 11, 12, 11, 11, 12, 11])
    clock = 1 / 2.8e9
    edges = 3e-9 + clock * np.concatenate([[0], np.cumsum(moduli)])
    start, period = divider_fit(edges, moduli)
    assert period == pytest.approx(clock, rel=1e-9)
    assert start == pytest.approx(3e-9, abs=1e-16)


def test_divider_fit_fails_on_two_edges():
    with pytest.raises(WaveError):
        divider_fit([0.0, 4e-9], [12])


def test_two_edge_line_is_exact_across_a_long_cycle():
    clock = 1 / 2.8e9
    start, period = divider_fit([3e-9, 3e-9 + 12 * clock], [12, 11], least=2)
    assert period == pytest.approx(clock, rel=1e-9)
    assert start == pytest.approx(3e-9, abs=1e-16)
    with pytest.raises(WaveError):
        divider_fit([3e-9, 3e-9 - 12 * clock], [12], least=2)


def test_two_edge_line_fails_on_one_edge_or_a_garbled_one():
    with pytest.raises(WaveError):
        divider_fit([3e-9], [12], least=2)
    with pytest.raises(WaveError):
        divider_fit([3e-9, float("nan")], [12], least=2)
    with pytest.raises(WaveError):
        divider_fit([3e-9, 4e-9, 5e-9], [12, 12], least=1)


def test_divider_fit_fails_on_missing_moduli():
    with pytest.raises(WaveError):
        divider_fit([0.0, 4e-9, 8e-9, 12e-9], [12, 12])


def test_late_divider_is_a_positive_correction():
    predicted = np.arange(10) * PERIOD
    moved = predicted + np.linspace(0, 30e-12, 10)
    assert np.allclose(step_corrections(moved, predicted), np.linspace(0, 30e-12, 10))
    assert np.allclose(step_corrections(predicted, moved), -np.linspace(0, 30e-12, 10))


def test_corrections_fail_on_unequal_lengths():
    with pytest.raises(WaveError):
        step_corrections(np.zeros(10), np.zeros(9))


# ------------------------------------------------------------------------------
#  Settled criterion
# ------------------------------------------------------------------------------

def locked(errors):
    ref = np.arange(len(errors)) * PERIOD
    return ref + np.asarray(errors)


def test_settled_loop():
    errors = np.concatenate([np.linspace(100e-12, 0.3e-12, 60), np.full(40, 0.3e-12)])
    state = settling(errors, locked(errors), PERIOD)
    assert state.worst == pytest.approx(0.3e-12)
    assert state.mean_change == pytest.approx(0.0, abs=1e-18)
    assert state.ppm == pytest.approx(0.0, abs=1e-6)
    assert state.settled()


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_of_either_sign(sign):
    errors = np.zeros(50)
    errors[20], errors[35] = sign * 1.5e-12, -sign * 2.5e-12
    state = settling(errors, locked(errors), PERIOD)
    assert state.worst == pytest.approx(2.5e-12)
    assert not state.settled()


def test_worst_looks_only_at_the_last_forty():
    errors = np.zeros(50)
    errors[5] = 50e-12
    assert settling(errors, locked(errors), PERIOD).worst == 0


def test_mean_change_between_the_two_spans():
    errors = np.concatenate([np.full(25, 1.0e-12), np.full(20, 1.8e-12)])
    state = settling(errors, locked(errors), PERIOD)
    assert state.mean_change == pytest.approx(0.8e-12)
    assert not state.settled()
    falling = np.concatenate([np.full(25, 1.8e-12), np.full(20, 1.0e-12)])
    assert settling(falling, locked(falling), PERIOD).mean_change == pytest.approx(0.8e-12)


def test_slow_tail_fails_on_frequency():
    errors = np.linspace(1.2e-12, -1.2e-12, 41)
    state = settling(errors, locked(errors), PERIOD)
    assert state.ppm == pytest.approx(15.0, rel=1e-4)
    assert state.worst <= 2e-12 and not state.settled()


def test_static_offset_is_not_settled():
    errors = np.concatenate([np.linspace(100e-12, -12e-12, 60), np.full(40, -12e-12)])
    errors[-30] = -13.5e-12
    state = settling(errors, locked(errors), PERIOD)
    assert state.worst == pytest.approx(13.5e-12)
    assert state.ppm <= 10 and not state.settled()


def test_turning_point_of_a_tail_is_not_settled():
    cycles = np.arange(40)
    errors = np.concatenate([np.full(20, -8.0e-12), -8.7e-12 + 1.2e-12 * ((cycles - 20) / 20.0) ** 2])
    state = settling(errors, locked(errors), PERIOD)
    assert state.mean_change <= 0.5e-12 and state.ppm <= 10
    assert not state.settled()


def test_settling_fails_on_a_short_record():
    errors = np.zeros(30)
    with pytest.raises(WaveError):
        settling(errors, locked(errors), PERIOD)


def test_settling_fails_on_nan():
    errors = np.zeros(45)
    errors[40] = np.nan
    with pytest.raises(WaveError):
        settling(errors, locked(np.zeros(45)), PERIOD)


# ------------------------------------------------------------------------------
#  Settled checks after a reference edge
# ------------------------------------------------------------------------------

FIRST = 20.5e-9


def run_edges(errors, first=FIRST):
    ref = first + np.arange(len(errors)) * PERIOD
    return ref, ref + np.asarray(errors)


@pytest.mark.parametrize("after, expected", [(0.0, 21.5e-9), (21.5e-9, 21.5e-9), (21.6e-9, 25.5e-9),
                                             (25.4e-9, 25.5e-9), (301.7e-9, 301.5e-9 + 4e-9)])
def test_check_falls_one_ns_after_a_reference_edge(after, expected):
    check = check_time(FIRST, PERIOD, after)
    assert check == pytest.approx(expected, abs=1e-15)
    assert CHECK_DELAY == 1e-9


def test_check_time_fails_on_garbled_input():
    for first, period in ((np.nan, PERIOD), (FIRST, 0.0), (FIRST, -PERIOD)):
        with pytest.raises(WaveError):
            check_time(first, period, 100e-9)


def test_settled_at_a_check_after_the_last_edge():
    errors = np.concatenate([np.linspace(100e-12, 0.5e-12, 60), np.full(40, 0.5e-12)])
    ref, div = run_edges(errors)
    found, used, state, why = settled_at(ref, div, PERIOD, ref[-1] + 1e-9)
    assert np.allclose(found, errors, rtol=0, atol=1e-18)
    assert used[-1] == div[-1] and why == ""
    assert state.worst == pytest.approx(0.5e-12) and state.settled()


def test_edges_after_the_check_are_not_judged():
    errors = np.concatenate([np.linspace(100e-12, 0.5e-12, 60), np.full(40, 0.5e-12), np.full(5, 30e-12)])
    ref, div = run_edges(errors)
    _, _, early, _ = settled_at(ref, div, PERIOD, ref[99] + 1e-9)
    assert early.settled()
    _, _, late, _ = settled_at(ref, div, PERIOD, ref[-1] + 1e-9)
    assert late.worst == pytest.approx(30e-12) and not late.settled()


@pytest.mark.parametrize("offset", [0.0, 0.5e-9, 2e-9, 3.9e-9])
def test_check_off_its_place_fails(offset):
    ref, div = run_edges(np.zeros(50))
    with pytest.raises(WaveError):
        settled_at(ref, div, PERIOD, ref[-1] + offset)


def test_divider_edge_not_yet_in_is_not_locked():
    ref, div = run_edges(np.zeros(50))
    _, _, state, why = settled_at(ref, div[:-1], PERIOD, ref[-1] + 1e-9)
    assert state is None and "no divider edge" in why


def test_late_divider_is_judged_with_its_sign():
    errors = np.full(50, -3e-12)
    ref, div = run_edges(errors)
    found, _, state, _ = settled_at(ref, div, PERIOD, ref[-1] + 1e-9)
    assert found[-1] == pytest.approx(-3e-12) and state.worst == pytest.approx(3e-12) and not state.settled()


def test_settled_at_fails_on_truncated_or_garbled_edges():
    ref, div = run_edges(np.zeros(30))
    with pytest.raises(WaveError):
        settled_at(ref, div, PERIOD, ref[-1] + 1e-9)
    ref, div = run_edges(np.zeros(50))
    div[45] = np.nan
    with pytest.raises(WaveError):
        settled_at(ref, div, PERIOD, ref[-1] + 1e-9)


# ------------------------------------------------------------------------------
#  MASH words and co-simulation warnings
# ------------------------------------------------------------------------------

def test_words_that_match():
    assert len(word_departures([11, 11, 12, 11], [11, 11, 12, 11, 11])) == 0


def test_word_departure_is_found():
    assert list(word_departures([11, 12, 12, 11], [11, 11, 12, 11])) == [1]


def test_more_words_than_reference_fails():
    with pytest.raises(WaveError):
        word_departures([11, 11, 12], [11, 11])


WARNING = "XSPICE time is behind vtime:\nXSPICE {0}\nCosim  {1}\n"


def test_warnings_are_read():
    text = "start\n" + WARNING.format("1.5e-08", "1.6e-08") + "x\n" + WARNING.format("2e-08", "2.05e-08")
    assert cosim_warnings(text) == [(1.5e-08, 1.6e-08), (2e-08, 2.05e-08)]


def test_garbled_warning_fails():
    with pytest.raises(WaveError):
        cosim_warnings("XSPICE time is behind vtime:\nXSPICE 1.5e-08\n")


def test_warning_over_a_clock_edge():
    warnings = [(10e-9, 10.5e-9), (20e-9, 20.1e-9)]
    assert warnings_at_edges(warnings, [4e-9, 8e-9, 10.2e-9, 16e-9]) == [(10e-9, 10.5e-9)]
    assert warnings_at_edges(warnings, [4e-9, 8e-9, 12e-9]) == []
