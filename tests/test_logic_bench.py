# ==============================================================================
#  test_logic_bench.py - fit, expectations and log reading of the logic bench
# ==============================================================================

import math
import re

import numpy as np
import pytest

from gieclk import caltable, decks, icarus
from gieclk import logic_bench as bench
from gieclk import logic_deck as deck

KNOWN = {"r0": math.log(5.2e9), "r1": 0.16, "r2": -0.004, "r3": 0.0002, "b1": 0.021, "b2": 0.0002,
         "b3": 1e-5, "s0": 0.24, "s1": 0.01, "q": -0.3}


def synthetic_points(fit=KNOWN):
    points = [(code, 15, 0.35) for code in range(8)]
    points += [(code, band, volts) for volts in (0.25, 0.45) for code, band in bench.FIT_RANGES]
    points += [(code, band, 0.25) for code, band in bench.FIT_BANDS]
    return [(code, band, volts, bench.model_output(fit, code, band, volts)) for code, band, volts in points]


def status(cycle, **values):
    row = {"cycle": cycle, "state": 6, "band": 20, "range": 3, "icp": 20, "lvl": 16, "pre_en": 0,
           "en_div": 1, "en_pump": 1, "en_pfd": 1, "locked": 1, "loss": 0, "cal_fail": 0, "end_of_bank": 0,
           "handshake": 0, "cal_difference": 200, "vctrl_code": 0, "band_step": 6, "recharge": 15,
           "m_int": 12, "m_frac": 0}
    return row | values


# ------------------------------------------------------------------------------
#  Model and fit
# ------------------------------------------------------------------------------

def test_model_output_at_known_points():
    fit = dict.fromkeys(bench.FIT_NAMES, 0.0) | {"r0": math.log(5e9), "s0": 0.25}
    assert bench.model_output(fit, 0, 15, 0.35) == pytest.approx(2.5e9)
    assert bench.model_output(fit, 0, 15, 0.45) == pytest.approx(2.5e9 * 1.025)
    assert bench.model_output(fit, 0, 15, 0.25, gain=2.0) == pytest.approx(2.5e9 * 0.95)
    # the share is held at its ends outside the fitted range
    assert bench.model_output(fit, 0, 15, 1.0) == bench.model_output(fit, 0, 15, 0.55)


def test_fit_recovers_a_known_ring():
    fit, worst = bench.fit_ring(synthetic_points())
    assert worst < 1e-6
    for code, band, volts, output in synthetic_points():
        assert bench.model_output(fit, code, band, volts) == pytest.approx(output, rel=1e-6)


def test_fit_fails_on_a_point_off_by_two():
    points = synthetic_points()
    code, band, volts, output = points[9]
    points[9] = (code, band, volts, 2 * output)
    with pytest.raises(bench.BenchError, match="misses"):
        bench.fit_ring(points)


@pytest.mark.parametrize("points", [synthetic_points()[:5],
                                    synthetic_points()[:-1] + [(7, 15, 0.45, float("nan"))],
                                    [(code, 15, 0.35, 2.6e9 + code) for code in range(12)]])
def test_fit_fails_on_short_or_garbled_points(points):
    with pytest.raises(bench.BenchError):
        bench.fit_ring(points)


def test_netlist_cells_found():
    text = ".SUBCKT vco vctrl a b\n.ends\n  .subckt ilfd x\n.subckt outbuf in out\n* .subckt bias\n"
    assert bench.defines_cells(text, ("vco", "ilfd", "outbuf"))
    assert not bench.defines_cells(text, bench.FIT_CELLS)
    assert not bench.defines_cells("* The cells of bench logic\n", bench.FIT_CELLS)


# ------------------------------------------------------------------------------
#  Expected codes
# ------------------------------------------------------------------------------

def test_search_accepts_the_nearest_band_and_no_other():
    modulus = bench.model_output(KNOWN, 3, 17, bench.ladder(bench.SEARCH_LEVEL)) / decks.FREF
    assert bench.count_error(KNOWN, modulus, 3, 17) == pytest.approx(0, abs=1e-9)
    assert bench.search_reasons(KNOWN, modulus, 3, 17) == []
    assert any("band 20" in reason for reason in bench.search_reasons(KNOWN, modulus, 3, 20))
    assert any("band 14" in reason for reason in bench.search_reasons(KNOWN, modulus, 3, 14))
    assert any("range 2" in reason for reason in bench.search_reasons(KNOWN, modulus, 2, 17))
    assert any("range 5" in reason for reason in bench.search_reasons(KNOWN, modulus, 5, 17))


