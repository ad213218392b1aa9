# ==============================================================================
#  test_waves.py - waveform reading and edge times
# ==============================================================================

import numpy as np
import pytest

from gieclk.waves import WaveError, crossings, edges, read_wrdata


def sine(frequency=1e9, points=20001, span=10e-9, swing=0.7):
    time = np.linspace(0.0, span, points)
    return time, swing / 2 * (1 - np.cos(2 * np.pi * frequency * time))


# ------------------------------------------------------------------------------
#  Crossings and edges
# ------------------------------------------------------------------------------

def test_rising_crossings_of_sine_fall_on_whole_periods():
    time, value = sine()
    found = crossings(time, value, 0.35, rising=True)
    assert np.allclose(found, np.arange(0, 10) * 1e-9 + 0.25e-9, atol=1e-14)


def test_falling_crossings_are_half_a_period_later():
    time, value = sine()
    found = crossings(time, value, 0.35, rising=False)
    assert np.allclose(found, np.arange(0, 10) * 1e-9 + 0.75e-9, atol=1e-14)


def test_interpolation_between_samples():
    found = crossings([0.0, 1e-9], [0.0, 0.7], 0.175)
    assert found == pytest.approx([0.25e-9], abs=1e-18)


def test_edges_ignore_runts():
    time = np.arange(9) * 1e-10
    value = np.array([0.0, 0.7, 0.7, 0.3, 0.4, 0.3, 0.0, 0.7, 0.7])
    found = edges(time, value, 0.1, 0.6)
    assert np.allclose(found, [0.5e-10, 6.5e-10], atol=1e-16)


def test_edges_of_half_rate_clock_give_double_period():
    time, value = sine(frequency=0.5e9)
    found = edges(time, value, 0.1, 0.6)
    assert np.allclose(np.diff(found), 2e-9, atol=1e-14)


def test_edges_refuse_inverted_thresholds():
    time, value = sine()
    with pytest.raises(WaveError):
        edges(time, value, 0.6, 0.1)


def test_crossings_refuse_nan():
    with pytest.raises(WaveError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_crossings_refuse_unequal_lengths():
    with pytest.raises(WaveError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# ------------------------------------------------------------------------------
#  wrdata files
# ------------------------------------------------------------------------------

def test_read_good_file_keeps_column_order(cases):
    waves = read_wrdata(cases / "clock_good.txt", ["a", "b"])
    time_a, value_a = waves["a"]
    time_b, value_b = waves["b"]
    assert len(time_a) == 7
    assert value_a[2] == pytest.approx(0.7) and value_b[2] == pytest.approx(0.0)
    assert crossings(time_a, value_a, 0.35)[0] == pytest.approx(1.5e-10)
    assert crossings(time_b, value_b, 0.35, rising=False)[0] == pytest.approx(1.5e-10)


@pytest.mark.parametrize("name", ["clock_truncated.txt", "clock_garbled.txt", "clock_nan.txt", "absent.txt"])
def test_bad_files_fail(cases, name):
    with pytest.raises(WaveError):
        read_wrdata(cases / name, ["a", "b"])


def test_wrong_vector_count_fails(cases):
    with pytest.raises(WaveError):
        read_wrdata(cases / "clock_good.txt", ["a"])
