# ==============================================================================
#  test_model.py - loop equations and block fits of the model bench
# ==============================================================================

import math

import fracpll
import numpy as np
import pytest

from gieclk import caltable, loopgain, spreadfit
from gieclk.loopgain import Filter, LoopError
from gieclk.model import (BenchError, Fit, Point, band_line, band_residual, band_search, bits, calibration, count,
                          drift, frequency, held_net, instance, loop_points, output_gain, pick_range, preset,
                          range_curve,
                          range_pick_holds,
                          ShortRun, ring_point, ring_polynomial, search_step, subckt_ports, unreachable, up_current,
                          window_gain, worst)
from gieclk.waves import WaveError

PLAN = Filter(r1=7.8e3, c1=50e-12, c2=1.0e-12, r3=6e3, c3=0.25e-12)


def plan_network(cases, res_scale=1.0, cap_scale=1.0, name="loopfilter_plan.sp"):
    return loopgain.read_filter((cases / name).read_text(), res_scale, cap_scale)


def fracpll_figures(icp, kvco, modulus, part):
    # fracpll's c1 is our C2, its r2 and c2 are our R1 and C1
    def impedance(w):
        return fracpll.third_order_impedance(w, part.c2, part.r1, part.c1, part.r3, part.c3)
    found = fracpll.stability(icp, kvco, modulus, impedance, loopgain.FREF)
    return found["f_crossover_hz"], found["phase_margin_deg"]


# ------------------------------------------------------------------------------
#  Filter impedance
# ------------------------------------------------------------------------------

def test_filter_values_read_from_netlist(cases):
    network = plan_network(cases)
    assert [network.value(name) for name in ("R1", "C1", "C2", "R3", "C3")] == pytest.approx(
        [7.8e3, 50e-12, 1.0e-12, 6e3, 0.25e-12], rel=1e-12)
    assert network.ports == ["vp", "vc1", "vctrl", "vss"]


def test_resistors_and_capacitors_take_their_own_scale(cases):
    network = plan_network(cases, res_scale=1.2, cap_scale=0.8)
    assert network.value("R1") == pytest.approx(9.36e3, rel=1e-12)
    assert network.value("R3") == pytest.approx(7.2e3, rel=1e-12)
    assert network.value("C1") == pytest.approx(40e-12, rel=1e-12)
    assert network.value("C3") == pytest.approx(0.2e-12, rel=1e-12)


def test_nodal_impedance_matches_closed_form(cases):
    frequency = np.geomspace(1e3, 1e9, 61)
    for res_scale, cap_scale in ((1.0, 1.0), (1.2, 0.8), (0.8, 1.2)):
        network = plan_network(cases, res_scale, cap_scale)
        part = Filter(PLAN.r1 * res_scale, PLAN.c1 * cap_scale, PLAN.c2 * cap_scale, PLAN.r3 * res_scale,
                      PLAN.c3 * cap_scale)
        assert np.allclose(network.transimpedance(frequency), loopgain.third_order_impedance(frequency, part),
                           rtol=1e-9, atol=0)


def test_closed_form_matches_fracpll():
    frequency = np.geomspace(1e3, 1e9, 61)
    theirs = fracpll.third_order_impedance(2 * np.pi * frequency, PLAN.c2, PLAN.r1, PLAN.c1, PLAN.r3, PLAN.c3)
    assert np.allclose(loopgain.third_order_impedance(frequency, PLAN), theirs, rtol=1e-12, atol=0)


def test_impedance_limits():
    # An integrator over C1 + C2 + C3 at low frequency, C2 then C3 at high frequency
    low = loopgain.third_order_impedance(10.0, PLAN)[0]
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 10.0 * (PLAN.c1 + PLAN.c2 + PLAN.c3)), rel=1e-4)
    assert np.degrees(np.angle(low)) == pytest.approx(-90, abs=0.1)
    middle = loopgain.third_order_impedance(2e6, PLAN)[0]
    assert abs(middle) == pytest.approx(abs(PLAN.r1 + 1 / (2j * np.pi * 2e6 * PLAN.c1)), rel=0.05)


def test_split_resistor_and_switch_read_as_off(cases):
    network = plan_network(cases, name="loopfilter_split.sp")
    assert network.ignored == ["Nsw"]
    frequency = np.geomspace(1e4, 1e8, 21)
    plan = plan_network(cases).transimpedance(frequency)
    assert np.allclose(network.transimpedance(frequency), plan, rtol=1e-3)


def test_garbled_filter_fails(cases):
    with pytest.raises(LoopError):
        plan_network(cases, name="loopfilter_garbled.sp")


def test_truncated_filter_fails(cases):
    with pytest.raises(LoopError):
        plan_network(cases, name="loopfilter_truncated.sp")


