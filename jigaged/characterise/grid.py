import dataclasses
import itertools
import math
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

# a pulse width bends where it meets the ramp, at width = slew / KINK_SHARE; no kink point within KINK_NS of an
# axis point, and new constraint axis points rounded to AXIS_DIGITS decimals of a ns
KINK_SHARE = 0.6
KINK_NS = 0.1e-3
AXIS_DIGITS = 4

# side states whose searches agree this closely at every point of the first grid are searched as one
AGREE_NS = 0.05e-3


class Miss(NamedTuple):
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float


class ConstraintMiss(NamedTuple):
    table: str
    clock_slew: float
    data_slew: float
    simulated: float
    interpolated: float


def whole_bound(miss):
    return CONSTRAINT_BOUND if isinstance(miss, ConstraintMiss) else ARC_BOUND


def past_bound(miss, bound=None):
    """How far a miss lies past its whole bound in ns, negative within it; nothing is divided by a table value,
    which for a hold can be zero."""
    relative, absolute = bound or whole_bound(miss)
    return abs(miss.interpolated - miss.simulated) - max(relative * abs(miss.simulated), absolute)


def worst_miss(missed):
    """The miss farthest past its whole bound, the first of equals."""
    if not missed:
        raise CharacteriseError("no misses")
    return max(missed, key=past_bound)


def describe(miss):
    """A miss in words, in ps."""
    where = f"{miss.slew:.6g} ns, {miss.load:.6g} pF" if isinstance(miss, Miss) else (
        f"{miss.clock_slew:.6g} ns" + ("" if math.isnan(miss.data_slew) else f", {miss.data_slew:.6g} ns"))
    return (f"{miss.table} at {where}: {miss.simulated * 1e3:.2f} ps simulated, {miss.interpolated * 1e3:.2f} ps "
            f"interpolated, {(miss.interpolated - miss.simulated) * 1e3:+.2f} ps")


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
    for (output, pin, timing_type, sense, when, edge), arrays in grid.items():
        arc = cell.arc(output, pin, timing_type, sense, when)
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
                    if arc.when is not None:
                        name += f"~{arc.when}"
                    missed.append(Miss(f"{name}-{output}/{edge}/{kind}", slew, load, simulated, interpolated))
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


def constraint_searches(label, axes, names, measured):
    """{midpoint: (searched entry, the table's interpolation) in ns} of every midpoint of a constraint table."""
    values = constraint_values(axes, names, measured)
    by_point = _by_point(measured)
    errors = {}
    for point, _, _ in constraint_neighbours(axes):
        simulated = constraint_entry(measured, point, names, partial=True, searched=by_point.get(point, {}))
        if simulated is None:
            raise CharacteriseError(f"{label}: midpoint {point} was not simulated")
        errors[point] = simulated, interpolate(axes, values, point)
    return errors


def constraint_errors(label, axes, names, measured):
    """{midpoint: searched entry less the table's interpolation, ns}."""
    return {point: simulated - interpolated
            for point, (simulated, interpolated) in constraint_searches(label, axes, names, measured).items()}


def interval_errors(axes, errors, bound=CONSTRAINT_HALF_BOUND[1]):
    """[{interval index: ns}] a table axis, the largest error past the bound that each interval carries.

    A midpoint on a grid line belongs to the interval of its own axis. A centre belongs to the axis whose edge
    midpoints carry its error, or to both when each carries more than half of it, each then with its share; the
    first axis takes a centre whose shares are equal and neither more than half.
    """
    found = [{} for _ in axes]

    def take(axis, index, error):
        found[axis][index] = max(found[axis].get(index, 0.0), abs(error))

    if len(axes) == 1:
        for i, middle in enumerate(midpoints(axes[0])):
            error = _error_at(errors, (middle,))
            if abs(error) > bound:
                take(0, i, error)
        return found
    clocks, datas = axes
    clock_middles, data_middles = midpoints(clocks), midpoints(datas)
    for i, clock in enumerate(clock_middles):
        for data in datas:
            error = _error_at(errors, (clock, data))
            if abs(error) > bound:
                take(0, i, error)
    for j, data in enumerate(data_middles):
        for clock in clocks:
            error = _error_at(errors, (clock, data))
            if abs(error) > bound:
                take(1, j, error)
    for i, clock in enumerate(clock_middles):
        for j, data in enumerate(data_middles):
            error = _error_at(errors, (clock, data))
            if not abs(error) > bound:
                continue
            shares = (abs(_error_at(errors, (clock, datas[j])) + _error_at(errors, (clock, datas[j + 1]))) / 2,
                      abs(_error_at(errors, (clocks[i], data)) + _error_at(errors, (clocks[i + 1], data))) / 2)
            if all(share > abs(error) / 2 for share in shares):
                take(0, i, shares[0])
                take(1, j, shares[1])
            else:
                axis = 0 if shares[0] >= shares[1] else 1
                take(axis, (i, j)[axis], error)
    return found


def _error_at(errors, point):
    if point not in errors:
        raise CharacteriseError(f"no midpoint error at {point}")
    return errors[point]


