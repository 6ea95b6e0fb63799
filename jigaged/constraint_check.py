import csv
import importlib
import io
import math
from dataclasses import dataclass
from pathlib import Path

import joblib
import numpy as np

from . import kit, liberty
from .characterise.grid import interpolate
from .files import write_text

LIMIT_PS = 1.0
COLUMNS = ("cell", "corner", "table", "grid", "clock_slew_ns", "data_slew_ns", "searched_ns", "interpolated_ns",
           "error_ps", "verdict")
INTERVAL_COLUMNS = ("cell", "corner", "table", "grid", "clock_slew_low_ns", "clock_slew_high_ns", "data_slew_low_ns",
                    "data_slew_high_ns", "midpoint_error_ps")
EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}


class ConstraintCheckError(ValueError):
    pass


@dataclass
class Table:
    cell: str
    pin: str
    timing_type: str
    edge: str
    axes: list
    values: np.ndarray

    @property
    def name(self):
        return f"{self.pin}/{self.timing_type}/{self.edge}"

    @property
    def key(self):
        return self.pin, self.timing_type, self.edge

    @property
    def grid(self):
        return " by ".join(str(len(axis)) for axis in self.axes)


@dataclass
class Row:
    cell: str
    corner: str
    table: str
    grid: str
    point: tuple
    searched: float
    interpolated: float

    @property
    def error_ps(self):
        return (self.searched - self.interpolated) * 1e3

    @property
    def misses(self):
        return abs(self.error_ps) > LIMIT_PS


def tables(library):
    """Every rise_constraint and fall_constraint table of every cell, with its axes and values in ns."""
    found = []
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            for timing in pin.all("timing"):
                for group in timing.groups:
                    if group.kind not in EDGES:
                        continue
                    where = f"{cell.name}: {pin.name}/{timing.attr('timing_type')}/{EDGES[group.kind]}"
                    try:
                        axes = [liberty.numbers(group.attr(f"index_{number}")[0]) for number in (1, 2)
                                if group.attr(f"index_{number}") is not None]
                        values = np.array([liberty.numbers(row) for row in group.attr("values") or []])
                    except (TypeError, ValueError):
                        raise ConstraintCheckError(f"{where}: an index or a row is not a list of numbers") from None
                    if len(axes) == 1:
                        values = values.reshape(-1)
                    if not axes or values.shape != tuple(len(axis) for axis in axes):
                        raise ConstraintCheckError(f"{where}: values of shape {values.shape} on "
                                                   f"{' by '.join(str(len(axis)) for axis in axes) or 'no'} axes")
                    if any(len(axis) < 2 or np.any(np.diff(axis) <= 0) for axis in axes):
                        raise ConstraintCheckError(f"{where}: an axis has fewer than two points or does not increase")
                    if timing.attr("timing_type") is None:
                        raise ConstraintCheckError(f"{where}: the timing group has no timing_type")
                    found.append(Table(cell.name, pin.name, timing.attr("timing_type"), EDGES[group.kind], axes,
                                       values))
    return found


def probe(axes, interval):
    """A third of the way into the interval on every axis, given as (low, high) an axis.

    Refinement searches only midpoints, so this point is never one that built the table.
    """
    if len(interval) != len(axes):
        raise ConstraintCheckError(f"an interval of {len(interval)} axes for a table of {len(axes)}")
    point = []
    for axis, (low, high) in zip(axes, interval):
        places = [i for i, value in enumerate(axis[:-1]) if math.isclose(value, low, rel_tol=0, abs_tol=1e-9)]
        if not places or not math.isclose(axis[places[0] + 1], high, rel_tol=0, abs_tol=1e-9):
            raise ConstraintCheckError(f"{low:g} to {high:g} ns is not an interval of the axis "
                                       f"{', '.join(f'{value:g}' for value in axis)}")
        low, high = axis[places[0]], axis[places[0] + 1]
        point.append(low + (high - low) / 3)
    return tuple(point)


def intervals_path(library_path):
    """The intervals written with a library: lib/NAME.lib has lib/NAME.intervals.csv."""
    path = Path(library_path)
    return path.with_name(f"{path.stem}.intervals.csv")


