import math
from pathlib import Path

import pytest

from jigaged.characterise import combinational, flow, grid, read_cell
from jigaged.characterise.arcs import capacitance_ids

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__clkinv_8"
NETLIST = ROOT / "build/netlists/fresh" / f"{CELL}.sp"
SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.0005, 0.0262825, 0.368806]


def _value(point_id):
    """Delay bends along the input slew alone, so bilinear interpolation misses only between slews."""
    if point_id[0] == "capacitance":
        return 22.0 if point_id[3] == "rise" else 21.0, 0.0
    slew, load = point_id[-2:]
    edge = 0.001 if point_id[5] == "rise" else 0.0
    return 0.01 + edge + 0.2 * slew + 0.1 * slew ** 2 + 2.0 * load, 0.005 + 0.1 * slew + 1.0 * load


@pytest.fixture
def jobs(monkeypatch):
    """Every part the flow hands out, as (point ids, folder), with values made up without ngspice."""
    parts = []

    def run_jobs(handed, workers, records_folder=None):
        parts.extend((list(point_ids), Path(folder)) for _, _, _, point_ids, folder in handed)
        return ([{point_id: _value(point_id) for point_id in point_ids} for _, _, _, point_ids, _ in handed],
                combinational.Tally(points=sum(len(job[3]) for job in handed),
                                    transients=2 * sum(len(job[3]) for job in handed), decks=len(handed)))

    def small(name, netlist_path, library=None, axes=None):
        cell = read_cell(name, netlist_path, library)
        cell.axes = {"Y": (list(SLEWS), list(LOADS))}
        return cell

    monkeypatch.setattr(flow, "run_jobs", run_jobs)
    monkeypatch.setattr(flow, "read_cell", small)
    return parts


def _build(tmp_path, refine, workers=2):
    logged = []
    result = flow.build([CELL], ["fresh"], lambda name, corner: NETLIST, tmp_path, workers, refine=refine,
                        log=logged.append)[CELL, "fresh"]
    return result, logged


def test_the_starting_grid_holds_every_grid_and_charge_point_once(tmp_path, jobs, monkeypatch):
    monkeypatch.setattr(flow, "MIN_PART", 5)
    result, logged = _build(tmp_path, refine=False)
    cell = result.cell
    wanted = grid.grid_ids(cell, cell.axes) + capacitance_ids(cell)
    handed = [point_id for ids, _ in jobs for point_id in ids]
    assert sorted(handed) == sorted(wanted) and len(handed) == len(set(handed)) == 20

    # 20 points on 2 workers: parts of at most max(5, ceil(20 / 8)) points, longest first, a folder each
    sizes = [len(ids) for ids, _ in jobs]
    assert sizes == [5, 5, 5, 5]
    assert sorted(folder.name for _, folder in jobs) == ["part0", "part1", "part2", "part3"]
    assert logged == ["characterise: grid, 20 points, 0 from records, 40 transients in 4 decks"]

    # the tables hold the made-up values at every grid point
    delay, transition = result.tables["Y", "A", "combinational", "negative_unate", None, "fall"]
    for (i, slew), (j, load) in zip(enumerate(SLEWS), enumerate(LOADS)):
        assert delay[i, j] == pytest.approx(0.01 + 0.001 + 0.2 * slew + 0.1 * slew ** 2 + 2.0 * load)
        assert transition[i, j] == pytest.approx(0.005 + 0.1 * slew + 1.0 * load)
    assert result.capacitances["A"] == pytest.approx((21.5e-3, 22e-3, 21e-3))


def test_one_part_below_the_least_size(tmp_path, jobs):
    _build(tmp_path, refine=False)
    assert [len(ids) for ids, _ in jobs] == [20]
    assert jobs[0][1] == tmp_path / "fresh" / "clkinv_8" / "grid"


def test_refinement_adds_slews_where_the_delay_bends(tmp_path, jobs):
    result, logged = _build(tmp_path, refine=True)
    slews, loads = result.axes["Y"]
    assert set(SLEWS) < set(slews) and set(LOADS) <= set(loads)
    assert not result.failing

    # every midpoint of the refined table is within half the bound, and no point was simulated twice
    handed = [point_id for ids, _ in jobs for point_id in ids]
    assert len(handed) == len(set(handed))
    delay = result.tables["Y", "A", "combinational", "negative_unate", None, "rise"][0]
    for slew in grid.midpoints(slews):
        for load in grid.midpoints(loads) + loads:
            simulated = _value(("arc", "Y", "A", "combinational", "-", "fall", slew, load))[0]
            assert not grid.misses(simulated, grid.bilinear(slews, loads, delay, slew, load))
    assert logged[0].startswith("characterise: grid, 20 points") and logged[1].startswith("characterise: round1, ")
    assert any(line.startswith("characterise: round1_grid, ") for line in logged)
    assert logged[-1].startswith("characterise: last, ")


def test_a_part_that_fails_stops_the_build(tmp_path, monkeypatch, jobs):
    def failing(*arguments):
        raise combinational.CharacteriseError("deck: ngspice stopped")

    monkeypatch.setattr(flow, "run_jobs", failing)
    with pytest.raises(combinational.CharacteriseError, match="ngspice stopped"):
        _build(tmp_path, refine=False)
