import dataclasses
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import joblib
import numpy as np

from .. import kit, logic, records, spice
from . import sequential, three_state
from .arcs import (DISABLE, ENABLE, RISING_EDGE, CharacteriseError, _output_edge, _state_name, arc_id,
                   capacitance_others, input_edges)

DECKS = Path(__file__).resolve().parents[2] / "decks"

# what makes the waveforms and judges a run, which a record's key holds
SOURCES = [Path(__file__).parent / name for name in
           ("arcs.py", "combinational.py", "sequential.py", "three_state.py", "pulse.py")] + [
    Path(logic.__file__), Path(spice.__file__), DECKS / "arcs.sp.j2", DECKS / "arcs_point.j2"]
START = 50e-12
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
CAPACITANCE_SLEW = 0.1
# a bound on output resistance that every cell of the library stays under, for the first run's stop time
WEAKEST_OHM = 30e3


def _ramp(slew_ns):
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def _wave(start_level, end_level, ramp, start=START):
    return f"0 {start_level} {start:.6e} {start_level} {start + ramp:.6e} {end_level}"


def _point(cell, point_id, vdd):
    kind = point_id[0]
    if kind == "arc":
        _, output, pin, timing_type, state_name, input_edge, slew, load = point_id
        arc = cell.arc_in(output, pin, timing_type, state_name)
        state = next(state for state, _ in arc.states if _state_name(state) == state_name)
    else:
        _, pin, state_name, input_edge = point_id
        arc, output = None, None
        slew, load = CAPACITANCE_SLEW, None
        others = capacitance_others(cell, pin)
        state = next(dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))
                     if _state_name(dict(zip(others, values))) == state_name)
    ramp = _ramp(slew)

    # a flip-flop's points start with a clock pulse that stores the old value, and measure from EDGE_START
    if cell.clock is not None:
        begin = sequential.EDGE_START
        waves, holds = (sequential.clock_to_output(cell, state, slew, vdd) if arc is not None
                        else sequential.charge(cell, pin, state, input_edge, slew, vdd))
    else:
        begin = three_state.ENABLE_START if arc is not None and arc.timing_type == ENABLE else START
        start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        waves = {name.lower(): _wave(start, end, ramp, begin) if name == pin
                 else _wave(state[name] * vdd, state[name] * vdd, ramp) for name in cell.inputs}
        holds = three_state.holds(cell, arc, state, input_edge, pin, vdd, _wave, ramp)

    # outputs off the arc carry their smallest load, and an output whose charge is measured carries none
    smallest = {name: cell.axes[name][1][0] for name in cell.outputs if name in cell.axes}
    loads = {name: load if name == output else 0.0 if name == pin else smallest.get(name, 0.0)
             for name in cell.outputs}
    point = dict(kind=kind, pin=pin.lower(), waves=waves, ramp=ramp, ramp_end=begin + ramp,
                 tstop=begin + ramp + 3 * WEAKEST_OHM * max(loads.values()) * 1e-12 + 1e-9,
                 loads={name.lower(): f"{value * 1e-12:.6e}" for name, value in loads.items()},
                 holds=holds, input_edge=input_edge, trigger_after=begin if cell.clock else 0,
                 charge_from=begin if cell.clock else 0, start_at=None, max_step=ramp / 20)
    point["coarse_step"] = point["tstop"] / 200
    if kind == "arc":
        output_edge = _output_edge(cell, arc, state, input_edge)
        point.update(output=arc.output.lower(), output_edge=output_edge, timing_type=arc.timing_type)
        if arc.timing_type == DISABLE:
            point.update(kind="disable", threshold=three_state.threshold(output_edge, vdd),
                         early=three_state.threshold(output_edge, vdd, three_state.DISABLE_SHARE / 2),
                         tstop=START + ramp + three_state.DISABLE_STOP_TAUS * three_state.DISABLE_OHM * load * 1e-12
                         + 1e-9)
        else:
            low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
            point.update(slew_from=low if output_edge == "rise" else high,
                         slew_to=high if output_edge == "rise" else low)
        if arc.timing_type == RISING_EDGE:
            point.update(start_at=begin, start_level=0.0 if output_edge == "rise" else vdd)
    elif pin in cell.outputs:
        point.update(kind="output_capacitance", source=f"vhold_{pin.lower()}")
    return point


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(cell, corner, netlist_path, point_ids, vdd=kit.VDD):
    """The deck of a cell and corner, and every point's settings; the points' commands go through the pipe."""
    points = []
    for index, point_id in enumerate(point_ids):
        point = _point(cell, point_id, vdd)
        point["key"] = f"p{index}"
        point["label"] = " ".join(str(part) for part in point_id)
        points.append(point)
    text = _environment().get_template("arcs.sp.j2").render(
        cell=cell.name, corner=corner, header=spice.header().rstrip(), netlist=Path(netlist_path).resolve(),
        ports=[port.lower() for port in cell.ports], inputs=[pin.lower() for pin in cell.inputs],
        outputs=[pin.lower() for pin in cell.outputs],
        held=[pin.lower() for pin in (cell.outputs if cell.clock else cell.three_state)],
        open_ohm=three_state.OPEN_OHM, vdd=vdd)
    return text, points


