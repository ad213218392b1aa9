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
                   r"too (few|many) parameters|singular matrix", re.I | re.M)


TRAN = re.compile(r"(?m)^(tran\s+\S+\s+\S+\s+0\s+)(\S+)")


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
                step = float(limited.group(2)) * 0.8
                stopped = self.folder / f"{name}.log"
                stopped.replace(self.folder / f"{name}.stopped{attempt + 1}.log")
                print(f"note: {name} stopped on 'timestep too small'; repeated with a {step * 1e12:.2f} ps step limit", flush=True)
                text = text[:limited.start(2)] + f"{step:.4e}" + text[limited.end(2):]
        raise AssertionError("unreachable")

    def _run_once(self, name, text):
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        start = time.monotonic()
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        seconds = time.monotonic() - start
        text = log.read_text(errors="replace")
        if match := ERROR.search(text):
            raise SimulationError(f"{deck}: '{match.group(0).strip()}', see {log}", "timestep too small" in text.lower())
        if done.returncode != 0:
            raise SimulationError(f"{deck}: ngspice exit code {done.returncode}, see {log}")
        if DONE not in text:
            raise SimulationError(f"{deck}: the run did not reach its end, see {log}")
        # Wall time, since batch ngspice prints no analysis time.
        rows = [int(value) for value in re.findall(r"No. of Data Rows : (\d+)", text)]
        self.timings[name] = (sum(rows), seconds)
        return text

    def run_all(self, decks):
        """Run {name: text} side by side, one ngspice process each."""
        from concurrent.futures import ThreadPoolExecutor

        with ThreadPoolExecutor(max(1, len(decks))) as pool:
            futures = {name: pool.submit(self.run, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}

    def path(self, name):
        return self.folder / name
