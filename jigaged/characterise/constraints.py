import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import jinja2
import numpy as np
from scipy import optimize

from .. import kit, liberty, logic, netlist, records, spice
from . import pulse
from .arcs import CharacteriseError, _flip_flop, _state_name

DECKS = Path(__file__).resolve().parents[2] / "decks"
SETUP, HOLD, PULSE_WIDTH = "setup_rising", "hold_rising", "min_pulse_width"
EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}

# a point passes while Q reaches its new value and clock-to-Q stays within this share over the distant edge's
DEGRADE = 0.10
# Q is at a rail when within this share of VDD of it
AT_RAIL = 0.1

TOLERANCE_NS = 0.05e-3
LIMIT = 40
# half the first bracket around a known value, from a table or another corner
GUESS_NS = 0.002

WAVEFORM = "waveform.txt"
SOURCES = [Path(__file__).parent / name for name in ("constraints.py", "pulse.py")] + [
    Path(spice.__file__), Path(logic.__file__), DECKS / "constraints.sp.j2"]


@dataclass
class Constraint:
    pin: str
    timing_type: str
    edge: str
    states: list

    @property
    def key(self):
        return self.pin, self.timing_type, self.edge


class Found(NamedTuple):
    value: float
    runs: int
    reference: float


@dataclass
class FlipFlop:
    name: str
    clock: str
    next_state: str
    inputs: list
    output: str
    loads: dict


class Move(NamedTuple):
    pin: str
    start: int
    end: int
    old: int
    new: int


class Timeline(NamedTuple):
    """Seconds before the first clock edge, of settling after each edge of the first clock pulse, between the
    far end of a ramp and a distant edge, of Q after the measured clock edge, and the maximum step; the slew
    in ns of the first clock pulse, which captures the old value, or None for the measured clock's slew."""
    lead: float
    settle: float
    distant: float
    window: float
    step: float
    opening: float | None = None


TIMELINE = Timeline(lead=0.1e-9, settle=0.9e-9, distant=1.5e-9, window=0.5e-9, step=2e-12, opening=0.01)


class Waves(NamedTuple):
    clock: list
    data: list
    edge: float
    start: float
    stop: float


def flip_flop(group):
    """Clock, next state, data inputs and loaded outputs of a cell's ff group, read as read_cell reads them."""
    pins = group.all("pin")
    read = _flip_flop(group.name, group, [pin.name for pin in pins if pin.attr("direction") == "input"])
    if read is None:
        raise CharacteriseError(f"{group.name}: no ff group")
    clock, next_state, (stored, _), _ = read
    inputs = [pin.name for pin in pins if pin.attr("direction") == "input" and pin.name != clock]
    outputs = [pin for pin in pins if pin.attr("direction") == "output"]
    state = [pin.name for pin in outputs if pin.attr("function") == stored]
    if len(state) != 1:
        raise CharacteriseError(f"{group.name}: {len(state)} outputs follow {stored}, expected one")

    # every output carries the smallest load of its own tables
    loads = {}
    for pin in outputs:
        found = [liberty.numbers(table.attr("index_2")[0])[0] for timing in pin.all("timing")
                 for table in timing.groups if table.attr("index_2") is not None]
        if not found:
            raise CharacteriseError(f"{group.name}: {pin.name} has no table with loads")
        loads[pin.name] = min(found)
    return FlipFlop(group.name, clock, next_state, inputs, state[0], loads)


def _states(ff, pin, timing_type):
    if timing_type == PULSE_WIDTH:
        # the first data input that moves the next state, at both values, in every state that lets it through
        for data in ff.inputs:
            found = logic.side_states(ff.next_state, data, ff.inputs)
            if found:
                return [{**state, data: value} for state, _ in found for value in (0, 1)]
        raise CharacteriseError(f"{ff.name}: no input moves the next state")
    if pin not in ff.inputs:
        raise CharacteriseError(f"{ff.name}: {pin} is not a data input of the ff group")
    found = [state for state, _ in logic.side_states(ff.next_state, pin, ff.inputs)]
    if not found:
        raise CharacteriseError(f"{ff.name}: {pin} does not move the next state {ff.next_state}")
    return found


