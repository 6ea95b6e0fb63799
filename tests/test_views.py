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
        views.section(text.replace("views: written", ""), "delays")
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


@pytest.fixture(scope="module")
def design(fresh):
    """The instances of the fresh netlist, their three-state pin pairs, their count of delay groups, their delay
    groups by pin pair and their split pin pairs."""
    cells, _ = views.instances((fresh[0] / "fresh/views_demo.v").read_text())
    groups, pairs, three_state = views.delay_groups(FRESH, [cell_type for cell_type, _ in cells])
    enables = {(f"{name}/{related}", f"{name}/{output}") for cell_type, name in cells
               for related, output in three_state.get(cell_type, ())}
    split = {(f"{name}/{related}", f"{name}/{output}") for cell_type, name in cells
             for related, output in pairs.get(cell_type, {})}
    expected = sum(len(groups[cell_type][pair]) for cell_type, _ in cells for pair in groups[cell_type])
    return cells, enables, expected, views.arc_pairs(cells, groups), split


def annotation(fresh, log="sta_read.log"):
    return views.section((fresh[0] / "fresh" / log).read_text(), "annotation")


def test_an_unannotated_arc_other_than_a_three_state_one_fails(fresh, design):
    _, enables, expected, _, _ = design
    lines = annotation(fresh)
    assert len(enables) == 4
    assert views.check_annotation(lines, enables, expected)[2] == 2 * len(enables)
    assert views.check_annotation(annotation(fresh, "sta_icarus.log"), set(), expected)[2] == 0
    with pytest.raises(ViewsError, match="cell_10/TE_B to cell_10/Z is not annotated"):
        views.check_annotation(lines, set(), expected)
    with pytest.raises(ViewsError, match="not annotated"):
        views.check_annotation(lines + [" delay              cell_2/B1 -> cell_2/Y "], enables)
    with pytest.raises(ViewsError, match="not annotated"):
        views.check_annotation(lines + [" primary input net  x[3] -> cell_2/B1 "], enables)
    with pytest.raises(ViewsError, match="9 listed"):
        views.check_annotation(lines + [" delay              cell_10/TE_B -> cell_10/Z "], enables)
    with pytest.raises(ViewsError, match="cannot read the unannotated arc"):
        views.check_annotation(lines + [" delay cell_2/B1"], enables)


def test_cell_arcs_are_counted_from_the_liberty(fresh, design):
    _, enables, expected, _, _ = design
    for log, allowed in (("sta_read.log", enables), ("sta_icarus.log", set())):
        lines = annotation(fresh, log)
        assert views.check_annotation(lines, allowed, expected)[0] == expected
        for wrong in (expected - 1, expected + 1):
            with pytest.raises(ViewsError, match=f"the Liberty gives the instances {wrong}"):
                views.check_annotation(lines, allowed, wrong)


# arc by arc
def delays(fresh, design, log):
    return views.arc_delays(views.section((fresh[0] / "fresh" / log).read_text(), "delays"), design[3])


def value(arc):
    return arc["delay"] if arc["annotated"] is None else arc["annotated"]


def test_every_arc_agrees_with_its_own_sdf(fresh, design):
    _, enables, _, arcs, split = design
    own = delays(fresh, design, "sta_read.log")
    icarus = delays(fresh, design, "sta_icarus.log")
    assert len(own) == len(icarus) == 2 * sum(views.arc_count(found) for found in arcs.values())
    assert views.check_annotated(own, enables) == len(own) - 2 * 4 * len(enables)
    assert views.check_annotated(icarus, set()) == len(icarus)
    assert views.compare_delays(own, icarus, ("own", "icarus"), split) <= views.ARC_TOLERANCE_NS
    with pytest.raises(ViewsError, match="cell_10/TE_B fall to cell_10/Z Z0 at max is not annotated"):
        views.check_annotated(own, set())

    key = ("max", "cell_2/B1", "rise", "cell_2/Y", "v", None)
    for step in (views.ARC_TOLERANCE_NS * 1.01, -views.ARC_TOLERANCE_NS * 1.01):
        moved = {**icarus, key: {**icarus[key], "annotated": icarus[key]["annotated"] + step}}
        for pair in ((icarus, moved), (moved, icarus)):
            with pytest.raises(ViewsError, match=re.escape("cell_2/B1 rise to cell_2/Y v at max")):
                views.compare_delays(*pair, ("one", "other"), split)
    with pytest.raises(ViewsError, match="in one session's delays"):
        views.compare_delays(own, {item: arc for item, arc in icarus.items() if item != key}, ("own", "icarus"),
                             split)


