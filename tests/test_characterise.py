from pathlib import Path

import numpy as np
import pytest

from jigaged import characterise, kit, liberty
from jigaged.characterise import Arc, Cell, CharacteriseError
from jigaged.characterise.arcs import _axes

ROOT = Path(__file__).resolve().parent.parent
SLEWS = [0.01, 0.1, 0.5, 1.5]
LOADS = [0.001, 0.01, 0.05]
# every corner differs, and so does every cell of the table
TABLE = np.array([[1.0, 2.0, 4.0],
                  [1.5, 3.5, 7.0],
                  [2.5, 5.0, 11.0],
                  [4.0, 9.0, 20.0]])


def test_bilinear_on_the_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert characterise.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i, j])


def test_bilinear_off_the_grid_in_both_axes():
    # slew 0.3 is half way from 0.1 to 0.5, load 0.0055 half way from 0.001 to 0.01
    expected = 0.25 * (1.5 + 3.5 + 2.5 + 5.0)
    assert characterise.bilinear(SLEWS, LOADS, TABLE, 0.3, 0.0055) == pytest.approx(expected)


def test_bilinear_in_the_last_interval():
    # slew 1.25 is 3/4 from 0.5 to 1.5, load 0.04 is 3/4 from 0.01 to 0.05
    u = v = 0.75
    expected = ((1 - u) * (1 - v) * 5.0 + u * (1 - v) * 9.0 + (1 - u) * v * 11.0 + u * v * 20.0)
    assert characterise.bilinear(SLEWS, LOADS, TABLE, 1.25, 0.04) == pytest.approx(expected)


def test_bilinear_refuses_a_garbled_table():
    with pytest.raises(ValueError):
        characterise.bilinear(SLEWS, LOADS, TABLE[:, :2], 0.3, 0.005)
    with pytest.raises(ValueError):
        characterise.bilinear([0.01, 0.5, 0.1, 1.5], LOADS, TABLE, 0.3, 0.005)


def test_half_bound_just_past_each_limit():
    # 2.5% above 1 ps, 1 ps below 40 ps
    assert not characterise.misses(0.100, 0.100 * 1.0249)
    assert characterise.misses(0.100, 0.100 * 1.0251)
    assert not characterise.misses(0.010, 0.010 + 0.00099)
    assert characterise.misses(0.010, 0.010 + 0.00101)
    assert characterise.misses(0.010, 0.010 - 0.00101)


def _inverter_like():
    function = "!A | B"
    arc = Arc("Y", "A", "negative_unate", "combinational", [({"B": 0}, "negative_unate")])
    return Cell("test", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], {"Y": function}, [arc],
                {"Y": (SLEWS[:2], LOADS[:2])}, None)


def _two_state_cell():
    # Y = A & (B | C): A reaches Y with B, C = 01, 10 or 11
    arc = Arc("Y", "A", "positive_unate", "combinational",
              [({"B": 0, "C": 1}, "positive_unate"), ({"B": 1, "C": 0}, "positive_unate")])
    return Cell("test", ["A", "B", "C", "Y"], ["A", "B", "C"], {"Y": "A & (B | C)"}, [arc],
                {"Y": (SLEWS[:2], LOADS[:1])}, None)


def test_slowest_delay_and_largest_slew_in_both_orders():
    cell = _two_state_cell()
    arc = cell.arcs[0]
    first, second = (state for state, _ in arc.states)
    slews, loads = cell.axes["Y"]
    measured = {}
    for slew, (slow, fast) in zip(slews, ((first, second), (second, first))):
        for state in (first, second):
            delay = 0.30 if state is slow else 0.20
            out_slew = 0.10 if state is slow else 0.40
            for edge in ("rise", "fall"):
                measured[characterise.arc_id(arc, state, edge, slew, loads[0])] = (delay, out_slew)
    tables = characterise.tables(cell, measured, cell.axes)
    delay, transition = tables["Y", "A", "combinational", "positive_unate", None, "rise"]
    assert delay[:, 0].tolist() == [0.30, 0.30]

    # the slew is the largest over the states, here the faster state's
    assert transition[:, 0].tolist() == [0.40, 0.40]


def test_a_missing_point_fails():
    cell = _two_state_cell()
    with pytest.raises(KeyError):
        characterise.tables(cell, {}, cell.axes)


