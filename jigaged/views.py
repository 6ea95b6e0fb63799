import os
import re
import subprocess
from pathlib import Path

from . import kit, liberty, sdf
from .characterise.grid import bilinear
from .files import write_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/views"
DESIGN = CASES / "views_demo.v"
TOP = "views_demo"
TESTBENCH = CASES / "views_tb.v"
MODELS = ROOT / "verilog"
YOSYS_SCRIPT = ROOT / "yosys/map.tcl"
STA_WRITE = ROOT / "sta/write_sdf.tcl"
STA_READ = ROOT / "sta/read_sdf.tcl"

CELL_KINDS = tuple(kit.full_name(name) for name in ("clkinv_8", "o2bb2ai_1", "mux2i_2", "fa_1", "ebufn_4"))
THREE_STATE = kit.full_name("ebufn_4")
HAND_CELL = kit.full_name("o2bb2ai_1")

INPUT_SLEW_NS = 0.05
OUTPUT_LOAD_PF = 0.005
VECTORS = 1 << 15

# the sdf is written to 1e-6 ns, and a swapped edge or a factor of 2 moves an o2bb2ai_1 delay by far more
HAND_TOLERANCE = (1e-3, 2e-6)

# arrivals agree to the rounding of the sdf's values, 0.5e-6 ns each, over the four cells of the longest path
ARRIVAL_TOLERANCE_NS = 5e-6

# each vector of the annotated run is held this long before its outputs are printed. Every output settles
# within OpenSTA's worst arrival, because Icarus takes its delays from the same SDF (the typical slot, which lies
# between min and max), so a corner whose worst arrival exceeds half the step fails.
STEP_NS = 10.0

# the slang frontend reports its own count on success
YOSYS_ACCOUNTED = ("Build succeeded: 0 errors, 0 warnings",)
KEYWORDS = ("input", "output", "inout", "wire", "reg")
DELAY_TYPES = ("combinational", "three_state_enable", "three_state_disable")


class ViewsError(RuntimeError):
    pass


def run_tool(command, log, env=None, cwd=None):
    """Runs a tool with its output in log; a missing tool or a failed run stops the check."""
    try:
        program = kit.tool(command[0])
    except kit.KitError as error:
        raise ViewsError(str(error)) from None
    result = subprocess.run([program, *command[1:]], capture_output=True, text=True, cwd=cwd,
                            env={**os.environ, **(env or {})})
    text = result.stdout + result.stderr
    write_text(log, text)
    if result.returncode != 0:
        raise ViewsError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


# yosys

def check_yosys_log(text, source="yosys"):
    for line in text.splitlines():
        if re.search(r"warning|error", line, re.I) and line.strip() not in YOSYS_ACCOUNTED:
            raise ViewsError(f"{source}: {line.strip()}")
    for section in ("Printing statistics", "End of script"):
        if section not in text:
            raise ViewsError(f"{source}: no '{section}' in the log")


def instances(text):
    """(type, name) of every instance in a netlist written by Yosys, and its continuous assignments."""
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    cells, assigns = [], []
    for statement in body.split(";"):
        statement = statement.strip()
        if statement.startswith("module"):
            statement = statement[statement.index(")") + 1:].strip()
        if statement.startswith("endmodule"):
            statement = statement[len("endmodule"):].strip()
        if not statement:
            continue
        first = statement.split()[0]
        if first in KEYWORDS:
            continue
        if first == "assign":
            assigns.append(" ".join(statement.split()))
            continue
        match = re.match(r"(\\?\S+)\s*(?:#\s*\(.*?\)\s*\)\s*)?(\\?\S+)\s*\(", statement, re.S)
        if match is None:
            raise ViewsError(f"netlist: cannot read '{' '.join(statement.split())[:80]}'")
        cells.append((match.group(1), match.group(2)))
    return cells, assigns


