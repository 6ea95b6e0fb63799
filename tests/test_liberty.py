import re

import pytest

from jigaged import liberty, logic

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
    assert liberty.read(path, []).all("cell") == []
    with pytest.raises(liberty.LibertyError, match="cell nokit_1 is not in the library"):
        liberty.read(path, ["nokit_1"])


def test_a_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "none.lib", ["inverter_1"])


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
