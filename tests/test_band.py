# ==============================================================================
#  test_band.py - band bench measurements, chains and decks
# ==============================================================================

import numpy as np
import pytest

from gieclk import band, loopgain
from gieclk.decks import Corner, DeckError
from gieclk.model import BenchError
from gieclk.waves import WaveError

VDD = 0.7
CORNER = Corner("tt_0p70v_25c", VDD, "header.spice", "cells.spice", "/root")
LOW, HIGH = band.window_end(0, VDD), band.window_end(1, VDD)


def wave(time, phase):
    """A full-swing clock with 15 % of each period spent on each edge."""
    return np.clip((np.abs(phase % 1.0 - 0.5) - 0.1) / 0.15, 0.0, 1.0) * VDD


def clock(frequency, span=4e-9, step=1e-12):
    time = np.arange(0.0, span, step)
    return time, wave(time, time * frequency)


def write_columns(path, time, columns):
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table, fmt="%.9e")
    return path


def chain_file(path, bands, periods, rings, start=0.3e-9, step=1e-12):
    """wrdata file of a chain whose ring runs at rings[k] from switch k on,
    and is flat until start, as from a held operating point."""
    rows = band.chain_schedule(bands, periods)
    time = np.arange(0.0, rows[-1][2] + 2 * band.EDGE, step)
    switches = np.array([row[0] for row in rows])
    rate = np.array(rings)[np.searchsorted(switches, time, side="right") - 1]
    rate[time < start] = 0.0
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))]) + 0.5
    return write_columns(path, time, [wave(time, phase), wave(time, phase + 0.5), np.full_like(time, LOW)])


# ------------------------------------------------------------------------------
#  Period reads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [2.38e9, 4.8e9, 8.0e9])
def test_period_of_a_clock(rate):
    period, count = band.period_read(*clock(rate), 1.0e-9, 3.0e-9)
    assert period == pytest.approx(1 / rate, rel=1e-5) and count >= 2


def test_half_rate_clock_reads_twice_the_period():
    fast, _ = band.period_read(*clock(5e9), 0.5e-9, 3e-9)
    slow, _ = band.period_read(*clock(2.5e9), 0.5e-9, 3e-9)
    assert slow / fast == pytest.approx(2.0, rel=1e-5)


def test_read_under_the_least_periods_is_short():
    with pytest.raises(band.ShortRead):
        band.period_read(*clock(2.4e9), 1e-9, 1.8e-9, least=2)
    with pytest.raises(band.ShortRead):
        band.period_read(*clock(2.4e9), 1e-9, 1.4e-9, least=1)


@pytest.mark.parametrize("offset", np.linspace(0.0, 1.0, 11))
def test_either_edge_read_of_the_shortest_window(offset):
    rate = 4.0e9
    begin = 1.0e-9 + offset / rate
    span = band.READ_WINDOW * band.PERIOD_SLACK / rate
    period, count = band.period_read(*clock(rate), begin, begin + span, both=False)
    assert period == pytest.approx(1 / rate, rel=1e-5) and count >= 1


def test_both_edges_need_longer_than_either():
    rate = 4.0e9
    begin = 1.0e-9 + 0.45 / rate
    with pytest.raises(band.ShortRead):
        band.period_read(*clock(rate), begin, begin + 1.5 / rate)
    assert band.period_read(*clock(rate), begin, begin + 1.5 / rate, both=False)[0] == pytest.approx(1 / rate, rel=1e-5)


def test_either_edge_read_under_a_period_is_short():
    with pytest.raises(band.ShortRead):
        band.period_read(*clock(2.4e9), 1e-9, 1.4e-9, both=False)


def test_flat_signal_does_not_oscillate():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(WaveError, match="oscillate"):
        band.period_read(time, np.full_like(time, 0.35), 1e-9, 3e-9)


def test_read_outside_the_run_fails():
    with pytest.raises(WaveError, match="covers"):
        band.period_read(*clock(3e9, span=2e-9), 1e-9, 2.5e-9)


# ------------------------------------------------------------------------------
#  Chains
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("before, after, periods", [(0, 1, 1.0), (31, 30, 1.0), (1, 2, 1.5), (30, 28, 1.5),
                                                    (3, 4, 2.0), (24, 16, 3.0), (23, 7, 4.0), (15, 16, 4.0)])