def test_search_takes_any_range_when_all_are_alike():
    flat = KNOWN | {"r1": 0.0, "r2": 0.0, "r3": 0.0}
    modulus = bench.model_output(flat, 0, 20, bench.ladder(bench.SEARCH_LEVEL)) / decks.FREF
    assert bench.search_reasons(flat, modulus, 0, 20) == []
    assert bench.search_reasons(flat, modulus, 6, 20) == []


def test_calibration_difference_follows_the_gain():
    fit = dict.fromkeys(bench.FIT_NAMES, 0.0) | {"r0": math.log(6e9), "s0": 0.25}
    span = bench.ladder(31) - bench.ladder(0)
    expected = caltable.CYCLES * 3e9 * 0.25 * span / (12 * decks.FREF)
    assert bench.model_difference(fit, 12, 0, 15) == pytest.approx(expected)
    assert bench.model_difference(fit, 12, 0, 15, gain=3.5) == pytest.approx(3.5 * expected)
    assert caltable.pump_code(round(3.5 * expected)) == (0, True)


def test_ppm_sign_and_scale():
    assert bench.ppm(3.0003, 12) == pytest.approx(100.0)
    assert bench.ppm(2.9997, 12) == pytest.approx(-100.0)


# ------------------------------------------------------------------------------
#  Event log and averages
# ------------------------------------------------------------------------------

def test_events_read(cases):
    log = bench.read_events((cases / "logic_events.txt").read_text())
    assert [row["cycle"] for row in log.status] == [0, 3, 12136, 12170]
    assert log.at(12169)["state"] == 5 and log.at(12170)["state"] == 6
    assert log.status[2]["cal_difference"] == -204
    assert log.hold[0]["count"] == 4095 and log.spread[0]["int"] == 12


def test_events_read_behind_progress_lines(cases):
    text = (cases / "logic_events.txt").read_text().replace("STATUS 3 ", " Reference value :  1.2e-08\rSTATUS 3 ")
    assert [row["cycle"] for row in bench.read_events(text).status] == [0, 3, 12136, 12170]


@pytest.mark.parametrize("name", ["logic_events_garbled.txt", "logic_events_truncated.txt"])
def test_events_fail_on_garbled_or_truncated_logs(cases, name):
    with pytest.raises(bench.BenchError):
        bench.read_events((cases / name).read_text())


def test_events_fail_when_cycles_run_backwards(cases):
    lines = (cases / "logic_events.txt").read_text().splitlines()
    with pytest.raises(bench.BenchError, match="back"):
        bench.read_events("\n".join(lines[:3] + [lines[1]]))


def test_status_before_the_first_cycle_fails(cases):
    log = bench.read_events((cases / "logic_events.txt").read_text())
    log.status = log.status[1:]
    with pytest.raises(bench.BenchError):
        log.at(1)


def test_measures_read_and_fail_when_missing_or_garbled():
    text = ("fout_check          =  2.799996e+00 from=  5.800000e-05 to=  6.000000e-05\n"
            "vctrl_check         =  3.512e-01 from=  5.800000e-05 to=  6.000000e-05\n")
    assert bench.read_measures(text, ["fout_check", "vctrl_check"]) == {"fout_check": 2.799996, "vctrl_check": 0.3512}
    with pytest.raises(bench.BenchError, match="fout_end"):
        bench.read_measures(text, ["fout_check", "fout_end"])
    with pytest.raises(bench.BenchError):
        bench.read_measures(text.replace("2.799996e+00", "2.79x"), ["fout_check"])


# ------------------------------------------------------------------------------
#  Band step order and overshoot
# ------------------------------------------------------------------------------

def faster_then_slower(recharge_first):
    """A faster step at cycle 110 and a slower one at cycle 500, with the
    recharge of 15 codes. With recharge_first False both orders are swapped."""
    low, high = 15, 31 - 15
    if recharge_first:
        return [status(100), status(105, pre_en=1, lvl=high), status(110, band=21, lvl=high),
                status(111, band=21), status(500, band=20), status(502, band=20, pre_en=1, lvl=low),
                status(510, band=20)]
    return [status(100), status(110, band=21), status(112, band=21, pre_en=1, lvl=high),
            status(120, band=21), status(492, band=21, pre_en=1, lvl=low), status(500, band=20, lvl=low),
            status(501, band=20)]


def test_steps_in_order_pass():
    log = bench.Log(faster_then_slower(True), [], [], [])
    steps = bench.band_steps(log, 100, 1000)
    assert steps == [(110, 1, 105), (500, -1, 502)]
    assert bench.step_order_reasons(log, steps) == []


def test_faster_step_must_switch_five_cycles_after_its_recharge():
    for rise, reads in [(102, 8), (107, 3)]:
        rows = faster_then_slower(True)
        rows[1]["cycle"] = rise
        log = bench.Log(rows, [], [], [])
        reasons = bench.step_order_reasons(log, bench.band_steps(log, 100, 1000))
        assert reasons == [f"faster band at cycle 110, {reads} cycles after its recharge, not 5"]