def test_filter_value_forms():
    scales = {"res_scale": 1.5, "cap_scale": 0.5}
    assert loopgain.element_value("{res_scale*2k}", scales) == pytest.approx(3e3)
    assert loopgain.element_value("3meg", scales) == pytest.approx(3e6)
    assert loopgain.element_value("{4p*cap_scale}", scales) == pytest.approx(2e-12)
    for text in ("{7.8k*wire}", "{7.8k*res_scale*2}", "seven", "{}"):
        with pytest.raises(LoopError):
            loopgain.element_value(text, scales)


def test_missing_node_and_bad_scale_fail(cases):
    network = plan_network(cases)
    with pytest.raises(LoopError):
        network.transimpedance([1e6], sense="vout")
    with pytest.raises(LoopError):
        network.transimpedance([0.0])
    with pytest.raises(LoopError):
        plan_network(cases, res_scale=float("nan"))


# ------------------------------------------------------------------------------
#  Bandwidth and phase margin
# ------------------------------------------------------------------------------

def test_checked_case(cases):
    # 40 uA and 0.611 GHz/V at M = 12 with the planned filter give 2.471 MHz and 70.90 deg
    network = plan_network(cases)
    unity, margin = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 12, network.transimpedance)
    assert unity == pytest.approx(2.471e6, abs=0.5e3)
    assert margin == pytest.approx(70.90, abs=0.01)


def test_factor_of_two_in_pump_current_moves_bandwidth(cases):
    network = plan_network(cases)
    base, _ = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 12, network.transimpedance)
    double, _ = loopgain.bandwidth_and_margin(80e-6, 0.611e9, 12, network.transimpedance)
    half, _ = loopgain.bandwidth_and_margin(20e-6, 0.611e9, 12, network.transimpedance)
    assert double > 1.5 * base and half < 0.75 * base


def test_swapped_scaling_moves_bandwidth(cases):
    right = plan_network(cases, 1.2, 0.8)
    swapped = plan_network(cases, 0.8, 1.2)
    first, _ = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 12, right.transimpedance)
    second, _ = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 12, swapped.transimpedance)
    # Icp R1 sets the gain above the zero, so R up 20 % raises the bandwidth
    assert first > 1.1 * 2.471e6 and second < 0.9 * 2.471e6


@pytest.mark.parametrize("icp, kvco, modulus, res_scale, cap_scale", [
    (40e-6, 0.611e9, 12.0, 1.0, 1.0),
    (27.5e-6, 0.95e9, 9.55, 1.2, 1.2),
    (53.75e-6, 0.64e9, 12.8, 0.8, 0.8),
    (35e-6, 1.4e9, 10.0, 1.2, 0.8),
])
def test_figures_match_fracpll(cases, icp, kvco, modulus, res_scale, cap_scale):
    network = plan_network(cases, res_scale, cap_scale)
    part = Filter(PLAN.r1 * res_scale, PLAN.c1 * cap_scale, PLAN.c2 * cap_scale, PLAN.r3 * res_scale,
                  PLAN.c3 * cap_scale)
    ours = loopgain.bandwidth_and_margin(icp, kvco, modulus, network.transimpedance)
    theirs = fracpll_figures(icp, kvco, modulus, part)
    assert ours[0] == pytest.approx(theirs[0], rel=1e-6)
    assert ours[1] == pytest.approx(theirs[1], abs=1e-4)


# With C1 at 30 pF the checked case of 2.471 MHz and 70.90 deg at 50 pF reads
# 2.488 MHz and 65.06 deg, recomputed here and in fracpll 0.7.0 alike.
@pytest.mark.parametrize("icp, kvco, modulus, bandwidth, margin", [
    (40e-6, 0.611e9, 12.0, 2.4875e6, 65.06),
    (27.5e-6, 0.95e9, 9.55, 3.2653e6, 65.63),
])
def test_repository_filter_matches_fracpll(cases, icp, kvco, modulus, bandwidth, margin):
    text = (cases.parents[1] / "analog" / "loopfilter.sp").read_text()
    network = loopgain.read_filter(text, 1.0, 1.0)
    assert network.value("C1") == pytest.approx(30e-12, rel=1e-12)
    part = Filter(r1=PLAN.r1, c1=30e-12, c2=PLAN.c2, r3=PLAN.r3, c3=PLAN.c3)
    ours = loopgain.bandwidth_and_margin(icp, kvco, modulus, network.transimpedance)
    theirs = fracpll_figures(icp, kvco, modulus, part)
    assert ours[0] == pytest.approx(theirs[0], rel=1e-6)
    assert ours[1] == pytest.approx(theirs[1], abs=1e-4)
    assert ours[0] == pytest.approx(bandwidth, abs=0.5e3)
    assert ours[1] == pytest.approx(margin, abs=0.01)


def test_higher_modulus_lowers_bandwidth(cases):
    network = plan_network(cases)
    low, _ = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 9.55, network.transimpedance)
    high, _ = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 12.8, network.transimpedance)
    assert low > high


def test_no_zero_gives_no_margin():
    part = Filter(r1=1e-3, c1=PLAN.c1, c2=PLAN.c2, r3=PLAN.r3, c3=PLAN.c3)
    impedance = lambda frequency: loopgain.third_order_impedance(frequency, part)
    _, margin = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 12, impedance)
    assert margin < 1.0


