# ==============================================================================
#  test_feedjitter.py - feed jitter share, sensitivity and reading
# ==============================================================================

import math

import numpy as np
import pytest
from fracpll import filters as pll_filters
from fracpll import loop as pll_loop
from fracpll import noise as pll_noise

from gieclk import feedjitter, loopgain
from gieclk.feedjitter import FeedError
from gieclk.waves import WaveError

OUTPUT      = 3.0e9
LEVEL       = 1.5e-8
SENSITIVITY = 0.6
CROSSOVER   = 3e6
CURRENT     = 4e-3
TOLERANCE   = 0.01

# The plan's filter and a pump and gain near 3 MHz at M = 12
PLAN        = loopgain.Filter(r1=7.8e3, c1=30e-12, c2=1.0e-12, r3=6e3, c3=0.25e-12)
ICP         = 40e-6
KVCO        = 0.75e9


def noise_grid():
    """The .noise grid of the feed deck, 20 points a decade, 10 kHz to 1 GHz."""
    return np.logspace(4, 9, 101)


def first_order(crossover):
    return lambda frequency: crossover / (1j * np.asarray(frequency, dtype=float))


def by_hand(level, sensitivity, crossover, output=OUTPUT, start=1e4, stop=125e6):
    """A flat one-sided relative density through 1/(1 + fc/(jf)):
    integral of (output s S)^2 / (f^2 + fc^2), taken once."""
    variance = (output * sensitivity * level) ** 2 / crossover \
        * (math.atan(stop / crossover) - math.atan(start / crossover))
    return 1e12 * math.sqrt(variance) / (2 * math.pi * output)


def flat_jitter(level=LEVEL, sensitivity=SENSITIVITY, crossover=CROSSOVER):
    """ps, since pytest.approx would take anything within 1e-12 of a figure in seconds."""
    frequency = noise_grid()
    return 1e12 * feedjitter.integrated_jitter(frequency, np.full(frequency.size, level), sensitivity,
                                               first_order(crossover), OUTPUT)


# ------------------------------------------------------------------------------
#  Jitter against a hand computation
# ------------------------------------------------------------------------------

def test_flat_density_gives_the_hand_figure():
    assert by_hand(LEVEL, SENSITIVITY, CROSSOVER) == pytest.approx(1.0275, rel=1e-3)
    assert flat_jitter() == pytest.approx(by_hand(LEVEL, SENSITIVITY, CROSSOVER), rel=2e-3, abs=0)


def test_twice_the_one_sided_integral_is_not_taken():
    wrong = by_hand(LEVEL, SENSITIVITY, CROSSOVER) * math.sqrt(2)
    assert abs(flat_jitter() / wrong - 1) > 0.25


@pytest.mark.parametrize("changed, expected", [
    (dict(level=2 * LEVEL), 2.0),
    (dict(sensitivity=2 * SENSITIVITY), 2.0),
    (dict(crossover=2 * CROSSOVER), by_hand(LEVEL, SENSITIVITY, 2 * CROSSOVER) / by_hand(LEVEL, SENSITIVITY, CROSSOVER)),
])
def test_factor_of_two_moves_the_figure(changed, expected):
    ratio = flat_jitter(**changed) / flat_jitter()
    assert ratio == pytest.approx(expected, rel=2e-3, abs=0)
    assert abs(ratio - 1) > 10 * TOLERANCE


# ------------------------------------------------------------------------------
#  Jitter against fracpll
# ------------------------------------------------------------------------------

def fracpll_jitter(frequency, relative, sensitivity):
    """The same figure through fracpll 0.7.0, whose c1 is our C2 and whose
    r2 and c2 are our R1 and C1, on angular frequency."""
    def impedance(omega):
        return pll_filters.third_order_impedance(omega, c1=PLAN.c2, r2=PLAN.r1, c2=PLAN.c1, r3=PLAN.r3, c3=PLAN.c3)
    grid = np.geomspace(1e4, 125e6, 20001)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(relative)))
    gain = pll_loop.open_loop(2 * np.pi * grid, ICP, KVCO, 12, impedance)
    s_vco = (OUTPUT * sensitivity * density / grid) ** 2
    s_out = pll_noise.synthesizer_psd(grid, gain, 12, s_vco=s_vco)["s_out"]
    return 1e12 * pll_noise.rms_jitter(grid, s_out, OUTPUT)


def plan_loop(frequency):
    return loopgain.open_loop(frequency, ICP, KVCO, 12, lambda f: loopgain.third_order_impedance(f, PLAN))


@pytest.mark.parametrize("shape", ["flat", "flicker"])
def test_third_order_loop_agrees_with_fracpll(shape):
    frequency = noise_grid()
    relative = np.full(frequency.size, LEVEL)
    if shape == "flicker":
        relative = LEVEL * np.sqrt(1 + 3e6 / frequency)
    ours = 1e12 * feedjitter.integrated_jitter(frequency, relative, SENSITIVITY, plan_loop, OUTPUT)
    assert ours == pytest.approx(fracpll_jitter(frequency, relative, SENSITIVITY), rel=3e-3, abs=0)
    if shape == "flat":
        assert 1.0 < ours < 1.2


