# ==============================================================================
#  loopgain.py - filter impedance, open-loop gain and phase margin
# ==============================================================================

import dataclasses
import re

import numpy as np
from scipy.optimize import brentq

FREF = 250e6


class LoopError(Exception):
    """A filter netlist that cannot be read, or a loop with no defined crossover."""


# ------------------------------------------------------------------------------
#  Filter netlist
# ------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
VALUE = re.compile(r"\{\s*([^*{}\s]+)\s*(?:\*\s*([^*{}\s]+)\s*)?\}$")


def spice_number(text):
    """A SPICE number with its scale suffix, 7.8k or 0.25p."""
    match = NUMBER.match(text.strip())
    if not match:
        raise LoopError(f"'{text}' is not a SPICE number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def element_value(text, scales):
    """A plain number, or {number*name} or {name*number} with name in scales."""
    if not text.startswith("{"):
        return spice_number(text)
    match = VALUE.match(text)
    if not match:
        raise LoopError(f"value '{text}' is neither a number nor a number times one scale")
    factors = [word for word in match.groups() if word is not None]
    named = [word for word in factors if word.lower() in scales]
    numbers = [word for word in factors if word.lower() not in scales]
    if len(numbers) != 1 or len(named) > 1:
        raise LoopError(f"value '{text}' is neither a number nor a number times one scale")
    return spice_number(numbers[0]) * (scales[named[0].lower()] if named else 1.0)


def subckt_lines(text, name):
    """The joined lines of one .subckt, without comments; the first is the .subckt line."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped.split(";")[0].split("$ ")[0].strip())
    start = [index for index, line in enumerate(joined)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise LoopError(f"{len(start)} definitions of subcircuit {name}")
    body = []
    for line in joined[start[0]:]:
        body.append(line)
        if line.lower().startswith(".ends"):
            return body
    raise LoopError(f"subcircuit {name} has no .ends")


@dataclasses.dataclass
class Network:
    """The resistors and capacitors of a filter subcircuit, at one corner's scales."""

    ports: list
    elements: list       # (name, kind, node, node, value)
    ignored: list        # transistors, taken as off

    def transimpedance(self, frequency, source="vp", sense="vctrl", ground="vss"):
        """V(sense) / I(source) by nodal analysis, over an array of frequencies in Hz."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise LoopError("frequencies must be finite and positive")
        nodes = sorted({node for _, _, a, b, _ in self.elements for node in (a, b)} - {ground, "0"})
        for node in (source, sense):
            if node not in nodes:
                raise LoopError(f"node {node} is not in the filter")
        index = {node: position for position, node in enumerate(nodes)}
        result = np.empty(len(frequency), dtype=complex)
        for point, value in enumerate(frequency):
            s = 2j * np.pi * value
            matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
            for _, kind, a, b, size in self.elements:
                admittance = 1 / size if kind == "r" else s * size
                for this, other in ((a, b), (b, a)):
                    if this in index:
                        matrix[index[this], index[this]] += admittance
                        if other in index:
                            matrix[index[this], index[other]] -= admittance
            current = np.zeros(len(nodes), dtype=complex)
            current[index[source]] = 1.0
            try:
                result[point] = np.linalg.solve(matrix, current)[index[sense]]
            except np.linalg.LinAlgError:
                raise LoopError("the filter network is singular; a node has no path to ground") from None
        return result

    def value(self, name):
        found = [size for element, _, _, _, size in self.elements if element.lower() == name.lower()]
        if len(found) != 1:
            raise LoopError(f"{len(found)} elements named {name} in the filter")
        return found[0]


def read_filter(text, res_scale, cap_scale, wire_scale=1.0, name="loopfilter"):
    """The filter's R and C elements from netlist text, values scaled as the corner sets."""
    scales = {"res_scale": res_scale, "cap_scale": cap_scale, "wire_scale": wire_scale}
    for key, scale in scales.items():
        if not (np.isfinite(scale) and scale > 0):
            raise LoopError(f"{key} must be finite and positive, is {scale}")
    body = subckt_lines(text, name)
    ports = body[0].split()[2:]
    elements, ignored = [], []
    for line in body[1:-1]:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "rc":
            if len(words) < 4:
                raise LoopError(f"filter line '{line}' is too short")
            size = element_value(words[3], scales)
            if not (np.isfinite(size) and size > 0):
                raise LoopError(f"filter element {words[0]} has value {size}")
            elements.append((words[0], kind, words[1].lower(), words[2].lower(), size))
        elif kind in "nm":
            ignored.append(words[0])
        elif not line.startswith("."):
            raise LoopError(f"filter line '{line}' is not a resistor, capacitor or transistor")
    if not elements:
        raise LoopError(f"subcircuit {name} holds no resistor or capacitor")
    return Network([port.lower() for port in ports], elements, ignored)


# ------------------------------------------------------------------------------
#  Third-order filter in closed form
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Filter:
    """Pump into vp (C2, and R1 to C1), then R3 to vctrl (C3)."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


def third_order_impedance(frequency, part):
    """V(vctrl) / I(pump) of the third-order filter, in ohm."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    admittance = s * part.c2 + 1 / (part.r1 + 1 / (s * part.c1)) + 1 / (part.r3 + 1 / (s * part.c3))
    return 1 / admittance / (1 + s * part.r3 * part.c3)


# ------------------------------------------------------------------------------
#  Open loop
# ------------------------------------------------------------------------------

def open_loop(frequency, icp, kvco, modulus, impedance):
    """L(jw) = Icp Z Kvco / (s M), with Kvco the output gain in Hz/V and
    impedance a function of frequency in Hz giving V(vctrl) / I(pump)."""
    for label, value in (("pump current", icp), ("oscillator gain", kvco), ("modulus", modulus)):
        if not (np.isfinite(value) and value > 0):
            raise LoopError(f"the {label} must be finite and positive, is {value}")
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    return icp * kvco * impedance(frequency) / (2j * np.pi * frequency * modulus)


def crossover(icp, kvco, modulus, impedance, low=1e3, high=FREF / 2, points=2001):
    """The open-loop unity-gain frequency in Hz. |L| must cross one exactly
    once between low and high, falling."""
    grid = np.geomspace(low, high, points)
    above = np.abs(open_loop(grid, icp, kvco, modulus, impedance)) > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises):
        raise LoopError(f"|L| crosses one {len(falls)} times falling and {len(rises)} times rising "
                        f"between {low:g} and {high:g} Hz")

    def log_gain(logf):
        return float(np.log(np.abs(open_loop(np.exp(logf), icp, kvco, modulus, impedance))[0]))

    edge = falls[0]
    return float(np.exp(brentq(log_gain, np.log(grid[edge]), np.log(grid[edge + 1]), xtol=1e-12, rtol=1e-12)))


def phase_margin(icp, kvco, modulus, impedance, unity):
    """180 deg plus the phase of L at the unity-gain frequency, in (-180, 180]."""
    angle = np.degrees(np.angle(open_loop(unity, icp, kvco, modulus, impedance)[0]))
    margin = 180.0 + float(angle)
    return margin - 360.0 if margin > 180.0 else margin


def bandwidth_and_margin(icp, kvco, modulus, impedance):
    """(unity-gain frequency in Hz, phase margin in deg)."""
    unity = crossover(icp, kvco, modulus, impedance)
    return unity, phase_margin(icp, kvco, modulus, impedance, unity)