def test_no_crossover_fails(cases):
    network = plan_network(cases)
    with pytest.raises(LoopError):
        loopgain.bandwidth_and_margin(1e-15, 0.611e9, 12, network.transimpedance)
    for icp, kvco in ((0.0, 0.611e9), (40e-6, -0.611e9), (float("nan"), 0.611e9)):
        with pytest.raises(LoopError):
            loopgain.bandwidth_and_margin(icp, kvco, 12, network.transimpedance)


def test_repository_filter_reads(cases):
    text = (cases.parents[1] / "analog" / "loopfilter.sp").read_text()
    network = loopgain.read_filter(text, 1.0, 1.0)
    unity, margin = loopgain.bandwidth_and_margin(40e-6, 0.611e9, 12, network.transimpedance)
    assert 1e6 < unity < 10e6 and 0 < margin < 90


# ------------------------------------------------------------------------------
#  Worst case over points
# ------------------------------------------------------------------------------

def point(label_modulus, bandwidth, margin):
    return Point(label_modulus, "low", 3, 15, 0.25, 3e9, 0.8e9, 200, 17, False, 36e-6, bandwidth, margin)


def test_worst_picks_in_both_orders():
    points = [point(9.55, 3.2e6, 66.0), point(12.0, 2.6e6, 71.0), point(12.8, 2.9e6, 62.0)]
    for order in (points, points[::-1]):
        low, high, margin = worst(order)
        assert (low.modulus, high.modulus, margin.modulus) == (12.0, 9.55, 12.8)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        worst([])


# ------------------------------------------------------------------------------
#  Searches and calibration
# ------------------------------------------------------------------------------

def test_count_is_floored():
    assert count(3.0e9, 12.0, 256) == 256
    assert count(2.999e9, 12.0, 256) == 255
    assert count(2.3875e9, 9.55, 4096) == 4096
    with pytest.raises(BenchError):
        count(-1.0, 12.0, 256)


def test_range_nearest_the_window():
    outputs = {code: 2.0e9 * 1.17 ** code for code in range(8)}
    target = 12.0 * 250e6
    nearest = min(range(8), key=lambda code: abs(outputs[code] - target))
    assert pick_range(outputs, 12.0) == nearest == 3
    falling = {code: outputs[7 - code] for code in range(8)}
    assert pick_range(falling, 12.0) == 7 - nearest


def test_range_tie_takes_the_lower_code():
    outputs = {code: 1e9 for code in range(8)}
    outputs[2], outputs[5] = 3.0e9 * 255.5 / 256, 3.0e9 * 257.5 / 256
    assert pick_range(outputs, 12.0) == 2


def test_range_search_needs_every_range():
    with pytest.raises(BenchError):
        pick_range({0: 3e9, 1: 3.1e9}, 12.0)


def test_range_pick_holds_only_clear_of_the_drift():
    outputs = {code: (2.0 + 0.3 * code) * 1e9 for code in range(8)}
    steady = {code: 0.0 for code in range(8)}
    # 3.0 GHz lies 0.1 GHz above range 3 and 0.2 GHz below range 4
    code = pick_range(outputs, 12.0)
    assert code == 3
    range_pick_holds(outputs, steady, 12.0, code)
    loose = steady | {4: 0.05}
    with pytest.raises(BenchError):
        range_pick_holds(outputs, loose, 12.0, code)
    own = steady | {3: -0.04}
    with pytest.raises(BenchError):
        range_pick_holds(outputs, own, 12.0, code)
    far = steady | {0: 0.2, 7: -0.2}
    range_pick_holds(outputs, far, 12.0, code)


def test_range_curve_through_three_ranges():
    # output as a power of the ring current, 7 + 2 * range units
    truth = {code: 2.0e9 * ((7 + 2 * code) / 7) ** 0.7 for code in range(8)}
    curve = range_curve({code: truth[code] for code in (0, 3, 7)})
    for code in range(8):
        assert curve(code) == pytest.approx(truth[code], rel=1e-9)
    assert curve(1) < curve(2) < curve(5)
    with pytest.raises(BenchError):
        range_curve({0: truth[0], 7: truth[7]})
    with pytest.raises(BenchError):
        range_curve({0: truth[0], 3: -1.0, 7: truth[7]})


def test_band_line_is_linear_in_period():
    line = band_line(3.0e9, 4.0e9, 31)
    assert line(15) == pytest.approx(3.0e9) and line(31) == pytest.approx(4.0e9)
    assert 1 / line(23) == pytest.approx((1 / 3.0e9 + 1 / 4.0e9) / 2, rel=1e-12)
    below = band_line(3.0e9, 2.5e9, 0)
    assert below(0) == pytest.approx(2.5e9) and below(7) < below(8) < 3.0e9
    with pytest.raises(BenchError):
        band_line(3.0e9, 4.0e9, 15)
    with pytest.raises(BenchError):
        band_line(3.0e9, -1.0, 31)


