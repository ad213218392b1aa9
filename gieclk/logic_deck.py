# ==============================================================================
#  logic_deck.py - deck of the logic in d_cosim around the loop model
# ==============================================================================

import dataclasses
import pathlib

from .decks import FRACTION_BITS, FREF, TREF, bits
from .loopgain import read_filter
from .ngspice import DONE

VDD           = 0.7
FIRST_EDGE    = 2e-9
RESET_RELEASE = 9e-9
MAX_STEP      = 0.5e-9
PRINT_STEP    = 10e-9

# The first reference edge after the reset release is cycle 0 of the log.
CYCLE_ZERO    = 10e-9

# Register indices of the wrapper, address over four
CONTROL, M_INT, M_FRAC, OVERRIDE, DRIFT = range(5)
ENABLE, STANDBY, SPREAD = 1, 2, 4

# Wrapper vectors, most significant bit first
SOURCE_BITS = ["s_write", "s_index2", "s_index1", "s_index0"] + [f"s_data{index}" for index in range(19, -1, -1)]
COSIM_INPUTS = ([f"s_data{index}" for index in range(19, -1, -1)] + ["s_index2", "s_index1", "s_index0", "s_write"]
                + ["d_cmp", "d_winlo", "d_winhi", "d_rstn", "d_fdiv", "d_ref"])
CODE_NAMES = (["band4", "band3", "band2", "band1", "band0", "range2", "range1", "range0"]
              + ["icp4", "icp3", "icp2", "icp1", "icp0", "lvl4", "lvl3", "lvl2", "lvl1", "lvl0"]
              + ["en_osc", "byp", "en_div", "en_pfd", "pre_en", "boost"])
COSIM_OUTPUTS = [f"d_{name}" for name in CODE_NAMES] + ["d_p2", "d_p1", "d_p0"]

# Register write slot: the request rises after the data and falls well
# after the wrapper has sampled it on two reference edges.
WRITE_SETUP   = 2 * TREF
WRITE_HOLD    = 10 * TREF
WRITE_SLOT    = 16 * TREF

FILTER_PATH   = pathlib.Path(__file__).resolve().parents[1] / "analog" / "loopfilter.sp"

# Divider clock cycles from the rise of en to the first fdiv edge at modulus
# 8 (benches/mmd_count.sp at 3.52 GHz, tt, schematic). The model's divider
# takes its first edge this much short of one whole divider cycle.
FIRST_EDGE_CYCLES = 7.83


def cycle_time(cycle):
    """Time of the reference edge that the log numbers cycle."""
    return CYCLE_ZERO + cycle * TREF


def modulus_words(modulus):
    """(m_int, m_frac) register values of a divider ratio."""
    integer = int(modulus)
    fraction = round((modulus - integer) * (1 << FRACTION_BITS))
    if fraction == 1 << FRACTION_BITS:
        integer, fraction = integer + 1, 0
    return integer, fraction


@dataclasses.dataclass
class Run:
    """One transient of the logic around the model."""

    name: str
    stop: float
    writes: list                     # (time, index, data)
    drift: list = dataclasses.field(default_factory=lambda: [(0.0, 1.0)])
    averages: dict = dataclasses.field(default_factory=dict)    # {name: (node, begin, end)}
    gain: float = 1.0
    stray: list = dataclasses.field(default_factory=lambda: [(0.0, 1.0)])   # vctrl share after calibration
    native: bool = False             # waveform at the simulator's own time points
    start: float = None              # divider release to first edge past a whole cycle, s
    bypass_falls: int = 2            # falls of the analog bypass line to time


def start_delay(modulus):
    """Time by which the divider's first edge after its release passes one
    whole divider cycle, at M (negative: it comes early)."""
    return (FIRST_EDGE_CYCLES - 8) / (modulus * FREF)


