import os
import re
import subprocess
from pathlib import Path

from . import kit, liberty
from .characterise.grid import bilinear
from .files import write_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/views"
DESIGN = CASES / "views_demo.v"
TOP = "views_demo"
TESTBENCH = CASES / "views_tb.v"
CELL_MODELS = sorted((ROOT / "verilog").glob("*.v"))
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

# the slang frontend reports its own count on success
YOSYS_ACCOUNTED = ("Build succeeded: 0 errors, 0 warnings",)
KEYWORDS = ("input", "output", "inout", "wire", "reg")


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

def simulate(sources, folder, name):
    folder = Path(folder)
    compiled = folder / f"{name}.vvp"
    text = run_tool(["iverilog", "-g2012", "-o", str(compiled), *map(str, sources)], folder / f"{name}.iverilog.log")
    if text.strip():
        raise ViewsError(f"iverilog on {name}: {text.strip().splitlines()[0]}")
    return run_tool(["vvp", "-n", str(compiled)], folder / f"{name}.out")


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
    r"(-?[\d.]+\s+){1,3}(\^|v\s+)?(clock virtual \(rise edge\)|clock network delay \(ideal\)|"
    r"clock reconvergence pessimism|input external delay|output external delay)",
    r"-?[\d.]+\s+(data arrival time|data required time|slack \(MET\))",
    r"(Not\s*|Delay type\s+Total\s+Annotated\s+Annotated)",
    r"(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+\d+\s+\d+\s+\d+",
    r"\d+\s+\d+\s+\d+",
    r"Unannotated Arcs",
    r"delay\s+\S+ -> \S+",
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


def sdf_iopaths(text, instance):
    """{(input, output): [(min, max), ...]} of one instance."""
    match = re.search(r"\(INSTANCE\s+" + re.escape(instance) + r"\)\s*\(DELAY\s*\(ABSOLUTE(.*?)\)\s*\)\s*\)",
                      text, re.S)
    if match is None:
        raise ViewsError(f"sdf: no delays of {instance}")
    paths = {}
    for source, sink, values in re.findall(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)", match.group(1)):
        triples = re.findall(r"\(([^()]*)\)", values)
        paths[source, sink] = [tuple(float(part) for part in triple.split("::")) for triple in triples]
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
    if (arc["input"], arc["output"]) not in paths:
        raise ViewsError(f"sdf: no IOPATH {arc['input']} {arc['output']} of {instance}")
    written = paths[arc["input"], arc["output"]][0 if arc["edge"] == "rise" else 1][-1]
    relative, absolute = HAND_TOLERANCE
    if abs(written - table) > max(relative * abs(table), absolute):
        raise ViewsError(f"sdf: {instance} {arc['input']} to {arc['output']} {arc['edge']} is {written:.6f} ns, the "
                         f"table gives {table:.6f} ns at {arc['slew']:.6f} ns and {arc['load']:.6f} pF")
    return {**arc, "table": table, "sdf": written}