def check_netlist(text, library_cells, source="netlist"):
    """Counts of each cell type; every instance must be a cell of the library, and every cell kind is used."""
    cells, assigns = instances(text)
    if assigns:
        raise ViewsError(f"{source}: continuous assignment '{assigns[0]}', which no cell of the library drives")
    if re.search(r"\d*'[bhd][0-9a-fA-FxzXZ]+", text):
        raise ViewsError(f"{source}: a constant, and the library has no tie cell")
    counts = {}
    for cell_type, name in cells:
        if cell_type not in library_cells:
            raise ViewsError(f"{source}: {name} is a {cell_type}, which is not a cell of the library")
        counts[cell_type] = counts.get(cell_type, 0) + 1
    unused = [kind for kind in CELL_KINDS if kind not in counts]
    if unused:
        raise ViewsError(f"{source}: no instance of {', '.join(unused)}")
    return counts


def map_design(liberty_path, netlist, log):
    env = {"VIEWS_LIBERTY": str(Path(liberty_path).resolve()), "VIEWS_DESIGN": str(DESIGN), "VIEWS_TOP": TOP,
           "VIEWS_NETLIST": str(Path(netlist).resolve()), "TMPDIR": "/tmp"}
    text = run_tool(["yosys", "-c", str(YOSYS_SCRIPT)], log, env)
    check_yosys_log(text, str(log))
    if not Path(netlist).is_file():
        raise ViewsError(f"yosys wrote no {netlist}")
    return check_netlist(Path(netlist).read_text(), set(liberty.cell_names(liberty_path)), str(netlist))


# icarus

def cell_models(folder=MODELS):
    models = sorted(Path(folder).glob("*.v"))
    if not models:
        raise ViewsError(f"{folder}: no Verilog models")
    return models


def simulate(sources, folder, name, annotate=None, arguments=(), defines=()):
    """Output of vvp on the sources; with annotate, an SDF file that the testbench annotates as VIEWS_SDF, compiled
    with the models' specify paths and run with SDF warnings on."""
    folder = Path(folder)
    compiled = folder / f"{name}.vvp"
    options = ["-g2012"] + [f"-D{key}={value}" for key, value in defines]
    if annotate is not None:
        options += ["-gspecify", f'-DVIEWS_SDF="{Path(annotate).resolve()}"']
    text = run_tool(["iverilog", *options, "-o", str(compiled), *map(str, sources)], folder / f"{name}.iverilog.log")
    if text.strip():
        raise ViewsError(f"iverilog on {name}: {text.strip().splitlines()[0]}")
    flags = ["-sdf-warn"] if annotate is not None else []
    return run_tool(["vvp", "-n", str(compiled), *flags, *arguments], folder / f"{name}.out")


def check_icarus(text, source):
    """Any line of Icarus that mentions SDF, as a warning, an error or information, fails."""
    for line in text.splitlines():
        if re.search(r"\bsdf\b", line, re.I):
            raise ViewsError(f"{source}: {line.strip()}")
    return text


def vectors(text, source):
    lines = text.splitlines()
    if not lines or lines[-1] != f"vectors {VECTORS}":
        raise ViewsError(f"{source}: does not end with 'vectors {VECTORS}'")
    rows = lines[:-1]
    for line in rows:
        if not re.fullmatch(r"[0-9a-f]{4}( [01xz]+){6}", line):
            raise ViewsError(f"{source}: cannot account for '{line}'")
    if len(rows) != VECTORS:
        raise ViewsError(f"{source}: {len(rows)} vectors, expected {VECTORS}")
    return rows


def compare_outputs(reference, mapped, names=("design", "mapped netlist")):
    expected, found = vectors(reference, names[0]), vectors(mapped, names[1])
    for want, got in zip(expected, found):
        if want != got:
            raise ViewsError(f"{names[1]} differs from the {names[0]}: inputs {want.split()[0]} give '{got}', "
                             f"expected '{want}'")
    return len(found)


# opensta

STA_PATTERNS = [
    r"views: .*",
    r"(Startpoint|Endpoint|Path Group|Path Type): .*",
    r"Cap\s+Slew\s+Delay\s+Time\s+Description",
    r"-+",
    r"(-?[\d.]+\s+){1,4}(\^|v)\s+\S+ \((\S+|in|out)\)",
    r"(-?[\d.]+\s+){1,3}((\^|v)\s+)?(clock virtual \(rise edge\)|clock network delay \(ideal\)|"
    r"clock reconvergence pessimism|input external delay|output external delay)",
    r"-?[\d.]+\s+(data arrival time|data required time|slack \(MET\))",
    r"(Not\s*|Delay type\s+Total\s+Annotated\s+Annotated)",
    r"(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+\d+\s+\d+\s+\d+",
    r"\d+\s+\d+\s+\d+",
    r"Unannotated Arcs",
    r"delay\s+\S+ -> \S+",
    r"arrival \S+ -?[\d.]+ -?[\d.]+",
]


