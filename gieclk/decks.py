# ==============================================================================
#  decks.py - ngspice decks of the ring fit and the loop runs
# ==============================================================================

import dataclasses
import pathlib
import re

from .ngspice import DONE

FREF = 250e6
TREF = 1 / FREF
FRACTION_BITS = 20
NEVER = 1.0


class DeckError(Exception):
    """A block whose ports the deck cannot wire."""


@dataclasses.dataclass
class Corner:
    """The conditions a bench runs at, and where its netlists are."""

    name: str
    vdd: float
    header: str
    netlist: str
    root: str
    wire_scale: float = 1.0


def bits(value, width):
    """Most significant bit first."""
    return [(value >> index) & 1 for index in reversed(range(width))]


def level(bit, corner):
    return f"{corner.vdd:.4f}" if bit else "0"


def code_bits(prefix, value, width=5):
    return {f"{prefix}{width - 1 - index}": bit for index, bit in enumerate(bits(value, width))}


# ------------------------------------------------------------------------------
#  Port lists
# ------------------------------------------------------------------------------

def subckt_ports(paths, cell):
    """Port names of .subckt cell in the first of paths that defines it."""
    for path in paths:
        text = pathlib.Path(path).read_text()
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                return [word for word in words[2:] if "=" not in word]
    raise DeckError(f"no .subckt {cell} in {', '.join(str(path) for path in paths)}")


def instance(name, cell, ports, nets, known):
    """Instance line wired by port name. nets renames a port's net, and every
    port must end on a net the deck knows, so a new port is never left open."""
    wired = [nets.get(port, port) for port in ports]
    stray = [port for port, net in zip(ports, wired) if net not in known]
    if stray:
        raise DeckError(f"{cell} has ports this deck does not drive: {' '.join(stray)}")
    return f"{name} {' '.join(wired)} {cell}"


# ladder taps between vlo and vhi, which the bias brings out for the tap select
TAPS = [f"tap{index}" for index in range(1, 31)]


def cell_paths(corner):
    return [corner.netlist, f"{corner.root}/analog/gieclk_core.sp"]


# ------------------------------------------------------------------------------
#  Shared pieces
# ------------------------------------------------------------------------------

TOLERANCES = "reltol=1e-4"


def preamble(title, corner, model=False, tolerances=TOLERANCES):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {corner.root}/analog/gieclk_core.sp"]
    if model:
        lines.append(f".include {corner.root}/model/settle_core.sp")
    lines += [f".options method=trap {tolerances} rshunt=1e9", f"Vdd vdd 0 {corner.vdd:.4f}",
              "* bench clock driver, a kit inverter pair",
              ".subckt bench_driver in out vdd vss",
              "Np1 mid in vdd vdd pmos_lvt l=20n nfin=4",
              "Nn1 mid in vss vss nmos_lvt l=20n nfin=4",
              "Np2 out mid vdd vdd pmos_lvt l=20n nfin=8",
              "Nn2 out mid vss vss nmos_lvt l=20n nfin=8",
              "Cw  mid vss {0.15f*wire_scale}",
              ".ends bench_driver"]
    return lines


def statics(corner, values):
    """DC sources for static logic inputs, {node: bit}."""
    return [f"V{node} {node} 0 {level(bit, corner)}" for node, bit in values.items()]


def mash(corner, modulus, clock, reset_release):
    """The MASH through d_cosim, clocked by the retimed divider output.

    Its p outputs leave through a DAC bridge and a kit inverter pair each, as a
    register's output stage would drive the divider.
    """
    integer = int(modulus)
    fraction = round((modulus - integer) * (1 << FRACTION_BITS))
    word = bits(fraction, FRACTION_BITS) + bits(integer, 4)
    inputs = " ".join("d_hi" if bit else "d_lo" for bit in word)
    half = corner.vdd / 2
    return [
        f".model gieclk_adc adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1p fall_delay=1p",
        f".model gieclk_dac dac_bridge out_low=0 out_high={corner.vdd:.4f} t_rise=15p t_fall=15p",
        f".model gieclk_mash d_cosim simulation=\"{corner.root}/build/cosim/mash_cosim.so\" delay=1p",
        step_source("mash_rst", corner, reset_release),
        f"amash_in [vdd 0 mash_rst {clock}] [d_hi d_lo d_rstn d_clk] gieclk_adc",
        f"amash [{inputs} d_hi d_rstn d_clk] [d_p2 d_p1 d_p0] gieclk_mash",
        "amash_out [d_p2 d_p1 d_p0] [pa2 pa1 pa0] gieclk_dac",
        "xp2 pa2 p2 vdd 0 bench_driver",
        "xp1 pa1 p1 vdd 0 bench_driver",
        "xp0 pa0 p0 vdd 0 bench_driver",
    ]


