# ==============================================================================
#  feedgroups.py - feed current sigma from one device group at a time
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/devfeed/feedgroups.py [CORNER [VCO]]

import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "feedvco"))

from gieclk import decks, feednoise, mismatch      # noqa: E402
from gieclk.ngspice import Runner                 # noqa: E402
import feedmismatch                               # noqa: E402
import feedpoints                                 # noqa: E402

GROUPS = {"chain": r"^N(ird|mb|pd)", "arrays": r"^N(rf|rt)_", "tuning": r"^N(va|vp|vt)"}


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    spec = feedpoints.CORNERS[name]
    vco = sys.argv[2] if len(sys.argv) > 2 else str(ROOT / "analog" / "vco.sp")
    corner = feedpoints.corner_files(name, vco, spec["temp"])
    nominal = pathlib.Path(corner.netlist).read_text()
    runner = Runner(feedpoints.WORK / f"devfeed_groups_{name}_{pathlib.Path(vco).stem}")

    def current(text, label):
        path = runner.path(f"{label}.sp.cells")
        path.write_text(text)
        seeded = decks.Corner(name=name, vdd=corner.vdd, header=corner.header, netlist=str(path), root=corner.root)
        deck = feedmismatch.op_deck(seeded, spec["range_code"], feedpoints.BAND, 0.5 * spec["vdd"], spec["temp"])
        return feednoise.read_dc(runner.run(label, deck, attempts=1))

    # offsets kept on one group, stripped from the rest
    base = current(nominal, "nominal")
    for group, pattern in GROUPS.items():
        shifts = []
        for seed in mismatch.SEEDS:
            text = mismatch.apply(nominal, seed, ["vco"])
            lines = [line if re.match(pattern, line) else re.sub(r" delvtrand=\S+", "", line)
                     for line in text.splitlines()]
            shifts.append(100 * (current("\n".join(lines) + "\n", f"{group}{seed}") / base - 1))
        print(group, " ".join(f"{shift:+.3f}" for shift in shifts),
              f"rms {statistics.fmean(shift * shift for shift in shifts) ** 0.5:.3f} %", flush=True)


if __name__ == "__main__":
    main()
