import csv
import io
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty
from .characterise.arcs import COMBINATIONAL, DISABLE, EDGES, CharacteriseError, arc_id, input_edges, read_cell
from .characterise.combinational import entry, run_jobs
from .characterise.grid import ARC_BOUND, bilinear, misses, past_bound
from .files import write_text

CELL = "sky130_fd_sc_hd__ebufn_4"
OUTPUT = "Z"
GROUPS = {"delay": "cell_{}", "slew": "{}_transition"}
COLUMNS = ("corner", "arc", "edge", "kind", "point", "slew_ns", "index_load_pf", "outside_load_pf", "simulated_ns",
           "table_ns", "error_ps", "bound_ps", "verdict")

# the index and the capacitance are both written to 10 decimals, so a kit load is found within this
MATCH = 1e-9

# points of the kit's 7 by 7 grid and cells of it whose centres are checked, as (slew, load) indices. The
# centres of every cell are checked, and the grid at its four corners and its middle alone, to hold the three
# corners within about 4 minutes on two cores. The whole grid costs twice as much.
WHOLE_GRID = tuple(itertools.product(range(7), range(7)))
GRID_POINTS = ((0, 0), (0, 6), (3, 3), (6, 0), (6, 6))
CENTRES = tuple(itertools.product(range(6), range(6)))


class ThreeStateCheckError(ValueError):
    pass


@dataclass
class Table:
    arc: object
    edge: str
    kind: str
    slews: list
    loads: list
    values: np.ndarray

    @property
    def name(self):
        return f"{self.arc.pin}/{self.arc.timing_type}/{GROUPS[self.kind].format(self.edge)}"

    def interpolated(self, slew, load):
        return bilinear(self.slews, self.loads, self.values, slew, load)


@dataclass
class Row:
    corner: str
    table: Table
    point: str
    slew: float
    index_load: float
    outside_load: float
    simulated: float
    interpolated: float

    @property
    def error_ps(self):
        return (self.interpolated - self.simulated) * 1e3

    @property
    def bound_ps(self):
        return max(ARC_BOUND[0] * abs(self.simulated), ARC_BOUND[1]) * 1e3

    @property
    def misses(self):
        return misses(self.simulated, self.interpolated, ARC_BOUND)

    @property
    def past_ps(self):
        return past_bound(self, ARC_BOUND) * 1e3

    def describe(self):
        return (f"{self.table.name} at {self.slew:.6g} ns, {self.index_load:.6g} pF indexed "
                f"({self.outside_load:.6g} pF outside): {self.simulated * 1e3:.2f} ps simulated, "
                f"{self.interpolated * 1e3:.2f} ps in the table, {self.error_ps:+.3f} ps against "
                f"{self.bound_ps:.3f} ps allowed")


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ThreeStateCheckError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ThreeStateCheckError(f"{where}: {text!r} is not a finite number")
    return value


def read_library(path, corner):
    """The library's header and ebufn_4, refused unless it is in ns and pF and named for the corner."""
    path = Path(path)
    if CELL not in liberty.cell_names(path):
        raise ThreeStateCheckError(f"{path}: no cell {CELL}")
    library = liberty.read(path, [CELL])

    # the netlists are picked by the corner, so a library of another corner would be judged against them
    if not library.name.endswith(f"_{corner}"):
        raise ThreeStateCheckError(f"{path}: library {library.name} is not of the corner {corner}")
    if library.attr("time_unit") != "1ns":
        raise ThreeStateCheckError(f"{path}: time_unit is {library.attr('time_unit')}, the check reads ns")
    unit = library.attr("capacitive_load_unit")
    if not (isinstance(unit, list) and len(unit) == 2 and unit[1].lower() == "pf"
            and _number(unit[0], f"{path}: capacitive_load_unit") == 1.0):
        raise ThreeStateCheckError(f"{path}: capacitive_load_unit is {unit}, the check reads pF")
    return library


def own_capacitance(library):
    """Z's capacitance attribute in pF, which the written index holds on top of the load outside."""
    pin = library.one("cell", CELL).one("pin", OUTPUT)
    if pin is None or pin.attr("three_state") is None:
        raise ThreeStateCheckError(f"library {library.name}: {CELL} has no three-state pin {OUTPUT}")
    if pin.attr("capacitance") is None:
        raise ThreeStateCheckError(f"library {library.name}: {CELL} {OUTPUT} has no capacitance")
    value = _number(pin.attr("capacitance"), f"library {library.name}: {CELL} {OUTPUT} capacitance")
    if not value > 0:
        raise ThreeStateCheckError(f"library {library.name}: {CELL} {OUTPUT} has capacitance {value} pF")
    return value


