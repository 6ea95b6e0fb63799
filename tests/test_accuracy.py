import json
from pathlib import Path

import pytest

from jigaged import accuracy

CASES = Path(__file__).resolve().parent / "cases" / "accuracy"
CASE = CASES / "report.json"
REFERENCE = CASES / "reference.fresh.csv"
CELL = "sky130_fd_sc_hd__nokit_1"


def test_miss_is_zero_inside_the_range():
    assert accuracy.miss(95.0, [90.0, 100.0]) == (0.0, 0.0)
    assert accuracy.miss(101.0, [100.0, 90.0]) == pytest.approx((1.0, 0.01))
    assert accuracy.miss(89.0, [100.0, 90.0]) == pytest.approx((-1.0, -1 / 90))


def test_counts_and_worst_of_each_cell_and_corner():
    rows = accuracy.arcs(accuracy.read(CASE))
    assert rows[CELL, "fresh"]["passed"] == 3 and rows[CELL, "fresh"]["items"] == 4

    # the slew is 2 ps short of its range (4%), the delay 1 ps over (1%)
    item, distance, share = rows[CELL, "fresh"]["worst"]
    assert (item, distance) == ("slew/A-Y/rise", -2.0) and share == pytest.approx(-0.04)
    assert rows[CELL, "eol_high"]["worst"][0] == "delay/A-Y/rise"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    report = json.loads(CASE.read_text())
    report["checks"]["arcs"]["items"] = report["checks"]["arcs"]["items"][::order]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    assert accuracy.arcs(accuracy.read(path))[CELL, "fresh"]["worst"][0] == "slew/A-Y/rise"


def test_text_names_the_run():
    text = accuracy.text(accuracy.read(CASE), accuracy.kit_medians(REFERENCE), "`signoff run` at commit nokit")
    assert "from the report of `signoff run` at commit nokit" in text.splitlines()[0]
    assert f"| {CELL} | fresh | 3 of 4 | -2.00 ps (-4.00%) | slew/A-Y/rise |" in text
    assert "- fresh/median: median error 3.1% over 98 entries" in text
    assert f"| {CELL} | 3 | 10.00% |" in text


def test_kit_median_per_cell_by_hand():
    # errors of nokit_1 are 10%, 5% and 25%, so its median is 10%; nokit_2 has one entry of 2%
    found = accuracy.kit_medians(REFERENCE)
    assert found[CELL] == (3, pytest.approx(10.0))
    assert found["sky130_fd_sc_hd__nokit_2"] == (1, pytest.approx(2.0))


@pytest.mark.parametrize("text, words", [
    ("cell,own_ps\nnokit,1\n", "missing column kit_ps"),
    ("cell,own_ps,kit_ps\nnokit,1,fast\n", "not a number"),
    ("cell,own_ps,kit_ps\nnokit,1,0\n", "give no error"),
    ("cell,own_ps,kit_ps\n", "no entries"),
])
def test_garbled_reference_refused(tmp_path, text, words):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(accuracy.AccuracyError, match=words):
        accuracy.kit_medians(path)
    with pytest.raises(accuracy.AccuracyError, match="no such reference table"):
        accuracy.kit_medians(tmp_path / "none.csv")


@pytest.mark.parametrize("change, words", [
    (lambda report: report["checks"].pop("reference"), "no reference check"),
    (lambda report: report["checks"]["arcs"].pop("items"), "no arcs check"),
    (lambda report: report["checks"]["arcs"]["items"][1].pop("ngspice_ps"), "has no table_ps or ngspice_ps"),
    (lambda report: report["checks"]["arcs"]["items"][1].update(name="nokit"), "cannot be read"),
])
def test_garbled_report_refused(tmp_path, change, words):
    report = json.loads(CASE.read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(accuracy.AccuracyError, match=words):
        accuracy.arcs(accuracy.read(path))


def test_missing_or_broken_file_refused(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match="no such report"):
        accuracy.read(tmp_path / "none.json")
    (tmp_path / "report.json").write_text(CASE.read_text()[:-10])
    with pytest.raises(accuracy.AccuracyError, match="report.json"):
        accuracy.read(tmp_path / "report.json")
