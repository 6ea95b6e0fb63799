import dataclasses
import itertools
from typing import NamedTuple

import numpy as np

from .arcs import COMBINATIONAL, DISABLE, CharacteriseError, arc_id, input_edges
from .combinational import _candidates, entry, tables

ARC_BOUND = (0.05, 2e-3)
HALF_BOUND = (0.025, 1e-3)
ROUNDS = 3
AXIS_LIMIT = 25

# setup, hold and pulse width in ns, absolute
CONSTRAINT_BOUND = (0.0, 1e-3)
CONSTRAINT_HALF_BOUND = (0.0, 0.5e-3)

# side states whose searches agree this closely at every point of the first grid are searched as one
AGREE_NS = 0.05e-3


class ConstraintMiss(NamedTuple):
    table: str
    clock_slew: float
    data_slew: float
    simulated: float
    interpolated: float


def whole_bound(miss):
    return CONSTRAINT_BOUND if isinstance(miss, ConstraintMiss) else ARC_BOUND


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


def _arc_ids(cell, arc, points):
    return [arc_id(arc, state, input_edge, slew, load) for state, _ in arc.states
            for input_edge in input_edges(cell, arc, state) for slew, load in points]


def grid_ids(cell, axes):
    ids = []
    for arc in cell.arcs:
        slews, loads = axes[arc.output]
        ids.extend(_arc_ids(cell, arc, list(itertools.product(slews, loads))))
    return ids


def _neighbours(slews, loads):
    """Every midpoint of a grid with the grid points around it."""
    found = []
    for i, slew in enumerate(midpoints(slews)):
        found += [((slew, load), [(slews[i], load), (slews[i + 1], load)]) for load in loads]
    for j, load in enumerate(midpoints(loads)):
        found += [((slew, load), [(slew, loads[j]), (slew, loads[j + 1])]) for slew in slews]
    for i, slew in enumerate(midpoints(slews)):
        for j, load in enumerate(midpoints(loads)):
            found.append(((slew, load), [(slews[a], loads[b]) for a in (i, i + 1) for b in (j, j + 1)]))
    return found


def near(value, top, bound):
    """value comes within the bound (relative, absolute) of top, the slowest or the largest."""
    relative, absolute = bound
    return top - value <= max(relative * abs(top), absolute)


def contenders(cell, measured, arc, output_edge, slew, load):
    """(state items, input edge) of every simulated edge within the arc bound of the slowest delay or of the
    largest slew at a grid point."""
    found = _candidates(cell, measured, arc, output_edge, slew, load, False)
    if not found:
        return set()
    slowest, largest = max(item[0] for item in found), max(item[1] for item in found)
    return {item[2:] for item in found if near(item[0], slowest, ARC_BOUND) or near(item[1], largest, ARC_BOUND)}


def midpoint_ids(cell, axes, measured):
    """Midpoints in every side state and input edge that comes within the arc bound of the entry at a grid point
    around them.

    A grid point is simulated in every state. A state a little faster at both grid points can still bend past
    the slowest between them, so every state near the slowest delay or the largest slew is simulated.
    """
    ids = []
    for arc in cell.arcs:
        slews, loads = axes[arc.output]
        for (slew, load), around in _neighbours(slews, loads):
            chosen = set()
            for output_edge in ("rise", "fall"):
                for grid_slew, grid_load in around:
                    chosen |= contenders(cell, measured, arc, output_edge, grid_slew, grid_load)
            ids.extend(arc_id(arc, dict(state), input_edge, slew, load) for state, input_edge in sorted(chosen))
    return ids


