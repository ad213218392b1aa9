# ==============================================================================
#  test_band.py - band bench measurements and decks
# ==============================================================================

import numpy as np
import pytest

from gieclk import band
from gieclk.decks import Corner
from gieclk.waves import WaveError

VDD = 0.7
CORNER = Corner("tt_0p70v_25c", VDD, "header.spice", "cells.spice", "/root")


def clock(frequency, span=4e-9, step=1e-12, swing=VDD, phase=0.0):
    """A clock with 15 % of each period spent on each edge."""
    time = np.arange(0.0, span, step)
    cycle = (time * frequency + phase) % 1.0
    value = np.clip((np.abs(cycle - 0.5) - 0.1) / 0.15, 0.0, 1.0) * swing
    return time, value


def chain_codes(count):
    return [(2, number) for number in range(count)]


def write_chain(path, rings, outputs, step=1e-12):
    """wrdata file of a chain whose codes run at the given frequencies."""
    codes = chain_codes(len(rings))
    stop = band.run_stop(codes, band.SWEEP)
    time = np.arange(0.0, stop + 10e-12, step)
    starts = band.code_starts(codes, band.SWEEP)
    columns = []
    for frequencies in (rings, outputs):
        rate = np.array(frequencies)[np.searchsorted(starts, time, side="right") - 1]
        phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
        cycle = phase % 1.0
        columns.append(np.clip((np.abs(cycle - 0.5) - 0.1) / 0.15, 0.0, 1.0) * VDD)
    table = np.column_stack([time, columns[0], time, columns[1]])
    np.savetxt(path, table, fmt="%.9e")
    return path


# ------------------------------------------------------------------------------
#  Frequency in a window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [2.38e9, 3.2e9, 6.4e9])
def test_frequency_of_a_clock(rate):
    time, value = clock(rate)
    found = band.frequency(time, value, 1.0e-9, 1.85e-9, 0.3 * VDD, 0.7 * VDD)
    assert found == pytest.approx(rate, rel=1e-5)


def test_half_rate_clock_reads_half():
    time, value = clock(2.5e9)
    fast = band.frequency(*clock(5e9), 0.5e-9, 3e-9, 0.2, 0.5)
    slow = band.frequency(time, value, 0.5e-9, 3e-9, 0.2, 0.5)
    assert slow / fast == pytest.approx(0.5, rel=1e-5)


def test_window_under_a_period_fails():
    time, value = clock(2.4e9)
    with pytest.raises(WaveError, match="oscillate"):
        band.frequency(time, value, 1e-9, 1.3e-9, 0.2, 0.5)


def test_flat_signal_fails():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(WaveError, match="oscillate"):
        band.frequency(time, np.full_like(time, 0.35), 1e-9, 3e-9, 0.2, 0.5)


def test_chirp_is_not_settled():
    time = np.arange(0.0, 4e-9, 1e-12)
    phase = 3e9 * time + 0.5 * 0.2e9 / 1e-9 * time ** 2
    value = np.clip((np.abs(phase % 1.0 - 0.5) - 0.1) / 0.15, 0.0, 1.0) * VDD
    with pytest.raises(WaveError, match="settled"):
        band.frequency(time, value, 1e-9, 3e-9, 0.2, 0.5)


def test_window_outside_the_run_fails():
    time, value = clock(3e9, span=2e-9)
    with pytest.raises(WaveError, match="covers"):
        band.frequency(time, value, 1e-9, 2.5e-9, 0.2, 0.5)


def test_small_swing_does_not_oscillate():
    with pytest.raises(WaveError, match="swing"):
        band.swing_levels(clock(5e9, swing=0.1)[1], VDD)


def test_swing_levels_follow_the_signal():
    low, high = band.swing_levels(clock(5e9, swing=0.5)[1] + 0.1, VDD)
    assert low == pytest.approx(0.25, abs=1e-3) and high == pytest.approx(0.45, abs=1e-3)


# ------------------------------------------------------------------------------
#  Chains
# ------------------------------------------------------------------------------

