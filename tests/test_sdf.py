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
LIB = Path(os.environ.get("JIGAGED_LIB", ROOT / "lib"))
MODELS = Path(os.environ.get("JIGAGED_MODELS", ROOT / "verilog"))
FULL_ADDER = "sky130_fd_sc_hd__fa_1"

POSITIVE = " (COND ~B & ~CIN | B & CIN\n     (IOPATH A SUM (0.101000:0.102000:0.103000) (0.111000:0.112000:0.113000)))\n"
NEGATIVE = " (COND ~B & CIN | B & ~CIN\n     (IOPATH A SUM (0.201000:0.202000:0.203000) (0.211000:0.212000:0.213000)))\n"


def rewrite(text, library=SPLIT_LIBERTY):
    return sdf.for_icarus(text, sdf.split_pairs(library), "case.sdf")


def changed(old, new, text=SPLIT_SDF):
    assert old in text
    return text.replace(old, new, 1)


# rewrite
def test_each_edge_takes_its_groups_from_the_liberty_in_either_order():
    swapped = changed(NEGATIVE + "   " + POSITIVE, POSITIVE + "   " + NEGATIVE)
    for text in (SPLIT_SDF, swapped):
        assert rewrite(text) == ((CASES / "fa_split_icarus.sdf").read_text(), {"pairs": 1, "interconnects": 2})


@pytest.mark.parametrize("old, new, message", [
    (NEGATIVE, "", "has no COND ~B & CIN | B & ~CIN"),
    (POSITIVE, "", "has no COND ~B & ~CIN | B & CIN"),
    ("(COND ~B & CIN | B & ~CIN", "(COND ~B & CIN", "neither of the Liberty's conditions"),
    ("(COND ~B & CIN | B & ~CIN", "(COND ~B & ~CIN | B & CIN", "two positive_unate CONDs"),
    ("(0.311000:0.312000:0.313000))", "(0.311000:0.312000:0.313000)))", "not a list of value triples"),
    ("    (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000))",
     "    (COND B\n     (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000)))", "does not split"),
    (NEGATIVE, "    (IOPATH A SUM (0.2:0.2:0.2) (0.2:0.2:0.2))\n", "IOPATH without COND"),
    ("(0.201000:0.202000:0.203000)", "(0.201000:0.2o2000:0.203000)", "not a list of value triples"),
    ("(0.201000:0.202000:0.203000)", "(0.201000:0.202000)", "not a list of value triples"),
    ("(0.201000:0.202000:0.203000)", "(0.201000::0.203000)", "-include_typ"),
    ("(0.311000:0.312000:0.313000)", "(0.311000:0.312000:0.313000) (0.3:0.3:0.3)", "has 3 values, expected 2"),
    (" (0.311000:0.312000:0.313000))", ")", "has 1 values, expected 2"),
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
    icarus_text, counts = sdf.for_icarus(written, pairs, "fa.sdf")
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