def check_sta_log(text, source="sta"):
    for line in text.splitlines():
        stripped = line.strip()
        if re.search(r"warning|error", stripped, re.I):
            raise ViewsError(f"{source}: {stripped}")
        if stripped and not any(re.fullmatch(pattern, stripped) for pattern in STA_PATTERNS):
            raise ViewsError(f"{source}: cannot account for '{stripped}'")


def section(text, name, source="sta"):
    marker = f"views: {name}"
    lines = text.splitlines()
    if marker not in lines:
        raise ViewsError(f"{source}: no '{marker}' section")
    start = lines.index(marker) + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("views: ")), len(lines))
    if end == len(lines):
        raise ViewsError(f"{source}: the '{marker}' section does not end")
    return lines[start:end]


def path_rows(lines):
    """(cap, slew, delay, time, edge, pin, cell) of each row of a path reported with -fields {slew cap}."""
    rows = []
    for line in lines:
        match = re.fullmatch(r"\s*(?:([\d.]+)\s+)?([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+(\^|v)\s+(\S+)\s+\((\S+)\)\s*",
                             line)
        if match:
            cap, slew, delay, time, edge, pin, cell = match.groups()
            rows.append((float(cap) if cap else None, float(slew), float(delay), float(time), edge, pin, cell))
    return rows


def arrival(lines, source="sta"):
    for line in lines:
        match = re.fullmatch(r"\s*([\d.]+)\s+data arrival time\s*", line)
        if match:
            return float(match.group(1))
    raise ViewsError(f"{source}: no data arrival time")


def instance_arc(lines, instance, source="sta"):
    """Input pin, its slew, output pin, its load and edge, and the delay of one instance on a reported path."""
    rows = [row for row in path_rows(lines) if row[5].startswith(instance + "/")]
    if len(rows) != 2:
        raise ViewsError(f"{source}: {instance} has {len(rows)} pins on the path, expected 2")
    (_, slew, _, _, _, input_pin, _), (load, _, delay, _, edge, output_pin, cell) = rows
    if load is None:
        raise ViewsError(f"{source}: no load on {output_pin}")
    return {"cell": cell, "input": input_pin.split("/")[-1], "output": output_pin.split("/")[-1], "slew": slew,
            "load": load, "edge": "rise" if edge == "^" else "fall", "delay": delay}


def sdf_iopaths(text, instance, source="sdf"):
    """{(input, output, condition): [(min, typ, max), ...]} of one instance, the condition None where there is none."""
    try:
        cells = [cell for cell in sdf.parse(text, source).cells if cell.instance == instance]
        paths = {(entry.source, entry.sink, entry.condition): [sdf.slots(triple) for triple in entry.values]
                 for cell in cells for entry in cell.entries if entry.kind == "IOPATH"}
    except sdf.SdfError as error:
        raise ViewsError(str(error)) from None
    if not paths:
        raise ViewsError(f"{source}: no delays of {instance}")
    return paths


def table_delay(liberty_path, cell, output, related, edge, slew, load):
    group = liberty.read(liberty_path, [cell]).one("cell", cell)
    pin = group.one("pin", output)
    for timing in pin.all("timing") if pin else []:
        if timing.attr("related_pin") == related and timing.attr("timing_type", "combinational") == "combinational":
            table = timing.one(f"cell_{edge}")
            slews, loads = (liberty.numbers(table.attr(name)[0]) for name in ("index_1", "index_2"))
            values = [liberty.numbers(row) for row in table.attr("values")]
            return bilinear(slews, loads, values, slew, load)
    raise ViewsError(f"{liberty_path}: {cell} has no {related} to {output} arc")


