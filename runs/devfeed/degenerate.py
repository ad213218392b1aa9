# ==============================================================================
#  degenerate.py - vco copy with source resistors on the feed's devices
# ==============================================================================
# Run from the worktree root:
#   build/venv/bin/python runs/devfeed/degenerate.py OHM_FIN OUT [--tuning] [--vco FILE]

import argparse
import re

FIXED = [("Npd", 384), ("Nrf_b", 700), ("Nrf_0", 200), ("Nrf_1", 400), ("Nrf_2", 800)]
TUNING = [("Nvp", 96), ("Nrt_b", 175), ("Nrt_0", 50), ("Nrt_1", 100), ("Nrt_2", 200)]


def degenerate(text, ohm_fin, devices):
    for name, fins in devices:
        pattern = re.compile(rf"^({name}\s+\S+\s+\S+\s+)vdd(\s+vdd\s+pmos_lvt\s+l=60n\s+nfin={fins})$", re.M)
        node = f"{name.lower()}_src"
        resistor = f"\nRdg_{name[1:]}  vdd  {node}  {{{ohm_fin / fins:.4g}*res_scale}}"
        text, count = pattern.subn(rf"\g<1>{node}\g<2>" + resistor, text)
        if count != 1:
            raise SystemExit(f"{name} with {fins} fins and source on vdd not found")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("ohm_fin", type=float)
    parser.add_argument("out")
    parser.add_argument("--tuning", action="store_true")
    parser.add_argument("--vco", default="analog/vco.sp")
    args = parser.parse_args()
    devices = FIXED + (TUNING if args.tuning else [])
    with open(args.vco) as source, open(args.out, "w") as target:
        target.write(degenerate(source.read(), args.ohm_fin, devices))


if __name__ == "__main__":
    main()
