import os
import re
from pathlib import Path

import pytest

from jigaged import liberty, sdf, views
from jigaged.characterise import arcs, combinational, grid
from jigaged.sdf import SdfError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/views"
SPLIT_LIBERTY = CASES / "fa_split.lib"
SPLIT_SDF = (CASES / "fa_split.sdf").read_text()
RELEASE_LIBERTY = CASES / "ebufn_release.lib"
RELEASE_SDF = (CASES / "ebufn_release.sdf").read_text()
RELEASES = {"driver": {("TE_B", "Z"): ("(0.311000:0.312000:0.313000)", "(0.241000:0.242000:0.243000)")}}
LIB = Path(os.environ.get("JIGAGED_LIB", ROOT / "lib"))
MODELS = Path(os.environ.get("JIGAGED_MODELS", ROOT / "verilog"))
FULL_ADDER = "sky130_fd_sc_hd__fa_1"

GROUPS_OF_A = {"B & ~CIN": "(0.204000:0.202000:0.206000) (0.213000:0.215000:0.211000)",
               "~B & CIN": "(0.203000:0.205000:0.201000) (0.214000:0.212000:0.216000)",
               "B & CIN": "(0.103000:0.105000:0.101000) (0.112000:0.114000:0.110000)",
               "~B & ~CIN": "(0.104000:0.102000:0.106000) (0.113000:0.111000:0.115000)"}


def cond(condition, values=None, pins="A SUM"):
    return f"    (COND {condition}\n     (IOPATH {pins} {values or GROUPS_OF_A[condition]}))\n"


def rewrite(text, library=SPLIT_LIBERTY, releases=None):
    return sdf.for_icarus(text, sdf.split_pairs(library), sdf.three_state_pairs(library), releases or {},
                          "case.sdf")


def changed(old, new, text=SPLIT_SDF):
    assert old in text
    return text.replace(old, new, 1)


# rewrite
def test_the_groups_of_a_pin_pair_are_read_from_the_liberty():
    assert sdf.split_pairs(SPLIT_LIBERTY) == {FULL_ADDER: {
        ("A", "SUM"): {"~B & ~CIN": "positive_unate", "B & CIN": "positive_unate", "~B & CIN": "negative_unate",
                       "B & ~CIN": "negative_unate"},
        ("B", "SUM"): {"~A & ~CIN | A & CIN": "positive_unate", "~A & CIN | A & ~CIN": "negative_unate"}}}


def test_each_slot_is_the_largest_of_its_groups_in_any_order():
    expected = ((CASES / "fa_split_icarus.sdf").read_text(), {"pairs": 2, "releases": 0, "interconnects": 2})
    written = "".join(cond(condition) for condition in GROUPS_OF_A)
    orders = (["B & ~CIN", "~B & CIN", "B & CIN", "~B & ~CIN"], ["~B & CIN", "B & ~CIN", "~B & ~CIN", "B & CIN"],
              ["~B & ~CIN", "B & CIN", "~B & CIN", "B & ~CIN"], ["B & CIN", "~B & CIN", "~B & ~CIN", "B & ~CIN"])
    for order in orders:
        assert rewrite(changed(written, "".join(cond(condition) for condition in order))) == expected

    # in each slot one group of the two is largest, and the other takes the next slot, so neither the first nor
    # the last group of either order gives the right triple
    text = expected[0]
    assert "(IOPATH (posedge A) SUM (0.104000:0.105000:0.106000) (0.214000:0.215000:0.216000))" in text
    assert "(IOPATH (negedge A) SUM (0.204000:0.205000:0.206000) (0.113000:0.114000:0.115000))" in text
    triples = {triple for values in GROUPS_OF_A.values() for triple in values.split()}
    assert not triples & set(re.findall(r"\(IOPATH \((?:posedge|negedge) A\) SUM (\S+) (\S+)\)", text)[0])


@pytest.mark.parametrize("values", [("(1:2:3)", "(3:1:2)", "(2:3:1)"), ("(2:3:1)", "(1:2:3)", "(3:1:2)"),
                                    ("(3:1:2)", "(2:3:1)", "(1:2:3)"), ("(3:3:3)", "(1:1:1)", "(2:2:2)")])