def test_windows_start_after_settling_and_end_at_the_next_code():
    timing = band.Timing(start=3e-9, dwell=1.5e-9, settle=0.4e-9, carry=1e-9)
    codes = [(1, 14), (1, 15), (1, 16)]
    found = band.windows(codes, timing)
    edges = [band.ENABLE + 3e-9 + 1.5e-9, band.ENABLE + 3e-9 + 3e-9]
    assert band.code_starts(codes, timing) == pytest.approx([0.0] + edges)
    assert found[1][0] == pytest.approx(edges[0] + 0.4e-9)
    assert found[0][1] == pytest.approx(edges[0] - band.EDGE)
    assert found[2][0] == pytest.approx(edges[1] + 1.4e-9)
    assert band.run_stop(codes, timing) == pytest.approx(edges[1] + 2.5e-9)
    assert found[2][1] == pytest.approx(band.run_stop(codes, timing) - band.EDGE)


def test_read_lengths_set_each_code():
    timing = band.Timing(start=3e-9, dwell=1.5e-9, settle=0.4e-9, carry=1e-9, reads=(0.9e-9, 0.5e-9, 0.7e-9))
    codes = [(1, 14), (1, 15), (1, 16)]
    first = band.ENABLE + 3e-9 + 0.4e-9 + 0.9e-9 + band.EDGE
    second = first + 0.4e-9 + 0.5e-9 + band.EDGE
    third = second + 0.4e-9 + 1e-9 + 0.7e-9 + band.EDGE
    assert band.code_starts(codes, timing) == pytest.approx([0.0, first, second])
    found = band.windows(codes, timing)
    assert found[0] == pytest.approx((band.ENABLE + 3.4e-9, first - band.EDGE))
    assert found[2][0] == pytest.approx(second + 1.4e-9)
    assert found[1][1] - found[1][0] == pytest.approx(0.5e-9)
    assert found[2][1] - found[2][0] == pytest.approx(0.7e-9)
    assert band.run_stop(codes, timing) == pytest.approx(third)


@pytest.mark.parametrize("codes, carried", [([(1, 5), (1, 6)], True), ([(1, 6), (1, 7)], False),
                                             ([(1, 15), (1, 16)], True), ([(2, 7), (3, 7)], False)])
def test_carry_follows_steps_of_two_bits_or_more(codes, carried):
    timing = band.Timing(start=3e-9, dwell=1.5e-9, settle=0.4e-9, carry=2e-9)
    begin, end = band.windows(codes, timing)[1]
    start = band.code_starts(codes, timing)[1]
    assert begin - start == pytest.approx(2.4e-9 if carried else 0.4e-9)
    assert end - begin == pytest.approx(1.1e-9 - band.EDGE)


def test_read_lengths_must_match_the_codes():
    with pytest.raises(ValueError):
        band.schedule([(1, 14), (1, 15)], band.Timing(start=3e-9, dwell=1.5e-9, settle=0.4e-9, reads=(1e-9,)))


def test_read_length_holds_the_periods_of_the_slowest_band():
    assert band.read_length(2.5e9, 0) == pytest.approx(1.5 / (0.6 * 2.5e9))
    assert band.read_length(2.5e9, 31) == pytest.approx(1.5 / ((0.6 + 0.016 * 31) * 2.5e9))
    assert band.read_length(2.5e9, 0) > band.read_length(2.5e9, 15) > band.read_length(2.5e9, 31)
    assert band.read_length(5e9, 7) == pytest.approx(band.read_length(2.5e9, 7) / 2)


@pytest.mark.parametrize("search, number", [(0.0, 3), (float("nan"), 3), (2.5e9, 32), (2.5e9, -1)])
def test_read_length_refuses_bad_input(search, number):
    with pytest.raises(WaveError):
        band.read_length(search, number)


def test_slowest_band_read_holds_one_and_a_half_periods(tmp_path):
    rings = [2 * 0.62 * 2.4e9, 2 * 1.12 * 2.4e9]
    codes = [(1, 0), (1, 31)]
    timing = band.Timing(start=4e-9, dwell=1.3e-9, settle=0.5e-9,
                         reads=tuple(band.read_length(2.4e9, number) for _, number in codes))
    found = band.windows(codes, timing)
    assert [(end - begin) * ring / 2 for (begin, end), ring in zip(found, rings)] == pytest.approx(
        [1.5 * 0.62 / 0.6, 1.5 * 1.12 / (0.6 + 0.016 * 31)])


