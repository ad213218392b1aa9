# ==============================================================================
#  feednoise.py - current noise of the ring feed from .noise
# ==============================================================================

import math
import pathlib
import re

import numpy as np

from . import decks
from .ngspice import DONE

START             = 10e3
STOP              = 1e9
POINTS_PER_DECADE = 20
FROM_HZ           = 100e3
DC_TAG            = "feed_dc_a"
DC_LINE           = re.compile(rf"^{DC_TAG}\s*=\s*(\S+)\s*$", re.M)


class NoiseError(Exception):
    """A spectrum or operating point that cannot be read."""


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

# The divide-by-2's arrays on the ring's gate lines, fins a unit, so that
# their gates load pfix and ptune as in the core. Their drains are off.
DIVIDER_UNIT = {"pfix": 48.5, "ptune": 12.5}


def divider_arrays(range_code):
    units = 7 + 2 * range_code
    return [f"Nilfd_{line} ilfd_off {line} vdd vdd pmos_lvt l=60n nfin={round(DIVIDER_UNIT[line] * units)}"
            for line in DIVIDER_UNIT] + ["Rilfd_off ilfd_off vdd 1"]


def noise_deck(corner, range_code, band, vctrl, data, temperature=None):
    """Bias and ring at fixed codes and vctrl, with .noise of the ring's feed.

    The ring is held with ring1 at ground by a zero-volt source, so stage 1
    conducts the whole feed from vring into that source and the operating
    point is static. A transresistance of 1 V/A turns the source's current
    noise into the output of .noise. vctrl comes from an ideal source,
    because the loop filter is a noise source of its own in the budget.
    """
    paths = decks.cell_paths(corner)
    vco_ports = decks.subckt_ports(paths, "vco")
    bias_ports = decks.subckt_ports(paths, "bias")
    codes = decks.code_bits("band", band) | decks.code_bits("range", range_code, 3)
    lines = [f"* ring feed noise, range {range_code}, band {band}, vctrl {vctrl:.4f} V",
             f".include {corner.header}", f".include {corner.netlist}",
             ".options rshunt=1e9", f"Vdd vdd 0 {corner.vdd:.4f}"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += decks.statics(corner, codes | {"en": 1})
    lines.append(f"Vctl vctrl 0 dc {vctrl:.5f} ac 1")

    # bias and its other loads
    known = {"en", "vdd", "0", "iring", "itail", "iunit", "vlo", "vhi", *decks.TAPS}
    lines.append(decks.instance("xbias", "bias", bias_ports, {"vss": "0"}, known))
    lines += ["Nitail_d itail itail 0 0 nmos_lvt l=60n nfin=4",
              "Niunit_d iunit iunit 0 0 nmos_lvt l=60n nfin=4"]
    loads = ["iring", "itail", "iunit", "vlo", "vhi"]

    # ring with its filters in, injection outputs on the divide-by-2's gates
    known = {"vctrl", "iring", "en", "byp", "inj_p", "inj_n", "pfix", "ptune", "vdd", "0", *codes}
    lines.append(decks.instance("xvco", "vco", vco_ports, {"vss": "0"}, known))
    lines += ["Vbyp byp 0 0",
              "Ninj_p 0 inj_p 0 0 nmos_lvt l=20n nfin=8",
              "Ninj_n 0 inj_n 0 0 nmos_lvt l=20n nfin=8"]
    lines += divider_arrays(range_code)
    loads += ["inj_p", "inj_n", "pfix", "ptune"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in loads]

    # ring held, feed sensed
    lines += ["Vhold xvco.ring1 0 0",
              "Hsense sense 0 Vhold 1"]

    # KLU breaks .noise, so the default solver stays
    run = ["op", f"echo \"{DC_TAG} = $&i(Vhold)\"",
           f"noise v(sense) Vctl dec {POINTS_PER_DECADE} {START:.4g} {STOP:.4g}",
           "setplot noise1", f"wrdata {data} onoise_spectrum"]
    lines += [".control", *run, f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

def read_spectrum(path, stop=STOP):
    """(frequency, noise) of a wrdata file of one spectrum. A missing file, a
    line that is not two numbers, a frequency that does not rise, a noise
    that is not positive, or a spectrum that ends short of stop fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"no spectrum {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != 2:
            raise NoiseError(f"{path}:{number}: {len(values)} columns, not 2")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError(f"{path}: {len(rows)} points")
    frequency, noise = np.array(rows).T
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(noise)):
        raise NoiseError(f"{path}: a value is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    if np.any(noise <= 0):
        raise NoiseError(f"{path}: a noise density is not positive")
    if frequency[-1] < stop * (1 - 1e-6):
        raise NoiseError(f"{path}: ends at {frequency[-1]:.4g} Hz, short of {stop:.4g} Hz")
    return frequency, noise


def read_dc(log):
    """The feed's DC current from the run's log."""
    found = DC_LINE.findall(log)
    if len(found) != 1:
        raise NoiseError(f"{len(found)} lines '{DC_TAG} = ...' in the log")
    try:
        value = abs(float(found[0]))
    except ValueError:
        raise NoiseError(f"feed current '{found[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"feed current {found[0]} A")
    return value


def worst_relative(frequency, noise, current, start=FROM_HZ):
    """(largest noise over current, its frequency) from start up. The
    spectrum must reach down to start."""
    if frequency[0] > start * (1 + 1e-6):
        raise NoiseError(f"spectrum starts at {frequency[0]:.4g} Hz, above {start:.4g} Hz")
    keep = frequency >= start * (1 - 1e-6)
    relative = noise[keep] / current
    index = int(np.argmax(relative))
    return float(relative[index]), float(frequency[keep][index])


def relative_at(frequency, noise, current, at):
    """Noise over current at the spectrum point nearest to at."""
    index = int(np.argmin(abs(np.log(frequency / at))))
    return float(noise[index] / current)


# ------------------------------------------------------------------------------
#  Entry point
# ------------------------------------------------------------------------------

def point_name(range_code, band, vctrl, temperature=None):
    temp = "" if temperature is None else f"_t{temperature:g}".replace("-", "m")
    return f"feednoise_r{range_code}_b{band}_v{round(vctrl * 1e3)}{temp}"


def measure(runner, corner, range_code, band, vctrl, temperature=None):
    """(frequency, noise in A per root hertz, feed current in A) at one
    operating point, with runner a gieclk.ngspice Runner and corner a
    gieclk.decks.Corner."""
    name = point_name(range_code, band, vctrl, temperature)
    data = f"{name}.txt"
    log = runner.run(name, noise_deck(corner, range_code, band, vctrl, data, temperature), attempts=1)
    frequency, noise = read_spectrum(runner.path(data))
    return frequency, noise, read_dc(log)


def relative_noise(runner, corner, range_code, band, vctrl, temperature=None):
    """(worst relative feed noise per root hertz from 100 kHz up, its
    frequency in Hz) at one operating point."""
    return worst_relative(*measure(runner, corner, range_code, band, vctrl, temperature))
