import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import joblib

from .. import kit, liberty
from .arcs import Cell, _state_name, capacitance_ids, read_cell
from .combinational import capacitances, run_jobs, tables
from .constraints import axes_of, constraints_of, measure as search_states
from .grid import (AXIS_LIMIT, ROUNDS, constraint_errors, constraint_grid_plan, constraint_groups,
                   constraint_midpoint_plan, constraint_refinement, constraint_values, grid_ids, interpolate,
                   midpoint_ids, misses, refinement, state_values, whole_bound, worst_interval)

MIN_PART = 200
# a table's plan is split into no more parts than it holds this many points, at one model parse a part
MIN_SEARCHES = 6
PARTS_PER_WORKER = 4
LEADING_CORNER = "fresh"


@dataclass
class Result:
    cell: Cell
    corner: str
    axes: dict
    tables: dict
    capacitances: dict
    missed: list
    points: int
    constraints: dict = field(default_factory=dict)
    intervals: dict = field(default_factory=dict)

    @property
    def failing(self):
        """Midpoints that interpolation misses by more than the whole bound, 5% or 2 ps for an arc, 1 ps for a
        constraint."""
        return [miss for miss in self.missed if misses(miss[3], miss[4], whole_bound(miss))]


def _constraint_job(name, corner, netlist, constraint, plan, guesses, folder, records_folder=None):
    states = {_state_name(state): state for state in constraint.states}
    found = search_states(name, corner, netlist, constraint,
                          {point: [states[state] for state in names] for point, names in plan.items()}, folder,
                          guesses=guesses, records_folder=records_folder)
    return {key: result.value for key, result in found.items()}, sum(result.runs for result in found.values())


def split_plan(plan, parts):
    """A search plan {point: [state]} in at most parts pieces by the point's first value, the clock slew, with
    every row in one piece and the pieces in order."""
    rows = sorted({point[0] for point in plan})
    count = max(1, min(parts, len(rows)))
    size = math.ceil(len(rows) / count)
    pieces = []
    for part in range(count):
        wanted = set(rows[part * size:(part + 1) * size])
        piece = {point: states for point, states in plan.items() if point[0] in wanted}
        if piece:
            pieces.append(piece)
    return pieces


