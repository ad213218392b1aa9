# ==============================================================================
#  feedleak.py - filter node offsets from leakage, bypass open and shorted
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/feedvco/feedleak.py TAG CORNER:TEMP:RANGE ... [--vco FILE]

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "feedvco"))

from gieclk import feednoise                    # noqa: E402
from gieclk.ngspice import Runner               # noqa: E402
import feedpoints                               # noqa: E402

PROBES = {"pfix": "v(pfix)", "pdiode": "v(xvco.pdiode)", "gmb": "v(xvco.gmb)", "iring": "v(iring)"}


def op_deck(corner, range_code, vctrl, temperature, enable, bypass):
    text = feednoise.noise_deck(corner, range_code, feedpoints.BAND, vctrl, "unused.txt", temperature)
    lines = [line for line in text.splitlines() if not line.startswith(("noise ", "setplot ", "wrdata "))]
    lines = [f"Vbyp byp 0 {corner.vdd:.4f}" if line == "Vbyp byp 0 0" and bypass else line for line in lines]
    # standby keeps the bias enabled and takes the ring's enable low
    if not enable:
        lines = [line.replace(" iring en byp ", " iring en_ring byp ") if line.startswith("xvco ") else line
                 for line in lines]
        lines.append("Ven_ring en_ring 0 0")
    index = lines.index("op")
    lines[index + 1:index + 1] = [f"echo \"probe_{name} = $&{probe}\"" for name, probe in PROBES.items()]
    return "\n".join(lines) + "\n"


def read(log, name):
    found = re.findall(rf"^probe_{name} = (\S+)", log, re.M)
    if len(found) != 1:
        raise feednoise.NoiseError(f"{len(found)} lines of probe_{name}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("points", nargs="+", help="CORNER:TEMP:RANGE")
    parser.add_argument("--vco", default=str(ROOT / "analog" / "vco.sp"))
    args = parser.parse_args()
    runner = Runner(feedpoints.WORK / args.tag)
    print(f"{'point':22s} {'en':>2s} {'pfix-pdiode mV':>14s} {'gmb-iring mV':>12s} {'I open mA':>10s} "
          f"{'I shorted mA':>12s} {'shift %':>8s}")
    for point in args.points:
        name, temp, range_code = point.split(":")
        temp, range_code = int(temp), int(range_code)
        corner = feedpoints.corner_files(name, args.vco, temp)
        vctrl = 0.5 * corner.vdd
        for enable in (1, 0):
            values = {}
            for bypass in (0, 1):
                tag = f"{name}_t{temp}_r{range_code}_en{enable}_byp{bypass}".replace("-", "m")
                log = runner.run(tag, op_deck(corner, range_code, vctrl, temp, enable, bypass), attempts=1)
                values[bypass] = {key: read(log, key) for key in PROBES}
                values[bypass]["current"] = abs(float(re.search(r"^feed_dc_a = (\S+)", log, re.M).group(1)))
            open_, shorted = values[0], values[1]
            shift = 100 * (open_["current"] / shorted["current"] - 1) if enable else float("nan")
            print(f"{name} T{temp} r{range_code:<10d} {enable:2d} "
                  f"{1e3 * (open_['pfix'] - open_['pdiode']):14.4f} {1e3 * (open_['gmb'] - open_['iring']):12.4f} "
                  f"{open_['current'] * 1e3:10.4f} {shorted['current'] * 1e3:12.4f} {shift:8.3f}", flush=True)


if __name__ == "__main__":
    main()