def test_steps_out_of_order_fail_in_both_directions():
    log = bench.Log(faster_then_slower(False), [], [], [])
    steps = bench.band_steps(log, 100, 1000)
    reasons = bench.step_order_reasons(log, steps)
    assert any("faster band at cycle 110" in reason for reason in reasons)
    assert any("slower band at cycle 500" in reason for reason in reasons)


def test_step_with_the_wrong_level_fails():
    rows = faster_then_slower(True)
    rows[1]["lvl"] = 15
    log = bench.Log(rows, [], [], [])
    reasons = bench.step_order_reasons(log, bench.band_steps(log, 100, 1000))
    assert reasons == ["recharge before cycle 110 at level 15, not 16"]

    rows = faster_then_slower(True)
    rows[5]["lvl"] = 16
    log = bench.Log(rows, [], [], [])
    reasons = bench.step_order_reasons(log, bench.band_steps(log, 100, 1000))
    assert reasons == ["recharge after cycle 500 at level 16, not 15"]


def test_peak_overshoot_reads_the_window_alone():
    time = np.arange(0, 10e-6, 10e-9)
    output = np.full(time.size, 3.0)
    output[(time > 2e-6) & (time < 2.1e-6)] = 3.0006     # +200 ppm inside
    output[(time > 6e-6) & (time < 6.1e-6)] = 3.003      # +1000 ppm after the window
    assert bench.peak_overshoot_ppm(time, output, 12, 1e-6) == pytest.approx(200, abs=1e-6)
    output[(time > 2e-6) & (time < 2.1e-6)] = 2.9994
    assert bench.peak_overshoot_ppm(time, output, 12, 1e-6) == pytest.approx(0, abs=1e-6)
    with pytest.raises(bench.BenchError):
        bench.peak_overshoot_ppm(time, output, 12, 20e-6)


def test_overshoot_takes_the_worst_step_in_either_order():
    time = np.arange(0, 10e-6, 1e-9)
    output = np.full(time.size, 3.0)
    output[(time > 2.0e-6) & (time < 2.05e-6)] = 3.0 * 1.004     # 0.4 % after the first step
    output[(time > 6.0e-6) & (time < 6.01e-6)] = 3.0 * 1.012     # 1.2 % after the second
    assert bench.overshoot_pct(time, output, 12, [1.5e-6, 5.5e-6]) == pytest.approx(1.2, abs=1e-9)
    assert bench.overshoot_pct(time, output, 12, [5.5e-6, 1.5e-6]) == pytest.approx(1.2, abs=1e-9)
    assert bench.overshoot_pct(time, output, 12, [1.5e-6]) == pytest.approx(0.4, abs=1e-9)

    # a step that only lowers the output reads its own peak, at or under zero
    assert bench.overshoot_pct(time, 0.99 * output, 12, [8e-6]) == pytest.approx(-1.0, abs=1e-9)


def test_overshoot_fails_without_steps_or_samples():
    time = np.arange(0, 10e-6, 1e-9)
    output = np.full(time.size, 3.0)
    with pytest.raises(bench.BenchError):
        bench.overshoot_pct(time, output, 12, [])
    with pytest.raises(bench.BenchError):
        bench.overshoot_pct(time[:5], output[:5], 12, [0.0])


def test_slip_cycles_count_the_divider_behind_the_reference():
    time = np.linspace(0, 10e-6, 2001)

    # 0.4 % slow over 10 us is 2500 reference cycles times 0.004, so 10 cycles
    output = np.full(time.size, 3.0 * 0.996)
    assert bench.slip_cycles(time, output, 12, 0.0, 10e-6) == pytest.approx(10.0, rel=1e-9)
    assert bench.slip_cycles(time, output, 12, 5e-6, 10e-6) == pytest.approx(5.0, rel=1e-9)

    # fast reads negative, and the divider ratio scales it
    assert bench.slip_cycles(time, 3.0 * 1.002 * np.ones(time.size), 12, 0, 10e-6) == pytest.approx(-5.0, rel=1e-9)
    assert bench.slip_cycles(time, output * 10 / 12, 10, 0, 10e-6) == pytest.approx(10.0, rel=1e-9)


def test_slip_cycles_fail_on_an_empty_span():
    time = np.linspace(0, 10e-6, 2001)
    output = np.full(time.size, 3.0)
    with pytest.raises(bench.BenchError):
        bench.slip_cycles(time, output, 12, 6e-6, 5e-6)
    with pytest.raises(bench.BenchError):
        bench.slip_cycles(time, output, 12, 20e-6, 30e-6)