def test_the_largest_triple_takes_each_slot_on_its_own(values):
    for order in (values, values[::-1]):
        assert sdf.largest(list(order)) == "(3:3:3)"
    assert sdf.largest(["(0.100000:0.2:3e-1)", "(0.1:0.200:0.3)"]) == "(0.100000:0.2:3e-1)"
    assert sdf.largest(["(-0.002:0.001:0.004)", "(-0.001:-0.003:0.002)"]) == "(-0.001:0.001:0.004)"


def test_a_single_triple_stands_for_rise_and_fall():
    single, zero = "(0.121000:0.122000:0.123000)", "(0.000000:0.000000:0.000000)"
    text, _ = rewrite(changed("(0.221000:0.222000:0.223000) (0.231000:0.232000:0.233000)", single))
    assert f"(IOPATH (posedge B) SUM (0.121000:0.122000:0.123000) {single})" in text
    assert f"(IOPATH (negedge B) SUM {single} (0.131000:0.132000:0.133000))" in text

    # a side input tied to a constant
    text, _ = rewrite(changed("(0.121000:0.122000:0.123000) (0.131000:0.132000:0.133000)", zero))
    assert f"(IOPATH (posedge B) SUM {zero} (0.231000:0.232000:0.233000))" in text
    assert f"(IOPATH (negedge B) SUM (0.221000:0.222000:0.223000) {zero})" in text

    # one of two groups of a sense
    text, _ = rewrite(changed(GROUPS_OF_A["B & CIN"], "(0.1151:0.1152:0.1153)"))
    assert "(IOPATH (posedge A) SUM (0.1151:0.1152:0.1153) (0.214000:0.215000:0.216000))" in text
    assert "(IOPATH (negedge A) SUM (0.204000:0.205000:0.206000) (0.1151:0.1152:0.1153))" in text

    text, _ = rewrite(changed("(0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000)", single))
    assert f"(IOPATH A COUT {single} {single})" in text


@pytest.mark.parametrize("old, new, message", [
    (cond("B & ~CIN"), "", "has no COND B & ~CIN (negative_unate)"),
    (cond("~B & ~CIN"), "", "has no COND ~B & ~CIN (positive_unate)"),
    (cond("B & CIN") + cond("~B & ~CIN"), "", "has no COND"),
    (cond("~A & CIN | A & ~CIN", pins="B SUM", values="(0.221000:0.222000:0.223000) (0.231000:0.232000:0.233000)"),
     "", "has no COND ~A & CIN | A & ~CIN (negative_unate)"),
    ("(COND B & ~CIN", "(COND B", "none of the Liberty's conditions"),
    ("(COND B & ~CIN", "(COND B & ~CIN | ~B & CIN", "none of the Liberty's conditions"),
    ("(COND B & ~CIN", "(COND ~A & CIN | A & ~CIN", "none of the Liberty's conditions"),
    ("(COND B & ~CIN", "(COND ~B & CIN", "two CONDs ~B & CIN"),
    ("(COND B & ~CIN\n     (IOPATH A", "(COND B & ~CIN\n     (IOPATH (negedge A)",
     "a COND IOPATH from the (negedge A) edge"),
    (cond("B & CIN"), cond("B & CIN") + cond("B & CIN"), "two CONDs B & CIN"),
    ("(0.311000:0.312000:0.313000))", "(0.311000:0.312000:0.313000)))", "not a list of value triples"),
    ("    (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000))",
     "    (COND B\n     (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000)))", "does not split"),
    (cond("B & ~CIN"), "    (IOPATH A SUM (0.2:0.2:0.2) (0.2:0.2:0.2))\n", "IOPATH without COND"),
    (cond("B & ~CIN"), "    (IOPATH (posedge A) SUM (0.2:0.2:0.2) (0.2:0.2:0.2))\n", "IOPATH without COND"),
    (GROUPS_OF_A["~B & CIN"], "()", "not a list of value triples"),
    (GROUPS_OF_A["~B & CIN"], "() (0.214000:0.212000:0.216000)", "not a list of value triples"),
    (GROUPS_OF_A["~B & CIN"], "(0.2030000.205000:0.201000)", "not a list of value triples"),
    (" (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000))", " )", "has 0 values, expected 1 or 2"),
    ("(0.203000:0.205000:0.201000)", "(0.203000:0.2o5000:0.201000)", "not a list of value triples"),
    ("(0.203000:0.205000:0.201000)", "(0.203000:0.205000)", "not a list of value triples"),
    ("(0.203000:0.205000:0.201000)", "(0.203000::0.201000)", "-include_typ"),
    ("(0.311000:0.312000:0.313000)", "(0.311000:0.312000:0.313000) (0.3:0.3:0.3)", "has 3 values, expected 1 or 2"),
    ("adder/SUM sum (0.000000:0.000000:0.000000)", "adder/SUM sum (0.0:0.000001:0.0)", "is not zero"),
    ("    (IOPATH A COUT", "    (TIMINGCHECK\n    (IOPATH A COUT", "cannot read '(TIMINGCHECK'"),
    (" (VOLTAGE 1.800::1.800)", " (VOLTAGE 1.620::1.980)", "no typical value"),
    (" (TIMESCALE 1ns)", " (TIMESCALE 1ns", "cannot read"),
    ("   )\n  )\n )\n)\n", "   )\n  )\n )\n", "ends where"),
    ("   )\n  )\n )\n)\n", "   )\n  )\n )\n)\n\n", "after the end of DELAYFILE"),
])
def test_a_wrong_or_unread_entry_fails(old, new, message):
    with pytest.raises(SdfError, match=re.escape(message)):
        rewrite(changed(old, new))


