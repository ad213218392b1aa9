# ==============================================================================
#  test_ilfd.py - ilfd bench phase, slip, edges, margins and draws
# ==============================================================================

import re

import numpy as np
import pytest

from gieclk import ilfd, mismatch
from gieclk.band import Point
from gieclk.decks import Corner, DeckError
from gieclk.model import BenchError
from gieclk.waves import WaveError

VDD = 0.7
FREE = 2.9e9


def corner(cases):
    return Corner("tt_0p70v_25c", VDD, "header.spice", str(cases / "ilfd_bench_lines.sp"), str(cases.parents[1]))


def square(phase):
    """Rising through mid-swing at whole cycles, falling at half cycles,
    with linear edges a tenth of a period long."""
    fraction = (np.asarray(phase) + 0.05) % 1.0
    return (np.clip(fraction / 0.1, 0.0, 1.0) - np.clip((fraction - 0.5) / 0.1, 0.0, 1.0)) * VDD


def write_columns(path, time, columns):
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table, fmt="%.12e")
    return path


# ------------------------------------------------------------------------------
#  Phase against the injection
# ------------------------------------------------------------------------------

def test_square_rises_at_whole_cycles():
    time = np.arange(0, 2e-9, 1e-13)
    found = ilfd.full_swing_edges(time, square(time * 1e9), "test")
    assert found == pytest.approx([0.0, 1e-9], abs=2e-13) or found == pytest.approx([1e-9], abs=2e-13)


def test_locked_divider_holds_a_known_phase():
    output = 0.2e-9 + np.arange(40) / FREE
    injection = 0.2e-9 - 0.1 / FREE + np.arange(80) / (2 * FREE)
    times, phase = ilfd.relative_phase(output, injection)
    assert phase == pytest.approx(np.full(len(times), 0.1), abs=1e-9)


def test_divider_off_frequency_drifts_at_its_offset():
    output = np.arange(40) / (1.01 * FREE)
    injection = np.arange(80) / (2 * FREE)
    _, phase = ilfd.relative_phase(output, injection)
    slope = np.polyfit(np.arange(len(phase)), phase, 1)[0]
    assert slope == pytest.approx(1 / 1.01 - 1, rel=1e-6)


def test_injection_at_the_output_rate_reads_half_a_cycle_a_period():
    output = np.arange(40) / FREE
    _, phase = ilfd.relative_phase(output, np.arange(80) / FREE)
    assert np.diff(phase) == pytest.approx(np.full(len(phase) - 1, -0.5), abs=1e-9)


def test_output_edges_outside_the_injection_are_left_out():
    output = np.arange(40) / FREE
    injection = 10.5 / FREE + np.arange(20) / (2 * FREE)
    times, phase = ilfd.relative_phase(output, injection)
    assert times[0] == pytest.approx(11 / FREE) and phase == pytest.approx(np.full(len(times), -10.5), abs=1e-9)


@pytest.mark.parametrize("injection", [[1e-9], [2e-9, 1e-9], []])
def test_phase_refuses_too_few_or_unordered_injection_edges(injection):
    with pytest.raises(WaveError):
        ilfd.relative_phase(np.arange(10) * 1e-10, injection)


# ------------------------------------------------------------------------------
#  Slips
# ------------------------------------------------------------------------------

def track(slip_at, rate, held=0.2, sweep=5e-9, step=0.34e-9, span=30e-9):
    """Phase at the output edges: held until slip_at, then moving at rate
    cycles a second."""
    times = np.arange(1e-9, span, step)
    return times, held + rate * np.clip(times - slip_at, 0.0, None)


@pytest.mark.parametrize("rate", [1e9, -1e9])
def test_slip_is_read_where_the_phase_has_moved_half_a_cycle(rate):
    times, phase = track(12e-9, rate)
    assert ilfd.slip_time(times, phase, 5e-9) == pytest.approx(12.5e-9, abs=1e-15)


def test_slip_reads_a_later_slip_later():
    times, phase = track(12e-9, 1e9)
    later_times, later = track(16e-9, 1e9)
    assert ilfd.slip_time(later_times, later, 5e-9) - ilfd.slip_time(times, phase, 5e-9) == pytest.approx(4e-9)


def test_locked_phase_that_moves_less_than_a_slip_is_no_slip():
    times = np.arange(1e-9, 30e-9, 0.34e-9)
    phase = 0.2 + 0.4 * np.clip((times - 5e-9) / 25e-9, 0.0, 1.0)
    assert ilfd.slip_time(times, phase, 5e-9) is None


