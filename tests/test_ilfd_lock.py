# ==============================================================================
#  test_ilfd_lock.py - tracking, lock edges and margins of the lock deck
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "ilfd_lock.sp"

# Ideal waves in place of the blocks. The ring scales as in the start test,
# so the search picks ranges 2, 3 and 4. The free-running divider runs at
# half the ring times 1 + err/100, where err moves by slope_band a band and
# slope_vc a volt of vctrl from err0. Under the bench clock it follows
# f_inj/2 between edge_lo and edge_hi percent of its own frequency, and
# stops at t_stop.
CASE = """* synthetic divide-by-2 lock case
.param range=3 band_ring=15 band=15 vc=0.35 inject=0 stimulus=0 f_inj=5e9 vdd=0.7
.param err0=2 slope_band=0.1 slope_vc=-10 edge_lo=-20 edge_hi=5 t_stop=1
.param f_ring={5.6e9*(7+2*range)/13*(1+0.02*(band_ring-15))}
.param err={err0+slope_band*band+slope_vc*(vc-0.35)}
.param f_free={f_ring/2*(1+err/100)}
.param caught={stimulus*(f_inj/2 >= f_free*(1+edge_lo/100))*(f_inj/2 <= f_free*(1+edge_hi/100))}
.param f_div={caught ? f_inj/2 : f_free}
.csparam vdd_c={vdd}

.subckt vco out
Bring ring1 0 v=0.35+0.35*sin(2*pi*{f_ring}*time)
Rout  ring1 out 1k
.ends vco

xvco       ring_out vco
vsup_ilfd  vdd_ilfd 0 {vdd}
Rsup       vdd_ilfd 0 350
Bi         i        0 v=0.35+0.35*sin(2*pi*{f_div}*time)*(time < {t_stop})
Bib        ib       0 v=0.35-0.35*sin(2*pi*{f_div}*time)*(time < {t_stop})
Cl1        ring_out 0 1f

.options method=trap
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def control_block():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def run_case(folder, **params):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    values = {"err0": 2, "slope_band": 0.1, "slope_vc": -10, "edge_lo": -20, "edge_hi": 5, "t_stop": 1}
    values.update(params)
    line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
    deck = CASE.replace(".param err0=2 slope_band=0.1 slope_vc=-10 edge_lo=-20 edge_hi=5 t_stop=1", line)
    deck += control_block() + "\n.end\n"
    (folder / "case.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def expected_errors(err0, slope_band, slope_vc):
    points = [(0, 0.2499), (0, 0.4501), (15, 0.2499), (15, 0.4501), (31, 0.2499), (31, 0.4501)]
    return [err0 + slope_band * band + slope_vc * (volts - 0.35) for band, volts in points]


def test_tracking_edges_and_margins(tmp_path):
    code, output = run_case(tmp_path)
    assert code == 0, output
    assert "ranges picked for 2.38, 2.79 and 3.2 GHz: 2 3 4" in output
    found = figures(output)
    errors = expected_errors(2, 0.1, -10)
    assert found["track_err_min_pct"] == pytest.approx(min(errors), abs=0.02)
    assert found["track_err_max_pct"] == pytest.approx(max(errors), abs=0.02)
    assert "worst tracking: range 2 band 0 vctrl 0.4501" in output
    assert found["lock_edge_high_pct"] == pytest.approx(5, abs=0.12)
    assert found["lock_edge_high_pct"] <= 5.01
    assert found["lock_edge_low_pct"] == pytest.approx(-20, abs=0.6)
    assert found["lock_edge_low_pct"] >= -20.01
    high = ((1 + min(errors) / 100) * (1 + found["lock_edge_high_pct"] / 100) - 1) * 100
    low = (1 - (1 + max(errors) / 100) * (1 + found["lock_edge_low_pct"] / 100)) * 100
    assert found["margin_high_pct"] == pytest.approx(high, abs=0.03)
    assert found["margin_low_pct"] == pytest.approx(low, abs=0.03)


def test_the_worst_case_is_found_in_the_other_order(tmp_path):
    # err falls with band and rises with vctrl, so the worst point is the last
    code, output = run_case(tmp_path, err0=4, slope_band=-0.1, slope_vc=10)
    assert code == 0, output
    errors = expected_errors(4, -0.1, 10)
    found = figures(output)
    assert "worst tracking: range 4 band 31 vctrl 0.2499" in output
    assert found["track_err_min_pct"] == pytest.approx(min(errors), abs=0.02)
    assert found["track_err_max_pct"] == pytest.approx(max(errors), abs=0.02)


def test_an_upper_edge_that_leaves_a_small_margin_fails(tmp_path):
    # lowest tracking error +0 %, upper edge +2 %: margin 2 %
    code, output = run_case(tmp_path, err0=1, slope_band=0, slope_vc=10, edge_hi=2)
    assert code == 1
    assert found_line(output, "FAIL upper margin under 3 %")
    assert figures(output)["margin_high_pct"] == pytest.approx(1.95, abs=0.1)


def test_a_lower_edge_that_leaves_a_small_margin_fails(tmp_path):
    # highest tracking error +3 %, lower edge -5 %: margin about 2.15 %
    code, output = run_case(tmp_path, err0=3, slope_band=0, slope_vc=0, edge_lo=-5)
    assert code == 1
    assert found_line(output, "FAIL lower margin under 3 %")
    assert not found_line(output, "FAIL upper margin under 3 %")


def test_tracking_outside_the_row_fails(tmp_path):
    code, output = run_case(tmp_path, err0=-1.5, slope_band=0, slope_vc=0)
    assert code == 1
    assert found_line(output, "FAIL tracking error below -0.7 %")
    code, output = run_case(tmp_path, err0=9.5, slope_band=0, slope_vc=0, edge_lo=-30)
    assert code == 1
    assert found_line(output, "FAIL tracking error above 9 %")


def test_a_divider_that_stops_fails(tmp_path):
    code, output = run_case(tmp_path, t_stop=5e-9)
    assert code == 2
    assert found_line(output, "FAIL divider not running at range 2 band 0")


def found_line(output, text):
    return any(line.strip().startswith(text) for line in output.splitlines())
