import itertools
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jigaged import constraint_check, kit, liberty, logic

FLOP = Path(__file__).resolve().parent / "cases" / "liberty" / "sdfxtp_1.json"
LIB = Path(__file__).resolve().parents[1] / "lib"
CONSTRAINT_KINDS = {"rise": "rise_constraint", "fall": "fall_constraint"}
KINDS = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1), "cell_fall": ("fall", 0),
         "fall_transition": ("fall", 1)}

TEXT = """library ("small") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("inverter_1") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.010, 0.020", \\
                           "0.015, 0.030");
                }
            }
        }
    }
}
"""


def test_parse_groups_and_attributes():
    library = liberty.parse(TEXT)
    assert library.name == "small"
    assert library.attr("time_unit") == "1ns"
    cell = library.one("cell", "inverter_1")
    table = cell.one("pin", "Y").one("timing").one("cell_rise")
    assert liberty.numbers(table.attr("index_2")[0]) == [0.001, 0.01]
    assert [liberty.numbers(row) for row in table.attr("values")] == [[0.010, 0.020], [0.015, 0.030]]


def test_unquoted_numbers_keep_their_value_not_their_text():
    library = liberty.parse(TEXT)
    assert library.attr("capacitive_load_unit") == ["1.0", "pf"]
    assert library.one("cell", "inverter_1").attr("area") == "3.75"