def test_a_split_arc_is_held_to_the_slowest_group_of_its_sense_and_edge(fresh, design):
    split = design[4]
    own = delays(fresh, design, "sta_read.log")
    icarus = delays(fresh, design, "sta_icarus.log")
    shown = []
    for min_max, edge, transition in (("max", "rise", "^"), ("min", "fall", "^"), ("max", "fall", "v")):
        keys = [key for key in own if key[:5] == (min_max, "cell_6/A", edge, "cell_6/SUM", transition)]
        assert len(keys) == 2 and all(key[5] for key in keys)
        slow, fast = sorted(keys, key=lambda key: value(own[key]), reverse=True)
        assert value(own[slow]) - value(own[fast]) > views.ARC_TOLERANCE_NS
        assert abs(value(icarus[fast]) - value(own[slow])) <= views.ARC_TOLERANCE_NS
        shown.append(f"{min_max} {edge} to {transition}: {fast[5]} {value(own[fast]) * 1e3:.3f} ps, {slow[5]} "
                     f"{value(own[slow]) * 1e3:.3f} ps")

        # held to its own group, the faster arc misses
        with pytest.raises(ViewsError, match=re.escape(views.arc_name(fast))):
            views.compare_delays({key: own[key] for key in keys}, {key: icarus[key] for key in keys},
                                 ("own", "icarus"), split - {("cell_6/A", "cell_6/SUM")})

        # the slowest in either order of the reference; the faster just past the slower fails
        for reference in (own, dict(reversed(own.items()))):
            assert views.compare_delays(reference, icarus, ("own", "icarus"), split) <= views.ARC_TOLERANCE_NS
            raised = dict(reference)
            raised[fast] = {**own[fast], "annotated": value(own[slow]) + views.ARC_TOLERANCE_NS * 1.01}
            with pytest.raises(ViewsError, match=re.escape(f"cell_6/A {edge} to cell_6/SUM {transition} when")):
                views.compare_delays(raised, icarus, ("own", "icarus"), split)
            lowered = dict(reference)
            lowered[slow] = {**own[slow], "annotated": value(own[fast])}
            with pytest.raises(ViewsError, match=re.escape(f"cell_6/A {edge} to cell_6/SUM {transition} when")):
                views.compare_delays(lowered, icarus, ("own", "icarus"), split)
    print(f"cell_6 A to SUM, two groups of one sense each: {'; '.join(shown)}")


@pytest.mark.parametrize("start, old, new, message", [
    ("", "Annotated value = ", "Annotated valu = ", "cannot read the delay calculation line"),
    ("", "Delay = ", "Delay: ", "cannot read the delay calculation line"),
    ("TE_B ^ -> Z 0Z", "\nDelay = ", "\nTable value = ", "the arc TE_B ^ -> Z 0Z has no delay"),
    ("", "Annotated value = ", "Delay = ", "a second 'Delay = "),
    ("", "A ^ -> SUM ^", "B ^ -> SUM ^", "is not of cell_6/A to cell_6/SUM"),
    ("", "\n.............................................\n", "\n", "does not end"),
    ("", "delays max cell_6/A cell_6/SUM", "delays min cell_6/A cell_6/SUM", "reported twice"),
    ("", "Cell: sky130_fd_sc_hd__fa_1", "", "no cell, sense and type"),
    ("", "delays min cell_0/A0 cell_0/Y\n", "", "before the first pin pair"),
    ("delays min cell_6/A cell_6/COUT", "\nwhen \n", "\n", "without the when of its edge"),
    ("delays min cell_6/A cell_6/SUM", "\nwhen ", "\nwhen 0*", "is 0 of the Liberty's groups"),
    ("delays min cell_6/A cell_6/SUM", "\nwhen ", "\nwhen *", "cannot read the condition"),
    ("delays min cell_6/A cell_6/SUM", "\nwhen ", "\nwhen D*", "is 0 of the Liberty's groups"),
    ("delays min cell_6/A cell_6/COUT", "\nwhen", "\nwhen B*CIN", "the when B*CIN of cell_6/A to cell_6/COUT is 0"),
    ("delays min cell_6/A cell_6/SUM", "\nwhen ", "\nwhen B*CIN\nwhen ", "a second when before the edge"),
])
def test_a_garbled_or_missing_delay_calculation_fails(fresh, design, start, old, new, message):
    body = "\n".join(views.section((fresh[0] / "fresh/sta_icarus.log").read_text(), "delays"))
    index = body.index(start)
    assert old in body[index:]
    body = body[:index] + body[index:].replace(old, new, 1)
    with pytest.raises(ViewsError, match=re.escape(message)):
        views.arc_delays(body.split("\n"), design[3])