def hand_check(liberty_path, sdf_text, report, instance, source="sta"):
    """The instance's sdf delay against its liberty table at the slew and load of the reported path."""
    arc = instance_arc(report, instance, source)
    table = table_delay(liberty_path, arc["cell"], arc["output"], arc["input"], arc["edge"], arc["slew"], arc["load"])
    paths = sdf_iopaths(sdf_text, instance)
    if (arc["input"], arc["output"], None) not in paths:
        raise ViewsError(f"sdf: no IOPATH {arc['input']} {arc['output']} of {instance}")
    written = paths[arc["input"], arc["output"], None][0 if arc["edge"] == "rise" else 1][-1]
    relative, absolute = HAND_TOLERANCE
    if abs(written - table) > max(relative * abs(table), absolute):
        raise ViewsError(f"sdf: {instance} {arc['input']} to {arc['output']} {arc['edge']} is {written:.6f} ns, the "
                         f"table gives {table:.6f} ns at {arc['slew']:.6f} ns and {arc['load']:.6f} pF")
    return {**arc, "table": table, "sdf": written}


def delay_groups(liberty_path, cell_types):
    """{cell: count of its delay timing groups}, as OpenSTA counts cell arcs, and {cell: its split pin pairs}."""
    library = liberty.read(liberty_path, sorted(set(cell_types)))
    counts = {}
    for name in set(cell_types):
        group = library.one("cell", name)
        if group is None:
            raise ViewsError(f"{liberty_path}: no cell {name}")
        counts[name] = sum(1 for pin in group.all("pin") for timing in pin.all("timing")
                           if timing.attr("timing_type", "combinational") in DELAY_TYPES)
    try:
        pairs = sdf.split_pairs(liberty_path, sorted(set(cell_types)))
    except sdf.SdfError as error:
        raise ViewsError(str(error)) from None
    return counts, pairs


def check_annotation(lines, three_state_instances, expected=None, source="sta"):
    """(total, annotated, not) cell arcs; only the disable arcs of three-state drivers may be left unannotated, and
    the total must be the count of the instances' delay groups in the Liberty where it is given."""
    counts = None
    for line in lines:
        match = re.fullmatch(r"\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        if match:
            counts = tuple(int(value) for value in match.groups())
    if counts is None:
        raise ViewsError(f"{source}: no cell arcs row in the annotation report")
    if expected is not None and counts[0] != expected:
        raise ViewsError(f"{source}: {counts[0]} cell arcs, the Liberty gives the instances {expected}")
    listed = lines[lines.index("Unannotated Arcs") + 1:] if "Unannotated Arcs" in lines else []
    unannotated = []
    for line in filter(str.strip, listed):
        match = re.fullmatch(r"\s*(?:delay|primary input net|primary output net|internal net)\s+(\S+) -> (\S+)\s*",
                             line)
        if match is None:
            raise ViewsError(f"{source}: cannot read the unannotated arc '{line.strip()}'")
        unannotated.append(match.groups())
    per_instance = {}
    for source_pin, sink_pin in unannotated:
        instance = source_pin.rsplit("/", 1)[0]
        if (instance not in three_state_instances or source_pin != f"{instance}/TE_B"
                or sink_pin != f"{instance}/Z"):
            raise ViewsError(f"{source}: {source_pin} to {sink_pin} is not annotated")
        per_instance[instance] = per_instance.get(instance, 0) + 1
    if any(count > 2 for count in per_instance.values()) or counts[2] != len(unannotated):
        raise ViewsError(f"{source}: {counts[2]} cell arcs not annotated, {len(unannotated)} listed")
    return counts


def arrivals(text, source="sta"):
    """{pin: (rise, fall)} of the arrivals section."""
    found = {}
    for line in section(text, "arrivals", source):
        match = re.fullmatch(r"arrival (\S+) (-?[\d.]+) (-?[\d.]+)", line.strip())
        if match is None:
            raise ViewsError(f"{source}: cannot read the arrival '{line.strip()}'")
        found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if not found:
        raise ViewsError(f"{source}: no arrivals")
    return found


def compare_arrivals(reference, found, names):
    """The largest difference between two sessions' arrivals, every pin in both; past the tolerance fails."""
    if set(reference) != set(found):
        stray = sorted(set(reference) ^ set(found))[0]
        raise ViewsError(f"{names[1]}: {stray} is in one session's arrivals and not the other's")
    largest = 0.0
    for pin, values in sorted(reference.items()):
        for edge, want, got in zip(("rise", "fall"), values, found[pin]):
            if abs(want - got) > ARRIVAL_TOLERANCE_NS:
                raise ViewsError(f"{names[1]}: {pin} {edge} arrives at {got:.6f} ns, {names[0]} at {want:.6f} ns")
            largest = max(largest, abs(want - got))
    return largest


def run_sta(script, env, log):
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, env)
    check_sta_log(text, str(log))
    return text


