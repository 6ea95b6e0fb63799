import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jigaged import cli, liberty, logic, verilog
from jigaged.characterise import grid

ROOT = Path(__file__).resolve().parents[1]
FRESH = "lib/jigaged_tt_025C_1v80_fresh.lib"
GARBLED = ROOT / "tests" / "cases" / "verilog" / "garbled.lib"
FLIP_FLOP = ROOT / "tests" / "cases" / "verilog" / "flip_flop.lib"
SPLIT = ROOT / "tests" / "cases" / "verilog" / "split.lib"

# specify values are written to the ps, so a read-back may differ by half of one
TOLERANCE_NS = 0.5e-3 + 1e-9

PATH = re.compile(r"^\s*\((\w+) ([+-]?=>) (\w+)\) = \(([^)]*)\);", re.M)
EDGE_PATH = re.compile(r"^\s*\((posedge|negedge) (\w+) => \((\w+) : \w+\)\) = \(([^)]*)\);", re.M)
CONDITION_PATH = re.compile(r"^\s*if \((.*)\) \((posedge|negedge) (\w+) => \((\w+) : \w+\)\) = \(([^)]*)\);", re.M)
SETUPHOLD = re.compile(r"^\s*\$setuphold\((posedge|negedge) (\w+), (posedge|negedge) (\w+) &&& (\w+), "
                       r"([-0-9.]+), ([-0-9.]+)\);", re.M)
WIDTH = re.compile(r"^\s*\$width\((posedge|negedge) (\w+), ([-0-9.]+)\);", re.M)
ENTRY = re.compile(r"at ([0-9.]+) ns input slew and ([0-9.]+) pF")
SENSES = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def _cells():
    return liberty.cell_names(ROOT / FRESH)


def _table(timing, kind, slew, load):
    table = timing.one(kind)
    return grid.bilinear(liberty.numbers(table.attr("index_1")[0]), liberty.numbers(table.attr("index_2")[0]),
                         [liberty.numbers(row) for row in table.attr("values")], slew, load)


def _constraint(timing, kind, slew):
    table = timing.one(kind)
    axes = [liberty.numbers(table.attr(f"index_{number}")[0]) for number in (1, 2) if table.attr(f"index_{number}")]
    rows = [liberty.numbers(row) for row in table.attr("values")]
    return grid.interpolate(axes, rows if len(axes) == 2 else rows[0], (slew,) * len(axes))


def _expected(cell, slew, load):
    """{(input, output): (polarity, delays)} from the Liberty, in Verilog's order of edges; a clock edge's path
    is keyed by the edge and the clock, a setup and hold by the data edge and pin, a width by the clock edge."""
    expected = {}
    for output in cell.all("pin"):
        enables = {}
        checks = {}
        groups = {}
        for timing in output.all("timing"):
            related = timing.attr("related_pin")
            timing_type = timing.attr("timing_type")
            if timing_type in ("setup_rising", "hold_rising", "min_pulse_width"):
                for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    checks.setdefault(edge, {})[timing_type] = _constraint(timing, kind, slew)
                continue
            rise, fall = (_table(timing, kind, slew, load) for kind in ("cell_rise", "cell_fall"))
            if timing_type == "rising_edge":
                expected["posedge", related, output.name] = ("=>", (rise, fall))
            elif timing_type == "combinational":
                groups.setdefault(related, []).append((timing.attr("timing_sense"), (rise, fall),
                                                       timing.attr("sdf_cond")))
            else:
                enables.setdefault(related, {})[timing_type] = (rise, fall)

        # a split pin pair: each group's own delays on both input edges, under its sdf_cond
        for related, found in groups.items():
            if len(found) == 1:
                sense, delays, _ = found[0]
                expected[related, output.name] = (SENSES[sense], delays)
                continue
            for _, delays, condition in found:
                for edge in ("posedge", "negedge"):
                    expected["if", condition, edge, related, output.name] = ("=>", delays)

        # (01, 10, 0z, z1, 1z, z0): the disable's rise is 0 to z, and its fall 1 to z
        for related, arcs in enables.items():
            (on_rise, on_fall), (off_rise, off_fall) = arcs["three_state_enable"], arcs["three_state_disable"]
            expected[related, output.name] = ("=>", (on_rise, on_fall, off_rise, on_rise, off_fall, on_fall))
        for edge, limits in checks.items():
            if "min_pulse_width" in limits:
                expected["width", edge, output.name] = ("width", (limits["min_pulse_width"],))
            else:
                expected["setuphold", edge, output.name] = ("setuphold", (limits["setup_rising"],
                                                                          limits["hold_rising"]))
    return expected


