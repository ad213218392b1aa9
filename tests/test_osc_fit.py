# ==============================================================================
#  test_osc_fit.py - shared ring polynomial and modulus decode
# ==============================================================================

import numpy as np
import pytest

from conftest import ROOT, VDD, oscillator_deck, ring
from gieclk.ngspice import Runner
from gieclk.waves import WaveError, edges, read_wrdata

STOP = 40e-9


def run(folder, module, vctrl, bits):
    """fdiv rising crossings at mid-swing and the last fout value."""
    library = ROOT / "build" / "model" / f"{'osc' if module == 'gieclk_osc' else 'osc_edge'}.osdi"
    if not library.exists():
        pytest.fail(f"{library} is not built; run make build")
    deck = oscillator_deck("shared decode test", module, "phi0=0.25", vctrl, bits, STOP, 2e-12,
                           "v(fdiv) v(fout)")
    Runner(folder, osdi=[library]).run("decode", deck, attempts=1)
    waves = read_wrdata(folder / "fdiv.txt", ["fdiv", "fout"])
    time, value = waves["fdiv"]
    return edges(time, value, 0.45 * VDD, 0.55 * VDD), waves["fout"][1][-1]


@pytest.mark.parametrize("module", ["gieclk_osc", "gieclk_osc_edge"])
@pytest.mark.parametrize("vctrl, bits, modulus", [(0.30, (1, 0, 0), 12), (0.42, (0, 1, 1), 11), (0.50, (0, 0, 1), 9)])
def test_period_follows_polynomial_and_word(tmp_path, module, vctrl, bits, modulus):
    found, fout = run(tmp_path, module, vctrl, bits)
    assert len(found) >= 10
    assert np.mean(np.diff(found)) == pytest.approx(2 * modulus / ring(vctrl), rel=1e-5)
    assert fout == pytest.approx(ring(vctrl) / 2e9, rel=1e-9)


def test_truncated_output_fails(tmp_path):
    run(tmp_path, "gieclk_osc", 0.37, (1, 0, 0))
    lines = (tmp_path / "fdiv.txt").read_text().splitlines()
    (tmp_path / "fdiv.txt").write_text(lines[0] + "\n" + lines[1][:20] + "\n")
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "fdiv.txt", ["fdiv", "fout"])