@pytest.mark.parametrize("before, after, count", [((0, 15), (0, 16), 5), ((3, 15), (4, 15), 3), ((2, 6), (2, 7), 1)])
def test_flips_count_range_and_band_bits(before, after, count):
    assert band.flips(before, after) == count


def test_read_chain_gives_each_code_its_own_frequency(tmp_path):
    rings, outputs = [5.2e9, 4.8e9, 6.1e9], [2.6e9, 2.4e9, 3.05e9]
    path = write_chain(tmp_path / "chain.txt", rings, outputs)
    found = band.read_chain(path, VDD, chain_codes(3), band.SWEEP)
    assert [reading.ring for reading in found] == pytest.approx(rings, rel=1e-4)
    assert [reading.output for reading in found] == pytest.approx(outputs, rel=1e-4)


def test_read_chain_without_output(tmp_path):
    path = write_chain(tmp_path / "chain.txt", [5.2e9, 4.8e9], [2.6e9, 2.4e9])
    assert all(np.isnan(reading.output) for reading in band.read_chain(path, VDD, chain_codes(2), band.SWEEP, output=False))


def test_unread_output_is_nan_with_its_reason(tmp_path):
    path = write_chain(tmp_path / "chain.txt", [5.2e9, 4.8e9], [2.6e9, 0.0])
    found = band.read_chain(path, VDD, chain_codes(2), band.SWEEP)
    assert found[0].output == pytest.approx(2.6e9, rel=1e-4)
    assert np.isnan(found[1].output) and "oscillate" in found[1].note


def test_stopped_ring_fails_the_chain(tmp_path):
    path = write_chain(tmp_path / "chain.txt", [5.2e9, 0.0], [2.6e9, 2.4e9])
    with pytest.raises(WaveError, match="ring"):
        band.read_chain(path, VDD, chain_codes(2), band.SWEEP)


def test_chain_cut_short_fails(tmp_path):
    path = write_chain(tmp_path / "chain.txt", [5.2e9, 4.8e9], [2.6e9, 2.4e9])
    with pytest.raises(WaveError):
        band.read_chain(path, VDD, chain_codes(3), band.SWEEP)


@pytest.mark.parametrize("name", ["clock_truncated.txt", "clock_garbled.txt", "clock_nan.txt", "absent.txt",
                                  "clock_good.txt"])
def test_bad_chain_files_fail(cases, name):
    with pytest.raises(WaveError):
        band.read_chain(cases / name, VDD, chain_codes(2), band.SWEEP)


# ------------------------------------------------------------------------------
#  Range pick
# ------------------------------------------------------------------------------

def test_pick_takes_the_nearest_range():
    search = {code: 2.0e9 + 0.2e9 * code for code in band.RANGES}
    picked = band.pick_ranges(search, [2.38e9, 3.2e9, 2.75e9])
    assert picked == {2.38e9: 2, 3.2e9: 6, 2.75e9: 4}


def test_pick_follows_frequency_not_code_order():
    search = {code: 3.4e9 - 0.2e9 * code for code in band.RANGES}
    picked = band.pick_ranges(search, [2.38e9, 3.2e9])
    assert picked == {2.38e9: 5, 3.2e9: 1}


def test_pick_needs_every_range():
    with pytest.raises(WaveError):
        band.pick_ranges({code: 2e9 for code in range(7)}, [2.5e9])


def test_pick_refuses_nan():
    search = {code: 2e9 for code in band.RANGES} | {3: float("nan")}
    with pytest.raises(WaveError):
        band.pick_ranges(search, [2.5e9])


# ------------------------------------------------------------------------------
#  Overlap, gain, drift and tracking
# ------------------------------------------------------------------------------

def test_overlap_of_known_bands():
    low = np.array([2.40, 2.50, 2.60])
    high = np.array([2.55, 2.62, 2.70])
    found = band.overlaps_pct(low, high)
    assert found == pytest.approx([0.05 / 2.525 * 100, 0.02 / 2.61 * 100])