SUM_GROUP = ('sdf_cond : "B & ~CIN";\n                when : "B&!CIN";\n'
             '                timing_sense : "negative_unate";')


@pytest.mark.parametrize("old, new, count, message", [
    ('sdf_cond : "~B & CIN";', "", 1, "has no sdf_cond"),
    ('sdf_cond : "~A & CIN | A & ~CIN";', 'sdf_cond : "  ";', 1, "has no sdf_cond"),
    ('"B & ~CIN"', '"~B & CIN"', 1, "has the sdf_cond ~B & CIN in two groups"),
    ('"B & ~CIN"', '"~B  &  CIN"', 1, "has the sdf_cond ~B  &  CIN in two groups"),
    ('"~A & CIN | A & ~CIN"', '"~A & ~CIN | A & CIN"', 1, "in two groups"),
    ('"negative_unate"', '"positive_unate"', -1,
     "A to SUM has groups of sense positive_unate, not positive_unate and negative_unate ones"),
    (SUM_GROUP, SUM_GROUP.replace("negative_unate", "non_unate"), 1,
     "sense negative_unate and non_unate and positive_unate, not"),
    ('timing_sense : "positive_unate";\n                timing_type : "combinational";\n'
     '            }\n        }\n        pin ("SUM")',
     'sdf_cond : "B";\n                timing_sense : "positive_unate";\n'
     '                timing_type : "combinational";\n            }\n        }\n        pin ("SUM")', 1,
     "has an sdf_cond and one timing group"),
])
def test_a_liberty_split_without_its_conditions_or_senses_fails(tmp_path, old, new, count, message):
    text = SPLIT_LIBERTY.read_text()
    assert old in text
    (tmp_path / "case.lib").write_text(text.replace(old, new, count))
    with pytest.raises(SdfError, match=re.escape(message)):
        sdf.split_pairs(tmp_path / "case.lib")


def test_three_groups_of_one_sense_and_one_of_the_other_are_a_split(tmp_path):
    (tmp_path / "case.lib").write_text(SPLIT_LIBERTY.read_text().replace(
        SUM_GROUP, SUM_GROUP.replace("negative", "positive")))
    groups = sdf.split_pairs(tmp_path / "case.lib")[FULL_ADDER]["A", "SUM"]
    assert sorted(groups.values()) == ["negative_unate"] + ["positive_unate"] * 3


