import re
from pathlib import Path

import pytest

from jigaged import views
from jigaged.views import ViewsError

ROOT = Path(__file__).resolve().parent.parent
FRESH = ROOT / "lib/jigaged_tt_025C_1v80_fresh.lib"
LIBRARY_CELLS = set(views.CELL_KINDS)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One whole run at the fresh corner, with its files kept for the tests below."""
    folder = tmp_path_factory.mktemp("views")
    lines = views.run([("fresh", FRESH)], folder)
    return folder, lines


def test_fresh_corner_runs_clean(fresh):
    folder, lines = fresh
    assert "32768 vectors equal" in lines[0]
    assert (folder / "fresh/views.sdf").is_file()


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
        views.section(text.replace("views: written", ""), "worst path")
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
    sdf = (folder / "fresh/views.sdf").read_text()
    report = views.section((folder / "fresh/sta_write.log").read_text(), "report rise")
    instance = "cell_2"
    check = views.hand_check(FRESH, sdf, report, instance)
    rise, fall = views.sdf_iopaths(sdf, instance)[check["input"], check["output"]]
    line = f"(IOPATH {check['input']} {check['output']} ({rise[0]:.6f}::{rise[1]:.6f}) ({fall[0]:.6f}::{fall[1]:.6f}))"
    assert line in sdf
    swapped = f"(IOPATH {check['input']} {check['output']} ({fall[0]:.6f}::{fall[1]:.6f}) ({rise[0]:.6f}::{rise[1]:.6f}))"
    doubled = f"(IOPATH {check['input']} {check['output']} ({2 * rise[0]:.6f}::{2 * rise[1]:.6f}) ({fall[0]:.6f}::{fall[1]:.6f}))"
    for wrong in (swapped, doubled):
        with pytest.raises(ViewsError, match="the table gives"):
            views.hand_check(FRESH, sdf.replace(line, wrong), report, instance)


def test_an_unannotated_arc_other_than_a_disable_fails(fresh):
    lines = views.section((fresh[0] / "fresh/sta_read.log").read_text(), "annotation")
    cells, _ = views.instances((fresh[0] / "fresh/views_demo.v").read_text())
    three_state = {name for cell_type, name in cells if cell_type == views.THREE_STATE}
    assert views.check_annotation(lines, three_state)[2] == 2 * len(three_state)
    with pytest.raises(ViewsError, match="not annotated"):
        views.check_annotation(lines + [" delay              cell_2/B1 -> cell_2/Y "], three_state)