def test_results_that_did_not_switch_fail(tmp_path):
    cell = _inverter_like()
    point_ids = [characterise.arc_id(cell.arcs[0], {"B": 0}, "rise", SLEWS[0], LOADS[0])]
    _, points = characterise.render(cell, "fresh", tmp_path / "cell.sp", point_ids)
    good = {"p0": (20e-12, 15e-12, 0.001)}
    assert characterise.check(points, good, "deck")[0] == pytest.approx((0.020, 0.015))
    with pytest.raises(CharacteriseError, match="ends at"):
        characterise.check(points, {"p0": (20e-12, 15e-12, 1.2)}, "deck")
    with pytest.raises(CharacteriseError, match="slew"):
        characterise.check(points, {"p0": (20e-12, 0.0, 0.001)}, "deck")
    with pytest.raises(CharacteriseError, match="no result"):
        characterise.check(points, {}, "deck")


def test_capacitance_input_must_reach_its_rail(tmp_path):
    cell = _inverter_like()
    point_ids = [characterise.capacitance_id("A", {"B": 0}, "rise"),
                 characterise.capacitance_id("A", {"B": 1}, "fall")]
    _, points = characterise.render(cell, "fresh", tmp_path / "cell.sp", point_ids)

    # the limit is 1e-3 of VDD from the rail the input ramps to, 1.8 mV
    inside = {"p0": (3.6e-15, 0.0, 1.8 - 0.00179), "p1": (-3.6e-15, 0.0, 0.00179)}
    assert characterise.check(points, inside, "deck") == [pytest.approx((2.0, 0.0)), pytest.approx((2.0, 0.0))]
    with pytest.raises(CharacteriseError, match="input ends at"):
        characterise.check(points, {**inside, "p0": (3.6e-15, 0.0, 1.8 - 0.00181)}, "deck")
    with pytest.raises(CharacteriseError, match="input ends at"):
        characterise.check(points, {**inside, "p1": (-3.6e-15, 0.0, 0.00181)}, "deck")


def test_echoed_numbers_of_a_session():
    output = "ngspice 12 -> echo @@result $&delay $&slew $&final\n@@result 1.04925E-10 2E-11 1.8\n"
    assert characterise.combinational.echoed(output, "@@result", 3, "deck") == [1.04925e-10, 2e-11, 1.8]
    for garbled, words in [("", "found \\[\\]"), ("@@result 1 2\n", "with 3 numbers"),
                           ("@@result 1 2 3\n@@result 1 2 3\n", "one line"), ("@@result 1 nan? 3\n", "not a number"),
                           ("@@result 1 nan 3\n", "not a finite number")]:
        with pytest.raises(CharacteriseError, match=words):
            characterise.combinational.echoed(garbled, "@@result", 3, "deck")


def test_side_states_and_senses_from_the_kit():
    cell = characterise.read_cell("sky130_fd_sc_hd__o2bb2ai_1",
                                  ROOT / "build/extracted/sky130_fd_sc_hd__o2bb2ai_1.spice")
    assert {arc.pin: len(arc.states) for arc in cell.arcs} == {"A1_N": 3, "A2_N": 3, "B1": 3, "B2": 3}
    assert {arc.pin: arc.sense for arc in cell.arcs} == {"A1_N": "positive_unate", "A2_N": "positive_unate",
                                                         "B1": "negative_unate", "B2": "negative_unate"}


SAMPLE_CELLS = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__o2bb2ai_1"]


def _table_values(cell, name):
    values = {}
    for timing in cell.one("pin", "Y").all("timing"):
        for table in timing.groups:
            slews, loads = (liberty.numbers(table.attr(index)[0]) for index in ("index_1", "index_2"))
            rows = [liberty.numbers(row) for row in table.attr("values")]
            values[timing.attr("related_pin"), table.kind] = (slews, loads, rows)
    return values


@pytest.mark.parametrize("corner", ["fresh", "eol_median", "eol_high"])
def test_committed_library_reads_back(corner):
    path = ROOT / "lib" / f"{characterise.library_name(corner)}.lib"
    assert path.read_text().splitlines()[0].startswith("/* generated by `make library`")
    library = liberty.read(path, SAMPLE_CELLS)
    for name in SAMPLE_CELLS:
        for slews, loads, rows in _table_values(library.one("cell", name), name).values():
            assert slews == sorted(slews) and loads == sorted(loads)
            assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)