# three-state enable with its release
def test_a_three_state_iopath_gets_the_release_of_each_level():
    assert rewrite(RELEASE_SDF, RELEASE_LIBERTY, RELEASES) == (
        (CASES / "ebufn_release_icarus.sdf").read_text(), {"pairs": 0, "releases": 1, "interconnects": 2})
    text, _ = rewrite(RELEASE_SDF.replace("(0.081000:0.082000:0.083000) (0.111000:0.112000:0.113000)",
                                          "(0.081000:0.082000:0.083000)"), RELEASE_LIBERTY, RELEASES)
    assert ("(IOPATH TE_B Z (0.081000:0.082000:0.083000) (0.081000:0.082000:0.083000) (0.311000:0.312000:0.313000) "
            "(0.081000:0.082000:0.083000) (0.241000:0.242000:0.243000) (0.081000:0.082000:0.083000))") in text


@pytest.mark.parametrize("old, new, releases, message", [
    ("", "", {}, "has no release delays"),
    ("", "", {"driver": {}}, "has no release delays"),
    ("", "", {"nokit": RELEASES["driver"]}, "has no release delays"),
    ("", "", {**RELEASES, "nokit": RELEASES["driver"]}, "release delays of nokit TE_B to Z"),
    ("", "", {"driver": {**RELEASES["driver"], ("A", "Z"): RELEASES["driver"][("TE_B", "Z")]}},
     "release delays of driver A to Z"),
    ("", "", {"driver": {("TE_B", "Z"): ("(0.311000::0.313000)", "(0.241000:0.242000:0.243000)")}},
     "cannot use the release delay '(0.311000::0.313000)'"),
    ("", "", {"driver": {("TE_B", "Z"): ("(0.311000:0.312000:0.313000)", "(0.241000:0.242000)")}},
     "cannot use the release delay '(0.241000:0.242000)'"),
    ("", "", {"driver": {("TE_B", "Z"): ("(0.311000:0.312000:0.313000)", "")}}, "cannot use the release delay ''"),
    ("(0.111000:0.112000:0.113000))", "(0.111000:0.112000:0.113000)))", RELEASES, "not a list of value triples"),
    ("    (IOPATH TE_B Z (0.081000:0.082000:0.083000) (0.111000:0.112000:0.113000))",
     "    (COND A\n     (IOPATH TE_B Z (0.081000:0.082000:0.083000) (0.111000:0.112000:0.113000)))", RELEASES,
     "a three-state enable with a COND"),
    ("    (IOPATH TE_B Z", "    (IOPATH (negedge TE_B) Z", RELEASES, "a three-state enable with a COND or an edge"),
    ("    (IOPATH TE_B Z (0.081000:0.082000:0.083000) (0.111000:0.112000:0.113000))",
     "    (IOPATH TE_B Z (0.081000:0.082000:0.083000) (0.111000:0.112000:0.113000))\n"
     "    (IOPATH TE_B Z (0.081000:0.082000:0.083000) (0.111000:0.112000:0.113000))", RELEASES, "a second IOPATH"),
    ("(0.111000:0.112000:0.113000))", "(0.111000::0.113000))", RELEASES, "-include_typ"),
])
def test_a_wrong_or_missing_release_fails(old, new, releases, message):
    text = RELEASE_SDF
    if old:
        assert old in text
        text = text.replace(old, new, 1)
    with pytest.raises(SdfError, match=re.escape(message)):
        rewrite(text, RELEASE_LIBERTY, releases)


def test_a_three_state_pair_without_both_groups_fails(tmp_path):
    text = RELEASE_LIBERTY.read_text()
    for old, new in (('"three_state_disable"', '"three_state_enable"'), ('"three_state_enable"', '"combinational"')):
        assert old in text
        (tmp_path / "case.lib").write_text(text.replace(old, new, 1))
        with pytest.raises(SdfError, match="not a three_state_enable and a three_state_disable one"):
            sdf.three_state_pairs(tmp_path / "case.lib")
    assert sdf.three_state_pairs(RELEASE_LIBERTY) == {"sky130_fd_sc_hd__ebufn_4": {("TE_B", "Z")}}


# fa_1 in every side state, in opensta and icarus against ngspice
SLEW_NS = 0.09
LOAD_PF = 0.006
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
ICARUS_TOLERANCE_NS = 1e-3


def between(axis, value):
    """True where value lies inside the axis and off each of its points by more than 1%."""
    return axis[0] < value < axis[-1] and all(abs(value - point) > 0.01 * point for point in axis)