def refinement(cell, measured, axes):
    """Midpoints where bilinear interpolation misses by more than half the arc bound.

    Returns ({output: (slews to add, loads to add)}, [(table, slew, load, simulated, interpolated)]).
    """
    grid = tables(cell, measured, axes)
    additions, missed = {}, []
    for (output, pin, timing_type, edge), arrays in grid.items():
        arc = cell.arc(output, pin, timing_type)
        slews, loads = axes[output]
        add_slews, add_loads = (set(part) for part in additions.get(output, ((), ())))
        mid_slews, mid_loads = midpoints(slews), midpoints(loads)
        kinds = ("delay",) if timing_type == DISABLE else ("delay", "slew")
        for index, (kind, table) in enumerate(zip(kinds, arrays)):
            candidates = ([(slew, load, slew, None) for slew in mid_slews for load in loads]
                          + [(slew, load, None, load) for slew in slews for load in mid_loads]
                          + [(slew, load, slew, load) for slew in mid_slews for load in mid_loads])
            for slew, load, new_slew, new_load in candidates:
                simulated = entry(cell, measured, arc, edge, slew, load, partial=True)[index]
                interpolated = bilinear(slews, loads, table, slew, load)
                if misses(simulated, interpolated):
                    name = pin if timing_type == COMBINATIONAL else f"{pin}({timing_type})"
                    missed.append((f"{name}-{output}/{edge}/{kind}", slew, load, simulated, interpolated))
                    if new_slew is not None:
                        add_slews.add(new_slew)
                    if new_load is not None:
                        add_loads.add(new_load)
        if add_slews or add_loads:
            additions[output] = (sorted(add_slews), sorted(add_loads))
    return additions, missed


def on_axes(result, axes):
    """The result with its tables cut down to axes that are a subset of its own, per output."""
    cut = {}
    for key, arrays in result.tables.items():
        (slews, loads), (wanted_slews, wanted_loads) = result.axes[key[0]], axes[key[0]]
        try:
            rows = [slews.index(slew) for slew in wanted_slews]
            columns = [loads.index(load) for load in wanted_loads]
        except ValueError:
            raise CharacteriseError(f"{result.cell.name} at {result.corner}: the axes of {key[0]} are not a "
                                    f"subset of its {len(slews)} by {len(loads)} grid") from None
        cut[key] = tuple(array[np.ix_(rows, columns)] for array in arrays)
    return dataclasses.replace(result, axes={output: (list(pair[0]), list(pair[1])) for output, pair in axes.items()},
                               tables=cut, missed=[])


def interpolate(axes, values, point):
    """A constraint table's value between grid points: bilinear on two axes, linear on one."""
    if len(axes) == 2:
        return bilinear(axes[0], axes[1], values, *point)
    if len(axes) != 1 or len(point) != 1:
        raise ValueError(f"a constraint table has one or two axes, and a point as many values; found {len(axes)} "
                         f"axes and {point}")
    axis = np.asarray(axes[0], dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(axis),):
        raise ValueError(f"table is {values.shape}, the axis has {len(axis)} points")
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise ValueError("an axis needs two increasing points")
    i = int(np.clip(np.searchsorted(axis, point[0], side="right") - 1, 0, len(axis) - 2))
    u = (point[0] - axis[i]) / (axis[i + 1] - axis[i])
    return float((1 - u) * values[i] + u * values[i + 1])


def constraint_neighbours(axes):
    """(midpoint, grid points around it, the value it adds to each axis or None) of a constraint table."""
    if len(axes) == 1:
        axis = axes[0]
        return [((middle,), [(axis[i],), (axis[i + 1],)], (middle,)) for i, middle in enumerate(midpoints(axis))]
    clock_slews, data_slews = axes
    found = []
    for i, clock in enumerate(midpoints(clock_slews)):
        found += [((clock, data), [(clock_slews[i], data), (clock_slews[i + 1], data)], (clock, None))
                  for data in data_slews]
    for j, data in enumerate(midpoints(data_slews)):
        found += [((clock, data), [(clock, data_slews[j]), (clock, data_slews[j + 1])], (None, data))
                  for clock in clock_slews]
    for i, clock in enumerate(midpoints(clock_slews)):
        for j, data in enumerate(midpoints(data_slews)):
            around = [(clock_slews[a], data_slews[b]) for a in (i, i + 1) for b in (j, j + 1)]
            found.append(((clock, data), around, (clock, data)))
    return found


def _by_point(measured):
    found = {}
    for (point, name), value in measured.items():
        found.setdefault(point, {})[name] = value
    return found


