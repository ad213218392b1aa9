# ==============================================================================
#  mismatch.py - seeded threshold offsets for transistor netlists
# ==============================================================================

import hashlib
import math
import re
import statistics

SIGMA_ONE_FIN = 0.020
SEEDS         = (1, 2, 3, 4, 5)

NFIN = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)\b")


class MismatchError(Exception):
    """A device line whose fin count cannot be read."""


def sigma(nfin):
    """Threshold sigma in volts of a device of nfin fins."""
    if nfin <= 0:
        raise MismatchError(f"fin count {nfin} is not positive")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def unit_normal(seed, cell, device):
    """One standard normal draw, fixed by the seed, the cell and the device name.

    Keyed by name rather than by position, so that a device keeps its draw
    when other lines of the netlist change.
    """
    digest = hashlib.sha256(f"{seed}:{cell}:{device.lower()}".encode()).digest()
    uniform = (int.from_bytes(digest[:8], "big") + 0.5) / 2.0**64
    return statistics.NormalDist().inv_cdf(uniform)


def offset(seed, cell, device, nfin):
    return sigma(nfin) * unit_normal(seed, cell, device)


def apply(text, seed, cells):
    """Netlist text with delvtrand on every transistor of the named subcircuits.

    Transistors are the instance lines whose name starts with N, the form
    that the kit's BSIM-CMG devices take. Continuation lines are joined
    first. Seed 0 is the nominal draw and returns every line unchanged.
    """
    wanted = set(cells)
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    found = set()
    current = None
    out = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            current = words[1] if words[1] in wanted else None
            if current:
                found.add(current)
        elif head == ".ends":
            current = None
        elif current and seed and head.startswith("n") and not head.startswith("*"):
            match = NFIN.search(line)
            if not match:
                raise MismatchError(f"{current}: no nfin on '{line.strip()}'")
            if "delvtrand" in line.lower():
                raise MismatchError(f"{current}: '{words[0]}' already carries delvtrand")
            shift = offset(seed, current, words[0], float(match.group(1)))
            line = f"{line} delvtrand={shift:.6e}"
        out.append(line)
    missing = wanted - found
    if missing:
        raise MismatchError(f"no .subckt {', '.join(sorted(missing))} in the netlist")
    return "\n".join(out) + "\n"