def state_group(whens, values):
    """The sdf_cond of the one group, of {sdf_cond: when}, whose when holds for values, {pin: 0 or 1}."""
    found = [condition for condition, when in whens.items() if views.holds(when, values)]
    assert len(found) == 1, f"{len(found)} groups hold for {values}"
    return found[0]


def model_paths(path):
    """{(input, output, edge, condition): (delays)} of a model's specify block, edge and condition None where the
    path has none."""
    found = {}
    for line in Path(path).read_text().splitlines():
        conditional = re.fullmatch(r"\s*if \((.+)\) \((posedge|negedge) (\w+) => \((\w+) : \w+\)\) = \(([^)]*)\);",
                                   line)
        plain = re.fullmatch(r"\s*\((\w+) [-+]?=> (\w+)\) = \(([^)]*)\);", line)
        if conditional:
            condition, edge, related, output, values = conditional.groups()
            key = (related, output, "rise" if edge == "posedge" else "fall", condition)
        elif plain:
            related, output, values = plain.groups()
            key = (related, output, None, None)
        else:
            continue
        assert key not in found
        found[key] = tuple(float(value) for value in values.split(","))
    return found


def adder_cases(text, source):
    """{state of A, B and CIN: (delay, SUM after)} of the fa_sense testbench."""
    found = {}
    for line in views.check_icarus(text, source).splitlines():
        state, delay, level = line.split()
        assert state not in found
        found[state] = (float(delay), level)
    assert len(found) == 8
    return found