def test_settling_follows_the_largest_bit_a_step_changes(before, after, periods):
    assert band.settle_periods(before, after) == periods


def test_no_step_has_no_settling():
    with pytest.raises(ValueError):
        band.settle_periods(7, 7)


def test_schedule_of_known_periods():
    rows = band.chain_schedule([0, 1, 2, 3, 4], [200e-12, 190e-12, 180e-12, 170e-12, 160e-12])
    first_end = band.FIRST_EDGE + band.HELD_SETTLE + band.READ_WINDOW * 200e-12
    assert rows[0] == pytest.approx((0.0, band.FIRST_EDGE + band.HELD_SETTLE, first_end))
    assert rows[1][0] == pytest.approx(first_end + band.EDGE)
    assert rows[1][1] - rows[1][0] == pytest.approx(1.0 * 190e-12)
    assert rows[2][1] - rows[2][0] == pytest.approx(1.5 * 180e-12)
    assert rows[4][1] - rows[4][0] == pytest.approx(2.0 * 160e-12)
    assert all(end - begin == pytest.approx(band.READ_WINDOW * period) for (_, begin, end), period
               in zip(rows, [200e-12, 190e-12, 180e-12, 170e-12, 160e-12]))


def test_chain_step_is_a_fiftieth_of_the_fastest_ring_period():
    assert band.chain_step([400e-12, 330e-12, 360e-12]) == pytest.approx(330e-12 / band.PERIOD_SLACK / 50)
    assert band.chain_step([150e-12, 120e-12]) == band.RING_STEP


@pytest.mark.parametrize("periods", [[], [200e-12, 0.0], [-1e-12]])
def test_chain_step_refuses_bad_periods(periods):
    with pytest.raises(ValueError):
        band.chain_step(periods)


def test_schedule_needs_a_period_for_every_band():
    with pytest.raises(ValueError):
        band.chain_schedule([0, 1], [200e-12])


def test_period_estimates_scale_with_the_search_and_fall_with_the_band():
    found = band.period_estimates(5.0e9, [0, 15, 31])
    assert found[0] == pytest.approx(band.PERIOD_SLACK / (band.BANK_FLOOR * 5.0e9))
    assert found[0] > found[1] > found[2]
    assert band.period_estimates(10e9, [7])[0] == pytest.approx(band.period_estimates(5e9, [7])[0] / 2)


@pytest.mark.parametrize("search", [0.0, -1e9, float("nan")])
def test_period_estimates_refuse_bad_input(search):
    with pytest.raises(WaveError):
        band.period_estimates(search, [3])


def test_chain_sources_switch_every_bit_on_one_edge():
    lines = band.chain_sources(CORNER, [15, 16], [0.0, 2e-9])
    text = {line.split()[0]: line for line in lines}
    assert "2.000000e-09 0.7000 2.020000e-09 0)" in text["Vband0"]
    assert "2.000000e-09 0 2.020000e-09 0.7000)" in text["Vband4"]
    assert set(text) == {f"Vband{bit}" for bit in range(5)}


def test_chains_visit_every_band_once_a_bit_a_step_from_band_31_and_15():
    visited = [number for bands in band.CHAIN_ORDERS.values() for number in bands]
    assert sorted(visited) == list(band.BANDS)
    assert [bands[0] for bands in band.CHAIN_ORDERS.values()] == [31, 15]
    for bands in band.CHAIN_ORDERS.values():
        steps = [before ^ after for before, after in zip(bands, bands[1:])]
        assert all(bin(step).count("1") == 1 for step in steps)
        opened = [after & step for after, step in zip(bands[1:], steps)]
        assert 8 not in opened and 16 not in opened


def test_read_chain_gives_each_band_its_own_frequency(tmp_path):
    bands = list(range(6))
    periods = [260e-12 - 10e-12 * band_code for band_code in bands]
    rings = [1.1 / period for period in periods]
    path = chain_file(tmp_path / "chain.txt", bands, periods, rings)
    found = band.read_chain(path, bands, periods)
    assert found == pytest.approx([ring / 2 for ring in rings], rel=1e-4)


