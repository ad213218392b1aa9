# ==============================================================================
#  test_osc_fit.py - shared ring polynomial and modulus decode
# ==============================================================================

import numpy as np
import pytest

from conftest import ROOT
from gieclk.ngspice import DONE, Runner
from gieclk.waves import WaveError, edges, read_wrdata

VDD = 0.7
RING = dict(c0=6.0e9, c1=2.0e9, c2=0.7e9, c3=0.0, v0=0.35, vmin=0.25, vmax=0.45)
STOP = 40e-9


def ring(vctrl):
    x = np.clip(vctrl, RING["vmin"], RING["vmax"]) - RING["v0"]
    return RING["c0"] + x * (RING["c1"] + x * RING["c2"])


def run(folder, module, vctrl, bits):
    """fdiv rising crossings at mid-swing and the last fout value."""
    library = ROOT / "build" / "model" / f"{'osc' if module == 'gieclk_osc' else 'osc_edge'}.osdi"
    if not library.exists():
        pytest.fail(f"{library} is not built; run make build")
    card = " ".join(f"{key}={value:.8g}" for key, value in RING.items())
    levels = [f"Vp{2 - index} p{2 - index} 0 {VDD * bit}" for index, bit in enumerate(bits)]
    deck = "\n".join([
        "* shared decode test",
        f".model fit {module} {card} vdd={VDD} phi0=0.25",
        "Nosc vctrl p2 p1 p0 fdiv fout fit",
        f"Vctrl vctrl 0 {vctrl}",
        *levels,
        ".options method=trap reltol=1e-4",
        ".control",
        f"tran 0.5p {STOP:.4e} 0 2e-12",
        "wrdata fdiv.txt v(fdiv) v(fout)",
        f"echo {DONE}", ".endc", ".end", ""])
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