def _found(text):
    found = {(source, output): (polarity, tuple(float(value) for value in values.split(",")))
             for source, polarity, output, values in PATH.findall(text)}
    for condition, edge, pin, output, values in CONDITION_PATH.findall(text):
        found["if", condition, edge, pin, output] = ("=>", tuple(float(value) for value in values.split(",")))
    for edge, clock, output, values in EDGE_PATH.findall(text):
        found[edge, clock, output] = ("=>", tuple(float(value) for value in values.split(",")))
    for _, _, edge, pin, _, setup, hold in SETUPHOLD.findall(text):
        found["setuphold", edge, pin] = ("setuphold", (float(setup), float(hold)))
    for edge, clock, width in WIDTH.findall(text):
        found["width", edge, clock] = ("width", (float(width),))
    return found


def test_models_are_those_the_generator_writes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    written = verilog.write(FRESH, tmp_path, "make verilog")
    assert sorted(path.name for path in written) == sorted(f"{name}.v" for name in _cells())
    for path in written:
        committed = ROOT / "verilog" / path.name
        assert committed.is_file(), f"{committed} is missing: run make verilog"
        assert path.read_text() == committed.read_text(), f"{committed} is stale: run make verilog"
        assert committed.read_text().startswith("// generated by `make verilog` (jigaged verilog)")


def test_icarus_compiles_every_model_with_specify(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    for name in _cells():
        result = subprocess.run([iverilog, "-gspecify", "-Wall", "-o", str(tmp_path / f"{name}.vvp"),
                                 str(ROOT / "verilog" / f"{name}.v")], capture_output=True, text=True)
        assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), \
            f"{name}: {result.stdout}{result.stderr}"


