# ==============================================================================
#  test_osc_edge.py - fitted divider edges against an ideal phase ramp
# ==============================================================================

import numpy as np
import pytest

from conftest import ROOT, VDD, oscillator_deck, ring
from gieclk.ngspice import Runner
from gieclk.waves import WaveError, edges, read_wrdata

LIBRARY = ROOT / "build" / "model" / "osc_edge.osdi"
PHI0 = 0.25
STOP = 80e-9


def run(folder, vctrl, bits=(1, 0, 0), max_step=50e-12):
    """Rising edges and time points of fdiv from the model alone."""
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is not built; run make build")
    deck = oscillator_deck("fitted divider edge test", "gieclk_osc_edge", f"phi0={PHI0} fcentre=250e6",
                           vctrl, bits, STOP, max_step, "v(fdiv)")
    Runner(folder, osdi=[LIBRARY]).run("edge", deck, attempts=1)
    time, value = read_wrdata(folder / "fdiv.txt", ["fdiv"])["fdiv"]
    return edges(time, value, 0.3 * VDD, 0.7 * VDD), time, value


def ideal_edges(frequency, modulus):
    """Whole cycles of PHI0 plus the integrated divider frequency."""
    time = np.linspace(0, STOP, 800001)
    rate = frequency(time) / 2 / modulus
    phase = PHI0 + np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, time)


def test_edges_at_a_constant_control(tmp_path):
    found, _, _ = run(tmp_path, "0.37")
    ideal = ideal_edges(lambda time: np.full_like(time, ring(0.37)), 12)
    assert len(found) == len(ideal) >= 15
    assert np.max(np.abs(found - ideal)) < 0.1e-12


def test_edges_follow_a_control_ramp(tmp_path):
    found, _, _ = run(tmp_path, f"pwl(0 0.30 {STOP:.4e} 0.42)")
    ideal = ideal_edges(lambda time: ring(0.30 + 0.12 * time / STOP), 12)
    assert len(found) == len(ideal)
    # The phasor of model/osc.va, turned by the trapezoidal rule, fell 2.1 ps
    # a cycle behind on this deck at a constant control and 50 ps steps.
    assert np.max(np.abs(found - ideal)) < 0.3e-12


def test_modulus_from_the_word(tmp_path):
    found, _, _ = run(tmp_path, "0.37", bits=(0, 1, 1))
    ideal = ideal_edges(lambda time: np.full_like(time, ring(0.37)), 11)
    assert len(found) == len(ideal)
    assert np.max(np.abs(found - ideal)) < 0.1e-12
    assert np.median(np.diff(found)) == pytest.approx(2 * 11 / ring(0.37), rel=1e-6)


def test_edge_shape_and_steps(tmp_path):
    found, time, value = run(tmp_path, "0.37")
    step = np.diff(time)
    for edge in found[1:-1]:
        low = np.interp(0.2 * VDD, value[(time > edge - 50e-12) & (time < edge)],
                        time[(time > edge - 50e-12) & (time < edge)])
        high = np.interp(0.8 * VDD, value[(time > edge) & (time < edge + 50e-12)],
                         time[(time > edge) & (time < edge + 50e-12)])
        assert (high - edge) + (edge - low) == pytest.approx(9e-12, abs=1e-12)
        around = (time[:-1] > edge - 30e-12) & (time[1:] < edge + 30e-12)
        assert np.max(step[around]) <= 2.01e-12
    assert np.max(step[time[:-1] > 3e-9]) > 40e-12


def test_truncated_file_fails(tmp_path):
    run(tmp_path, "0.37")
    lines = (tmp_path / "fdiv.txt").read_text().splitlines()
    (tmp_path / "fdiv.txt").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "fdiv.txt", ["fdiv"])