def test_read_chain_is_short_when_a_band_runs_slow(tmp_path):
    bands = [0, 1, 2]
    periods = [250e-12, 240e-12, 230e-12]
    rings = [1 / 250e-12, 0.3 / 240e-12, 1 / 230e-12]
    with pytest.raises(band.ShortRead, match="band 1"):
        band.read_chain(chain_file(tmp_path / "chain.txt", bands, periods, rings), bands, periods)


def test_read_chain_is_short_when_the_ring_starts_late(tmp_path):
    bands = [0, 1]
    periods = [250e-12, 240e-12]
    path = chain_file(tmp_path / "chain.txt", bands, periods, [4e9, 4.2e9], start=1.5e-9)
    with pytest.raises(band.ShortRead, match="first edge"):
        band.read_chain(path, bands, periods)


def test_read_chain_fails_on_a_stopped_ring(tmp_path):
    bands = [0, 1, 2]
    periods = [250e-12, 240e-12, 230e-12]
    with pytest.raises(WaveError, match="oscillate"):
        band.read_chain(chain_file(tmp_path / "chain.txt", bands, periods, [4e9, 0.0, 4e9]), bands, periods)


def test_read_chain_fails_on_a_truncated_file(tmp_path):
    bands = [0, 1, 2]
    periods = [250e-12, 240e-12, 230e-12]
    path = chain_file(tmp_path / "chain.txt", bands, periods, [4e9, 4.1e9, 4.2e9])
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) * 2 // 3]) + "\n")
    with pytest.raises(WaveError, match="covers"):
        band.read_chain(path, bands, periods)


def test_read_chain_fails_on_a_garbled_file(tmp_path):
    bands = [0, 1]
    periods = [250e-12, 240e-12]
    path = chain_file(tmp_path / "chain.txt", bands, periods, [4e9, 4.1e9])
    rows = path.read_text().splitlines()
    rows[100] = rows[100].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveError):
        band.read_chain(path, bands, periods)


# ------------------------------------------------------------------------------
#  Held reads
# ------------------------------------------------------------------------------

def held_file(path, ring, output, span=4e-9, start=0.3e-9, step=1e-12):
    time = np.arange(0.0, span, step)
    ring_phase = np.where(time < start, 0.0, (time - start) * ring) + 0.5
    return write_columns(path, time, [wave(time, ring_phase), wave(time, time * output), np.full_like(time, LOW)])


def free_file(path, output, span=4e-9, step=1e-12):
    """A free-running file without the ring: phase i and vctrl."""
    time = np.arange(0.0, span, step)
    return write_columns(path, time, [wave(time, time * output), np.full_like(time, LOW)])


def test_free_read_gives_the_output_with_the_ring(tmp_path):
    output = band.read_free(held_file(tmp_path / "free.txt", 5.6e9, 3.0e9), band.Point(3, 0, LOW), True)
    assert output == pytest.approx(3.0e9, rel=1e-4)


def test_free_read_gives_the_output_without_the_ring(tmp_path):
    assert band.read_free(free_file(tmp_path / "free.txt", 2.7e9), band.Point(3, 0, LOW), False) \
        == pytest.approx(2.7e9, rel=1e-4)


@pytest.mark.parametrize("with_ring", [True, False])
def test_free_read_refuses_a_file_of_the_other_deck(tmp_path, with_ring):
    path = (free_file(tmp_path / "free.txt", 2.7e9) if with_ring
            else held_file(tmp_path / "free.txt", 5.6e9, 3.0e9))
    with pytest.raises(WaveError, match="columns"):
        band.read_free(path, band.Point(3, 0, LOW), with_ring)


def test_free_read_of_a_truncated_file_fails(tmp_path):
    path = held_file(tmp_path / "free.txt", 5.6e9, 3.0e9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:3])]) + "\n")
    with pytest.raises(WaveError):
        band.read_free(path, band.Point(3, 0, LOW), True)


def test_free_read_of_a_garbled_file_fails(tmp_path):
    path = free_file(tmp_path / "free.txt", 2.7e9)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        band.read_free(path, band.Point(3, 0, LOW), False)


def test_free_read_of_a_stopped_divider_fails(tmp_path):
    path = held_file(tmp_path / "free.txt", 5.6e9, 0.0)
    with pytest.raises(BenchError, match="does not run"):
        band.read_free(path, band.Point(3, 0, LOW), True)