def _cell(cell_name, library):
    group = library.one("cell", cell_name)
    if group is None:
        raise CharacteriseError(f"{cell_name}: not in the Liberty")
    return group


def _tables(group):
    """(pin, timing group, table group) of every rise_constraint and fall_constraint, in the Liberty's order."""
    found = []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            for table in timing.groups:
                if table.kind in EDGES:
                    found.append((pin, timing, table))
    return found


def constraints_of(cell_name, library):
    """Setup, hold and pulse-width constraints of a cell with an ff group, in the Liberty's order."""
    group = _cell(cell_name, library)
    tables = _tables(group)
    if group.one("ff") is None:
        if tables:
            raise CharacteriseError(f"{cell_name}: constraint tables without an ff group")
        return []
    ff = flip_flop(group)
    found = []
    for pin, timing, table in tables:
        timing_type = timing.attr("timing_type")
        if timing_type not in (SETUP, HOLD, PULSE_WIDTH):
            raise CharacteriseError(f"{cell_name}: {pin.name} {timing_type} is not characterised in this release")
        if timing.attr("related_pin") != ff.clock:
            raise CharacteriseError(f"{cell_name}: {pin.name} {timing_type} is related to "
                                    f"{timing.attr('related_pin')}, not the clock {ff.clock}")
        if timing_type == PULSE_WIDTH and pin.name != ff.clock:
            raise CharacteriseError(f"{cell_name}: a pulse width on {pin.name}, which is not the clock")
        found.append(Constraint(pin.name, timing_type, EDGES[table.kind], _states(ff, pin.name, timing_type)))
    return found


def axes_of(cell_name, library):
    """{(pin, timing_type, edge): (clock slews, data slews) or (clock slews,)} from the tables' indices."""
    group = _cell(cell_name, library)
    found = {}
    for pin, timing, table in _tables(group):
        key = pin.name, timing.attr("timing_type"), EDGES[table.kind]
        template = library.one("lu_table_template", table.name)
        if template is None:
            raise CharacteriseError(f"{cell_name}: {'/'.join(key)} uses template {table.name}, which is not defined")
        axes = {}
        for number in (1, 2):
            variable, index = template.attr(f"variable_{number}"), table.attr(f"index_{number}")
            if variable is None and index is None:
                continue
            if variable not in ("related_pin_transition", "constrained_pin_transition") or index is None:
                raise CharacteriseError(f"{cell_name}: {'/'.join(key)} has variable_{number} {variable} with "
                                        f"index {index}")
            axes[variable] = liberty.numbers(index[0])
        if "related_pin_transition" not in axes or (key[1] == PULSE_WIDTH) != (len(axes) == 1):
            raise CharacteriseError(f"{cell_name}: {'/'.join(key)} has axes {', '.join(axes)}")
        found[key] = tuple(axes[name] for name in ("related_pin_transition", "constrained_pin_transition")
                           if name in axes)
    return found


def move(ff, constraint, state):
    """The input that moves before the measured clock edge, its levels, and Q's old and new values.

    A setup edge is the move itself. A hold edge leaves the captured level, so the input holds the level the
    edge ends at while the old value is captured, and moves away from it well before the measured clock edge.
    """
    function = logic.compile_function(ff.next_state)
    if constraint.timing_type == PULSE_WIDTH:
        for pin in ff.inputs:
            flipped = {**state, pin: 1 - state[pin]}
            if function(flipped) != function(state):
                return Move(pin, flipped[pin], state[pin], function(flipped), function(state))
        raise CharacteriseError(f"{ff.name}: no input moves the next state in {_state_name(state)}")
    first, second = (0, 1) if constraint.edge == "rise" else (1, 0)
    before, after = function({**state, constraint.pin: first}), function({**state, constraint.pin: second})
    if before == after:
        raise CharacteriseError(f"{ff.name}: {constraint.pin} does not move the next state in {_state_name(state)}")
    if constraint.timing_type == SETUP:
        return Move(constraint.pin, first, second, before, after)
    return Move(constraint.pin, second, first, after, before)