def test_start_out_of_lock_fails():
    times = np.arange(1e-9, 30e-9, 0.34e-9)
    with pytest.raises(BenchError, match="not in lock"):
        ilfd.slip_time(times, 0.05e9 * times, 10e-9)


def test_slip_on_the_first_edge_of_the_sweep_fails():
    times = np.arange(1e-9, 30e-9, 0.34e-9)
    with pytest.raises(BenchError, match="start of the sweep"):
        ilfd.slip_time(times, np.where(times < 5e-9, 0.2, 0.8), 5e-9)


def test_too_few_edges_before_the_sweep_fail():
    times, phase = track(12e-9, 1e9)
    with pytest.raises(WaveError):
        ilfd.slip_time(times, phase, 1.5e-9)


# ------------------------------------------------------------------------------
#  Chirp runs
# ------------------------------------------------------------------------------

def chirp_file(path, chirp, edge, step=0.5e-12, cut=None):
    """wrdata file of a chirp run: the output runs free at FREE until the
    injection starts, then follows half the injection with a fixed lag up to
    the offset edge, after which it runs free again at FREE."""
    stop = cut or chirp.stop
    time = np.arange(0.0, stop, step)
    injection = 2 * chirp.centre * (1 + chirp.offset(time))
    injection[time < chirp.inject_on] = 0.0
    cycles = np.concatenate([[0.0], np.cumsum((injection[1:] + injection[:-1]) / 2 * np.diff(time))])
    settled = chirp.inject_on + 1e-9
    start_phase = FREE * settled
    locked = cycles / 2 - cycles[np.searchsorted(time, settled)] / 2 + start_phase
    output = np.where(time < settled, FREE * time, locked)
    past = chirp.offset(time) * np.sign(chirp.rate) > edge * np.sign(chirp.rate)
    if past.any():
        first = np.argmax(past)
        output[first:] = output[first] + FREE * (time[first:] - time[first])
    columns = [square(output - 0.25), square(cycles), np.full_like(time, 0.35)]
    return write_columns(path, time, columns), time[np.argmax(past)] if past.any() else None


def expected_offset(chirp, edge):
    """Offset of the injection when the output has fallen half a cycle behind
    it from the edge on, by the same model as chirp_file."""
    begin = chirp.rate_start + (edge - chirp.start) / chirp.rate
    time = np.linspace(begin, begin + 20e-9, 200001)
    half = chirp.centre * (1 + chirp.offset(time))
    lag = np.concatenate([[0.0], np.cumsum((half[1:] + half[:-1]) / 2 * np.diff(time))]) - FREE * (time - begin)
    crossing = time[np.argmax(np.abs(lag) >= ilfd.SLIP)]
    return float(chirp.offset(crossing) * chirp.centre / FREE + chirp.centre / FREE - 1)


@pytest.mark.parametrize("rate, edge", [(1e7, 0.06), (-3e7, -0.20)])
def test_chirp_with_a_known_edge(tmp_path, rate, edge):
    chirp = ilfd.Chirp(FREE, 0.0, rate, 0.12 if rate > 0 else -0.4)
    path, _ = chirp_file(tmp_path / "chirp.txt", chirp, edge)
    free, offset = ilfd.read_chirp(path, chirp)
    assert free == pytest.approx(FREE, rel=1e-4)
    assert offset == pytest.approx(expected_offset(chirp, edge), abs=5e-4)
    assert 0 < (offset - edge) * np.sign(rate) < 0.03


def test_chirp_centre_off_the_free_running_output_is_read_against_the_output(tmp_path):
    chirp = ilfd.Chirp(1.02 * FREE, 0.0, 1e7, 0.12)
    path, _ = chirp_file(tmp_path / "chirp.txt", chirp, 0.06)
    free, offset = ilfd.read_chirp(path, chirp)
    assert free == pytest.approx(FREE, rel=1e-4)
    assert offset == pytest.approx(expected_offset(chirp, 0.06), abs=5e-4)


def test_chirp_without_a_slip_fails_when_final_and_waits_before(tmp_path):
    chirp = ilfd.Chirp(FREE, 0.0, 1e7, 0.05)
    path, _ = chirp_file(tmp_path / "chirp.txt", chirp, 0.08)
    with pytest.raises(BenchError, match="beyond the chirp"):
        ilfd.read_chirp(path, chirp)
    assert ilfd.read_chirp(path, chirp, final=False)[1] is None