@pytest.mark.parametrize("corner", ["fresh", "eol_median", "eol_high"])
def test_sample_is_the_library_on_the_kit_axes(corner):
    name = characterise.library_name(corner)
    full = liberty.read(ROOT / "lib" / f"{name}.lib", SAMPLE_CELLS)
    sample = liberty.read(ROOT / "lib" / "sample" / f"{name}.lib", SAMPLE_CELLS)
    shipped = liberty.read(kit.tt_liberty(), SAMPLE_CELLS)
    for cell in SAMPLE_CELLS:
        kit_slews, kit_loads = _axes(shipped.one("cell", cell))["Y"]
        wide = _table_values(full.one("cell", cell), cell)
        cut = _table_values(sample.one("cell", cell), cell)
        assert cut.keys() == wide.keys()
        for key, (slews, loads, rows) in cut.items():
            assert (slews, loads) == (kit_slews, kit_loads)
            full_slews, full_loads, full_rows = wide[key]
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    assert rows[i][j] == full_rows[full_slews.index(slew)][full_loads.index(load)]


def _result(slews, loads):
    cell = characterise.Cell("sky130_fd_sc_hd__nokit_1", [], ["A"], {"Y": "!A"}, [], {"Y": (slews, loads)}, None)
    delay = np.arange(len(slews) * len(loads), dtype=float).reshape(len(slews), len(loads))
    return characterise.Result(cell, "fresh", {"Y": (slews, loads)},
                               {("Y", "A", "combinational", "positive_unate", None, "rise"): (delay, delay + 100)}, {}, [],
                               0)


def test_cut_to_a_subset_of_the_axes():
    cut = characterise.on_axes(_result([0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 3.0]), {"Y": ([0.1, 0.4], [2.0, 3.0])})
    delay, slew = cut.tables["Y", "A", "combinational", "positive_unate", None, "rise"]
    assert delay.tolist() == [[1.0, 2.0], [10.0, 11.0]]
    assert slew.tolist() == [[101.0, 102.0], [110.0, 111.0]]
    assert cut.axes == {"Y": ([0.1, 0.4], [2.0, 3.0])}
    with pytest.raises(CharacteriseError, match="not a subset"):
        characterise.on_axes(_result([0.1, 0.2], [1.0, 2.0]), {"Y": ([0.1, 0.15], [1.0, 2.0])})


def _kit_cell(name):
    name = kit.full_name(name)
    return characterise.read_cell(name, ROOT / "build/extracted" / f"{name}.spice")


def test_non_unate_pin_pairs_split_by_state():
    mux = _kit_cell("mux2i_2")
    assert sorted((arc.pin, arc.sense, arc.when) for arc in mux.arcs) == [
        ("A0", "negative_unate", None), ("A1", "negative_unate", None),
        ("S", "negative_unate", "!A0&A1"), ("S", "positive_unate", "A0&!A1")]
    rising = mux.arc("Y", "S", "combinational", "positive_unate")
    assert [characterise.arcs._state_name(state) for state, _ in rising.states] == ["A0=1,A1=0"]
    with pytest.raises(CharacteriseError, match="2 combinational arcs from S to Y"):
        mux.arc("Y", "S", "combinational")

    # SUM follows A where B equals CIN and opposes it where they differ, one group a state
    adder = _kit_cell("fa_1")
    whens = sorted((arc.output, arc.pin, arc.sense, arc.when) for arc in adder.arcs if arc.output == "SUM")
    assert whens == sorted(
        [("SUM", "A", "positive_unate", when) for when in ("!B&!CIN", "B&CIN")]
        + [("SUM", "A", "negative_unate", when) for when in ("!B&CIN", "B&!CIN")]
        + [("SUM", "B", "positive_unate", when) for when in ("!A&!CIN", "A&CIN")]
        + [("SUM", "B", "negative_unate", when) for when in ("!A&CIN", "A&!CIN")]
        + [("SUM", "CIN", "positive_unate", when) for when in ("!A&!B", "A&B")]
        + [("SUM", "CIN", "negative_unate", when) for when in ("!A&B", "A&!B")])
    assert all(arc.when is None and len(arc.states) == 2 for arc in adder.arcs if arc.output == "COUT")
    assert {output: len(loads) for output, (_, loads) in adder.axes.items()} == {"COUT": 7, "SUM": 7}
    assert adder.axes["COUT"][1] != adder.axes["SUM"][1]


def test_a_split_gives_each_state_its_own_group():
    states = [({"B": 1, "C": 0}, "negative_unate"), ({"B": 0, "C": 0}, "positive_unate"),
              ({"B": 1, "C": 1}, "positive_unate"), ({"B": 0, "C": 1}, "negative_unate")]
    for order in (states, states[::-1]):
        found = characterise.arcs.split_arc("Y", "A", order, ["A", "B", "C"])
        assert [(arc.sense, arc.when) for arc in found] == [
            (sense, f"{'' if state['B'] else '!'}B&{'' if state['C'] else '!'}C") for state, sense in order]
        assert all(len(arc.states) == 1 for arc in found)


