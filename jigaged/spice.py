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

_TIMESTEP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
_ABORTED = "simulation(s) aborted"

# ngspice 45 ends about one transient in a thousand with a timestep too small, most at the stop time itself
# after the whole window was simulated, a few in the middle of the run; such a run is repeated this many
# times, each stop at the stop time a third of a step later, each stop before it with a maximum step 5% shorter
REPEATS = 3
SHORTER_STEP = 0.95


class SpiceError(RuntimeError):
    pass


class EndOfRun(SpiceError):
    """ngspice stopped with a timestep too small at the stop time itself."""


class MidRun(SpiceError):
    """ngspice stopped with a timestep too small before the stop time."""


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


def at_stop(line, stop):
    """The line is ngspice's timestep-too-small stop at the given stop time.

    ngspice prints the time with %g, six significant digits less trailing zeros, so the time must match the
    stop within half a unit of its sixth digit (1e-09 stands for 1.00000e-09), or one part in a million if
    that is larger.
    """
    found = _TIMESTEP.search(line)
    if found is None:
        return False
    time = float(found.group(1))
    if not time > 0:
        return False
    resolution = 0.5 * 10.0 ** (math.floor(math.log10(time)) - 5)
    return abs(time - stop) <= max(1e-6 * stop, resolution)


def ended_at_stop(found, stop):
    """Every fault line belongs to one end-of-run stop at the stop time."""
    return (stop is not None and any(at_stop(line, stop) for line in found)
            and all(_ABORTED in line or at_stop(line, stop) for line in found))


def stopped_mid_run(found, stop):
    """Every fault line belongs to one timestep-too-small stop before the stop time."""
    stopped = [line for line in found if _TIMESTEP.search(line)]
    return (stop is not None and len(stopped) == 1 and not at_stop(stopped[0], stop)
            and 0 < float(_TIMESTEP.search(stopped[0]).group(1)) < stop
            and all(_ABORTED in line or line in stopped for line in found))


def _fault(message, found, stop):
    if ended_at_stop(found, stop):
        return EndOfRun(message)
    return (MidRun if stopped_mid_run(found, stop) else SpiceError)(message)


def repeats(run, stop, step):
    """run(stop, step) repeated after a timestep too small; returns (its result, the stop, the step that ran).

    A stop at the stop time repeats with the stop a third of a step later, a stop before it with the maximum
    step 5% shorter, up to REPEATS times in all.
    """
    for attempt in range(REPEATS + 1):
        try:
            return run(stop, step), stop, step
        except EndOfRun:
            if attempt == REPEATS:
                raise
            stop += step / 3
        except MidRun:
            if attempt == REPEATS:
                raise
            step *= SHORTER_STEP


def header(temperature=25):
    return (f".lib {kit.model_library()} tt\n"
            f".temp {temperature}\n"
            ".option klu\n")


def _one_thread(folder):
    # ngspice sets its own OpenMP thread count (two unless told), which overrides OMP_NUM_THREADS
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return dict(os.environ, OMP_NUM_THREADS="1")


def run(deck, folder=None, stop=None):
    """Runs one deck in batch mode in its own folder, one thread, and returns the log text.

    With stop, a run whose only fault is a timestep too small at that time raises EndOfRun, and one whose only
    fault is a timestep too small before it raises MidRun.
    """
    deck = Path(deck).resolve()
    folder = Path(folder).resolve() if folder else deck.parent
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = kit.tool("ngspice")
    environment = _one_thread(folder)
    log_path = folder / (deck.stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = log_path.read_text(errors="replace")
    found = faults(text)
    if found:
        raise _fault(f"{deck}: {found[0]} ({len(found)} such lines in {log_path})", found, stop)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}; see {log_path}")
    return text


def run_transient(write_deck, stop, step, folder=None):
    """Runs the deck that write_deck(stop, step) writes, repeated after a timestep too small (see repeats).

    Returns (log text, the stop that ran).
    """
    text, stop, _ = repeats(lambda end, largest: run(write_deck(end, largest), folder, end), stop, step)
    return text, stop


class Session:
    """One ngspice in pipe mode, which parses the deck's models once; each batch of commands ends at an echo."""

    def __init__(self, deck, folder):
        self.deck = Path(deck).resolve()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        environment = _one_thread(self.folder)
        self.log_path = self.folder / (self.deck.stem + ".log")
        self.log = open(self.log_path, "w")
        self.count = 0
        self.transients = 0
        self.process = subprocess.Popen([kit.tool("ngspice"), "-p", str(self.deck)], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, env=environment)
        try:
            self.command(["set noaskquit"])
        except BaseException:
            self.close(failed=True)
            raise

    def command(self, lines, stop=None):
        """Output of the lines, after a check that no line of it voids the run.

        With stop, a transient that ended with a timestep too small at that time raises EndOfRun, and one that
        stopped with a timestep too small before it raises MidRun.
        """
        self.count += 1
        mark = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.deck}: ngspice stopped; see {self.log_path}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SpiceError(f"{self.deck}: ngspice stopped; see {self.log_path}")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        found = faults(text)
        if found:
            raise _fault(f"{self.deck}: {found[0]} ({len(found)} such lines in {self.log_path})", found, stop)
        return text

    def transient(self, lines, stop, step):
        """Output of lines(stop, step), which run one transient to stop with that maximum step, repeated after a
        timestep too small (see repeats).

        Returns (output, the stop that ran).
        """
        def run(end, largest):
            self.transients += 1
            return self.command(lines(end, largest), end)

        output, stop, _ = repeats(run, stop, step)
        return output, stop

    def close(self, failed=False):
        if failed:
            self.process.kill()
            self.process.wait()
        else:
            try:
                output, _ = self.process.communicate("quit\n")
                self.log.write(output)
            except BrokenPipeError:
                self.process.wait()
        self.log.close()
        if not failed and self.process.returncode != 0:
            raise SpiceError(f"{self.deck}: ngspice exited with {self.process.returncode}; see {self.log_path}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(failed=kind is not None)
        return False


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