def test_model_recharge_of_a_known_ring():
    # band steps of 3 % and a window of 0.3/V over 0.2 V: 31 x 0.03 / 0.06
    fit = dict.fromkeys(bench.FIT_NAMES, 0.0) | {"r0": math.log(6e9), "b1": math.log(1.03), "s0": 0.3}
    span = bench.ladder(31) - bench.ladder(0)
    middle = 0.3 * (bench.ladder(bench.SEARCH_LEVEL) - bench.V_MIDDLE)

    # mean of the steps below and above band 15, each relative to band 15
    below, above = 1 - 1 / 1.03, 0.03
    expected = 31 * (below + above) / 2 * (1 + middle) / (0.3 * span)
    assert bench.model_recharge(fit, 12, 0, 15) == pytest.approx(expected, rel=1e-9)

    # 20 % more gain needs about a sixth less recharge
    raised = 31 * (below + above) / 2 * (1 + 1.2 * middle) / (1.2 * 0.3 * span)
    assert bench.model_recharge(fit, 12, 0, 15, gain=1.2) == pytest.approx(raised, rel=1e-9)

    # at band 0 only the step above counts
    at_zero = 31 * 0.03 * (1 + middle) / (0.3 * span)
    assert bench.model_recharge(fit, 12, 0, 0) == pytest.approx(at_zero, rel=1e-9)


def test_recharge_reasons_need_the_reference_and_the_model():
    fit = dict.fromkeys(bench.FIT_NAMES, 0.0) | {"r0": math.log(6e9), "b1": math.log(1.03), "s0": 0.3}
    model = bench.model_recharge(fit, 12, 0, 15)
    difference = round(bench.model_difference(fit, 12, 0, 15))
    band_step = round(bench.SEARCH_WINDOW * 0.03)
    level = bench.recharge_level(band_step, difference)
    assert abs(level - model) <= 1
    row = status(0, range=0, band=15, band_step=band_step, cal_difference=difference, recharge=level)
    assert bench.recharge_reasons(row, fit, 12) == []

    # a level that is not the reference's, then counts that halve the step
    assert "reference gives" in bench.recharge_reasons(row | {"recharge": level + 1}, fit, 12)[0]
    half = row | {"band_step": band_step // 2, "recharge": bench.recharge_level(band_step // 2, difference)}
    assert "model's band step" in bench.recharge_reasons(half, fit, 12)[0]


def test_largest_step_fit_takes_the_top_of_the_bank():
    fit = dict.fromkeys(bench.FIT_NAMES, 0.0) | {"r0": math.log(6e9), "b1": 0.02, "b2": 0.0005, "s0": 0.3}
    steep = bench.largest_step_fit(fit)
    largest = 0.02 * 1 + 0.0005 * (16 ** 2 - 15 ** 2)
    assert steep["b1"] == pytest.approx(largest, rel=1e-9) and steep["b2"] == 0.0
    for band in (0, 15, 30):
        ratio = bench.model_output(steep, 0, band + 1, 0.35) / bench.model_output(steep, 0, band, 0.35)
        assert ratio == pytest.approx(math.exp(largest), rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.largest_step_fit(fit | {"b1": -0.02, "b2": 0.0})


def test_nearest_range_and_a_tie():
    modulus = bench.model_output(KNOWN, 3, 15, bench.ladder(bench.SEARCH_LEVEL)) / decks.FREF
    assert bench.nearest_range(KNOWN, modulus) == 3
    flat = KNOWN | {"r1": 0.0, "r2": 0.0, "r3": 0.0}
    with pytest.raises(bench.BenchError):
        bench.nearest_range(flat, modulus)


def test_release_on_one_edge():
    rows = [status(0, state=5, en_div=0, en_pump=0, en_pfd=0, pre_en=1), status(10, state=6, en_div=0, en_pump=0,
                                                                                 en_pfd=0, pre_en=1),
            status(11, state=6, pre_en=0)]
    assert bench.release_reasons(bench.Log(rows, [], [], []), 0, 100) == []

    # the detector a cycle late, then a divider never disabled
    late = [dict(row) for row in rows]
    late[2]["en_pfd"] = 0
    assert "one edge" in bench.release_reasons(bench.Log(late, [], [], []), 0, 100)[0]
    early = [dict(row) for row in rows]
    early[1]["en_div"] = early[0]["en_div"] = 1
    assert "already on" in bench.release_reasons(bench.Log(early, [], [], []), 0, 100)[0]
    assert "no entry" in bench.release_reasons(bench.Log(rows[:1], [], [], []), 0, 100)[0]


def test_settle_time_from_the_last_excursion():
    time = np.arange(0, 4e-6, 10e-9)
    output = 3.0 + 0.01 * np.exp(-time / 0.2e-6)
    expected = 0.2e-6 * math.log(10)          # 10 MHz decays to 1 MHz
    assert bench.settle_time(time, output, 3.0, 0.0, 1e-3) == pytest.approx(expected, abs=10e-9)
    assert bench.settle_time(time, 6.0 - output, 3.0, 0.0, 1e-3) == pytest.approx(expected, abs=10e-9)
    assert bench.settle_time(time, output, 3.0, 1e-6, 1e-3) == 0.0
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, output + 0.002, 3.0, 0.0, 1e-3)
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, output, 3.0, 5e-6, 1e-3)


