import math
import os
import re
import subprocess
from pathlib import Path

from . import kit

# a line that voids the run: ngspice reports failed measures, bad sources and parse faults this way
_FAULT = re.compile(r"error|warning|failed|no such vector|not available|singular|timestep too small"
                    r"|aborted|unknown|can't|cannot", re.I)


# gmin and source stepping may fail on a floating internal node where ngspice's last fallback, the transient
# operating point, succeeds, so such a run is kept
_STEPPING = re.compile(r"(dynamic gmin|true gmin|source) stepping failed", re.I)
_TRANSIENT_OP = "Transient op finished successfully"


class SpiceError(RuntimeError):
    pass


def faults(text):
    """Lines of an ngspice log that void the run."""
    found, stepping = [], []
    for line in text.splitlines():
        if _TRANSIENT_OP in line:
            stepping = []
        elif _STEPPING.search(line):
            stepping.append(line.strip())
        elif _FAULT.search(line) or "Doing analysis" in line:
            found.extend(stepping)
            stepping = []
            if _FAULT.search(line):
                found.append(line.strip())
    return found + stepping


def header(temperature=25):
    return (f".lib {kit.model_library()} tt\n"
            f".temp {temperature}\n"
            ".option klu\n")


def run(deck, folder=None):
    """Runs one deck in batch mode in its own folder, one thread, and returns the log text."""
    deck = Path(deck).resolve()
    folder = Path(folder).resolve() if folder else deck.parent
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = kit.tool("ngspice")

    # ngspice sets its own OpenMP thread count (two unless told), which overrides OMP_NUM_THREADS
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = folder / (deck.stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}; see {log_path}")
    found = faults(text)
    if found:
        raise SpiceError(f"{deck}: {found[0]} ({len(found)} such lines in {log_path})")
    return text


def results(path, fields):
    """Rows of 'key value value ...' that a deck wrote with echo, as {key: {field: value}}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: the deck wrote no results")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != len(fields) + 1:
            raise SpiceError(f"{path}:{number}: expected {len(fields) + 1} words, found {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: not a finite number in {line!r}")
        rows[words[0]] = dict(zip(fields, values))
    return rows