@pytest.mark.parametrize("corner", ["fresh", "eol_median", "eol_high"])
def test_full_adder_sum_in_every_state_agrees_with_ngspice(corner, tmp_path):
    library = LIB / f"jigaged_tt_025C_1v80_{corner}.lib"
    groups = sdf.split_pairs(library, [FULL_ADDER]).get(FULL_ADDER, {}).get(("A", "SUM"), {})
    assert len(groups) == 4, f"{library}: fa_1's A to SUM is not split into a group a side state"
    timings = [timing for timing in liberty.read(library, [FULL_ADDER]).one("cell", FULL_ADDER).one("pin", "SUM")
               .all("timing") if timing.attr("related_pin") == "A"]
    whens = {timing.attr("sdf_cond"): timing.attr("when") for timing in timings}
    for timing in timings:
        table = timing.one("cell_fall")
        assert between(liberty.numbers(table.attr("index_1")[0]), SLEW_NS)
        assert between(liberty.numbers(table.attr("index_2")[0]), LOAD_PF)

    # each state of A, B and CIN, A flipped: its group, the input edge and SUM's edge
    cases = {}
    for index in range(8):
        state = f"{index:03b}"
        condition = state_group(whens, {"B": int(state[1]), "CIN": int(state[2])})
        edge = "fall" if state[0] == "1" else "rise"
        cases[state] = (condition, edge, edge if groups[condition] == "positive_unate" else OTHER_EDGE[edge])

    # opensta writes, then reads its own sdf and the one for icarus, each case under case analysis
    env = {"VIEWS_LIBERTY": str(library), "VIEWS_NETLIST": str(CASES / "fa_sense.v"), "VIEWS_TOP": "fa_sense",
           "VIEWS_INPUT_SLEW_NS": str(SLEW_NS), "VIEWS_OUTPUT_LOAD_PF": str(LOAD_PF), "VIEWS_FROM": "a",
           "VIEWS_TO": "sum", "VIEWS_SDF_READ": "", "VIEWS_SDF_WRITE": str(tmp_path / "fa.sdf"), "VIEWS_CASES": ""}
    script = ROOT / "sta/sense.tcl"
    views.run_sta(script, env, tmp_path / "write.log")
    written = (tmp_path / "fa.sdf").read_text()
    icarus_text, counts = sdf.for_icarus(written, sdf.split_pairs(library, [FULL_ADDER]), {}, {}, "fa.sdf")
    assert counts["pairs"] == 3
    (tmp_path / "icarus.sdf").write_text(icarus_text)
    names = {state: f"{edge} {output} b {state[1]} cin {state[2]}" for state, (_, edge, output) in cases.items()}
    reads = {}
    for name in ("fa.sdf", "icarus.sdf"):
        text = views.run_sta(script, {**env, "VIEWS_SDF_READ": str(tmp_path / name), "VIEWS_SDF_WRITE": "",
                                      "VIEWS_CASES": " ".join(f"{{{case}}}" for case in names.values())},
                             tmp_path / f"{name}.log")
        reads[name] = {state: views.instance_arc(views.section(text, f"case {case}", name), "adder", name)
                       for state, case in names.items()}

    # each group's own value, and the slowest group of the sense and edge, which the sdf for icarus holds; one
    # input slew, so min, typical and max agree
    paths = views.sdf_iopaths(written, "adder")
    own = {}
    for condition in groups:
        rise, fall = paths["A", "SUM", condition]
        assert rise[0] == rise[1] == rise[2] and fall[0] == fall[1] == fall[2]
        own[condition] = {"rise": rise[1], "fall": fall[1]}
    held = views.sdf_iopaths(icarus_text, "adder")
    slowest = {}
    for state, (condition, edge, output) in cases.items():
        rise, fall = held[f"({'posedge' if edge == 'rise' else 'negedge'} A)", "SUM", None]
        slowest[state] = (rise if output == "rise" else fall)[1]
        assert slowest[state] == max(own[other][output] for other, sense in groups.items()
                                     if sense == groups[condition])
    for state, (condition, edge, output) in cases.items():
        for name, value in (("fa.sdf", own[condition][output]), ("icarus.sdf", slowest[state])):
            arc = reads[name][state]
            assert (arc["edge"], arc["slew"], arc["load"]) == (output, SLEW_NS, LOAD_PF)
            assert abs(arc["delay"] - value) <= ICARUS_TOLERANCE_NS

    # icarus on the sdf for icarus, and on the model's own delays of each state
    sources = [CASES / "fa_sense_tb.v", CASES / "fa_sense.v", MODELS / f"{FULL_ADDER}.v"]
    annotated = adder_cases(views.simulate(sources, tmp_path, "fa_sense", annotate=tmp_path / "icarus.sdf"),
                            "fa_sense")
    unannotated = adder_cases(views.simulate(sources, tmp_path, "fa_sense_model", specify=True), "fa_sense_model")
    model = model_paths(MODELS / f"{FULL_ADDER}.v")
    for state, (condition, edge, output) in cases.items():
        level = "1" if output == "rise" else "0"
        assert annotated[state][1] == unannotated[state][1] == level
        assert abs(annotated[state][0] - slowest[state]) <= ICARUS_TOLERANCE_NS
        rise, fall = model["A", "SUM", edge, condition]
        assert abs(unannotated[state][0] - (rise if output == "rise" else fall)) <= ICARUS_TOLERANCE_NS

    # ngspice on the corner's netlist in each state that SUM falls in, against the group of that state
    netlist = ROOT / "build/netlists" / corner / f"{FULL_ADDER}.sp"
    cell = arcs.read_cell(FULL_ADDER, netlist)
    point_ids = {}
    for state, (condition, edge, output) in cases.items():
        if output == "fall":
            side = {"B": int(state[1]), "CIN": int(state[2])}
            arc, = [arc for arc in cell.arcs if (arc.output, arc.pin) == ("SUM", "A") and arc.states[0][0] == side]
            assert len(arc.states) == 1 and arc.sense == groups[condition]
            point_ids[state] = arcs.arc_id(arc, side, edge, SLEW_NS, LOAD_PF)
    assert len(point_ids) == 4
    measured, _ = combinational._job(cell, corner, netlist, list(point_ids.values()), tmp_path / "ngspice")
    relative, absolute = grid.ARC_BOUND
    parts = []
    for state, point_id in point_ids.items():
        condition, edge, _ = cases[state]
        simulated = measured[point_id][0]
        assert abs(own[condition]["fall"] - simulated) <= max(relative * simulated, absolute)
        parts.append(f"A {edge} in {state[1:]} ({condition}): {own[condition]['fall'] * 1e3:.3f} ps in the SDF, "
                     f"{simulated * 1e3:.3f} ps in ngspice, {unannotated[state][0] * 1e3:.0f} ps in Icarus on the "
                     f"model, {annotated[state][0] * 1e3:.0f} ps in Icarus with the SDF for Icarus")
    print(f"{corner}: SUM fall at {SLEW_NS} ns and {LOAD_PF} pF: {'; '.join(parts)}")


