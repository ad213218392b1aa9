# ==============================================================================
#  test_logic.py - reference-domain logic against small references
# ==============================================================================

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
    shown = [(0, 15)]
    best_error, best_range = None, 0
    for range_code in range(8):
        shown.append((range_code, 15))
        error = abs(counts[range_code][15] - TARGET)
        if best_error is None or error < best_error:
            best_error, best_range = error, range_code

    band, best_error, best_band = 16, None, 0
    for bit in range(4, -1, -1):
        shown.append((best_range, band))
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
        if abs(counts[best_range][0] - TARGET) < best_error:
            best_band = 0
    shown.append((best_range, best_band))

    collapsed = [code for index, code in enumerate(shown) if index == 0 or code != shown[index - 1]]
    return collapsed, (best_range, best_band)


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


def run_search(bench, counts, folder):
    flat = [counts[range_code][band] for range_code in range(8) for band in range(32)]
    table = write_memh(folder / "counts.memh", flat)
    text = icarus.run_bench(bench, {"table": table})
    shown = [tuple(values) for values in rows_of(text, "code", 2)]
    result = rows_of(text, "result", 2)
    assert len(result) == 1
    return shown, tuple(result[0])


@pytest.mark.parametrize("case", sorted(SEARCH_CASES))
def test_search_follows_reference(search_bench, tmp_path, case):
    counts = SEARCH_CASES[case]
    shown, result = run_search(search_bench, counts, tmp_path)
    expected_shown, expected_result = search_reference(counts)
    assert shown == expected_shown
    assert result == expected_result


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
#  Lock detection
# ------------------------------------------------------------------------------

def lock_reference(counts):
    """(locked, loss, clean) after each 256-cycle window."""
    rows, clean_windows, locked = [], 0, False
    for count in counts:
        clean = abs(count - TARGET) <= 1
        loss = False
        if clean:
            clean_windows = min(clean_windows + 1, 4)
            locked = locked or clean_windows == 4
        else:
            loss, clean_windows, locked = locked, 0, False
        rows.append([int(locked), int(loss), int(clean)])
    return rows


LOCK_WINDOWS = [256, 256, 256, 256, 257, 255, 256, 258,
                256, 256, 256, 256, 254, 256, 260, 256, 256, 256, 255]


@pytest.fixture(scope="module")
def lock_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lock_detect")
    bench = icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_lock_detect.sv",
                                 [icarus.RTL / "gieclk_lock_detect.sv"], folder)
    path = write_memh(folder / "windows.memh", LOCK_WINDOWS)
    text = icarus.run_bench(bench, {"windows": path, "count": len(LOCK_WINDOWS)})
    return rows_of(text, "window", 3)


def test_lock_matches_reference(lock_rows):
    assert lock_rows == lock_reference(LOCK_WINDOWS)


def test_lock_known_answers(lock_rows):
    locked = [row[0] for row in lock_rows]
    losses = [index for index, row in enumerate(lock_rows) if row[1]]

    # lock on the fourth clean window, kept through 257 and 255
    assert locked[:7] == [0, 0, 0, 1, 1, 1, 1]

    # 258 and 254 drop it with a loss; 260 before lock is no loss
    assert losses == [7, 12]
    assert locked[7] == 0 and locked[11] == 1 and locked[12] == 0
    assert locked[14:18] == [0, 0, 0, 0] and locked[18] == 1


# ------------------------------------------------------------------------------
#  Drift steps
# ------------------------------------------------------------------------------

