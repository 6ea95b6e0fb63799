import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import joblib
import numpy as np

from . import kit, liberty, logic, netlist, spice
from .files import write_text

DECKS = Path(__file__).resolve().parent.parent / "decks"
START = 50e-12
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
CAPACITANCE_SLEW = 0.1
# a bound on output resistance that every cell of the library stays under, for the first run's stop time
WEAKEST_OHM = 30e3
ARC_BOUND = (0.05, 2e-3)
HALF_BOUND = (0.025, 1e-3)
ROUNDS = 3
AXIS_LIMIT = 25
MIN_PART = 200


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Arc:
    output: str
    pin: str
    sense: str
    timing_type: str
    states: list


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: dict
    arcs: list
    slews: list
    loads: list
    group: liberty.Group = field(repr=False)


def _axes(cell_group):
    axes = set()
    for pin in cell_group.all("pin"):
        for timing in pin.all("timing"):
            for table in timing.groups:
                axes.add((tuple(liberty.numbers(table.attr("index_1")[0])),
                          tuple(liberty.numbers(table.attr("index_2")[0]))))
    if len(axes) != 1:
        raise CharacteriseError(f"{cell_group.name}: expected one pair of table axes, found {len(axes)}")
    slews, loads = axes.pop()
    return list(slews), list(loads)


def read_cell(name, netlist_path, library=None, axes=None):
    """Pins, functions and arcs from the shipped tt Liberty; axes from it unless given."""
    library = library or liberty.read(kit.tt_liberty(), [name])
    group = library.one("cell", name)
    if group is None:
        raise CharacteriseError(f"{name}: not in the Liberty")
    for kind in ("ff", "latch", "statetable"):
        if group.one(kind) is not None:
            raise CharacteriseError(f"{name}: sequential cells are not characterised in this release")
    inputs = [pin.name for pin in group.all("pin") if pin.attr("direction") == "input"]
    outputs = {pin.name: pin.attr("function") for pin in group.all("pin") if pin.attr("direction") == "output"}
    arcs = []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attr("related_pin")
            timing_type = timing.attr("timing_type", "combinational")
            if timing_type != "combinational":
                raise CharacteriseError(f"{name}: timing_type {timing_type} is not characterised in this release")
            states = logic.side_states(outputs[pin.name], related, inputs)
            if not states:
                raise CharacteriseError(f"{name}: {related} to {pin.name} has no sensitising side state")
            senses = {sense for _, sense in states}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            if sense != timing.attr("timing_sense"):
                raise CharacteriseError(f"{name}: {related} to {pin.name} is {sense} by its function, "
                                        f"{timing.attr('timing_sense')} in the Liberty")
            arcs.append(Arc(pin.name, related, sense, timing_type, states))
    subckt = netlist.read(netlist_path, name)
    slews, loads = axes if axes else _axes(group)
    return Cell(name, subckt.ports, inputs, outputs, arcs, list(slews), list(loads), group)


def _ramp(slew_ns):
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def _wave(start_level, end_level, ramp):
    return f"0 {start_level} {START:.6e} {start_level} {START + ramp:.6e} {end_level}"


def _state_name(state):
    return ",".join(f"{pin}={value}" for pin, value in sorted(state.items())) or "-"


def _output_edge(cell, arc, state, input_edge):
    high = logic.compile_function(cell.outputs[arc.output])({**state, arc.pin: int(input_edge == "rise")})
    return "rise" if high else "fall"


def arc_id(arc, state, input_edge, slew, load):
    return ("arc", arc.output, arc.pin, _state_name(state), input_edge, slew, load)


def capacitance_id(pin, state, input_edge):
    return ("capacitance", pin, _state_name(state), input_edge)


def _point(cell, point_id, vdd):
    kind = point_id[0]
    if kind == "arc":
        _, output, pin, state_name, input_edge, slew, load = point_id
        arc = next(arc for arc in cell.arcs if arc.output == output and arc.pin == pin)
        state = next(state for state, _ in arc.states if _state_name(state) == state_name)
    else:
        _, pin, state_name, input_edge = point_id
        slew, load, arc = CAPACITANCE_SLEW, cell.loads[0], None
        others = [other for other in cell.inputs if other != pin]
        state = next(dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))
                     if _state_name(dict(zip(others, values))) == state_name)
    ramp = _ramp(slew)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    waves = {name.lower(): _wave(start, end, ramp) if name == pin else _wave(state[name] * vdd, state[name] * vdd, ramp)
             for name in cell.inputs}
    point = dict(kind=kind, pin=pin.lower(), waves=waves, ramp=ramp, ramp_end=START + ramp,
                 tstop=START + ramp + 3 * WEAKEST_OHM * load * 1e-12 + 1e-9)
    if kind == "arc":
        output_edge = _output_edge(cell, arc, state, input_edge)
        low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
        point.update(output=arc.output.lower(), input_edge=input_edge, output_edge=output_edge,
                     slew_from=low if output_edge == "rise" else high,
                     slew_to=high if output_edge == "rise" else low,
                     loads={name.lower(): f"{(load if name == arc.output else cell.loads[0]) * 1e-12:.6e}"
                            for name in cell.outputs})
    else:
        point.update(input_edge=input_edge,
                     loads={name.lower(): f"{load * 1e-12:.6e}" for name in cell.outputs})
    return point


