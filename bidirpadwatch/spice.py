# ==============================================================================
# spice.py   deck templates, ngspice runs and their results
# ==============================================================================

import functools
import math
import os
import re
import shutil
import subprocess
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .errors import InputError, SimulationError

NGSPICE = "ngspice"
LOG = "ngspice.log"
MEASURES = "measures.txt"

# Log text that voids a run, whatever the exit status
FAILURE_PATTERNS = (
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
)


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

class DeckTemplate(Template):
    """string.Template that leaves ngspice's $&vector references as written."""
    pattern = r"""
    \$(?:
      (?P<escaped>\$)                |
      (?P<named>[_a-z][_a-z0-9]*)    |
      {(?P<braced>[_a-z][_a-z0-9]*)} |
      (?P<invalid>(?!&))
    )
    """


@functools.lru_cache(maxsize=None)
def template_text(name):
    return resources.files("bidirpadwatch").joinpath("decks", name).read_text()


def number(value):
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def fill(name, values):
    """Fill a deck template; a placeholder without a value is an error, never blank."""
    text = template_text(name)
    try:
        return DeckTemplate(text).substitute({k: number(v) for k, v in values.items()})
    except KeyError as missing:
        raise ValueError(f"deck {name}: no value for placeholder {missing}") from None


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def environment(extra=None):
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    env.update(extra or {})
    return env


def ngspice_version():
    if shutil.which(NGSPICE) is None:
        raise InputError(f"{NGSPICE} is not on PATH")
    completed = subprocess.run([NGSPICE, "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    match = re.search(r"ngspice-\S+", completed.stdout)
    if completed.returncode != 0 or not match:
        raise InputError("ngspice did not report its version")
    return match.group(0)


def run_deck(folder, deck="deck.sp", env=None):
    """Run ngspice in batch mode in folder; return the log text and the run's CPU seconds.

    Raises SimulationError on a non-zero exit or on any failure text in the log.
    """
    folder = Path(folder)
    if shutil.which(NGSPICE) is None:
        raise SimulationError(folder / deck, "ngspice is not on PATH")
    process = subprocess.Popen(
        [NGSPICE, "-b", deck, "-o", LOG], cwd=folder, env=environment(env),
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log_path = folder / LOG
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += output
    check_log(folder / deck, log, process.returncode)
    return log, usage.ru_utime + usage.ru_stime


def check_log(deck, log, returncode):
    for pattern in FAILURE_PATTERNS:
        for line in log.splitlines():
            if pattern.search(line):
                raise SimulationError(deck, line.strip())
    if returncode != 0:
        lines = [l.strip() for l in log.splitlines() if l.strip()]
        shown = error_lines(log) or lines[-3:]
        raise SimulationError(deck, f"ngspice exit status {returncode}: " + " | ".join(shown))


def error_lines(log, name=None):
    """ngspice's own error lines, only those that name a given name when any do."""
    lines = [l.strip() for l in log.splitlines() if l.strip().lower().startswith("error")]
    if name is not None:
        lines = [l for l in lines if re.search(rf"\b{re.escape(name)}\b", l)] or lines
    return lines[:3]


def log_errors(deck, name=None):
    """Error lines of the run's log, for an output missing after a clean exit."""
    log = Path(deck).parent / LOG
    lines = error_lines(log.read_text(errors="replace"), name) if log.is_file() else []
    return ": " + " | ".join(lines) if lines else ""


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_table(deck, path, min_rows):
    """A wrdata table with a header line, as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(deck, f"output {path.name} missing" + log_errors(deck))
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(deck, f"output {path.name} is empty")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], dtype=float, ndmin=2)
    except ValueError as error:
        raise SimulationError(deck, f"output {path.name}: unreadable row ({error})") from None
    if data.shape[1] != len(names):
        raise SimulationError(deck, f"output {path.name}: rows do not match its header")
    if data.shape[0] < min_rows:
        raise SimulationError(deck, f"output {path.name} short: {data.shape[0]} rows, {min_rows} expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(deck, f"output {path.name} holds NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_measures(deck, path, names):
    """Lines 'name value' written by echo; every expected name must hold a finite number."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(deck, f"output {path.name} missing" + log_errors(deck))
    found = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise SimulationError(deck, f"measure {parts[0]} has no value" + log_errors(deck, parts[0]))
        try:
            found[parts[0]] = float(parts[1])
        except ValueError:
            raise SimulationError(deck, f"measure {parts[0]}: unreadable value {parts[1]}") from None
    for name in names:
        if name not in found:
            raise SimulationError(deck, f"measure {name} missing" + log_errors(deck, name))
        if not math.isfinite(found[name]):
            raise SimulationError(deck, f"measure {name} is NaN or infinite")
    return found