def _table(library, timing, arc, edge, kind):
    group_name = GROUPS[kind].format(edge)
    where = f"library {library.name}: {CELL} {arc.pin}/{arc.timing_type}/{group_name}"
    group = timing.one(group_name)
    if group is None:
        raise ThreeStateCheckError(f"{where}: no such table")
    try:
        slews, loads = (liberty.numbers(group.attr(index)[0]) for index in ("index_1", "index_2"))
        values = np.array([liberty.numbers(row) for row in group.attr("values") or []], dtype=float)
    except (TypeError, ValueError):
        raise ThreeStateCheckError(f"{where}: an index or a row is not a list of numbers") from None
    if values.shape != (len(slews), len(loads)):
        raise ThreeStateCheckError(f"{where}: values of shape {values.shape} on {len(slews)} by {len(loads)} axes")
    if min(len(slews), len(loads)) < 2 or np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise ThreeStateCheckError(f"{where}: an axis has fewer than two points or does not increase")
    if not np.all(np.isfinite(values)):
        raise ThreeStateCheckError(f"{where}: a value is not a finite number")
    return Table(arc, edge, kind, slews, loads, values)


def tables(library, cell):
    """Every delay and slew table of Z in the library, for the arcs of the shipped cell; the disable arc's
    transitions are scalar zeros and are left out."""
    pin = library.one("cell", CELL).one("pin", OUTPUT)
    found = []
    for arc in [arc for arc in cell.arcs if arc.output == OUTPUT]:
        timings = [timing for timing in pin.all("timing") if timing.attr("related_pin") == arc.pin
                   and timing.attr("timing_type", COMBINATIONAL) == arc.timing_type]
        if len(timings) != 1:
            raise ThreeStateCheckError(f"library {library.name}: {CELL} has {len(timings)} {arc.timing_type} "
                                       f"groups from {arc.pin} to {OUTPUT}")
        kinds = ("delay",) if arc.timing_type == DISABLE else ("delay", "slew")
        found += [_table(library, timings[0], arc, edge, kind) for edge in EDGES for kind in kinds]
    return found


def _place(axis, value, where):
    found = [item for item in axis if abs(item - value) <= MATCH]
    if len(found) != 1:
        raise ThreeStateCheckError(f"{where}: {value:.10g} is not on the axis "
                                   f"{', '.join(f'{item:g}' for item in axis)}")
    return found[0]