def test_error_transfer_peaks_above_one_in_the_plan_loop():
    grid = np.geomspace(1e5, 1e8, 601)
    transfer = np.abs(feedjitter.error_transfer(plan_loop(grid)))
    assert transfer[0] < 0.01
    assert 1.05 < transfer.max() < 1.3
    assert 2e6 < grid[np.argmax(transfer)] < 2e7


def test_phase_noise_of_one_point():
    assert feedjitter.phase_noise(1e6, 1e-8, 0.5, 3e9) == pytest.approx((3e9 * 0.5 * 1e-8 / 1e6) ** 2, rel=1e-12, abs=0)


def test_density_is_read_between_points():
    frequency = noise_grid()
    relative = 1e-8 * (1e6 / frequency)
    assert feedjitter.density_at(frequency, relative, 3e6) == pytest.approx(1e-8 / 3, rel=1e-9, abs=0)
    with pytest.raises(FeedError, match="outside"):
        feedjitter.density_at(frequency, relative, 2e9)


# ------------------------------------------------------------------------------
#  Spectrum coverage and files
# ------------------------------------------------------------------------------

def test_spectrum_ending_short_of_the_band_fails():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(FeedError, match="short of"):
        feedjitter.integrated_jitter(frequency, np.full(frequency.size, LEVEL), SENSITIVITY, first_order(CROSSOVER))


def test_spectrum_starting_above_the_band_fails():
    frequency = np.logspace(4.2, 9, 97)
    with pytest.raises(FeedError, match="starts at"):
        feedjitter.integrated_jitter(frequency, np.full(frequency.size, LEVEL), SENSITIVITY, first_order(CROSSOVER))


def test_sensitivity_that_is_not_positive_fails():
    frequency = noise_grid()
    with pytest.raises(FeedError, match="not positive"):
        feedjitter.integrated_jitter(frequency, np.full(frequency.size, LEVEL), -0.6, first_order(CROSSOVER))


def write_spectrum(path, frequency, noise):
    path.write_text("".join(f" {f:.10e}  {n:.10e} \n" for f, n in zip(frequency, noise)))
    return path


def test_spectrum_file_gives_the_relative_density(tmp_path):
    frequency = noise_grid()
    path = write_spectrum(tmp_path / "feed.txt", frequency, np.full(frequency.size, LEVEL * CURRENT))
    read, relative = feedjitter.read_relative(path, CURRENT)
    assert read[0] == pytest.approx(1e4) and read[-1] == pytest.approx(1e9)
    assert np.allclose(relative, LEVEL, rtol=1e-9, atol=0)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:70], "short of"),
    (lambda lines: lines[:40] + [" 1.0e+06  nan-ish"] + lines[41:], "not a number"),
    (lambda lines: lines[:3] + [lines[3] + " 1.0"] + lines[4:], "3 columns"),
    (lambda lines: lines[:10] + [" 1.0e+06  -1e-10"] + lines[11:], "rise|not positive"),
])
def test_damaged_spectrum_file_fails(tmp_path, damage, message):
    frequency = noise_grid()
    path = write_spectrum(tmp_path / "feed.txt", frequency, np.full(frequency.size, LEVEL * CURRENT))
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(FeedError, match=message):
        feedjitter.read_relative(path, CURRENT)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(FeedError, match="no spectrum"):
        feedjitter.read_relative(tmp_path / "absent.txt", CURRENT)


# ------------------------------------------------------------------------------
#  Sensitivity
# ------------------------------------------------------------------------------