def constraint_entry(measured, point, names, partial=False, searched=None):
    """The largest value over every side state searched at a point, which must include names unless partial."""
    searched = _by_point(measured).get(point, {}) if searched is None else searched
    missing = [name for name in names if name not in searched]
    if missing and not partial:
        raise CharacteriseError(f"no constraint result at {point} in {missing[0]}")
    return max(searched.values()) if searched else None


def constraint_values(axes, names, measured):
    """The table over its axes, every entry the largest over the side states searched there."""
    by_point = _by_point(measured)
    values = [constraint_entry(measured, point, names, searched=by_point.get(point, {}))
              for point in itertools.product(*axes)]
    return np.array(values, dtype=float).reshape([len(axis) for axis in axes])


def state_values(axes, name, measured):
    """One side state's own values over the axes."""
    missing = [point for point in itertools.product(*axes) if (point, name) not in measured]
    if missing:
        raise CharacteriseError(f"no constraint result at {missing[0]} in {name}")
    values = [measured[point, name] for point in itertools.product(*axes)]
    return np.array(values, dtype=float).reshape([len(axis) for axis in axes])


def constraint_groups(axes, names, measured, agree=AGREE_NS):
    """Side states that agree within agree ns at every grid point, as lists of names with the one to search first.

    A state joins the first group whose every member it agrees with. The state searched for a group is the one
    largest at the most grid points, the first of equals.
    """
    values = {name: state_values(axes, name, measured).reshape(-1) for name in names}
    for name, found in values.items():
        if not np.all(np.isfinite(found)):
            raise CharacteriseError(f"a constraint result in {name} is not a finite number")
    groups = []
    for name in names:
        for group in groups:
            if all(np.all(np.abs(values[name] - values[other]) <= agree) for other in group):
                group.append(name)
                break
        else:
            groups.append([name])
    chosen = []
    for group in groups:
        largest = np.max([values[name] for name in group], axis=0)
        wins = {name: int(np.sum(values[name] == largest)) for name in group}
        first = max(group, key=lambda name: (wins[name], -group.index(name)))
        chosen.append([first] + [name for name in group if name != first])
    return chosen


def _unsearched(plan, measured):
    return {point: [name for name in names if (point, name) not in measured]
            for point, names in plan.items() if any((point, name) not in measured for name in names)}


def constraint_grid_plan(axes, names, measured):
    """{point: [state name]} of every grid point in every state not yet searched."""
    return _unsearched({point: list(names) for point in itertools.product(*axes)}, measured)


def constraint_midpoint_plan(axes, names, measured):
    """{midpoint: [state name]} in every state within 1 ps of the largest at a grid point around it.

    Every grid point is searched in every state, so a midpoint needs only the states that can set the table there.
    """
    plan = {}
    for point, around, _ in constraint_neighbours(axes):
        chosen = set()
        for grid_point in around:
            values = {name: measured[grid_point, name] for name in names if (grid_point, name) in measured}
            if len(values) != len(names):
                raise CharacteriseError(f"grid point {grid_point} was not searched in every state")
            largest = max(values.values())
            chosen |= {name for name, value in values.items() if near(value, largest, CONSTRAINT_BOUND)}
        plan[point] = [name for name in names if name in chosen]
    return _unsearched(plan, measured)


def constraint_refinement(label, axes, names, measured):
    """Midpoints where interpolation misses by more than the half-bound.

    Returns (values to add to each axis, [ConstraintMiss]).
    """
    values = constraint_values(axes, names, measured)
    by_point = _by_point(measured)
    additions = [set() for _ in axes]
    missed = []
    for point, _, adds in constraint_neighbours(axes):
        simulated = constraint_entry(measured, point, names, partial=True, searched=by_point.get(point, {}))
        if simulated is None:
            raise CharacteriseError(f"{label}: midpoint {point} was not simulated")
        interpolated = interpolate(axes, values, point)
        if misses(simulated, interpolated, CONSTRAINT_HALF_BOUND):
            missed.append(ConstraintMiss(label, point[0], point[1] if len(point) == 2 else float("nan"), simulated,
                                         interpolated))
            for axis, value in zip(additions, adds):
                if value is not None:
                    axis.add(value)
    return [sorted(axis) for axis in additions], missed
