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

POSITIVE = " (COND ~B & ~CIN | B & CIN\n     (IOPATH A SUM (0.101000:0.102000:0.103000) (0.111000:0.112000:0.113000)))\n"
NEGATIVE = " (COND ~B & CIN | B & ~CIN\n     (IOPATH A SUM (0.201000:0.202000:0.203000) (0.211000:0.212000:0.213000)))\n"


def rewrite(text, library=SPLIT_LIBERTY, releases=None):
    return sdf.for_icarus(text, sdf.split_pairs(library), sdf.three_state_pairs(library), releases or {},
                          "case.sdf")


def changed(old, new, text=SPLIT_SDF):
    assert old in text
    return text.replace(old, new, 1)


# rewrite
def test_each_edge_takes_its_groups_from_the_liberty_in_either_order():
    swapped = changed(NEGATIVE + "   " + POSITIVE, POSITIVE + "   " + NEGATIVE)
    for text in (SPLIT_SDF, swapped):
        assert rewrite(text) == ((CASES / "fa_split_icarus.sdf").read_text(),
                                 {"pairs": 1, "releases": 0, "interconnects": 2})


def test_a_single_triple_stands_for_rise_and_fall():
    single, zero = "(0.121000:0.122000:0.123000)", "(0.000000:0.000000:0.000000)"
    text, _ = rewrite(changed("(0.101000:0.102000:0.103000) (0.111000:0.112000:0.113000)", single))
    assert f"(IOPATH (posedge A) SUM {single} (0.211000:0.212000:0.213000))" in text
    assert f"(IOPATH (negedge A) SUM (0.201000:0.202000:0.203000) {single})" in text

    # a side input tied to a constant
    text, _ = rewrite(changed("(0.201000:0.202000:0.203000) (0.211000:0.212000:0.213000)", zero))
    assert f"(IOPATH (posedge A) SUM (0.101000:0.102000:0.103000) {zero})" in text
    assert f"(IOPATH (negedge A) SUM {zero} (0.111000:0.112000:0.113000))" in text

    text, _ = rewrite(changed("(0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000)", single))
    assert f"(IOPATH A COUT {single} {single})" in text


