"""ngspice runs, kit cells and edges shared by the loop and model benches."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR_LINE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector")
LOAD_LINE = re.compile(r"(?m)^Netlist (loading|parsing) time\s*=\s*(\S+)\s*$")

# the name that fail() prints, set by each bench
bench = "bench"


class Stopped(Exception):
    """A run refused or killed because another stage of the bench failed."""


def fail(message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: signoff sets it for a command bench")
    return value


# edges

def crossings(t, v, level):
    """Rising crossings of level, by linear interpolation between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v):
        raise ValueError("a waveform needs two samples or more, as many times as values")
    above = v >= level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# kit cells

def kit_cells(names, netlist):
    """The kit's subcircuits among names that the netlist's text does not define, as text."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.lower()))
    missing = [name for name in names if name.lower() not in defined]
    if not missing:
        return ""
    library = Path(env("PDK_ROOT"), KIT_LIBRARY)
    if not library.is_file():
        raise ValueError(f"no kit library at {library}")
    text = library.read_text()
    out = []
    for name in missing:
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text)
        if not match:
            raise ValueError(f"the kit has no {name}")
        out.append(match[0])
    return "\n".join(out) + "\n"


# logs

def log_errors(text):
    """The lines of an ngspice log that void its run."""
    return [line for line in text.split("\n") if ERROR_LINE.search(line)]


def load_seconds(text):
    """Netlist loading and parsing time from the rusage lines that every deck prints."""
    found = {kind: float(value) for kind, value in LOAD_LINE.findall(text)}
    if set(found) != {"loading", "parsing"}:
        raise ValueError("the log holds no netlist loading and parsing times")
    return found["loading"] + found["parsing"]


# decks and runs

def deck_text(title, includes, options, body):
    """A deck: its title, the includes, options and body. Every .control block of the body
    ends by printing the netlist's load times."""
    body = re.sub(r"(?im)^\.endc\b", "rusage netloadtime netparsetime\n.endc", body)
    return (f"* {title}\n" + "".join(f'.include "{p}"\n' for p in includes) + (options or "")
            + body + "\n.end\n")


class Runner:
    """ngspice in batch mode in one folder. Each launch is kept (name, wall seconds, load
    seconds) for the bench's count. A running process is listed so that stop() can end it."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.running = set()
        self.stopped = False
        self.launches = []

    def run(self, name, text):
        """Writes NAME.sp and runs it; the log's text, or ValueError when ngspice exits
        non-zero or the log holds an error line."""
        if self.stopped:
            raise Stopped(name)
        (self.folder / f"{name}.sp").write_text(text)
        log = self.folder / f"{name}.log"
        begin = time.monotonic()
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=out,
                                       stderr=subprocess.STDOUT)
            self.running.add(process)
            try:
                code = process.wait()
            finally:
                self.running.discard(process)
        if self.stopped:
            raise Stopped(name)
        text = log.read_text(errors="replace")
        try:
            load = load_seconds(text)
        except ValueError:
            load = float("nan")
        self.launches.append((name, time.monotonic() - begin, load))
        bad = log_errors(text)
        if code != 0 or bad:
            raise ValueError(f"ngspice failed in {name} ({log}): {bad[:3] or code}")
        return text

    def stop(self):
        self.stopped = True
        for process in list(self.running):
            process.kill()

    def report(self):
        """Launch count and times, for the bench's log."""
        wall = sum(w for _, w, _ in self.launches)
        load = sum(x for _, _, x in self.launches if x == x)
        lines = [f"{name}: {w:.1f} s wall, {x:.2f} s loading the netlist" for name, w, x in self.launches]
        return lines + [f"ngspice launches: {len(self.launches)}, {wall:.1f} s wall, {load:.1f} s loading"]