# every split pair and three-state pair of the views design in icarus
ARCS_NETLIST = CASES / "cell_arcs.v"
INPUT_BITS = {0: "adder/A", 1: "adder/B", 2: "adder/CIN", 3: "multiplexer/A0", 4: "multiplexer/A1",
              5: "multiplexer/S", 6: "driver/A", 7: "driver/TE_B"}
OUTPUT_BITS = {0: "adder/SUM", 2: "multiplexer/Y", 3: "driver/Z"}
LEVELS = {("0", "1"): "^", ("1", "0"): "v", ("z", "1"): "Z1", ("z", "0"): "Z0", ("0", "z"): "0Z", ("1", "z"): "1Z"}

# the order of the six values of a three-state IOPATH
TRANSITIONS = ("^", "v", "0Z", "Z1", "1Z", "Z0")


def icarus_arcs(folder, name, whens, sdf_path=None):
    """{(input pin, edge, output pin, transition, sdf_cond): delay} of each move of the testbench, the sdf_cond that
    of the group of the pin pair, whens {(input pin, output pin): {sdf_cond: when}}, whose when holds in the move's
    state. Without sdf_path the models keep their own delays."""
    text = views.simulate([CASES / "cell_arcs_tb.v", ARCS_NETLIST, *views.cell_models(MODELS)], folder, name,
                          annotate=sdf_path, specify=True)
    found = {}
    for line in views.check_icarus(text, name).splitlines():
        state, flip, level, watch, before, after, delay = line.split()
        input_pin, output_pin = INPUT_BITS[int(flip)], OUTPUT_BITS[int(watch)]
        condition = None
        if (input_pin, output_pin) in whens:
            instance = input_pin.split("/")[0]
            values = {pin.split("/")[1]: int(state[-1 - bit]) for bit, pin in INPUT_BITS.items()
                      if pin.startswith(instance + "/")}
            condition = state_group(whens[input_pin, output_pin], values)
        key = (input_pin, "rise" if level == "1" else "fall", output_pin, LEVELS[before, after], condition)
        assert key not in found
        found[key] = float(delay)
    return found


def misses(measured, expected):
    return {key for key, delay in measured.items() if abs(delay - expected[key]) > ICARUS_TOLERANCE_NS}