def test_truncated_chirp_before_its_slip_fails(tmp_path):
    chirp = ilfd.Chirp(FREE, 0.0, 1e7, 0.12)
    path, _ = chirp_file(tmp_path / "chirp.txt", chirp, 0.06, cut=chirp.sweep_start + 3e-9)
    with pytest.raises(BenchError):
        ilfd.read_chirp(path, chirp)


def test_garbled_or_missing_chirp_fails(tmp_path):
    chirp = ilfd.Chirp(FREE, 0.0, 1e7, 0.12)
    path, _ = chirp_file(tmp_path / "chirp.txt", chirp, 0.06, step=2e-12)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        ilfd.read_chirp(path, chirp)
    with pytest.raises(WaveError):
        ilfd.read_chirp(tmp_path / "absent.txt", chirp)


def test_chirp_that_never_injects_fails(tmp_path):
    chirp = ilfd.Chirp(FREE, 0.0, 1e7, 0.12)
    time = np.arange(0.0, chirp.stop, 1e-12)
    path = write_columns(tmp_path / "chirp.txt", time,
                         [square(FREE * time), np.zeros_like(time), np.full_like(time, 0.35)])
    with pytest.raises(WaveError):
        ilfd.read_chirp(path, chirp)


def python_expression(text):
    """A B-source expression of the form (time>X?Y:0) in Python."""
    while "?" in text:
        mark = text.index("?")
        open_at = text.rindex("(time>", 0, mark)
        depth, index = 0, mark
        while True:
            index += 1
            depth += {"(": 1, ")": -1}.get(text[index], 0)
            if depth == 0 and text[index] == ":":
                break
        close_at = text.index(")", index)
        condition, value = text[open_at + 1:mark], text[mark + 1:index]
        text = text[:open_at] + f"(({value}) if {condition} else 0)" + text[close_at + 1:]
    return text


@pytest.mark.parametrize("chirp", [ilfd.Chirp(FREE, 0.0, 1e7, 0.12),
                                   ilfd.Chirp(FREE, 0.05, 3.5e6, 0.15, 1e7),
                                   ilfd.Chirp(FREE, -0.12, -1e7, -0.4, -3e7)])
def test_chirp_phase_expression_gives_the_injection_frequency(chirp):
    text = python_expression(chirp.cycles())

    def cycles(time):
        return eval(text, {"time": time, "min": min})

    for time in (chirp.inject_on + 1e-9, chirp.sweep_start + 0.5e-9, chirp.rate_start + 2e-9, chirp.stop):
        rate = (cycles(time + 1e-15) - cycles(time - 1e-15)) / 2e-15
        assert rate == pytest.approx(2 * FREE * (1 + chirp.offset(time)), rel=1e-6)


def test_chirp_times_and_slower_copy():
    chirp = ilfd.Chirp(FREE, 0.05, 1e7, 0.12, 2e7)
    assert chirp.rate_start - chirp.sweep_start == pytest.approx(2.5e-9)
    assert chirp.stop - chirp.rate_start == pytest.approx(7e-9)
    assert chirp.offset(chirp.sweep_start - 1e-9) == 0.0
    assert chirp.offset(chirp.sweep_start + 1e-9) == pytest.approx(0.02)
    assert chirp.offset(chirp.rate_start + 2e-9) == pytest.approx(0.07)
    slower = chirp.slower()
    assert slower.rate == pytest.approx(1e7 / 2 ** 1.5)
    assert (slower.start, slower.span, slower.approach) == (0.05, 0.12, 2e7)


@pytest.mark.parametrize("start, approach", [(0.05, 0.0), (0.05, -1e7), (-0.1, 1e7)])
def test_approach_that_never_reaches_the_start_fails(start, approach):
    with pytest.raises(DeckError):
        ilfd.Chirp(FREE, start, 1e7 if start > 0 else -1e7, 2 * start, approach).stop


@pytest.mark.parametrize("chirp, edge", [(ilfd.Chirp(FREE, 0.03, 1e7 / 2 ** 1.5, 0.09, 1e7), 0.06),
                                         (ilfd.Chirp(FREE, -0.1, -3e7 / 2 ** 1.5, -0.3, -3e7), -0.2)])
def test_chirp_after_an_approach_with_a_known_edge(tmp_path, chirp, edge):
    path, _ = chirp_file(tmp_path / "chirp.txt", chirp, edge)
    free, offset = ilfd.read_chirp(path, chirp)
    assert free == pytest.approx(FREE, rel=1e-4)
    assert offset == pytest.approx(expected_offset(chirp, edge), abs=5e-4)