def test_held_read_gives_half_the_ring(tmp_path):
    assert band.read_held(held_file(tmp_path / "held.txt", 5.0e9, 2.5e9), band.Point(3, 15, 0.35)) \
        == pytest.approx(2.5e9, rel=1e-4)


def test_lock_read_fails_on_a_divider_off_half_the_ring(tmp_path):
    with pytest.raises(BenchError, match="not in lock"):
        band.read_lock(held_file(tmp_path / "lock.txt", 5.0e9, 2.6e9, span=5e-9), band.Point(3, 15, 0.35))


def test_lock_read_of_a_locked_divider(tmp_path):
    half, output = band.read_lock(held_file(tmp_path / "lock.txt", 5.0e9, 2.5e9, span=5e-9), band.Point(3, 15, 0.35))
    assert output / half == pytest.approx(1.0, abs=1e-4)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

SEARCH = {code: (1.85 + 0.32 * code) * 1e9 for code in band.RANGES}


def test_lock_run_holds_its_reads_after_the_reserve_and_pull_in():
    period = band.period_estimates(5e9, [15])[0]
    stop = band.lock_stop(2.5e9, 15)
    reads = (band.LOCK_READS + 1.5) * 2 * period
    assert stop == pytest.approx(band.FIRST_EDGE + band.model.LOCK_SETTLE + reads, rel=1e-9)
    assert band.lock_stop(1.25e9, 15) - stop == pytest.approx(reads, rel=1e-9)
    assert band.lock_stop(2.5e9, 0) > stop > band.lock_stop(2.5e9, 31)


@pytest.mark.parametrize("half_ring", [0.0, -2.5e9, float("nan")])
def test_lock_run_refuses_a_bad_half_ring(half_ring):
    with pytest.raises(WaveError):
        band.lock_stop(half_ring, 15)


def test_pick_takes_the_range_nearest_each_target():
    picked = band.pick_ranges(SEARCH, [2.38e9, 2.8e9, 3.2e9])
    assert picked == {2.38e9: 2, 2.8e9: 3, 3.2e9: 4}


def test_pick_follows_frequency_not_code_order():
    reversed_search = {code: SEARCH[7 - code] for code in band.RANGES}
    assert band.pick_ranges(reversed_search, [2.38e9])[2.38e9] == 5


def test_pick_needs_every_range():
    with pytest.raises(WaveError):
        band.pick_ranges({code: SEARCH[code] for code in range(7)}, [2.8e9])


def test_pick_refuses_nan():
    with pytest.raises(WaveError):
        band.pick_ranges(SEARCH | {4: float("nan")}, [2.8e9])


def test_overlap_of_known_bands():
    low, high = np.array([2.0, 2.1, 2.2]), np.array([2.15, 2.25, 2.35])
    assert band.overlaps_pct(low, high) == pytest.approx([0.05 / 2.125 * 100, 0.05 / 2.225 * 100])


def test_gap_reads_negative_and_swapped_ends_change_the_figure():
    low, high = np.array([2.0, 2.2]), np.array([2.1, 2.3])
    assert band.overlaps_pct(low, high)[0] == pytest.approx(-0.1 / 2.15 * 100)
    assert band.overlaps_pct(high, low)[0] == pytest.approx((2.0 - 2.3) / 2.15 * 100)


def test_overlap_refuses_unequal_tables():
    with pytest.raises(WaveError):
        band.overlaps_pct(np.ones(3), np.ones(4))


def test_gain_of_known_line():
    assert band.kvco_pct_per_volt(2.0, 2.2, 0.25, 0.45) == pytest.approx(0.2 / 0.2 / 2.1 * 100)


def test_falling_line_gives_negative_gain():
    assert band.kvco_pct_per_volt(2.2, 2.0, 0.25, 0.45) < 0


def test_gain_refuses_inverted_window():
    with pytest.raises(WaveError):
        band.kvco_pct_per_volt(2.0, 2.2, 0.45, 0.25)


def test_drift_per_25c_towards_room():
    assert band.drift_pct_per_25c([3.0], [3.0 * 1.026], -40, 25) == pytest.approx([1.0])
    assert band.drift_pct_per_25c([3.0], [3.0 * 1.04], 125, 25) == pytest.approx([1.0])
    assert band.drift_pct_per_25c([3.0], [3.0 * 0.98], 125, 25) == pytest.approx([-0.5])