def check_annotation(lines, three_state_instances, source="sta"):
    """Arcs left unannotated by the sdf; only the disable arcs of three-state drivers may be."""
    counts = None
    for line in lines:
        match = re.fullmatch(r"\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        if match:
            counts = tuple(int(value) for value in match.groups())
    if counts is None:
        raise ViewsError(f"{source}: no cell arcs row in the annotation report")
    unannotated = [line.split()[1:] for line in lines if line.strip().startswith("delay ")]
    per_instance = {}
    for source_pin, _, sink_pin in unannotated:
        instance = source_pin.rsplit("/", 1)[0]
        if (instance not in three_state_instances or source_pin != f"{instance}/TE_B"
                or sink_pin != f"{instance}/Z"):
            raise ViewsError(f"{source}: {source_pin} to {sink_pin} is not annotated")
        per_instance[instance] = per_instance.get(instance, 0) + 1
    if any(count > 2 for count in per_instance.values()) or counts[2] != len(unannotated):
        raise ViewsError(f"{source}: {counts[2]} cell arcs not annotated, {len(unannotated)} listed")
    return counts


def time_design(liberty_path, netlist, folder, instance, three_state_instances):
    folder = Path(folder)
    sdf = folder / "views.sdf"
    env = {"VIEWS_LIBERTY": str(Path(liberty_path).resolve()), "VIEWS_NETLIST": str(Path(netlist).resolve()),
           "VIEWS_TOP": TOP, "VIEWS_SDF": str(sdf.resolve()), "VIEWS_INSTANCE": instance,
           "VIEWS_OUTPUT_PIN": "Y", "VIEWS_INPUT_SLEW_NS": str(INPUT_SLEW_NS),
           "VIEWS_OUTPUT_LOAD_PF": str(OUTPUT_LOAD_PF)}
    if sdf.exists():
        sdf.unlink()
    written = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(STA_WRITE)], folder / "sta_write.log", env)
    check_sta_log(written, str(folder / "sta_write.log"))
    if not sdf.is_file():
        raise ViewsError(f"sta wrote no {sdf}")
    read = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(STA_READ)], folder / "sta_read.log", env)
    check_sta_log(read, str(folder / "sta_read.log"))

    sdf_text = sdf.read_text()
    checks = [hand_check(liberty_path, sdf_text, section(written, f"report {edge}", str(folder / "sta_write.log")),
                         instance, str(folder / "sta_write.log")) for edge in ("rise", "fall")]
    counts = check_annotation(section(read, "annotation", str(folder / "sta_read.log")), three_state_instances,
                              str(folder / "sta_read.log"))
    before = arrival(section(written, "worst path"), str(folder / "sta_write.log"))
    after = arrival(section(read, "worst path"), str(folder / "sta_read.log"))
    if abs(before - after) > HAND_TOLERANCE[1]:
        raise ViewsError(f"sta: the worst arrival is {before:.6f} ns before the sdf and {after:.6f} ns with it")
    return checks, counts, before


def run_corner(liberty_path, folder, reference):
    """Maps, simulates and times the design against one corner's library; a line of its results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    counts = map_design(liberty_path, netlist, folder / "yosys.log")
    compared = compare_outputs(reference, simulate([TESTBENCH, netlist, *CELL_MODELS], folder, "mapped"))

    cells, _ = instances(netlist.read_text())
    hand = next(name for cell_type, name in cells if cell_type == HAND_CELL)
    three_state = {name for cell_type, name in cells if cell_type == THREE_STATE}
    checks, annotation, worst = time_design(liberty_path, netlist, folder, hand, three_state)

    cell_text = ", ".join(f"{count} {kit.short_name(name)}" for name, count in sorted(counts.items()))
    hand_text = "; ".join(f"{check['input']} to {check['output']} {check['edge']} {check['sdf'] * 1e3:.3f} ps in the "
                          f"SDF, {check['table'] * 1e3:.3f} ps from the table at {check['slew'] * 1e3:.1f} ps and "
                          f"{check['load'] * 1e3:.3f} fF" for check in checks)
    return (f"{Path(liberty_path).name}: {cell_text}; {compared} vectors equal; worst arrival {worst * 1e3:.3f} ps "
            f"with and without the SDF; {annotation[1]} of {annotation[0]} cell arcs annotated, the rest "
            f"three-state disable; {hand} {hand_text}")


def run(libraries, out):
    """Every check at every library, reference simulation first; the lines written to out/summary.txt."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    reference = simulate([TESTBENCH, DESIGN], out, "design")
    vectors(reference, str(out / "design.out"))
    lines = []
    for corner, liberty_path in libraries:
        lines.append(f"{corner}: {run_corner(liberty_path, out / corner, reference)}")
        print(f"views: {lines[-1]}")
    write_text(out / "summary.txt", "\n".join(lines) + "\n")
    return lines
