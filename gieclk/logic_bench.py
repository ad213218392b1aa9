# ==============================================================================
#  logic_bench.py - reset test of the logic in Icarus
# ==============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from gieclk import icarus

BENCH = icarus.ROOT / "benches" / "logic_reset_tb.sv"
TOP = "logic_reset_tb"

# Sequencer states that the run must pass through: track, standby and wake.
REQUIRED_STATES = (6, 9, 10)

UNKNOWN_LINE = re.compile(r"UNKNOWN (\w+) (\d+) (\d+)")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Output of the testbench
# ------------------------------------------------------------------------------

def read_unknowns(text):
    """(unknown bits, samples, visited-state mask) from the testbench output.

    Every UNKNOWN line names one output bit; a bit named twice counts once.
    The output must end in VISITED, SAMPLES and END lines, and any other line
    of the bench's own vocabulary that does not parse fails the read.
    """
    unknown = set()
    samples = None
    visited = None
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("UNKNOWN", "SAMPLES", "VISITED", "END"):
            continue
        if ended:
            raise BenchError(f"output after the end line: {line!r}")
        if words[0] == "UNKNOWN":
            match = UNKNOWN_LINE.fullmatch(line.strip())
            if match is None:
                raise BenchError(f"unreadable unknown line: {line!r}")
            unknown.add((match.group(1), int(match.group(2))))
        elif words[0] == "END":
            if len(words) != 1:
                raise BenchError(f"unreadable end line: {line!r}")
            ended = True
        else:
            if len(words) != 2 or not words[1].isdigit():
                raise BenchError(f"unreadable line: {line!r}")
            if words[0] == "SAMPLES":
                samples = int(words[1])
            else:
                visited = int(words[1])
    if not ended or samples is None or visited is None:
        raise BenchError("output ends before the testbench finished")
    if samples == 0:
        raise BenchError("no output was sampled")
    return unknown, samples, visited


def missing_states(visited):
    return [state for state in REQUIRED_STATES if not visited >> state & 1]


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def run(rtl, folder):
    """Compile the RTL in folder rtl with the testbench and run it."""
    rtl = pathlib.Path(rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    command = [icarus.tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(rtl),
               "-s", TOP, "-o", str(image), str(BENCH)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    text = icarus.run_bench(image, {}, timeout=600)
    (folder / "run.log").write_text(text)
    return read_unknowns(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset test of gieclk_logic in Icarus")
    parser.add_argument("--rtl", default=str(icarus.RTL), help="folder of the RTL under test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR, else a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.folder:
            unknown, samples, visited = run(arguments.rtl, arguments.folder)
        else:
            with tempfile.TemporaryDirectory(prefix="gieclk_logic_") as folder:
                unknown, samples, visited = run(arguments.rtl, folder)
    except (BenchError, icarus.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, position in sorted(unknown):
        print(f"unknown output bit: {name}[{position}]")
    print(f"reset_samples = {samples}")
    print(f"reset_unknowns = {len(unknown)}")

    absent = missing_states(visited)
    if absent:
        print(f"logic bench failed: the run never reached states {absent}", file=sys.stderr)
        return 1
    if unknown:
        print("logic bench failed: outputs unknown after reset", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