def test_drift_refuses_one_temperature():
    with pytest.raises(WaveError):
        band.drift_pct_per_25c([3.0], [3.1], 25, 25)


def test_room_reference():
    assert (band.room_reference(-40), band.room_reference(125), band.room_reference(25)) == (25, 25, 50)


def test_tracking_sign():
    assert band.tracking_error_pct([2.1e9, 1.9e9], [2.0e9, 2.0e9]) == pytest.approx([5.0, -5.0])


@pytest.mark.parametrize("values", [[0.5, -3.0, 2.0], [2.0, -3.0, 0.5]])
def test_worst_keeps_the_sign_in_either_order(values):
    assert band.worst(values) == -3.0


def test_worst_refuses_empty_and_nan():
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(WaveError):
            band.worst(values)


def half_ring(code, number, volts):
    """2 % a band, 20 % a range, 30 %/V, in Hz."""
    return (2.2 + 0.44 * code) * (1 + 0.02 * number) * (1 + 0.3 * (volts - 0.35)) * 1e9


def sweep_of(codes, value=half_ring):
    return {band.Point(code, number, volts): value(code, number, volts)
            for code in codes for number in band.BANDS for volts in (LOW, HIGH)}


def test_coverage_of_known_bands():
    results, places = band.coverage({2.38e9: 0, 2.8e9: 2, 3.2e9: 2}, sweep_of([0, 2]), (LOW, HIGH))
    assert results["fout_min_ghz"] == pytest.approx(half_ring(0, 0, LOW) / 1e9)
    assert results["fout_max_ghz"] == pytest.approx(half_ring(2, 31, HIGH) / 1e9)
    gain = 0.3 * (HIGH - LOW) / (HIGH - LOW) / (1 + 0.3 * ((LOW + HIGH) / 2 - 0.35)) * 100
    assert results["kvco_min_pct_per_v"] == pytest.approx(gain)
    assert results["kvco_max_pct_per_v"] == pytest.approx(gain)
    expected = min((half_ring(0, number, HIGH) - half_ring(0, number + 1, LOW))
                   / ((half_ring(0, number, HIGH) + half_ring(0, number + 1, LOW)) / 2) * 100 for number in range(31))
    assert results["overlap_min_pct"] == pytest.approx(expected)
    assert places["lowest output"] == [band.Point(0, 0, LOW)]
    assert places["highest output"] == [band.Point(2, 31, HIGH)]


def test_coverage_takes_the_bottom_and_top_from_their_own_ranges():
    results, places = band.coverage({2.38e9: 3, 3.2e9: 0}, sweep_of([0, 3]), (LOW, HIGH))
    assert results["fout_min_ghz"] == pytest.approx(half_ring(3, 0, LOW) / 1e9)
    assert results["fout_max_ghz"] == pytest.approx(half_ring(0, 31, HIGH) / 1e9)
    assert places["lowest output"] == [band.Point(3, 0, LOW)]


@pytest.mark.parametrize("narrow, other", [(1, 4), (4, 1)])
def test_coverage_finds_the_smallest_overlap_in_either_range(narrow, other):
    sweep = sweep_of([1, 4])
    sweep[band.Point(narrow, 21, LOW)] *= 1.01
    sweep[band.Point(other, 9, LOW)] *= 1.005
    results, places = band.coverage({2.38e9: 1, 3.2e9: 4}, sweep, (LOW, HIGH))
    assert places["smallest overlap"] == [band.Point(narrow, 20, HIGH), band.Point(narrow, 21, LOW)]
    upper, lower = sweep[band.Point(narrow, 20, HIGH)], sweep[band.Point(narrow, 21, LOW)]
    assert results["overlap_min_pct"] == pytest.approx((upper - lower) / ((upper + lower) / 2) * 100)


@pytest.mark.parametrize("slow, fast", [(5, 20), (20, 5)])
def test_coverage_gain_extremes_in_either_order(slow, fast):
    sweep = sweep_of([2])
    sweep[band.Point(2, slow, HIGH)] = sweep[band.Point(2, slow, LOW)] * 1.04
    sweep[band.Point(2, fast, HIGH)] = sweep[band.Point(2, fast, LOW)] * 1.10
    results, _ = band.coverage({2.38e9: 2, 3.2e9: 2}, sweep, (LOW, HIGH))
    assert results["kvco_min_pct_per_v"] == pytest.approx(0.04 / (HIGH - LOW) / 1.02 * 100)
    assert results["kvco_max_pct_per_v"] == pytest.approx(0.10 / (HIGH - LOW) / 1.05 * 100)