def pulse_train(corner, first_edge, period=TREF):
    """Pulse source values of a clock whose first edge is centred on first_edge."""
    return [0.0, corner.vdd, first_edge - 7.5e-12, 15e-12, 15e-12, period / 2 - 15e-12, period]


def pulse_text(values):
    return " ".join(f"{value:.9e}" for value in values)


def reference(corner, first_edge, name="ref"):
    """250 MHz through the bench driver, the source edge centred on first_edge.

    A pulse source sets breakpoints at its corners, so every reference edge
    starts from a short step. Runs whose edges came from smooth sources
    stopped more often on the kit's transistors (failure log, 1.9).
    """
    return [f"V{name} {name}_src 0 pulse({pulse_text(pulse_train(corner, first_edge))})",
            f"x{name} {name}_src {name} vdd 0 bench_driver"]


def level_step(corner, time, falling=False):
    """Pulse source values of a logic level that steps once at time."""
    start, end = (corner.vdd, 0.0) if falling else (0.0, corner.vdd)
    return [start, end, time, 20e-12, 20e-12, 2 * NEVER, 4 * NEVER]


def step_source(name, corner, time, falling=False):
    """A logic level that steps at time with a 20 ps edge. It is a pulse
    source, so a running session can move the step with alter."""
    return f"V{name} {name} 0 pulse({pulse_text(level_step(corner, time, falling))})"


def alter(name, values):
    return f"alter @v{name}[pulse] = [ {pulse_text(values)} ]"


# ------------------------------------------------------------------------------
#  Ring fit
# ------------------------------------------------------------------------------

RING_HELD = "ring1"
RING_PROBES = ["inj_p", "ia", "vctrl"]
RING_MAX_STEP = 2e-12