def commands():
    """The macros that write one point's commands (decks/arcs_point.j2)."""
    return _environment().get_template("arcs_point.j2").module


def _lines(text):
    return [line for line in text.splitlines() if line.strip()]


def first_commands(macros, point, stop, vdd=kit.VDD):
    """The commands of a point's first transient: the coarse run of an arc, else its one run."""
    if point["kind"] == "arc":
        return _lines(macros.coarse(point, stop, vdd))
    if point["kind"] == "disable":
        return _lines(macros.disable_coarse(point, stop, vdd))
    return _lines(macros.charge(point, stop, vdd))


def echoed(output, tag, count, where):
    """The count numbers of the one line that starts with tag in a session's output."""
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [tag]]
    if len(found) != 1 or len(found[0]) != count:
        raise CharacteriseError(f"{where}: expected one line '{tag}' with {count} numbers, found {found}")
    try:
        values = [float(word) for word in found[0]]
    except ValueError:
        raise CharacteriseError(f"{where}: not a number in {tag} {' '.join(found[0])}") from None
    if not all(math.isfinite(value) for value in values):
        raise CharacteriseError(f"{where}: not a finite number in {tag} {' '.join(found[0])}")
    return values


def simulate(session, macros, point, vdd=kit.VDD):
    """{row key: (value, slew, final)} of one point, with its clock-edge start level where it has one.

    An arc runs twice: a coarse transient finds the edge, and a fine one measures it with a step of a
    fortieth of the faster of the input ramp and the output slew. A disable arc runs twice the same way, its
    fine step a fortieth of the faster of the input ramp and the time Z takes from 5% to 10% of VDD off its
    driven rail.
    """
    where = f"{session.deck}: {point['label']}"
    first = "coarse_step" if point["kind"] == "arc" else "max_step"
    output, _ = session.transient(lambda stop, largest: first_commands(macros, {**point, first: largest}, stop, vdd),
                                  point["tstop"], point[first])
    if point["kind"] not in ("arc", "disable"):
        return {point["key"]: tuple(echoed(output, "@@result", 3, where))}
    step, settled = echoed(output, "@@fine", 2, where)
    fine = macros.fine if point["kind"] == "arc" else macros.disable_fine
    output, _ = session.transient(lambda stop, largest: _lines(fine(point, stop, largest, vdd)), settled, step)
    rows = {point["key"]: tuple(echoed(output, "@@result", 3, where))}
    if point["start_at"] is not None:
        rows[f"{point['key']}_start"] = (echoed(output, "@@start", 1, where)[0], 0.0, 0.0)
    return rows


def check(points, rows, deck, vdd=kit.VDD):
    """Delay and slew in ns, or pin capacitance in fF, per point; a point that did not switch fails."""
    measured = []
    for point in points:
        if point["key"] not in rows:
            raise CharacteriseError(f"{deck}: no result for {point['label']}")
        value, slew, final = rows[point["key"]]
        if point["kind"] == "disable":
            moved = final - point["threshold"] if point["output_edge"] == "rise" else point["threshold"] - final
            if not moved > 0:
                raise CharacteriseError(f"{deck}: {point['label']} ends at {final:.3f} V, short of "
                                        f"{point['threshold']:.3f} V")
            measured.append((value * 1e9, 0.0))
        elif point["kind"] == "arc":
            target = vdd if point["output_edge"] == "rise" else 0.0
            if abs(final - target) > 0.05 * vdd:
                raise CharacteriseError(f"{deck}: {point['label']} ends at {final:.3f} V, not {target} V")
            if not slew > 0:
                raise CharacteriseError(f"{deck}: {point['label']} has slew {slew}")
            if point["start_at"] is not None:
                before = rows.get(f"{point['key']}_start")
                if before is None:
                    raise CharacteriseError(f"{deck}: no result for {point['label']} before its clock edge")
                if abs(before[0] - point["start_level"]) > sequential.START_SHARE * vdd:
                    raise CharacteriseError(f"{deck}: {point['label']} starts at {before[0]:.4f} V, not "
                                            f"{point['start_level']} V")
            measured.append((value * 1e9, slew * 1e9))
        else:
            target = vdd if point["input_edge"] == "rise" else 0.0
            if abs(final - target) > 1e-3 * vdd:
                raise CharacteriseError(f"{deck}: {point['label']} input ends at {final:.3f} V")
            measured.append((abs(value) / vdd * 1e15, 0.0))
    return measured


@dataclass
class Tally:
    points: int = 0
    recorded: int = 0
    transients: int = 0
    decks: int = 0

    def __add__(self, other):
        return Tally(*(getattr(self, item.name) + getattr(other, item.name) for item in dataclasses.fields(self)))