def drift_reference(band, step, delay, schedule, trigger=16, holdoff=256):
    """Rows (edge, band, pre_en, level, end_of_bank) at each change."""
    phase, above_run, below_run, count = "watch", 0, 0, 0
    pre_en, level, end = 0, 16, 0
    rows = [[-1, band, pre_en, level, end]]
    for edge, (above, below) in enumerate(schedule):
        if phase == "watch":
            above_run = above_run + 1 if above and not end else 0
            below_run = below_run + 1 if below and not end else 0
            if above_run == trigger:
                if band == 31:
                    end = 1
                else:
                    phase, pre_en, level, count = "faster", 1, 31 - step, 0
            elif below_run == trigger:
                if band == 0:
                    end = 1
                else:
                    phase, band = "slower_switch", band - 1
        elif phase == "faster":
            count += 1
            if count == delay:
                phase, band, pre_en, count = "holdoff", band + 1, 0, 0
        elif phase == "slower_switch":
            phase, pre_en, level, count = "slower", 1, step, 0
        elif phase == "slower":
            count += 1
            if count == delay:
                phase, pre_en, count = "holdoff", 0, 0
        else:
            above_run = below_run = 0
            count += 1
            if count == holdoff:
                phase, count = "watch", 0
        if [band, pre_en, level, end] != rows[-1][1:]:
            rows.append([edge, band, pre_en, level, end])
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


def run_drift(bench, folder, band, step, delay, schedule):
    path = write_memh(folder / "schedule.memh", [above << 1 | below for above, below in schedule], 1)
    text = icarus.run_bench(bench, {"schedule": path, "cycles": len(schedule),
                                    "band": band, "step": step, "delay": delay})
    return rows_of(text, "change", 5)


@pytest.mark.parametrize("band,step,delay", [(10, 12, 8), (20, 7, 9), (31, 12, 8), (0, 12, 8)])
def test_drift_matches_reference(drift_bench, tmp_path, band, step, delay):
    schedule = drift_schedule(10, 400)
    rows = run_drift(drift_bench, tmp_path, band, step, delay, schedule)
    assert rows == drift_reference(band, step, delay, schedule)


def test_faster_step_recharges_down_before_the_bank_switches(drift_bench, tmp_path):
    rows = run_drift(drift_bench, tmp_path, 10, 12, 9, drift_schedule(above_from=10, cycles=400))
    start = [row for row in rows if row[2] == 1][0]
    switch = [row for row in rows if row[1] == 11][0]

    # sixteenth edge above, recharge to 31 - 12, bank 9 edges later with release
    assert start[0] == 25 and start[1] == 10 and start[3] == 19
    assert switch[0] == start[0] + 9 and switch[2] == 0


def test_slower_step_switches_before_the_recharge_up(drift_bench, tmp_path):
    rows = run_drift(drift_bench, tmp_path, 10, 12, 8, drift_schedule(below_from=10, cycles=400))
    switch = [row for row in rows if row[1] == 9][0]
    start = [row for row in rows if row[2] == 1][0]
    release = [row for row in rows if row[0] > start[0] and row[2] == 0][0]

    assert switch[0] == 25 and switch[2] == 0
    assert start[0] == switch[0] + 1 and start[3] == 12
    assert release[0] == start[0] + 8


def test_drift_stops_at_the_end_codes(drift_bench, tmp_path):
    for band, schedule in [(31, drift_schedule(10, 400)), (0, drift_schedule(400, 10))]:
        rows = run_drift(drift_bench, tmp_path, band, 12, 8, schedule)
        assert all(row[1] == band and row[2] == 0 for row in rows)
        assert rows[-1][4] == 1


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


@pytest.fixture(scope="module")
def loop_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_loop")
    sources = sorted(icarus.RTL.glob("*.sv"))
    bench = compile_with_include(icarus.ROOT / "tests" / "cases" / "tb_logic_loop.sv", sources, folder)
    rows = {}
    for tag, values in icarus.read_rows(icarus.run_bench(bench, {}), 2):
        rows.setdefault(tag, []).append(values)
    return rows


def test_loop_goes_through_every_state(loop_rows):
    states = [state for _, state in loop_rows["state"]]
    assert states == [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 6]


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


def test_loop_boost_only_after_wake(loop_rows):
    wake = [time for time, state in loop_rows["state"] if state == 10][0]
    boost = loop_rows["boost"]
    assert [value for _, value in boost] == [0, 1, 0]
    assert boost[1][0] >= wake and boost[2][0] > boost[1][0]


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
