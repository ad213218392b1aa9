# ==============================================================================
#  test_loop_step.py - free divider refit of the step runs
# ==============================================================================

import numpy as np
import pytest

from gieclk.loop import BenchFailure, free_through
from gieclk.waves import WaveError

CLOCK = 1 / 2.8125e9
WORDS = np.array([8] + [11, 11, 12, 11, 11, 12, 11, 11] * 3)


def free_edges(start=3e-9, clock=CLOCK, words=WORDS):
    return start + clock * np.concatenate([[0.0], np.cumsum(words)])


# ------------------------------------------------------------------------------
#  Free divider through the step edge
# ------------------------------------------------------------------------------

def test_free_edges_carry_the_mash_pattern():
    edges = free_edges()
    found = free_through(edges, WORDS, 2, 8, 10)
    assert np.allclose(found, edges[8:18], rtol=0, atol=1e-16)


def test_loop_motion_after_the_step_edge_is_the_correction():
    edges = free_edges()
    moved = edges.copy()
    moved[9:18] += np.linspace(5e-12, 60e-12, 9)
    found = free_through(moved, WORDS, 2, 8, 10)
    assert np.allclose(moved[8:18] - found, np.concatenate([[0.0], np.linspace(5e-12, 60e-12, 9)]), rtol=0,
                       atol=1e-16)


def test_edges_before_first_are_left_out():
    edges = free_edges()
    edges[:2] += np.array([-4e-12, 3e-12])
    found = free_through(edges, WORDS, 2, 8, 10)
    assert np.allclose(found, free_edges()[8:18], rtol=0, atol=1e-16)
    off = free_through(edges, WORDS, 0, 8, 10)
    assert np.max(np.abs(off - free_edges()[8:18])) > 0.5e-12


def test_period_is_refitted_not_assumed():
    slow = free_edges(clock=2 * CLOCK)
    found = free_through(slow, WORDS, 2, 8, 10)
    assert found[1] - found[0] == pytest.approx(2 * CLOCK * WORDS[8], rel=1e-9)


def test_too_few_edges_fail():
    with pytest.raises(BenchFailure):
        free_through(free_edges(), WORDS, 7, 8, 10)
    with pytest.raises(BenchFailure):
        free_through(free_edges(), WORDS, -1, 8, 10)


@pytest.mark.parametrize("edges, words", [(free_edges()[:8], WORDS), (free_edges(), WORDS[:12])])
def test_truncated_input_fails(edges, words):
    with pytest.raises(BenchFailure):
        free_through(edges, words, 2, 8, 10)


def test_garbled_edges_fail():
    edges = free_edges()
    edges[3] = np.nan
    with pytest.raises(WaveError):
        free_through(edges, WORDS, 2, 8, 10)