def slews(constraint, point):
    """(clock slew, data slew) in ns; a pulse width moves its data input at the clock's slew."""
    point = tuple(float(value) for value in point)
    if len(point) != (1 if constraint.timing_type == PULSE_WIDTH else 2):
        raise CharacteriseError(f"{constraint.pin} {constraint.timing_type}: point {point} has the wrong length")
    return (point[0], point[0]) if len(point) == 1 else point


def reference_ns(timing_type, clock_slew, data_slew, timeline=TIMELINE):
    """The offset or width at which the data edge or the pulse's far edge is distant."""
    clock, data = pulse.ramp_s(clock_slew), pulse.ramp_s(data_slew)
    if timing_type == PULSE_WIDTH:
        return (clock + timeline.distant) * 1e9
    return (clock / 2 + data / 2 + timeline.distant) * 1e9


def bracket_ns(timing_type, clock_slew, data_slew, timeline=TIMELINE):
    """(low, high, floor): a first guess at a failing and a passing offset or width, and a bound below both."""
    clock, data = pulse.ramp_s(clock_slew) * 1e9, pulse.ramp_s(data_slew) * 1e9
    if timing_type == PULSE_WIDTH:
        return 0.1 * clock + 0.01, clock + 0.3, 0.0
    span = (clock + data) / 2 + 0.2
    floor = -reference_ns(timing_type, clock_slew, data_slew, timeline) if timing_type == HOLD else None
    return -span, span, floor


def waves(timing_type, edge, value_ns, clock_slew, data_slew, levels, vdd, timeline=TIMELINE):
    """Clock and data corners of one transient, the measured clock edge, the start of its ramp, and the stop time.

    Setup: the data edge comes value_ns before the clock edge. Hold: the data reaches its captured level well
    before the clock edge and leaves it value_ns after. Pulse width: the measured clock pulse is value_ns wide,
    high for a rise and low for a fall. Times are at 50% of VDD. The first clock edge captures the old value.
    """
    clock, data = pulse.ramp_s(clock_slew), pulse.ramp_s(data_slew)
    opening_slew = clock_slew if timeline.opening is None else timeline.opening
    fast = pulse.ramp_s(opening_slew)
    value = value_ns * 1e-9
    start, end = (level * vdd for level in levels)
    settle, distant, window = timeline.settle, timeline.distant, timeline.window
    first = timeline.lead + fast / 2
    opening = pulse.pulse(first, fast + settle, opening_slew, vdd)

    # the data may move once the first capture has settled, and the measured edge needs a settled low phase
    data_free = first + fast / 2 + settle + data / 2
    edge_free = first + 1.5 * fast + 2 * settle + clock / 2
    if timing_type == SETUP:
        moved = max(data_free, edge_free - value)
        measured = moved + value
        corners = opening + pulse.edge(measured, 0.0, vdd, clock_slew)
        return Waves(corners, pulse.edge(moved, start, end, data_slew), measured, measured - clock / 2,
                     measured + clock / 2 + window)
    if timing_type == HOLD:
        reach = reference_ns(HOLD, clock_slew, data_slew, timeline) * 1e-9
        measured = max(data_free + reach, edge_free)
        corners = opening + pulse.edge(measured, 0.0, vdd, clock_slew)
        data_corners = pulse.pulse(measured - reach, reach + value, data_slew, vdd, high=end > start)
        stop = max(measured + clock / 2, measured + value + data / 2) + window
        return Waves(corners, data_corners, measured, measured - clock / 2, stop)
    if timing_type != PULSE_WIDTH:
        raise CharacteriseError(f"timing_type {timing_type} is not characterised in this release")
    data_corners = pulse.edge(data_free, start, end, data_slew)
    if edge == "rise":
        measured = max(edge_free, data_free + data / 2 + distant + clock / 2)
        corners = opening + pulse.pulse(measured, value, clock_slew, vdd)
        return Waves(corners, data_corners, measured, measured - clock / 2, measured + value + clock / 2 + window)

    # a low pulse opens after the data has settled, and its rising end is the measured edge
    falling = data_free + data / 2 + distant + clock / 2
    corners = pulse.edge(first, 0.0, vdd, opening_slew) + pulse.pulse(falling, value, clock_slew, vdd, high=False)
    measured = falling + value
    return Waves(corners, data_corners, measured, measured - clock / 2, measured + clock / 2 + window)