def test_a_conditional_edge_without_its_when_fails(fresh, design):
    body = "\n".join(views.section((fresh[0] / "fresh/sta_icarus.log").read_text(), "delays"))
    index = body.index("delays min cell_6/A cell_6/SUM")
    when = re.search(r"\nwhen (\S+)\n", body[index:]).group(1)
    body = body[:index] + body[index:].replace(f"\nwhen {when}\n", "\nwhen\n", 1)
    with pytest.raises(ViewsError, match="has no when, and the Liberty gives each group one"):
        views.arc_delays(body.split("\n"), design[3])


def test_arcs_are_counted_from_the_liberty(fresh, design):
    arcs = design[3]
    lines = views.section((fresh[0] / "fresh/sta_icarus.log").read_text(), "delays")
    pair = ("cell_6/A", "cell_6/SUM")
    groups = arcs[pair]
    assert len(groups) == 4
    with pytest.raises(ViewsError, match="max cell_6/A cell_6/SUM has 8 arcs reported, the Liberty gives 10"):
        views.arc_delays(lines, {**arcs, pair: groups + [("combinational", "positive_unate", None, None)]})
    (kind, _, condition, when), = arcs["cell_6/A", "cell_6/COUT"]
    with pytest.raises(ViewsError, match="max cell_6/A cell_6/COUT has 2 arcs reported, the Liberty gives 4"):
        views.arc_delays(lines, {**arcs, ("cell_6/A", "cell_6/COUT"): [(kind, "non_unate", condition, when)]})
    with pytest.raises(ViewsError, match="min cell_6/A cell_6/SUM is not a pin pair of the Liberty"):
        views.arc_delays(lines, {item: found for item, found in arcs.items() if item != pair})


@pytest.mark.parametrize("printed, when, same", [
    ("B*!CIN", "B&!CIN", True),
    ("!B*CIN", "B&!CIN", False),
    ("(!B*CIN)+(B*!CIN)", "!B&CIN | B&!CIN", True),
    ("(!B*CIN)+(B*!CIN)", "!B&!CIN | B&CIN", False),
    ("!(B+!CIN)", "!B&CIN", True),
    ("A0*!A1", "A0&!A1", True),
    ("B*!CIN", "B&!CIN&A", False),
])
def test_a_printed_when_is_matched_to_the_liberty_by_its_states(printed, when, same):
    assert views.same_condition(printed, when) is same
    assert views.same_condition(when, printed) is same


@pytest.mark.parametrize("condition, message", [
    ("B^CIN", "cannot read the condition"),
    ("B CIN", "cannot read the condition"),
    ("B*", "cannot read the condition"),
    ("B'", "cannot read the condition"),
    ("(B*CIN", "cannot read the condition"),
    ("", "cannot read the condition"),
    ("B*D", "names D, which has no value"),
])
def test_a_garbled_condition_fails(condition, message):
    with pytest.raises(ViewsError, match=re.escape(message)):
        views.holds(condition, {"B": 1, "CIN": 0})


