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
HAND_CELL = kit.full_name("o2bb2ai_1")

INPUT_SLEW_NS = 0.05
OUTPUT_LOAD_PF = 0.005
VECTORS = 1 << 15

# the sdf is written to 1e-6 ns, and a swapped edge or a factor of 2 moves an o2bb2ai_1 delay by far more
HAND_TOLERANCE = (1e-3, 2e-6)

# arrivals agree to the rounding of the sdf's values, 0.5e-6 ns each, over the four cells of the longest path
ARRIVAL_TOLERANCE_NS = 5e-6

# an arc's delay is read back as it was written, to 1e-6 ns
ARC_TOLERANCE_NS = 5e-6

# each vector of the annotated run is held this long before its outputs are printed. Every output settles
# within OpenSTA's worst arrival, because Icarus takes its delays from the same SDF (the typical slot, which lies
# between min and max), so a corner whose worst arrival exceeds half the step fails.
STEP_NS = 10.0

# the slang frontend reports its own count on success
YOSYS_ACCOUNTED = ("Build succeeded: 0 errors, 0 warnings",)
KEYWORDS = ("input", "output", "inout", "wire", "reg")
DELAY_TYPES = ("combinational", "three_state_enable", "three_state_disable")

# report_dcalc's names of the release from 0 and from 1
RELEASES = ("0Z", "1Z")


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


def simulate(sources, folder, name, annotate=None, arguments=(), defines=(), specify=False):
    """Output of vvp on the sources; with annotate, an SDF file that the testbench annotates as VIEWS_SDF, compiled
    with the models' specify paths and run with SDF warnings on. With specify alone the models keep their own
    delays."""
    folder = Path(folder)
    compiled = folder / f"{name}.vvp"
    options = ["-g2012"] + [f"-D{key}={value}" for key, value in defines]
    if annotate is not None or specify:
        options.append("-gspecify")
    if annotate is not None:
        options.append(f'-DVIEWS_SDF="{Path(annotate).resolve()}"')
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

NUMBER = r"-?\d+(?:\.\d+)?"
DCALC_PATTERNS = {
    "pair": r"delays (min|max) (\S+) (\S+)",
    "when": r"when(?: (\S+))?",
    "library": r"Library: \S+",
    "cell": r"Cell: (\S+)",
    "sense": r"Arc sense: (\w+)",
    "type": r"Arc type: (combinational|tristate enable|tristate disable)",
    "arc": r"(\S+) (\^|v) -> (\S+) (\^|v|0Z|1Z|Z0|Z1)",
    "corner": rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}",
    "slew": rf"-+ input_net_transition = ({NUMBER})",
    "load": rf"\|\s+total_output_net_capacitance = ({NUMBER})",
    "axis": rf"\|(\s+{NUMBER})+",
    "rule": r"v\s+-+",
    "row": rf"{NUMBER} \|(\s+{NUMBER})+",
    "table": rf"Table value(?: constant)? = {NUMBER}",
    "scale": rf"PVT scale factor = {NUMBER}",
    "delay": rf"Delay = ({NUMBER})",
    "output slew": rf"(?:Driver waveform slew|Slew) = {NUMBER}",
    "annotated": rf"Annotated value = ({NUMBER})",
    "end": r"\.{20,}",
}
DCALC_LINES = {kind: re.compile(pattern) for kind, pattern in DCALC_PATTERNS.items()}
ACCOUNTED = re.compile("|".join(f"(?:{pattern})" for pattern in [*STA_PATTERNS, *DCALC_PATTERNS.values()]))


def check_sta_log(text, source="sta"):
    for line in text.splitlines():
        stripped = line.strip()
        if re.search(r"warning|error", stripped, re.I):
            raise ViewsError(f"{source}: {stripped}")
        if stripped and not ACCOUNTED.fullmatch(stripped):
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