def read_waveform(path, stop):
    """(time, volts) that wrdata wrote for one node; a missing, garbled or short file fails."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no waveform was written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"{path}:{number}: expected a finite time and voltage, found {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise CharacteriseError(f"{path}: {len(rows)} rows")
    time, volts = np.array(rows).T
    if np.any(np.diff(time) < 0):
        raise CharacteriseError(f"{path}: time runs backwards")
    if time[-1] < stop * (1 - 1e-6):
        raise CharacteriseError(f"{path}: ends at {time[-1]:.4e} s, short of {stop:.4e} s")
    return time, volts


def clock_to_q(time, q, edge, start, old, vdd):
    """Seconds from the clock edge to Q's last crossing of VDD/2 towards its new value, or None where Q does not
    end at the new value. Q must hold the old value when the edge begins."""
    time, q = np.asarray(time, dtype=float), np.asarray(q, dtype=float)
    new = 1 - old
    before = float(np.interp(start, time, q))
    if abs(before - old * vdd) > AT_RAIL * vdd:
        raise CharacteriseError(f"Q is at {before:.3f} V when the clock edge begins, not at its old value {old}")
    if abs(q[-1] - new * vdd) > AT_RAIL * vdd:
        return None
    towards = (q - vdd / 2) * (1 if new else -1)
    crossings = np.nonzero((towards[:-1] < 0) & (towards[1:] >= 0) & (time[1:] > start))[0]
    if not len(crossings):
        return None
    i = crossings[-1]
    crossing = time[i] + (vdd / 2 - q[i]) * (time[i + 1] - time[i]) / (q[i + 1] - q[i])
    return float(crossing - edge)


def passes(delay, reference):
    """Q reached its new value and clock-to-Q grew by no more than DEGRADE over the distant edge's."""
    return delay is not None and delay <= (1 + DEGRADE) * reference


def margin(delay, reference, window):
    """Below zero where the point passes. A point whose Q never arrives counts as arriving at the window's end,
    so the margin stays finite and keeps its sign for the search."""
    if not reference > 0 or window <= (1 + DEGRADE) * reference:
        raise CharacteriseError(f"a window of {window:.4e} s cannot judge a clock-to-Q of {reference:.4e} s")
    return (window if delay is None else delay) - (1 + DEGRADE) * reference


def find(function, low, high, limit=LIMIT, floor=None, tolerance=TOLERANCE_NS):
    """(x, evaluations) at the root of a margin that fails (> 0) below it and passes (<= 0) above it.

    The guesses are widened, doubling the step, until they bracket a pass and a fail, and Brent's method
    (scipy's brentq) closes the bracket to the tolerance. A widened low end stays above floor.
    """
    values = {}
    phase = "bracket"

    def evaluate(x):
        if x not in values:
            if len(values) >= limit:
                raise CharacteriseError(f"no {phase} within {limit} simulations")
            values[x] = function(x)
        return values[x]

    if not high > low or (floor is not None and not low > floor):
        raise CharacteriseError(f"guesses {low} and {high} above {floor} are not a bracket")
    step = high - low
    for _ in range(limit + 1):
        if evaluate(high) <= 0:
            break
        low, high = high, high + step
        step *= 2
    else:
        raise CharacteriseError(f"no passing end within {limit} widenings")
    for _ in range(limit + 1):
        if evaluate(low) > 0:
            break
        high, low = low, low - step
        if floor is not None:
            low = max(low, (floor + high) / 2)
        step *= 2
    else:
        raise CharacteriseError(f"no failing end within {limit} widenings")
    phase = "result"
    root, result = optimize.brentq(evaluate, low, high, xtol=tolerance, maxiter=limit, full_output=True, disp=False)
    if not result.converged:
        raise CharacteriseError(f"Brent's method stopped without a result: {result.flag}")
    return float(root), len(values)