def test_coverage_fails_on_a_missing_band():
    sweep = sweep_of([2])
    del sweep[band.Point(2, 17, HIGH)]
    with pytest.raises(WaveError):
        band.coverage({2.38e9: 2, 3.2e9: 2}, sweep, (LOW, HIGH))


def test_tracking_points_take_each_band_from_its_own_range():
    picked = {target: code for target, code in zip(band.TARGETS, [1, 2, 2, 2, 3, 3, 3, 4, 4])}
    points = band.tracking_points(picked, (LOW, HIGH))
    assert points == [band.Point(1, 0, LOW), band.Point(1, 0, HIGH), band.Point(3, 15, LOW),
                      band.Point(3, 15, HIGH), band.Point(4, 31, LOW), band.Point(4, 31, HIGH)]


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

def words_of(deck, name):
    return next(line.split() for line in deck.splitlines() if line.split() and line.split()[0] == name)


@pytest.fixture
def blocks(cases):
    return Corner("tt_0p70v_25c", VDD, "header.spice", str(cases / "band_ports_lines.sp"), str(cases.parents[1]))


def test_ring_deck_wires_blocks_by_port_name(blocks):
    deck = band.ring_deck(blocks, [band.Point(3, 0, LOW), band.Point(3, 31, HIGH, 25.0)], "p", [2e-9, 2e-9])
    assert words_of(deck, "xvco")[-5:] == ["pfix", "ptune", "vdd", "0", "vco"]
    assert words_of(deck, "xvco")[10:13] == ["iring", "en_osc", "byp"] and "Vbyp byp 0 0" in deck
    assert words_of(deck, "xbias")[1:3] == ["en", "iring"]
    assert "xilfd" not in deck and "xload inj_p inj_n en_osc vdd 0 band_injection_load" in deck
    assert ".ic v(xvco.ring1)=0" in deck
    assert deck.index("wrdata p0.txt") < deck.index("option temp=25") < deck.index("wrdata p1.txt")
    assert "alter Vband4 dc=0.7000" in deck


def test_whole_deck_free_running_holds_injection_low(blocks):
    deck = band.whole_deck(blocks, [band.Point(3, 0, LOW)], "p", [3e-9], injection=False)
    assert words_of(deck, "xilfd")[1:5] == ["inj_held_p", "inj_held_n", "pfix", "ptune"]
    assert "xload inj_p inj_n en_osc vdd 0 band_injection_load" in deck
    assert "v(ia)=0" in deck


def own_feed_corner(tmp_path, cases):
    text = (cases / "band_ports_lines.sp").read_text()
    text = text.replace(".subckt bias en iring itail", ".subckt bias en iring iring_ilfd itail")
    text = text.replace(".subckt ilfd inj_p inj_n pfix ptune band4", ".subckt ilfd inj_p inj_n vctrl band4")
    text = text.replace("range1 range0 en\n+ i q ib qb", "range1 range0 iring en\n+ i q ib qb")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Corner("tt_0p70v_25c", VDD, "header.spice", str(netlist), str(cases.parents[1]))


def test_free_running_deck_leaves_out_the_ring_when_the_divider_has_its_own_feed(tmp_path, cases):
    corner = own_feed_corner(tmp_path, cases)
    deck = band.whole_deck(corner, [band.Point(3, 0, LOW)], "p", [3e-9], injection=False)
    assert "xvco" not in deck and "band_injection_load" not in deck
    assert words_of(deck, "xilfd")[1:4] == ["inj_held_p", "inj_held_n", "vctrl"]
    assert words_of(deck, "xilfd")[-9] == "iring_ilfd"
    assert "Niring_d iring iring 0 0 nmos_lvt l=60n nfin=8" in deck
    assert ".ic v(ia)=0" in deck and "wrdata p0.txt v(ia) v(vctrl)" in deck


def test_injected_deck_keeps_the_ring_with_its_own_feed(tmp_path, cases):
    deck = band.whole_deck(own_feed_corner(tmp_path, cases), [band.Point(3, 0, LOW)], "p", [3e-9])
    assert words_of(deck, "xvco")[0] == "xvco" and "Niring_d" not in deck
    assert "wrdata p0.txt v(inj_p) v(ia) v(vctrl)" in deck


