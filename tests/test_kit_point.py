from pathlib import Path

import pytest

from jigaged import kit, kit_point, liberty
from jigaged.characterise import arcs, combinational
from jigaged.kit_point import KitPointError, Point

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__ebufn_4"
NETLIST = ROOT / "build/netlists/fresh" / f"{CELL}.sp"

# ebufn_4's timing axes start at 5.7039 fF, the 0.5 fF of its power tables plus Z's own 5.204 fF
SLEW_NS = 0.122474
SMALLEST_PF = 0.0057039
LOAD_PF = 0.0156857


@pytest.fixture(scope="module")
def library():
    return liberty.read(kit.tt_liberty(), [CELL])


def test_a_netlist_without_the_cell_fails(library, tmp_path):
    point = Point(CELL, "A-Z", SLEW_NS, LOAD_PF, library)
    with pytest.raises(KitPointError, match="no subckt"):
        kit_point.simulate([point], ROOT / "tests/cases/kit_point/inv_1.sp", tmp_path)
    with pytest.raises(KitPointError, match="no such netlist"):
        kit_point.simulate([point], tmp_path / "missing.sp", tmp_path)


@pytest.mark.parametrize("arc, message", [("B-Z", "no delay arc"), ("A-Y", "no delay arc"), ("AZ", "not an arc"),
                                          ("-Z", "not an arc")])
def test_an_unknown_arc_fails(library, arc, message):
    with pytest.raises(KitPointError, match=message):
        Point(CELL, arc, SLEW_NS, LOAD_PF, library)


@pytest.mark.parametrize("slew, load", [(0.1, LOAD_PF), (SLEW_NS, 0.0005), (SLEW_NS, 0.0157)])
def test_a_point_off_the_kit_axes_fails(library, slew, load):
    with pytest.raises(KitPointError, match="not on the kit's axis"):
        Point(CELL, "A-Z", slew, load, library)


def test_an_unknown_cell_or_kit_fails(monkeypatch):
    with pytest.raises(liberty.LibertyError, match="not in the library"):
        Point("nokit_1", "A-Y", SLEW_NS, LOAD_PF)
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        Point(CELL, "A-Z", SLEW_NS, LOAD_PF)


def test_a_liberty_without_a_threshold_fails(library):
    garbled = liberty.Group(library.kind, library.args,
                            [item for item in library.attrs if item[0] != "slew_upper_threshold_pct_fall"])
    with pytest.raises(KitPointError, match="slew_upper_threshold_pct_fall"):
        kit_point.conventions(garbled)
    swapped = liberty.Group(library.kind, library.args, [
        (name, "10" if name == "slew_upper_threshold_pct_rise" else value) for name, value in library.attrs])
    with pytest.raises(KitPointError, match="out of order"):
        kit_point.conventions(swapped)


def test_the_command_reports_a_bad_point(capsys):
    assert kit_point.main(["--point", "ebufn_4", "A-Z", "0.1", str(LOAD_PF), "--run", "unused"]) == 1
    assert "not on the kit's axis" in capsys.readouterr().err
    assert kit_point.main(["--point", "ebufn_4", "A-Z", "fast", str(LOAD_PF), "--run", "unused"]) == 1
    assert "neither a number nor all" in capsys.readouterr().err


def test_kit_levels_and_loads(library):
    rules = kit_point.conventions(library)
    assert kit_point.levels(rules, "rise", "fall") == pytest.approx(
        dict(input=0.9, output=0.9, slew_from=1.44, slew_to=0.36))
    assert kit_point.drive(SLEW_NS, rules, "fall") == pytest.approx(SLEW_NS)

    point = Point(CELL, "A-Z", SLEW_NS, SMALLEST_PF, library)
    assert point.external("index") == SMALLEST_PF
    assert point.external("pin") == pytest.approx(0.0005, abs=1e-6)
    assert Point(CELL, "TE_B-Z", SLEW_NS, SMALLEST_PF, library).timing_type == arcs.ENABLE


def test_a_point_agrees_with_the_characteriser(library, tmp_path):
    point = Point(CELL, "A-Z", SLEW_NS, LOAD_PF, library)
    found = kit_point.simulate([point], NETLIST, tmp_path / "kit_point")

    cell = arcs.read_cell(CELL, NETLIST, library)
    arc = cell.arc("Z", "A", arcs.COMBINATIONAL)
    point_ids = [arcs.arc_id(arc, state, edge, SLEW_NS, LOAD_PF) for state, _ in arc.states for edge in arcs.EDGES]
    measured, _ = combinational._job(cell, "fresh", NETLIST, point_ids, tmp_path / "characterise")

    # the edges differ by more than the bound, so a swapped edge fails
    expected = {edge: combinational.entry(cell, measured, arc, edge, SLEW_NS, LOAD_PF) for edge in arcs.EDGES}
    assert abs(expected["rise"][0] - expected["fall"][0]) > 0.01
    for edge, (delay, slew) in expected.items():
        result = found[(0, "index", edge)]
        assert result.delay == pytest.approx(delay, rel=5e-3, abs=5e-4)
        assert result.slew == pytest.approx(slew, rel=5e-3, abs=5e-4)