def render(ff, corner, netlist_path, constraint, ports, vdd):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("constraints.sp.j2").render(
        cell=ff.name, corner=corner, pin=constraint.pin, timing_type=constraint.timing_type, edge=constraint.edge,
        states=len(constraint.states), header=spice.header().rstrip(),
        netlist=Path(netlist_path).resolve(), ports=[port.lower() for port in ports],
        inputs=[ff.clock.lower()] + [pin.lower() for pin in ff.inputs],
        loads={pin.lower(): f"{load * 1e-12:.6e}" for pin, load in ff.loads.items()}, vdd=vdd)


def _transient(session, ff, constraint, state, levels, value_ns, clock_slew, data_slew, vdd, timeline=TIMELINE):
    """Clock-to-Q in s (None where Q does not switch), the wave, for one offset or width."""
    wave = waves(constraint.timing_type, constraint.edge, value_ns, clock_slew, data_slew,
                 (levels.start, levels.end), vdd, timeline)
    lines = [f"alter @v{ff.clock.lower()}[pwl] = [ {pulse.pwl(wave.clock)} ]",
             f"alter @v{levels.pin.lower()}[pwl] = [ {pulse.pwl(wave.data)} ]"]
    for pin in ff.inputs:
        if pin != levels.pin:
            level = state[pin] * vdd
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pulse.pwl([(0.0, level), (2 * wave.stop, level)])} ]")

    step = min(timeline.step, pulse.ramp_s(clock_slew) / 10, pulse.ramp_s(data_slew) / 10)
    path = session.folder / WAVEFORM

    def commands(stop, largest):
        path.unlink(missing_ok=True)
        return lines + [f"tran {wave.stop / 2000:.6e} {stop:.6e} 0 {largest:.6e}",
                        f"wrdata {WAVEFORM} v({ff.output.lower()})", "destroy all"]

    session.transient(commands, wave.stop, step)
    time, q = read_waveform(path, wave.stop)
    return clock_to_q(time, q, wave.edge, wave.start, levels.old, vdd), wave


def _search(session, ff, constraint, state, point, vdd, limit, guess=None, timeline=TIMELINE):
    clock_slew, data_slew = slews(constraint, point)
    levels = move(ff, constraint, state)
    label = f"{ff.name} {constraint.pin} {constraint.timing_type} {constraint.edge} at {point} in {_state_name(state)}"
    if guess is not None and (isinstance(guess, bool) or not isinstance(guess, (int, float, np.floating))
                              or not math.isfinite(guess)):
        raise CharacteriseError(f"{label}: guess {guess!r} is not a number")

    # the reference depends on the slews alone, so it is run once for the whole search
    distant = reference_ns(constraint.timing_type, clock_slew, data_slew, timeline)
    first = session.transients
    reference, _ = _transient(session, ff, constraint, state, levels, distant, clock_slew, data_slew, vdd, timeline)
    if reference is None:
        raise CharacteriseError(f"{label}: Q does not reach {levels.new} with a distant data edge")

    def judged(value_ns):
        delay, wave = _transient(session, ff, constraint, state, levels, value_ns, clock_slew, data_slew, vdd,
                                 timeline)
        return margin(delay, reference, wave.stop - wave.edge)

    low, high, floor = bracket_ns(constraint.timing_type, clock_slew, data_slew, timeline)
    if guess is not None:
        low, high = guess - GUESS_NS, guess + GUESS_NS
        if floor is not None:
            if not guess > floor:
                raise CharacteriseError(f"{label}: guess {guess} ns is not above {floor} ns")
            low = max(low, (floor + guess) / 2)
    try:
        value, _ = find(judged, low, high, limit - 1, floor)
    except CharacteriseError as error:
        raise CharacteriseError(f"{label}: {error}") from None
    return Found(value, session.transients - first, reference * 1e9)