def test_gap_reads_negative_and_swapped_ends_change_the_figure():
    low, high = np.array([2.40, 2.60]), np.array([2.55, 2.75])
    assert band.overlaps_pct(low, high)[0] == pytest.approx(-0.05 / 2.575 * 100)
    assert band.overlaps_pct(high, low)[0] == pytest.approx(-0.35 / 2.575 * 100)


def test_overlap_refuses_unequal_tables():
    with pytest.raises(WaveError):
        band.overlaps_pct([2.4, 2.5, 2.6], [2.5, 2.6])


def test_gain_of_known_line():
    gain = band.kvco_pct_per_volt([5.0e9], [5.5e9], 0.25, 0.45)
    assert gain[0] == pytest.approx(0.5 / 0.2 / 5.25 * 100)


def test_falling_line_gives_negative_gain():
    assert band.kvco_pct_per_volt([5.5e9], [5.0e9], 0.25, 0.45)[0] < 0


def test_gain_refuses_inverted_window():
    with pytest.raises(WaveError):
        band.kvco_pct_per_volt([5.0e9], [5.5e9], 0.45, 0.25)


def test_drift_per_25c():
    found = band.drift_pct_per_25c([5.0e9, 4.0e9], [5.05e9, 3.9e9], -40, -15)
    assert found == pytest.approx([1.0, -2.5])


def test_drift_scales_to_25c():
    assert band.drift_pct_per_25c([5.0e9], [5.1e9], 125, 75)[0] == pytest.approx(1.0)


def test_drift_refuses_one_temperature():
    with pytest.raises(WaveError):
        band.drift_pct_per_25c([5e9], [5e9], 25, 25)


def test_tracking_sign():
    found = band.tracking_error_pct([2.6e9, 2.4e9], [5.0e9, 5.0e9])
    assert found == pytest.approx([4.0, -4.0])


@pytest.mark.parametrize("values", [[-3.0, 2.0, 1.0], [1.0, 2.0, -3.0]])
def test_worst_keeps_the_sign_in_either_order(values):
    assert band.worst(values) == -3.0


@pytest.mark.parametrize("values", [[0.5, -0.2], [-0.2, 0.5]])
def test_worst_positive_in_either_order(values):
    assert band.worst(values) == 0.5


def test_worst_refuses_empty_and_nan():
    with pytest.raises(WaveError):
        band.worst([])
    with pytest.raises(WaveError):
        band.worst([1.0, float("nan")])


@pytest.mark.parametrize("temp, near", [(-40, -15), (125, 100), (25, 50)])
def test_near_temperature(temp, near):
    assert band.near_temperature(temp) == near


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def instance(deck, name):
    return next(line.split() for line in deck.splitlines() if line.split() and line.split()[0] == name)


def test_deck_wires_the_port_contract():
    deck = band.chain_deck(CORNER, [(3, 0), (3, 1)], 0.25, "chain.txt")
    assert len(instance(deck, "xvco")) == 1 + 16 + 1
    assert len(instance(deck, "xilfd")) == 1 + 18 + 1
    assert len(instance(deck, "xbias")) == 1 + 38 + 1
    assert instance(deck, "xilfd")[1:3] == ["inj_p", "inj_n"]
    assert "R3 vp vctrl {6k*res_scale}" in deck and "C3 vctrl 0 {0.25p*cap_scale}" in deck
    assert "option temp" not in deck


def test_deck_steps_every_bit_on_one_edge():
    deck = band.chain_deck(CORNER, [(3, 15), (4, 16)], 0.35, "chain.txt")
    edge = band.ENABLE + band.SWEEP.start + band.SWEEP.dwell
    for name, before, after in (("band4", "0", "0.7000"), ("band0", "0.7000", "0"),
                                ("range2", "0", "0.7000"), ("range0", "0.7000", "0")):
        words = instance(deck, f"V{name}")
        assert f"{edge:.6e} {before}" in " ".join(words) and f"{edge + band.EDGE:.6e} {after})" in " ".join(words)


def test_free_running_deck_holds_injection_low():
    deck = band.chain_deck(CORNER, [(3, 0)], 0.25, "chain.txt", band.STEPPED, injection=False, temperature=-15)
    assert instance(deck, "xilfd")[1:3] == ["inj_held_p", "inj_held_n"]
    assert "option temp=-15" in deck


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