def table_delay(liberty_path, cell, output, related, edge, slew, load, timing_type="combinational"):
    group = liberty.read(liberty_path, [cell]).one("cell", cell)
    pin = group.one("pin", output)
    for timing in pin.all("timing") if pin else []:
        if timing.attr("related_pin") == related and timing.attr("timing_type", "combinational") == timing_type:
            table = timing.one(f"cell_{edge}")
            slews, loads = (liberty.numbers(table.attr(name)[0]) for name in ("index_1", "index_2"))
            values = [liberty.numbers(row) for row in table.attr("values")]
            return bilinear(slews, loads, values, slew, load)
    raise ViewsError(f"{liberty_path}: {cell} has no {timing_type} {related} to {output} arc")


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
    """{cell: {(input, output): [(timing type, sense, sdf_cond, when) of each delay group]}}, each group a cell arc
    to OpenSTA, and the split and three-state pin pairs of the cells."""
    library = liberty.read(liberty_path, sorted(set(cell_types)))
    groups = {}
    for name in set(cell_types):
        group = library.one("cell", name)
        if group is None:
            raise ViewsError(f"{liberty_path}: no cell {name}")
        found = groups[name] = {}
        for pin in group.all("pin"):
            for timing in pin.all("timing"):
                kind = timing.attr("timing_type", "combinational")
                if kind in DELAY_TYPES:
                    found.setdefault((timing.attr("related_pin"), pin.name), []).append(
                        (kind, timing.attr("timing_sense"), timing.attr("sdf_cond"), timing.attr("when")))
    try:
        pairs = sdf.split_pairs(liberty_path, sorted(set(cell_types)))
        three_state = sdf.three_state_pairs(liberty_path, sorted(set(cell_types)))
    except sdf.SdfError as error:
        raise ViewsError(str(error)) from None
    return groups, pairs, three_state


def arc_pairs(cells, groups):
    """{(input pin, output pin): [(timing type, sense, sdf_cond, when) of each delay group]} of every instance."""
    return {(f"{name}/{related}", f"{name}/{output}"): found
            for cell_type, name in cells for (related, output), found in sorted(groups[cell_type].items())}


def arc_count(found):
    """The timing arcs of a pin pair's delay groups, two a group and four a non_unate one."""
    return sum(4 if sense == "non_unate" else 2 for _, sense, _, _ in found)


# conditions, as Liberty writes a when and OpenSTA prints one

CONDITION_TOKENS = {"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "(": "(", ")": ")",
                    "0": " False ", "1": " True "}


def holds(expression, values):
    """Whether a condition over pins, given as a sum of products in Liberty's or OpenSTA's operators, holds for
    values, {pin: 0 or 1}. A pin missing from values, or any other operator, fails."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|\S", expression)
    python = []
    for token in tokens:
        if token in CONDITION_TOKENS:
            python.append(CONDITION_TOKENS[token])
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            if token not in values:
                raise ViewsError(f"the condition {expression} names {token}, which has no value")
            python.append(f" values[{token!r}] ")
        else:
            raise ViewsError(f"cannot read the condition {expression}")
    try:
        return bool(eval("".join(python), {"__builtins__": {}}, {"values": {key: bool(value) for key, value
                                                                             in values.items()}}))
    except SyntaxError:
        raise ViewsError(f"cannot read the condition {expression}") from None


def same_condition(first, second):
    """Whether two conditions hold in exactly the same states of the pins they name."""
    pins = sorted(set(re.findall(r"[A-Za-z_][\w\[\]]*", first)) | set(re.findall(r"[A-Za-z_][\w\[\]]*", second)))
    states = ({pin: (index >> bit) & 1 for bit, pin in enumerate(pins)} for index in range(1 << len(pins)))
    return all(holds(first, state) == holds(second, state) for state in states)


def check_annotation(lines, allowed, expected=None, source="sta"):
    """(total, annotated, not) cell arcs; only the pin pairs in allowed may be left unannotated, each with two arc
    sets at most, and the total must be the count of the instances' delay groups in the Liberty where it is given."""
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
    per_pair = {}
    for pair in unannotated:
        if pair not in allowed:
            raise ViewsError(f"{source}: {pair[0]} to {pair[1]} is not annotated")
        per_pair[pair] = per_pair.get(pair, 0) + 1
    if any(count > 2 for count in per_pair.values()) or counts[2] != len(unannotated):
        raise ViewsError(f"{source}: {counts[2]} cell arcs not annotated, {len(unannotated)} listed")
    return counts


def arc_condition(found, printed, pair, source="sta"):
    """The sdf_cond of the delay group whose when OpenSTA prints for a timing edge, None for an edge without one."""
    conditioned = [(condition, when) for _, _, condition, when in found if when is not None]
    if not printed:
        if conditioned:
            raise ViewsError(f"{source}: an edge of {pair[0]} to {pair[1]} has no when, and the Liberty gives each "
                             f"group one")
        return None
    matches = [condition for condition, when in conditioned if same_condition(printed, when)]
    if len(matches) != 1:
        raise ViewsError(f"{source}: the when {printed} of {pair[0]} to {pair[1]} is {len(matches)} of the Liberty's "
                         f"groups")
    return matches[0]


