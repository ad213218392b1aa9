# ==============================================================================
#  ngspice.py - batch ngspice runs in a work folder
# ==============================================================================

import os
import pathlib
import re
import subprocess
import time

DONE = "GIECLK_RUN_DONE"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|could not find|undefined parameter|"
                   r"too (few|many) parameters", re.I | re.M)


TRAN = re.compile(r"(?m)^(tran\s+\S+\s+\S+\s+0\s+)(\S+)")

# step limit of a repeated run against the stalled one
STEP_CUT = 0.8


def cut_step_limits(text, factor=STEP_CUT):
    """The deck with the step limit of every tran line cut by factor, so
    that each point of a multi-point deck is repeated alike."""
    return TRAN.sub(lambda match: match.group(1) + f"{float(match.group(2)) * factor:.4e}", text)


def wait_with_cpu(process):
    """Exit code and CPU seconds of one child, from its own resource usage."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


class SimulationError(Exception):
    """An ngspice run that crashed, stopped early or printed an error."""

    def __init__(self, text, stalled=False):
        super().__init__(text)
        self.stalled = stalled


class Runner:
    """Runs decks in one folder, with one thread each and the project's device libraries."""

    def __init__(self, folder, osdi=()):
        self.folder = pathlib.Path(folder)
        self.timings = {}
        self.cpu = {}
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                 f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
        lines += [f"osdi {pathlib.Path(path).resolve()}" for path in osdi]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, text, attempts=5):
        """Write NAME.sp, run it, and return the log. The deck's control block
        must echo DONE as its last act, so a run that stopped early is caught.

        The kit's compiled transistors can stop a run with "timestep too small"
        at an edge, at a point that moves with the step limit. Such a run is
        repeated with the limit cut by a fifth, at most attempts times, and
        every repeat is printed. The log of each stopped attempt is kept.
        """
        for attempt in range(attempts):
            try:
                return self._run_once(name, text)
            except SimulationError as error:
                limited = TRAN.search(text)
                if not error.stalled or not limited or attempt == attempts - 1:
                    raise
                step = float(limited.group(2)) * STEP_CUT
                stopped = self.folder / f"{name}.log"
                stopped.replace(self.folder / f"{name}.stopped{attempt + 1}.log")
                print(f"note: {name} stopped on 'timestep too small'; repeated with a {step * 1e12:.2f} ps step limit", flush=True)
                text = cut_step_limits(text)
        raise AssertionError("unreachable")

    def _run_once(self, name, text):
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        start = time.monotonic()
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                       stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            returncode, cpu = wait_with_cpu(process)
        seconds = time.monotonic() - start
        text = log.read_text(errors="replace")
        if match := ERROR.search(text):
            raise SimulationError(f"{deck}: '{match.group(0).strip()}', see {log}", "timestep too small" in text.lower())
        if returncode != 0:
            raise SimulationError(f"{deck}: ngspice exit code {returncode}, see {log}")
        if DONE not in text:
            raise SimulationError(f"{deck}: the run did not reach its end, see {log}")
        # Wall time, since batch ngspice prints no analysis time.
        rows = [int(value) for value in re.findall(r"No. of Data Rows : (\d+)", text)]
        self.timings[name] = (sum(rows), seconds)
        self.cpu[name] = cpu
        return text

    def run_all(self, decks):
        """Run {name: text} side by side, one ngspice process each."""
        from concurrent.futures import ThreadPoolExecutor

        with ThreadPoolExecutor(max(1, len(decks))) as pool:
            futures = {name: pool.submit(self.run, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}

    def path(self, name):
        return self.folder / name

    def drive(self, name, text, procedure, max_step, attempts=5):
        """Run procedure(session, max_step) on a pipe-mode session of the deck.

        A session that stops on "timestep too small" is started again from the
        beginning with the step limit cut by a fifth, as run() does.
        """
        for attempt in range(attempts):
            session = Session(self, name, text)
            try:
                result = procedure(session, max_step)
                session.close()
                return result
            except SimulationError as error:
                session.kill()
                if not error.stalled or attempt == attempts - 1:
                    raise
                stopped = self.folder / f"{name}.log"
                stopped.replace(self.folder / f"{name}.stopped{attempt + 1}.log")
                max_step *= STEP_CUT
                print(f"note: {name} stopped on 'timestep too small'; repeated with a {max_step * 1e12:.2f} ps step limit", flush=True)
        raise AssertionError("unreachable")


class Session:
    """One ngspice process in pipe mode, driven a command at a time.

    A transient can be stopped at a time, read, altered and resumed, which is
    how the loop runs place their reference and stop once settled. The deck
    must hold no control block.
    """

    POINTS = re.compile(r"length\(time\)\s*=\s*([0-9.eE+]+)")

    def __init__(self, runner, name, text):
        self.runner, self.name, self.count = runner, name, 0
        deck = runner.folder / f"{name}.sp"
        deck.write_text(text)
        self.log = open(runner.folder / f"{name}.log", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(runner.folder), OMP_NUM_THREADS="1")
        self.start = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=runner.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(f"source {deck.name}")

    def command(self, *lines):
        """Send lines, wait until ngspice has done them, and return what it printed."""
        self.count += 1
        marker = f"{DONE}_{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {marker}")))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice has ended, see {self.log.name}") from None
        printed = []
        for line in self.process.stdout:
            if line.lstrip().startswith("Reference value"):
                continue
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"{self.name}: ngspice ended during '{lines[0]}', see {self.log.name}")
        self.log.flush()
        text = "".join(printed)
        if match := ERROR.search(text):
            raise SimulationError(f"{self.name}: '{match.group(0).strip()}' during '{lines[0]}', see {self.log.name}",
                                  "timestep too small" in text.lower())
        return text

    def points(self):
        found = self.POINTS.search(self.command("print length(time)"))
        if not found:
            raise SimulationError(f"{self.name}: no time vector to count, see {self.log.name}")
        return int(float(found.group(1)))

    def close(self):
        """Quit and record points, wall and CPU seconds of the run."""
        points = self.points()
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.log.write(line)
        returncode, cpu = wait_with_cpu(self.process)
        self.log.close()
        if returncode != 0:
            raise SimulationError(f"{self.name}: ngspice exit code {returncode}, see {self.log.name}")
        self.runner.timings[self.name] = (points, time.monotonic() - self.start)
        self.runner.cpu[self.name] = cpu

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()
