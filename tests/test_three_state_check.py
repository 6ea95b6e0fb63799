import dataclasses
import itertools
import math
import re
from pathlib import Path

import pytest

from jigaged import cli, kit, liberty, spice, three_state_check
from jigaged.characterise import arcs
from jigaged.characterise.arcs import read_cell
from jigaged.characterise.combinational import Tally
from jigaged.three_state_check import CELL, Row, ThreeStateCheckError

ROOT = Path(__file__).resolve().parent.parent
SMALL = Path(__file__).resolve().parent / "cases" / "three_state_check" / "jigaged_small_fresh.lib"
NETLISTS = ROOT / "build" / "netlists"
CAPACITANCE = 0.008
SLEWS = [0.1, 0.3, 1.1]
OUTSIDE = [0.002, 0.022, 0.102]
SMALL_GRID = list(itertools.product(range(3), range(3)))
SMALL_CENTRES = list(itertools.product(range(2), range(2)))
TABLES = ["A/combinational/cell_rise", "A/combinational/rise_transition", "A/combinational/cell_fall",
          "A/combinational/fall_transition", "TE_B/three_state_enable/cell_rise",
          "TE_B/three_state_enable/rise_transition", "TE_B/three_state_enable/cell_fall",
          "TE_B/three_state_enable/fall_transition", "TE_B/three_state_disable/cell_rise",
          "TE_B/three_state_disable/cell_fall"]

# the second simulation's point: the kit's third slew and third load less the kit's 5.204 fF of Z
SECOND_SLEW_NS = 0.0531329
SECOND_OUTSIDE_PF = 0.00380133


@pytest.fixture(scope="module")
def cell():
    return read_cell(CELL, NETLISTS / "fresh" / f"{CELL}.sp")


@pytest.fixture
def small_kit(monkeypatch, cell):
    """The check on the small library, whose axes hold a 3 by 3 kit grid outside the cell."""
    small = dataclasses.replace(cell, axes={"Z": (SLEWS, OUTSIDE)})
    monkeypatch.setattr(three_state_check, "read_cell", lambda name, netlist: small)
    return small


def _state(name):
    return {pin: int(value) for pin, value in (item.split("=") for item in name.split(","))}


class Measure:
    """Answers every point with the small library's own table at its index, plus an offset in ps a table."""

    def __init__(self, library, offsets=None, answer=None):
        cell = read_cell(CELL, NETLISTS / "fresh" / f"{CELL}.sp")
        self.tables = {(table.arc.key, table.edge, table.kind): table
                       for table in three_state_check.tables(library, cell)}
        self.offsets = offsets or {}
        self.answer = answer
        self.ids = []

    def value(self, cell, point_id):
        _, output, pin, timing_type, state_name, input_edge, slew, outside = point_id
        arc = cell.arc_in(output, pin, timing_type, state_name)
        edge = arcs._output_edge(cell, arc, _state(state_name), input_edge)
        found = []
        for kind in ("delay", "slew"):
            table = self.tables.get((arc.key, edge, kind))
            found.append(0.0 if table is None else table.interpolated(slew, outside + CAPACITANCE)
                         + self.offsets.get(table.name, 0.0) / 1e3)
        return tuple(found)

    def __call__(self, cell, corner, netlist, ids, folder, workers=1):
        self.ids = ids
        measured = {point_id: self.value(cell, point_id) for point_id in ids}
        if self.answer is not None:
            measured = self.answer(measured)
        return measured, Tally(points=len(ids), transients=2 * len(ids), decks=1)


def run(tmp_path, measure, monkeypatch, library=SMALL, log=None):
    monkeypatch.setattr(three_state_check, "measure", measure)
    return three_state_check.write(library, "fresh", NETLISTS, tmp_path / "run", tmp_path / "out.csv",
                                   log=log or (lambda line: None), grid_points=SMALL_GRID, centres=SMALL_CENTRES)


def _small(cell):
    return three_state_check.tables(three_state_check.read_library(SMALL, "fresh"), cell)


def test_interpolation_off_the_grid_and_in_the_last_interval(cell):
    found = _small(cell)
    assert [table.name for table in found] == TABLES
    rise = found[0]

    # a quarter into the first slew interval and half into the first load interval, then three quarters into the
    # last interval of both axes, and the last cell's centre
    assert rise.interpolated(0.15, 0.020) == pytest.approx(0.375 * 0.100 + 0.125 * 0.120 + 0.375 * 0.140
                                                           + 0.125 * 0.170)
    assert rise.interpolated(0.9, 0.090) == pytest.approx(0.0625 * 0.170 + 0.1875 * 0.260 + 0.1875 * 0.360
                                                          + 0.5625 * 0.500)
    assert rise.interpolated(0.7, 0.070) == pytest.approx((0.170 + 0.260 + 0.360 + 0.500) / 4)
    assert rise.interpolated(1.1, 0.010) == pytest.approx(0.200)


