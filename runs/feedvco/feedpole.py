# ==============================================================================
#  feedpole.py - tuning path bandwidth, vctrl to the array current
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/feedvco/feedpole.py TAG CORNER:RANGE ... [--vco FILE]

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "feedvco"))

from gieclk import feednoise                    # noqa: E402
from gieclk.ngspice import DONE, Runner         # noqa: E402
import feedpoints                               # noqa: E402


def ac_deck(corner, range_code, vctrl, temperature, data):
    text = feednoise.noise_deck(corner, range_code, feedpoints.BAND, vctrl, "unused.txt", temperature)
    lines = [line for line in text.splitlines() if not line.startswith(("noise ", "setplot ", "wrdata "))]
    index = lines.index("op")
    lines[index + 1:index + 1] = ["ac dec 40 1e5 1e11", f"wrdata {data} vm(sense) vp(sense)"]
    return "\n".join(lines) + "\n"


def pole(path):
    """(-3 dB frequency, gain at the lowest frequency in A/V) of a wrdata file."""
    rows = np.loadtxt(path)
    frequency, magnitude = rows[:, 0], rows[:, 1]
    if frequency.size < 10 or not np.all(np.diff(frequency) > 0):
        raise feednoise.NoiseError(f"{path}: not an ac sweep")
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if not below.size:
        raise feednoise.NoiseError(f"{path}: no -3 dB point below {frequency[-1]:.3g} Hz")
    index = below[0]
    return float(np.exp(np.interp(np.log(magnitude[0] / np.sqrt(2)),
                                  np.log(magnitude[[index, index - 1]]),
                                  np.log(frequency[[index, index - 1]])))), float(magnitude[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("points", nargs="+", help="CORNER:RANGE")
    parser.add_argument("--vco", default=str(ROOT / "analog" / "vco.sp"))
    args = parser.parse_args()
    runner = Runner(feedpoints.WORK / args.tag)
    for point in args.points:
        name, range_code = point.split(":")
        spec = feedpoints.CORNERS[name]
        corner = feedpoints.corner_files(name, args.vco, spec["temp"])
        for fraction in feedpoints.WINDOW:
            vctrl = fraction * spec["vdd"]
            data = f"pole_{name}_r{range_code}_v{round(vctrl * 1e3)}.txt"
            runner.run(data[:-4], ac_deck(corner, int(range_code), vctrl, spec["temp"], data), attempts=1)
            corner_hz, gain = pole(runner.path(data))
            print(f"{name} r{range_code} vctrl {vctrl:.4f}: dI/dvctrl {gain * 1e3:.3f} mA/V, "
                  f"-3 dB at {corner_hz / 1e6:.1f} MHz", flush=True)


if __name__ == "__main__":
    main()
