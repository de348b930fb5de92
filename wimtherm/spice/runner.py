# ---------------------------------------------------------------------------
# runner.py   one ngspice process per call, values from labelled lines
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from wimtherm import kit

NGSPICE = "ngspice"
LABEL   = "result"
END     = "end_of_run"

# Bound on one ngspice process, so that a hung run fails instead of blocking a bench, the
# study or a test. The slowest bench run (sampled_load through all five phases) takes about
# 21 s of CPU on the extracted netlist, so 600 s leaves room for a loaded machine.
TIMEOUT_S = 600

LABELLED = re.compile(rf"^{LABEL}_(\w+) = (.*)$")

# Any of these in the log voids the run, whatever ngspice's exit code. The warnings of a
# failed step on the way to an operating point (singular matrix, dynamic or true gmin
# stepping, source stepping) are left out, because ngspice goes on to the next method and
# reports an error and an aborted analysis only when the last one fails. A transient
# operating point voids the run as well, because its end state need not be a DC solution.
FATAL = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"\berror\b",
    r"aborted",
    r"no such (vector|variable)",
    r"not available or has zero length",
    r"timestep too small",
    r"iteration limit",
    r"could not find",
    r"unknown (subckt|model|device|parameter)",
    r"\bfatal\b",
    r"transient op started",
)]


class SimulationError(RuntimeError):
    def __init__(self, message, lines=()):
        self.lines = list(lines)
        detail = "\n".join(f"    {line}" for line in self.lines[-40:])
        super().__init__(message + (f"\n{detail}" if detail else ""))


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def spiceinit(kit_name=kit.KIT_NAME):
    """The kit's .spiceinit with one thread per run."""
    source = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise kit.KitError(f"{source} is missing")
    return source.read_text().rstrip() + "\nset numdgt=12\nset num_threads=1\n"


def echo(name, expression):
    """Control lines that print one labelled value.

    The value goes through a vector and print, because echo keeps only six significant
    digits (1 uV on a VBE, about 0.003 C in a reading) while print follows numdgt.
    """
    vector = f"{LABEL}_{name}".lower()
    return f"let {vector} = {expression}\nprint {vector}"


def end_line():
    return echo(END, "1")


def simulator():
    path = shutil.which(NGSPICE)
    if path is None:
        raise SimulationError(f"{NGSPICE} is not on PATH")
    return path


def run(deck, folder, name="run"):
    """Run one deck in its own folder and return its labelled values as floats."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck_path = folder / f"{name}.spice"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if log_path.exists():
        log_path.unlink()

    environment = dict(os.environ, PDK=kit.KIT_NAME, OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run([simulator(), "-b", deck_path.name, "-o", log_path.name],
                                   cwd=folder, env=environment, capture_output=True, text=True,
                                   timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice did not finish within {TIMEOUT_S} s") from None
    if not log_path.is_file():
        raise SimulationError(f"{name}: ngspice wrote no log (exit {completed.returncode})",
                              (completed.stdout + completed.stderr).splitlines())
    lines = log_path.read_text(errors="replace").splitlines()
    values = parse(lines, name)
    if completed.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {completed.returncode}", lines)
    return values


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

def parse(lines, name="run"):
    """Labelled values of a log; any fatal line, a garbled value or a missing end fails."""
    fatal = [line for line in lines if any(pattern.search(line) for pattern in FATAL)]
    if fatal:
        raise SimulationError(f"{name}: the log reports a failure", fatal + ["--- log ---"] + lines)

    values = {}
    for line in lines:
        line = line.strip()
        match = LABELLED.match(line)
        if not match:
            if line.startswith(LABEL + "_") or line.startswith(LABEL + " "):
                raise SimulationError(f"{name}: unparsed labelled line: {line!r}", lines)
            continue
        label, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name}: {label} has no number ({text.strip()!r})", lines) from None
        if not math.isfinite(value):
            raise SimulationError(f"{name}: {label} is not finite ({text.strip()})", lines)
        if label in values:
            raise SimulationError(f"{name}: {label} is printed twice", lines)
        values[label] = value

    if values.pop(END, None) != 1:
        raise SimulationError(f"{name}: the log ends before the last labelled line (truncated run)", lines)
    return values