def wrdata_vectors(deck):
    return [word[2:-1] for word in words_of(deck, "wrdata")[2:]]


@pytest.mark.parametrize("feed", ["lines", "own"])
def test_free_reader_takes_the_vectors_its_deck_writes(tmp_path, cases, feed):
    corner = own_feed_corner(tmp_path, cases) if feed == "own" else Corner(
        "tt_0p70v_25c", VDD, "header.spice", str(cases / "band_ports_lines.sp"), str(cases.parents[1]))
    deck = band.whole_deck(corner, [band.Point(3, 0, LOW)], "p", [3e-9], injection=False)
    with_ring = feed == "lines"
    assert wrdata_vectors(deck) == band.free_columns(with_ring)
    path = held_file(tmp_path / "free.txt", 5.6e9, 3.0e9) if with_ring else free_file(tmp_path / "free.txt", 3.0e9)
    assert band.free_reader(corner)(path, band.Point(3, 0, LOW)) == pytest.approx(3.0e9, rel=1e-4)
    other = free_file(tmp_path / "other.txt", 3.0e9) if with_ring else held_file(tmp_path / "other.txt", 5.6e9, 3.0e9)
    with pytest.raises(WaveError, match="columns"):
        band.free_reader(corner)(other, band.Point(3, 0, LOW))


def test_divider_with_both_feeds_is_refused(tmp_path, cases):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((cases / "band_ports_lines.sp").read_text().replace("inj_n pfix ptune band4", "inj_n pfix ptune iring band4"))
    corner = Corner("tt_0p70v_25c", VDD, "header.spice", str(netlist), str(cases.parents[1]))
    with pytest.raises(DeckError, match="either"):
        band.whole_deck(corner, [band.Point(3, 0, LOW)], "p", [3e-9], injection=False)


def test_whole_deck_with_injection(blocks):
    deck = band.whole_deck(blocks, [band.Point(3, 0, LOW)], "p", [3e-9])
    assert words_of(deck, "xilfd")[1:3] == ["inj_p", "inj_n"] and "band_injection_load" not in deck
    assert ".ic v(xvco.ring1)=0 v(ia)=0" in deck
    assert words_of(deck, "xbd") == ["xbd", "ia", "clkdiv", "en_osc", "vdd", "0", "outbuf"]
    assert words_of(deck, "xbqb")[1:3] == ["qba", "qb"]


def test_deck_refuses_an_unknown_port(tmp_path, cases):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((cases / "band_ports_lines.sp").read_text().replace("inj_p inj_n pfix ptune vdd vss",
                                                                           "inj_p inj_n pfix ptune vtune vdd vss"))
    corner = Corner("tt_0p70v_25c", VDD, "header.spice", str(netlist), str(cases.parents[1]))
    with pytest.raises(DeckError, match="vtune"):
        band.ring_deck(corner, [band.Point(3, 0, LOW)], "p", [2e-9])


def test_held_points_take_the_step_of_their_own_ring_period(blocks):
    points = [band.Point(3, 0, LOW), band.Point(3, 31, HIGH)]
    batch = band.held_decks(blocks, "lock", points, [3e-9, 3e-9], whole=True, search={3: 2.0e9})
    limits = [float(line.split()[-1]) for line in batch["lock0"][0].splitlines() if line.startswith("tran ")]
    assert limits[0] == pytest.approx(1 / (band.BANK_FLOOR * 4.0e9) / 50, rel=1e-3)
    assert limits[1] == pytest.approx(band.RING_STEP)
    plain = band.held_decks(blocks, "lock", points, [3e-9, 3e-9], whole=True)
    assert [float(line.split()[-1]) for line in plain["lock0"][0].splitlines()
            if line.startswith("tran ")] == pytest.approx([band.WHOLE_STEP] * 2)


def test_deck_points_at_the_corner_temperature_come_first(blocks):
    with pytest.raises(DeckError):
        band.ring_deck(blocks, [band.Point(3, 0, LOW, 25.0), band.Point(3, 1, LOW)], "p", [2e-9, 2e-9])


