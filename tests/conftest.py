# ==============================================================================
#  conftest.py - test paths and the fitted oscillator deck
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gieclk.ngspice import DONE  # noqa: E402


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


VDD = 0.7

# ring frequency around v0 as the loop bench passes it
RING = dict(c0=6.0e9, c1=2.0e9, c2=0.7e9, c3=0.0, v0=0.35, vmin=0.25, vmax=0.45)


def ring(vctrl):
    x = np.clip(vctrl, RING["vmin"], RING["vmax"]) - RING["v0"]
    return RING["c0"] + x * (RING["c1"] + x * RING["c2"])


def oscillator_deck(title, module, extra, vctrl, bits, stop, max_step, probes):
    """A fitted oscillator model alone, at a fixed control and modulus word."""
    card = " ".join(f"{key}={value:.8g}" for key, value in RING.items())
    levels = [f"Vp{2 - index} p{2 - index} 0 {VDD * bit}" for index, bit in enumerate(bits)]
    return "\n".join([
        f"* {title}",
        f".model fit {module} {card} vdd={VDD} {extra}",
        "Nosc vctrl p2 p1 p0 fdiv fout fit",
        f"Vctrl vctrl 0 {vctrl}",
        *levels,
        ".options method=trap reltol=1e-4",
        ".control",
        f"tran 0.5p {stop:.4e} 0 {max_step:.4e}",
        f"wrdata fdiv.txt {probes}",
        f"echo {DONE}", ".endc", ".end", ""])