def points(table, kit_axes, capacitance, grid_points=GRID_POINTS, centres=CENTRES):
    """[(grid or centre, slew, index load)] of a table: the kit's grid points, found on the table's axes with
    its loads taken outside the cell, and the centres of the kit's grid cells."""
    where = f"{CELL} {table.name}"
    if not table.loads[0] - capacitance > 0:
        raise ThreeStateCheckError(f"{where}: the index starts at {table.loads[0]:g} pF, which leaves no load "
                                   f"outside a capacitance of {capacitance:g} pF")
    kit_slews, kit_loads = kit_axes
    slews = [_place(table.slews, slew, f"{where}: the kit's slew") for slew in kit_slews]
    outside = [load - capacitance for load in table.loads]
    loads = [table.loads[outside.index(_place(outside, load, f"{where}: the kit's load outside the cell"))]
             for load in kit_loads]
    found = [("grid", slews[i], loads[j]) for i, j in grid_points]
    found += [("centre", (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2) for i, j in centres]
    return found


def point_ids(cell, table_points, capacitance):
    """Every side state and input edge of every arc at every point, each once, at the load outside the cell."""
    ids = []
    for table, found in table_points:
        for _, slew, load in found:
            ids += [arc_id(table.arc, state, input_edge, slew, load - capacitance) for state, _ in table.arc.states
                    for input_edge in input_edges(cell, table.arc, state)]
    return list(dict.fromkeys(ids))


def _result(measured, point_id):
    value = measured.get(point_id)
    label = " ".join(str(part) for part in point_id)
    if value is None:
        raise ThreeStateCheckError(f"{CELL}: no simulation result for {label}")
    if not (isinstance(value, (tuple, list)) and len(value) == 2
            and all(isinstance(item, (int, float, np.floating)) and not isinstance(item, bool)
                    and math.isfinite(item) for item in value)):
        raise ThreeStateCheckError(f"{CELL}: the simulation result {value!r} of {label} is not a delay and a slew")


def simulated(cell, measured, arc, edge, kind, slew, outside):
    """The entry as the characteriser writes it: the slowest delay or the largest slew over the side states and
    input edges that give the output edge."""
    for state, _ in arc.states:
        for input_edge in input_edges(cell, arc, state):
            _result(measured, arc_id(arc, state, input_edge, slew, outside))
    found = entry(cell, measured, arc, edge, slew, outside)
    if found is None:
        raise ThreeStateCheckError(f"{CELL}: no side state of {arc.pin}/{arc.timing_type} gives a {edge} of {OUTPUT}")
    return found[0] if kind == "delay" else found[1]


def compare(corner, cell, table_points, capacitance, measured):
    """[Row] of every table at its points, in the library's order."""
    rows = []
    for table, found in table_points:
        for place, slew, load in found:
            outside = load - capacitance
            rows.append(Row(corner, table, place, slew, load, outside,
                            simulated(cell, measured, table.arc, table.edge, table.kind, slew, outside),
                            table.interpolated(slew, load)))
    return rows


def measure(cell, corner, netlist, ids, folder, workers=1):
    """({point id: (delay, slew)}, Tally) from the characteriser's decks, one deck and run folder a worker.

    No records are taken, so every point is simulated again.
    """
    parts = max(1, min(workers, len(ids)))

    # every part takes every parts-th point, so that the long disable runs at large loads are shared out
    jobs = [(cell, corner, netlist, ids[part::parts], Path(folder) / f"part{part}") for part in range(parts)]
    try:
        results, tally = run_jobs(jobs, workers)
    except CharacteriseError as error:
        raise ThreeStateCheckError(str(error)) from None
    measured = {}
    for result in results:
        measured.update(result)
    return measured, tally


def check(library_path, corner, netlists, folder, workers=1, log=print, grid_points=GRID_POINTS, centres=CENTRES):
    """[Row] of every delay and slew table of ebufn_4's Z against its own simulation, and the Tally."""
    library = read_library(library_path, corner)
    capacitance = own_capacitance(library)
    netlist = Path(netlists) / corner / f"{CELL}.sp"
    if not netlist.is_file():
        raise ThreeStateCheckError(f"{netlist}: no such netlist")
    cell = read_cell(CELL, netlist)
    table_points = [(table, points(table, cell.axes[OUTPUT], capacitance, grid_points, centres))
                    for table in tables(library, cell)]
    ids = point_ids(cell, table_points, capacitance)
    measured, tally = measure(cell, corner, netlist, ids, Path(folder) / corner, workers)
    log(f"check-three-state: {corner}, {len(ids)} points, {tally.transients} transients in {tally.decks} decks")
    return compare(corner, cell, table_points, capacitance, measured), tally


def worst(rows):
    """The row farthest past its bound, the first of equals."""
    if not rows:
        raise ThreeStateCheckError("no rows")
    return max(rows, key=lambda row: row.past_ps)


def text(rows, first_line):
    buffer = io.StringIO()
    buffer.write(f"# {first_line}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row.corner, f"{row.table.arc.pin}/{row.table.arc.timing_type}", row.table.edge,
                         row.table.kind, row.point, f"{row.slew:.7f}", f"{row.index_load:.10f}",
                         f"{row.outside_load:.10f}", f"{row.simulated:.6f}", f"{row.interpolated:.6f}",
                         f"{row.error_ps:.4f}", f"{row.bound_ps:.4f}", "miss" if row.misses else "pass"])
    return buffer.getvalue()


def write(library_path, corner, netlists, folder, out, workers=1, command="make three-state-check", log=print,
          grid_points=GRID_POINTS, centres=CENTRES):
    """Writes every row, then fails when any misses the arc bound (5% or 2 ps, whichever is larger)."""
    rows, tally = check(library_path, corner, netlists, folder, workers, log, grid_points, centres)
    first_line = (f"generated by `{command}` (jigaged check-three-state) from {tally.transients} ngspice transients "
                  f"of {CELL} at {corner} against {library_path}")
    path = write_text(out, text(rows, first_line))
    top = worst(rows)
    log(f"check-three-state: {path}: {len(rows)} rows, worst {top.describe()}")
    failed = [row for row in rows if row.misses]
    if failed:
        raise ThreeStateCheckError(f"{len(failed)} of {len(rows)} rows of {CELL} {OUTPUT} at {corner} miss the arc "
                                   f"bound, worst {top.describe()}")
    return path