def start_writes(modulus, control=ENABLE, time=40e-9):
    """Writes that start the loop at M: enable falls, M is written, and enable
    rises again, one slot each. The start-up that follows reset has taken
    M = 12 already, so a new M needs a new start."""
    integer, fraction = modulus_words(modulus)
    return [(time, CONTROL, 0), (time + WRITE_SLOT, M_INT, integer),
            (time + 2 * WRITE_SLOT, M_FRAC, fraction), (time + 3 * WRITE_SLOT, CONTROL, control)]


# ------------------------------------------------------------------------------
#  Source file
# ------------------------------------------------------------------------------

def source_text(writes):
    """d_source vectors of the write request, index and data."""
    events = []
    for time, index, data in writes:
        if not 0 <= data < 1 << 20 or not 0 <= index < 8:
            raise ValueError(f"write of {data} to index {index} does not fit the wrapper")
        events += [(time, {"index": index, "data": data}), (time + WRITE_SETUP, {"write": 1}),
                   (time + WRITE_HOLD, {"write": 0})]
    events.sort(key=lambda event: event[0])
    for (first, _), (second, _) in zip(events, events[1:]):
        if second - first < 1e-12:
            raise ValueError(f"source events at {first:.4e} and {second:.4e} s overlap")
    state = {"write": 0, "index": 0, "data": 0}
    lines = [source_line(0.0, state)]
    for time, change in events:
        state |= change
        lines.append(source_line(time, state))
    return "\n".join(lines) + "\n"


def source_line(time, state):
    values = [state["write"]] + bits(state["index"], 3) + bits(state["data"], 20)
    return f"{time:.12e} " + " ".join(f"{value}s" for value in values)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def filter_parts(text):
    """R1, C1, C2, R3 and C3 of the loop filter subcircuit, at unit scales."""
    network = read_filter(text, 1.0, 1.0)
    return {name: network.value(name) for name in ("R1", "C1", "C2", "R3", "C3")}


