# ==============================================================================
#  test_mismatch.py - seeded threshold offsets
# ==============================================================================

import math
import statistics

import pytest

from gieclk import mismatch
from gieclk.mismatch import MismatchError

NETLIST = """* two cells
.subckt ring a b vdd vss
Nm1 a b vss vss nmos_lvt l=20n nfin=4
Nm2 a b vdd vdd pmos_lvt l=20n
+ nfin=100
R1 a b 1k
.ends ring
.subckt other a vss
Nk a a vss vss nmos_lvt l=20n nfin=1
.ends other
"""


def offsets(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand" in line}


def test_every_transistor_of_a_named_cell_gets_an_offset():
    drawn = offsets(mismatch.apply(NETLIST, 3, ["ring"]))
    assert set(drawn) == {"Nm1", "Nm2"}


def test_offset_scales_with_one_over_root_fins():
    assert mismatch.sigma(4) == pytest.approx(0.010)
    assert mismatch.sigma(100) == pytest.approx(0.002)
    drawn = offsets(mismatch.apply(NETLIST, 3, ["ring"]))
    assert drawn["Nm1"] == pytest.approx(0.010 * mismatch.unit_normal(3, "ring", "Nm1"), rel=1e-5)
    assert drawn["Nm2"] == pytest.approx(0.002 * mismatch.unit_normal(3, "ring", "Nm2"), rel=1e-5)


def test_draws_are_fixed_and_differ_between_seeds():
    assert mismatch.apply(NETLIST, 2, ["ring"]) == mismatch.apply(NETLIST, 2, ["ring"])
    assert offsets(mismatch.apply(NETLIST, 1, ["ring"])) != offsets(mismatch.apply(NETLIST, 2, ["ring"]))


def test_nominal_draw_leaves_the_netlist():
    assert offsets(mismatch.apply(NETLIST, 0, ["ring", "other"])) == {}


def test_unnamed_cell_is_left_alone():
    assert "Nk" not in offsets(mismatch.apply(NETLIST, 1, ["ring"]))


def test_draws_have_unit_spread():
    draws = [mismatch.unit_normal(seed, "cell", f"N{index}") for seed in range(1, 5) for index in range(500)]
    assert statistics.fmean(draws) == pytest.approx(0.0, abs=0.1)
    assert statistics.pstdev(draws) == pytest.approx(1.0, abs=0.06)


def test_missing_cell_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(NETLIST, 1, ["ring", "ilfd"])


def test_device_without_fins_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(NETLIST.replace("nfin=4", "w=4"), 1, ["ring"])


def test_second_offset_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(NETLIST.replace("nfin=4", "nfin=4 delvtrand=0.01"), 1, ["ring"])


def test_zero_fins_fails():
    with pytest.raises(MismatchError):
        mismatch.sigma(0)
    assert math.isfinite(mismatch.sigma(1))