def spacing(error, bound=CONSTRAINT_HALF_BOUND[1]):
    """Intervals that a bend needs, from the error of its midpoint.

    With f'' = 8·error/L² over an interval of length L, a spacing of h = √(8·bound/|f''|) = L·√(bound/|error|)
    leaves every midpoint within the bound. Never fewer than two.
    """
    if not math.isfinite(error) or not bound > 0:
        raise CharacteriseError(f"a midpoint error of {error} ns has no spacing")
    return max(2, math.ceil(math.sqrt(abs(error) / bound) - 1e-9))


def split(low, high, count):
    """count equal intervals between low and high, as the points inside, rounded to the axis digits."""
    points = sorted({round(low + (high - low) * k / count, AXIS_DIGITS) for k in range(1, count)})
    return [point for point in points if low < point < high]


def kinks(axis, measured, names, share=KINK_SHARE, near_ns=KINK_NS):
    """Slews between two searched points of a pulse-width table where the width crosses slew/share.

    The crossing is where the width meets the ramp, a kink that interpolation misses by up to twice its
    interval's midpoint error. The width of full pulses, on the side above slew/share, is extended by the line
    through its two searched points nearest the crossing, and meets slew/share there; with one point on that
    side, the crossing is found linearly between the two points around it. None is kept within near_ns of an
    axis point.
    """
    by_point = _by_point(measured)
    searched = sorted((point[0], constraint_entry(measured, point, names, partial=True, searched=found))
                      for point, found in by_point.items() if found)
    gaps = [width - slew / share for slew, width in searched]
    found = []
    for i in range(len(searched) - 1):
        if gaps[i] * gaps[i + 1] >= 0:
            continue
        (slew_a, _), (slew_b, _) = searched[i], searched[i + 1]
        crossing = slew_a + (slew_b - slew_a) * gaps[i] / (gaps[i] - gaps[i + 1])
        full = [i - 1, i] if gaps[i] > 0 else [i + 1, i + 2]
        if 0 <= min(full) and max(full) < len(searched) and all(gaps[k] > 0 for k in full):
            (s1, w1), (s2, w2) = searched[full[0]], searched[full[1]]
            slope = (w2 - w1) / (s2 - s1)
            if slope != 1 / share:
                met = (w1 - slope * s1) / (1 / share - slope)
                if slew_a <= met <= slew_b:
                    crossing = met
        if all(abs(crossing - point) > near_ns for point in axis):
            found.append(round(crossing, AXIS_DIGITS))
    return found


def constraint_refinement(label, axes, names, measured, kink=False):
    """Points to add to each axis where midpoints miss by more than the half-bound, at the spacing that each
    interval's bend asks for, and with kink the slews where a pulse width meets slew/0.6.

    Returns ([values to add] an axis, [ConstraintMiss]).
    """
    searches = constraint_searches(label, axes, names, measured)
    errors = {point: simulated - interpolated for point, (simulated, interpolated) in searches.items()}
    missed = [ConstraintMiss(label, point[0], point[1] if len(point) == 2 else float("nan"), simulated, interpolated)
              for point, (simulated, interpolated) in searches.items()
              if misses(simulated, interpolated, CONSTRAINT_HALF_BOUND)]
    # an interval that holds a kink gains the kink alone, which its bend does not describe
    crossings = []
    if kink:
        if len(axes) != 1:
            raise CharacteriseError(f"{label}: a kink is looked for on one axis, the table has {len(axes)}")
        crossings = kinks(axes[0], measured, names)
    additions = []
    for axis, carried in zip(axes, interval_errors(axes, errors)):
        added = set(crossings)
        for index, error in carried.items():
            if not any(axis[index] < crossing < axis[index + 1] for crossing in crossings):
                added.update(split(axis[index], axis[index + 1], spacing(error)))
        additions.append(added)
    return [sorted(added - set(axis)) for axis, added in zip(axes, additions)], missed


def worst_interval(axes, errors):
    """(low, high) an axis of the interval, a cell of a two-axis table, where refinement left its largest
    midpoint error, with that error in ns; the first of equals.

    A cell's error is the largest over its centre and the four midpoints on its edges.
    """
    if len(axes) == 1:
        candidates = [(((axes[0][i], axes[0][i + 1]),), abs(_error_at(errors, (middle,))))
                      for i, middle in enumerate(midpoints(axes[0]))]
    else:
        clocks, datas = axes
        candidates = []
        for i, clock in enumerate(midpoints(clocks)):
            for j, data in enumerate(midpoints(datas)):
                around = [(clock, data), (clock, datas[j]), (clock, datas[j + 1]), (clocks[i], data),
                          (clocks[i + 1], data)]
                candidates.append((((clocks[i], clocks[i + 1]), (datas[j], datas[j + 1])),
                                   max(abs(_error_at(errors, point)) for point in around)))
    if not candidates:
        raise CharacteriseError("a table with one point an axis has no interval")
    top = max(error for _, error in candidates)
    return next(candidate for candidate in candidates if candidate[1] == top)
