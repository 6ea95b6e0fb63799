import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import joblib

from .. import kit, liberty
from .arcs import Cell, _state_name, capacitance_ids, read_cell
from .combinational import capacitances, run_jobs, tables
from .constraints import axes_of, constraints_of, measure as search_states
from .grid import (AXIS_LIMIT, ROUNDS, constraint_grid_plan, constraint_groups, constraint_midpoint_plan,
                   constraint_refinement, constraint_values, grid_ids, interpolate, midpoint_ids, misses, refinement,
                   state_values, whole_bound)

MIN_PART = 200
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


def constraint_tables(cells, corners, netlist_path, run_dir, workers, refine=False, log=print, records_folder=None):
    """{(cell, corner): ({(pin, timing_type, edge): (axes, values)}, [ConstraintMiss])} of the cells with an ff group.

    Each table is searched in its own job and deck. With refine, midpoints are added by the delay tables' rule
    with the constraint half-bound. The fresh corner, or else the first, is searched first in every step, and
    the other corners start each search from its values.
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

    def interpolated(key, state, point):
        """The state's own values on the last whole grid of a table at the point, or None without them."""
        axes = complete[key]
        if axes is None or any((grid_point, state) not in measured[key] for grid_point in itertools.product(*axes)):
            return None
        return interpolate(axes, state_values(axes, state, measured[key]), point)

    def guesses_of(key, plan):
        """{(point, state name): ns}: the state's own table interpolated at the point, or the leading corner's
        value at the same point and state before the table has a whole grid.

        Where both exist, the leading corner adds how far its own value at the point lies from its
        interpolation, because the ageing shift is tens of ps and the interpolation misses by a few.
        """
        name, corner, table = key
        leading_key = name, leading, table
        known = measured[leading_key] if corner != leading else {}
        guesses = {}
        for point, states in plan.items():
            for state in states:
                own = interpolated(key, state, point)
                across = interpolated(leading_key, state, point) if (point, state) in known else None
                if own is not None and across is not None:
                    guesses[point, state] = own + known[point, state] - across
                elif own is not None:
                    guesses[point, state] = own
                elif (point, state) in known:
                    guesses[point, state] = known[point, state]
        return guesses

    def search(label, plans):
        found, runs = 0, 0
        for first in (True, False):
            jobs = []
            for key, plan in plans.items():
                name, corner, table = key
                if not plan or (corner == leading) != first:
                    continue
                folder = Path(run_dir) / corner / kit.short_name(name) / "constraints" / "_".join(table) / label
                jobs.append((key, (name, corner, netlist_path(name, corner), specs[key], plan,
                                   guesses_of(key, plan), folder, records_folder)))
            if not jobs:
                continue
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

    search("constraints", {key: constraint_grid_plan(grids[key], names[key], measured[key]) for key in specs})

    # states that agree on the first grid are searched as one from here on
    for key in specs:
        groups = constraint_groups(grids[key], names[key], measured[key])
        searched[key] = [group[0] for group in groups]
        if len(groups) < len(names[key]):
            log(f"characterise: {key[0]} {'/'.join(key[2])} at {key[1]}: side states "
                f"{'; '.join(' and '.join(group) for group in groups)} searched as {len(groups)}")
    missed = {key: [] for key in specs}
    for round_number in range(1, ROUNDS + 1 if refine else 1):
        search(f"constraints_round{round_number}",
               {key: constraint_midpoint_plan(grids[key], searched[key], measured[key]) for key in specs})
        changed = False
        for key in specs:
            label = "/".join(key[2])
            additions, missed[key] = constraint_refinement(label, grids[key], searched[key], measured[key])
            if not any(additions):
                continue
            if any(len(axis) + len(added) > AXIS_LIMIT for axis, added in zip(grids[key], additions)):
                log(f"characterise: {key[0]} {label} at {key[1]} would pass {AXIS_LIMIT} points an axis")
                continue
            grids[key] = [sorted(set(axis) | set(added)) for axis, added in zip(grids[key], additions)]
            changed = True
            log(f"characterise: {key[0]} {label} at {key[1]}: {len(missed[key])} midpoints miss, axes now "
                f"{' by '.join(str(len(axis)) for axis in grids[key])}")
        if not changed:
            break
        search(f"constraints_round{round_number}_grid",
               {key: constraint_grid_plan(grids[key], searched[key], measured[key]) for key in specs})
    if refine:
        search("constraints_last",
               {key: constraint_midpoint_plan(grids[key], searched[key], measured[key]) for key in specs})
        for key in specs:
            missed[key] = constraint_refinement("/".join(key[2]), grids[key], searched[key], measured[key])[1]

    found = {}
    for key in specs:
        name, corner, table = key
        entry = found.setdefault((name, corner), ({}, []))
        axes = tuple(list(axis) for axis in grids[key])
        entry[0][table] = axes, constraint_values(grids[key], searched[key], measured[key])
        entry[1].extend(missed[key])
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
        found, constraint_missed = searched.get(key, ({}, []))
        results[key] = Result(cell, key[1], grids[key], tables(cell, measured[key], grids[key]),
                              capacitances(cell, measured[key]), missed[key] + constraint_missed, len(measured[key]),
                              found)
    return results