# ------------------------------------------------------------------------------
#  Standby state and case bookkeeping
# ------------------------------------------------------------------------------

def standby_log(count_after, disabled=True):
    entry, wake = bench.cycle_of(bench.STANDBY_TIME) + 60, bench.cycle_of(bench.WAKE_TIME) + 5
    held = {"acc1": 5, "acc2": 9, "carry": 0, "modulus": 12, "phase": 0, "offset": 0}
    rows = [status(0, en_div=1), status(entry, state=9, en_div=1), status(entry + 1, state=9, en_div=not disabled),
            status(wake, state=10, en_div=1)]
    holds = [{"cycle": entry, "state": 9, "count": 77} | held, {"cycle": entry + 1, "state": 9, "count": 78} | held,
             {"cycle": wake, "state": 10, "count": count_after} | held]
    return bench.Result(bench.Log(rows, holds, [], []), {}, np.zeros(2), np.zeros(2))


def test_glitches_that_leave_the_state_pass_and_one_that_counts_fails():
    assert bench.glitch_reasons(standby_log(77)) == []
    assert bench.glitch_reasons(standby_log(78)) == ["count changed in standby from 77 to 78"]
    assert bench.glitch_reasons(standby_log(77, disabled=False)) == ["the divider was never disabled in standby"]


def test_cases_without_a_run_are_not_built():
    found = bench.cases({"cold_10": "run cold_10 failed: stopped"}, KNOWN)
    assert found["cold_10"] == ["run cold_10 failed: stopped"]
    assert found["cold_12"] == ["not built"]
    assert found["band_faster"] == ["not built"] and found["spread"] == ["not built"]
    assert found["slip"] == ["not built"] and found["band_overshoot"] == ["not built"]
    assert found["bypass"] == ["not built"] and found["bypass_restart"] == ["not built"]
    assert set(found) == set(bench.COLD) | {"cal_fail", "band_faster", "band_slower", "standby_glitch",
                                             "standby_wake", "spread", "m_write", "standby_spread", "bank_end",
                                             "slip", "band_overshoot", "bypass", "bypass_restart"}


# ------------------------------------------------------------------------------
#  Deck and wrapper
# ------------------------------------------------------------------------------

def test_bank_drift_levels_hold_the_slip_and_leave_the_end():
    points, slip_start, slip_end, left_start, stop = bench.bank_drift(KNOWN)
    range_code = bench.nearest_range(KNOWN, bench.BANK_M)
    target = bench.BANK_M * decks.FREF
    slipping, left = points[2][1], points[4][1]
    rail = bench.model_output(KNOWN, range_code, 31, bench.SHARE_LIMITS[1]) * slipping
    assert rail / target == pytest.approx(1 - bench.SLIP, rel=1e-9)
    low = bench.model_output(KNOWN, range_code, 31, bench.ladder(0)) * left
    assert low / target == pytest.approx(1 + bench.LEFT_MARGIN, rel=1e-9)
    assert points[3] == (slip_end, slipping) and slip_end - slip_start == pytest.approx(bench.SLIP_HOLD)
    assert bench.BANK_START < slip_start < slip_end < left_start < stop


def test_filter_parts_read_the_block():
    parts = deck.filter_parts(deck.FILTER_PATH.read_text())
    assert set(parts) == {"R1", "C1", "C2", "R3", "C3"} and all(value > 0 for value in parts.values())


def test_filter_parts_of_a_known_netlist_and_a_garbled_one(cases):
    parts = deck.filter_parts((cases / "loopfilter_plan.sp").read_text())
    assert parts == pytest.approx({"R1": 7.8e3, "C1": 50e-12, "C2": 1.0e-12, "R3": 6e3, "C3": 0.25e-12})
    for name in ("loopfilter_garbled.sp", "loopfilter_truncated.sp"):
        with pytest.raises(Exception):
            deck.filter_parts((cases / name).read_text())