def test_slip_on_the_approach_fails(tmp_path):
    chirp = ilfd.Chirp(FREE, 0.10, 3e6, 0.12, 1e7)
    path, _ = chirp_file(tmp_path / "chirp.txt", chirp, 0.03)
    with pytest.raises(BenchError, match="approach"):
        ilfd.read_chirp(path, chirp)


def test_chirp_deck_drives_the_divider_and_stops_the_ring(cases):
    chirp = ilfd.Chirp(FREE, 0.0, 1e7, 0.12)
    text = ilfd.chirp_deck(corner(cases), Point(3, 15, 0.35), chirp)
    assert re.search(r"^xvco .* ring_off .*vco$", text, re.M)
    assert re.search(r"^xilfd drive_p drive_n pfix ptune .* ilfd$", text, re.M)
    assert "xdrive_p chirp_p drive_p" in text and "xdrive_n chirp_n drive_n" in text
    assert ".control" not in text and ilfd.chirp_step(chirp) == pytest.approx(1 / (2 * FREE * 1.12) / 50)


# ------------------------------------------------------------------------------
#  Edges and margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fast, slow, edge", [(0.1052, 0.0924, 0.0796), (-0.30, -0.26, -0.22)])
def test_edge_from_two_rates(fast, slow, edge):
    assert ilfd.extrapolated_edge(fast, slow) == pytest.approx(edge)


@pytest.mark.parametrize("fast, slow", [(0.10, -0.09), (0.09, 0.10), (0.10, 0.04), (-0.10, -0.12), (0.1, np.nan)])
def test_edge_refuses_slips_that_break_the_delay_law(fast, slow):
    with pytest.raises(BenchError):
        ilfd.extrapolated_edge(fast, slow)


def test_margins_of_known_cases():
    assert ilfd.margin_high_pct(-2.0, 5.3) == pytest.approx((1.053 * 0.98 - 1) * 100)
    assert ilfd.margin_high_pct(2.0, 5.3) == pytest.approx((1.053 * 1.02 - 1) * 100)
    assert ilfd.margin_low_pct(2.0, -22.0) == pytest.approx((1 - 0.78 * 1.02) * 100)
    assert ilfd.margin_low_pct(-2.0, -22.0) == pytest.approx((1 - 0.78 * 0.98) * 100)
    assert ilfd.margin_high_pct(0.0, 5.3) == pytest.approx(5.3)
    assert ilfd.margin_low_pct(0.0, -22.0) == pytest.approx(22.0)


def test_slow_divider_eats_the_upper_margin_and_fast_the_lower():
    assert ilfd.margin_high_pct(-3.0, 5.3) < 3 < ilfd.margin_high_pct(3.0, 5.3)
    assert ilfd.margin_low_pct(30.0, -22.0) < 3 < ilfd.margin_low_pct(-3.0, -22.0)


@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": -2.0, "c": 3.0}, "b"),
                                         ({"c": 3.0, "b": -2.0, "a": 1.0}, "b"),
                                         ({(0, 1): 4.5, (3, 2): 4.4}, (3, 2)),
                                         ({(3, 2): 4.4, (0, 1): 4.5}, (3, 2))])
def test_lowest_in_either_order(values, key):
    assert ilfd.lowest(values) == (key, values[key])


@pytest.mark.parametrize("values, key", [({1: 0.5, 2: -1.5, 3: 1.0}, 2), ({3: 1.0, 2: -1.5, 1: 0.5}, 2),
                                         ({1: 1.5, 2: -1.0}, 1), ({2: -1.0, 1: 1.5}, 1)])
def test_largest_magnitude_keeps_its_sign_in_either_order(values, key):
    assert ilfd.largest_magnitude(values) == (key, values[key])


@pytest.mark.parametrize("values", [{}, {1: np.nan}, {1: 1.0, 2: np.inf}])
def test_worst_refuses_empty_or_not_finite(values):
    with pytest.raises(WaveError):
        ilfd.lowest(values)


def test_deviation_against_the_nominal_draw():
    assert ilfd.deviation_pct({1: 1.02e-3, 2: 0.97e-3}, 1e-3) == pytest.approx({1: 2.0, 2: -3.0})
    with pytest.raises(WaveError):
        ilfd.deviation_pct({1: 1e-3}, 0.0)
    with pytest.raises(WaveError):
        ilfd.deviation_pct({1: -1e-3}, 1e-3)