class FakeRunner:
    """Writes each chain's file at set frequencies in place of running ngspice."""

    def __init__(self, folder, rings, fail=()):
        self.folder, self.rings, self.fail, self.decks = folder, rings, fail, {}

    def run(self, name, text, attempts):
        if name in self.fail:
            raise band.SimulationError(f"{name}: stopped")
        self.decks[name] = text
        write_chain(self.folder / f"{name}.txt", self.rings[name], [ring / 2 for ring in self.rings[name]])

    def path(self, name):
        return self.folder / name


def test_bench_maps_each_code_to_its_point(tmp_path):
    runner = FakeRunner(tmp_path, {"a": [4.8e9, 4.9e9], "b": [5.6e9, 5.7e9]})
    bench = band.Bench(runner, CORNER)
    found = bench.measure([band.Chain("a", 0.25, [(2, 0), (2, 1)]), band.Chain("b", 0.45, [(2, 0), (2, 1)])])
    assert found["a"][band.Point(2, 1, 0.25)].ring == pytest.approx(4.9e9, rel=1e-4)
    assert found["b"][band.Point(2, 0, 0.45)].output == pytest.approx(2.8e9, rel=1e-4)
    assert "dc=" not in runner.decks["a"] and "Vctl vp 0 0.25000" in runner.decks["a"]


def test_bench_fails_when_a_run_fails(tmp_path):
    bench = band.Bench(FakeRunner(tmp_path, {"a": [5e9], "b": [5e9]}, fail=("b",)), CORNER)
    with pytest.raises(band.SimulationError):
        bench.measure([band.Chain("a", 0.25, [(2, 0)]), band.Chain("b", 0.45, [(2, 0)])])


# ------------------------------------------------------------------------------
#  Figures of one corner
# ------------------------------------------------------------------------------

LOW, HIGH = band.window_end(0, VDD), band.window_end(1, VDD)


def output_of(code, number, volts):
    """Output in GHz: 2 % a band, 20 % a range, 30 %/V."""
    return (2.2 + 0.44 * code) * (1 + 0.02 * number) * (1 + 0.3 * (volts - 0.35))


def readings(codes, output=output_of):
    return {band.Point(code, number, volts): band.Reading(2e9 * output(code, number, volts),
                                                          1e9 * output(code, number, volts))
            for code in codes for number in band.BANDS for volts in (LOW, HIGH)}


def checks(sweep, free_ratio=lambda point: 1.0, drift=1.0):
    points = [point for point in sweep if point.band in band.CHECK_BANDS]
    free = {point: band.Reading(sweep[point].ring, sweep[point].ring / 2 * free_ratio(point)) for point in points}
    shifted = {point: band.Reading(sweep[point].ring * drift) for point in points}
    return free, shifted


