# ==============================================================================
#  feedmismatch.py - ring feed current over mismatch seeds of the vco
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/feedvco/feedmismatch.py TAG CORNER [--vco FILE]

import argparse
import pathlib
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "feedvco"))

from gieclk import decks, feednoise, mismatch      # noqa: E402
from gieclk.ngspice import Runner                  # noqa: E402
import feedpoints                                  # noqa: E402

PROBES = ["v(pfix)", "v(ptune)", "v(xvco.vcs)", "v(xvco.pdiode)", "v(xvco.gmb)"]


def op_deck(corner, range_code, band, vctrl, temperature):
    text = feednoise.noise_deck(corner, range_code, band, vctrl, "unused.txt", temperature)
    lines = [line for line in text.splitlines()
             if not line.startswith(("noise ", "setplot ", "wrdata "))]
    index = lines.index("op")
    lines[index + 1:index + 1] = [f"print {' '.join(PROBES)}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("corner")
    parser.add_argument("--vco", default=str(ROOT / "analog" / "vco.sp"))
    parser.add_argument("--fraction", type=float, default=0.5)
    args = parser.parse_args()

    spec = feedpoints.CORNERS[args.corner]
    corner = feedpoints.corner_files(args.corner, args.vco, spec["temp"])
    nominal = pathlib.Path(corner.netlist).read_text()
    runner = Runner(feedpoints.WORK / args.tag)
    vctrl = args.fraction * spec["vdd"]
    currents = {}
    for seed in (0, *mismatch.SEEDS):
        netlist = runner.path(f"cells_seed{seed}.sp")
        netlist.write_text(mismatch.apply(nominal, seed, ["vco"]))
        seeded = decks.Corner(name=corner.name, vdd=corner.vdd, header=corner.header,
                              netlist=str(netlist), root=corner.root)
        log = runner.run(f"seed{seed}", op_deck(seeded, spec["range_code"], feedpoints.BAND, vctrl,
                                                spec["temp"]), attempts=1)
        currents[seed] = feednoise.read_dc(log)
        print(f"seed {seed}: feed {currents[seed] * 1e3:.4f} mA, "
              f"{100 * (currents[seed] / currents[0] - 1):+.3f} %", flush=True)
    shifts = [100 * (currents[seed] / currents[0] - 1) for seed in mismatch.SEEDS]
    print(f"{args.tag} {args.corner} r{spec['range_code']} b{feedpoints.BAND} vctrl {vctrl:.4f}: "
          f"sigma {statistics.stdev(shifts):.3f} %, rms {statistics.fmean(s * s for s in shifts) ** 0.5:.3f} %, "
          f"mean {statistics.fmean(shifts):+.3f} %")


if __name__ == "__main__":
    main()
