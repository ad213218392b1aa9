# ==============================================================================
#  test_feednoise.py - ring feed noise deck and reading
# ==============================================================================

import numpy as np
import pytest

from gieclk import decks, feednoise
from gieclk.feednoise import NoiseError

CURRENT = 4e-3


def write_spectrum(path, frequency, noise):
    path.write_text("".join(f" {f:.10e}  {n:.10e} \n" for f, n in zip(frequency, noise)))
    return path


def grid():
    return np.logspace(4, 9, 5 * feednoise.POINTS_PER_DECADE + 1)


# ------------------------------------------------------------------------------
#  Worst relative noise
# ------------------------------------------------------------------------------

def test_flat_spectrum_gives_its_level(tmp_path):
    frequency = grid()
    path = write_spectrum(tmp_path / "flat.txt", frequency, np.full(frequency.size, 6e-11))
    worst, at = feednoise.worst_relative(*feednoise.read_spectrum(path), CURRENT)
    assert worst == pytest.approx(1.5e-8, rel=1e-6)
    assert at == pytest.approx(1e5, rel=1e-6)


def test_peak_above_start_is_found_in_both_orders(tmp_path):
    frequency = grid()
    for peak_hz, other_hz in ((3e6, 3e7), (3e7, 3e6)):
        noise = np.full(frequency.size, 2e-11)
        noise[np.argmin(abs(frequency - peak_hz))] = 8e-11
        noise[np.argmin(abs(frequency - other_hz))] = 4e-11
        path = write_spectrum(tmp_path / "peak.txt", frequency, noise)
        worst, at = feednoise.worst_relative(*feednoise.read_spectrum(path), CURRENT)
        assert worst == pytest.approx(2e-8, rel=1e-6)
        assert at == pytest.approx(peak_hz, rel=0.07)


def test_noise_below_start_is_left_out(tmp_path):
    frequency = grid()
    noise = 6e-11 * np.sqrt(1e5 / frequency)
    path = write_spectrum(tmp_path / "flicker.txt", frequency, noise)
    worst, at = feednoise.worst_relative(*feednoise.read_spectrum(path), CURRENT)
    assert worst == pytest.approx(1.5e-8, rel=1e-6)
    assert at == pytest.approx(1e5, rel=1e-6)


def test_factor_of_two_in_current_is_seen(tmp_path):
    frequency = grid()
    path = write_spectrum(tmp_path / "flat.txt", frequency, np.full(frequency.size, 6e-11))
    spectrum = feednoise.read_spectrum(path)
    low, _ = feednoise.worst_relative(*spectrum, 2 * CURRENT)
    high, _ = feednoise.worst_relative(*spectrum, CURRENT)
    assert high / low == pytest.approx(2, rel=1e-6)


def test_spectrum_starting_above_100_khz_fails(tmp_path):
    frequency = np.logspace(5.5, 9, 71)
    path = write_spectrum(tmp_path / "late.txt", frequency, np.full(frequency.size, 6e-11))
    with pytest.raises(NoiseError, match="starts at"):
        feednoise.worst_relative(*feednoise.read_spectrum(path), CURRENT)


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

def test_truncated_spectrum_fails(tmp_path):
    frequency = grid()[:60]
    path = write_spectrum(tmp_path / "short.txt", frequency, np.full(frequency.size, 6e-11))
    with pytest.raises(NoiseError, match="short of"):
        feednoise.read_spectrum(path)


@pytest.mark.parametrize("row, edit, message", [
    (40, lambda line: " 1.0e+06  nan-ish", "not a number"),
    (3, lambda line: line + " 1.0", "3 columns"),
])
def test_damaged_line_fails(tmp_path, row, edit, message):
    frequency = grid()
    path = write_spectrum(tmp_path / "damaged.txt", frequency, np.full(frequency.size, 6e-11))
    lines = path.read_text().splitlines()
    lines[row] = edit(lines[row])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match=message):
        feednoise.read_spectrum(path)


def test_falling_frequency_fails(tmp_path):
    frequency = grid()
    frequency[10], frequency[11] = frequency[11], frequency[10]
    path = write_spectrum(tmp_path / "order.txt", frequency, np.full(frequency.size, 6e-11))
    with pytest.raises(NoiseError, match="do not rise"):
        feednoise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="no spectrum"):
        feednoise.read_spectrum(tmp_path / "absent.txt")


def test_current_is_read_once_and_positive():
    assert feednoise.read_dc("x\nfeed_dc_a = -0.00416685\ny\n") == pytest.approx(4.16685e-3)
    with pytest.raises(NoiseError, match="0 lines"):
        feednoise.read_dc("feed current lost\n")
    with pytest.raises(NoiseError, match="2 lines"):
        feednoise.read_dc("feed_dc_a = 1e-3\nfeed_dc_a = 2e-3\n")
    with pytest.raises(NoiseError, match="not a number"):
        feednoise.read_dc("feed_dc_a = 1e-3x\n")
    with pytest.raises(NoiseError, match="feed current 0"):
        feednoise.read_dc("feed_dc_a = 0\n")


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