def test_summary_of_known_bands():
    sweep = readings([0, 2])
    free, shifted = checks(sweep, drift=1.01)
    picked = {2.38e9: 0, 2.8e9: 2, 3.2e9: 2}
    results, _, unlocked = band.summarise(picked, sweep, free, shifted, VDD, 125)
    assert unlocked == 0
    assert results["fout_min_ghz"] == pytest.approx(output_of(0, 0, LOW))
    assert results["fout_max_ghz"] == pytest.approx(output_of(2, 31, HIGH))
    assert results["overlap_min_pct"] > 0
    assert results["kvco_min_pct_per_v"] > 0
    assert results["drift_pct_per_25c"] == pytest.approx(1.0)
    assert results["tracking_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert (results["range_bottom"], results["range_top"]) == (0, 2)


def test_summary_overlap_and_gain_values():
    sweep = readings([1])
    free, shifted = checks(sweep)
    results, _, _ = band.summarise({2.38e9: 1, 3.2e9: 1}, sweep, free, shifted, VDD, -40)
    expected = min((output_of(1, number, HIGH) - output_of(1, number + 1, LOW))
                   / ((output_of(1, number, HIGH) + output_of(1, number + 1, LOW)) / 2) * 100 for number in range(31))
    assert results["overlap_min_pct"] == pytest.approx(expected)
    gain = (1 + 0.3 * (HIGH - 0.35) - 1 - 0.3 * (LOW - 0.35)) / (HIGH - LOW) / (1 + 0.3 * ((LOW + HIGH) / 2 - 0.35)) * 100
    assert results["kvco_min_pct_per_v"] == pytest.approx(gain)
    assert results["kvco_max_pct_per_v"] == pytest.approx(gain)


def test_summary_takes_the_bottom_and_top_from_their_own_ranges():
    sweep = readings([0, 3])
    free, shifted = checks(sweep)
    results, _, _ = band.summarise({2.38e9: 3, 3.2e9: 0}, sweep, free, shifted, VDD, 125)
    assert results["fout_min_ghz"] == pytest.approx(output_of(3, 0, LOW))
    assert results["fout_max_ghz"] == pytest.approx(output_of(0, 31, HIGH))


@pytest.mark.parametrize("first, second", [(1.05, 0.97), (0.97, 1.05)])
def test_summary_tracking_worst_in_either_order(first, second):
    sweep = readings([2])
    ratios = {0: first, 31: second, 15: 1.0}
    free, shifted = checks(sweep, lambda point: ratios[point.band])
    results, _, _ = band.summarise({2.38e9: 2, 3.2e9: 2}, sweep, free, shifted, VDD, 125)
    assert results["tracking_error_pct"] == pytest.approx(5.0)


def test_summary_counts_unlocked_points_and_refuses_their_figures():
    sweep = readings([2])
    free, shifted = checks(sweep)
    sweep[band.Point(2, 0, LOW)] = band.Reading(sweep[band.Point(2, 0, LOW)].ring, note="output: not settled")
    sweep[band.Point(2, 7, HIGH)].output *= 1.01
    results, _, unlocked = band.summarise({2.38e9: 2, 3.2e9: 2}, sweep, free, shifted, VDD, 125)
    assert unlocked == 2
    assert isinstance(results["fout_min_ghz"], WaveError)
    assert isinstance(results["overlap_min_pct"], WaveError)
    assert results["fout_max_ghz"] == pytest.approx(output_of(2, 31, HIGH))


def test_summary_drift_sign_is_dropped_but_size_kept():
    sweep = readings([2])
    free, shifted = checks(sweep, drift=0.98)
    results, _, _ = band.summarise({2.38e9: 2, 3.2e9: 2}, sweep, free, shifted, VDD, -40)
    assert results["drift_pct_per_25c"] == pytest.approx(2.0)


# ------------------------------------------------------------------------------
#  Cost
# ------------------------------------------------------------------------------

def cost_rows(lines):
    return {line.split()[0]: [float(word) for word in line.split()[1:]] for line in lines[1:]}


def test_cost_adds_each_kind_and_all():
    spans = {"search_r0": 3e-9, "search_r1": 3e-9, "sweep_r1_low": 50e-9}
    cpu = {"search_r0": 20.0, "search_r1": 10.0, "sweep_r1_low": 250.0}
    points = {"search_r0": 900, "search_r1": 800, "sweep_r1_low": 14000}
    rows = cost_rows(band.cost_lines(spans, cpu, points))
    assert rows["search"] == pytest.approx([2, 6.0, 1700, 30.0, 5.0])
    assert rows["sweep"] == pytest.approx([1, 50.0, 14000, 250.0, 5.0])
    assert rows["all"] == pytest.approx([3, 56.0, 15700, 280.0, 5.0])


def test_cost_is_per_ns_not_per_second():
    rows = cost_rows(band.cost_lines({"drift_r2_low": 8e-9}, {"drift_r2_low": 40.0}, {"drift_r2_low": 2300}))
    assert rows["drift"][-1] == pytest.approx(5.0)


@pytest.mark.parametrize("cpu, points", [({}, {"sweep_a": 10}), ({"sweep_a": 1.0}, {})])
def test_cost_refuses_a_chain_without_its_record(cpu, points):
    with pytest.raises(ValueError, match="sweep_a"):
        band.cost_lines({"sweep_a": 1e-9}, cpu, points)


def test_cost_refuses_no_chains():
    with pytest.raises(ValueError):
        band.cost_lines({}, {}, {})
