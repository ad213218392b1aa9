# ==============================================================================
#  test_ilfd_start.py - lock read of the divide-by-2 start deck
# ==============================================================================

import shutil
import subprocess

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "ilfd_start.sp"

# Ideal waves in place of the blocks. The ring runs at 5.6 GHz at range 3
# and band 15 and scales as 7 + 2*range, so the search picks ranges 2, 3 and
# 4 for 2.38, 2.79 and 3.2 GHz, and each band of the ring is 2 % apart.
# Phase i runs at half the ring times (1 + offset) and stops at t_stop.
# With chirp the ring starts chirp slower and settles with a 2 ns time
# constant, as a ring whose supply still settles, and phase i follows it.
CASE = """* synthetic divide-by-2 start case
.param range=3 band_ring=15 band=15 vc=0.35 inject=1 stimulus=0 f_inj=5e9 vdd=0.7
.param offset=0 t_stop=1 chirp=0
.param f_ring={5.6e9*(7+2*range)/13*(1+0.02*(band_ring-15))}
.param f_div={f_ring/2*(1+offset)}
.csparam vdd_c={vdd}

.subckt vco out
Bring ring1 0 v=0.35+0.35*sin(2*pi*{f_ring}*(time+{chirp}*2e-9*(exp(-time/2e-9)-1)))
Rout  ring1 out 1k
.ends vco

xvco  ring_out vco
Bdinj dinj_p 0 v=0.35+0.35*sin(2*pi*{f_ring}*(time+{chirp}*2e-9*(exp(-time/2e-9)-1)))
Bi    i      0 v=0.35+0.35*sin(2*pi*{f_div}*(time+{chirp}*2e-9*(exp(-time/2e-9)-1)))*(time < {t_stop})
Bib   ib     0 v=0.35-0.35*sin(2*pi*{f_div}*(time+{chirp}*2e-9*(exp(-time/2e-9)-1)))*(time < {t_stop})
Cl1   ring_out 0 1f

.options method=trap
"""


def control_block():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def run_case(folder, offset=0.0, stop_end=1.0, chirp=0.0):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    deck = CASE.replace(".param offset=0 t_stop=1 chirp=0",
                        f".param offset={offset:.6g} t_stop={stop_end:g} chirp={chirp:g}")
    deck += control_block() + "\n.end\n"
    (folder / "case.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout


def rows(output):
    found = []
    for line in output.splitlines():
        words = line.split()
        if len(words) == 7 and words[0].isdigit():
            found.append((int(words[0]), int(words[1]), float(words[2]), float(words[5]), int(float(words[6]))))
    return found


def test_a_divider_at_half_the_ring_locks_at_every_point(tmp_path):
    code, output = run_case(tmp_path)
    assert code == 0, output
    assert "ranges picked for 2.38, 2.79 and 3.2 GHz: 2 3 4" in output
    found = rows(output)
    assert [(row[0], row[1]) for row in found] == [(2, 0), (2, 0), (3, 15), (3, 15), (4, 31), (4, 31)]
    assert [row[2] for row in found[:2]] == pytest.approx([0.2499, 0.4501], abs=1e-4)
    assert all(abs(row[3]) < 0.5 and row[4] == 1 for row in found)


def test_a_slip_of_two_degrees_passes(tmp_path):
    # slip = -1800 * offset degrees over five output periods
    code, output = run_case(tmp_path, offset=-2 / 1800)
    assert code == 0, output
    assert all(row[3] == pytest.approx(2.0, abs=0.3) for row in rows(output))


def test_a_slip_of_four_degrees_fails(tmp_path):
    code, output = run_case(tmp_path, offset=-4 / 1800)
    assert code == 1
    found = rows(output)
    assert len(found) == 6
    assert all(row[3] == pytest.approx(4.0, abs=0.3) and row[4] == 0 for row in found)
    assert "FAIL 6 checks failed" in output


def test_a_slip_of_the_other_sign_fails(tmp_path):
    code, output = run_case(tmp_path, offset=4 / 1800)
    assert code == 1
    assert all(row[3] == pytest.approx(-4.0, abs=0.3) for row in rows(output))


def test_a_divider_that_stops_fails(tmp_path):
    # phase i and ib stop at 3 ns, before five periods are read from 2.2 ns
    code, output = run_case(tmp_path, stop_end=3e-9)
    assert code == 1
    assert "FAIL divider not running at range 2, band 0" in output


def test_a_divider_locked_to_a_settling_ring_passes(tmp_path):
    # ring 30 % slow at zero, still 10 % slow at 2.2 ns and settling at 5 %/ns
    code, output = run_case(tmp_path, chirp=0.3)
    assert code == 0, output
    found = rows(output)
    assert len(found) == 6
    assert all(abs(row[3]) < 0.5 and row[4] == 1 for row in found)


def test_a_slow_divider_on_a_settling_ring_fails(tmp_path):
    code, output = run_case(tmp_path, chirp=0.3, offset=-4 / 1800)
    assert code == 1
    assert all(row[3] == pytest.approx(4.0, abs=0.5) and row[4] == 0 for row in rows(output))