def test_band_residual_against_the_step():
    line = band_line(3.0e9, 4.0e9, 31)
    residual, step = band_residual(line, 20, line(20) * 1.002)
    assert residual == pytest.approx(0.002, rel=1e-9)
    assert step == pytest.approx(line(21) / line(20) - 1, rel=1e-9) and 0.005 < step < 0.02
    residual, _ = band_residual(line, 20, line(20) * 0.99)
    assert residual == pytest.approx(-0.01, rel=1e-9)
    _, top = band_residual(line, 31, line(31))
    assert top == pytest.approx(1 - line(30) / line(31), rel=1e-9)


def test_band_search_on_the_line_brackets_the_target():
    line = band_line(2.9e9, 3.9e9, 31)

    def predicted(points):
        return {(code, band, level): (line(band),) for code, band, level in points}
    band = band_search(predicted, {12.0: 3}, 0.35, [12.0])[12.0]
    assert line(band - 1) < 3.0e9 * 1.004 and line(band + 1) > 3.0e9 * 0.996
    assert abs(line(band) / 3.0e9 - 1) <= abs(line(band + 1) / 3.0e9 - 1)


def test_held_net_of_the_ring():
    text = ".subckt vco a b\nN1 ring1 ring3 vring vdd pmos_slvt l=40n nfin=800\n.ends vco\n"
    held_net(text)
    with pytest.raises(BenchError):
        held_net(text.replace("ring1", "node1"))
    with pytest.raises(BenchError):
        held_net(text.replace(".ends vco", ""))


def test_search_step_direction():
    assert search_step(0b10000, 3, 2.9e9, 12.0) == 0b11000
    assert search_step(0b10000, 3, 3.0e9, 12.0) == 0b11000
    assert search_step(0b10000, 3, 3.1e9, 12.0) == 0b10000


def test_band_search_brackets_the_target():
    line = lambda band: 2.2e9 + band * 35e6
    for modulus in (9.55, 10.3, 12.0, 12.8):
        calls = []

        def measure(points):
            calls.append(points)
            return {point: (line(point[1]), point[2]) for point in points}

        band = band_search(measure, {modulus: 4}, 0.35, [modulus])[modulus]
        target = modulus * 250e6
        assert len(calls) == 5
        errors = [abs(count(line(trial), modulus, 256) - 256) for trial in range(32)]
        assert errors[band] == min(errors)
        assert line(band - 1) < target < line(band + 1)


def test_band_search_counts_band_0_when_every_trial_runs_fast():
    calls = []

    def measure(points):
        calls.append(points)
        return {point: (3.3e9 + point[1] * 30e6, point[2]) for point in points}

    assert band_search(measure, {12.0: 0}, 0.35, [12.0])[12.0] == 0
    assert len(calls) == 6 and calls[-1] == [(0, 0, 0.35)]

    def slow(points):
        return {point: (2.0e9 + point[1] * 30e6, point[2]) for point in points}

    assert band_search(slow, {12.0: 0}, 0.35, [12.0])[12.0] == 31


def test_band_search_tie_keeps_the_earlier_trial():
    # Band 16 counts one over the window and band 8 one under it; 16 is tried first
    outputs = {16: 3.0e9 * 257.5 / 256, 8: 3.0e9 * 255.5 / 256}

    def measure(points):
        return {point: (outputs.get(point[1], 3.0e9 * (200 if point[1] < 8 else 300) / 256), point[2])
                for point in points}

    assert band_search(measure, {12.0: 0}, 0.35, [12.0])[12.0] == 16


def test_window_gain_at_both_ends():
    volts = np.array([0.25, 0.35, 0.45])
    outputs = 3.0e9 + 0.8e9 * (volts - 0.35) - 1.5e9 * (volts - 0.35) ** 2
    low, high = window_gain(volts, outputs)
    assert low == pytest.approx(0.8e9 + 0.3e9, rel=1e-9)
    assert high == pytest.approx(0.8e9 - 0.3e9, rel=1e-9)
    with pytest.raises(BenchError):
        window_gain(volts[::-1], outputs[::-1])
    with pytest.raises(BenchError):
        window_gain(volts[:2], outputs[:2])


def test_calibration_counts_as_the_logic():
    low, high = 2.9e9, 3.1e9
    difference, code, failed = calibration(low, high, 12.0)
    assert difference == math.floor(4096 * high / 3e9) - math.floor(4096 * low / 3e9) == 273
    assert (code, failed) == (caltable.pump_code(273)[0], False) == (12, False)
    _, _, swapped = calibration(high, low, 12.0)
    assert swapped


