import json
from pathlib import Path

import pytest

from jigaged import accuracy

CASES = Path(__file__).resolve().parent / "cases" / "accuracy"
CASE = CASES / "report.json"
REFERENCE = CASES / "reference.fresh.csv"
CHECKS = [CASES / "constraints.fresh.csv", CASES / "constraints.eol_high.csv"]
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
    text = accuracy.text(accuracy.read(CASE), accuracy.kit_medians(REFERENCE), "`signoff run` at commit nokit",
                         accuracy.constraint_checks(CHECKS))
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


def test_constraint_section_per_corner_and_table():
    text = accuracy.text(accuracy.read(CASE), accuracy.kit_medians(REFERENCE), "`signoff run` at commit nokit",
                         accuracy.constraint_checks(CHECKS))
    section = text[text.index("## Setup, hold and pulse width"):]
    assert "| cell | table | fresh | eol_high |" in section

    # two rows of D setup at fresh, +0.6 and -0.8 ps, give -0.8 ps
    assert f"| {CELL} | D/setup_rising/rise | 9 by 7, -0.80 ps | 9 by 7, +1.40 ps (miss) |" in section
    assert f"| {CELL} | D/hold_rising/rise | 9 by 7, -0.30 ps | 9 by 7, -0.10 ps |" in section
    assert f"| {CELL} | CLK/min_pulse_width/rise | 9 by 7, +0.20 ps | none |" in section
    assert ("- fresh: `make constraint-check` (jigaged check-constraints) from one ngspice search per constraint "
            "table of lib/jigaged_nokit_fresh.lib at fresh. The worst error is -0.80 ps, in D/setup_rising/rise of "
            f"{CELL}.") in section
    assert "- eol_high: `make constraint-check`" in section and "The worst error is +1.40 ps" in section


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_worst_per_table_in_both_orders(tmp_path, order):
    first, header, *rows = CHECKS[0].read_text().splitlines()
    path = tmp_path / "constraints.fresh.csv"
    path.write_text("\n".join([first, header, *rows[::order]]) + "\n")
    worst = accuracy.constraint_checks([path])["fresh"][1]
    assert worst[CELL, "D/setup_rising/rise"]["error_ps"] == -0.8


def test_write_with_the_constraint_checks(tmp_path):
    out = accuracy.write(CASE, REFERENCE, tmp_path / "accuracy.md", "`signoff run` at commit nokit", CHECKS)
    assert "| cell | table | fresh | eol_high |" in out.read_text()
    with pytest.raises(accuracy.AccuracyError, match="no such check"):
        accuracy.write(CASE, REFERENCE, tmp_path / "again.md", "nokit", CHECKS + [tmp_path / "eol_median.csv"])
    assert not (tmp_path / "again.md").exists()


def test_missing_or_garbled_constraint_checks_refused(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match="no such check"):
        accuracy.constraint_checks([tmp_path / "fresh.csv"])
    with pytest.raises(accuracy.AccuracyError, match="no constraint check was given"):
        accuracy.constraint_checks([])
    with pytest.raises(accuracy.AccuracyError, match="a second check of fresh"):
        accuracy.constraint_checks([CHECKS[0], CHECKS[0]])

    mixed = tmp_path / "mixed.csv"
    mixed.write_text(CHECKS[0].read_text() + CHECKS[1].read_text().splitlines()[2] + "\n")
    with pytest.raises(accuracy.AccuracyError, match="rows of 2 corners"):
        accuracy.constraint_checks([mixed])

    garbled = tmp_path / "garbled.csv"
    garbled.write_text(CHECKS[0].read_text().replace("0.6000,pass", "fast,pass"))
    with pytest.raises(accuracy.AccuracyError, match="garbled.csv:3: error_ps is not a number"):
        accuracy.constraint_checks([garbled])


def test_write_without_constraint_tables_has_no_constraint_section(tmp_path):
    out = accuracy.write(CASE, REFERENCE, tmp_path / "accuracy.md", "`signoff run` at commit nokit", [])
    assert "Setup, hold and pulse width" not in out.read_text()


def test_notes_are_added_at_the_end(tmp_path):
    note = tmp_path / "note.md"
    note.write_text("## A note\n\nText of the note.\n")
    out = accuracy.write(CASES / "report.json", CASES / "reference.fresh.csv", tmp_path / "accuracy.md", "a run",
                         [], [note])
    written = out.read_text()
    assert written.endswith("\n## A note\n\nText of the note.\n")
    assert f"with the notes of {note}" in written.splitlines()[0]


@pytest.mark.parametrize("text, words", [(None, "no such notes file"), ("A note\n", "level-two heading"),
                                         ("", "level-two heading")])
def test_a_missing_or_headless_note_is_refused(tmp_path, text, words):
    note = tmp_path / "note.md"
    if text is not None:
        note.write_text(text)
    with pytest.raises(accuracy.AccuracyError, match=words):
        accuracy.notes([note])