def arc_delays(lines, expected, source="sta"):
    """{(min or max, input pin, edge, output pin, transition, sdf_cond): arc} of a delays section, each arc with its
    type, its delay and the slew and load it was calculated at, and its annotated value or None. The sdf_cond is
    that of the arc's group, None where the group has none. Every pin pair of expected ({(input pin, output pin):
    delay groups}, from arc_pairs) must be reported at min and max with exactly the arcs of its groups."""
    arcs, counts = {}, {}
    pair = group = arc = None
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        kind, match = next(((kind, match) for kind, pattern in DCALC_LINES.items()
                            if (match := pattern.fullmatch(stripped))), (None, None))
        if kind is None:
            raise ViewsError(f"{source}: cannot read the delay calculation line '{stripped}'")
        if kind != "pair" and pair is None:
            raise ViewsError(f"{source}: '{stripped}' before the first pin pair")
        if kind in ("pair", "when", "library", "cell", "sense", "type", "arc") and arc is not None:
            raise ViewsError(f"{source}: the arc {arc['label']} does not end before '{stripped}'")

        if kind == "pair":
            pair = match.groups()
            if pair in counts:
                raise ViewsError(f"{source}: {' '.join(pair)} is reported twice")
            counts[pair], group = 0, None
        elif kind == "when":
            if group is not None and "library" not in group:
                raise ViewsError(f"{source}: a second when before the edge of {' '.join(pair)}")
            if pair[1:] not in expected:
                raise ViewsError(f"{source}: {' '.join(pair)} is not a pin pair of the Liberty")
            group = {"condition": arc_condition(expected[pair[1:]], match.group(1), pair[1:], source)}
        elif kind == "library":
            if group is None or len(group) != 1:
                raise ViewsError(f"{source}: '{stripped}' without the when of its edge before it")
            group["library"] = True
        elif kind in ("cell", "sense", "type"):
            if group is None or "library" not in group:
                raise ViewsError(f"{source}: '{stripped}' before 'Library:'")
            group[kind] = match.group(1)
        elif kind == "arc":
            if group is None or any(item not in group for item in ("cell", "sense", "type")):
                raise ViewsError(f"{source}: the arc '{stripped}' has no cell, sense and type before it")
            min_max, input_pin, output_pin = pair
            if (f"{input_pin.rsplit('/', 1)[0]}/{match.group(1)}", f"{output_pin.rsplit('/', 1)[0]}/"
                                                                 f"{match.group(3)}") != (input_pin, output_pin):
                raise ViewsError(f"{source}: the arc '{stripped}' is not of {input_pin} to {output_pin}")
            arc = {"label": stripped, "type": group["type"], "condition": group["condition"],
                   "edge": "rise" if match.group(2) == "^" else "fall", "transition": match.group(4),
                   "annotated": None}
        elif arc is None:
            raise ViewsError(f"{source}: '{stripped}' outside an arc")
        elif kind == "end":
            if "delay" not in arc:
                raise ViewsError(f"{source}: the arc {arc['label']} has no delay")
            key = (pair[0], pair[1], arc["edge"], pair[2], arc["transition"], arc["condition"])
            if key in arcs:
                raise ViewsError(f"{source}: {arc_name(key)} is reported twice")
            arcs[key] = arc
            counts[pair] += 1
            arc = None
        elif kind in ("delay", "annotated"):
            if arc.get(kind) is not None:
                raise ViewsError(f"{source}: a second '{stripped}' in the arc {arc['label']}")
            arc[kind] = float(match.group(1))
        elif kind in ("slew", "load") and "delay" not in arc:
            if kind in arc:
                raise ViewsError(f"{source}: a second {kind} before the delay of the arc {arc['label']}")
            arc[kind] = float(match.group(1))
    if arc is not None:
        raise ViewsError(f"{source}: the arc {arc['label']} does not end")

    wanted = {(min_max, *key): arc_count(found) for key, found in expected.items() for min_max in ("min", "max")}
    for key in sorted(set(wanted) | set(counts)):
        if counts.get(key) != wanted.get(key):
            raise ViewsError(f"{source}: {' '.join(key)} has {counts.get(key, 0)} arcs reported, the Liberty gives "
                             f"{wanted.get(key, 0)}")
    return arcs


def arc_name(key):
    min_max, input_pin, edge, output_pin, transition, condition = key
    return f"{input_pin} {edge} to {output_pin} {transition}{f' when {condition}' if condition else ''} at {min_max}"