def ring_wave(frequency, stop=2e-9, step=0.5e-12, swing=0.4):
    """A ring node released at time zero: low for 30 ps, then a steep
    sine between 0 and swing."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * np.clip(time - 30e-12, 0, None) - np.pi / 2
    value = np.where(time < 30e-12, 0.0, swing / 2 * (1 + np.tanh(4 * np.sin(phase))))
    return time, value


def write_ring(path, frequency, **options):
    time, value = ring_wave(frequency, **options)
    path.write_text("".join(f" {t:.12e}  {v:.8e}\n" for t, v in zip(time, value)))
    return path


def ring_runs(tmp_path, sensitivity, nominal=6e9, step=feedjitter.STEP):
    frequencies = (nominal, nominal * (1 + step) ** sensitivity, nominal * (1 - step) ** sensitivity)
    return [write_ring(tmp_path / f"ring{index}.txt", frequency) for index, frequency in enumerate(frequencies)]


@pytest.mark.parametrize("sensitivity", [0.6, 1.2])
def test_sensitivity_of_a_synthetic_ring(tmp_path, sensitivity):
    (central, upper, lower), readings = feedjitter.read_sensitivity(ring_runs(tmp_path, sensitivity))
    assert central == pytest.approx(sensitivity, rel=2e-3)
    assert upper == pytest.approx(sensitivity, rel=5e-3)
    assert lower == pytest.approx(sensitivity, rel=5e-3)
    assert readings[0][0] == pytest.approx(6e9, rel=1e-4)


def test_swapped_runs_give_a_negative_sensitivity_and_fail(tmp_path):
    nominal, plus, minus = ring_runs(tmp_path, 0.6)
    with pytest.raises(FeedError, match=r"-0\.6"):
        feedjitter.read_sensitivity([nominal, minus, plus])


def test_sides_that_disagree_fail(tmp_path):
    frequencies = (6e9, 6e9 * 1.05 ** 0.6, 6e9 * 0.95 ** 0.9)
    paths = [write_ring(tmp_path / f"ring{index}.txt", frequency) for index, frequency in enumerate(frequencies)]
    with pytest.raises(FeedError, match="above and"):
        feedjitter.read_sensitivity(paths)


def test_sensitivity_from_frequencies():
    central, upper, lower = feedjitter.sensitivity(6e9, 6e9 * 1.05 ** 0.5, 6e9 * 0.95 ** 0.5)
    assert (central, upper, lower) == pytest.approx((0.5, 0.5, 0.5), rel=1e-9)
    with pytest.raises(FeedError, match="nominal"):
        feedjitter.sensitivity(0.0, 6e9, 5e9)


def test_short_ring_run_fails(tmp_path):
    paths = ring_runs(tmp_path, 0.6)
    write_ring(paths[1], 6e9 * 1.05 ** 0.6, stop=1.2e-9)
    with pytest.raises(WaveError, match="too short"):
        feedjitter.read_sensitivity(paths)


def test_ring_that_does_not_run_fails(tmp_path):
    paths = ring_runs(tmp_path, 0.6)
    time = np.arange(0, 2e-9, 0.5e-12)
    paths[2].write_text("".join(f" {t:.12e}  {0.35 + 1e-3 * math.sin(t * 1e10):.8e}\n" for t in time))
    with pytest.raises(WaveError, match="does not run"):
        feedjitter.read_sensitivity(paths)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1], "too short"),
    (lambda lines: lines[:500] + [" 2.5e-10  0.2x"] + lines[501:], "not a number"),
    (lambda lines: lines[:500] + [" 2.5e-10"] + lines[501:], "columns"),
])
def test_damaged_ring_file_fails(tmp_path, damage, message):
    paths = ring_runs(tmp_path, 0.6)
    paths[0].write_text("\n".join(damage(paths[0].read_text().splitlines())) + "\n")
    with pytest.raises(WaveError, match=message):
        feedjitter.read_sensitivity(paths)


def test_unsettled_ring_fails(tmp_path):
    paths = ring_runs(tmp_path, 0.6)
    time = np.arange(0, 2e-9, 0.5e-12)
    # frequency rising 1 % a nanosecond
    phase = 2 * np.pi * 6e9 * (time + 0.005e9 * time ** 2) - np.pi / 2
    paths[0].write_text("".join(f" {t:.12e}  {0.2 * (1 + math.tanh(4 * math.sin(p))):.8e}\n"
                                for t, p in zip(time, phase)))
    with pytest.raises(FeedError, match="drifts"):
        feedjitter.read_sensitivity(paths)


# ------------------------------------------------------------------------------
#  Sensitivity deck
# ------------------------------------------------------------------------------

NOISE_DECK = """* ring feed noise, range 3, band 16, vctrl 0.3500 V
.include header.sp
.options rshunt=1e9
Vdd vdd 0 0.7000
xvco vctrl band4 vco
Vhold xvco.ring1 0 0
Hsense sense 0 Vhold 1
.control
op
noise v(sense) Vctl dec 20 1e+04 1e+09
.endc
.end
"""


def test_deck_releases_the_ring_and_probes_vring():
    text = feedjitter.sensitivity_deck(NOISE_DECK, 4e-3, "sense_")
    lines = text.splitlines()
    assert lines[0].startswith("* ring sensitivity to its feed")
    assert feedjitter.HELD not in lines and feedjitter.SENSE not in lines
    assert "Ifeed vdd xvco.vring dc 0" in lines
    assert ".ic v(xvco.ring1)=0" in lines
    assert "noise" not in text.split(".control")[1]
    alters = [float(line.split("dc=")[1]) for line in lines if line.startswith("alter Ifeed")]
    assert alters == pytest.approx([0.0, 2e-4, -2e-4], rel=1e-6)
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["sense_0.txt", "sense_1.txt",
                                                                                "sense_2.txt"]
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert "klu" not in text.lower()


def test_deck_without_the_held_ring_fails():
    with pytest.raises(FeedError, match="0 times"):
        feedjitter.sensitivity_deck(NOISE_DECK.replace("Vhold xvco.ring1 0 0\n", ""), 4e-3, "sense_")


def test_vco_nets_are_read():
    netlist = ".subckt vco vctrl vdd vss\nNring1_p ring1 ring3 vring vdd pmos_slvt l=40n nfin=800\n.ends vco\n"
    nets = feedjitter.vco_nets(netlist)
    assert {"ring1", "vring"} <= nets
    with pytest.raises(FeedError):
        feedjitter.vco_nets(".subckt bias a b\n.ends bias\n")
