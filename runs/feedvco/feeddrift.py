# ==============================================================================
#  feeddrift.py - held feed current against temperature at fixed codes
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/feedvco/feeddrift.py TAG VCO [VCO ...]

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "feedvco"))

from gieclk import feednoise                    # noqa: E402
from gieclk.ngspice import Runner               # noqa: E402
import feedmismatch                             # noqa: E402
import feedpoints                               # noqa: E402

TEMPERATURES = (-40, 25, 125)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("vcos", nargs="+")
    args = parser.parse_args()
    runner = Runner(feedpoints.WORK / args.tag)
    for name, spec in feedpoints.CORNERS.items():
        for vco in args.vcos:
            currents = []
            for temp in TEMPERATURES:
                corner = feedpoints.corner_files(name, vco, temp)
                label = f"{pathlib.Path(vco).stem}_{name}_t{temp}".replace("-", "m")
                log = runner.run(label, feedmismatch.op_deck(corner, spec["range_code"], feedpoints.BAND,
                                                             0.5 * spec["vdd"], temp), attempts=1)
                currents.append(feednoise.read_dc(log))
            slopes = [100 * (currents[i + 1] / currents[i] - 1) * 25 / (TEMPERATURES[i + 1] - TEMPERATURES[i])
                      for i in range(2)]
            print(f"{name} r{spec['range_code']} {pathlib.Path(vco).stem:10s} "
                  + " ".join(f"{t:4d}C {c * 1e3:.4f} mA" for t, c in zip(TEMPERATURES, currents))
                  + f"  slope {slopes[0]:+.3f} {slopes[1]:+.3f} %/25C", flush=True)


if __name__ == "__main__":
    main()