def ring_point(corner, point, stop, reltol, data):
    """Bias, ring, divide-by-2 and buffers at one (range, band, vctrl), from an
    operating point with the ring's net RING_HELD held low until time zero.

    vctrl is held through the filter's own R3 and C3 from a source at vp. The
    divider is left out, and a kit inverter of its clock gate's size loads
    the divider buffer in its place. Bias outputs that no block here takes
    end on their own loaded nets.
    """
    paths = cell_paths(corner)
    range_code, band, vctrl = point
    codes = code_bits("band", band) | code_bits("range", range_code, 3)
    lines = preamble("ring and divide-by-2 at fixed codes, held start", corner, tolerances=f"reltol={reltol:g}")
    lines += statics(corner, codes | {"en": 1, "en_osc": 1, "boost": 0, "byp": 0} | code_bits("lvl", 0))
    lines.append(f"Vvp vp 0 {vctrl:.5f}")
    outputs = {"iring", "itail", "iunit", "vlo", "vhi", "pre_lvl", "pfix", "ptune"} | set(TAPS)
    known = {"vp", "vc1", "vctrl", "inj_p", "inj_n", "ia", "qa", "iba", "qba", "en", "en_osc", "boost", "byp", "vdd",
             "0", *codes, *code_bits("lvl", 0)} | outputs
    blocks = (("xbias", "bias", {"vss": "0"}),
              ("xfilter", "loopfilter", {"vss": "0"}),
              ("xvco", "vco", {"en": "en_osc", "vss": "0"}),
              ("xilfd", "ilfd", {"en": "en_osc", "vss": "0", "i": "ia", "q": "qa", "ib": "iba", "qb": "qba"}))
    used = set()
    for label, cell, nets in blocks:
        ports = subckt_ports(paths, cell)
        lines.append(instance(label, cell, ports, nets, known))
        used |= {nets.get(port, port) for port in ports}
    lines += ["xbi  ia  i  en_osc vdd 0 outbuf",
              "xbq  qa  q  en_osc vdd 0 outbuf",
              "xbib iba ib en_osc vdd 0 outbuf",
              "xbqb qba qb en_osc vdd 0 outbuf",
              "xbd  ia  clkdiv en_osc vdd 0 outbuf",
              "Ngate_p clkin clkdiv vdd vdd pmos_lvt l=20n nfin=2",
              "Ngate_n clkin clkdiv 0 0 nmos_lvt l=20n nfin=2",
              "Cli i 0 20f", "Clq q 0 20f", "Clib ib 0 20f", "Clqb qb 0 20f",
              "* kit diodes take the pump's tail and unit currents",
              "Nitail itail itail 0 0 nmos_lvt l=20n nfin=4",
              "Niunit iunit iunit 0 0 nmos_lvt l=20n nfin=4"]
    loaded = ["inj_p", "inj_n", "ia", "qa", "iba", "qba", "clkdiv", "clkin", "vc1", "vctrl"]
    loaded += sorted(net for net in outputs if net in used)
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in loaded]
    lines.append(f".ic v(xvco.{RING_HELD})=0")
    lines += [".control", f"tran 0.5p {stop:.4e} 0 {RING_MAX_STEP:.3e}",
              f"wrdata {data} " + " ".join(f"v({probe})" for probe in RING_PROBES),
              f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Loop runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class LoopSetup:
    """Codes, preset and timing of one loop run. Reference, detector enable
    and precharge release left at NEVER are placed later by a session."""

    band: int
    modulus: float
    range_code: int = 4
    vctrl: float = 0.0           # preset by initial condition, when not precharged
    precharge_code: int = -1     # ladder code held by the follower until release
    icp_code: int = 20
    phi0: float = 0.0            # model only: divider phase at time zero
    first_ref: float = NEVER     # centre of the first reference edge
    release: float = NEVER       # detector enable and precharge end


CORE_NETS = {"ref", "p2", "p1", "p0", "en", "en_osc", "byp", "en_pump", "en_pfd", "pre_en", "cmp_clk", "win_hi", "win_lo",
             "cmp_out", "fdiv", "i", "q", "ib", "qb", "vdd", "0", "boost"}


def settle_core(corner, divider="gieclk_model_divider"):
    """Detector, pump, filter and bias in transistors around the fitted
    oscillator of model/settle_core.sp, wired by port name."""
    paths = cell_paths(corner)
    internal = {"up", "upb", "dn", "dnb", "vp", "vc1", "vctrl", "iunit", "itail", "iring", "vlo", "vhi", "pre_lvl",
                "vss"}
    outer = ["ref", "p2", "p1", "p0", *code_bits("icp", 0), *code_bits("lvl", 0), "en", "en_pump", "en_pfd",
             "pre_en", "cmp_clk", "boost", "win_hi", "win_lo", "cmp_out", "fdiv", "vdd", "vss"]
    known = internal | set(outer) | set(TAPS)
    pump_ports = subckt_ports(paths, "chargepump")
    lines = [f".subckt gieclk_settle_core {' '.join(outer)}",
             instance("xbias", "bias", subckt_ports(paths, "bias"), {}, known),
             instance("xtapsel", "tapsel", subckt_ports(paths, "tapsel"), {"tap0": "vlo", "tap31": "vhi"}, known),
             instance("xpfd", "pfd", subckt_ports(paths, "pfd"), {"en": "en_pfd"}, known),
             instance("xpump", "chargepump", pump_ports, {"en": "en_pump", "cmp_ref": "pre_lvl"}, known),
             instance("xfilter", "loopfilter", subckt_ports(paths, "loopfilter"), {}, known),
             f"xosc vctrl p2 p1 p0 fdiv vdd vss {divider}",
             "* the ring's current input, an NMOS diode as in the ring",
             "Nring iring iring vss vss nmos_lvt l=60n nfin=8"]
    if "itail" not in pump_ports:
        lines.append("Ntail itail itail vss vss nmos_lvt l=60n nfin=2")
    wired = ("iunit", "itail", "iring", "vlo", "vhi", "pre_lvl", "up", "upb", "dn", "dnb",
             "vp", "vc1", "vctrl")
    lines += [f"Cw_{net} {net} vss {{0.15f*wire_scale}}" for net in wired]
    lines.append(".ends gieclk_settle_core")
    return lines, outer


def loop_deck(corner, setup, model=None, control=(), tolerances=TOLERANCES, sine=False):
    """The loop with every block in transistors, or with the fitted ring and
    dividers when model holds the ring polynomial (c0..c3 around v0). Without
    control lines the deck has no control block, and a session runs it. sine
    takes the sine stand-in of model/settle_core.sp for the fitted divider."""
    title = "loop, fitted ring and dividers" if model else "loop, every block in transistors"
    lines = preamble(title, corner, model=bool(model), tolerances=tolerances)
    controls = code_bits("icp", setup.icp_code) | code_bits("lvl", max(setup.precharge_code, 0))
    controls |= {"en": 1, "cmp_clk": 0, "en_pump": 1, "boost": 0}
    if not model:
        controls["byp"] = 0
    precharge = setup.precharge_code >= 0
    lines.append(step_source("pre_en", corner, setup.release, falling=True) if precharge else "Vpre_en pre_en 0 0")
    lines.append(step_source("en_pfd", corner, setup.release))
    lines += reference(corner, setup.first_ref)
    if model:
        core, outer = settle_core(corner, "gieclk_model_divider_sine" if sine else "gieclk_model_divider")
        lines += core
        lines += statics(corner, controls)
        card = " ".join(f"{key}={value:.8g}" for key, value in model.items()) + f" vdd={corner.vdd:.4f} phi0={setup.phi0:.6f}"
        if sine:
            lines.append(f".model gieclk_osc_sine_fit gieclk_osc {card}")
        else:
            lines.append(f".model gieclk_osc_fit gieclk_osc_edge {card} fcentre={FREF:.6g}")
        lines.append("xcore " + " ".join("0" if port == "vss" else port for port in outer) + " gieclk_settle_core")
    else:
        ports = subckt_ports(cell_paths(corner), "gieclk_core")
        controls |= code_bits("band", setup.band)
        if "range2" in ports:
            controls |= code_bits("range", setup.range_code, 3)
        lines += statics(corner, controls)
        lines.append(step_source("en_osc", corner, 50e-12))
        lines.append(instance("xcore", "gieclk_core", ports, {"vss": "0"}, CORE_NETS | set(controls)))
        lines += ["Cli i 0 20f", "Clq q 0 20f", "Clib ib 0 20f", "Clqb qb 0 20f"]
    lines += ["Cw_ref ref 0 {0.15f*wire_scale}", "Cw_fdiv fdiv 0 {0.15f*wire_scale}"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("p2", "p1", "p0")]
    lines += mash(corner, setup.modulus, "fdiv", reset_release=1e-9)
    if not precharge:
        preset = f"v(xcore.vp)={setup.vctrl:.6f} v(xcore.vc1)={setup.vctrl:.6f} v(xcore.vctrl)={setup.vctrl:.6f}"
        # The held divide-by-2 leaves the transistor deck's operating point
        # near singular at ff, and the held preset alone did not converge
        # there. The same values as a nodeset start Newton from them.
        if not model:
            lines.append(f".nodeset {preset}")
        lines.append(f".ic {preset}")
    if control:
        lines += [".control", *control, f"echo {DONE}", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def loop_probes(model):
    """Probe names and the vectors that wrdata writes for them."""
    names = ["ref", "fdiv", "vctrl", "vc1", "pa2", "pa1", "pa0"]
    vectors = ["v(ref)", "v(fdiv)", "v(xcore.vctrl)", "v(xcore.vc1)", "v(pa2)", "v(pa1)", "v(pa0)"]
    if not model:
        names += ["clkdiv", "inj_p", "i"]
        vectors += ["v(xcore.clkdiv)", "v(xcore.inj_p)", "v(i)"]
    return names, vectors
