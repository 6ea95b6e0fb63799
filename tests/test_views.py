import os
import re
from pathlib import Path

import pytest

from jigaged import sdf, views
from jigaged.views import ViewsError

ROOT = Path(__file__).resolve().parent.parent
LIB = Path(os.environ.get("JIGAGED_LIB", ROOT / "lib"))
MODELS = Path(os.environ.get("JIGAGED_MODELS", ROOT / "verilog"))
FRESH = LIB / "jigaged_tt_025C_1v80_fresh.lib"
LIBRARY_CELLS = set(views.CELL_KINDS)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One whole run at the fresh corner, with its files kept for the tests below."""
    folder = tmp_path_factory.mktemp("views")
    lines = views.run([("fresh", FRESH)], folder, MODELS)
    return folder, lines


def test_fresh_corner_runs_clean(fresh):
    folder, lines = fresh
    assert "32768 vectors equal;" in lines[0] and "32768 vectors equal in Icarus with the SDF" in lines[0]
    assert (folder / "fresh/views.sdf").is_file() and (folder / "fresh/icarus.sdf").is_file()


# netlist
def netlist_with(fresh, old, new):
    folder, _ = fresh
    text = (folder / "fresh/views_demo.v").read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_mapped_netlist_holds_every_cell_kind(fresh):
    folder, _ = fresh
    counts = views.check_netlist((folder / "fresh/views_demo.v").read_text(), LIBRARY_CELLS)
    assert set(counts) == LIBRARY_CELLS


@pytest.mark.parametrize("replacement, message", [
    ("sky130_fd_sc_hd__nand2_1", "not a cell of the library"),
    ("nokit_inv_1", "not a cell of the library"),
    ("\\$_NOT_", "not a cell of the library"),
])
def test_a_cell_from_elsewhere_fails(fresh, replacement, message):
    text = netlist_with(fresh, "sky130_fd_sc_hd__clkinv_8 ", replacement + " ")
    with pytest.raises(ViewsError, match=re.escape(message)):
        views.check_netlist(text, LIBRARY_CELLS)


def test_a_constant_or_an_assignment_fails(fresh):
    with pytest.raises(ViewsError, match="continuous assignment"):
        views.check_netlist(netlist_with(fresh, "endmodule", "assign o2bb = 1'b0;\nendmodule"), LIBRARY_CELLS)
    with pytest.raises(ViewsError, match="tie cell"):
        views.check_netlist(netlist_with(fresh, ".A1_N(x[0])", ".A1_N(1'b1)"), LIBRARY_CELLS)


def test_a_missing_cell_kind_fails(fresh):
    with pytest.raises(ViewsError, match="no instance of sky130_fd_sc_hd__ebufn_4"):
        text = (fresh[0] / "fresh/views_demo.v").read_text()
        views.check_netlist(text.replace("sky130_fd_sc_hd__ebufn_4 ", "sky130_fd_sc_hd__clkinv_8 "), LIBRARY_CELLS)


# logs
def test_a_yosys_warning_fails(fresh):
    text = (fresh[0] / "fresh/yosys.log").read_text()
    views.check_yosys_log(text)
    with pytest.raises(ViewsError, match="Warning: Resizing cell port"):
        views.check_yosys_log(text + "Warning: Resizing cell port views_demo.cell_2.Y from 1 bits to 2 bits.\n")
    with pytest.raises(ViewsError, match="End of script"):
        views.check_yosys_log(text.replace("End of script", "Stopped"))


@pytest.mark.parametrize("line", ["Warning 625: read_sdf.tcl line 1, -list_not_annotated is deprecated.",
                                  "Error: read_sdf.tcl, 5 cannot open 'views.sdf'.",
                                  "instance cell_2 not found"])
def test_an_sta_line_that_is_not_accounted_for_fails(fresh, line):
    text = (fresh[0] / "fresh/sta_read.log").read_text()
    views.check_sta_log(text)
    with pytest.raises(ViewsError):
        views.check_sta_log(text + line + "\n")


def test_a_missing_report_section_fails(fresh):
    text = (fresh[0] / "fresh/sta_write.log").read_text()
    with pytest.raises(ViewsError, match="no 'views: report rise' section"):
        views.section(text.replace("views: report rise", "views: report"), "report rise")
    with pytest.raises(ViewsError, match="does not end"):
        views.section(text.replace("views: written", ""), "arrivals")
    with pytest.raises(ViewsError, match="cell arcs"):
        views.check_annotation([], set())


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ViewsError, match="yosys: no such tool"):
        views.run_tool(["yosys", "-V"], tmp_path / "yosys.log")


# icarus
def test_unequal_outputs_fail(fresh):
    reference = (fresh[0] / "design.out").read_text()
    lines = reference.splitlines()
    changed = lines[:]
    changed[5] = changed[5][:-1] + ("1" if changed[5][-1] == "0" else "0")
    with pytest.raises(ViewsError, match="differs from the design"):
        views.compare_outputs(reference, "\n".join(changed) + "\n")
    with pytest.raises(ViewsError, match="does not end with"):
        views.compare_outputs(reference, "\n".join(lines[:-2]) + "\n")
    with pytest.raises(ViewsError, match="cannot account for"):
        views.compare_outputs(reference, "VCD warning: no dump\n" + reference)
    assert views.compare_outputs(reference, reference) == views.VECTORS


# sdf against liberty
def test_hand_check_catches_a_swapped_edge_and_a_factor_of_two(fresh):
    folder, _ = fresh
    text = (folder / "fresh/views.sdf").read_text()
    report = views.section((folder / "fresh/sta_write.log").read_text(), "report rise")
    instance = "cell_2"
    check = views.hand_check(FRESH, text, report, instance)
    entry = next(entry for cell in sdf.parse(text).cells if cell.instance == instance for entry in cell.entries
                 if (entry.source, entry.sink) == (check["input"], check["output"]))
    rise, fall = entry.values
    line = f"(IOPATH {check['input']} {check['output']} {rise} {fall})"
    assert line in text
    doubled = "(" + ":".join(f"{2 * value:.6f}" for value in sdf.slots(rise)) + ")"
    for wrong in (f"(IOPATH {check['input']} {check['output']} {fall} {rise})",
                  f"(IOPATH {check['input']} {check['output']} {doubled} {fall})"):
        with pytest.raises(ViewsError, match="the table gives"):
            views.hand_check(FRESH, text.replace(line, wrong), report, instance)


def annotation(fresh, log="sta_read.log"):
    lines = views.section((fresh[0] / "fresh" / log).read_text(), "annotation")
    cells, _ = views.instances((fresh[0] / "fresh/views_demo.v").read_text())
    three_state = {name for cell_type, name in cells if cell_type == views.THREE_STATE}
    groups, _ = views.delay_groups(FRESH, [cell_type for cell_type, _ in cells])
    return lines, three_state, sum(groups[cell_type] for cell_type, _ in cells)


def test_an_unannotated_arc_other_than_a_disable_fails(fresh):
    lines, three_state, expected = annotation(fresh)
    assert views.check_annotation(lines, three_state, expected)[2] == 2 * len(three_state)
    with pytest.raises(ViewsError, match="not annotated"):
        views.check_annotation(lines + [" delay              cell_2/B1 -> cell_2/Y "], three_state)
    with pytest.raises(ViewsError, match="not annotated"):
        views.check_annotation(lines + [" primary input net  x[3] -> cell_2/B1 "], three_state)
    with pytest.raises(ViewsError, match="cannot read the unannotated arc"):
        views.check_annotation(lines + [" delay cell_2/B1"], three_state)


def test_cell_arcs_are_counted_from_the_liberty(fresh):
    for log in ("sta_read.log", "sta_icarus.log"):
        lines, three_state, expected = annotation(fresh, log)
        assert views.check_annotation(lines, three_state, expected)[0] == expected
        for wrong in (expected - 1, expected + 1):
            with pytest.raises(ViewsError, match=f"the Liberty gives the instances {wrong}"):
                views.check_annotation(lines, three_state, wrong)


def test_arrivals_must_agree_in_both_sessions(fresh):
    own = views.arrivals((fresh[0] / "fresh/sta_read.log").read_text())
    assert views.compare_arrivals(own, views.arrivals((fresh[0] / "fresh/sta_icarus.log").read_text()),
                                  ("own", "icarus")) <= views.ARRIVAL_TOLERANCE_NS
    pin = sorted(own)[0]
    for step in (views.ARRIVAL_TOLERANCE_NS * 1.01, -views.ARRIVAL_TOLERANCE_NS * 1.01):
        moved = {**own, pin: (own[pin][0] + step, own[pin][1])}
        for pair in ((own, moved), (moved, own)):
            with pytest.raises(ViewsError, match=f"{re.escape(pin)} rise arrives"):
                views.compare_arrivals(*pair, ("one", "other"))
    with pytest.raises(ViewsError, match="in one session's arrivals"):
        views.compare_arrivals(own, {key: value for key, value in own.items() if key != pin}, ("one", "other"))
    text = (fresh[0] / "fresh/sta_read.log").read_text()
    with pytest.raises(ViewsError, match="cannot read the arrival"):
        views.arrivals(text.replace(f"arrival {pin} ", f"arrival {pin} x ", 1))
    with pytest.raises(ViewsError, match="no 'views: arrivals' section"):
        views.arrivals(text.replace("views: arrivals", "views: arrival"))


def test_the_step_holds_twice_the_worst_arrival():
    assert views.check_step(views.STEP_NS / 2) == views.STEP_NS / 2
    with pytest.raises(ViewsError, match="more than half the step"):
        views.check_step(views.STEP_NS / 2 + 1e-6)


# icarus with the sdf
def test_an_sdf_message_from_icarus_fails(fresh):
    folder, _ = fresh
    reference = (folder / "design.out").read_text()
    with pytest.raises(ViewsError, match="COND not supported"):
        views.check_icarus("SDF WARNING: views.sdf:228: COND not supported.\n" + reference, "icarus")
    with pytest.raises(ViewsError, match="SDF INFO"):
        views.check_icarus(reference + "SDF INFO: Loading views.sdf from views_tb.v:22\n", "icarus")

    # opensta's own sdf, as written, is not one that icarus reads
    output = views.simulate([views.TESTBENCH, folder / "fresh/views_demo.v", *views.cell_models(MODELS)], folder,
                            "unrewritten", annotate=folder / "fresh/views.sdf", defines=[("VIEWS_STEP_NS", 1)])
    with pytest.raises(ViewsError, match="SDF ERROR"):
        views.check_icarus(output, "unrewritten")


def edge_delay(folder, name, sdf_path):
    """The time in ns from a[0] rising at 10 ns to a_n[0] falling, in Icarus with the SDF."""
    text = views.simulate([views.CASES / "views_edge_tb.v", folder / "fresh/views_demo.v",
                           *views.cell_models(MODELS)], folder, name, annotate=sdf_path,
                          arguments=["+vector=0000", "+flip=0"])
    changes = [line.split() for line in views.check_icarus(text, name).splitlines()]
    assert changes and all(len(change) == 7 for change in changes)
    return next(float(change[0]) for change in changes if change[4][-1] == "0") - 10.0


def test_a_doubled_iopath_moves_the_edge_by_its_value(fresh):
    folder, _ = fresh
    own = (folder / "fresh/views.sdf").read_text()
    driver = re.search(r"\(INTERCONNECT (\w+)/Y a_n\[0\] ", own).group(1)
    path = folder / "fresh/icarus.sdf"
    delay_file = sdf.parse(path.read_text())
    entry = next(entry for cell in delay_file.cells if cell.instance == driver for entry in cell.entries
                 if (entry.source, entry.sink) == ("A", "Y"))
    fall = sdf.slots(entry.values[1])[1]

    original = edge_delay(folder, "edge", path)
    assert abs(original - fall) <= 1e-3
    doubled = " ".join("(" + ":".join(f"{2 * value:.6f}" for value in sdf.slots(triple)) + ")"
                       for triple in entry.values)
    entry.lines = [entry.lines[0].replace(" ".join(entry.values), doubled)]
    assert doubled in entry.lines[0]
    (folder / "doubled.sdf").write_text(delay_file.text())
    moved = edge_delay(folder, "doubled", folder / "doubled.sdf")
    assert abs(moved - original - fall) <= 1e-3
    assert abs(edge_delay(folder, "again", path) - original) <= 1e-3
    print(f"{driver} A to Y fall {fall * 1e3:.3f} ps in the SDF: a_n[0] falls {original * 1e3:.0f} ps after a[0] "
          f"rises, and {moved * 1e3:.0f} ps with the IOPATH doubled")