def measure(cell_name, corner, netlist_path, constraint, plan, folder, vdd=kit.VDD, limit=LIMIT, guesses=None,
            timeline=TIMELINE, records_folder=None):
    """{(point, state name): Found} for plan {point: [state]}, every search in one deck and one ngspice.

    guesses {(point, state name): ns} or {point: ns} centre the first bracket where a value is already known
    roughly, from a table, a neighbouring point or another corner. A guess for the state comes first. With
    records_folder, a search with a matching record is taken from it, and ngspice starts only for the rest.
    """
    guesses = guesses or {}
    group = _cell(cell_name, liberty.read(kit.tt_liberty(), [cell_name]))
    ff = flip_flop(group)
    subckt = netlist.read(netlist_path, cell_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "constraints.sp"
    text = render(ff, corner, netlist_path, constraint, subckt.ports, vdd)
    store = records.Records(records_folder) if records_folder else None
    base = (records.digest("constraint search", records.keyed_deck(text, netlist_path), Path(netlist_path).read_text(),
                           records.sources(*SOURCES),
                           records.environment(), *constraint.key, vdd, limit, repr(tuple(timeline)))
            if store else None)
    log = folder / "searches.txt"
    log.write_text(f"* {cell_name} {corner} {' '.join(constraint.key)}: point, state, value ns, runs, "
                   "clock-to-Q ns with a distant edge\n")

    # one state at a time, in the constraint's order
    found = {}
    session = None
    try:
        for state in constraint.states:
            name = _state_name(state)
            for point in sorted(plan):
                if name not in (_state_name(wanted) for wanted in plan[point]):
                    continue
                guess = guesses.get((point, name), guesses.get(point))
                key = records.digest(base, name, repr(tuple(point)), repr(guess)) if store else None
                result = _recorded(store, key)
                if result is None:
                    if session is None:
                        deck.write_text(text)
                        session = spice.Session(deck, folder)
                    result = _search(session, ff, constraint, state, point, vdd, limit, guess, timeline)
                    if store is not None:
                        store.put(key, result._asdict(), f"{cell_name} {corner} {' '.join(constraint.key)} "
                                                          f"{point} {name}")
                found[point, name] = result
                with open(log, "a") as file:
                    file.write(f"{' '.join(f'{value:g}' for value in point)} {name} {result.value:.6f} "
                               f"{result.runs} {result.reference:.6f}\n")
    except BaseException:
        if session is not None:
            session.close(failed=True)
        raise
    if session is not None:
        session.close()
    return found


def _recorded(store, key):
    """The Found of a record, or None; a record that holds anything else is refused."""
    if store is None:
        return None
    found = store.get(key)
    if found is None:
        return None
    fields = set(Found._fields)
    if not isinstance(found, dict) or set(found) != fields or not all(
            isinstance(found[name], (int, float)) and not isinstance(found[name], bool) for name in fields):
        raise records.RecordError(f"{store.path(key)}: {found!r} is not a search result")
    return Found(float(found["value"]), 0, float(found["reference"]))


def entries(constraint, points, found):
    """{point: the largest value over the side states}; a missing or garbled result fails."""
    values = {}
    for point in points:
        candidates = []
        for state in constraint.states:
            key = point, _state_name(state)
            if key not in found:
                raise CharacteriseError(f"{'/'.join(constraint.key)}: no result at {point} in {key[1]}")
            value = getattr(found[key], "value", found[key])
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise CharacteriseError(f"{'/'.join(constraint.key)}: result {value!r} at {point} in {key[1]}")
            candidates.append(float(value))
        values[point] = max(candidates)
    return values


def search(cell_name, corner, netlist_path, constraint, points, folder, vdd=kit.VDD, guesses=None):
    """{point: ns} of one constraint, the largest over its side states, with every point in one ngspice.

    A point is (clock slew, data slew) in ns for setup and hold, and (clock slew,) for a pulse width. guesses
    {point: ns} centre the first bracket of every state there.
    """
    points = [tuple(float(value) for value in point) for point in points]
    guesses = {tuple(float(value) for value in point): guess for point, guess in (guesses or {}).items()}
    found = measure(cell_name, corner, netlist_path, constraint, {point: constraint.states for point in points},
                    folder, vdd, guesses=guesses)
    return entries(constraint, points, found)
