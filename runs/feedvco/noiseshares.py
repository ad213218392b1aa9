# ==============================================================================
#  noiseshares.py - per-device shares of a one-frequency noise print
# ==============================================================================
# Usage: python runs/feedvco/noiseshares.py PRINT_ALL_FILE FEED_CURRENT_A

import collections
import math
import re
import sys

# ngspice prints each device's total and then its parts, so only totals count
PARTS = r"_(1overf|corl|id|rd|rs|rg|igs|igd|igb|igbs|igbd|ig|thermal|flicker|shot)$"


def main():
    rows = {}
    for line in open(sys.argv[1]):
        match = re.match(r"(\S+) = (\S+)", line.strip())
        if match:
            rows[match.group(1)] = float(match.group(2))
    current = float(sys.argv[2])
    total = rows["onoise_spectrum"]
    devices = collections.defaultdict(float)
    for key, value in rows.items():
        if key.startswith("onoise_") and key != "onoise_spectrum" and not key.startswith("onoise_total"):
            name = key[len("onoise_"):]
            if re.sub(PARTS, "", name) == name:
                devices[name] += value * value
    power = sum(devices.values())
    print(f"total {total:.4e}  root sum of devices {math.sqrt(power):.4e}  relative {total / current:.3e}")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:25]:
        print(f"{name:30s} {math.sqrt(value) / current:.3e} {100 * value / power:5.1f}%")


if __name__ == "__main__":
    main()