def intervals_text(rows, first_line):
    """The intervals where refinement left each table's largest midpoint error, from
    [(cell, corner, table name, axes, ((low, high) an axis), error ns)]."""
    buffer = io.StringIO()
    buffer.write(f"# {first_line}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(INTERVAL_COLUMNS)
    for cell, corner, table, axes, interval, error in rows:
        bounds = [f"{value:.6f}" for pair in interval for value in pair] + [""] * (4 - 2 * len(interval))
        writer.writerow([cell, corner, table, " by ".join(str(len(axis)) for axis in axes), *bounds,
                         f"{error * 1e3:.4f}"])
    return buffer.getvalue()


def _generated_csv(path, columns, what):
    """(first line without its '# ', csv.DictReader of the rest) of a file written with a generator line."""
    if not path.is_file():
        raise ConstraintCheckError(f"{path}: no such {what}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise ConstraintCheckError(f"{path}:1: no generator line")
    reader = csv.DictReader(lines[1:])
    missing = [column for column in columns if column not in (reader.fieldnames or ())]
    if missing:
        raise ConstraintCheckError(f"{path}:2: missing column {', '.join(missing)}")
    return lines[0][2:], reader


def read_intervals(path):
    """{(cell, table name): ((low, high) an axis)} of an intervals file, refused when it is missing or garbled."""
    path = Path(path)
    _, reader = _generated_csv(path, INTERVAL_COLUMNS, "intervals file")
    found = {}
    for number, row in enumerate(reader, 3):
        try:
            clock = (float(row["clock_slew_low_ns"]), float(row["clock_slew_high_ns"]))
            data = ((float(row["data_slew_low_ns"]), float(row["data_slew_high_ns"]))
                    if row["data_slew_low_ns"] or row["data_slew_high_ns"] else None)
            error = float(row["midpoint_error_ps"])
        except (TypeError, ValueError):
            raise ConstraintCheckError(f"{path}:{number}: a slew or the error is not a number") from None
        interval = (clock,) if data is None else (clock, data)
        if not all(math.isfinite(value) for pair in interval for value in pair) or not math.isfinite(error) \
                or any(not low < high for low, high in interval):
            raise ConstraintCheckError(f"{path}:{number}: {interval} is not an increasing interval")
        key = row["cell"], row["table"]
        if key in found:
            raise ConstraintCheckError(f"{path}:{number}: {row['cell']} {row['table']} a second time")
        found[key] = interval
    if not found:
        raise ConstraintCheckError(f"{path}: no rows")
    return found


def interpolated(table, point):
    """Liberty's value between grid points: bilinear on two axes, linear on one."""
    return interpolate(table.axes, table.values, point)


def read_library(path, corner):
    """The library with every cell, refused unless it is in ns and named for the corner."""
    library = liberty.read(path, liberty.cell_names(path))
    if not library.all("cell"):
        raise ConstraintCheckError(f"{path}: no cells")
    if library.attr("time_unit") != "1ns":
        raise ConstraintCheckError(f"{path}: time_unit is {library.attr('time_unit')}, the check reads ns")

    # the netlists are picked by the corner, so a library of another corner would be judged against them
    if not library.name.endswith(f"_{corner}"):
        raise ConstraintCheckError(f"{path}: library {library.name} is not of the corner {corner}")
    return library


def _searched(table, point, found):
    if not isinstance(found, dict) or point not in found:
        raise ConstraintCheckError(f"{table.cell}: the search of {table.name} gave no result at {point}")
    value = found[point]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value):
        raise ConstraintCheckError(f"{table.cell}: the search of {table.name} gave {value!r} at {point}")
    return float(value)


def check(library, corner, netlists, folder, search, constraints_of, intervals, workers=1):
    """One search per constraint table, a third into the interval where refinement left its largest midpoint
    error (intervals, read_intervals'), as [Row] in the library's order.

    search(cell, corner, netlist, constraint, points, folder, guesses={point: ns}) -> {point: ns} and
    constraints_of(cell, library) -> [constraint with pin, timing_type and edge] are the characteriser's.
    """
    found = tables(library)
    if not found:
        raise ConstraintCheckError(f"library {library.name} holds no constraint table")

    # every cell is asked, so that a cell whose tables were all left out fails too
    jobs = []
    for cell in [group.name for group in library.all("cell")]:
        listed = {(item.pin, item.timing_type, item.edge): item for item in constraints_of(cell, library)}
        own = [table for table in found if table.cell == cell]
        if not listed and not own:
            continue
        unsearched = [table.name for table in own if table.key not in listed]
        if unsearched:
            raise ConstraintCheckError(f"{cell}: no search for {', '.join(unsearched)}")
        untabled = sorted("/".join(key) for key in set(listed) - {table.key for table in own})
        if untabled:
            raise ConstraintCheckError(f"{cell}: no table in library {library.name} for {', '.join(untabled)}")
        netlist = Path(netlists) / corner / f"{cell}.sp"
        if not netlist.is_file():
            raise ConstraintCheckError(f"{netlist}: no such netlist")
        for table in own:
            if (cell, table.name) not in intervals:
                raise ConstraintCheckError(f"{cell}: no interval for {table.name}")
            try:
                point = probe(table.axes, intervals[cell, table.name])
            except ConstraintCheckError as error:
                raise ConstraintCheckError(f"{cell}: {table.name}: {error}") from None
            place = Path(folder) / corner / kit.short_name(cell) / table.name.replace("/", "_")
            jobs.append((table, point, netlist, listed[table.key], place))

    # the table's own value starts the search's bracket, which widens until it holds a pass and a fail
    results = joblib.Parallel(n_jobs=workers)(
        joblib.delayed(search)(table.cell, corner, netlist, constraint, [point], place,
                               guesses={point: interpolated(table, point)})
        for table, point, netlist, constraint, place in jobs)
    return [Row(table.cell, corner, table.name, table.grid, point, _searched(table, point, result),
                interpolated(table, point))
            for (table, point, *_), result in zip(jobs, results)]


def worst(rows):
    """The row with the largest error either way, the first of equals."""
    if not rows:
        raise ConstraintCheckError("no rows")
    return max(rows, key=lambda row: abs(row.error_ps))


def text(rows, first_line):
    buffer = io.StringIO()
    buffer.write(f"# {first_line}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        point = [f"{value:.6f}" for value in row.point] + [""] * (2 - len(row.point))
        writer.writerow([row.cell, row.corner, row.table, row.grid, *point, f"{row.searched:.6f}",
                         f"{row.interpolated:.6f}",
                         f"{row.error_ps:.4f}", "miss" if row.misses else "pass"])
    return buffer.getvalue()


def read_rows(path):
    """(first line, [row dict]) of a written check, refused when it is missing or garbled."""
    path = Path(path)
    first_line, reader = _generated_csv(path, COLUMNS, "check")
    rows = []
    for number, row in enumerate(reader, 3):
        try:
            error = float(row["error_ps"])
        except (TypeError, ValueError):
            raise ConstraintCheckError(f"{path}:{number}: error_ps is not a number") from None
        if not math.isfinite(error) or row["verdict"] not in ("pass", "miss"):
            raise ConstraintCheckError(f"{path}:{number}: error_ps {row['error_ps']} with verdict {row['verdict']}")
        rows.append({**row, "error_ps": error})
    if not rows:
        raise ConstraintCheckError(f"{path}: no rows")
    return first_line, rows


def write(library_path, corner, netlists, folder, out, search, constraints_of, workers=1,
          command="make constraint-check", log=print, intervals=None):
    """Writes the rows, then fails when any table misses by more than 1 ps.

    intervals names the file of read_intervals, the library's own (intervals_path) unless given.
    """
    library = read_library(library_path, corner)
    found = read_intervals(intervals or intervals_path(library_path))
    rows = check(library, corner, netlists, folder, search, constraints_of, found, workers)
    first_line = (f"generated by `{command}` (jigaged check-constraints) from one ngspice search per constraint "
                  f"table of {library_path} at {corner}")
    path = write_text(out, text(rows, first_line))
    top = worst(rows)
    log(f"check-constraints: {path}: {len(rows)} tables, worst {top.cell} {top.table} at "
        f"{', '.join(f'{value:g}' for value in top.point)} ns: {top.searched * 1e3:.2f} ps searched, "
        f"{top.interpolated * 1e3:.2f} ps interpolated, {top.error_ps:+.4f} ps")
    failed = [row for row in rows if row.misses]
    if failed:
        raise ConstraintCheckError(f"{len(failed)} of {len(rows)} constraint tables miss the search by more than "
                                   f"{LIMIT_PS:g} ps between grid points, worst {top.cell} {top.table} "
                                   f"{top.error_ps:+.4f} ps")
    return path


def searches():
    """The characteriser's search, and its constraint list.

    The constraints are listed from the shipped tt Liberty, not from the library under check, so that a table
    the library lacks fails the check too.
    """
    name = f"{__package__}.characterise.constraints"
    try:
        constraints = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise ConstraintCheckError(f"{name}, which holds the search, is not installed") from None

    def shipped(cell, library):
        return constraints.constraints_of(cell, liberty.read(kit.tt_liberty(), [cell]))

    return constraints.search, shipped