def test_loop_points_take_gain_and_current_at_each_end():
    volts = [0.25, 0.35, 0.45]
    outputs = [2.9e9, 3.0e9, 3.1e9]
    fit = Fit(12.0, 3, 17, volts, outputs, 273, 12, False)
    currents = {12: (np.array(volts), np.array([29e-6, 30e-6, 31e-6]))}
    low, high = loop_points([fit], currents)
    assert (low.end, high.end) == ("low", "high")
    assert low.kvco == pytest.approx(1e9) and high.kvco == pytest.approx(1e9)
    assert (low.icp, high.icp) == (pytest.approx(29e-6), pytest.approx(31e-6))
    assert (low.output, high.output) == (2.9e9, 3.1e9)


def test_unreachable_target_is_listed():
    inside = Fit(12.0, 3, 17, [0.25, 0.35, 0.45], [2.95e9, 3.0e9, 3.05e9], 134, 31, True)
    low = Fit(12.8, 3, 31, [0.25, 0.35, 0.45], [3.05e9, 3.1e9, 3.15e9], 134, 31, True)
    high = Fit(9.55, 3, 0, [0.25, 0.35, 0.45], [2.40e9, 2.45e9, 2.5e9], 134, 31, True)
    assert unreachable([inside]) == []
    found = unreachable([low, inside, high])
    assert len(found) == 2 and "M 12.8" in found[0] and "M 9.55" in found[1]


def test_loop_points_fail_on_a_falling_gain():
    fit = Fit(12.0, 3, 17, [0.25, 0.35, 0.45], [3.1e9, 3.0e9, 2.9e9], -273, 31, True)
    with pytest.raises(BenchError):
        loop_points([fit], {31: (np.array([0.25, 0.35, 0.45]), np.full(3, 53e-6))})


# ------------------------------------------------------------------------------
#  Waveforms and DC currents
# ------------------------------------------------------------------------------

def square(time, rate, delay=0.0, swing=0.7):
    return swing * (np.sin(2 * np.pi * rate * (time - delay)) > 0)


def smooth(time, rate, delay=0.0, swing=0.7):
    return swing * 0.5 * (1 + np.tanh(4 * np.sin(2 * np.pi * rate * (time - delay))))


def test_frequency_of_a_known_clock():
    time = np.arange(0, 3e-9, 0.5e-12)
    assert frequency(time, smooth(time, 5.2e9), 0.4e-9) == pytest.approx(5.2e9, rel=1e-4)
    with pytest.raises(WaveError):
        frequency(time, np.full_like(time, 0.35), 0.4e-9)
    with pytest.raises(WaveError):
        frequency(time[:900], smooth(time[:900], 5.2e9), 0.4e-9)


def write_wrdata(path, time, columns):
    with open(path, "w") as stream:
        for index, value in enumerate(time):
            stream.write(" ".join(f"{value:.6e} {column[index]:.6e}" for column in columns) + "\n")


def test_ring_point_halves_the_ring(tmp_path):
    time = np.arange(0, 5.6e-9, 0.5e-12)
    path = tmp_path / "ring.txt"
    write_wrdata(path, time, [smooth(time, 5.6e9), smooth(time, 2.8e9, 20e-12), np.full_like(time, 0.35)])
    output, vctrl, moved, divided = ring_point(path, 0.9e-9, lock=True, span=0.8e-9)
    assert output == pytest.approx(2.8e9, rel=1e-4) and divided == pytest.approx(2.8e9, rel=1e-4)
    assert vctrl == pytest.approx(0.35) and abs(moved) < 1e-4


def test_ring_point_waits_for_a_late_start(tmp_path):
    time = np.arange(0, 3.0e-9, 0.5e-12)
    late = np.where(time < 1.0e-9, 0.0, smooth(time, 3.4e9, 1.0e-9))
    late[(time > 1.0e-9) & (time < 1.1e-9)] *= 0.5
    path = tmp_path / "ring.txt"
    write_wrdata(path, time, [late, np.zeros_like(time), np.full_like(time, 0.33)])
    assert ring_point(path, 0.6e-9)[0] == pytest.approx(1.7e9, rel=1e-3)
    write_wrdata(path, time, [np.full_like(time, 0.66), np.zeros_like(time), np.full_like(time, 0.33)])
    with pytest.raises(WaveError):
        ring_point(path, 0.6e-9)


def test_ring_point_reads_after_settle_and_keeps_the_drift(tmp_path):
    # The ring runs 10 % slow until 1.0 ns, then speeds up by 0.2 % over the read.
    time = np.arange(0, 2.4e-9, 0.25e-12)
    rate = np.where(time < 1.0e-9, 4.5e9, 5.0e9 * (1 + 0.002 * (time - 1.0e-9) / 1.4e-9))
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    ring = 0.35 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))
    path = tmp_path / "ring.txt"
    write_wrdata(path, time, [ring, np.zeros_like(time), np.full_like(time, 0.35)])
    output, _, moved, _ = ring_point(path, 0.9e-9)
    assert output == pytest.approx(2.5025e9, rel=5e-4)
    assert 0.0005 < moved < 0.0015
    early, _, _, _ = ring_point(path, 0.0)
    assert early < 0.99 * output