def read_back(liberty_path, netlist, sdf_path, log, annotated="all"):
    env = {"VIEWS_LIBERTY": str(Path(liberty_path).resolve()), "VIEWS_NETLIST": str(Path(netlist).resolve()),
           "VIEWS_TOP": TOP, "VIEWS_SDF": str(Path(sdf_path).resolve()), "VIEWS_ANNOTATED": annotated,
           "VIEWS_INPUT_SLEW_NS": str(INPUT_SLEW_NS), "VIEWS_OUTPUT_LOAD_PF": str(OUTPUT_LOAD_PF)}
    return run_sta(STA_READ, env, log)


def time_design(liberty_path, netlist, folder, instance, three_state_instances, cell_types):
    """OpenSTA writes SDF and reads it back, and reads the SDF written for Icarus; the figures of both."""
    folder = Path(folder)
    sdf_path = folder / "views.sdf"
    env = {"VIEWS_LIBERTY": str(Path(liberty_path).resolve()), "VIEWS_NETLIST": str(Path(netlist).resolve()),
           "VIEWS_TOP": TOP, "VIEWS_SDF": str(sdf_path.resolve()), "VIEWS_INSTANCE": instance,
           "VIEWS_OUTPUT_PIN": "Y", "VIEWS_INPUT_SLEW_NS": str(INPUT_SLEW_NS),
           "VIEWS_OUTPUT_LOAD_PF": str(OUTPUT_LOAD_PF)}
    for stale in (sdf_path, folder / "icarus.sdf"):
        if stale.exists():
            stale.unlink()
    written = run_sta(STA_WRITE, env, folder / "sta_write.log")
    if not sdf_path.is_file():
        raise ViewsError(f"sta wrote no {sdf_path}")
    sdf_text = sdf_path.read_text()
    checks = [hand_check(liberty_path, sdf_text, section(written, f"report {edge}", str(folder / "sta_write.log")),
                         instance, str(folder / "sta_write.log")) for edge in ("rise", "fall")]

    # opensta's own sdf, every arc and net
    groups, pairs = delay_groups(liberty_path, cell_types)
    expected = sum(groups[name] for name in cell_types)
    read = read_back(liberty_path, netlist, sdf_path, folder / "sta_read.log")
    counts = check_annotation(section(read, "annotation", str(folder / "sta_read.log")), three_state_instances,
                              expected, str(folder / "sta_read.log"))
    before = arrival(section(written, "worst path"), str(folder / "sta_write.log"))
    after = arrival(section(read, "worst path"), str(folder / "sta_read.log"))
    if abs(before - after) > HAND_TOLERANCE[1]:
        raise ViewsError(f"sta: the worst arrival is {before:.6f} ns before the sdf and {after:.6f} ns with it")
    own = arrivals(read, str(folder / "sta_read.log"))
    table = arrivals(written, str(folder / "sta_write.log"))
    if set(table) != set(own):
        raise ViewsError("sta: the arrivals with and without the SDF are not of the same pins")

    # the sdf holds one rise and one fall a pin pair, so a non_unate arc whose two input edges arrive with unequal
    # slews takes the larger delay for both, and its arrivals can move; only the worst is held above
    drift = max(abs(want - got) for pin in table for want, got in zip(table[pin], own[pin]))

    # the sdf that icarus reads, read again by opensta
    try:
        icarus_text, changed = sdf.for_icarus(sdf_text, pairs, str(sdf_path))
    except sdf.SdfError as error:
        raise ViewsError(str(error)) from None
    icarus_sdf = write_text(folder / "icarus.sdf", icarus_text)
    again = read_back(liberty_path, netlist, icarus_sdf, folder / "sta_icarus.log", "cell")
    icarus_counts = check_annotation(section(again, "annotation", str(folder / "sta_icarus.log")),
                                     three_state_instances, expected, str(folder / "sta_icarus.log"))
    if icarus_counts != counts:
        raise ViewsError(f"sta: {icarus_counts[1]} of {icarus_counts[0]} cell arcs annotated from the SDF for "
                         f"Icarus, {counts[1]} of {counts[0]} from its own")
    rewritten = compare_arrivals(own, arrivals(again, str(folder / "sta_icarus.log")),
                                 ("its own SDF", "the SDF for Icarus"))
    split = sum(2 * len(pairs.get(name, {})) for name in cell_types)
    return {"checks": checks, "counts": counts, "worst": before, "split": split, "changed": changed,
            "sdf": icarus_sdf, "differences": (drift, rewritten)}