def test_a_split_needs_both_senses():
    with pytest.raises(CharacteriseError, match="no negative_unate side state"):
        characterise.arcs.split_arc("Y", "A", [({"B": 1}, "positive_unate")], ["A", "B"])


def test_a_pin_pair_of_one_sense_keeps_one_group():
    # A0 to Y of mux2i_2 is negative in both of its states
    mux = _kit_cell("mux2i_2")
    arc = mux.arc("Y", "A0", "combinational")
    assert arc.when is None and len(arc.states) == 2


@pytest.mark.parametrize("slow_first", [True, False])
def test_each_group_holds_its_own_state(slow_first):
    # Y = A ^ B ^ C: B = C = 0 and B = C = 1 are both positive, and one of them is made the slower
    states = [({"B": 0, "C": 0}, "positive_unate"), ({"B": 1, "C": 1}, "positive_unate"),
              ({"B": 0, "C": 1}, "negative_unate"), ({"B": 1, "C": 0}, "negative_unate")]
    arcs = characterise.arcs.split_arc("Y", "A", states, ["A", "B", "C"])
    cell = Cell("test", ["A", "B", "C", "Y"], ["A", "B", "C"], {"Y": "A ^ B ^ C"}, arcs,
                {"Y": (SLEWS[:2], LOADS[:2])}, None)
    delays = dict(zip(("!B&!C", "B&C", "!B&C", "B&!C"), (0.30, 0.20, 0.25, 0.15) if slow_first
                      else (0.20, 0.30, 0.15, 0.25)))
    measured = {}
    for arc in arcs:
        (state, _), = arc.states
        for edge in ("rise", "fall"):
            for slew in SLEWS[:2]:
                for load in LOADS[:2]:
                    bump = 0.01 if edge == "rise" else 0.0
                    measured[characterise.arc_id(arc, state, edge, slew, load)] = (delays[arc.when] + bump, 0.05)
    tables = characterise.tables(cell, measured, cell.axes)
    assert sorted(tables) == sorted((*arc.key, edge) for arc in arcs for edge in ("rise", "fall"))

    # a positive group's rise comes from a rising A, a negative group's rise from a falling A
    for arc in arcs:
        rise = tables[(*arc.key, "rise")][0][0, 0]
        assert rise == pytest.approx(delays[arc.when] + (0.01 if arc.sense == "positive_unate" else 0.0))


def test_three_state_arcs_of_ebufn_4():
    cell = _kit_cell("ebufn_4")
    assert cell.three_state == {"Z": "(TE_B)"}
    found = {}
    for arc in cell.arcs:
        for state, _ in arc.states:
            for edge in characterise.arcs.input_edges(cell, arc, state):
                output_edge = characterise.arcs._output_edge(cell, arc, state, edge)
                found.setdefault((arc.pin, arc.timing_type, arc.sense), []).append(
                    (characterise.arcs._state_name(state), edge, output_edge))
    assert found == {
        ("A", "combinational", "positive_unate"): [("TE_B=0", "rise", "rise"), ("TE_B=0", "fall", "fall")],
        ("TE_B", "three_state_enable", "negative_unate"): [("A=0", "fall", "fall"), ("A=1", "fall", "rise")],
        ("TE_B", "three_state_disable", "positive_unate"): [("A=0", "rise", "rise"), ("A=1", "rise", "fall")],
    }

    # Z's charge is taken with the driver released, in both states of A
    ids = characterise.arcs.capacitance_ids(cell)
    assert sorted(point[2] for point in ids if point[1] == "Z") == ["A=0,TE_B=1"] * 2 + ["A=1,TE_B=1"] * 2


def test_a_sense_that_disagrees_with_the_liberty_fails():
    library = liberty.read(kit.tt_liberty(), ["sky130_fd_sc_hd__mux2i_2"])
    cell = library.one("cell", "sky130_fd_sc_hd__mux2i_2")
    timing = next(timing for timing in cell.one("pin", "Y").all("timing")
                  if timing.attr("related_pin") == "S" and timing.attr("timing_sense") == "positive_unate")
    timing.attrs = [(key, "negative_unate" if key == "timing_sense" else value) for key, value in timing.attrs]
    with pytest.raises(CharacteriseError, match="S to Y .* is non_unate by its function, negative_unate and "
                                                "negative_unate in the Liberty"):
        characterise.read_cell("sky130_fd_sc_hd__mux2i_2", ROOT / "build/extracted/sky130_fd_sc_hd__mux2i_2.spice",
                               library)