def test_short_run_asks_for_the_length_its_read_needs(tmp_path):
    # a 3.2 GHz ring from 0.6 ns, read from 0.6 ns after that, ends at 1.8 ns
    time = np.arange(0, 1.8e-9, 0.5e-12)
    late = np.where(time < 0.6e-9, 0.0, smooth(time, 3.2e9, 0.6e-9))
    path = tmp_path / "ring.txt"
    write_wrdata(path, time, [late, np.zeros_like(time), np.full_like(time, 0.35)])
    with pytest.raises(ShortRun) as short:
        ring_point(path, 0.6e-9)
    assert short.value.stop == pytest.approx(0.6e-9 + 0.6e-9 + 4 / 3.2e9, rel=0.02)
    # the lock read counts periods of the output, twice as long
    time = np.arange(0, 2.4e-9, 0.5e-12)
    write_wrdata(path, time, [smooth(time, 6.4e9), smooth(time, 3.2e9), np.full_like(time, 0.35)])
    assert ring_point(path, 0.9e-9)[0] == pytest.approx(3.2e9, rel=1e-4)
    with pytest.raises(ShortRun):
        ring_point(path, 1.5e-9, lock=True)


def test_lock_read_waits_for_the_pull_in(tmp_path):
    # phase I starts 5 % slow and pulls in with a 0.45 ns time constant
    time = np.arange(0, 5.6e-9, 0.25e-12)
    rate = 2.8e9 * (1 - 0.05 * np.exp(-time / 0.45e-9))
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    divided = 0.35 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))
    path = tmp_path / "ring.txt"
    write_wrdata(path, time, [smooth(time, 5.6e9), divided, np.full_like(time, 0.35)])
    output, _, _, found = ring_point(path, 0.9e-9, lock=True, span=0.8e-9)
    assert output == pytest.approx(2.8e9, rel=1e-4) and found == pytest.approx(2.8e9, rel=2e-3)
    # read early, the same divider is out by more than the allowed slip
    write_wrdata(path, time[time < 2.2e-9], [smooth(time[time < 2.2e-9], 5.6e9), divided[time < 2.2e-9],
                                             np.full(np.sum(time < 2.2e-9), 0.35)])
    with pytest.raises(ShortRun):
        ring_point(path, 0.9e-9, lock=True, span=0.8e-9)


def test_span_read_needs_the_run_to_reach_it(tmp_path):
    time = np.arange(0, 2.0e-9, 0.5e-12)
    path = tmp_path / "ring.txt"
    write_wrdata(path, time, [smooth(time, 5.6e9), np.zeros_like(time), np.full_like(time, 0.35)])
    with pytest.raises(ShortRun) as short:
        ring_point(path, 0.9e-9, span=1.2e-9)
    assert short.value.stop > 2.1e-9
    assert ring_point(path, 0.9e-9, span=0.8e-9)[0] == pytest.approx(2.8e9, rel=1e-4)
    with pytest.raises(WaveError):
        ring_point(path, 0.9e-9, span=0.4e-9)


def test_drift_sign_and_size():
    steady = np.arange(9) * 200e-12
    assert drift(steady) == pytest.approx(0.0, abs=1e-12)
    faster = np.concatenate([np.arange(5) * 200e-12, 800e-12 + np.arange(1, 5) * 190e-12])
    assert drift(faster) == pytest.approx(200 / 190 - 1, rel=1e-9)
    assert drift(faster[::-1] * -1) == pytest.approx(190 / 200 - 1, rel=1e-9)
    with pytest.raises(WaveError):
        drift(steady[:2])


def test_ring_point_fails_out_of_lock(tmp_path):
    time = np.arange(0, 5.6e-9, 0.5e-12)
    path = tmp_path / "ring.txt"
    write_wrdata(path, time, [smooth(time, 5.6e9), smooth(time, 2.8e9 * 1.02), np.full_like(time, 0.35)])
    assert ring_point(path, 0.9e-9)[0] == pytest.approx(2.8e9, rel=1e-4)
    with pytest.raises(BenchError):
        ring_point(path, 0.9e-9, lock=True)
    write_wrdata(path, time, [smooth(time, 5.6e9), smooth(time, 1.5e9), np.full_like(time, 0.35)])
    with pytest.raises(BenchError):
        ring_point(path, 0.9e-9, lock=True)


def test_up_current_removes_the_bleed(tmp_path):
    vp = np.array([0.25, 0.35, 0.45])
    write_wrdata(tmp_path / "on.txt", vp, [np.array([34.9e-6, 35.0e-6, 35.1e-6])])
    write_wrdata(tmp_path / "off.txt", vp, [np.array([-5e-6, -5e-6, -5e-6])])
    swept, current = up_current(tmp_path / "on.txt", tmp_path / "off.txt")
    assert np.allclose(swept, vp) and np.allclose(current, [39.9e-6, 40.0e-6, 40.1e-6], rtol=1e-6)
    # swapped files give a sinking pump, which fails
    with pytest.raises(BenchError):
        up_current(tmp_path / "off.txt", tmp_path / "on.txt")


