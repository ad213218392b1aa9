# ==============================================================================
#  decks.py - ngspice decks of the ring fit and the loop runs
# ==============================================================================

import dataclasses

from .ngspice import DONE

FREF = 250e6
TREF = 1 / FREF
FRACTION_BITS = 20


@dataclasses.dataclass
class Corner:
    """The conditions a bench runs at, and where its netlists are."""

    name: str
    vdd: float
    header: str
    netlist: str
    root: str


def bits(value, width):
    """Most significant bit first."""
    return [(value >> index) & 1 for index in reversed(range(width))]


def level(bit, corner):
    return f"{corner.vdd:.4f}" if bit else "0"


# ------------------------------------------------------------------------------
#  Shared pieces
# ------------------------------------------------------------------------------

def preamble(title, corner, model=False):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {corner.root}/analog/gieclk_core.sp"]
    if model:
        lines.append(f".include {corner.root}/model/settle_core.sp")
    lines += [".options method=trap reltol=1e-4 rshunt=1e9", f"Vdd vdd 0 {corner.vdd:.4f}",
              "* Bench clock driver, a kit inverter pair; the sources drive only its gates",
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


def code_bits(prefix, value, width=5):
    return {f"{prefix}{width - 1 - index}": bit for index, bit in enumerate(bits(value, width))}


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


def reference(corner, first_edge, name="ref"):
    """250 MHz through the bench driver; the source edge is centred on first_edge.

    A pulse source sets breakpoints at its corners, so every reference edge
    starts from a short step. Runs whose edges came from smooth sources
    stopped more often on the kit's transistors (failure log, 1.9).
    """
    return [f"V{name} {name}_src 0 pulse(0 {corner.vdd:.4f} {first_edge - 7.5e-12:.6e} 15p 15p "
            f"{TREF / 2 - 15e-12:.6e} {TREF:.6e})",
            f"x{name} {name}_src {name} vdd 0 bench_driver"]


def step_source(name, corner, time, falling=False):
    """A logic level that steps at time with a 20 ps edge."""
    start, end = (corner.vdd, 0) if falling else (0, corner.vdd)
    return f"V{name} {name} 0 pwl(0 {start:.4f} {time:.6e} {start:.4f} {time + 20e-12:.6e} {end:.4f})"


def control(run_lines, names, data):
    return [".control", *run_lines, f"wrdata {data} " + " ".join(names), f"echo {DONE}", ".endc", ".end"]


# ------------------------------------------------------------------------------
#  Ring and divide-by-2 bench
# ------------------------------------------------------------------------------

def ring_points(corner, points, stop, data_prefix):
    """Ring, divide-by-2, buffers and divider at fixed band and vctrl.

    points is a list of (band, vctrl). vctrl is driven through the filter's
    own R3 and C3 values by a DC source, as the filter would hold it.
    """
    lines = preamble("ring and divide-by-2 at fixed codes", corner)
    band = code_bits("band", points[0][0])
    lines += statics(corner, band | {"p2": 1, "p1": 0, "p0": 0})
    lines += [f"Vctl vctl_src 0 {points[0][1]:.5f}",
              "Rctl vctl_src vctrl 100",
              "Cctl vctrl 0 {0.25p*cap_scale}",
              step_source("en_osc", corner, 50e-12),
              "xvco  vctrl band4 band3 band2 band1 band0 en_osc inj_p inj_n vdd 0  vco",
              "xilfd inj_p inj_n vctrl band4 band3 band2 band1 band0 en_osc ia qa iba qba vdd 0  ilfd",
              "xbi  ia  i  en_osc vdd 0 outbuf",
              "xbq  qa  q  en_osc vdd 0 outbuf",
              "xbib iba ib en_osc vdd 0 outbuf",
              "xbqb qba qb en_osc vdd 0 outbuf",
              "xbd  ia  clkdiv en_osc vdd 0 outbuf",
              "xmmd clkdiv p2 p1 p0 en_osc fdiv vdd 0 mmd",
              "Cli i 0 20f", "Clq q 0 20f", "Clib ib 0 20f", "Clqb qb 0 20f",
              "Clf fdiv 0 2f",
              *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("inj_p", "inj_n", "ia", "qa", "iba", "qba", "clkdiv"))]
    run = []
    for index, (code, vctrl) in enumerate(points):
        for name, bit in code_bits("band", code).items():
            run.append(f"alter V{name} dc={level(bit, corner)}")
        run += [f"alter Vctl dc={vctrl:.5f}", f"tran 0.5p {stop:.4e} 0 2p",
                f"wrdata {data_prefix}{index}.txt v(inj_p) v(i) v(q) v(vctrl)"]
    lines += [".control", *run, f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Loop runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class LoopSetup:
    """Codes, preset and timing of one loop run."""

    band: int
    modulus: float
    vctrl: float = 0.0           # preset by initial condition, when not precharged
    precharge_code: int = -1     # ladder code held by the follower until release
    release: float = 0.0         # detector enable (and precharge end); the pump is on throughout
    first_ref: float = 2e-9      # centre of the first reference edge
    stop: float = 100e-9
    icp_code: int = 20
    pump_on: bool = True         # False keeps the detector off, so the pump never acts
    max_step: float = 2e-12
    phi0: float = 0.0            # model only: divider phase at time zero


def loop_deck(corner, setup, data, model=None):
    """The loop with every block in transistors, or with the fitted ring and
    dividers when model holds the ring polynomial (c0..c3 around v0)."""
    title = "loop, fitted ring and dividers" if model else "loop, every block in transistors"
    lines = preamble(title, corner, model=bool(model))
    controls = code_bits("icp", setup.icp_code) | code_bits("lvl", max(setup.precharge_code, 0))
    controls |= {"en": 1, "cmp_clk": 0}
    if not model:
        controls |= code_bits("band", setup.band)
    lines += statics(corner, controls)
    precharge = setup.precharge_code >= 0
    lines.append(step_source("pre_en", corner, setup.release, falling=True) if precharge else "Vpre_en pre_en 0 0")
    lines.append(f"Ven_pump en_pump 0 {corner.vdd:.4f}")
    lines.append(step_source("en_pfd", corner, setup.release) if setup.pump_on else "Ven_pfd en_pfd 0 0")
    lines += reference(corner, setup.first_ref)
    if model:
        lines.append(".model gieclk_osc_fit gieclk_osc " + " ".join(f"{key}={value:.8g}" for key, value in model.items())
                     + f" vdd={corner.vdd:.4f} phi0={setup.phi0:.6f}")
        lines.append("xcore ref p2 p1 p0 icp4 icp3 icp2 icp1 icp0 lvl4 lvl3 lvl2 lvl1 lvl0 en en_pump en_pfd pre_en "
                     "cmp_clk win_hi win_lo cmp_out fdiv vdd 0 gieclk_settle_core")
        probes = ["v(ref)", "v(fdiv)", "v(xcore.vctrl)", "v(pa2)", "v(pa1)", "v(pa0)"]
    else:
        lines.append(step_source("en_osc", corner, 50e-12))
        lines.append("xcore ref p2 p1 p0 band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 "
                     "lvl4 lvl3 lvl2 lvl1 lvl0 en en_osc en_pump en_pfd pre_en cmp_clk win_hi win_lo cmp_out "
                     "fdiv i q ib qb vdd 0 gieclk_core")
        lines += ["Cli i 0 20f", "Clq q 0 20f", "Clib ib 0 20f", "Clqb qb 0 20f"]
        probes = ["v(ref)", "v(fdiv)", "v(xcore.vctrl)", "v(pa2)", "v(pa1)", "v(pa0)", "v(xcore.clkdiv)"]
    lines += ["Cw_ref ref 0 {0.15f*wire_scale}", "Cw_fdiv fdiv 0 {0.15f*wire_scale}"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("p2", "p1", "p0")]
    lines += mash(corner, setup.modulus, "fdiv", reset_release=1e-9)
    if not precharge:
        lines.append(f".ic v(xcore.vp)={setup.vctrl:.6f} v(xcore.vc1)={setup.vctrl:.6f} v(xcore.vctrl)={setup.vctrl:.6f}")
    run = [f"tran 0.5p {setup.stop:.4e} 0 {setup.max_step:.3e}"]
    lines += control(run, probes, data)
    return "\n".join(lines) + "\n", probes