def pwl_text(points):
    if not points or points[0][0] != 0.0 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("a PWL source needs points from time zero in rising time")
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def deck_text(run, fit, cosim, data, parts=None):
    """Deck of one run. fit holds the loop model's ring parameters, parts the
    filter's elements (by default those of analog/loopfilter.sp)."""
    parts = parts or filter_parts(FILTER_PATH.read_text())
    drift, stray = pwl_text(run.drift), pwl_text(run.stray)
    start = start_delay(12.0) if run.start is None else run.start
    values = fit | {"gain": run.gain, "start": start}
    parameters = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    half = VDD / 2
    lines = [
        "* logic bench: gieclk_logic in d_cosim around the loop model (python -m gieclk.logic_bench)",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        ".param res_scale=1 cap_scale=1 wire_scale=1",
        "",
        "* Clock, reset and drift",
        f"Vref ref 0 pulse(0 {VDD} {FIRST_EDGE - 5e-12:.6e} 10p 10p {TREF / 2 - 10e-12:.6e} {TREF:.6e})",
        f"Vrst rst 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 20e-12:.6e} {VDD})",
        f"Vdrift drift 0 pwl({drift})",
        f"Vstray stray 0 pwl({stray})",
        "",
        "* Bridges and gates",
        f".model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        f".model bridge_out dac_bridge out_low=0 out_high={VDD} out_undef=0 t_rise=20p t_fall=20p",
        f".model bridge_modulus dac_bridge out_low=0 out_high={VDD} out_undef=0 t_rise=2p t_fall=2p",
        ".model gate_or d_or rise_delay=1p fall_delay=1p",
        ".model latch d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
        f".model bench_source d_source input_file=\"{run.name}_source.txt\"",
        f".model logic_model d_cosim simulation=\"{cosim}\" delay=1p",
        "",
        "* Register writes",
        "a_source [" + " ".join(SOURCE_BITS) + "] bench_source",
        "",
        "* Logic",
        "a_in [ref rst win_hi win_lo cmp_out fdiv_wave] [d_ref d_rstn d_winhi d_winlo d_cmp d_fdiv_model] bridge_in",
        "a_fdiv [d_fdiv_model d_late d_runt] d_fdiv gate_or",
        "",
        "* A late fdiv edge 1 to 3 ns and a 20 ps runt 6 ns after the divider is disabled",
        *(f"a_hold_{name} d_en_div d_en_{name} hold_{name}" for name in ("1n", "3n", "6n", "6n02")),
        *(f".model hold_{name} d_buffer rise_delay=1p fall_delay={delay}"
          for name, delay in (("1n", "1n"), ("3n", "3n"), ("6n", "6n"), ("6n02", "6.02n"))),
        "a_late_n d_en_1n d_en_1n_n invert",
        "a_runt_n d_en_6n d_en_6n_n invert",
        "a_late [d_en_1n_n d_en_3n] d_late gate_and",
        "a_runt [d_en_6n_n d_en_6n02] d_runt gate_and",
        ".model invert d_inverter rise_delay=1p fall_delay=1p",
        ".model gate_and d_and rise_delay=1p fall_delay=1p",
        "a_logic [" + " ".join(COSIM_INPUTS) + "] [" + " ".join(COSIM_OUTPUTS) + "] logic_model",
        "a_out [" + " ".join(f"d_{name}" for name in CODE_NAMES) + "] [" + " ".join(CODE_NAMES) + "] bridge_out",
        "a_modulus [d_pl2 d_pl1 d_pl0] [p2 p1 p0] bridge_modulus",
        "",
        "* The divider takes its modulus one cycle after the logic sets it",
        *(f"a_latch{bit} d_p{bit} d_fdiv d_zero d_zero d_pl{bit} d_pl{bit}_n latch" for bit in (2, 1, 0)),
        "a_zero d_zero zero_source",
        ".model zero_source d_pulldown",
        "",
        "* Ring, divider, detector, pump, follower and comparators",
        f".model loop_fit gieclk_loop_model {parameters} vdd={VDD}",
        "Nloop range2 range1 range0 band4 band3 band2 band1 band0 p2 p1 p0 " + " ".join(CODE_NAMES[8:18])
        + " en_osc en_div en_pfd pre_en boost drift stray vp vc1 vctrl r1mid fdiv_wave fout win_hi win_lo cmp_out"
        + " loop_fit",
        "",
        "* Filter of analog/loopfilter.sp, R1 in two halves",
        f"R1a vp r1mid {{{parts['R1'] / 2:.6g}*res_scale}}",
        f"R1b r1mid vc1 {{{parts['R1'] / 2:.6g}*res_scale}}",
        f"C1 vc1 0 {{{parts['C1']:.6g}*cap_scale}}",
        f"C2 vp 0 {{{parts['C2']:.6g}*cap_scale}}",
        f"R3 vp vctrl {{{parts['R3']:.6g}*res_scale}}",
        f"C3 vctrl 0 {{{parts['C3']:.6g}*cap_scale}}",
        *(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("vp", "vc1", "vctrl", "r1mid")),
        "",
        "* The loop model has no feed filter, so the bypass drives its wire alone",
        "Cw_byp byp 0 {0.15f*wire_scale}",
        "",
        ".control",
        "save v(fout) v(vctrl) v(byp)",
        f"tran {PRINT_STEP:.3e} {run.stop:.6e} 0 {MAX_STEP:.3e}",
    ]
    for number in range(1, run.bypass_falls + 1):
        lines.append(f"meas tran byp_fall{number} when v(byp)={half} fall={number}")
    for name, (node, begin, end) in run.averages.items():
        lines.append(f"meas tran {name} avg v({node}) from={begin:.6e} to={end:.6e}")
    if not run.native:
        lines.append("linearize v(fout) v(vctrl)")
    lines += [f"wrdata {data} v(fout) v(vctrl)", f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"