def _job(cell, corner, netlist_path, point_ids, folder, records_folder=None):
    """({point id: measured}, Tally) of one part; points with a matching record are not simulated."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, points = render(cell, corner, netlist_path, point_ids)
    macros = commands()
    store = records.Records(records_folder) if records_folder else None
    base = (records.digest("arcs point", records.keyed_deck(text, netlist_path), Path(netlist_path).read_text(),
                           records.sources(*SOURCES),
                           records.environment()) if store else None)

    measured, waiting, keys = {}, [], {}
    for point_id, point in zip(point_ids, points):
        if store is not None:
            keys[point_id] = records.digest(base, "\n".join(first_commands(macros, point, point["tstop"])))
            found = store.get(keys[point_id])
            if found is not None:
                measured[point_id] = _recorded(found, keys[point_id], store)
                continue
        waiting.append((point_id, point))

    tally = Tally(points=len(waiting), recorded=len(point_ids) - len(waiting))
    if waiting:
        deck = folder / "arcs.sp"
        deck.write_text(text)
        try:
            with spice.Session(deck, folder) as session:
                for point_id, point in waiting:
                    value = check([point], simulate(session, macros, point), deck)[0]
                    if store is not None:
                        store.put(keys[point_id], list(value), point["label"])
                    measured[point_id] = value
        except spice.SpiceError as error:
            raise CharacteriseError(str(error)) from None
        tally.transients, tally.decks = session.transients, 1
    return {point_id: measured[point_id] for point_id in point_ids}, tally


def _recorded(found, key, store):
    if not (isinstance(found, list) and len(found) == 2 and all(isinstance(value, (int, float)) and
                                                                not isinstance(value, bool) for value in found)):
        raise records.RecordError(f"{store.path(key)}: {found!r} is not a value and a slew")
    return tuple(float(value) for value in found)


def run_jobs(jobs, workers, records_folder=None):
    """jobs: [(cell, corner, netlist_path, point_ids, folder)], one deck and one run folder each.

    Returns ([{point id: measured}], Tally of all).
    """
    jobs = [job for job in jobs if job[3]]
    results = joblib.Parallel(n_jobs=workers, backend="loky")(
        joblib.delayed(_job)(*job, records_folder) for job in jobs)
    return [dict(found) for found, _ in results], sum((tally for _, tally in results), Tally())


def _candidates(cell, measured, arc, output_edge, slew, load, partial):
    """(delay, slew, state items, input edge) of every simulated edge that gives output_edge.

    partial skips states that were not simulated at the point, as at a midpoint.
    """
    found = []
    for state, _ in arc.states:
        for input_edge in input_edges(cell, arc, state):
            if _output_edge(cell, arc, state, input_edge) != output_edge:
                continue
            point_id = arc_id(arc, state, input_edge, slew, load)
            if partial and point_id not in measured:
                continue
            delay, transition = measured[point_id]
            found.append((delay, transition, tuple(sorted(state.items())), input_edge))
    return found


def entry(cell, measured, arc, output_edge, slew, load, partial=False):
    """(delay, slew) in ns: the slowest delay and the largest output slew over the edges that give output_edge.

    The two can come from different side states. The slew of the slowest state alone jumps where the
    slowest state changes, and no grid interpolates a jump; the largest slew is continuous.
    """
    found = _candidates(cell, measured, arc, output_edge, slew, load, partial)
    if not found:
        return None
    return max(candidate[0] for candidate in found), max(candidate[1] for candidate in found)


def tables(cell, measured, axes):
    """{(output, pin, timing_type, sense, when, edge): (delay, slew)} as arrays over each output's slews and
    loads."""
    result = {}
    for arc in cell.arcs:
        slews, loads = axes[arc.output]
        for output_edge in ("rise", "fall"):
            if entry(cell, measured, arc, output_edge, slews[0], loads[0]) is None:
                continue
            delay = np.empty((len(slews), len(loads)))
            transition = np.empty((len(slews), len(loads)))
            for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
                delay[i, j], transition[i, j] = entry(cell, measured, arc, output_edge, slew, load)
            result[(*arc.key, output_edge)] = (delay, transition)
    return result


def capacitances(cell, measured):
    """Per input and three-state output: (mean of all, mean of rising, mean of falling) charge over swing, in pF."""
    result = {}
    for pin in cell.inputs + list(cell.three_state):
        rises = [value for point_id, (value, _) in measured.items()
                 if point_id[0] == "capacitance" and point_id[1] == pin and point_id[3] == "rise"]
        falls = [value for point_id, (value, _) in measured.items()
                 if point_id[0] == "capacitance" and point_id[1] == pin and point_id[3] == "fall"]
        if not rises or not falls:
            raise CharacteriseError(f"{cell.name}: no charge measured on {pin}")
        result[pin] = tuple(value * 1e-3 for value in
                            (float(np.mean(rises + falls)), float(np.mean(rises)), float(np.mean(falls))))
    return result
