# ==============================================================================
#  icarus.py - run an Icarus or Verilator testbench, read its rows
# ==============================================================================

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
DIVIDER_DOMAIN = ["gieclk_sync.sv", "gieclk_clock_gate.sv", "gieclk_spread.sv",
                  "gieclk_mash.sv", "gieclk_divider_domain.sv"]


class SimulationError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise SimulationError(f"{name} is not on the path")
    return found


def compile_bench(bench, sources, folder, timeout=120):
    """Compile a testbench with the given RTL files into folder/bench.vvp."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bench.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(bench)]
    command += [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def verilate_bench(bench, sources, top, folder, timeout=600):
    """Build a testbench with Verilator into an executable in folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", top, "--Mdir", str(folder / "obj_dir"), str(bench)]
    command += [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    image = folder / "obj_dir" / f"V{top}"
    if done.returncode != 0 or not image.is_file():
        raise SimulationError(f"verilator failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return image


def run_bench(image, plusargs, timeout=300):
    """Run a compiled bench (an Icarus .vvp image or a Verilator executable)
    and return the text of its output."""
    image = pathlib.Path(image)
    command = [tool("vvp"), "-n", str(image)] if image.suffix == ".vvp" else [str(image)]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0:
        raise SimulationError(f"{image.name} exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr}")
    return done.stdout


def read_rows(text, fields):
    """Rows of a bench output as (tag, integers) pairs.

    Each row line reads 'ROW tag value ...' with the given number of values,
    and the output ends in 'DONE n' with n the number of rows. An unknown
    value, a short row or a missing end fails.
    """
    rows = []
    closed = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("ROW", "DONE"):
            continue
        if closed is not None:
            raise SimulationError(f"output after the end line: {line!r}")
        if words[0] == "DONE":
            if len(words) != 2 or not words[1].isdigit():
                raise SimulationError(f"unreadable end line: {line!r}")
            closed = int(words[1])
            continue
        if len(words) != fields + 2:
            raise SimulationError(f"row with {len(words) - 2} values, not {fields}: {line!r}")
        try:
            values = [int(word) for word in words[2:]]
        except ValueError:
            raise SimulationError(f"unknown or unreadable value: {line!r}") from None
        rows.append((words[1], values))
    if closed is None:
        raise SimulationError("output ends without its end line")
    if closed != len(rows):
        raise SimulationError(f"end line counts {closed} rows, {len(rows)} were read")
    return rows