PORTS = """.subckt bias en iring itail iunit vlo vhi tap30 tap1 vdd vss
.ends bias
.subckt vco vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en byp inj_p inj_n
+ pfix ptune vdd vss
.ends vco
"""


def test_deck_holds_the_ring_and_senses_its_feed(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(PORTS)
    corner = decks.Corner(name="tt", vdd=0.7, header="header.sp", netlist=str(netlist), root=str(tmp_path))
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "gieclk_core.sp").write_text("")
    text = feednoise.noise_deck(corner, 5, 18, 0.3, "out.txt", temperature=-40)
    lines = text.splitlines()
    assert "Vhold xvco.ring1 0 0" in lines
    assert "Hsense sense 0 Vhold 1" in lines
    assert ".temp -40" in lines
    assert any(line.startswith("noise v(sense) Vctl dec") for line in lines)
    assert "klu" not in text.lower()
    vco = next(line for line in lines if line.startswith("xvco ")).split()
    assert vco[1:16] == ["vctrl", "band4", "band3", "band2", "band1", "band0", "range2", "range1", "range0",
                         "iring", "en", "byp", "inj_p", "inj_n", "pfix"]
    assert "Vbyp byp 0 0" in lines
    bias = next(line for line in lines if line.startswith("xbias ")).split()
    assert bias[2] == "iring"
    arrays = {line.split()[2]: line.split()[-1] for line in lines if line.startswith("Nilfd_")}
    assert arrays == {"pfix": "nfin=824", "ptune": "nfin=212"}
    levels = {line.split()[0]: line.split()[-1] for line in lines if line.startswith(("Vband", "Vrange"))}
    assert [levels[f"Vband{index}"] for index in range(4, -1, -1)] == ["0.7000", "0", "0", "0.7000", "0"]
    assert [levels[f"Vrange{index}"] for index in range(2, -1, -1)] == ["0.7000", "0", "0.7000"]
    assert not any(line.startswith(("xtapsel", "xilfd")) for line in lines)


def test_deck_with_an_unwired_port_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(PORTS.replace("ptune vdd", "ptune pbias vdd"))
    corner = decks.Corner(name="tt", vdd=0.7, header="header.sp", netlist=str(netlist), root=str(tmp_path))
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "gieclk_core.sp").write_text("")
    with pytest.raises(decks.DeckError, match="pbias"):
        feednoise.noise_deck(corner, 3, 15, 0.3, "out.txt")


def test_relative_level_at_one_frequency(tmp_path):
    frequency = grid()
    noise = 6e-11 * np.sqrt(1e6 / frequency)
    path = write_spectrum(tmp_path / "slope.txt", frequency, noise)
    spectrum = feednoise.read_spectrum(path)
    assert feednoise.relative_at(*spectrum, CURRENT, 1e6) == pytest.approx(1.5e-8, rel=1e-6)
    assert feednoise.relative_at(*spectrum, CURRENT, 1e8) == pytest.approx(1.5e-9, rel=1e-6)


# ------------------------------------------------------------------------------
#  Entry point
# ------------------------------------------------------------------------------

class FakeRunner:
    """Writes a given spectrum and log in place of an ngspice run."""

    def __init__(self, folder, noise, log):
        self.folder, self.noise, self.log = folder, noise, log
        self.decks = []

    def run(self, name, text, attempts=5):
        self.decks.append((name, text))
        frequency = grid()
        write_spectrum(self.folder / f"{name}.txt", frequency, self.noise(frequency))
        return self.log

    def path(self, name):
        return self.folder / name


def fake_corner(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(PORTS)
    (tmp_path / "analog").mkdir(exist_ok=True)
    (tmp_path / "analog" / "gieclk_core.sp").write_text("")
    return decks.Corner(name="tt", vdd=0.7, header="header.sp", netlist=str(netlist), root=str(tmp_path))


def test_relative_noise_reads_its_own_run(tmp_path):
    runner = FakeRunner(tmp_path, lambda f: 1.2e-10 * np.sqrt(1e5 / f) + 2e-11, "feed_dc_a = -0.004\n")
    worst, at = feednoise.relative_noise(runner, fake_corner(tmp_path), 3, 15, 0.2499)
    assert worst == pytest.approx((1.2e-10 + 2e-11) / 4e-3, rel=1e-6)
    assert at == pytest.approx(1e5, rel=1e-6)
    assert runner.decks[0][0] == "feednoise_r3_b15_v250"


def test_relative_noise_without_its_current_fails(tmp_path):
    runner = FakeRunner(tmp_path, lambda f: np.full(f.size, 6e-11), "no operating point\n")
    with pytest.raises(NoiseError, match="0 lines"):
        feednoise.relative_noise(runner, fake_corner(tmp_path), 3, 15, 0.2499)