def test_pwl_refuses_points_out_of_order():
    assert deck.pwl_text([(0.0, 1.0), (1e-6, 1.2)]) == "0.000000e+00 1.000000 1.000000e-06 1.200000"
    for points in ([], [(1e-9, 1.0)], [(0.0, 1.0), (0.0, 1.2)]):
        with pytest.raises(ValueError):
            deck.pwl_text(points)


def test_modulus_words():
    assert deck.modulus_words(9.55) == (9, 576717)
    assert deck.modulus_words(12.8) == (12, 838861)
    assert deck.modulus_words(10.0) == (10, 0)


def test_divider_start_from_the_first_edge_latency():
    # 7.83 of 8 cycles at M = 12 is 0.17 output periods early, 56.7 ps
    assert deck.start_delay(12.0) == pytest.approx(-0.17 / 3e9, rel=1e-9)
    assert deck.start_delay(9.55) == pytest.approx(-0.17 / 2.3875e9, rel=1e-9)
    text = deck.deck_text(deck.Run("trial", 60e-6, []), KNOWN, "/nowhere/logic_cosim.so", "t.txt")
    assert "start=-5.666666667e-11 " in text
    text = deck.deck_text(deck.Run("trial", 60e-6, [], start=1e-10), KNOWN, "/nowhere/logic_cosim.so", "t.txt")
    assert "start=1e-10 " in text


def test_start_writes_restart_the_loop():
    writes = deck.start_writes(9.55)
    assert [index for _, index, _ in writes] == [deck.CONTROL, deck.M_INT, deck.M_FRAC, deck.CONTROL]
    assert writes[0][2] == 0 and writes[-1][2] == deck.ENABLE and writes[1][2] == 9


def test_source_vectors_carry_the_write():
    text = deck.source_text([(40e-9, deck.M_FRAC, 0x80001), (104e-9, deck.CONTROL, 5)])
    rows = [line.split() for line in text.splitlines()]
    assert all(len(row) == 1 + len(deck.SOURCE_BITS) for row in rows)
    data = rows[1][1:]
    assert data[1:4] == ["0s", "1s", "0s"]                 # index 2
    assert data[4] == "1s" and data[23] == "1s" and data[5:23] == ["0s"] * 18
    assert [row[1] for row in rows] == ["0s", "0s", "1s", "0s", "0s", "1s", "0s"]
    assert rows[4][1:5] == ["0s"] * 4 and rows[4][-3:] == ["1s", "0s", "1s"]


def test_source_refuses_wide_data_and_overlapping_writes():
    with pytest.raises(ValueError):
        deck.source_text([(40e-9, deck.M_FRAC, 1 << 20)])
    with pytest.raises(ValueError):
        deck.source_text([(40e-9, deck.CONTROL, 1), (40e-9 + deck.WRITE_SETUP, deck.M_INT, 9)])


def test_vectors_match_the_wrapper():
    text = (icarus.ROOT / "model" / "logic_cosim.v").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"(?:input|output)\s+wire\s+\[(\d+):0\]\s+(\w+)", text)}
    assert widths == {"din": len(deck.COSIM_INPUTS), "dout": len(deck.COSIM_OUTPUTS)}
    assert deck.COSIM_INPUTS[-1] == "d_ref" and deck.COSIM_INPUTS[0] == "s_data19"
    assert deck.COSIM_OUTPUTS[0] == "d_band4" and deck.COSIM_OUTPUTS[-1] == "d_p0"
    assert re.search(r"assign dout = \{band, range, icp, lvl, en_osc, byp, en_div, en_pfd, pre_en, boost, p\};", text)
    assert deck.COSIM_OUTPUTS[18:20] == ["d_en_osc", "d_byp"]


def test_deck_holds_the_run():
    run = deck.Run("trial", 60e-6, deck.start_writes(12.0), gain=3.5,
                   averages={"fout_check": ("fout", 58e-6, 60e-6)})
    text = deck.deck_text(run, KNOWN, "/nowhere/logic_cosim.so", "trial.txt")
    assert text.startswith("* logic bench")
    assert "gain=3.5 " in text and "meas tran fout_check avg v(fout) from=5.800000e-05 to=6.000000e-05" in text
    assert re.search(r"^tran \S+ 6\.000000e-05 0 5\.000e-10$", text, re.M)
    assert "delay=1p" in text and "rise_delay=1p" in text
    assert " en_osc en_div en_pfd pre_en boost drift stray " in text and "Vstray stray 0 pwl(" in text
    assert "linearize" in text
    parts = deck.filter_parts(deck.FILTER_PATH.read_text())
    assert f"C1 vc1 0 {{{parts['C1']:.6g}*cap_scale}}" in text
    native = deck.deck_text(deck.Run("trial", 60e-6, [], native=True), KNOWN, "/nowhere/logic_cosim.so", "t.txt")
    assert "linearize" not in native