@pytest.mark.parametrize("text, message", [
    (TEXT.replace('direction : "input";', 'direction = "input";'), "line 6: expected '(' | ':', found '='"),
    (TEXT.replace('"0.015, 0.030");', '"0.015, 0.030";'), "line 16: expected ',', found ';'"),
    (TEXT[:-3], "line 20: unexpected end of the text"),
    (TEXT + TEXT, "2 top groups, expected one"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.parse(text)


@pytest.mark.xfail(strict=True, reason="listed: spec:liberty:missing_semicolon")
def test_an_attribute_with_no_semicolon_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.parse(TEXT.replace('direction : "input";', 'direction : "input"'))


def test_an_error_gives_its_line_in_the_file(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text("/* two lines\n   ahead */\n" + TEXT.replace('direction : "input";', 'direction = "input";'))
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: line 8: expected")):
        liberty.read(path, ["inverter_1"])


def test_a_cell_not_in_the_library(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(TEXT)
    assert liberty.read(path, ["inverter_1"]).one("cell", "inverter_1") is not None
    assert liberty.cell_names(path) == ["inverter_1"]
    assert liberty.read(path, []).all("cell") == []
    with pytest.raises(liberty.LibertyError, match="cell nokit_1 is not in the library"):
        liberty.read(path, ["nokit_1"])


def test_a_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "none.lib", ["inverter_1"])
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.cell_names(tmp_path / "none.lib")


@pytest.mark.parametrize("text, pins, value", [
    ("(!B1&!B2) | (A1_N&A2_N)", {"A1_N": 1, "A2_N": 1, "B1": 1, "B2": 1}, 1),
    ("(!B1&!B2) | (A1_N&A2_N)", {"A1_N": 1, "A2_N": 0, "B1": 0, "B2": 1}, 0),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A + B * C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_functions(text, pins, value):
    assert logic.compile_function(text)(pins) == value


def test_garbled_function_fails():
    for text in ("(A & B", "A & & B", "A # B"):
        with pytest.raises(logic.FunctionError):
            logic.compile_function(text)


def test_side_states_of_a_mux():
    states = logic.side_states("(A0&!S) | (A1&S)", "S", ["A0", "A1", "S"])
    assert states == [({"A0": 0, "A1": 1}, "positive_unate"), ({"A0": 1, "A1": 0}, "negative_unate")]
    assert logic.side_states("A & !A", "A", ["A"]) == []


def _keys(mapping):
    return {tuple(key.split("/")): value for key, value in mapping.items()}


def flop_cell(case=None):
    """The writer's cell tuple for the synthetic sdfxtp_1, on the kit's pins and groups."""
    case = case or json.loads(FLOP.read_text())
    group = liberty.read(kit.tt_liberty(), [case["cell"]]).one("cell", case["cell"])
    senses = _keys(case["senses"])
    tables = {(*key[:3], senses[key[:3]], None, key[3]): (np.array(pair["delay"]), np.array(pair["slew"]))
              for key, pair in _keys(case["tables"]).items()}
    constraints = {key: (tuple(axes), np.array(values)) for key, (axes, values) in _keys(case["constraints"]).items()}
    capacitances = {pin: tuple(values) for pin, values in case["capacitances"].items()}
    axes = {output: tuple(pair) for output, pair in case["axes"].items()}
    timings = [(*key, sense, None) for key, sense in senses.items()]
    return group, axes, tables, capacitances, timings, constraints


def flop_library(tmp_path, cell=None):
    header = liberty.read(kit.tt_liberty(), [])
    path = tmp_path / "jigaged_small_fresh.lib"
    path.write_text(liberty.library_text("jigaged_small_fresh", ["synthetic flip-flop for the writer test"], header,
                                         [cell or flop_cell()]))
    return path


def _rows(table):
    return np.array([liberty.numbers(row) for row in table.attr("values")])


def test_flip_flop_tables_read_back_in_place(tmp_path):
    case = json.loads(FLOP.read_text())
    written = liberty.read(flop_library(tmp_path), [case["cell"]])
    cell = written.one("cell", case["cell"])
    assert cell.one("ff").args == ["IQ", "IQ_N"]
    assert (cell.one("ff").attr("clocked_on"), cell.one("ff").attr("next_state")) == ("CLK", "(D&!SCE) | (SCD&SCE)")
    assert cell.one("pin", "CLK").attr("clock") == "true"
    assert cell.one("pin", "SCE").attr("nextstate_type") == "scan_enable"
    assert cell.one("test_cell").one("pin", "SCE").attr("signal_type") == "test_scan_enable"

    timing = cell.one("pin", "Q").one("timing")
    assert (timing.attr("related_pin"), timing.attr("timing_type"), timing.attr("timing_sense")) == \
        ("CLK", "rising_edge", "non_unate")
    for edge in ("rise", "fall"):
        pair = case["tables"][f"Q/CLK/rising_edge/{edge}"]
        for kind, name in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
            table = timing.one(kind)
            assert table.args == ["del_1_3_3"]
            assert liberty.numbers(table.attr("index_1")[0]) == case["axes"]["Q"][0]
            assert liberty.numbers(table.attr("index_2")[0]) == case["axes"]["Q"][1]
            assert np.array_equal(_rows(table), pair[name])

    templates = {group.name: group for group in written.all("lu_table_template")}
    for (pin, timing_type, edge), (axes, values) in _keys(case["constraints"]).items():
        groups = [group for group in cell.one("pin", pin).all("timing") if group.attr("timing_type") == timing_type]
        assert len(groups) == 1 and groups[0].attr("related_pin") == "CLK"
        table = groups[0].one(CONSTRAINT_KINDS[edge])
        template = templates[table.args[0]]
        assert template.attr("variable_1") == "related_pin_transition"
        assert [liberty.numbers(table.attr(f"index_{number}")[0]) for number in range(1, len(axes) + 1)] == axes
        if len(axes) == 2:
            assert table.args[0] == f"vio_{len(axes[0])}_{len(axes[1])}_1"
            assert template.attr("variable_2") == "constrained_pin_transition"
            assert np.array_equal(_rows(table), values)
        else:
            assert table.args[0] == f"constraint_{len(axes[0])}_0_1"
            assert template.attr("variable_2") is None and table.attr("index_2") is None
            assert np.array_equal(_rows(table), [values])


def _tool_output(command, cwd):
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd, env={**os.environ, "TMPDIR": "/tmp"})
    return result.returncode, result.stdout + result.stderr


def sta_reads(path, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell jigaged_small_fresh/sky130_fd_sc_hd__sdfxtp_1\nexit\n")
    return _tool_output([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)


def test_opensta_reads_the_flip_flop_with_no_warning(tmp_path):
    code, output = sta_reads(flop_library(tmp_path), tmp_path)
    assert code == 0 and not re.search(r"warning|error", output, re.I), output
    assert output.count("setup") == 3 and output.count("hold") == 3 and "width" in output
    assert "Reg Clk to Q" in output

    # the same reading sees a table whose template is missing
    path = tmp_path / "jigaged_small_fresh.lib"
    path.write_text(path.read_text().replace('rise_constraint ("vio_4_3_1")', 'rise_constraint ("vio_9_9_1")'))
    code, output = sta_reads(path, tmp_path)
    assert "Warning" in output and "vio_9_9_1 not found" in output


def test_yosys_reads_the_flip_flop_with_no_warning(tmp_path):
    path = flop_library(tmp_path)
    code, output = _tool_output([kit.tool("yosys"), "-p", f"read_liberty -lib {path}"], tmp_path)
    assert code == 0 and not re.search(r"warning|error", output, re.I), output
    path.write_text(path.read_text()[:-40])
    code, output = _tool_output([kit.tool("yosys"), "-p", f"read_liberty -lib {path}"], tmp_path)
    assert code != 0 and "ERROR" in output


def _garble(change):
    group, axes, tables, capacitances, senses, constraints = flop_cell()
    constraints = dict(constraints)
    change(constraints)
    return group, axes, tables, capacitances, senses, constraints


@pytest.mark.parametrize("change, words", [
    (lambda found: found.update({("D", "hold_rising", "rise"): ([[0.01, 0.5, 1.5]] * 2, np.zeros((3, 2)))}),
     r"D/hold_rising/rise holds \(3, 2\) values on axes of 3 by 3"),
    (lambda found: found.update({("CLK", "min_pulse_width", "fall"): (([0.01, 0.5, 1.5],), [0.2, math.nan, 1.7])}),
     "CLK/min_pulse_width/fall holds a value that is not finite"),
    (lambda found: found.update({("CLK", "min_pulse_width", "fall"): (([0.01, 1.5, 0.5],), [0.2, 0.4, 1.7])}),
     "the axes of CLK/min_pulse_width/fall do not increase"),
    (lambda found: found.update({("NOKIT", "setup_rising", "rise"): found["D", "setup_rising", "fall"]}),
     "constraints on NOKIT, which is not a pin of the cell"),
])
def test_garbled_constraints_refused(tmp_path, change, words):
    with pytest.raises(liberty.LibertyError, match=words):
        flop_library(tmp_path, _garble(change))


def test_constraints_need_one_clock_pin(tmp_path):
    group, *rest = flop_cell()
    for pin in group.all("pin"):
        pin.attrs = [(key, value) for key, value in pin.attrs if key != "clock"]
    with pytest.raises(liberty.LibertyError, match="constraints need one clock pin, the cell has 0"):
        flop_library(tmp_path, (group, *rest))


def _inputs(written, name, kit_group):
    """The writer's inputs for one written cell, read back from its text."""
    mine = written.one("cell", name)
    axes, tables, capacitances, timings, constraints = {}, {}, {}, [], {}
    for pin in mine.all("pin"):
        if pin.attr("capacitance") is not None:
            capacitances[pin.name] = tuple(float(pin.attr(key))
                                           for key in ("capacitance", "rise_capacitance", "fall_capacitance"))
        for timing in pin.all("timing"):
            key = (pin.name, timing.attr("related_pin"), timing.attr("timing_type"))
            if timing.attr("timing_sense") is None:
                for edge, kind in CONSTRAINT_KINDS.items():
                    if timing.one(kind) is not None:
                        table = timing.one(kind)
                        found = [liberty.numbers(table.attr(f"index_{number}")[0]) for number in (1, 2)
                                 if table.attr(f"index_{number}") is not None]
                        values = _rows(table)
                        constraints[pin.name, key[2], edge] = (found, values[0] if len(found) == 1 else values)
                continue
            key += (timing.attr("timing_sense"), timing.attr("when"))
            timings.append(key)
            pairs = {}
            for table in timing.groups:
                edge, index = KINDS[table.kind]
                if table.attr("index_1") is not None:
                    axes[pin.name] = tuple(liberty.numbers(table.attr(f"index_{number}")[0]) for number in (1, 2))
                pairs.setdefault(edge, [None, None])[index] = _rows(table)
            tables.update({key + (edge,): tuple(pair) for edge, pair in pairs.items()})
    return kit_group, axes, tables, capacitances, timings, constraints


@pytest.mark.parametrize("path", sorted(LIB.glob("*.lib")) + sorted((LIB / "sample").glob("*.lib")),
                         ids=lambda path: str(path.relative_to(LIB)))
def test_committed_library_is_what_the_writer_writes(path):
    text = path.read_text()
    comment = re.match(r"/\* (.*?) \*/", text, re.S).group(1).split("\n   ")
    names = liberty.cell_names(path)
    written = liberty.read(path, names)
    shipped = liberty.read(kit.tt_liberty(), names)
    cells = [_inputs(written, name, shipped.one("cell", name)) for name in names]
    header = liberty.read(kit.tt_liberty(), [])
    assert liberty.library_text(written.name, comment, header, cells) == text

    # a cell with no constraints may leave them off
    if not any(cell[5] for cell in cells):
        assert liberty.library_text(written.name, comment, header, [cell[:5] for cell in cells]) == text


def test_the_constraint_check_finds_every_written_table(tmp_path):
    case = json.loads(FLOP.read_text())
    found = constraint_check.tables(constraint_check.read_library(flop_library(tmp_path), "fresh"))
    assert sorted(table.name for table in found) == sorted(case["constraints"])
    for table in found:
        axes, values = case["constraints"][table.name]
        assert table.axes == axes and np.array_equal(table.values, values)


@pytest.mark.parametrize("when, condition", [
    ("!B&!CIN | B&CIN", "~B & ~CIN | B & CIN"),
    ("A0&!A1", "A0 & ~A1"),
    ("A", "A"),
])
def test_sdf_condition_of_a_when(when, condition):
    assert liberty.sdf_condition(when) == condition
    function = logic.compile_function(when)
    written = logic.compile_function(condition.replace("~", "!"))
    for values in itertools.product((0, 1), repeat=3):
        pins = dict(zip(sorted(set(re.findall(r"\w+", when))), values))
        assert written(pins) == function(pins)


@pytest.mark.parametrize("when", ["(B&CIN) | !B", "B^CIN", "!(B|CIN)", "B & & CIN", ""])
def test_an_sdf_condition_of_another_form_is_refused(when):
    with pytest.raises(liberty.LibertyError, match="is not a sum of products of pins"):
        liberty.sdf_condition(when)