# ------------------------------------------------------------------------------
#  Draws and feed
# ------------------------------------------------------------------------------

def offsets(text, cell):
    body = text.split(f".subckt {cell} ")[1].split(f".ends {cell}")[0]
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1)) if "delvtrand" in line else None
            for line in body.splitlines() if line.startswith("N")}


def test_draws_offset_every_device_of_bias_ring_and_divider_alone(tmp_path, cases):
    drawn = ilfd.drawn_corner(corner(cases), 3, tmp_path)
    text = open(drawn.netlist).read()
    for cell in ilfd.MISMATCH_CELLS:
        assert all(value is not None for value in offsets(text, cell).values())
    assert offsets(text, "outbuf") == {"N1_p": None}
    assert offsets(text, "vco")["Nrf_b"] == pytest.approx(mismatch.offset(3, "vco", "Nrf_b", 700))
    assert offsets(text, "bias")["Ncore"] == pytest.approx(0.02 / 2 * mismatch.unit_normal(3, "bias", "Ncore"))


def test_draws_are_fixed_by_seed_and_differ_between_seeds(tmp_path, cases):
    (tmp_path / "again").mkdir()
    first = open(ilfd.drawn_corner(corner(cases), 1, tmp_path).netlist).read()
    again = open(ilfd.drawn_corner(corner(cases), 1, tmp_path / "again").netlist).read()
    other = open(ilfd.drawn_corner(corner(cases), 2, tmp_path).netlist).read()
    assert first == again and offsets(first, "vco") != offsets(other, "vco")


def test_nominal_draw_is_the_netlist_as_given(tmp_path, cases):
    assert ilfd.drawn_corner(corner(cases), 0, tmp_path) == corner(cases)


def test_array_devices_are_the_ring_devices_on_the_gate_lines(cases):
    assert ilfd.array_devices(corner(cases)) == ["nrf_b", "nrt_b"]


def test_ring_without_arrays_on_the_gate_lines_fails(tmp_path, cases):
    netlist = tmp_path / "cells.sp"
    netlist.write_text((cases / "ilfd_bench_lines.sp").read_text().replace("pfix     vdd", "pbias    vdd")
                       .replace("ptune    vdd", "pbias    vdd"))
    with pytest.raises(DeckError):
        ilfd.array_devices(Corner("tt", VDD, "h", str(netlist), str(cases.parents[1])))


def feed_file(path, ring, current, span=2.4e-9, step=0.5e-12, start=0.3e-9):
    """A feed run's two files: the ring from a held start, and two array
    currents that settle to current between them at the ring's start."""
    time = np.arange(0.0, span, step)
    phase = np.clip(time - start, 0.0, None) * ring
    ids = np.where(time > start, -current / 2, -current / 2 * 1.1)
    write_columns(path.with_name(path.stem + "_array.txt"), time, [ids, ids])
    return write_columns(path, time, [square(phase), square(phase + 0.5), np.full_like(time, 0.35)])


def test_feed_read_gives_half_the_ring_and_the_array_current(tmp_path):
    point = Point(3, 15, 0.35)
    half, current = ilfd.read_feed(feed_file(tmp_path / "feed.txt", 5.8e9, 4.1e-3), point, 2)
    assert half == pytest.approx(2.9e9, rel=1e-5) and current == pytest.approx(4.1e-3, rel=1e-6)


def test_feed_read_refuses_a_short_or_garbled_file(tmp_path):
    point = Point(3, 15, 0.35)
    path = feed_file(tmp_path / "feed.txt", 5.8e9, 4.1e-3)
    with pytest.raises(WaveError):
        ilfd.read_feed(path, point, 3)
    currents = tmp_path / "feed_array.txt"
    lines = currents.read_text().splitlines()
    currents.write_text("\n".join(lines[:1000]) + "\n")
    with pytest.raises(WaveError):
        ilfd.read_feed(path, point, 2)
    currents.write_text("\n".join(lines[:-2] + [lines[-1].replace("e", "#")]) + "\n")
    with pytest.raises(WaveError):
        ilfd.read_feed(path, point, 2)
    currents.unlink()
    with pytest.raises(WaveError):
        ilfd.read_feed(path, point, 2)


# ------------------------------------------------------------------------------
#  Tracking
# ------------------------------------------------------------------------------