def constraint_tables(cells, corners, netlist_path, run_dir, workers, refine=False, log=print, records_folder=None):
    """{(cell, corner): ({(pin, timing_type, edge): (axes, values)}, [ConstraintMiss], {(pin, timing_type, edge):
    worst interval})} of the cells with an ff group; the worst intervals, grid.worst_interval's, only with refine.

    The fresh corner, or else the first, is built first: its kit grid in every side state, then with refine its
    rounds of midpoints, each interval that misses gaining points at the spacing of its bend. Every other corner
    then searches the kit grid in every state, takes the leading corner's axes, and refines from there. A search
    where a value is known starts from it.
    """
    library = liberty.read(kit.tt_liberty(), cells)
    leading = LEADING_CORNER if LEADING_CORNER in corners else corners[0]
    specs, grids, complete, measured = {}, {}, {}, {}
    for name in cells:
        listed = constraints_of(name, library)
        starting = axes_of(name, library) if listed else {}
        for corner in corners:
            for constraint in listed:
                key = name, corner, constraint.key
                specs[key] = constraint
                grids[key] = [list(axis) for axis in starting[constraint.key]]
                complete[key] = None
                measured[key] = {}
    names = {key: [_state_name(state) for state in constraint.states] for key, constraint in specs.items()}
    searched = dict(names)
    leaders = {}

    def interpolated(key, state, point, axes):
        """The state's values on axes interpolated at the point, or its group's searched state's, or None when a
        grid point lacks both."""
        if axes is None:
            return None
        for stand_in in (state, leaders.get(key, {}).get(state, state)):
            if all((grid_point, stand_in) in measured[key] for grid_point in itertools.product(*axes)):
                return interpolate(axes, state_values(axes, stand_in, measured[key]), point)
        return None

    def known(key, state, point):
        """The state's value at the point, or its group's searched state's, or None."""
        value = measured[key].get((point, state))
        return measured[key].get((point, leaders.get(key, {}).get(state, state))) if value is None else value

    def guesses_of(key, plan):
        """{(point, state name): ns}: the state's own table interpolated at the point, moved by how far the
        leading corner's value there lies from its interpolation on the same axes; or the leading corner's value
        at the same point before the table has a whole grid.

        The ageing shift is tens of ps, and interpolation misses by a few.
        """
        name, corner, table = key
        leading_key = name, leading, table
        guesses = {}
        for point, states in plan.items():
            for state in states:
                axes = complete[key]
                own = interpolated(key, state, point, axes)
                across = None
                if corner != leading:
                    across = known(leading_key, state, point)
                if own is not None and across is not None:
                    base = interpolated(leading_key, state, point, axes)
                    guesses[point, state] = own + (across - base if base is not None else 0.0)
                elif own is not None:
                    guesses[point, state] = own
                elif across is not None:
                    guesses[point, state] = across
        return guesses

    def search(label, plans):
        jobs = []
        waiting = {key: plan for key, plan in plans.items() if plan}
        parts = math.ceil(PARTS_PER_WORKER * max(workers, 1) / max(len(waiting), 1))
        for key, plan in waiting.items():
            name, corner, table = key
            folder = Path(run_dir) / corner / kit.short_name(name) / "constraints" / "_".join(table) / label
            pieces = split_plan(plan, min(parts, math.ceil(len(plan) / MIN_SEARCHES)))
            for number, piece in enumerate(pieces):
                jobs.append((key, (name, corner, netlist_path(name, corner), specs[key], piece,
                                   guesses_of(key, piece), folder / f"part{number}" if len(pieces) > 1 else folder,
                                   records_folder)))
        jobs.sort(key=lambda job: -sum(len(states) for states in job[1][4].values()))
        found, runs = 0, 0
        if jobs:
            results = joblib.Parallel(n_jobs=workers, backend="loky")(
                joblib.delayed(_constraint_job)(*arguments) for _, arguments in jobs)
            for (key, _), (values, count) in zip(jobs, results):
                measured[key].update(values)
                found += len(values)
                runs += count
        for key in plans:
            if not constraint_grid_plan(grids[key], searched[key], measured[key]):
                complete[key] = grids[key]
        if found:
            log(f"characterise: {label}, {found} constraint searches, {runs} transients")

    def group(keys):
        """States that agree on the kit grid are searched as one from here on."""
        for key in keys:
            groups = constraint_groups(grids[key], names[key], measured[key])
            searched[key] = [members[0] for members in groups]
            leaders[key] = {member: members[0] for members in groups for member in members}
            if len(groups) < len(names[key]):
                log(f"characterise: {key[0]} {'/'.join(key[2])} at {key[1]}: side states "
                    f"{'; '.join(' and '.join(members) for members in groups)} searched as {len(groups)}")

    def refine_tables(keys, label):
        for round_number in range(1, ROUNDS + 1):
            search(f"{label}_round{round_number}",
                   {key: constraint_midpoint_plan(grids[key], searched[key], measured[key]) for key in keys})
            changed = False
            for key in keys:
                table = "/".join(key[2])
                additions, missed[key] = constraint_refinement(table, grids[key], searched[key], measured[key],
                                                               kink=key[2][1] == "min_pulse_width")
                if not any(additions):
                    continue
                if any(len(axis) + len(added) > AXIS_LIMIT for axis, added in zip(grids[key], additions)):
                    log(f"characterise: {key[0]} {table} at {key[1]} would pass {AXIS_LIMIT} points an axis")
                    continue
                grids[key] = [sorted(set(axis) | set(added)) for axis, added in zip(grids[key], additions)]
                changed = True
                log(f"characterise: {key[0]} {table} at {key[1]}: {len(missed[key])} midpoints miss, axes now "
                    f"{' by '.join(str(len(axis)) for axis in grids[key])}")
            if not changed:
                break
            search(f"{label}_round{round_number}_grid",
                   {key: constraint_grid_plan(grids[key], searched[key], measured[key]) for key in keys})
        search(f"{label}_last",
               {key: constraint_midpoint_plan(grids[key], searched[key], measured[key]) for key in keys})
        for key in keys:
            missed[key] = constraint_refinement("/".join(key[2]), grids[key], searched[key], measured[key])[1]

    missed = {key: [] for key in specs}
    first = [key for key in specs if key[1] == leading]
    rest = [key for key in specs if key[1] != leading]
    search("constraints", {key: constraint_grid_plan(grids[key], names[key], measured[key]) for key in first})
    group(first)
    if refine:
        refine_tables(first, "constraints")
    if rest:
        search("constraints", {key: constraint_grid_plan(grids[key], names[key], measured[key]) for key in rest})
        group(rest)
        for key in rest:
            grids[key] = [list(axis) for axis in grids[key[0], leading, key[2]]]
        search("constraints_axes", {key: constraint_grid_plan(grids[key], searched[key], measured[key])
                                    for key in rest})
        if refine:
            refine_tables(rest, "constraints_aged")

    found = {}
    for key in specs:
        name, corner, table = key
        entry = found.setdefault((name, corner), ({}, [], {}))
        axes = tuple(list(axis) for axis in grids[key])
        entry[0][table] = axes, constraint_values(grids[key], searched[key], measured[key])
        entry[1].extend(missed[key])
        if refine:
            entry[2][table] = worst_interval(grids[key], constraint_errors("/".join(table), grids[key], searched[key],
                                                                          measured[key]))
    return found