def test_up_current_fails_on_short_or_mismatched_sweeps(tmp_path):
    vp = np.array([0.25, 0.35, 0.45])
    write_wrdata(tmp_path / "on.txt", vp, [np.full(3, 40e-6)])
    write_wrdata(tmp_path / "short.txt", vp[:2], [np.zeros(2)])
    write_wrdata(tmp_path / "other.txt", vp + 0.05, [np.zeros(3)])
    with pytest.raises(WaveError):
        up_current(tmp_path / "on.txt", tmp_path / "short.txt")
    with pytest.raises(WaveError):
        up_current(tmp_path / "on.txt", tmp_path / "other.txt")
    (tmp_path / "garbled.txt").write_text("0.25 4e-05\n0.35 x\n0.45 4e-05\n")
    with pytest.raises(WaveError):
        up_current(tmp_path / "garbled.txt", tmp_path / "on.txt")


# ------------------------------------------------------------------------------
#  Netlist wiring
# ------------------------------------------------------------------------------

NETLIST = """
.subckt vco vctrl band4 band3 band2 band1 band0
+ range2 range1 range0 iring en inj_p inj_n vdd vss
N1 a b c d nmos_lvt l=20n nfin=2
.ends vco
.subckt outbuf in out en vdd vss
.ends outbuf
"""


def test_ports_with_continuation_lines():
    ports = subckt_ports(NETLIST)
    assert ports["vco"][-4:] == ["en", "inj_p", "inj_n", "vdd", "vss"][-4:]
    assert len(ports["vco"]) == 15 and ports["outbuf"] == ["in", "out", "en", "vdd", "vss"]


def test_instance_wires_by_name():
    ports = subckt_ports(NETLIST)
    line = instance("b", "outbuf", ports, {"vss": "0", "vdd": "vdd", "en": "on", "out": "y", "in": "x"})
    assert line == "xb x y on vdd 0 outbuf"
    with pytest.raises(BenchError):
        instance("b", "outbuf", ports, {"in": "x", "out": "y"})
    with pytest.raises(BenchError):
        instance("p", "pfd", ports, {})


def test_code_bits_least_significant_first():
    assert bits(0b00101, 5) == {0: 1, 1: 0, 2: 1, 3: 0, 4: 0}


# ------------------------------------------------------------------------------
#  Spread run
# ------------------------------------------------------------------------------

PERIOD_US = 7812 / 250.0


def windows_of(top, depth_pct, period, start=2e-6, stop=37e-6, step=0.512e-6, noise=0.0):
    centres = np.arange(start, stop, step)
    values = spreadfit.triangle([top, top * depth_pct / 100, 1e-6 + period / 2, period], centres)
    random = np.random.default_rng(7)
    return centres, values * (1 + noise * random.standard_normal(len(centres)))


def test_triangle_depth_and_rate():
    period = PERIOD_US * 1e-6
    for depth_pct in (0.5, 1.0):
        centres, values = windows_of(3e9, depth_pct, period, noise=2e-5)
        top, depth, _, found = spreadfit.fit_triangle(centres, values, period)
        assert depth / top * 100 == pytest.approx(depth_pct, abs=0.005)
        assert 1 / found == pytest.approx(1 / period, rel=1e-3)


def test_triangle_found_from_a_rough_guess():
    period = 1.2 * PERIOD_US * 1e-6
    centres, values = windows_of(3e9, 0.5, period, stop=42e-6)
    _, _, _, found = spreadfit.fit_triangle(centres, values, PERIOD_US * 1e-6)
    assert found == pytest.approx(period, rel=1e-3)


def test_triangle_needs_a_whole_period():
    period = PERIOD_US * 1e-6
    centres, values = windows_of(3e9, 0.5, period, stop=25e-6)
    with pytest.raises(WaveError):
        spreadfit.fit_triangle(centres, values, period)


def test_triangle_fails_on_flat_or_garbled_points():
    period = PERIOD_US * 1e-6
    centres, values = windows_of(3e9, 0.5, period)
    with pytest.raises(WaveError):
        spreadfit.fit_triangle(centres, np.full_like(values, 3e9), period)
    values[10] = np.nan
    with pytest.raises(WaveError):
        spreadfit.fit_triangle(centres, values, period)
    with pytest.raises(WaveError):
        spreadfit.fit_triangle(centres, 3e9 + 1e7 * np.sin(centres * 1e7), period)


def test_window_frequency_takes_the_word_each_edge_sets():
    output = 3.0e9
    words = np.random.default_rng(3).integers(10, 15, 256)
    edges = np.concatenate([[0.0], np.cumsum(words / output)])
    _, found = spreadfit.window_frequencies(edges, words, 32)
    assert np.allclose(found, output, rtol=1e-12)
    _, shifted = spreadfit.window_frequencies(edges, np.roll(words, 1), 32)
    assert not np.allclose(shifted, output, rtol=1e-4)
    with pytest.raises(WaveError):
        spreadfit.window_frequencies(edges[:10], words[:9], 32)


