# ==============================================================================
#  test_logic.py - reference-domain logic against small references
# ==============================================================================

import pathlib
import shutil
import subprocess

import pytest

from gieclk import caltable, icarus, logic_bench

TARGET = 256


def compile_with_include(bench, sources, folder):
    """compile_bench with rtl/ on the include path, for the calibration table."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bench.vvp"
    command = [icarus.tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(icarus.RTL),
               "-o", str(image), str(bench)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not image.is_file():
        raise icarus.SimulationError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def write_memh(path, values, digits=4):
    path.write_text("".join(f"{value:0{digits}x}\n" for value in values))
    return path


def rows_of(text, tag, fields):
    return [values for name, values in icarus.read_rows(text, fields) if name == tag]


# ------------------------------------------------------------------------------
#  Range and band search
# ------------------------------------------------------------------------------

def search_reference(counts):
    """Codes shown in order and the result: nearest range at band 15, then a
    successive approximation over the band bits keeping the nearest trial.
    Ties keep the earlier trial."""
    return search_with_step(counts)[:2]


def search_with_step(counts):
    """search_reference and the band step: the count difference of the last
    two band trials, clamped to 63."""
    shown = [(0, 15)]
    best_error, best_range = None, 0
    for range_code in range(8):
        shown.append((range_code, 15))
        error = abs(counts[range_code][15] - TARGET)
        if best_error is None or error < best_error:
            best_error, best_range = error, range_code

    band, best_error, best_band = 16, None, 0
    trials = []
    for bit in range(4, -1, -1):
        shown.append((best_range, band))
        trials.append(band)
        count = counts[best_range][band]
        if best_error is None or abs(count - TARGET) < best_error:
            best_error, best_band = abs(count - TARGET), band
        if bit:
            if count > TARGET:
                band &= ~(1 << bit)
            band |= 1 << (bit - 1)

    # every trial fast: band 0 is counted as well
    if band == 1 and counts[best_range][1] > TARGET:
        shown.append((best_range, 0))
        trials.append(0)
        if abs(counts[best_range][0] - TARGET) < best_error:
            best_band = 0
    shown.append((best_range, best_band))

    assert abs(trials[-1] - trials[-2]) == 1
    step = min(63, abs(counts[best_range][trials[-1]] - counts[best_range][trials[-2]]))
    collapsed = [code for index, code in enumerate(shown) if index == 0 or code != shown[index - 1]]
    return collapsed, (best_range, best_band), step


def ramp_table(bases, slope=0.025):
    return [[round(base * (1 + slope * (band - 15))) for band in range(32)] for base in bases]


SEARCH_CASES = {
    "typical": ramp_table([150, 172, 201, 235, 262, 300, 350, 410]),
    "nearer_above": ramp_table([150, 172, 201, 251, 259, 300, 350, 410]),
    "nearer_below": ramp_table([150, 172, 201, 253, 261, 300, 350, 410]),
    "range_tie": ramp_table([150, 172, 250, 262, 290, 300, 350, 410]),
    "all_slow": ramp_table([100, 110, 120, 130, 140, 150, 160, 170], slope=0.01),
    "all_fast": ramp_table([600, 610, 620, 630, 640, 650, 660, 670], slope=0.01),
}


@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    return icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_search.sv",
                                [icarus.RTL / "gieclk_search.sv"], folder)


def run_search(bench, counts, folder, with_step=False):
    flat = [counts[range_code][band] for range_code in range(8) for band in range(32)]
    table = write_memh(folder / "counts.memh", flat)
    text = icarus.run_bench(bench, {"table": table})
    shown = [tuple(values) for values in rows_of(text, "code", 2)]
    result = rows_of(text, "result", 2)
    step = rows_of(text, "step", 2)
    assert len(result) == 1 and len(step) == 1
    if with_step:
        return shown, tuple(result[0]), step[0][0]
    return shown, tuple(result[0])


@pytest.mark.parametrize("case", sorted(SEARCH_CASES))
def test_search_follows_reference(search_bench, tmp_path, case):
    counts = SEARCH_CASES[case]
    assert run_search(search_bench, counts, tmp_path, True) == search_with_step(counts)


def test_search_band_step_known_answers(search_bench, tmp_path):
    # range 4 at 262 x (1 + 0.025 (band - 15)): trials 16, 8, 12, 14, 15, so 262 - 255 = 7
    assert run_search(search_bench, SEARCH_CASES["typical"], tmp_path, True)[2] == 7

    # every trial fast: band 1 then band 0 at 640 x 1 % a band, so 6
    assert run_search(search_bench, SEARCH_CASES["all_fast"], tmp_path, True)[2] == 6

    # a step past 63 counts is clamped
    steep = ramp_table([150, 172, 201, 235, 262, 300, 350, 410])
    steep[4] = [max(0, 256 + 70 * (band - 15)) for band in range(32)]
    assert run_search(search_bench, steep, tmp_path, True)[1:] == ((4, 15), 63)


def test_search_known_answers(search_bench, tmp_path):
    # 262 at range 4 is nearer than 235 at range 3; band 14 gives 255
    assert run_search(search_bench, SEARCH_CASES["typical"], tmp_path)[1] == (4, 14)

    # the nearer range wins in either order, and a tie keeps the lower range
    assert run_search(search_bench, SEARCH_CASES["nearer_above"], tmp_path)[1][0] == 4
    assert run_search(search_bench, SEARCH_CASES["nearer_below"], tmp_path)[1][0] == 3
    assert run_search(search_bench, SEARCH_CASES["range_tie"], tmp_path)[1][0] == 2

    assert run_search(search_bench, SEARCH_CASES["all_slow"], tmp_path)[1] == (7, 31)
    assert run_search(search_bench, SEARCH_CASES["all_fast"], tmp_path)[1] == (0, 0)


def test_search_band_is_nearest_of_all_bands(search_bench, tmp_path):
    counts = SEARCH_CASES["typical"]
    range_code, band = run_search(search_bench, counts, tmp_path)[1]
    errors = [abs(count - TARGET) for count in counts[range_code]]
    assert errors[band] == min(errors)


def test_search_reference_rejects_a_short_table():
    with pytest.raises(IndexError):
        search_reference([[256] * 32] * 4)


# ------------------------------------------------------------------------------
#  Calibration table edges
# ------------------------------------------------------------------------------

def cal_cases():
    bounds = caltable.bounds()
    differences = [bounds[0], bounds[0] + 1, bounds[32] + 1, bounds[32],
                   bounds[16], bounds[16] + 1, -20]
    lows = [4096, 3900, 4096, 3900, 4000, 4000, 4096]
    return [(low, low + difference) for low, difference in zip(lows, differences)]


@pytest.fixture(scope="module")
def cal_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kvco_cal")
    bench = compile_with_include(icarus.ROOT / "tests" / "cases" / "tb_kvco_cal.sv",
                                 [icarus.RTL / "gieclk_kvco_cal.sv"], folder)
    cases = cal_cases()
    path = write_memh(folder / "cases.memh", [count for pair in cases for count in pair])
    text = icarus.run_bench(bench, {"cases": path, "count": len(cases)})
    return rows_of(text, "case", 3)


def test_cal_table_include_is_current():
    assert (icarus.RTL / "gieclk_cal_table.svh").read_text() == caltable.svh_text()


def test_cal_matches_table_reference(cal_rows):
    cases = cal_cases()
    assert len(cal_rows) == len(cases)
    for (low, high), (code, fail, difference) in zip(cases, cal_rows):
        assert difference == high - low
        assert (code, bool(fail)) == caltable.pump_code(high - low)


def test_cal_table_edges(cal_rows):
    codes = [(code, fail) for code, fail, _ in cal_rows]

    # just inside and just outside B[0], then B[32]
    assert codes[0] == (0, 0)
    assert codes[1] == (0, 1)
    assert codes[2] == (31, 0)
    assert codes[3] == (31, 1)

    # B[16] itself takes code 16, one count more takes 15
    assert codes[4] == (16, 0)
    assert codes[5] == (15, 0)

    # a high end slower than the low end fails at the slow clamp
    assert codes[6] == (31, 1)


# ------------------------------------------------------------------------------
#  Band-step recharge
# ------------------------------------------------------------------------------

RECHARGE_CASES = [(8, 248), (6, 263), (7, 263), (0, 263), (5, 154), (63, 570), (63, 154),
                  (16, 248), (16, 249), (1, 1), (1, 0), (1, -40), (3, 32767), (63, 1), (12, 496)]


@pytest.fixture(scope="module")
def recharge_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("recharge")
    bench = icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_recharge.sv",
                                 [icarus.RTL / "gieclk_recharge.sv"], folder)
    words = [value & 0xFFFF for pair in RECHARGE_CASES for value in pair]
    path = write_memh(folder / "cases.memh", words)
    return icarus.read_rows(icarus.run_bench(bench, {"cases": path, "count": len(RECHARGE_CASES)}), 3)


def test_recharge_matches_reference(recharge_rows):
    assert recharge_rows[0] == ("reset", [12, 0, 0])
    found = [tuple(values) for tag, values in recharge_rows[1:]]
    assert found == [(step, difference, logic_bench.recharge_level(step, difference))
                     for step, difference in RECHARGE_CASES]


def test_recharge_known_answers():
    # 496 x 8 / 248 is 16 exactly; 496 x 6 / 263 = 11.3 and 496 x 7 / 263 = 13.2
    assert logic_bench.recharge_level(8, 248) == 16
    assert logic_bench.recharge_level(6, 263) == 11
    assert logic_bench.recharge_level(7, 263) == 13

    # a half rounds up: 496 x 1 / 32 = 15.5
    assert logic_bench.recharge_level(1, 32) == 16

    # a larger gain gives a smaller recharge, and the end codes clamp
    assert logic_bench.recharge_level(8, 496) == 8
    assert logic_bench.recharge_level(63, 154) == 31
    assert logic_bench.recharge_level(1, 0) == logic_bench.recharge_level(1, 1) == 31
    assert logic_bench.recharge_level(0, 263) == 0


@pytest.mark.parametrize("step,difference", [(64, 263), (-1, 263), (8, 1 << 15)])
def test_recharge_reference_refuses_values_outside_the_registers(step, difference):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.recharge_level(step, difference)


# ------------------------------------------------------------------------------
#  Lock detection
# ------------------------------------------------------------------------------

def divider_steps(windows, window=TARGET):
    """Divider cycles seen in each reference cycle, each window's count spread
    evenly over its cycles, as tb_lock_detect.sv feeds them."""
    steps, phase = [], 0
    for count in windows:
        for _ in range(window):
            phase += count
            steps.append(phase // window)
            phase %= window
    return steps


def lock_reference(windows):
    """(locked, loss, clean) for each window of the input.

    Lock needs four clean windows (within one count of 256) in a row, timed
    from the enable or from the last loss. Once locked, divider minus
    reference cycles are summed from the moment of lock, and a sum of two
    either way, or a window outside one count, drops lock with a loss.
    """
    rows = []
    cycle = count = clean_windows = slip = 0
    locked = loss_seen = clean_seen = False
    for index, step in enumerate(divider_steps(windows)):
        if locked and abs(slip + step - 1) >= 2:
            cycle = count = clean_windows = slip = 0
            locked, loss_seen = False, True
        else:
            count += step
            slip = slip + step - 1 if locked else 0
            if cycle == TARGET - 1:
                if abs(count - TARGET) <= 1:
                    clean_seen = True
                    if clean_windows == 3:
                        locked = True
                    clean_windows = min(clean_windows + 1, 4)
                else:
                    loss_seen = loss_seen or locked
                    clean_windows, slip, locked = 0, 0, False
                count = 0
            cycle = (cycle + 1) % TARGET
        if index % TARGET == TARGET - 1:
            rows.append([int(locked), int(loss_seen), int(clean_seen)])
            loss_seen = clean_seen = False
    return rows


LOCK_WINDOWS = [256, 256, 256, 256, 257, 255, 256, 258,
                256, 256, 256, 256, 254, 256, 260, 256, 256, 256, 255, 256]
SLIP_WINDOWS = [256] * 4 + [255] * 6 + [256] * 5 + [257] * 6


def lock_rows_for(folder, windows):
    bench = icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_lock_detect.sv",
                                 [icarus.RTL / "gieclk_lock_detect.sv"], folder)
    path = write_memh(folder / "windows.memh", windows)
    text = icarus.run_bench(bench, {"windows": path, "count": len(windows)})
    return rows_of(text, "window", 3)


@pytest.fixture(scope="module")
def lock_rows(tmp_path_factory):
    return lock_rows_for(tmp_path_factory.mktemp("lock_detect"), LOCK_WINDOWS)


@pytest.fixture(scope="module")
def slip_rows(tmp_path_factory):
    return lock_rows_for(tmp_path_factory.mktemp("lock_slip"), SLIP_WINDOWS)


def test_lock_matches_reference(lock_rows, slip_rows):
    assert lock_rows == lock_reference(LOCK_WINDOWS)
    assert slip_rows == lock_reference(SLIP_WINDOWS)


def test_lock_known_answers(lock_rows):
    locked = [row[0] for row in lock_rows]
    losses = [index for index, row in enumerate(lock_rows) if row[1]]

    # lock on the fourth clean window, kept through 257 and 255
    assert locked[:7] == [0, 0, 0, 1, 1, 1, 1]

    # 258 and 254 drop it with a loss; 260 before lock is no loss. The 254
    # window is lost within itself, so the next windows start inside the
    # input's and 260 spoils two of them.
    assert losses == [7, 12]
    assert locked[7] == 0 and locked[11] == 1 and locked[12] == 0
    assert locked[14:19] == [0, 0, 0, 0, 0] and locked[19] == 1


def test_slow_slip_is_lost_in_either_direction(slip_rows):
    losses = [index for index, row in enumerate(slip_rows) if row[1]]

    # 255 a window is 0.39 % slow: every window is within one count, but the
    # running count reaches two in the second window after lock
    assert slip_rows[3][0] == 1 and slip_rows[4] == [1, 0, 1]
    assert losses[0] == 5

    # relocked after four windows of 255 or 256, then 257 is lost the same way
    assert any(row[0] for row in slip_rows[10:15])
    assert any(index > 15 for index in losses)


def test_slip_test_catches_a_lock_detector_without_the_running_count(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, rtl)
    patch = icarus.ROOT / "tests" / "cases" / "lock_slip_ignored.patch"
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    bench = icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_lock_detect.sv",
                                 [rtl / "gieclk_lock_detect.sv"], tmp_path / "build")
    path = write_memh(tmp_path / "windows.memh", SLIP_WINDOWS)
    rows = rows_of(icarus.run_bench(bench, {"windows": path, "count": len(SLIP_WINDOWS)}), "window", 3)

    # every window of 255 is within one count, so lock is never dropped
    assert not any(row[1] for row in rows)
    assert rows != lock_reference(SLIP_WINDOWS)


# ------------------------------------------------------------------------------
#  Drift steps
# ------------------------------------------------------------------------------

def drift_reference(band, step, delay, schedule, trigger=16, holdoff=256, change=None, changed=None):
    """Rows (edge, band, pre_en, level, end_of_bank) at each change.

    A faster step recharges to 31 - step and switches delay edges later; a
    slower one switches and then recharges to step for delay edges. The
    delay in force when a step starts holds to its end. Band 31 with vctrl
    above, or band 0 with vctrl below, flags the end of the bank and blocks
    that direction only, until an edge with vctrl inside the window.
    """
    phase, above_run, below_run, count, latched = "watch", 0, 0, 0, delay
    pre_en, level, end_fast, end_slow = 0, 16, 0, 0
    rows = [[-1, band, pre_en, level, 0]]
    for edge, (above, below) in enumerate(schedule):
        if edge == change:
            delay = changed
        if not above and not below:
            end_fast = end_slow = 0
        if phase == "watch":
            above_run = above_run + 1 if above and not end_fast else 0
            below_run = below_run + 1 if below and not end_slow else 0
            if above_run == trigger:
                if band == 31:
                    end_fast = 1
                else:
                    phase, pre_en, level, count, latched = "faster", 1, 31 - step, 0, max(delay, 1)
            elif below_run == trigger:
                if band == 0:
                    end_slow = 1
                else:
                    phase, band, latched = "slower_switch", band - 1, max(delay, 1)
        elif phase == "faster":
            count += 1
            if count == latched:
                phase, band, pre_en, count = "holdoff", band + 1, 0, 0
        elif phase == "slower_switch":
            phase, pre_en, level, count = "slower", 1, step, 0
        elif phase == "slower":
            count += 1
            if count == latched:
                phase, pre_en, count = "holdoff", 0, 0
        else:
            above_run = below_run = 0
            count += 1
            if count == holdoff:
                phase, count = "watch", 0
        row = [band, pre_en, level, end_fast | end_slow]
        if row != rows[-1][1:]:
            rows.append([edge] + row)
    return rows


def drift_schedule(above_from=None, below_from=None, length=40, cycles=800):
    schedule = [(0, 0)] * cycles
    if above_from is not None:
        schedule[above_from:above_from + length] = [(1, 0)] * length
    if below_from is not None:
        schedule[below_from:below_from + length] = [(0, 1)] * length
    return schedule


@pytest.fixture(scope="module")
def drift_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drift")
    return icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_drift.sv",
                                [icarus.RTL / "gieclk_drift.sv"], folder)


def run_drift(bench, folder, band, step, delay, schedule, change=None, changed=None):
    path = write_memh(folder / "schedule.memh", [above << 1 | below for above, below in schedule], 1)
    arguments = {"schedule": path, "cycles": len(schedule), "band": band, "step": step, "delay": delay}
    if change is not None:
        arguments |= {"change": change, "changed": changed}
    return rows_of(icarus.run_bench(bench, arguments), "change", 5)


@pytest.mark.parametrize("band,step,delay", [(10, 12, 5), (20, 7, 9), (31, 12, 5), (0, 12, 5), (15, 0, 0)])
def test_drift_matches_reference(drift_bench, tmp_path, band, step, delay):
    schedule = drift_schedule(10, 400)
    rows = run_drift(drift_bench, tmp_path, band, step, delay, schedule)
    assert rows == drift_reference(band, step, delay, schedule)


def test_faster_step_recharges_down_before_the_bank_switches(drift_bench, tmp_path):
    rows = run_drift(drift_bench, tmp_path, 10, 12, 5, drift_schedule(above_from=10, cycles=400))
    start = [row for row in rows if row[2] == 1][0]
    switch = [row for row in rows if row[1] == 11][0]

    # sixteenth edge above, recharge to 31 - 12, bank 5 edges later with release
    assert start[0] == 25 and start[1] == 10 and start[3] == 19
    assert switch[0] == start[0] + 5 and switch[2] == 0


def test_slower_step_switches_before_the_recharge_up(drift_bench, tmp_path):
    rows = run_drift(drift_bench, tmp_path, 10, 9, 5, drift_schedule(below_from=10, cycles=400))
    switch = [row for row in rows if row[1] == 9][0]
    start = [row for row in rows if row[2] == 1][0]
    release = [row for row in rows if row[0] > start[0] and row[2] == 0][0]

    assert switch[0] == 25 and switch[2] == 0
    assert start[0] == switch[0] + 1 and start[3] == 9
    assert release[0] == start[0] + 5


@pytest.mark.parametrize("change,changed", [(27, 12), (27, 2), (200, 9)])
def test_switch_delay_is_latched_at_the_step(drift_bench, tmp_path, change, changed):
    schedule = drift_schedule(above_from=10, cycles=400) + drift_schedule(above_from=10, cycles=400)
    rows = run_drift(drift_bench, tmp_path, 10, 12, 5, schedule, change, changed)
    assert rows == drift_reference(10, 12, 5, schedule, change=change, changed=changed)
    switches = [row[0] for row in rows if row[2] == 0 and row[0] > 0 and row[1] > 10]
    starts = [row[0] for row in rows if row[2] == 1]

    # a write during the first step leaves it at 5 edges; the second takes it
    assert switches[0] - starts[0] == 5
    assert switches[1] - starts[1] == (changed if change < 400 else 5)


def test_end_of_bank_blocks_one_direction_and_clears_in_the_window(drift_bench, tmp_path):
    # band 31 held above the window, then back inside, then below
    schedule = [(0, 0)] * 10 + [(1, 0)] * 60 + [(0, 0)] * 20 + [(0, 1)] * 40 + [(0, 0)] * 300
    rows = run_drift(drift_bench, tmp_path, 31, 12, 5, schedule)
    assert rows == drift_reference(31, 12, 5, schedule)
    flagged = [row[0] for row in rows if row[4] == 1]
    cleared = [row[0] for row in rows if row[4] == 0 and row[0] > flagged[0]]
    stepped = [row for row in rows if row[1] == 30]

    # flagged on the sixteenth edge above, cleared on the first edge inside,
    # and the slower step still taken 16 edges into the low spell
    assert flagged == [25] and cleared[0] == 70
    assert stepped and stepped[0][0] == 105

    # the same at band 0, going faster while still flagged
    schedule = [(0, 0)] * 10 + [(0, 1)] * 60 + [(1, 0)] * 40 + [(0, 0)] * 300
    rows = run_drift(drift_bench, tmp_path, 0, 12, 5, schedule)
    assert rows == drift_reference(0, 12, 5, schedule)
    assert [row[0] for row in rows if row[4] == 1][0] == 25
    assert [row[0] for row in rows if row[1] == 1][0] == 90


def test_end_of_bank_in_one_direction_does_not_stop_the_other(drift_bench, tmp_path):
    # band 31 above the window, then straight below with no edge inside:
    # the flag holds, but the slower step is taken
    schedule = [(0, 0)] * 10 + [(1, 0)] * 40 + [(0, 1)] * 40 + [(0, 0)] * 300
    rows = run_drift(drift_bench, tmp_path, 31, 12, 5, schedule)
    assert rows == drift_reference(31, 12, 5, schedule)
    assert any(row[1] == 30 and row[4] == 1 for row in rows)


# ------------------------------------------------------------------------------
#  Reset test
# ------------------------------------------------------------------------------

def test_reset_bench_reads_a_clean_run():
    text = "SOMETHING else\nVISITED 2047\nSAMPLES 100\nEND\n"
    assert logic_bench.read_unknowns(text) == (set(), 100, 2047)


def test_reset_bench_counts_each_bit_once():
    text = ("UNKNOWN icp 0 1000\nUNKNOWN icp 1 1000\nUNKNOWN icp 0 2000\n"
            "UNKNOWN band 4 3000\nVISITED 2047\nSAMPLES 100\nEND\n")
    unknown, _, _ = logic_bench.read_unknowns(text)
    assert unknown == {("icp", 0), ("icp", 1), ("band", 4)}


@pytest.mark.parametrize("text", [
    "VISITED 2047\nSAMPLES 100\n",
    "UNKNOWN icp x 1000\nVISITED 2047\nSAMPLES 100\nEND\n",
    "VISITED 2047\nSAMPLES many\nEND\n",
    "VISITED 2047\nSAMPLES 0\nEND\n",
    "SAMPLES 100\nEND\n",
    "VISITED 2047\nSAMPLES 100\nEND\nUNKNOWN icp 0 1000\n",
    "",
])
def test_reset_bench_rejects_truncated_or_garbled_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_unknowns(text)


def test_reset_bench_needs_standby_and_wake():
    assert logic_bench.missing_states(2047) == []
    assert logic_bench.missing_states(2047 & ~(1 << 9)) == [9]


def run_bench_on(rtl, folder):
    command = [str(icarus.ROOT / "build" / "venv" / "bin" / "python"), "-m", "gieclk.logic_bench",
               "--rtl", str(rtl), "--folder", str(folder), "--reset-only"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=icarus.ROOT, timeout=900)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures


def test_reset_bench_passes_the_design(tmp_path):
    code, figures = run_bench_on(icarus.RTL, tmp_path)
    assert code == 0
    assert int(figures["reset_unknowns"]) == 0


def test_reset_bench_catches_a_register_left_out_of_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, rtl)
    patch = icarus.ROOT / "tests" / "cases" / "logic_reset_pump_code.patch"
    subprocess.run(["patch", "-p2", "-d", str(rtl), "-i", str(patch)], check=True,
                   capture_output=True)
    code, figures = run_bench_on(rtl, tmp_path / "run")
    assert code != 0
    assert int(figures["reset_unknowns"]) > 0


def test_reset_bench_fails_without_sources(tmp_path):
    code, figures = run_bench_on(tmp_path, tmp_path / "run")
    assert code != 0
    assert "reset_unknowns" not in figures


# ------------------------------------------------------------------------------
#  Whole logic around an ideal loop
# ------------------------------------------------------------------------------
# tb_logic_loop.sv closes an ideal loop around gieclk_logic: vctrl jumps to
# the lock point once the detector is enabled. It checks the order of states,
# every band code shown and the codes read back, not loop dynamics.

RANGE_SCALE = [0.58, 0.68, 0.80, 0.93, 1.09, 1.27, 1.48, 1.73]


def ring_ratio(range_code, band, control, drift=1.0):
    return drift * RANGE_SCALE[range_code] * (1 + 0.02 * (band - 15)) * (1 + 0.05 * (control - 0.5))


def run_logic_loop(rtl, folder, plusargs=None):
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    bench = compile_with_include(icarus.ROOT / "tests" / "cases" / "tb_logic_loop.sv", sources, folder)
    rows = {}
    for tag, values in icarus.read_rows(icarus.run_bench(bench, plusargs or {}), 2):
        rows.setdefault(tag, []).append(values)
    return rows


@pytest.fixture(scope="module")
def loop_rows(tmp_path_factory):
    return run_logic_loop(icarus.RTL, tmp_path_factory.mktemp("logic_loop"))


@pytest.fixture(scope="module")
def restart_rows(tmp_path_factory):
    return run_logic_loop(icarus.RTL, tmp_path_factory.mktemp("logic_restart"), {"restart": 1})


def test_loop_goes_through_every_state(loop_rows):
    states = [state for _, state in loop_rows["state"]]
    assert states == [1, 11, 2, 3, 4, 5, 6, 7, 8, 9, 10, 6]


def test_loop_band_codes_follow_the_search_and_one_drift_step(loop_rows):
    counts = [[round(TARGET * ring_ratio(range_code, band, 16 / 31)) for band in range(32)]
              for range_code in range(8)]
    shown, (range_code, band) = search_reference(counts)
    search_bands = [code for _, code in shown]
    search_bands = [code for index, code in enumerate(search_bands)
                    if index == 0 or code != search_bands[index - 1]]
    bands = [code for _, code in loop_rows["band"]]

    assert (range_code, band) == (3, 19)
    assert bands == search_bands + [band + 1]


def test_loop_codes_and_status(loop_rows):
    status = [value for _, value in loop_rows["status"]]
    codes = [value for _, value in loop_rows["codes"]]
    difference = loop_rows["caldiff"][0][1]

    # locked, no loss, in the tracking state, at every read
    assert all(value & 0x3 == 0x1 and value >> 8 & 0xF == 6 for value in status)

    # 4096 cycles times the ring's 5 % span at range 3, band 19
    expected = 4096 * (ring_ratio(3, 19, 1) - ring_ratio(3, 19, 0))
    assert abs(difference - expected) <= 3
    assert codes[0] & 0x7 == 3 and codes[0] >> 8 & 0x1F == 19
    assert (codes[0] >> 16 & 0x1F, False) == caltable.pump_code(difference)

    # vctrl digitised at standby entry, band 20 after 4 % of drift
    control = 0.5 + (1 / ring_ratio(3, 20, 0.5, 0.96) - 1) / 0.05
    assert codes[1] >> 24 & 0x1F == int(control * 31)


def test_loop_holds_m_through_the_start_up(loop_rows):
    # written in the search (state 3), M_INT 12 still reaches the divider in track
    assert loop_rows["mdiv"] == [[3, 12], [6, 12]]


def test_loop_recharge_from_the_search_and_calibration(loop_rows):
    step = loop_rows["step"][0][1]
    difference = loop_rows["caldiff"][0][1]
    band_step, recharge = step & 0x3F, step >> 8 & 0x1F

    # one band step of the ring's count at mid-window, within the count's
    # own error, and its share of the window in 31 codes within two
    middle = 16 / 31
    step = ring_ratio(3, 19, middle) - ring_ratio(3, 18, middle)
    assert abs(band_step - 256 * step) <= 1
    assert recharge == logic_bench.recharge_level(band_step, difference)
    assert abs(recharge - 31 * step / (ring_ratio(3, 19, 1) - ring_ratio(3, 19, 0))) <= 2


def test_loop_boost_only_after_wake(loop_rows):
    wake = [time for time, state in loop_rows["state"] if state == 10][0]
    boost = loop_rows["boost"]
    assert [value for _, value in boost] == [0, 1, 0]
    assert boost[1][0] >= wake and boost[2][0] > boost[1][0]


# ------------------------------------------------------------------------------
#  Feed bypass
# ------------------------------------------------------------------------------

def bypass_against_reference(rows):
    """(bypass changes of the bench, the reference's on the bench's own
    enable writes over the same edges). A write is taken on its edge, so the
    sequencer acts on it one edge later."""
    enable, changes = 1, []
    for edge, value in rows["enable"]:
        if value != enable:
            changes.append((edge + 1, value))
            enable = value
    (last, _), = rows["end"]
    found = [tuple(values) for values in rows["byp"]]
    return found, logic_bench.bypass_reference(changes, last)


def test_bypass_follows_the_reference_through_a_restart(restart_rows):
    found, expected = bypass_against_reference(restart_rows)
    assert found == expected


def test_bypass_known_edges(restart_rows):
    found, _ = bypass_against_reference(restart_rows)

    # the sequencer starts on edge 2: 3200 bias cycles, then 14400 with the
    # bypass low and 16 for the ring, then 8 range trials of 272 cycles
    assert found[:4] == [(0, 1), (3203, 0), (17620, 1), (19796, 0)]

    # low through calibration, track, standby and wake, then high again from
    # the edge after the sequencer sees enable low, through the bias wait
    (off,) = [edge for edge, value in restart_rows["enable"] if value == 0]
    on = min(edge for edge, value in restart_rows["enable"] if value == 1 and edge > off)
    assert found[4:] == [(off + 2, 1), (on + 1 + 3200 + 1, 0), (on + 1 + 17616 + 2, 1),
                         (on + 1 + 17616 + 2 + 2176, 0)]


def test_bypass_test_catches_a_bypass_held_through_the_band_search(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, rtl)
    patch = icarus.ROOT / "tests" / "cases" / "bypass_held_through_search.patch"
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    found, expected = bypass_against_reference(run_logic_loop(rtl, tmp_path / "build", {"restart": 1}))

    # the bias wait ends on time, but the fall waits for the band search
    assert found[:2] == expected[:2] and found != expected
    assert found[2] == (expected[2][0] - 1, 1) and found[3][0] > expected[3][0] + 5 * 272


def test_search_ranges_in_eight_trials_and_stops_with_the_range_chosen(search_bench, tmp_path):
    flat = [count for table in SEARCH_CASES["typical"] for count in table]
    text = icarus.run_bench(search_bench, {"table": write_memh(tmp_path / "counts.memh", flat)})
    rows = icarus.read_rows(text, 2)
    ranging = [values for tag, values in rows if tag == "ranging"]

    # from the edge after the start for eight windows of 16 + 256 edges
    assert ranging == [[1, 1], [1 + 8 * 272, 0]]

    # it falls with the codes set to the chosen range and the first band trial
    fall = rows.index(("ranging", [1 + 8 * 272, 0]))
    assert rows[fall - 1] == ("code", [4, 16])


# ------------------------------------------------------------------------------
#  Lint and synthesis
# ------------------------------------------------------------------------------

def logic_sources():
    return [str(path) for path in sorted(icarus.RTL.glob("*.sv"))]


def test_logic_lints_clean_in_verilator():
    command = [icarus.tool("verilator"), "--lint-only", "-I" + str(icarus.RTL),
               "--top-module", "gieclk_logic"] + logic_sources()
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr


def test_logic_synthesises_in_yosys(tmp_path):
    script = (f"read_verilog -sv -I{icarus.RTL} {' '.join(logic_sources())}; "
              "synth -top gieclk_logic; stat")
    done = subprocess.run([icarus.tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    log = (tmp_path / "yosys.log").read_text()
    hierarchy = log[log.index("=== design hierarchy ==="):]
    for module in ["gieclk_apb", "gieclk_digitise", "gieclk_drift", "gieclk_kvco_cal",
                   "gieclk_lock_detect", "gieclk_search", "gieclk_sequencer", "gieclk_divider_domain"]:
        assert module in hierarchy
    assert "$_DFF" in log


# ------------------------------------------------------------------------------
#  Handshake time-out
# ------------------------------------------------------------------------------

def test_dead_divider_times_out_instead_of_hanging(tmp_path):
    sources = sorted(icarus.RTL.glob("*.sv"))
    bench = compile_with_include(icarus.ROOT / "tests" / "cases" / "tb_handshake.sv", sources, tmp_path)
    rows = icarus.read_rows(icarus.run_bench(bench, {}), 3)
    states = [values for tag, values in rows if tag == "state"]
    status = [values for tag, values in rows if tag == "status"]

    # every state is passed, and the bit rises with reload's wait given up
    assert [state for state, _, _ in states] == [1, 11, 2, 3, 4, 5, 6, 7, 8, 9, 10, 6]
    reload, track = states[5][2], states[6][2]
    assert track - reload >= 64 and states[5][1] == 0 and states[6][1] == 1

    # set in track, cleared by a write of one, set again by stopping
    assert [bit for bit, _, _ in status] == [1, 0, 1, 1]
    assert [state for _, state, _ in status] == [6, 6, 9, 6]
    stopping, standby = states[8][2], states[9][2]
    assert standby - stopping >= 64