# ------------------------------------------------------------------------------
#  Feed bypass
# ------------------------------------------------------------------------------

RESTART = deck.start_writes(12.0) + [(100e-6, deck.CONTROL, 0), (100e-6 + deck.WRITE_SLOT, deck.CONTROL, deck.ENABLE)]


def bypass_rows(wait=bench.FILTER_CYCLES, fall=3264, rise=None, restart=True):
    """Status rows of a start at M = 12 from the writes of RESTART, as the
    wrapper logs them; rise moves the range trials, restart=False leaves the
    restart out of the log."""
    rise = 17681 if rise is None else rise
    quiet = {"en_bias": 1, "en_osc": 0, "pre_en": 1}
    rows = [status(0, state=0, byp=1, en_bias=0, en_osc=0, pre_en=0), status(3, state=1, byp=1, **quiet),
            status(15, state=0, byp=1, en_bias=0, en_osc=0, pre_en=0), status(63, state=1, byp=1, **quiet),
            status(3263, state=11, byp=1, **quiet), status(fall, state=11, byp=0, **quiet),
            status(3263 + wait, state=2, byp=0, **quiet), status(3264 + wait, state=2, byp=0, en_osc=1),
            status(3279 + wait, state=3, byp=0, en_osc=1), status(rise, state=3, byp=1, en_osc=1),
            status(rise + 2176, state=3, byp=0, en_osc=1), status(21000, state=6, byp=0, en_osc=1)]
    if restart:
        rows += [status(25005, state=0, byp=0, en_bias=0, en_osc=1, pre_en=0),
                 status(25006, state=0, byp=1, en_bias=0, en_osc=0, pre_en=0),
                 status(25021, state=1, byp=1, **quiet), status(28221, state=11, byp=1, **quiet),
                 status(28222, state=11, byp=0, **quiet)]
    return bench.Log(rows, [], [], [])


def fall_times(cycles, late=12e-12):
    return [deck.cycle_time(cycle - 1) + late for cycle in cycles]


def test_enable_edges_from_the_wrapper_latency():
    # requests at 48 and 240 ns are sampled on edges 10 and 58, acted on 4 later
    assert bench.enable_edges(deck.start_writes(12.0)) == [(14, 0), (62, 1)]

    # writes that leave enable alone are no change
    assert bench.enable_edges(RESTART + [(120e-6, deck.CONTROL, deck.ENABLE | deck.STANDBY)]) == \
        [(14, 0), (62, 1), (25004, 0), (25020, 1)]


@pytest.mark.parametrize("time", [-20e-9, 10e-9 - deck.WRITE_SETUP, 10e-9 + 4e-9 * 100 - deck.WRITE_SETUP])
def test_enable_edges_refuse_a_request_on_an_edge_or_before_reset(time):
    with pytest.raises(bench.BenchError):
        bench.enable_edges([(time, deck.CONTROL, 0)])


def test_bypass_reference_known_edges():
    # from reset alone: bias on edge 2, falls after 3200, range trials from
    # 17616 cycles after the start plus one for the search to take its start
    assert bench.bypass_reference([], 30000) == [(0, 1), (3203, 0), (17620, 1), (19796, 0)]

    # the start of start_writes on edge 62, and a restart on edge 25020
    assert bench.bypass_reference(bench.enable_edges(RESTART), 30000) == \
        [(0, 1), (3263, 0), (17680, 1), (19856, 0), (25005, 1), (28221, 0)]

    # a shorter filter wait moves the trials alone, and the span is cut at last
    assert bench.bypass_reference([], 30000, filter_cycles=100) == [(0, 1), (3203, 0), (3320, 1), (5496, 0)]
    assert bench.bypass_reference([], 18000) == [(0, 1), (3203, 0), (17620, 1)]


def test_bypass_reference_refuses_changes_out_of_order():
    with pytest.raises(bench.BenchError):
        bench.bypass_reference([(500, 0), (400, 1)], 30000)
    with pytest.raises(bench.BenchError):
        bench.bypass_reference([(1, 0)], 30000)


def test_bypass_log_that_follows_the_reference_passes():
    log = bypass_rows()
    assert bench.bypass_reasons(log, RESTART, 30000, fall_times([3264, 19857, 28222])) == []
    assert bench.logged_changes(log, "byp", 30000)[1:3] == [(3264, 0), (17681, 1)]
    assert "filter waits from cycles 3263, 28221" in bench.bypass_summary(log, 30000)