def check_step(worst, step=STEP_NS):
    if not worst <= step / 2:
        raise ViewsError(f"sta: the worst arrival {worst:.6f} ns is more than half the step of {step} ns")
    return worst


def run_corner(liberty_path, folder, reference, models=MODELS):
    """Maps, simulates and times the design against one corner's library; a line of its results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    sources = cell_models(models)
    counts = map_design(liberty_path, netlist, folder / "yosys.log")
    compared = compare_outputs(reference, simulate([TESTBENCH, netlist, *sources], folder, "mapped"))

    cells, _ = instances(netlist.read_text())
    hand = next(name for cell_type, name in cells if cell_type == HAND_CELL)
    three_state = {name for cell_type, name in cells if cell_type == THREE_STATE}
    timing = time_design(liberty_path, netlist, folder, hand, three_state, [cell_type for cell_type, _ in cells])

    # icarus on the annotated netlist, held long enough for the latest arrival
    check_step(timing["worst"])
    timed = simulate([TESTBENCH, netlist, *sources], folder, "annotated", annotate=timing["sdf"],
                     defines=[("VIEWS_STEP_NS", STEP_NS)])
    annotated = compare_outputs(reference, check_icarus(timed, str(folder / "annotated.out")),
                                ("design", "annotated netlist"))

    cell_text = ", ".join(f"{count} {kit.short_name(name)}" for name, count in sorted(counts.items()))
    hand_text = "; ".join(f"{check['input']} to {check['output']} {check['edge']} {check['sdf'] * 1e3:.3f} ps in the "
                          f"SDF, {check['table'] * 1e3:.3f} ps from the table at {check['slew'] * 1e3:.1f} ps and "
                          f"{check['load'] * 1e3:.3f} fF" for check in timing["checks"])
    total, done, _ = timing["counts"]
    drift, rewritten = timing["differences"]
    return (f"{Path(liberty_path).name}: {cell_text}; {compared} vectors equal; worst arrival "
            f"{timing['worst'] * 1e3:.3f} ps; {done} of {total} cell arcs annotated ({timing['split']} of them in "
            f"split pin pairs), the rest three-state disable; arrivals with its own SDF within {drift * 1e3:.3f} ps of "
            f"the Liberty's, and with the SDF for Icarus within {rewritten * 1e6:.0f} fs of those "
            f"({timing['changed']['pairs']} COND pairs as edge IOPATHs, {timing['changed']['interconnects']} zero "
            f"INTERCONNECTs left out); {annotated} vectors equal "
            f"in Icarus with the SDF at a {STEP_NS:g} ns step; {hand} {hand_text}")


def run(libraries, out, models=MODELS):
    """Every check at every library, reference simulation first; the lines written to out/summary.txt."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    reference = simulate([TESTBENCH, DESIGN], out, "design")
    vectors(reference, str(out / "design.out"))
    lines = []
    for corner, liberty_path in libraries:
        lines.append(f"{corner}: {run_corner(liberty_path, out / corner, reference, models)}")
        print(f"views: {lines[-1]}")
    write_text(out / "summary.txt", "\n".join(lines) + "\n")
    return lines