def grid_ids(cell, slews, loads):
    ids = []
    for arc in cell.arcs:
        for state, _ in arc.states:
            for input_edge in ("rise", "fall"):
                for slew, load in itertools.product(slews, loads):
                    ids.append(arc_id(arc, state, input_edge, slew, load))
    return ids


def capacitance_ids(cell):
    ids = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            for input_edge in ("rise", "fall"):
                ids.append(capacitance_id(pin, dict(zip(others, values)), input_edge))
    return ids


def render(cell, corner, netlist_path, point_ids, vdd=kit.VDD):
    points = []
    for index, point_id in enumerate(point_ids):
        point = _point(cell, point_id, vdd)
        point["key"] = f"p{index}"
        point["label"] = " ".join(str(part) for part in point_id)
        points.append(point)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    text = environment.get_template("arcs.sp.j2").render(
        cell=cell.name, corner=corner, header=spice.header().rstrip(), netlist=Path(netlist_path).resolve(),
        ports=[port.lower() for port in cell.ports], inputs=[pin.lower() for pin in cell.inputs],
        outputs=[pin.lower() for pin in cell.outputs], points=points, vdd=vdd)
    return text, points


def read_results(path, deck):
    try:
        rows = spice.results(path, ("value", "slew", "final"))
    except spice.SpiceError as error:
        raise CharacteriseError(f"{deck}: {error}") from None
    return {key: (row["value"], row["slew"], row["final"]) for key, row in rows.items()}


def check(points, rows, deck, vdd=kit.VDD):
    """Delay and slew in ns, or pin capacitance in fF, per point; a point that did not switch fails."""
    measured = []
    for point in points:
        if point["key"] not in rows:
            raise CharacteriseError(f"{deck}: no result for {point['label']}")
        value, slew, final = rows[point["key"]]
        if point["kind"] == "arc":
            target = vdd if point["output_edge"] == "rise" else 0.0
            if abs(final - target) > 0.05 * vdd:
                raise CharacteriseError(f"{deck}: {point['label']} ends at {final:.3f} V, not {target} V")
            if not slew > 0:
                raise CharacteriseError(f"{deck}: {point['label']} has slew {slew}")
            measured.append((value * 1e9, slew * 1e9))
        else:
            target = vdd if point["input_edge"] == "rise" else 0.0
            if abs(final - target) > 1e-3 * vdd:
                raise CharacteriseError(f"{deck}: {point['label']} input ends at {final:.3f} V")
            measured.append((abs(value) / vdd * 1e15, 0.0))
    return measured


