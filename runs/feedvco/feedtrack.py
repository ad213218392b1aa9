# ==============================================================================
#  feedtrack.py - how closely vcs follows vctrl across the window
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/feedvco/feedtrack.py TAG [--vco FILE]

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "feedvco"))

from gieclk.ngspice import Runner               # noqa: E402
import feedmismatch                             # noqa: E402
import feedpoints                               # noqa: E402

POINTS = (("tt", 25), ("ss", 125), ("ss", -40), ("ff", -40), ("ff", 125))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("--vco", default=str(ROOT / "analog" / "vco.sp"))
    args = parser.parse_args()
    runner = Runner(feedpoints.WORK / args.tag)
    for name, temp in POINTS:
        spec = feedpoints.CORNERS[name]
        corner = feedpoints.corner_files(name, args.vco, temp)
        for fraction in feedpoints.WINDOW:
            vctrl = fraction * spec["vdd"]
            deck = feedmismatch.op_deck(corner, spec["range_code"], feedpoints.BAND, vctrl, temp)
            deck = deck.replace("op\n", "op\necho \"track vcs = $&v(xvco.vcs) itail = $&@n.xvco.nvt_1[ids]\"\n", 1)
            log = runner.run(f"{name}_t{temp}_v{round(vctrl * 1e3)}".replace("-", "m"), deck, attempts=1)
            vcs = float(re.search(r"^track vcs = (\S+)", log, re.M).group(1))
            tail = float(re.search(r"itail = (\S+)", log).group(1))
            print(f"{name} {temp:4d} C vctrl {vctrl:.4f}: vcs {vcs:.4f} V, {100 * (vcs / vctrl - 1):+.2f} %, "
                  f"tail {tail * 1e6:.1f} uA", flush=True)


if __name__ == "__main__":
    main()