def free_file(path, ring, divider, span=3.2e-9, step=0.5e-12, start=0.3e-9):
    """A whole free-running run: the ring from a held start on inj_p and the
    divide-by-2 running free on ia."""
    time = np.arange(0.0, span, step)
    ring_phase = np.clip(time - start, 0.0, None) * ring
    return write_columns(path, time, [square(ring_phase), square(time * divider), np.full_like(time, 0.25)])


@pytest.mark.parametrize("divider, error", [(2.95e9, (2.95 / 2.9 - 1) * 100), (2.85e9, (2.85 / 2.9 - 1) * 100)])
def test_tracking_of_a_known_divider_against_half_the_ring(tmp_path, divider, error):
    from gieclk.band import tracking_error_pct
    half, free = ilfd.read_tracking(free_file(tmp_path / "free.txt", 5.8e9, divider), Point(3, 15, 0.25))
    assert half == pytest.approx(2.9e9, rel=1e-5) and free == pytest.approx(divider, rel=1e-5)
    assert tracking_error_pct([free], [half])[0] == pytest.approx(error, abs=1e-3)


def test_tracking_refuses_a_short_or_garbled_run(tmp_path):
    from gieclk.band import ShortRead
    from gieclk.model import ShortRun
    point = Point(3, 15, 0.25)
    with pytest.raises((ShortRead, ShortRun)):
        ilfd.read_tracking(free_file(tmp_path / "short.txt", 5.8e9, 2.95e9, span=1.4e-9), point)
    path = free_file(tmp_path / "free.txt", 5.8e9, 2.95e9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["0.1 0.2 0.3"] + lines[101:]) + "\n")
    with pytest.raises(WaveError):
        ilfd.read_tracking(path, point)


# ------------------------------------------------------------------------------
#  Full sweep against the bench form
# ------------------------------------------------------------------------------

def test_own_edges_against_the_nominal_edges():
    ci_point, other = Point(3, 15, 0.25), Point(3, 31, 0.25)
    errors = {(0, ci_point): 0.5, (0, other): -1.0, (2, ci_point): 1.0, (2, other): -2.0}
    edges = {0: {"up": 8.0, "down": -20.0}, 2: {"up": 7.0, "down": -22.0}}
    rows, compared = ilfd.own_edge_margins(errors, edges, [ci_point])
    assert rows[0][4] == pytest.approx(ilfd.margin_high_pct(-1.0, 8.0)) == pytest.approx(rows[0][5])
    assert rows[2][4] == pytest.approx(ilfd.margin_high_pct(-2.0, 7.0))
    assert rows[2][5] == pytest.approx(ilfd.margin_high_pct(-2.0, 8.0))
    assert rows[2][2] == pytest.approx(ilfd.margin_low_pct(1.0, -22.0))
    assert compared["ci_high"] == pytest.approx(ilfd.margin_high_pct(0.5, 8.0))
    assert compared["full_high"] == pytest.approx(ilfd.margin_high_pct(-2.0, 7.0))
    assert compared["ci_low"] == pytest.approx(ilfd.margin_low_pct(1.0, -20.0))
    assert compared["full_low"] == pytest.approx(ilfd.margin_low_pct(0.5, -20.0))


def test_own_edges_need_the_bench_points_in_the_sweep():
    errors = {(0, Point(3, 31, 0.25)): -1.0}
    with pytest.raises(WaveError):
        ilfd.own_edge_margins(errors, {0: {"up": 8.0, "down": -20.0}}, [Point(3, 15, 0.25)])


def settling_file(path, settle_tau, span=3.2e-9, step=0.5e-12, start=0.3e-9):
    """A ring whose frequency falls 3 % towards 5.8 GHz with time constant
    settle_tau from its release, beside a divide-by-2 at 2.95 GHz."""
    time = np.arange(0.0, span, step)
    running = np.clip(time - start, 0.0, None)
    rate = 5.8e9 * (1 + 0.03 * np.exp(-running / settle_tau))
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))]) * (time > start)
    return write_columns(path, time, [square(phase), square(time * 2.95e9), np.full_like(time, 0.25)])


def test_ring_read_waits_past_the_band_bench_settle(tmp_path):
    point = Point(3, 15, 0.25)
    path = settling_file(tmp_path / "settling.txt", 0.35e-9)
    assert ilfd.read_ring(path, point) == pytest.approx(2.9e9, rel=3e-4)
    with pytest.raises(BenchError, match="not settled"):
        ilfd.read_ring(path, point, settle=0.3e-9)
    with pytest.raises(BenchError, match="not settled"):
        ilfd.read_ring(settling_file(tmp_path / "slow.txt", 1.5e-9), point)