@pytest.mark.parametrize("slow_first", [True, False])
def test_midpoints_take_the_slowest_states_around_them(slow_first):
    cell = _two_state_cell()
    arc = cell.arcs[0]
    first, second = (state for state, _ in arc.states)
    slews, loads = SLEWS[:2], LOADS[:1]
    cell.axes = {"Y": (slews, loads)}

    # the first state is slowest at the first slew and the second at the second, or the other way round
    measured = {}
    for slew, slow in zip(slews, (first, second) if slow_first else (second, first)):
        for state in (first, second):
            for edge in ("rise", "fall"):
                measured[characterise.arc_id(arc, state, edge, slew, loads[0])] = (
                    0.30 if state is slow else 0.20, 0.05)
    ids = characterise.grid.midpoint_ids(cell, cell.axes, measured)
    middle = (slews[0] + slews[1]) / 2
    assert sorted(ids) == sorted(characterise.arc_id(arc, state, edge, middle, loads[0])
                                 for state in (first, second) for edge in ("rise", "fall"))

    # with one state slowest and of the largest slew at both ends, and the other far from it, the midpoint runs
    # in that state alone
    for edge in ("rise", "fall"):
        measured[characterise.arc_id(arc, second, edge, slews[1], loads[0])] = (0.10, 0.02)
        measured[characterise.arc_id(arc, second, edge, slews[0], loads[0])] = (0.10, 0.02)
    ids = characterise.grid.midpoint_ids(cell, cell.axes, measured)
    assert sorted(ids) == sorted(characterise.arc_id(arc, first, edge, middle, loads[0]) for edge in ("rise", "fall"))


def test_near_the_slowest_just_inside_and_just_past_the_bound():
    near = characterise.grid.near
    assert near(0.2851, 0.30, characterise.grid.ARC_BOUND) and not near(0.2849, 0.30, characterise.grid.ARC_BOUND)
    assert near(0.0181, 0.020, characterise.grid.ARC_BOUND) and not near(0.0179, 0.020, characterise.grid.ARC_BOUND)
    assert near(0.3, 0.3, characterise.grid.ARC_BOUND)


# the other state is a little faster at both ends with a slew far below, or far faster with a slew a little
# below; the slowest state has a 0.30 ns delay and a 0.05 ns slew
@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("other_entry, simulated", [
    ((0.2851, 0.02), True), ((0.2849, 0.02), False), ((0.2999, 0.02), True),
    ((0.10, 0.0476), True), ((0.10, 0.0474), False)])
def test_midpoints_take_every_state_within_the_bound_of_the_slowest_or_largest(slow_first, other_entry, simulated):
    cell = _two_state_cell()
    arc = cell.arcs[0]
    first, second = (state for state, _ in arc.states)
    slow, other = (first, second) if slow_first else (second, first)
    slews, loads = SLEWS[:2], LOADS[:1]
    cell.axes = {"Y": (slews, loads)}

    measured = {}
    for slew in slews:
        for edge in ("rise", "fall"):
            measured[characterise.arc_id(arc, slow, edge, slew, loads[0])] = (0.30, 0.05)
            measured[characterise.arc_id(arc, other, edge, slew, loads[0])] = other_entry
    ids = characterise.grid.midpoint_ids(cell, cell.axes, measured)
    middle = (slews[0] + slews[1]) / 2
    wanted = (slow, other) if simulated else (slow,)
    assert sorted(ids) == sorted(characterise.arc_id(arc, state, edge, middle, loads[0])
                                 for state in wanted for edge in ("rise", "fall"))


@pytest.mark.parametrize("slow_first", [True, False])
def test_midpoints_take_the_largest_slew_state_too(slow_first):
    cell = _two_state_cell()
    arc = cell.arcs[0]
    first, second = (state for state, _ in arc.states)
    slow, fast = (first, second) if slow_first else (second, first)
    slews, loads = SLEWS[:2], LOADS[:1]
    cell.axes = {"Y": (slews, loads)}

    # one state is slowest at both ends, the other has the larger slew at both
    measured = {}
    for slew in slews:
        for state in (first, second):
            for edge in ("rise", "fall"):
                measured[characterise.arc_id(arc, state, edge, slew, loads[0])] = (
                    (0.30, 0.05) if state is slow else (0.20, 0.08))
    ids = characterise.grid.midpoint_ids(cell, cell.axes, measured)
    middle = (slews[0] + slews[1]) / 2
    assert sorted(ids) == sorted(characterise.arc_id(arc, state, edge, middle, loads[0])
                                 for state in (first, second) for edge in ("rise", "fall"))
