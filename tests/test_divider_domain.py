# ==============================================================================
#  test_divider_domain.py - standby entry, release and synthesis
# ==============================================================================

import json
import subprocess

import numpy as np
import pytest

from gieclk import icarus, spread
from gieclk.mash import split

BEFORE, STOPPED, AFTER = 300, 6, 300


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("domain")
    return icarus.compile_bench(icarus.ROOT / "tests" / "cases" / "tb_divider_domain.sv",
                                [icarus.RTL / name for name in icarus.DIVIDER_DOMAIN], folder)


def simulate(image, modulus, runt, spread_on=1):
    integer, fraction = split(modulus)
    text = icarus.run_bench(image, {"integer": integer, "fraction": fraction, "spread": spread_on,
                                    "before": BEFORE, "stopped": STOPPED, "after": AFTER, "runt": runt})
    rows = icarus.read_rows(text, 4)
    assert rows[0] == ("reset", [0, 0, 0, 0])
    tags = [tag for tag, _ in rows[1:]]
    values = np.array([row for _, row in rows[1:]])
    return tags, values


def unwrapped(codes):
    counts = np.array([spread.from_gray(code) for code in codes])
    steps = np.diff(counts) % (1 << spread.COUNT_BITS)
    assert set(steps) <= {0, 1}, "the count moved by more than one cycle at an edge"
    return np.concatenate([[counts[0]], counts[0] + np.cumsum(steps)])


def check_against_reference(tags, values, modulus, spread_on=1):
    integer, fraction = split(modulus)
    requests, acks, codes, p = values.T
    expected_acks, expected_counts = spread.domain(requests)
    counts = unwrapped(codes)
    assert np.array_equal(acks, expected_acks)
    assert np.array_equal(counts, expected_counts)

    reference = spread.words(integer, fraction, int(counts.max()), enabled=bool(spread_on))
    expected_p = np.where(counts > 0, reference[np.maximum(counts, 1) - 1] - 8, 0)
    assert np.array_equal(p, expected_p)
    return counts


# ------------------------------------------------------------------------------
#  Standby entry with a runt and a late edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("modulus", [11.25, 12.0])
def test_runt_and_late_edge_change_no_held_state(bench, modulus):
    tags, values = simulate(bench, modulus, runt=1)
    counts = check_against_reference(tags, values, modulus)

    held = tags.index("runt") - 1
    assert values[held, 1] == 1
    for tag in ("runt", "late"):
        row = tags.index(tag)
        assert counts[row] == counts[held]
        assert np.array_equal(values[row, 1:], values[held, 1:])

    assert counts[-1] == len(tags) - 2 - int(values[:, 0].sum())


def test_stop_with_and_without_runt_resume_alike(bench):
    tags_runt, with_runt = simulate(bench, 11.25, runt=1)
    tags_clean, clean = simulate(bench, 11.25, runt=0)
    assert len(tags_runt) == len(tags_clean) + 2
    resumed = len(tags_clean) - AFTER
    assert np.array_equal(with_runt[-AFTER:, 1:], clean[resumed:, 1:])


def test_domain_without_spread_runs_the_plain_mash(bench):
    tags, values = simulate(bench, 9.371, runt=1, spread_on=0)
    check_against_reference(tags, values, 9.371, spread_on=0)


def test_verilator_build_matches_reference(tmp_path):
    image = icarus.verilate_bench(icarus.ROOT / "tests" / "cases" / "tb_divider_domain.sv",
                                  [icarus.RTL / name for name in icarus.DIVIDER_DOMAIN],
                                  "tb_divider_domain", tmp_path)
    tags, values = simulate(image, 11.25, runt=1)
    check_against_reference(tags, values, 11.25)
    held = tags.index("runt") - 1
    assert np.array_equal(values[tags.index("late"), 1:], values[held, 1:])


def test_wrong_count_is_caught():
    with pytest.raises(AssertionError):
        unwrapped([spread.gray(count) for count in (5, 6, 8)])


# ------------------------------------------------------------------------------
#  Lint and synthesis
# ------------------------------------------------------------------------------

def test_lint_is_clean():
    sources = [str(icarus.RTL / name) for name in icarus.DIVIDER_DOMAIN]
    done = subprocess.run([icarus.tool("verilator"), "--lint-only", "-Wall", "-Wno-PINCONNECTEMPTY",
                           "--top-module", "gieclk_divider_domain"] + sources,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr


def test_synthesis_keeps_only_the_clock_gate_latch(tmp_path):
    netlist = tmp_path / "domain.json"
    sources = " ".join(str(icarus.RTL / name) for name in icarus.DIVIDER_DOMAIN)
    script = f"read_verilog -sv {sources}; synth -flatten -top gieclk_divider_domain; write_json {netlist}"
    done = subprocess.run([icarus.tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    module = json.loads(netlist.read_text())["modules"]["gieclk_divider_domain"]
    latches = [cell for cell in module["cells"].values() if "LATCH" in cell["type"].upper()]
    assert len(latches) == 1
    output = latches[0]["connections"]["Q"]
    names = [name for name, net in module["netnames"].items() if net["bits"] == output]
    assert "gate.enable_latched" in names

    flops = [cell for cell in module["cells"].values() if cell["type"].startswith("$_DFF")]
    assert len(flops) > 100