@pytest.mark.parametrize("old, new, message", [
    (NEGATIVE, "", "has no COND ~B & CIN | B & ~CIN"),
    (POSITIVE, "", "has no COND ~B & ~CIN | B & CIN"),
    ("(COND ~B & CIN | B & ~CIN", "(COND ~B & CIN", "neither of the Liberty's conditions"),
    ("(COND ~B & CIN | B & ~CIN", "(COND ~B & ~CIN | B & CIN", "two positive_unate CONDs"),
    ("(0.311000:0.312000:0.313000))", "(0.311000:0.312000:0.313000)))", "not a list of value triples"),
    ("    (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000))",
     "    (COND B\n     (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000)))", "does not split"),
    (NEGATIVE, "    (IOPATH A SUM (0.2:0.2:0.2) (0.2:0.2:0.2))\n", "IOPATH without COND"),
    (NEGATIVE, "    (IOPATH (posedge A) SUM (0.2:0.2:0.2) (0.2:0.2:0.2))\n", "IOPATH without COND"),
    ("(0.201000:0.202000:0.203000) (0.211000:0.212000:0.213000)", "()", "not a list of value triples"),
    ("(0.201000:0.202000:0.203000) (0.211000:0.212000:0.213000)", "() (0.211000:0.212000:0.213000)",
     "not a list of value triples"),
    ("(0.201000:0.202000:0.203000) (0.211000:0.212000:0.213000)", "(0.2010000.202000:0.203000)",
     "not a list of value triples"),
    (" (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000))", " )", "has 0 values, expected 1 or 2"),
    ("(0.201000:0.202000:0.203000)", "(0.201000:0.2o2000:0.203000)", "not a list of value triples"),
    ("(0.201000:0.202000:0.203000)", "(0.201000:0.202000)", "not a list of value triples"),
    ("(0.201000:0.202000:0.203000)", "(0.201000::0.203000)", "-include_typ"),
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


def test_a_liberty_split_without_its_conditions_fails(tmp_path):
    text = SPLIT_LIBERTY.read_text()
    for old, new, message in (('sdf_cond : "~B & CIN | B & ~CIN";', "", "has no sdf_cond"),
                              ('"~B & CIN | B & ~CIN"', '"~B & ~CIN | B & CIN"', "the same sdf_cond"),
                              ('"negative_unate"', '"positive_unate"', "not a positive_unate and a negative_unate"),
                              ('timing_sense : "positive_unate";\n                timing_type : "combinational";\n'
                               '            }\n        }\n        pin ("SUM")',
                               'sdf_cond : "B";\n                timing_sense : "positive_unate";\n'
                               '                timing_type : "combinational";\n            }\n        }\n'
                               '        pin ("SUM")', "has an sdf_cond and one timing group")):
        assert old in text
        (tmp_path / "case.lib").write_text(text.replace(old, new, 1))
        with pytest.raises(SdfError, match=re.escape(message)):
            sdf.split_pairs(tmp_path / "case.lib")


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


# fa_1 in both senses, in opensta and icarus against ngspice
SLEW_NS = 0.09
LOAD_PF = 0.006
SENSES = {"negative_unate": ("rise", "fall"), "positive_unate": ("fall", "fall")}
GROUPS = {("rise", "rise"): "positive_unate", ("rise", "fall"): "negative_unate",
          ("fall", "rise"): "negative_unate", ("fall", "fall"): "positive_unate"}


def between(axis, value):
    """True where value lies inside the axis and off each of its points by more than 1%."""
    return axis[0] < value < axis[-1] and all(abs(value - point) > 0.01 * point for point in axis)


def sta_delays(text, source):
    """{(input edge, output edge): (delay, slew, load)} of the adder on each reported path."""
    found = {}
    for input_edge in ("rise", "fall"):
        for output_edge in ("rise", "fall"):
            arc = views.instance_arc(views.section(text, f"{input_edge} to {output_edge}", source), "adder", source)
            found[input_edge, output_edge] = arc["delay"], arc["slew"], arc["load"]
    return found


@pytest.mark.parametrize("corner", ["fresh", "eol_median", "eol_high"])
def test_full_adder_sum_in_both_senses_agrees_with_ngspice(corner, tmp_path):
    library = LIB / f"jigaged_tt_025C_1v80_{corner}.lib"
    pairs = sdf.split_pairs(library, [FULL_ADDER])
    assert ("A", "SUM") in pairs.get(FULL_ADDER, {}), f"{library}: fa_1's A to SUM is not split"
    timings = [timing for timing in liberty.read(library, [FULL_ADDER]).one("cell", FULL_ADDER).one("pin", "SUM")
               .all("timing") if timing.attr("related_pin") == "A"]
    for timing in timings:
        table = timing.one("cell_fall")
        assert between(liberty.numbers(table.attr("index_1")[0]), SLEW_NS)
        assert between(liberty.numbers(table.attr("index_2")[0]), LOAD_PF)

    # opensta writes, then reads its own sdf and the one for icarus
    env = {"VIEWS_LIBERTY": str(library), "VIEWS_NETLIST": str(CASES / "fa_sense.v"), "VIEWS_TOP": "fa_sense",
           "VIEWS_INPUT_SLEW_NS": str(SLEW_NS), "VIEWS_OUTPUT_LOAD_PF": str(LOAD_PF), "VIEWS_FROM": "a",
           "VIEWS_TO": "sum", "VIEWS_SDF_READ": "", "VIEWS_SDF_WRITE": str(tmp_path / "fa.sdf")}
    script = ROOT / "sta/sense.tcl"
    views.run_sta(script, env, tmp_path / "write.log")
    written = (tmp_path / "fa.sdf").read_text()
    icarus_text, counts = sdf.for_icarus(written, pairs, {}, {}, "fa.sdf")
    assert counts["pairs"] == 3
    (tmp_path / "icarus.sdf").write_text(icarus_text)
    reads = {name: sta_delays(views.run_sta(script, {**env, "VIEWS_SDF_READ": str(tmp_path / name),
                                                    "VIEWS_SDF_WRITE": ""}, tmp_path / f"{name}.log"), name)
             for name in ("fa.sdf", "icarus.sdf")}

    # the sdf's value of each sense, one input slew so min, typical and max agree
    conditions = pairs[FULL_ADDER]["A", "SUM"]
    paths = views.sdf_iopaths(written, "adder")
    values = {}
    for sense, condition in conditions.items():
        rise, fall = paths["A", "SUM", condition]
        assert rise[0] == rise[1] == rise[2] and fall[0] == fall[1] == fall[2]
        values[sense] = {"rise": rise[1], "fall": fall[1]}
    for read in reads.values():
        for (input_edge, output_edge), sense in GROUPS.items():
            delay, slew, load = read[input_edge, output_edge]
            assert slew == SLEW_NS and load == LOAD_PF
            assert abs(delay - values[sense][output_edge]) <= 1e-3

    # icarus on the rewritten sdf
    output = views.simulate([CASES / "fa_sense_tb.v", CASES / "fa_sense.v", MODELS / f"{FULL_ADDER}.v"], tmp_path,
                            "fa_sense", annotate=tmp_path / "icarus.sdf")
    lines = [line.split() for line in views.check_icarus(output, "fa_sense.out").splitlines()]
    icarus = {(sense, edge): float(delay) for sense, edge, delay, level in lines if level == str(int(edge == "rise"))}
    assert len(lines) == 4 and set(icarus) == {(sense, edge) for sense in SENSES for edge in ("rise", "fall")}
    for (sense, edge), delay in icarus.items():
        assert abs(delay - values[sense][edge]) <= 1e-3

    # ngspice on the corner's netlist, every side state of the sense, the slowest as the table holds it
    netlist = ROOT / "build/netlists" / corner / f"{FULL_ADDER}.sp"
    cell = arcs.read_cell(FULL_ADDER, netlist)
    point_ids = {}
    for sense, (input_edge, _) in SENSES.items():
        arc = cell.arc("SUM", "A", "combinational", sense)
        point_ids[sense] = [arcs.arc_id(arc, state, input_edge, SLEW_NS, LOAD_PF) for state, _ in arc.states]
    measured, _ = combinational._job(cell, corner, netlist, [item for ids in point_ids.values() for item in ids],
                                     tmp_path / "ngspice")
    simulated = {sense: max(measured[point_id][0] for point_id in ids) for sense, ids in point_ids.items()}

    relative, absolute = grid.ARC_BOUND
    for sense in SENSES:
        value = values[sense]["fall"]
        assert abs(value - simulated[sense]) <= max(relative * simulated[sense], absolute)
    parts = []
    for sense, ids in point_ids.items():
        states = ", ".join(f"{point_id[4]} {measured[point_id][0] * 1e3:.3f}" for point_id in ids)
        parts.append(f"{sense} {values[sense]['fall'] * 1e3:.3f} ps in the SDF, {icarus[sense, 'fall'] * 1e3:.0f} ps "
                     f"in Icarus, {simulated[sense] * 1e3:.3f} ps in ngspice ({states})")
    rises = ", ".join(f"{sense} {icarus[sense, 'rise'] * 1e3:.0f} ps" for sense in SENSES)
    print(f"{corner}: SUM fall at {SLEW_NS} ns and {LOAD_PF} pF: {'; '.join(parts)}; SUM rise in Icarus {rises}")

    # a swapped group would miss ngspice in both senses
    for sense, other in (("negative_unate", "positive_unate"), ("positive_unate", "negative_unate")):
        assert abs(values[other]["fall"] - simulated[sense]) > max(relative * simulated[sense], absolute)


# every split pair and three-state pair of the views design in icarus against opensta
ARCS_NETLIST = CASES / "cell_arcs.v"
INPUT_BITS = {0: "adder/A", 1: "adder/B", 2: "adder/CIN", 5: "multiplexer/S", 7: "driver/TE_B"}
OUTPUT_BITS = {0: "adder/SUM", 2: "multiplexer/Y", 3: "driver/Z"}
LEVELS = {("0", "1"): "^", ("1", "0"): "v", ("z", "1"): "Z1", ("z", "0"): "Z0", ("0", "z"): "0Z", ("1", "z"): "1Z"}
ICARUS_TOLERANCE_NS = 1e-3


def icarus_arcs(folder, name, sdf_path):
    """{(input pin, edge, output pin, transition): delay} of each move of the testbench."""
    text = views.simulate([CASES / "cell_arcs_tb.v", ARCS_NETLIST, *views.cell_models(MODELS)], folder, name,
                          annotate=sdf_path)
    found = {}
    for line in views.check_icarus(text, name).splitlines():
        flip, level, watch, before, after, delay = line.split()
        key = (INPUT_BITS[int(flip)], "rise" if level == "1" else "fall", OUTPUT_BITS[int(watch)],
               LEVELS[before, after])
        assert key not in found
        found[key] = float(delay)
    return found


def misses(measured, expected):
    return {key for key, delay in measured.items() if abs(delay - expected[key]) > ICARUS_TOLERANCE_NS}


@pytest.mark.parametrize("corner", ["fresh", "eol_median", "eol_high"])
def test_icarus_takes_every_split_and_release_delay_that_opensta_reads(corner, tmp_path):
    library = LIB / f"jigaged_tt_025C_1v80_{corner}.lib"
    cells, _ = views.instances(ARCS_NETLIST.read_text())
    timing = views.time_design(library, ARCS_NETLIST, tmp_path, cells, top="cell_arcs")
    assert timing["changed"] == {"pairs": 4, "releases": 1, "interconnects": 12}

    # icarus reads the typical slot, between opensta's min and max
    _, pairs, three_state = views.delay_groups(library, [cell_type for cell_type, _ in cells])
    timed = {(f"{name}/{related}", f"{name}/{output}") for cell_type, name in cells
             for related, output in [*pairs.get(cell_type, {}), *three_state.get(cell_type, ())]}
    assert len(timed) == 5
    expected = {}
    for (min_max, input_pin, edge, output_pin, transition), arc in timing["delays"].items():
        if min_max == "max" and (input_pin, output_pin) in timed:
            low = timing["delays"]["min", input_pin, edge, output_pin, transition]["annotated"]
            expected[input_pin, edge, output_pin, transition] = (low + arc["annotated"]) / 2
    assert len(expected) == 4 * len(timed)
    measured = icarus_arcs(tmp_path, "cell_arcs", timing["sdf"])
    assert set(measured) == set(expected)
    assert not misses(measured, expected)

    # a rewrite with the rise slots of the two edges swapped, or the releases swapped or left out
    text = timing["sdf"].read_text()
    swapped = re.sub(r"\(IOPATH \(posedge (\S+)\) (\S+) (\S+) (\S+)\)\n(\s+)\(IOPATH \(negedge \1\) \2 (\S+) (\S+)\)",
                     r"(IOPATH (posedge \1) \2 \6 \4)\n\5(IOPATH (negedge \1) \2 \3 \7)", text)
    release = re.search(r"\(IOPATH TE_B Z (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", text)
    rise, fall, zero, _, one, _ = release.groups()
    rises = {key for key in expected if key[3] == "^" and key[0] != "driver/TE_B"}
    released = {("driver/TE_B", "rise", "driver/Z", "0Z"), ("driver/TE_B", "rise", "driver/Z", "1Z")}
    for name, wrong, missed in (
            ("swapped_rises", swapped, rises),
            ("swapped_releases", text.replace(release.group(0),
                                              f"(IOPATH TE_B Z {rise} {fall} {one} {rise} {zero} {fall})"), released),
            ("enable_only", text.replace(release.group(0), f"(IOPATH TE_B Z {rise} {fall})"), released)):
        assert wrong != text
        (tmp_path / f"{name}.sdf").write_text(wrong)
        assert misses(icarus_arcs(tmp_path, name, tmp_path / f"{name}.sdf"), expected) == missed

    lines = [f"{input_pin} {edge} to {output_pin} {transition} {delay * 1e3:.0f} ps"
             for (input_pin, edge, output_pin, transition), delay in sorted(measured.items())]
    print(f"{corner}: Icarus against OpenSTA within {ICARUS_TOLERANCE_NS * 1e3:g} ps: {'; '.join(lines)}")