def _job(cell, corner, netlist_path, point_ids, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "arcs.sp"
    text, points = render(cell, corner, netlist_path, point_ids)
    deck.write_text(text)
    results = folder / "results.txt"
    if results.exists():
        results.unlink()
    spice.run(deck, folder)
    return dict(zip(point_ids, check(points, read_results(results, deck), deck)))


def run_jobs(jobs, workers):
    """jobs: [(cell, corner, netlist_path, point_ids, folder)], one deck and one run folder each."""
    jobs = [job for job in jobs if job[3]]
    results = joblib.Parallel(n_jobs=workers, backend="loky")(joblib.delayed(_job)(*job) for job in jobs)
    return [dict(result) for result in results]


def entry(cell, measured, arc, output_edge, slew, load):
    """Slowest delay and slew over the side states and input edges that give output_edge, in ns."""
    delay = transition = -math.inf
    found = False
    for state, _ in arc.states:
        for input_edge in ("rise", "fall"):
            if _output_edge(cell, arc, state, input_edge) != output_edge:
                continue
            found = True
            value, out_slew = measured[arc_id(arc, state, input_edge, slew, load)]
            delay = max(delay, value)
            transition = max(transition, out_slew)
    return (delay, transition) if found else None


def tables(cell, measured, slews, loads):
    """Each arc's tables per output edge: {(output, pin, edge): (delay, slew)} as arrays over slews and loads."""
    result = {}
    for arc in cell.arcs:
        for output_edge in ("rise", "fall"):
            if entry(cell, measured, arc, output_edge, slews[0], loads[0]) is None:
                continue
            delay = np.empty((len(slews), len(loads)))
            transition = np.empty((len(slews), len(loads)))
            for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
                delay[i, j], transition[i, j] = entry(cell, measured, arc, output_edge, slew, load)
            result[arc.output, arc.pin, output_edge] = (delay, transition)
    return result


def capacitances(cell, measured):
    """Per input pin: (mean of all, mean of rising, mean of falling) charge over swing, in pF."""
    result = {}
    for pin in cell.inputs:
        rises = [value for point_id, (value, _) in measured.items()
                 if point_id[0] == "capacitance" and point_id[1] == pin and point_id[3] == "rise"]
        falls = [value for point_id, (value, _) in measured.items()
                 if point_id[0] == "capacitance" and point_id[1] == pin and point_id[3] == "fall"]
        if not rises or not falls:
            raise CharacteriseError(f"{cell.name}: no charge measured on {pin}")
        result[pin] = tuple(value * 1e-3 for value in
                            (float(np.mean(rises + falls)), float(np.mean(rises)), float(np.mean(falls))))
    return result


def bilinear(slews, loads, table, slew, load):
    """Liberty's bilinear interpolation, extrapolating linearly past the last interval."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise ValueError(f"table is {table.shape}, axes are {len(slews)} by {len(loads)}")
    if len(slews) < 2 or len(loads) < 2:
        raise ValueError("an axis needs two points")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise ValueError("axes must be increasing")
    i = int(np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load, side="right") - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def misses(value, estimate, bound=HALF_BOUND):
    relative, absolute = bound
    return abs(estimate - value) > max(relative * abs(value), absolute)


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def midpoint_ids(cell, slews, loads):
    points = ([(slew, load) for slew in midpoints(slews) for load in loads]
              + [(slew, load) for slew in slews for load in midpoints(loads)]
              + [(slew, load) for slew in midpoints(slews) for load in midpoints(loads)])
    ids = []
    for arc in cell.arcs:
        for state, _ in arc.states:
            for input_edge in ("rise", "fall"):
                ids.extend(arc_id(arc, state, input_edge, slew, load) for slew, load in points)
    return ids


def refinement(cell, measured, slews, loads):
    """Midpoints where bilinear interpolation misses by more than half the arc bound.

    Returns (slews to add, loads to add, [(table, slew, load, simulated, interpolated)]).
    """
    grid = tables(cell, measured, slews, loads)
    add_slews, add_loads, missed = set(), set(), []
    mid_slews, mid_loads = midpoints(slews), midpoints(loads)
    for (output, pin, edge), arrays in grid.items():
        arc = next(arc for arc in cell.arcs if arc.output == output and arc.pin == pin)
        for kind, table in zip(("delay", "slew"), arrays):
            index = 0 if kind == "delay" else 1
            candidates = ([(slew, load, slew, None) for slew in mid_slews for load in loads]
                          + [(slew, load, None, load) for slew in slews for load in mid_loads]
                          + [(slew, load, slew, load) for slew in mid_slews for load in mid_loads])
            for slew, load, new_slew, new_load in candidates:
                simulated = entry(cell, measured, arc, edge, slew, load)[index]
                interpolated = bilinear(slews, loads, table, slew, load)
                if misses(simulated, interpolated):
                    missed.append((f"{pin}-{output}/{edge}/{kind}", slew, load, simulated, interpolated))
                    if new_slew is not None:
                        add_slews.add(new_slew)
                    if new_load is not None:
                        add_loads.add(new_load)
    return sorted(add_slews), sorted(add_loads), missed


@dataclass
class Result:
    cell: Cell
    corner: str
    slews: list
    loads: list
    tables: dict
    capacitances: dict
    missed: list
    points: int

    @property
    def failing(self):
        """Midpoints that interpolation misses by more than the whole arc bound."""
        return [miss for miss in self.missed if misses(miss[3], miss[4], ARC_BOUND)]


def build(cells, corners, netlist_path, run_dir, workers, axes=None, refine=False, log=print):
    """Characterises every cell at every corner; netlist_path(cell, corner) names the netlist."""
    axes = axes or {}
    library = liberty.read(kit.tt_liberty(), cells)
    specs, grids, measured = {}, {}, {}
    for corner in corners:
        for name in cells:
            key = name, corner
            specs[key] = read_cell(name, netlist_path(name, corner), library, axes.get(key))
            grids[key] = (specs[key].slews, specs[key].loads)
            measured[key] = {}

    def measure(round_number, wanted):
        jobs = []
        for key, ids in wanted.items():
            missing = [point_id for point_id in ids if point_id not in measured[key]]
            if missing:
                name, corner = key
                folder = Path(run_dir) / corner / kit.short_name(name) / f"round{round_number}"
                jobs.append((specs[key], corner, netlist_path(name, corner), missing, folder))

        # split decks while workers would idle, at one extra model parse a part
        total = sum(len(job[3]) for job in jobs)
        target = max(MIN_PART, math.ceil(total / max(workers, 1)))
        parts = []
        for cell, corner, path, missing, folder in jobs:
            count = math.ceil(len(missing) / target)
            size = math.ceil(len(missing) / count)
            for part in range(count):
                chunk = missing[part * size:(part + 1) * size]
                parts.append((cell, corner, path, chunk, folder / f"part{part}" if count > 1 else folder))
        jobs = parts
        for job, result in zip(jobs, run_jobs(jobs, workers)):
            measured[job[0].name, job[1]].update(result)
        return sum(len(job[3]) for job in jobs)

    count = measure(0, {key: grid_ids(specs[key], *grids[key]) + capacitance_ids(specs[key]) for key in specs})
    log(f"characterise: {count} points on the starting axes")
    missed = {key: [] for key in specs}
    for round_number in range(1, ROUNDS + 1 if refine else 1):
        count = measure(round_number, {key: midpoint_ids(specs[key], *grids[key]) for key in specs})
        changed = False
        for key in specs:
            add_slews, add_loads, missed[key] = refinement(specs[key], measured[key], *grids[key])
            slews, loads = grids[key]
            if add_slews or add_loads:
                if len(slews) + len(add_slews) > AXIS_LIMIT or len(loads) + len(add_loads) > AXIS_LIMIT:
                    log(f"characterise: {key[0]} at {key[1]} would pass {AXIS_LIMIT} points an axis")
                    continue
                grids[key] = (sorted(set(slews) | set(add_slews)), sorted(set(loads) | set(add_loads)))
                changed = True
                log(f"characterise: {key[0]} at {key[1]}: {len(missed[key])} midpoints miss, "
                    f"axes now {len(grids[key][0])} by {len(grids[key][1])}")
        log(f"characterise: round {round_number}, {count} midpoint runs")
        if not changed:
            break
        count = measure(round_number, {key: grid_ids(specs[key], *grids[key]) for key in specs})
        log(f"characterise: round {round_number}, {count} new grid points")
    if refine:
        measure(ROUNDS + 1, {key: midpoint_ids(specs[key], *grids[key]) for key in specs})
        for key in specs:
            missed[key] = refinement(specs[key], measured[key], *grids[key])[2]

    results = {}
    for key, cell in specs.items():
        slews, loads = grids[key]
        results[key] = Result(cell, key[1], slews, loads, tables(cell, measured[key], slews, loads),
                              capacitances(cell, measured[key]), missed[key], len(measured[key]))
    return results


def library_name(corner):
    return f"jigaged_tt_025C_1v80_{corner}"


def on_axes(result, slews, loads):
    """The result with its tables cut down to axes that are a subset of its own."""
    try:
        rows = [result.slews.index(slew) for slew in slews]
        columns = [result.loads.index(load) for load in loads]
    except ValueError:
        raise CharacteriseError(f"{result.cell.name} at {result.corner}: the axes are not a subset of "
                                f"its {len(result.slews)} by {len(result.loads)} grid") from None
    tables = {key: tuple(array[np.ix_(rows, columns)] for array in arrays) for key, arrays in result.tables.items()}
    return Result(result.cell, result.corner, list(slews), list(loads), tables, result.capacitances, [],
                  result.points)


def write_library(results, corner, path, comment):
    """One corner's Liberty from the cells' results, through a temporary name."""
    chosen = [result for (name, result_corner), result in results.items() if result_corner == corner]
    if not chosen:
        raise CharacteriseError(f"no cell was characterised at {corner}")
    header = liberty.read(kit.tt_liberty(), [])
    cells = []
    for result in chosen:
        senses = {(arc.output, arc.pin): arc.sense for arc in result.cell.arcs}
        cells.append((result.cell.group, result.slews, result.loads, result.tables, result.capacitances, senses))
    text = liberty.library_text(library_name(corner), comment, header, cells)
    return write_text(path, text)