def check_annotated(arcs, allowed, source="sta"):
    """The count of annotated arcs; every arc but those of the pin pairs in allowed must be annotated."""
    for key, arc in sorted(arcs.items(), key=lambda item: arc_name(item[0])):
        if arc["annotated"] is None and (key[1], key[3]) not in allowed:
            raise ViewsError(f"{source}: {arc_name(key)} is not annotated")
    return sum(arc["annotated"] is not None for arc in arcs.values())


def arc_value(arc):
    return arc["delay"] if arc["annotated"] is None else arc["annotated"]


def slowest_groups(reference, split):
    """{key: value} of the arcs of the split pin pairs, {(input pin, output pin)}, each the largest over the groups
    of its sense, edge and transition at its min or max, as one edge IOPATH without COND annotates them all."""
    largest = {}
    for key, arc in reference.items():
        if (key[1], key[3]) in split:
            largest[key[:5]] = max(largest.get(key[:5], arc_value(arc)), arc_value(arc))
    return {key: largest[key[:5]] for key in reference if (key[1], key[3]) in split}


def compare_delays(reference, found, names, split=()):
    """The largest difference between two sessions' delays arc by arc, each the annotated value where there is one;
    every arc in both, past the tolerance fails. An arc of a split pin pair in split, {(input pin, output pin)}, is
    held to the slowest group of its sense and edge in the reference."""
    if set(reference) != set(found):
        stray = sorted(set(reference) ^ set(found), key=arc_name)[0]
        raise ViewsError(f"{names[1]}: {arc_name(stray)} is in one session's delays and not the other's")
    slowest = slowest_groups(reference, set(split))
    largest = 0.0
    for key, arc in sorted(reference.items(), key=lambda item: arc_name(item[0])):
        want, got = slowest.get(key, arc_value(arc)), arc_value(found[key])
        if abs(want - got) > ARC_TOLERANCE_NS:
            raise ViewsError(f"{names[1]}: {arc_name(key)} is {got:.6f} ns, {names[0]} {want:.6f} ns")
        largest = max(largest, abs(want - got))
    return largest


def release_arc(arcs, min_max, input_pin, output_pin, transition, source="sta"):
    """The disable arc of one release, from either edge of the input."""
    found = [arc for (level, source_pin, _, sink_pin, name, _), arc in arcs.items()
             if (level, source_pin, sink_pin, name) == (min_max, input_pin, output_pin, transition)]
    if len(found) != 1 or found[0]["type"] != "tristate disable":
        raise ViewsError(f"{source}: no disable arc {input_pin} to {output_pin} {transition} at {min_max}")
    return found[0]


def release_delays(arcs, three_state, source="sta"):
    """{instance: {(input, output): (triple from 0, triple from 1)}} of the disable arcs of the three-state pin
    pairs, given as {(input pin, output pin)}, min and max from the delay calculation and typical between them as
    OpenSTA writes it."""
    releases = {}
    for input_pin, output_pin in sorted(three_state):
        triples = []
        for transition in RELEASES:
            low, high = (release_arc(arcs, min_max, input_pin, output_pin, transition, source)["delay"]
                         for min_max in ("min", "max"))
            triples.append(f"({low:.6f}:{(low + high) / 2:.6f}:{high:.6f})")
        instance = input_pin.rsplit("/", 1)[0]
        pins = (input_pin.rsplit("/", 1)[1], output_pin.rsplit("/", 1)[1])
        releases.setdefault(instance, {})[pins] = tuple(triples)
    return releases


def release_check(liberty_path, arcs, cells, three_state, source="sta"):
    """Each release of a three-state pin pair at max against the disable group's table at its slew and load, 0 to z
    from cell_rise and 1 to z from cell_fall."""
    types = {name: cell_type for cell_type, name in cells}
    checks = []
    for input_pin, output_pin in sorted(three_state):
        instance, related = input_pin.rsplit("/", 1)
        output = output_pin.rsplit("/", 1)[1]
        for transition, edge in zip(RELEASES, ("rise", "fall")):
            arc = release_arc(arcs, "max", input_pin, output_pin, transition, source)
            if "slew" not in arc or "load" not in arc:
                raise ViewsError(f"{source}: no slew and load of {input_pin} to {output_pin} {transition}")
            table = table_delay(liberty_path, types[instance], output, related, edge, arc["slew"], arc["load"],
                                "three_state_disable")
            relative, absolute = HAND_TOLERANCE
            if abs(arc["delay"] - table) > max(relative * abs(table), absolute):
                raise ViewsError(f"{source}: {input_pin} to {output_pin} {transition} is {arc['delay']:.6f} ns, the "
                                 f"disable's cell_{edge} gives {table:.6f} ns at {arc['slew']:.6f} ns and "
                                 f"{arc['load']:.6f} pF")
            checks.append({"instance": instance, "transition": transition, "delay": arc["delay"], "table": table})
    return checks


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


