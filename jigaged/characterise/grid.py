import dataclasses
import itertools

import numpy as np

from .arcs import COMBINATIONAL, DISABLE, CharacteriseError, arc_id, input_edges
from .combinational import entry, largest, slowest, tables

ARC_BOUND = (0.05, 2e-3)
HALF_BOUND = (0.025, 1e-3)
ROUNDS = 3
AXIS_LIMIT = 25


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


def midpoint_ids(cell, axes, measured):
    """Midpoints in the side states and input edges that give the entry at a grid point around them.

    A grid point is simulated in every state, so a midpoint only needs the states that give the slowest delay
    or the largest slew next to it.
    """
    ids = []
    for arc in cell.arcs:
        slews, loads = axes[arc.output]
        for (slew, load), around in _neighbours(slews, loads):
            chosen = set()
            for output_edge in ("rise", "fall"):
                for grid_slew, grid_load in around:
                    for pick in (slowest, largest):
                        found = pick(cell, measured, arc, output_edge, grid_slew, grid_load)
                        if found is not None:
                            chosen.add(found)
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
