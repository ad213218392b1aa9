# ==============================================================================
#  feedpower.py - supply current of the feed outside the arrays
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/feedvco/feedpower.py TAG VCO [VCO ...]

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "feedvco"))

from gieclk import feednoise                    # noqa: E402
from gieclk.ngspice import Runner               # noqa: E402
import feedmismatch                             # noqa: E402
import feedpoints                               # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("vcos", nargs="+")
    args = parser.parse_args()
    runner = Runner(feedpoints.WORK / args.tag)
    for name, spec in feedpoints.CORNERS.items():
        for vco in args.vcos:
            corner = feedpoints.corner_files(name, vco, spec["temp"])
            text = feedmismatch.op_deck(corner, spec["range_code"], feedpoints.BAND, 0.5 * spec["vdd"], spec["temp"])
            text = text.replace("op\n", "op\necho \"supply_a = $&i(Vdd)\"\n", 1)
            label = f"{pathlib.Path(vco).stem}_{name}"
            log = runner.run(label, text, attempts=1)
            supply = abs(float(re.search(r"^supply_a = (\S+)", log, re.M).group(1)))
            arrays = feednoise.read_dc(log)
            print(f"{name} r{spec['range_code']} {pathlib.Path(vco).stem:10s} supply {supply * 1e3:.4f} mA, "
                  f"arrays {arrays * 1e3:.4f} mA, rest {1e3 * (supply - arrays):.4f} mA, "
                  f"{1e3 * spec['vdd'] * (supply - arrays):.3f} mW", flush=True)


if __name__ == "__main__":
    main()