def test_points_are_the_kit_grid_outside_the_cell(cell):
    table = _small(cell)[0]
    found = three_state_check.points(table, (SLEWS, OUTSIDE), CAPACITANCE, [(0, 0), (2, 1)], [(1, 1)])
    assert found == [("grid", 0.1, 0.010), ("grid", 1.1, 0.030),
                     ("centre", pytest.approx(0.7), pytest.approx(0.070))]
    ids = three_state_check.point_ids(cell, [(table, found[:1])], CAPACITANCE)
    assert [point_id[-1] for point_id in ids] == [pytest.approx(0.002)] * 2

    # a kit load that the index does not hold 8 fF above it fails
    with pytest.raises(ThreeStateCheckError, match="the kit's load outside the cell: 0.003 is not on the axis"):
        three_state_check.points(table, (SLEWS, [0.003, 0.022, 0.102]), CAPACITANCE)


def _row(simulated, error_ps, table=None, slew=0.1):
    return Row("fresh", table, "grid", slew, 0.010, 0.002, simulated, simulated + error_ps / 1e3)


@pytest.mark.parametrize("simulated, bound_ps", [(0.100, 5.0), (0.020, 2.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_bound_at_both_its_parts(simulated, bound_ps, sign):
    assert not _row(simulated, sign * (bound_ps - 0.01)).misses
    assert _row(simulated, sign * (bound_ps + 0.01)).misses
    assert _row(simulated, 0.0).bound_ps == pytest.approx(bound_ps)


def test_worst_is_farthest_past_its_bound_in_both_orders(cell):
    first, second = _small(cell)[:2]

    # 6 ps at 100 ps is 1 ps past its bound, 3.5 ps at 20 ps is 1.5 ps past
    rows = [_row(0.100, 6.0, first), _row(0.020, -3.5, second)]
    assert three_state_check.worst(rows).table is second
    assert three_state_check.worst(rows[::-1]).table is second
    rows = [_row(0.100, -7.0, first), _row(0.020, 3.5, second)]
    assert three_state_check.worst(rows).table is first
    assert three_state_check.worst(rows[::-1]).table is first


def test_every_table_at_every_point_and_the_csv(tmp_path, monkeypatch, small_kit):
    measure = Measure(three_state_check.read_library(SMALL, "fresh"), {"A/combinational/fall_transition": 1.5})
    lines = []
    path = run(tmp_path, measure, monkeypatch, log=lines.append)

    # 9 grid points and 4 centres, each simulated in 6 states and edges, and read in 10 tables
    assert len(measure.ids) == 13 * 6
    assert sorted({point_id[-1] for point_id in measure.ids}) == pytest.approx(sorted(OUTSIDE + [0.012, 0.062]))
    text = path.read_text().splitlines()
    assert text[0].startswith("# generated by `make three-state-check` (jigaged check-three-state) from 156 ngspice "
                              "transients")
    assert text[1] == ",".join(three_state_check.COLUMNS)
    rows = [line.split(",") for line in text[2:]]
    assert len(rows) == 10 * 13
    assert {row[-1] for row in rows} == {"pass"}
    fall = rows[3 * 13 + 12]
    assert fall[:5] == ["fresh", "A/combinational", "fall", "slew", "centre"]
    assert [float(value) for value in fall[5:8]] == [0.7, 0.07, 0.062]
    assert float(fall[10]) == pytest.approx(-1.5)

    # 1.5 ps at the least entry, 25 ps, is nearest its bound
    assert "worst A/combinational/fall_transition at 0.1 ns, 0.01 pF indexed (0.002 pF outside)" in lines[-1]


# the simulation is moved from the table. The least entry of the first table is 30 ps, which 2 ps bounds, and of
# the second 60 ps, which 5% of the moved value bounds (3.155 ps at +3.1 ps and 2.855 ps at -2.9 ps).
@pytest.mark.parametrize("table, offset, passes", [
    ("A/combinational/rise_transition", 1.99, True),
    ("A/combinational/rise_transition", -1.99, True),
    ("A/combinational/rise_transition", 2.01, False),
    ("A/combinational/rise_transition", -2.01, False),
    ("TE_B/three_state_disable/cell_rise", 3.10, True),
    ("TE_B/three_state_disable/cell_rise", -2.80, True),
    ("TE_B/three_state_disable/cell_rise", 3.20, False),
    ("TE_B/three_state_disable/cell_rise", -2.90, False),
])
def test_a_table_just_past_the_bound_fails(tmp_path, monkeypatch, small_kit, table, offset, passes):
    measure = Measure(three_state_check.read_library(SMALL, "fresh"), {table: offset})
    if passes:
        run(tmp_path, measure, monkeypatch)
        return
    with pytest.raises(ThreeStateCheckError, match=f"rows of {CELL} Z at fresh miss the arc bound, worst "
                                                   f"{re.escape(table)} at 0.1 ns, 0.01 pF indexed"):
        run(tmp_path, measure, monkeypatch)
    rows = (tmp_path / "out.csv").read_text().splitlines()[2:]
    assert sum(line.endswith(",miss") for line in rows) == 1


def test_the_command_exits_non_zero_and_prints_the_worst(tmp_path, monkeypatch, small_kit, capsys):
    measure = Measure(three_state_check.read_library(SMALL, "fresh"), {"TE_B/three_state_enable/cell_fall": 30.0})
    monkeypatch.setattr(three_state_check, "measure", measure)
    monkeypatch.setattr(three_state_check, "GRID_POINTS", SMALL_GRID)
    monkeypatch.setattr(three_state_check, "CENTRES", [(1, 1)])
    code = cli.main(["check-three-state", "--corner", "fresh", "--library", str(SMALL), "--netlists", str(NETLISTS),
                     "--run", str(tmp_path / "run"), "--workers", "1"])
    assert code == 1
    assert "worst TE_B/three_state_enable/cell_fall" in capsys.readouterr().err
    assert (tmp_path / "run" / "fresh.csv").is_file()


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("ebufn_4", "nokit_1"), f"no cell {CELL}"),
    (lambda text: text.replace("            capacitance : 0.008;\n", ""), "Z has no capacitance"),
    (lambda text: text.replace("capacitance : 0.008;", "capacitance : 0.010;"),
     "the index starts at 0.01 pF, which leaves no load outside a capacitance of 0.01 pF"),
    (lambda text: text.replace("capacitance : 0.008;", "capacitance : 0.012;"), "which leaves no load outside"),
    (lambda text: text.replace('library ("jigaged_small_fresh")', 'library ("jigaged_small_eol_high")'),
     "is not of the corner fresh"),
    (lambda text: text.replace(', \\\n                           "0.140, 0.160, 0.290"', ''),
     r"A/combinational/fall_transition: values of shape \(2, 3\) on 3 by 3 axes"),
    (lambda text: text.replace('timing_type : "three_state_enable";', 'timing_type : "combinational";'),
     "0 three_state_enable groups from TE_B to Z"),
])
def test_a_library_that_cannot_be_checked_fails(tmp_path, monkeypatch, small_kit, change, words):
    library = tmp_path / "jigaged_small_fresh.lib"
    library.write_text(change(SMALL.read_text()))
    with pytest.raises(ThreeStateCheckError, match=words):
        run(tmp_path, Measure(three_state_check.read_library(SMALL, "fresh")), monkeypatch, library=library)
    assert not (tmp_path / "out.csv").exists()