@pytest.mark.parametrize("name", _cells())
def test_specify_values_are_the_stated_entries(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    slew, load = (float(value) for value in ENTRY.search(text).groups())
    _compare(text, _expected(liberty.read(ROOT / FRESH, [name]).one("cell", name), slew, load))


def _compare(text, expected):
    found = _found(text)
    assert sorted(found) == sorted(expected)

    distinct = False
    for key, (polarity, values) in expected.items():
        assert found[key][0] == polarity, key
        assert len(found[key][1]) == len(values), key
        for written, entry in zip(found[key][1], values):
            assert abs(written - entry) <= TOLERANCE_NS, (key, written, entry)
        distinct |= len(values) > 1 and abs(values[0] - values[1]) > 2 * TOLERANCE_NS

    # an arc whose edges differ by more than the tolerance, so a swap would show
    assert distinct


@pytest.mark.parametrize("function", ["(!A)", "A'", "A B + C", "A*B ^ C", "!(A|B)&C'", "(A^B)'", "1", "A+0",
                                      "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)"])
def test_expression_keeps_the_function(function):
    text = verilog.expression(function, ["A", "B", "C"]).replace("1'b0", "0").replace("1'b1", "1")
    evaluate = logic.compile_function(function)

    # python's ~, &, ^ and | bind in verilog's order, and the last bit is the value
    for values in itertools.product((0, 1), repeat=3):
        pins = dict(zip("ABC", values))
        assert eval(text, {}, pins) & 1 == evaluate(pins), (function, text, pins)


def test_three_state_output_floats_when_disabled():
    text = (ROOT / "verilog" / "sky130_fd_sc_hd__ebufn_4.v").read_text()
    assert "assign Z = TE_B ? 1'bz : A;" in text


@pytest.mark.parametrize("cell, message", [
    ("unknown_token_1", "cannot read '$'"),
    ("stray_pin_1", "C is not an input of the cell"),
    ("no_fall_1", "Y from A (combinational) has no cell_fall table"),
])
def test_garbled_cells_are_refused(tmp_path, cell, message):
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        verilog.write(GARBLED, tmp_path, "make verilog", [cell])
    assert not list(tmp_path.iterdir())


def test_a_cell_the_library_lacks_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cell sky130_fd_sc_hd__clkinv_8 is not in the library"):
        verilog.write(GARBLED, tmp_path, "make verilog", ["sky130_fd_sc_hd__clkinv_8"])


def test_command_fails_on_a_garbled_library(tmp_path, capsys):
    assert cli.main(["verilog", "--library", str(GARBLED), "--out", str(tmp_path)]) == 1
    assert "cannot read '$'" in capsys.readouterr().err


# the flip-flop's model, from made-up tables whose corners all differ

def _flip_flop_model(tmp_path):
    return verilog.write(FLIP_FLOP, tmp_path, "make verilog")[0].read_text()


def test_flip_flop_specify_values_are_the_stated_entries(tmp_path):
    text = _flip_flop_model(tmp_path)
    slew, load = (float(value) for value in ENTRY.search(text).groups())
    _compare(text, _expected(liberty.read(FLIP_FLOP, ["scan_ff_1"]).one("cell", "scan_ff_1"), slew, load))

    # D's rising setup interpolated here from its corners: rows 0.06, 0.08 and 0.07, 0.10 ns at 0.01 and 0.5 ns
    share = (0.122474 - 0.01) / 0.49
    low, high = 0.06 + share * 0.02, 0.07 + share * 0.03
    assert "$setuphold(posedge CLK, posedge D &&& D_checked, 0.067, -0.059);" in text
    assert f"{low + share * (high - low):.3f}" == "0.067"


@pytest.mark.parametrize("pin, enabled", [("D", "~SCE"), ("SCD", "SCE"), ("SCE", "D ^ SCD")])
def test_a_data_pin_is_checked_where_the_next_state_depends_on_it(tmp_path, pin, enabled):
    text = _flip_flop_model(tmp_path)
    written = re.search(rf"wire {pin}_checked = (.*);", text).group(1)
    for values in itertools.product((0, 1), repeat=3):
        pins = dict(zip(("D", "SCD", "SCE"), values))
        assert eval(written, {}, pins) & 1 == eval(enabled, {}, pins) & 1, (pin, pins)


def test_icarus_runs_the_flip_flop_without_a_warning(tmp_path):
    _flip_flop_model(tmp_path)
    bench = tmp_path / "bench.v"
    lines = ["`timescale 1ns / 1ps", "module bench;", "    reg CLK = 0, D = 0, SCD = 0, SCE = 0;", "    wire Q;",
             "    scan_ff_1 dut (.Q(Q), .CLK(CLK), .D(D), .SCD(SCD), .SCE(SCE));", "    initial begin"]
    for values in [(1, 0, 0), (0, 1, 1), (1, 0, 1), (0, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1), (0, 0, 1)]:
        d, scd, sce = values
        wanted = (d & (1 - sce)) | (scd & sce)
        lines += [f"        D = {d}; SCD = {scd}; SCE = {sce}; #5 CLK = 1; #5 CLK = 0;",
                  f'        if (Q !== {wanted}) $display("miss D={d} SCD={scd} SCE={sce} Q=%b", Q);']
    lines += ['        $display("done");', "        $finish;", "    end", "endmodule"]
    bench.write_text("\n".join(lines) + "\n")
    compiled = subprocess.run(["iverilog", "-gspecify", "-Wall", "-o", str(tmp_path / "bench.vvp"), str(bench),
                               str(tmp_path / "scan_ff_1.v")], capture_output=True, text=True)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip(), compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert "miss" not in ran.stdout and "done" in ran.stdout.split(), ran.stdout


@pytest.mark.parametrize("cell, message", [
    ("ff_clear_1", "has a clear, which is not modelled"),
    ("ff_gated_clock_1", "is not one pin or its inverse"),
    ("ff_no_hold_1", "D has no setup and hold for a rise of its own"),
    ("ff_other_clock_1", "is related to D, not the clock CLK"),
    ("latch_1", "only a cell with one ff group"),
])
def test_garbled_flip_flops_are_refused(tmp_path, cell, message):
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        verilog.write(GARBLED, tmp_path, "make verilog", [cell])


# a pin pair split by sense, from made-up tables whose corners all differ

@pytest.mark.parametrize("cell", ["xor3_1", "xor3_swapped_1", "xor3_states_1"])
def test_split_pin_pair_reads_back_from_its_groups(tmp_path, cell):
    text = verilog.write(SPLIT, tmp_path, "make verilog", [cell])[0].read_text()
    slew, load = (float(value) for value in ENTRY.search(text).groups())
    _compare(text, _expected(liberty.read(SPLIT, [cell]).one("cell", cell), slew, load))

    # the negative group's rise at 0.122474 ns and 0.01 pF, interpolated here from its corners: rows 0.300, 0.311
    # and 0.403, 0.424 ns at 0.01 and 0.5 ns, loads 0.001 and 0.01 pF
    share = (0.122474 - 0.01) / 0.49
    assert f"{0.311 + share * (0.424 - 0.311):.3f}" == "0.337"
    assert re.search(r"if \((~B & C \| B & ~C|~B & C)\) \(negedge A => \(Y : A\)\) = \(0\.337, ", text)


@pytest.mark.parametrize("cell, message", [
    ("xor3_one_sense_1", "Y from A has two positive_unate groups under ~B & ~C | B & C"),
    ("xor3_no_cond_1", "Y from A (negative_unate) has when without sdf_cond"),
    ("xor3_wrong_cond_1", "sdf_cond '~B & ~C | B & C' and when '!B&C | B&!C' differ at B=0, C=0"),
])
def test_a_split_pin_pair_that_does_not_agree_is_refused(tmp_path, cell, message):
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        verilog.write(SPLIT, tmp_path, "make verilog", [cell])


@pytest.mark.parametrize("cell", ["xor3_1", "xor3_states_1"])
def test_icarus_takes_each_group_by_the_input_edge(tmp_path, cell):
    text = verilog.write(SPLIT, tmp_path, "make verilog", [cell])[0].read_text()
    slew, load = (float(value) for value in ENTRY.search(text).groups())
    timings = [timing for timing in liberty.read(SPLIT, [cell]).one("cell", cell).one("pin", "Y").all("timing")
               if timing.attr("related_pin") == "A"]

    # A rises and falls in every state of B and C, and takes the delay of the group whose when holds
    cases = []
    for b, c, edge in itertools.product((0, 1), (0, 1), ("rise", "fall")):
        timing = next(timing for timing in timings if logic.compile_function(timing.attr("when"))({"B": b, "C": c}))
        output_edge = edge if timing.attr("timing_sense") == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
        cases.append((b, c, edge, _table(timing, f"cell_{output_edge}", slew, load)))
    lines = ["`timescale 1ns / 1ps", "module bench;", "    reg A = 0, B = 0, C = 0;", "    wire Y;", "    realtime start;",
             f"    {cell} dut (.Y(Y), .A(A), .B(B), .C(C));", "    initial begin"]
    for b, c, edge, _ in cases:
        lines += [f"        B = {b}; C = {c}; A = {0 if edge == 'rise' else 1}; #10;",
                  f"        start = $realtime; A = {1 if edge == 'rise' else 0};",
                  "        @(Y); $display(\"delay %.4f\", $realtime - start); #10;"]
    lines += ["        $finish;", "    end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    compiled = subprocess.run(["iverilog", "-gspecify", "-Wall", "-o", str(tmp_path / "bench.vvp"), str(bench),
                               str(tmp_path / f"{cell}.v")], capture_output=True, text=True)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip(), compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    delays = [float(line.split()[1]) for line in ran.stdout.splitlines() if line.startswith("delay ")]
    wanted = [entry for *_, entry in cases]
    assert len(delays) == 8 and len({round(value, 3) for value in wanted}) >= 4
    for found, entry in zip(delays, wanted):
        assert abs(found - entry) <= TOLERANCE_NS, (delays, wanted)