def test_words_align_with_the_reference():
    reference = np.random.default_rng(5).integers(11, 14, 200)
    read = np.concatenate([[8, 8, 8], reference])
    assert spreadfit.align(read, reference) == 3
    read[150] = 14
    with pytest.raises(WaveError):
        spreadfit.align(read, reference)


def test_words_read_after_each_edge():
    time = np.linspace(0, 10e-9, 10001)
    edges = np.array([1e-9, 5e-9])
    p2 = np.where(time < 2e-9, 0.7, 0.0)
    p1 = np.where(time < 2e-9, 0.0, 0.7)
    p0 = np.full_like(time, 0.7)
    assert list(spreadfit.words_at(time, [p2, p1, p0], edges, 0.7)) == [13, 11]
    with pytest.raises(WaveError):
        spreadfit.words_at(time, [p2, p1, np.full_like(time, 0.35)], edges, 0.7)


def test_divider_edges_of_a_sine():
    time = np.linspace(0, 40e-9, 40001)
    fdiv = 0.35 + 0.28 * np.sin(2 * np.pi * 250e6 * time)
    found = spreadfit.divider_edges(time, fdiv, 0.7)
    assert len(found) == 10 and np.allclose(np.diff(found), 4e-9, rtol=1e-6)
    with pytest.raises(WaveError):
        spreadfit.divider_edges(time, np.full_like(time, 0.1), 0.7)


def test_ring_polynomial_and_preset():
    fit = Fit(12.0, 3, 17, [0.25, 0.35, 0.45], [2.9e9, 3.0e9, 3.08e9], 273, 12, False)
    model = ring_polynomial(fit)
    assert model["c0"] == pytest.approx(6.0e9) and model["v0"] == 0.35
    assert model["c1"] == pytest.approx(2 * 0.9e9)
    assert preset(model, 3.0e9) == pytest.approx(0.35)
    assert 0.25 < preset(model, 2.95e9) < 0.35
    with pytest.raises(BenchError):
        preset(model, 3.2e9)


def test_output_gain_is_half_the_ring_slope():
    # A parabola's chord slope is its slope at the chord's middle, so 1.0 GHz/V
    # at 0.30 V and 0.8 at 0.40 V.
    fit = Fit(12.0, 3, 17, [0.25, 0.35, 0.45], [2.9e9, 3.0e9, 3.08e9], 273, 12, False)
    model = ring_polynomial(fit)
    assert output_gain(model, 0.35) == pytest.approx(0.9e9, rel=1e-9)
    assert output_gain(model, 0.30) == pytest.approx(1.0e9, rel=1e-9)
    assert output_gain(model, 0.40) == pytest.approx(0.8e9, rel=1e-9)
    with pytest.raises(BenchError, match="outside"):
        output_gain(model, 0.5)


# ------------------------------------------------------------------------------
#  Fits on a synthetic ring
# ------------------------------------------------------------------------------

class SyntheticRing:
    """A ring whose period is linear in the band code and whose output is a
    power of the range current, read without drift."""

    def __init__(self, bend=0.0):
        self.bend, self.kinds = bend, []

    def output(self, code, band, vctrl):
        base = 1.6e9 * ((7 + 2 * code) / 7) ** 0.8
        period = (1 + 0.03 * (15 - band) + self.bend * (band - 15) ** 2) / base
        return (1 + 0.3 * (vctrl - 0.35)) / period

    def measure(self, points, kind="search"):
        return self.measure_kinds({kind: points})[kind]

    def measure_kinds(self, requests):
        self.kinds.append(sorted(requests))
        return {kind: {point: (self.output(*point), point[2], 0.0) for point in points}
                for kind, points in requests.items()}


def test_fits_on_a_synthetic_ring():
    from gieclk.model import Corner, fit_moduli
    corner = Corner("tt", 0.7, 25.0, "header", "netlist", 1.0, 1.0, 1.0)
    ring = SyntheticRing()
    fits = fit_moduli(ring, corner)
    assert not unreachable(fits)
    assert ring.kinds == [["search", "slow"], ["search"], ["lock", "window"]]
    for fit in fits:
        assert fit.outputs[0] < fit.modulus * 250e6 < fit.outputs[-1]
        assert abs(fit.residual) < 1e-9 and 0.005 < fit.step < 0.05
        # the band next to the chosen one on the target's side lies farther from it
        target = fit.modulus * 250e6
        chosen = abs(ring.output(fit.range_code, fit.band, 0.35) - target)
        assert chosen <= abs(ring.output(fit.range_code, fit.band + 1, 0.35) - target)
        assert chosen <= abs(ring.output(fit.range_code, fit.band - 1, 0.35) - target) * 1.001


def test_fits_stop_on_a_bent_band_line():
    from gieclk.model import Corner, fit_moduli
    corner = Corner("tt", 0.7, 25.0, "header", "netlist", 1.0, 1.0, 1.0)
    with pytest.raises(BenchError):
        fit_moduli(SyntheticRing(bend=1e-3), corner)
