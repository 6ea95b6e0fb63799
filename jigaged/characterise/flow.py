import math
from dataclasses import dataclass
from pathlib import Path

from .. import kit, liberty
from .arcs import Cell, capacitance_ids, read_cell
from .combinational import capacitances, run_jobs, tables
from .grid import ARC_BOUND, AXIS_LIMIT, ROUNDS, grid_ids, midpoint_ids, misses, refinement

MIN_PART = 200
PARTS_PER_WORKER = 4


@dataclass
class Result:
    cell: Cell
    corner: str
    axes: dict
    tables: dict
    capacitances: dict
    missed: list
    points: int

    @property
    def failing(self):
        """Midpoints that interpolation misses by more than the whole arc bound."""
        return [miss for miss in self.missed if misses(miss[3], miss[4], ARC_BOUND)]


def build(cells, corners, netlist_path, run_dir, workers, refine=False, log=print):
    """Characterises every cell at every corner; netlist_path(cell, corner) names the netlist."""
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
        for job, result in zip(jobs, run_jobs(jobs, workers)):
            measured[job[0].name, job[1]].update(result)
        return sum(len(job[3]) for job in jobs)

    count = measure("grid", {key: grid_ids(specs[key], grids[key]) + capacitance_ids(specs[key]) for key in specs})
    log(f"characterise: {count} points on the starting axes")
    missed = {key: [] for key in specs}
    for round_number in range(1, ROUNDS + 1 if refine else 1):
        count = measure(f"round{round_number}", {key: midpoint_ids(specs[key], grids[key], measured[key]) for key in specs})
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
        log(f"characterise: round {round_number}, {count} midpoint runs")
        if not changed:
            break
        count = measure(f"round{round_number}_grid", {key: grid_ids(specs[key], grids[key]) for key in specs})
        log(f"characterise: round {round_number}, {count} new grid points")
    if refine:
        measure("last", {key: midpoint_ids(specs[key], grids[key], measured[key]) for key in specs})
        for key in specs:
            missed[key] = refinement(specs[key], measured[key], grids[key])[1]

    results = {}
    for key, cell in specs.items():
        results[key] = Result(cell, key[1], grids[key], tables(cell, measured[key], grids[key]),
                              capacitances(cell, measured[key]), missed[key], len(measured[key]))
    return results