def read_rewrite(fresh, design, name, text):
    folder, _ = fresh
    (folder / f"{name}.sdf").write_text(text)
    return views.read_back(FRESH, folder / "fresh/views_demo.v", folder / f"{name}.sdf", folder / f"{name}.log",
                           design[3], "cell")


def test_swapped_rises_pass_the_arrivals_and_fail_arc_by_arc(fresh, design):
    text = (fresh[0] / "fresh/icarus.sdf").read_text()
    posedge = re.search(r"\(IOPATH \(posedge A\) SUM (\S+) (\S+)\)\n(\s+)\(IOPATH \(negedge A\) SUM (\S+) (\S+)\)",
                        text)
    assert posedge, "the fresh library splits no pin pair of fa_1"
    rise, fall, indent, other_rise, other_fall = posedge.groups()
    assert rise != other_rise
    read = read_rewrite(fresh, design, "swapped_rises", text.replace(
        posedge.group(0), f"(IOPATH (posedge A) SUM {other_rise} {fall})\n"
                          f"{indent}(IOPATH (negedge A) SUM {rise} {other_fall})", 1))
    own = (fresh[0] / "fresh/sta_read.log").read_text()
    assert views.compare_arrivals(views.arrivals(own), views.arrivals(read), ("own", "swapped")) <= \
        views.ARRIVAL_TOLERANCE_NS
    reference = delays(fresh, design, "sta_read.log")
    found = views.arc_delays(views.section(read, "delays"), design[3])
    with pytest.raises(ViewsError, match=r"cell_\d+/A (rise|fall) to cell_\d+/SUM \^ when [^,]+ at (min|max) is"):
        views.compare_delays(reference, found, ("own", "swapped"), design[4])


def test_swapped_releases_fail_arc_by_arc(fresh, design):
    text = (fresh[0] / "fresh/icarus.sdf").read_text()
    release = re.search(r"\(IOPATH TE_B Z (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", text)
    rise, fall, zero, _, one, _ = release.groups()
    assert zero != one
    read = read_rewrite(fresh, design, "swapped_releases", text.replace(
        release.group(0), f"(IOPATH TE_B Z {rise} {fall} {one} {rise} {zero} {fall})", 1))
    reference = delays(fresh, design, "sta_read.log")
    with pytest.raises(ViewsError, match=r"cell_\d+/TE_B rise to cell_\d+/Z 0Z at max is"):
        views.compare_delays(reference, views.arc_delays(views.section(read, "delays"), design[3]),
                             ("own", "swapped"), design[4])


def test_each_release_is_the_disable_table_of_its_level(fresh, design):
    cells, enables, _, _, _ = design
    written = delays(fresh, design, "sta_write.log")
    checks = views.release_check(FRESH, written, cells, enables)
    assert len(checks) == 2 * len(enables)
    releases = views.release_delays(written, enables)
    assert set(releases) == {pin.split("/")[0] for pin, _ in enables}
    zero, one = releases["cell_10"]["TE_B", "Z"]
    assert sdf.slots(zero)[2] == written["max", "cell_10/TE_B", "rise", "cell_10/Z", "0Z", None]["delay"]
    assert sdf.slots(one)[2] == written["max", "cell_10/TE_B", "rise", "cell_10/Z", "1Z", None]["delay"]

    # the two levels swapped
    swapped = dict(written)
    for min_max in ("min", "max"):
        first, second = ((min_max, "cell_10/TE_B", "rise", "cell_10/Z", level, None) for level in views.RELEASES)
        swapped[first], swapped[second] = written[second], written[first]
    with pytest.raises(ViewsError, match="cell_10/TE_B to cell_10/Z 0Z is .* the disable's cell_rise gives"):
        views.release_check(FRESH, swapped, cells, enables)
    with pytest.raises(ViewsError, match="no disable arc cell_10/TE_B to cell_10/Z 1Z at min"):
        views.release_delays({key: arc for key, arc in written.items() if key[4] != "1Z"}, enables)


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
    delay_file = sdf.parse(path.read_text(), iopath_values=(2, 6))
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