def _drop_first(measured):
    return dict(list(measured.items())[1:])


@pytest.mark.parametrize("answer, words", [
    (_drop_first, "no simulation result for arc Z A combinational TE_B=0 rise 0.1 0.002"),
    (lambda measured: {}, "no simulation result"),
    (lambda measured: {key: (math.nan, 0.1) for key in measured}, r"\(nan, 0.1\) .* is not a delay and a slew"),
    (lambda measured: {key: (0.1,) for key in measured}, r"\(0.1,\) .* is not a delay and a slew"),
    (lambda measured: {key: ("0.1", 0.1) for key in measured}, "is not a delay and a slew"),
    (lambda measured: {key: None for key in measured}, "no simulation result"),
])
def test_a_missing_or_garbled_result_fails(tmp_path, monkeypatch, small_kit, answer, words):
    with pytest.raises(ThreeStateCheckError, match=words):
        run(tmp_path, Measure(three_state_check.read_library(SMALL, "fresh"), answer=answer), monkeypatch)
    assert not (tmp_path / "out.csv").exists()


SECOND_DECK = """* ebufn_4: A to Z with TE_B low, rising at one load outside Z and 8.9 fF above it, and falling
.lib {models} tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xrise a_rise vgnd vgnd vnb vpb vpwr z_rise {cell}
xabove a_rise vgnd vgnd vnb vpb vpwr z_above {cell}
xfall a_fall vgnd vgnd vnb vpb vpwr z_fall {cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
cload_rise z_rise 0 {load}
cload_above z_above 0 {above}
cload_fall z_fall 0 {load}
va_rise a_rise 0 pwl(0 0 0.5n 0 {ramp_end} 1.8)
va_fall a_fall 0 pwl(0 1.8 0.5n 1.8 {ramp_end} 0)
.control
tran 0.5p 1.2n 0 0.5p
meas tran start when v(a_rise)=0.9 rise=1
meas tran rise when v(z_rise)=0.9 rise=1
meas tran rise_low when v(z_rise)=0.36 rise=1
meas tran rise_high when v(z_rise)=1.44 rise=1
meas tran above when v(z_above)=0.9 rise=1
meas tran fall when v(z_fall)=0.9 fall=1
echo "$&start $&rise $&rise_low $&rise_high $&above $&fall" > second.txt
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """A to Z of one plain deck in ns: the rise delay and slew, the rise delay 8.9 fF above, and the fall delay."""
    folder = tmp_path_factory.mktemp("second")
    capacitance = _fresh_capacitance()
    deck = folder / "second.sp"
    deck.write_text(SECOND_DECK.format(
        models=kit.model_library(), netlist=NETLISTS / "fresh" / f"{CELL}.sp", cell=CELL,
        load=f"{SECOND_OUTSIDE_PF * 1e-12:.6e}", above=f"{(SECOND_OUTSIDE_PF + capacitance) * 1e-12:.6e}",
        ramp_end=f"{0.5e-9 + SECOND_SLEW_NS * 1e-9 / 0.6:.6e}"))
    spice.run(deck)
    start, rise, rise_low, rise_high, above, fall = (float(word) * 1e9 for word in
                                                     (folder / "second.txt").read_text().split())
    return {"rise": rise - start, "rise_slew": rise_high - rise_low, "above": above - start, "fall": fall - start}


def _fresh_capacitance():
    library = liberty.read(ROOT / "lib" / "jigaged_tt_025C_1v80_fresh.lib", [CELL])
    return float(library.one("cell", CELL).one("pin", "Z").attr("capacitance"))


def test_the_check_simulates_a_to_z_like_a_second_simulation(tmp_path, cell, second):
    # a library whose index is the kit's loads outside Z plus Z's capacitance, with every entry zero
    capacitance = _fresh_capacitance()
    slews, outside = cell.axes["Z"]
    text = SMALL.read_text().replace("capacitance : 0.008;", f"capacitance : {capacitance:.10f};")
    text = text.replace('index_1("0.1, 0.3, 1.1")', f'index_1("{", ".join(f"{slew:.7f}" for slew in slews)}")')
    text = text.replace('index_2("0.010, 0.030, 0.110")',
                        f'index_2("{", ".join(f"{load + capacitance:.10f}" for load in outside)}")')
    zeros = ", \\\n".join(['"' + ", ".join(["0.0"] * len(outside)) + '"'] * len(slews))
    text = re.sub(r'values\("[^;]*?", \\\n[^;]*\);', lambda match: f"values({zeros});", text)
    library = tmp_path / "jigaged_zeros_fresh.lib"
    library.write_text(text)

    rows, tally = three_state_check.check(library, "fresh", NETLISTS, tmp_path / "run", grid_points=[(2, 2)],
                                          centres=[], log=lambda line: None)
    # six points in one deck, each a coarse and a fine transient
    assert tally.transients == 12
    found = {row.table.name: row for row in rows}
    rise = found["A/combinational/cell_rise"]
    assert rise.slew == pytest.approx(SECOND_SLEW_NS)
    assert rise.outside_load == pytest.approx(SECOND_OUTSIDE_PF, abs=1e-12)
    simulated = {"rise": rise.simulated, "rise_slew": found["A/combinational/rise_transition"].simulated,
                 "fall": found["A/combinational/cell_fall"].simulated}
    print(f"A to Z at {SECOND_SLEW_NS} ns and {SECOND_OUTSIDE_PF * 1e3:.3f} fF outside, check against second: "
          + ", ".join(f"{name} {simulated[name] * 1e3:.2f} ps against {second[name] * 1e3:.2f} ps"
                      for name in simulated)
          + f"; the rise {capacitance * 1e3:.3f} fF above is {second['above'] * 1e3:.2f} ps")
    for name, value in simulated.items():
        assert value == pytest.approx(second[name], rel=5e-3, abs=1e-3)

    # the load on the wrong side of Z's capacitance, and the other edge, are both far outside the tolerance
    assert abs(second["above"] - simulated["rise"]) > 10e-3
    assert abs(second["fall"] - simulated["rise"]) > 10e-3