def build(cells, corners, netlist_path, run_dir, workers, refine=False, log=print, constraints=False,
          records_folder=None):
    """Characterises every cell at every corner; netlist_path(cell, corner) names the netlist.

    With constraints, the setup, hold and pulse-width tables of cells with an ff group are searched too. With
    records_folder, every point is kept there as a record and a matching record is taken instead of a run.
    """
    library = liberty.read(kit.tt_liberty(), cells)
    specs, grids, measured = {}, {}, {}
    for corner in corners:
        for name in cells:
            key = name, corner
            specs[key] = read_cell(name, netlist_path(name, corner), library)
            grids[key] = dict(specs[key].axes)
            measured[key] = {}

    def measure(label, wanted):
        jobs = []
        for key, ids in wanted.items():
            missing = [point_id for point_id in ids if point_id not in measured[key]]
            if missing:
                name, corner = key
                folder = Path(run_dir) / corner / kit.short_name(name) / label
                jobs.append((specs[key], corner, netlist_path(name, corner), missing, folder))

        # a few parts a worker, longest first, at one extra model parse a part
        total = sum(len(job[3]) for job in jobs)
        target = max(MIN_PART, math.ceil(total / (PARTS_PER_WORKER * max(workers, 1))))
        parts = []
        for cell, corner, path, missing, folder in jobs:
            count = math.ceil(len(missing) / target)
            size = math.ceil(len(missing) / count)
            for part in range(count):
                chunk = missing[part * size:(part + 1) * size]
                parts.append((cell, corner, path, chunk, folder / f"part{part}" if count > 1 else folder))
        jobs = sorted(parts, key=lambda job: -len(job[3]))
        results, tally = run_jobs(jobs, workers, records_folder)
        for job, result in zip(jobs, results):
            measured[job[0].name, job[1]].update(result)
        log(f"characterise: {label}, {tally.points + tally.recorded} points, {tally.recorded} from records, "
            f"{tally.transients} transients in {tally.decks} decks")

    measure("grid", {key: grid_ids(specs[key], grids[key]) + capacitance_ids(specs[key]) for key in specs})
    missed = {key: [] for key in specs}
    for round_number in range(1, ROUNDS + 1 if refine else 1):
        measure(f"round{round_number}", {key: midpoint_ids(specs[key], grids[key], measured[key]) for key in specs})
        changed = False
        for key in specs:
            additions, missed[key] = refinement(specs[key], measured[key], grids[key])
            for output, (add_slews, add_loads) in additions.items():
                slews, loads = grids[key][output]
                if len(slews) + len(add_slews) > AXIS_LIMIT or len(loads) + len(add_loads) > AXIS_LIMIT:
                    log(f"characterise: {key[0]} {output} at {key[1]} would pass {AXIS_LIMIT} points an axis")
                    continue
                grids[key][output] = (sorted(set(slews) | set(add_slews)), sorted(set(loads) | set(add_loads)))
                changed = True
                log(f"characterise: {key[0]} {output} at {key[1]}: {len(missed[key])} midpoints miss, "
                    f"axes now {len(grids[key][output][0])} by {len(grids[key][output][1])}")
        if not changed:
            break
        measure(f"round{round_number}_grid", {key: grid_ids(specs[key], grids[key]) for key in specs})
    if refine:
        measure("last", {key: midpoint_ids(specs[key], grids[key], measured[key]) for key in specs})
        for key in specs:
            missed[key] = refinement(specs[key], measured[key], grids[key])[1]

    searched = (constraint_tables(cells, corners, netlist_path, run_dir, workers, refine, log, records_folder)
                if constraints else {})

    results = {}
    for key, cell in specs.items():
        found, constraint_missed, intervals = searched.get(key, ({}, [], {}))
        results[key] = Result(cell, key[1], grids[key], tables(cell, measured[key], grids[key]),
                              capacitances(cell, measured[key]), missed[key] + constraint_missed, len(measured[key]),
                              found, intervals)
    return results
