# ==============================================================================
#  feedpoints.py - feed noise points and their jitter through the loop
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/feedvco/feedpoints.py TAG CORNER[:TEMP] ... [--vco FILE]

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gieclk import decks, feednoise, loopgain          # noqa: E402
from gieclk.ngspice import Runner                      # noqa: E402

WORK = ROOT / "runs" / "feedvco" / "work"

# ------------------------------------------------------------------------------
#  Corners and points
# ------------------------------------------------------------------------------

CORNERS = {
    "tt": dict(vdd=0.700, temp=25,  model="TT", scale=1.0, range_code=3),
    "ss": dict(vdd=0.665, temp=125, model="SS", scale=1.2, range_code=6),
    "ff": dict(vdd=0.735, temp=-40, model="FF", scale=0.8, range_code=1),
}
BAND        = 15
WINDOW      = (0.357, 0.643)
SENSITIVITY = (0.53, 0.70)
F_OUT       = 3.0e9
BAND_HZ     = (10e3, 125e6)
CHECK_HZ    = (1e6, 30e6)

# plan's filter, loop set for 3 MHz crossover
FILTER = loopgain.Filter(r1=7.8e3, c1=30e-12, c2=1.0e-12, r3=6e3, c3=0.25e-12)


def error_transfer(frequency, unity=3e6):
    """|1 / (1 + L)| of the plan's loop with its gain set for the given crossover."""
    impedance = lambda f: loopgain.third_order_impedance(f, FILTER)
    gain = 1.0 / abs(loopgain.open_loop(unity, 1.0, 1.0, 1.0, impedance)[0])
    loop = loopgain.open_loop(frequency, gain, 1.0, 1.0, impedance)
    return np.abs(1 / (1 + loop))


def jitter(frequency, relative, sensitivity, unity=3e6):
    """rms jitter in s of a one-sided relative current noise density through
    the loop. The phase density here is one-sided, so the variance is its
    plain integral. A factor of 2 belongs only to a single-sideband L(f), and
    with it a flat 1.5e-8 would read 1.45 to 1.92 ps instead of 1.03 to 1.36."""
    if frequency[0] > BAND_HZ[0] * (1 + 1e-6) or frequency[-1] < BAND_HZ[1]:
        raise feednoise.NoiseError("spectrum does not span the jitter band")
    f = np.geomspace(*BAND_HZ, 2001)
    r = np.exp(np.interp(np.log(f), np.log(frequency), np.log(relative)))
    phase = (F_OUT * sensitivity * r / f) ** 2 * error_transfer(f, unity) ** 2
    # integrate on log f
    area = np.trapezoid(phase * f, np.log(f))
    return np.sqrt(area) / (2 * np.pi * F_OUT)


def corner_files(name, vco, temp):
    spec = CORNERS[name]
    folder = WORK / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"header_{name}_{temp}.sp"
    header.write_text(f".param vdd={spec['vdd']} wire_scale=1 res_scale={spec['scale']} cap_scale={spec['scale']}\n"
                      f".temp {temp}\n.include /opt/pdk/asap7/models/ngspice/7nm_{spec['model']}.pm\n")
    netlist = folder / f"cells_{pathlib.Path(vco).stem}.sp"
    netlist.write_text((ROOT / "analog" / "bias.sp").read_text() + "\n" + pathlib.Path(vco).read_text())
    return decks.Corner(name=name, vdd=spec["vdd"], header=str(header), netlist=str(netlist), root=str(ROOT))


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("points", nargs="+", help="CORNER[:TEMP[:RANGE[:BAND]]]")
    parser.add_argument("--vco", default=str(ROOT / "analog" / "vco.sp"))
    parser.add_argument("--unity", type=float, default=3e6)
    args = parser.parse_args()

    runner = Runner(WORK / args.tag)
    print(f"# {args.tag}: vco {args.vco}, loop {args.unity / 1e6:g} MHz, "
          f"peak |1/(1+L)| {error_transfer(np.geomspace(1e5, 1e8, 3001), args.unity).max():.3f}")
    print(f"{'point':34s} {'I mA':>7s} {'1MHz':>9s} {'3MHz':>9s} {'10MHz':>9s} "
          f"{'worst1-30':>9s} {'at MHz':>7s} {'jit .53':>8s} {'jit .70':>8s} {'x sqrt2':>8s}")
    status = 0
    for point in args.points:
        fields = point.split(":")
        name = fields[0]
        spec = CORNERS[name]
        temp = float(fields[1]) if len(fields) > 1 and fields[1] else spec["temp"]
        range_code = int(fields[2]) if len(fields) > 2 else spec["range_code"]
        band = int(fields[3]) if len(fields) > 3 else BAND
        corner = corner_files(name, args.vco, int(temp))
        for fraction in WINDOW:
            vctrl = fraction * spec["vdd"]
            frequency, noise, current = feednoise.measure(runner, corner, range_code, band, vctrl, temp)
            relative = noise / current
            keep = (frequency >= CHECK_HZ[0] * 0.999) & (frequency <= CHECK_HZ[1] * 1.001)
            index = int(np.argmax(relative[keep]))
            worst, at = relative[keep][index], frequency[keep][index]
            low, high = (jitter(frequency, relative, s, args.unity) for s in SENSITIVITY)
            label = f"{name} T{temp:g} r{range_code} b{band} v{vctrl:.4f}"
            print(f"{label:34s} {current * 1e3:7.3f} "
                  f"{feednoise.relative_at(frequency, noise, current, 1e6):9.3e} "
                  f"{feednoise.relative_at(frequency, noise, current, 3e6):9.3e} "
                  f"{feednoise.relative_at(frequency, noise, current, 10e6):9.3e} "
                  f"{worst:9.3e} {at / 1e6:7.2f} {low * 1e12:8.3f} {high * 1e12:8.3f} {high * 1e12 * np.sqrt(2):8.3f}", flush=True)
            np.savetxt(runner.path(f"{feednoise.point_name(range_code, band, vctrl, temp)}_rel.txt"),
                       np.column_stack([frequency, relative]))
            if worst > 1.5e-8 or high > 1.5e-12:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
