# ==============================================================================
#  test_loop_step.py - step placement and calibrated pump code
# ==============================================================================

import numpy as np
import pytest

from gieclk.decks import Corner
from gieclk.loop import BenchFailure, StepEdge, free_through, hard_end, next_look, pump_pick, report_settle, step_edge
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


# ------------------------------------------------------------------------------
#  Pump code from the fitted ring
# ------------------------------------------------------------------------------
# A ring fitted at 5.8 to 6.2 GHz across the window (0.25 to 0.45 V at
# 0.7 V) counts 3959 and 4232 divider cycles at M = 12 over 4096 reference
# cycles, so D = 273 and the table gives code 12.

def ring(gain=2e9, centre=6e9):
    return dict(c0=centre, c1=gain, c2=0.0, c3=0.0, v0=0.35, vmin=0.25, vmax=0.45)


def test_pump_code_from_the_window_counts():
    assert pump_pick(ring(), 0.7, 12.0) == (273, 12, False)


def test_double_gain_doubles_the_difference():
    difference, code, failed = pump_pick(ring(gain=4e9), 0.7, 12.0)
    assert difference == 547 and code == 0 and not failed


def test_window_ends_scale_with_the_supply():
    # at 0.665 V the window is 0.2375 to 0.4275 V, 0.19 V wide
    difference, _, _ = pump_pick(ring(), 0.665, 12.0)
    assert difference in (259, 260)


def test_gain_out_of_table_clamps_and_fails_calibration():
    difference, code, failed = pump_pick(ring(gain=7e9), 0.7, 12.0)
    assert difference == 955 and (code, failed) == (0, True)
    _, code, failed = pump_pick(ring(gain=0.3e9), 0.7, 12.0)
    assert (code, failed) == (31, True)


def test_falling_gain_fails():
    with pytest.raises(BenchFailure):
        pump_pick(ring(gain=-2e9), 0.7, 12.0)


def test_garbled_fit_fails():
    with pytest.raises(BenchFailure):
        pump_pick(ring(centre=float("nan")), 0.7, 12.0)


# ------------------------------------------------------------------------------
#  Placement of the step
# ------------------------------------------------------------------------------

def test_placement_waits_for_edge_three_and_its_word():
    edges = free_edges()[:2]
    assert next_look(edges, edges[-1] + 1e-9) == pytest.approx(edges[-1] + 2 * (edges[1] - edges[0]) + 0.6e-9)
    edges = free_edges()[:3]
    assert next_look(edges, edges[-1] + 1e-9) == pytest.approx(edges[-1] + (edges[2] - edges[1]) + 0.6e-9)
    edges = free_edges()[:4]
    assert next_look(edges, edges[-1] + 0.3e-9) == pytest.approx(edges[-1] + 0.6e-9)
    assert next_look(edges, edges[-1] + 0.5e-9) is None


def test_placement_looks_on_without_two_edges():
    assert next_look([], 14e-9) == pytest.approx(16e-9)
    assert next_look([13e-9], 14e-9) == pytest.approx(16e-9)


def test_placement_skips_edges_before_the_ring_starts():
    edges = free_edges(start=-9e-9)[:4]
    assert next_look(edges, edges[-1] + 1e-9) is not None


def test_step_edge_is_the_first_two_ns_after_the_placement():
    edges = free_edges()
    index = np.arange(2, len(edges))
    assert step_edge(index, edges[2:], edges[3] + 0.6e-9) == (4, pytest.approx(edges[4]))
    assert step_edge(index, edges[2:], edges[4] - 1.5e-9)[0] == 5
    assert step_edge(index, edges[2:], edges[0] - 5e-9)[0] == 4


def test_given_step_edge_is_kept_or_fails():
    edges = free_edges()
    index = np.arange(2, len(edges))
    assert step_edge(index, edges[2:], edges[3] + 0.6e-9, k0=7)[0] == 7
    with pytest.raises(BenchFailure):
        step_edge(index, edges[2:], edges[4] - 1.5e-9, k0=4)
    with pytest.raises(BenchFailure):
        step_edge(index, edges[2:], edges[4], k0=60)


def test_model_run_follows_the_transistor_edge():
    edge = StepEdge()
    assert edge.offer(6) == 6 and edge.offer(8) == 6
    assert edge.wait("model_step") == 6
    stopped = StepEdge()
    stopped.abandon("timestep too small")
    with pytest.raises(BenchFailure, match="timestep too small"):
        stopped.wait("model_step")


# ------------------------------------------------------------------------------
#  Settling run ends
# ------------------------------------------------------------------------------

def corner_at(wire_scale):
    return Corner(name="tt", vdd=0.7, header="", netlist="", root="", wire_scale=wire_scale)


def test_settling_ends_by_wire_scale():
    assert hard_end(corner_at(1)) == pytest.approx(3e-6)
    assert hard_end(corner_at(2)) == pytest.approx(0.6e-6)


class Unsettled:
    worst, mean_change, ppm = 2.5e-12, 0.1e-12, 1.0

    def settled(self):
        return False


def unsettled_result(wire_scale):
    return dict(errors=np.full(40, -2.5e-12), state=Unsettled(), why="", release=20e-9, reached=3.02e-6,
                hard_end=3.02e-6, step=50e-12, start_error=-120e-12, vctrl=0.35, words=750,
                cosim_warnings=(0, 0), wire_scale=wire_scale, icp_code=13, lock_phase=0.1e-12, lock_ppm=0.5,
                timing=(1.0, 1.0))


def test_unsettled_run_fails_only_at_the_corner_wire_scale():
    assert report_settle(unsettled_result(1))
    assert not report_settle(unsettled_result(2))