def test_injection_load_copies_the_gates_and_switches(cases):
    body = loopgain.subckt_lines((cases / "band_ports_lines.sp").read_text(), "ilfd")
    names = [line.split()[0] for line in band.injection_load(body)[1:-1]]
    assert names[:9] == ["Nj1p_p", "Nj1p_n", "Nj1n_p", "Nj1n_n", "Ntj1", "Ntj2", "Nis", "Ntd1", "Ntd2"]
    assert "Nf1a_n" not in names and "Cw_i" not in names and "Cw_tail1" in names


def test_injection_load_refuses_a_stray_net(cases):
    body = loopgain.subckt_lines((cases / "band_ilfd_stray.sp").read_text(), "ilfd")
    with pytest.raises(DeckError, match="vbn"):
        band.injection_load(body)


def test_chain_deck_steps_bands_from_a_held_start(blocks):
    deck = band.chain_deck(blocks, 3, LOW, [0, 1, 2], [250e-12, 240e-12, 230e-12], "chain.txt")
    assert "Vband0 band0 0 pwl(" in deck and "alter" not in deck
    assert deck.count("tran ") == 1 and "wrdata chain.txt" in deck


# ------------------------------------------------------------------------------
#  Runs and cost
# ------------------------------------------------------------------------------

class FakeRunner:
    """Writes each held point's file at a set ring frequency in place of ngspice."""

    def __init__(self, folder, ring, span, fail=()):
        self.folder, self.ring, self.span, self.fail = folder, ring, span, fail
        self.timings, self.cpu, self.decks = {}, {}, {}

    def run(self, name, text):
        if name in self.fail:
            raise band.SimulationError(f"{name}: stopped")
        self.decks[name] = text
        count = text.count("\ntran ")
        for index in range(count):
            held_file(self.folder / f"{name}_{index}.txt", self.ring, self.ring / 2, span=self.span(name))
        self.timings[name], self.cpu[name] = (1000 * count, 1.0), 2.0 * count

    def path(self, name):
        return self.folder / name


def test_held_points_too_short_run_again_longer(tmp_path, blocks):
    runner = FakeRunner(tmp_path, 3.0e9, lambda name: 3e-9 if "long" in name else 1.2e-9)
    bench = band.Bench(runner, blocks)
    points = [band.Point(code, 15, 0.35) for code in range(3)]
    found = bench.held("search", points, [1.2e-9] * 3, band.read_held, share=2)
    assert set(found) == set(points) and all(value == pytest.approx(1.5e9, rel=1e-4) for value in found.values())
    assert {"search0", "search1", "search_long0", "search_long1", "search_long2"} <= set(runner.decks)
    assert bench.codes == {"search0": 2, "search1": 1, "search_long0": 1, "search_long1": 1, "search_long2": 1}


def test_held_points_fail_when_a_run_fails(tmp_path, blocks):
    bench = band.Bench(FakeRunner(tmp_path, 3.0e9, lambda name: 3e-9, fail=("search1",)), blocks)
    with pytest.raises(band.SimulationError):
        bench.held("search", [band.Point(code, 15, 0.35) for code in range(3)], [3e-9] * 3, band.read_held)


def cost_rows(lines):
    return {line.split()[0]: [float(word) for word in line.split()[1:]] for line in lines[1:]}


def test_cost_gives_points_a_cpu_second_for_each_run_and_all():
    rows = cost_rows(band.cost_lines({"search0": 4, "sweep_r1_low": 32}, {"search0": 900, "sweep_r1_low": 9000},
                                     {"search0": 10.0, "sweep_r1_low": 90.0}))
    assert rows["search0"] == pytest.approx([4, 900, 10.0, 90.0])
    assert rows["sweep_r1_low"] == pytest.approx([32, 9000, 90.0, 100.0])
    assert rows["all"] == pytest.approx([36, 9900, 100.0, 99.0])


@pytest.mark.parametrize("points, cpu", [({}, {"sweep_a": 1.0}), ({"sweep_a": 10}, {}), ({"sweep_a": 10}, {"sweep_a": 0.0})])
def test_cost_refuses_a_run_without_its_record(points, cpu):
    with pytest.raises(ValueError):
        band.cost_lines({"sweep_a": 32}, points, cpu)


def test_cost_refuses_no_runs():
    with pytest.raises(ValueError):
        band.cost_lines({}, {}, {})