def read_back(liberty_path, netlist, sdf_path, log, arcs, annotated="all", top=TOP):
    env = {"VIEWS_LIBERTY": str(Path(liberty_path).resolve()), "VIEWS_NETLIST": str(Path(netlist).resolve()),
           "VIEWS_TOP": top, "VIEWS_SDF": str(Path(sdf_path).resolve()), "VIEWS_ANNOTATED": annotated,
           "VIEWS_ARCS": " ".join(pin for pair in arcs for pin in pair), "VIEWS_INPUT_SLEW_NS": str(INPUT_SLEW_NS),
           "VIEWS_OUTPUT_LOAD_PF": str(OUTPUT_LOAD_PF)}
    return run_sta(STA_READ, env, log)


def time_design(liberty_path, netlist, folder, cells, hand=None, top=TOP):
    """OpenSTA writes SDF and reads it back, and reads the SDF written for Icarus; the figures of both. cells are
    the (type, name) of every instance, and hand the instance whose SDF delays are checked against its tables."""
    folder = Path(folder)
    sdf_path = folder / "views.sdf"
    logs = {name: folder / f"sta_{name}.log" for name in ("write", "read", "icarus")}
    groups, pairs, three_state = delay_groups(liberty_path, [cell_type for cell_type, _ in cells])
    expected = sum(len(groups[cell_type][pair]) for cell_type, _ in cells for pair in groups[cell_type])
    arcs = arc_pairs(cells, groups)
    enables = {(f"{name}/{related}", f"{name}/{output}") for cell_type, name in cells
               for related, output in three_state.get(cell_type, ())}
    env = {"VIEWS_LIBERTY": str(Path(liberty_path).resolve()), "VIEWS_NETLIST": str(Path(netlist).resolve()),
           "VIEWS_TOP": top, "VIEWS_SDF": str(sdf_path.resolve()), "VIEWS_INSTANCE": hand or "",
           "VIEWS_OUTPUT_PIN": "Y", "VIEWS_ARCS": " ".join(pin for pair in arcs for pin in pair),
           "VIEWS_INPUT_SLEW_NS": str(INPUT_SLEW_NS), "VIEWS_OUTPUT_LOAD_PF": str(OUTPUT_LOAD_PF)}
    for stale in (sdf_path, folder / "icarus.sdf"):
        if stale.exists():
            stale.unlink()
    written = run_sta(STA_WRITE, env, logs["write"])
    if not sdf_path.is_file():
        raise ViewsError(f"sta wrote no {sdf_path}")
    sdf_text = sdf_path.read_text()
    checks = [hand_check(liberty_path, sdf_text, section(written, f"report {edge}", str(logs["write"])), hand,
                         str(logs["write"])) for edge in ("rise", "fall")] if hand else []
    calculated = arc_delays(section(written, "delays", str(logs["write"])), arcs, str(logs["write"]))
    if check_annotated(calculated, set(arcs), str(logs["write"])):
        raise ViewsError(f"{logs['write']}: an arc is annotated before any SDF is read")
    releases = release_delays(calculated, enables, str(logs["write"]))
    released = release_check(liberty_path, calculated, cells, enables, str(logs["write"]))

    # opensta's own sdf, every arc and net. Its two values of a three-state pin pair reach neither the enable nor
    # the disable arcs, which keep their calculated delays.
    read = read_back(liberty_path, netlist, sdf_path, logs["read"], arcs, top=top)
    counts = check_annotation(section(read, "annotation", str(logs["read"])), enables, expected, str(logs["read"]))
    own_delays = arc_delays(section(read, "delays", str(logs["read"])), arcs, str(logs["read"]))
    check_annotated(own_delays, enables, str(logs["read"]))
    before = arrival(section(written, "worst path"), str(logs["write"]))
    after = arrival(section(read, "worst path"), str(logs["read"]))
    if abs(before - after) > HAND_TOLERANCE[1]:
        raise ViewsError(f"sta: the worst arrival is {before:.6f} ns before the sdf and {after:.6f} ns with it")
    own = arrivals(read, str(logs["read"]))
    table = arrivals(written, str(logs["write"]))
    if set(table) != set(own):
        raise ViewsError("sta: the arrivals with and without the SDF are not of the same pins")

    # the sdf holds one rise and one fall a pin pair, so a non_unate arc whose two input edges arrive with unequal
    # slews takes the larger delay for both, and its arrivals can move; only the worst is held above
    drift = max(abs(want - got) for pin in table for want, got in zip(table[pin], own[pin]))

    # the sdf that icarus reads, read again by opensta, every cell arc annotated
    try:
        icarus_text, changed = sdf.for_icarus(sdf_text, pairs, three_state, releases, str(sdf_path))
    except sdf.SdfError as error:
        raise ViewsError(str(error)) from None
    icarus_sdf = write_text(folder / "icarus.sdf", icarus_text)
    again = read_back(liberty_path, netlist, icarus_sdf, logs["icarus"], arcs, "cell", top)
    icarus_counts = check_annotation(section(again, "annotation", str(logs["icarus"])), set(), expected,
                                     str(logs["icarus"]))
    rewritten = compare_arrivals(own, arrivals(again, str(logs["icarus"])), ("its own SDF", "the SDF for Icarus"))

    # arc by arc, because an arrival takes the worst of the input's two edges and hides a swapped edge
    icarus_delays = arc_delays(section(again, "delays", str(logs["icarus"])), arcs, str(logs["icarus"]))
    check_annotated(icarus_delays, set(), str(logs["icarus"]))
    split_pins = {(f"{name}/{related}", f"{name}/{output}") for cell_type, name in cells
                  for related, output in pairs.get(cell_type, {})}
    by_arc = compare_delays(own_delays, icarus_delays, ("its own SDF", "the SDF for Icarus"), split_pins)

    # how far the slowest group of a sense lifts each split arc above its own group
    lifts = [(value - arc_value(own_delays[key]), arc_value(own_delays[key]))
             for key, value in slowest_groups(own_delays, split_pins).items()]
    lift = max(lifts, default=None, key=lambda item: item[0] / item[1])

    split = sum(len(conditions) for cell_type, _ in cells for conditions in pairs.get(cell_type, {}).values())
    return {"checks": checks, "counts": counts, "icarus_counts": icarus_counts, "worst": before, "split": split,
            "changed": changed, "sdf": icarus_sdf, "differences": (drift, rewritten, by_arc), "lift": lift,
            "arcs": len(icarus_delays), "delays": icarus_delays, "releases": released}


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
    timing = time_design(liberty_path, netlist, folder, cells, hand)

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
    releases = timing["releases"]
    release_text = ", ".join(f"{check['transition']} {check['delay'] * 1e3:.3f} ps" for check in releases
                             if check["instance"] == releases[0]["instance"])
    release_error = max(abs(check["delay"] - check["table"]) for check in releases)
    total, done, _ = timing["counts"]
    changed = timing["changed"]
    drift, rewritten, by_arc = timing["differences"]
    held = ""
    if timing["lift"] is not None:
        lift, base = timing["lift"]
        held = (f", each arc of a split pin pair held to the slowest group of its sense and edge, at most "
                f"{lift / base:.1%} above its own group ({lift * 1e3:.3f} ps on {base * 1e3:.3f} ps)")
    return (f"{Path(liberty_path).name}: {cell_text}; {compared} vectors equal; worst arrival "
            f"{timing['worst'] * 1e3:.3f} ps; {done} of {total} cell arcs annotated from its own SDF "
            f"({timing['split']} of them in split pin pairs), the rest three-state enable and disable, and "
            f"{timing['icarus_counts'][1]} from the SDF for Icarus; arrivals with its own SDF within "
            f"{drift * 1e3:.3f} ps of the Liberty's, and with the SDF for Icarus within {rewritten * 1e6:.0f} fs of "
            f"those; {timing['arcs']} arc delays at min and max with the SDF for Icarus within {by_arc * 1e6:.0f} fs "
            f"of its own{held}; {changed['pairs']} split pin pairs as edge IOPATHs, {changed['releases']} "
            f"three-state IOPATHs with six values, {changed['interconnects']} zero INTERCONNECTs left out; "
            f"{annotated} vectors equal in Icarus with the SDF at a {STEP_NS:g} ns step; {hand} {hand_text}; "
            f"{releases[0]['instance']} release {release_text}, within {release_error * 1e6:.0f} fs of the disable "
            f"tables")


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