@pytest.mark.parametrize("rows,reason", [
    (bypass_rows(fall=3265), "bypass changes 0 at 3265"),
    (bypass_rows(wait=14399, rise=17680), "filter wait of 14399 cycles"),
    (bypass_rows(rise=17682), "bypass changes 1 at 17682"),
    (bypass_rows(restart=False), "the reference 1 at 25006"),
])
def test_bypass_log_a_cycle_off_or_without_its_restart_fails(rows, reason):
    reasons = bench.bypass_reasons(rows, RESTART, 30000)
    assert any(reason in text for text in reasons), reasons


def test_bypass_wait_with_the_ring_started_early_or_the_filter_released_fails():
    log = bypass_rows()
    log.status.insert(6, status(10000, state=11, byp=0, en_bias=1, en_osc=1, pre_en=1))
    assert "filter wait of 6736 cycles from cycle 3264, not 14400" in bench.bypass_reasons(log, RESTART, 30000)

    log = bypass_rows()
    log.status.insert(6, status(10000, state=11, byp=0, en_bias=1, en_osc=0, pre_en=0))
    assert any("filter released" in reason for reason in bench.bypass_reasons(log, RESTART, 30000))

    # the filter wait must show in the state field somewhere in its span
    log = bypass_rows()
    log.status[4]["state"] = log.status[5]["state"] = 1
    assert "state 11 never logged in the filter wait from cycle 3264" in bench.bypass_reasons(log, RESTART, 30000)
    assert any("no filter wait" in reason for reason in bench.bypass_reasons(bypass_rows(), RESTART, 3000))

    # the restart's wait is not judged before its end, and fails once overdue
    assert not any("28222" in reason for reason in bench.bypass_reasons(bypass_rows(), RESTART, 42621))
    assert "the ring never starts after the filter wait from cycle 28222" in \
        bench.bypass_reasons(bypass_rows(), RESTART, 42622)


def test_analog_bypass_must_fall_on_the_logged_edge():
    log = bypass_rows()
    late = fall_times([3264, 19857, 28222])
    late[1] += 4e-9
    assert bench.bypass_reasons(log, RESTART, 30000, late) == \
        ["analog bypass falls +4012 ps from the edge before log cycle 19857"]

    # a time rounded to 100 ps may read before the edge, a cycle early may not
    assert bench.bypass_reasons(log, RESTART, 30000, fall_times([3264, 19857, 28222], late=-50e-12)) == []
    early = fall_times([3264, 19857, 28222], late=-4e-9)
    assert len(bench.bypass_reasons(log, RESTART, 30000, early)) == 3
    assert bench.bypass_reasons(log, RESTART, 30000, fall_times([3264, 19857])) == \
        ["2 falls of the analog bypass, 3 in the log"]


def test_bypass_falls_read_and_fail_when_missing_or_garbled():
    text = "byp_fall1           =  1.306012e-05\nbyp_fall2           =  7.943201e-05\n"
    assert bench.read_falls(text, 2) == [1.306012e-05, 7.943201e-05]
    assert bench.read_falls(text, 1) == [1.306012e-05]
    for garbled in (text.replace("7.943201e-05", "7.9x"), text.replace("fall2", "fall1"),
                    "byp_fall1 = 8e-05\nbyp_fall2 = 1e-05\n"):
        with pytest.raises(bench.BenchError):
            bench.read_falls(garbled, 2)
    with pytest.raises(bench.BenchError, match="2 of 3"):
        bench.read_falls(text, 3)


def test_bench_waits_match_the_rtl():
    text = (icarus.RTL / "gieclk_logic.sv").read_text()
    assert re.search(r"BIAS_CYCLES\s*=\s*(\d+)", text).group(1) == str(bench.BIAS_CYCLES)
    assert re.search(r"FILTER_CYCLES\s*=\s*(\d+)", text).group(1) == str(bench.FILTER_CYCLES)
    assert bench.FILTER_WAIT == pytest.approx(57.6e-6)


def test_every_run_times_the_falls_its_reference_gives():
    runs = bench.plan(KNOWN)
    assert runs["cold_12"].bypass_falls == 2 and runs["m_write"].bypass_falls == 4
    text = deck.deck_text(runs["m_write"], KNOWN, "/nowhere/logic_cosim.so", "t.txt")
    assert "meas tran byp_fall4 when v(byp)=0.35 fall=4" in text and "byp_fall5" not in text
    assert "save v(fout) v(vctrl) v(byp)" in text and "Cw_byp byp 0 " in text


def test_processes_from_the_environment(monkeypatch):
    monkeypatch.delenv("GIECLK_LOGIC_PROCESSES", raising=False)
    assert bench.processes(3) == 3
    monkeypatch.setenv("GIECLK_LOGIC_PROCESSES", "1")
    assert bench.processes(3) == 1
    for value in ("0", "two", ""):
        monkeypatch.setenv("GIECLK_LOGIC_PROCESSES", value)
        with pytest.raises(bench.BenchError):
            bench.processes(3)