@pytest.mark.parametrize("corner", ["fresh", "eol_median", "eol_high"])
def test_icarus_takes_the_slowest_state_of_each_split_pair_and_every_release(corner, tmp_path):
    library = LIB / f"jigaged_tt_025C_1v80_{corner}.lib"
    cells, _ = views.instances(ARCS_NETLIST.read_text())
    timing = views.time_design(library, ARCS_NETLIST, tmp_path, cells, top="cell_arcs")
    assert timing["changed"] == {"pairs": 4, "releases": 1, "interconnects": 12}
    groups, pairs, _ = views.delay_groups(library, [cell_type for cell_type, _ in cells])
    types = {name: cell_type for cell_type, name in cells}
    whens = {(f"{name}/{related}", f"{name}/{output}"): {condition: when for _, _, condition, when
                                                         in groups[cell_type][related, output]}
             for cell_type, name in cells for related, output in pairs.get(cell_type, {})}
    assert len(whens) == 4 and sorted(len(found) for found in whens.values()) == [2, 4, 4, 4]

    # icarus reads the typical slot of each edge iopath and of the three-state one
    held = {(cell.instance, entry.source, entry.sink): [sdf.slots(triple)[1] for triple in entry.values]
            for cell in sdf.parse(timing["sdf"].read_text(), iopath_values=(2, 6)).cells for entry in cell.entries}
    own = {(cell.instance, entry.source, entry.sink, entry.condition): [sdf.slots(triple)[1] for triple in entry.values]
           for cell in sdf.parse((tmp_path / "views.sdf").read_text()).cells for entry in cell.entries
           if entry.kind == "IOPATH"}
    own = {key: values * 2 if len(values) == 1 else values for key, values in own.items()}
    measured = icarus_arcs(tmp_path, "cell_arcs", whens, timing["sdf"])
    assert len(measured) == 3 * 8 + 4 + 4
    expected = {}
    for key in measured:
        input_pin, edge, output_pin, transition, condition = key
        instance, related = input_pin.split("/")
        output = output_pin.split("/")[1]
        if condition is None:
            expected[key] = held[instance, related, output][TRANSITIONS.index(transition)]
            continue
        rise, fall = held[instance, f"({'posedge' if edge == 'rise' else 'negedge'} {related})", output]
        expected[key] = rise if transition == "^" else fall

        # the slowest group that gives this edge, over the states of the sense
        sense = pairs[types[instance]][related, output][condition]
        assert expected[key] == max(own[instance, related, output, other][0 if transition == "^" else 1]
                                    for other, other_sense in pairs[types[instance]][related, output].items()
                                    if other_sense == sense)
    assert not misses(measured, expected)

    # without the sdf each state takes its own group's delay from the model
    plain = icarus_arcs(tmp_path, "cell_arcs_models", whens)
    assert set(plain) == set(measured)
    models = {name: model_paths(MODELS / f"{cell_type}.v") for cell_type, name in cells}
    own_delays = {}
    for key in plain:
        input_pin, edge, output_pin, transition, condition = key
        instance, related = input_pin.split("/")
        output = output_pin.split("/")[1]
        if condition is None:
            own_delays[key] = models[instance][related, output, None, None][TRANSITIONS.index(transition)]
        else:
            own_delays[key] = models[instance][related, output, edge, condition][0 if transition == "^" else 1]
    assert not misses(plain, own_delays)

    # states of one sense and edge that the model tells apart and the sdf for icarus does not
    distinct = [(key, other) for key in plain for other in plain if key[:4] == other[:4] and str(key) < str(other)
                and abs(plain[key] - plain[other]) > ICARUS_TOLERANCE_NS]
    assert distinct and all(abs(measured[key] - measured[other]) <= ICARUS_TOLERANCE_NS for key, other in distinct)

    # a rewrite with the rise slots of the two edges swapped, or the releases swapped or left out
    text = timing["sdf"].read_text()
    swapped = re.sub(r"\(IOPATH \(posedge (\S+)\) (\S+) (\S+) (\S+)\)\n(\s+)\(IOPATH \(negedge \1\) \2 (\S+) (\S+)\)",
                     r"(IOPATH (posedge \1) \2 \6 \4)\n\5(IOPATH (negedge \1) \2 \3 \7)", text)
    release = re.search(r"\(IOPATH TE_B Z (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", text)
    rise, fall, zero, _, one, _ = release.groups()
    rises = {key for key in expected if key[3] == "^" and key[4] is not None}
    released = {("driver/TE_B", "rise", "driver/Z", "0Z", None), ("driver/TE_B", "rise", "driver/Z", "1Z", None)}
    for name, wrong, missed in (
            ("swapped_rises", swapped, rises),
            ("swapped_releases", text.replace(release.group(0),
                                              f"(IOPATH TE_B Z {rise} {fall} {one} {rise} {zero} {fall})"), released),
            ("enable_only", text.replace(release.group(0), f"(IOPATH TE_B Z {rise} {fall})"), released)):
        assert wrong != text
        (tmp_path / f"{name}.sdf").write_text(wrong)
        assert misses(icarus_arcs(tmp_path, name, whens, tmp_path / f"{name}.sdf"), expected) == missed

    lines = [f"{input_pin} {edge} to {output_pin} {transition}{f' when {condition}' if condition else ''} "
             f"{delay * 1e3:.0f} ps ({plain[input_pin, edge, output_pin, transition, condition] * 1e3:.0f} ps on the "
             f"model)" for (input_pin, edge, output_pin, transition, condition), delay
             in sorted(measured.items(), key=lambda item: str(item[0]))]
    print(f"{corner}: Icarus with the SDF for Icarus, and on the models alone: {'; '.join(lines)}")
