import re
from dataclasses import dataclass, field

from . import liberty


class SdfError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLOTS = rf"(?:{NUMBER})?:(?:{NUMBER})?:(?:{NUMBER})?"
TRIPLE = rf"\({SLOTS}\)"
NAME = r"[A-Za-z_][\w\[\]]*"
PIN = rf"{NAME}(?:/{NAME})*"
PORT = rf"(?:{NAME}|\((?:posedge|negedge) {NAME}\))"

HEADER = {"SDFVERSION": r'"[^"]*"', "DESIGN": r'"[^"]*"', "DATE": r'"[^"]*"', "VENDOR": r'"[^"]*"',
          "PROGRAM": r'"[^"]*"', "VERSION": r'"[^"]*"', "DIVIDER": r"[./]", "VOLTAGE": SLOTS,
          "PROCESS": r'"[^"]*"', "TEMPERATURE": SLOTS, "TIMESCALE": r"\d+(?:\.\d+)?\s*[munpf]?s"}
SENSES = ("positive_unate", "negative_unate")
THREE_STATE = ("three_state_enable", "three_state_disable")

# OpenSTA writes a rise and a fall triple, or one triple where the two are equal
IOPATH_VALUES = (1, 2)
INTERCONNECT_VALUES = (1, 2)


@dataclass
class Entry:
    kind: str
    source: str
    sink: str
    values: list
    line: int
    lines: list
    condition: str = None

    @property
    def edge(self):
        match = re.fullmatch(r"\((posedge|negedge) (\S+)\)", self.source)
        return match.group(1) if match else None

    @property
    def pin(self):
        match = re.fullmatch(r"\((?:posedge|negedge) (\S+)\)", self.source)
        return match.group(1) if match else self.source


@dataclass
class Cell:
    cell_type: str
    instance: str
    head: list
    entries: list = field(default_factory=list)
    tail: list = field(default_factory=list)


@dataclass
class DelayFile:
    head: list
    cells: list
    tail: list

    def text(self):
        lines = list(self.head)
        for cell in self.cells:
            lines += cell.head + [line for entry in cell.entries for line in entry.lines] + cell.tail
        return "\n".join(lines + self.tail)


class _Lines:
    def __init__(self, text, source):
        self.lines = text.split("\n")
        self.newline = self.lines[-1] == ""
        if self.newline:
            self.lines.pop()
        self.source = source
        self.index = 0

    def error(self, message, number=None):
        return SdfError(f"{self.source}: line {number or self.index}: {message}")

    def peek(self):
        return self.lines[self.index].strip() if self.index < len(self.lines) else None

    def take(self, pattern, what):
        if self.index >= len(self.lines):
            raise SdfError(f"{self.source}: the file ends where {what} should be")
        line = self.lines[self.index]
        self.index += 1
        match = re.fullmatch(pattern, line.strip())
        if match is None:
            raise self.error(f"cannot read '{line.strip()}', expected {what}")
        return line, match


def triples(text):
    """The value triples of an entry, each as written; anything between them fails."""
    found = re.findall(TRIPLE, text)
    if re.sub(TRIPLE, "", text).strip():
        raise SdfError(f"'{text.strip()}' is not a list of value triples")
    return found


def slots(triple):
    """The min, typ and max of a triple, None where a slot is empty."""
    return tuple(float(part) if part else None for part in triple[1:-1].split(":"))


def _path(lines, number, kind, rest, condition=None, raw=None, iopath_values=IOPATH_VALUES):
    match = re.fullmatch(rf"({PORT if kind == 'IOPATH' else PIN}) ({PIN}) (.*)", rest)
    if match is None:
        raise lines.error(f"cannot read the {kind} '{rest}'", number)
    try:
        values = triples(match.group(3))
    except SdfError as error:
        raise lines.error(str(error), number) from None
    allowed = iopath_values if kind == "IOPATH" else INTERCONNECT_VALUES
    if len(values) not in allowed:
        raise lines.error(f"{kind} {match.group(1)} {match.group(2)} has {len(values)} values, expected "
                          f"{' or '.join(map(str, allowed))}", number)
    return Entry(kind, match.group(1), match.group(2), values, number, raw, condition)


def _entry(lines, iopath_values):
    number = lines.index + 1
    line, match = lines.take(r"\((INTERCONNECT|IOPATH|COND) (.*)", "an INTERCONNECT, IOPATH or COND")
    kind, rest = match.groups()
    if kind != "COND":
        if not rest.endswith(")"):
            raise lines.error(f"the {kind} '{rest}' is not closed")
        return _path(lines, number, kind, rest[:-1], raw=[line], iopath_values=iopath_values)
    condition = rest.strip()
    if not condition or "IOPATH" in condition:
        raise lines.error(f"COND '{rest}' is not a condition on a line of its own")
    second, match = lines.take(r"\(IOPATH (.*)\)\)", "the IOPATH of a COND")
    return _path(lines, number, "IOPATH", match.group(1), condition, [line, second], iopath_values)


def parse(text, source="sdf", iopath_values=IOPATH_VALUES):
    """The delay file as OpenSTA's write_sdf lays it out, every line accounted for, each IOPATH with one of the
    counts of values in iopath_values."""
    lines = _Lines(text, source)
    head = [lines.take(r"\(DELAYFILE", "(DELAYFILE")[0]]
    header = set()
    while lines.peek() is not None and lines.peek() != "(CELL":
        line, match = lines.take(r"\((\w+) (.*)\)", "a header entry or (CELL")
        key, value = match.groups()
        if key not in HEADER or not re.fullmatch(HEADER[key], value):
            raise lines.error(f"cannot read the header entry '{line.strip()}'")
        if key in header:
            raise lines.error(f"a second {key}")
        header.add(key)
        head.append(line)

    cells = []
    while lines.peek() == "(CELL":
        cell_head = [lines.take(r"\(CELL", "(CELL")[0]]
        line, cell_type = lines.take(r'\(CELLTYPE "([^"]+)"\)', "(CELLTYPE")
        cell_head.append(line)
        line, instance = lines.take(rf"\(INSTANCE(?: ({PIN}))?\)", "(INSTANCE")
        cell_head.append(line)
        cell = Cell(cell_type.group(1), instance.group(1) or "", cell_head)
        cell.head += [lines.take(r"\(DELAY", "(DELAY")[0], lines.take(r"\(ABSOLUTE", "(ABSOLUTE")[0]]
        while lines.peek() not in (")", None):
            cell.entries.append(_entry(lines, iopath_values))
        cell.tail = [lines.take(r"\)", "the end of ABSOLUTE")[0], lines.take(r"\)", "the end of DELAY")[0],
                     lines.take(r"\)", "the end of CELL")[0]]
        cells.append(cell)

    tail = [lines.take(r"\)", "(CELL or the end of DELAYFILE")[0]]
    if lines.index < len(lines.lines):
        raise lines.error(f"cannot read '{lines.lines[lines.index].strip()}' after the end of DELAYFILE",
                          lines.index + 1)
    if lines.newline:
        tail.append("")
    if not cells:
        raise SdfError(f"{source}: no CELL")
    return DelayFile(head, cells, tail)


def _bare(condition):
    return re.sub(r"\s+", "", condition)


def split_pairs(liberty_path, cells=None):
    """{cell: {(input, output): {sdf_cond: sense}}} of every pin pair that the Liberty splits into timing groups by
    side state, positive_unate and negative_unate both among them."""
    names = list(cells) if cells else liberty.cell_names(liberty_path)
    library = liberty.read(liberty_path, names)
    pairs = {}
    for name in names:
        group = library.one("cell", name)
        for pin in group.all("pin"):
            timings = {}
            for timing in pin.all("timing"):
                if timing.attr("timing_type", "combinational") == "combinational":
                    timings.setdefault(timing.attr("related_pin"), []).append(timing)
            for related, found in timings.items():
                where = f"{liberty_path}: {name} {related} to {pin.name}"
                conditions = [timing.attr("sdf_cond") for timing in found]
                if len(found) == 1:
                    if conditions[0] is not None:
                        raise SdfError(f"{where} has an sdf_cond and one timing group")
                    continue
                senses = [timing.attr("timing_sense") for timing in found]
                if set(senses) != set(SENSES):
                    raise SdfError(f"{where} has groups of sense {' and '.join(sorted(set(map(str, senses))))}, "
                                   f"not positive_unate and negative_unate ones")
                if any(not condition or not condition.strip() for condition in conditions):
                    raise SdfError(f"{where} is split and a group has no sdf_cond")
                bare = [_bare(condition) for condition in conditions]
                doubled = next((condition for index, condition in enumerate(conditions)
                                if bare[index] in bare[:index]), None)
                if doubled is not None:
                    raise SdfError(f"{where} has the sdf_cond {doubled} in two groups")
                pairs.setdefault(name, {})[related, pin.name] = dict(zip(conditions, senses))
    return pairs


def three_state_pairs(liberty_path, cells=None):
    """{cell: {(input, output), ...}} of every pin pair that the Liberty gives a three_state_enable and a
    three_state_disable group."""
    names = list(cells) if cells else liberty.cell_names(liberty_path)
    library = liberty.read(liberty_path, names)
    pairs = {}
    for name in names:
        for pin in library.one("cell", name).all("pin"):
            types = {}
            for timing in pin.all("timing"):
                if timing.attr("timing_type") in THREE_STATE:
                    types.setdefault(timing.attr("related_pin"), []).append(timing.attr("timing_type"))
            for related, found in types.items():
                if sorted(found) != sorted(THREE_STATE):
                    raise SdfError(f"{liberty_path}: {name} {related} to {pin.name} has groups of type "
                                   f"{' and '.join(found)}, not a three_state_enable and a three_state_disable one")
                pairs.setdefault(name, set()).add((related, pin.name))
    return pairs


def _rise_fall(entry):
    return entry.values * 2 if len(entry.values) == 1 else entry.values


def _group(entry, conditions, cell, source):
    """The Liberty's sdf_cond of the group that a COND IOPATH belongs to."""
    for condition in conditions:
        if _bare(entry.condition) == _bare(condition):
            return condition
    raise SdfError(f"{source}: line {entry.line}: {cell.instance} COND {entry.condition} of {entry.source} to "
                   f"{entry.sink} is none of the Liberty's conditions ({', '.join(conditions)})")


def largest(values):
    """The slowest of several triples, min, typ and max each taken on its own and kept as written."""
    columns = zip(*(triple[1:-1].split(":") for triple in values))
    return "(" + ":".join(max(column, key=float) for column in columns) + ")"


def _edge_paths(found, conditions, cell, source):
    """The COND IOPATHs of one pin pair as one IOPATH for each input edge.

    Icarus applies an edge IOPATH to the paths of every group, so each of its slots holds the slowest group that
    can produce that output edge: a rising input gives the rise of the positive_unate groups and the fall of the
    negative_unate ones.
    """
    by_condition = {}
    for entry in found:
        if entry.edge is not None:
            raise SdfError(f"{source}: line {entry.line}: a COND IOPATH from the {entry.source} edge")
        condition = _group(entry, conditions, cell, source)
        if condition in by_condition:
            raise SdfError(f"{source}: line {entry.line}: {cell.instance} has two CONDs {condition} of "
                           f"{entry.source} to {entry.sink}")
        by_condition[condition] = entry
    first = found[0]
    missing = [condition for condition in conditions if condition not in by_condition]
    if missing:
        raise SdfError(f"{source}: line {first.line}: {cell.instance} {first.source} to {first.sink} has no COND "
                       f"{missing[0]} ({conditions[missing[0]]})")

    rise, fall = {}, {}
    for condition, entry in by_condition.items():
        values = _rise_fall(entry)
        rise.setdefault(conditions[condition], []).append(values[0])
        fall.setdefault(conditions[condition], []).append(values[1])
    indent = re.match(r"\s*", first.lines[0]).group(0)
    lines = [f"{indent}(IOPATH (posedge {first.source}) {first.sink} {largest(rise['positive_unate'])} "
             f"{largest(fall['negative_unate'])})",
             f"{indent}(IOPATH (negedge {first.source}) {first.sink} {largest(rise['negative_unate'])} "
             f"{largest(fall['positive_unate'])})"]
    return Entry("IOPATH", first.source, first.sink, [], first.line, lines)


def _iopath_lines(entry, values):
    indent = re.match(r"\s*", entry.lines[0]).group(0)
    return [f"{indent}(IOPATH {entry.source} {entry.sink} {' '.join(values)})"]


def _release(entry, releases, cell, source):
    """The enable IOPATH of a three-state pin pair with its six transitions, the release from 0 and from 1 taken
    from releases."""
    where = f"{source}: line {entry.line}: {cell.instance} {entry.source} to {entry.sink}"
    if entry.condition is not None or entry.edge is not None:
        raise SdfError(f"{where} is a three-state enable with a COND or an edge")
    found = releases.get(cell.instance, {}).get((entry.source, entry.sink))
    if found is None:
        raise SdfError(f"{where} is a three-state enable and has no release delays")
    zero, one = found
    for triple in (zero, one):
        if not re.fullmatch(TRIPLE, triple) or None in slots(triple):
            raise SdfError(f"{where}: cannot use the release delay '{triple}'")
    rise, fall = _rise_fall(entry)
    return _iopath_lines(entry, [rise, fall, zero, rise, one, fall])


def for_icarus(text, pairs, three_state, releases, source="sdf"):
    """OpenSTA's SDF as Icarus Verilog 13 can annotate it, and the counts of pin pairs, releases and interconnects
    changed.

    Icarus does not read COND, so the COND IOPATHs of a split pin pair (pairs, from split_pairs), one a group,
    become one IOPATH for each input edge, each rise and fall the slowest of the groups that give that edge.
    OpenSTA writes a three-state pin pair (three_state, from three_state_pairs) with the enable's rise and fall
    alone, which Icarus would spread over the release of the output too. That IOPATH therefore gets all six
    transitions, the release from 0 and from 1 taken from releases, {instance: {(input, output): (triple,
    triple)}}. A single triple stands for both rise and fall and is written as two. Icarus refuses every
    INTERCONNECT unless compiled with -ginterconnect, and even then cannot insert one from a bit of a vector port
    that feeds several loads, so the INTERCONNECTs are left out, each of which must be zero. Icarus also reads the
    typical slot of VOLTAGE and TEMPERATURE, which OpenSTA leaves empty even with -include_typ, so an empty typical
    slot there is filled from min and max where they agree.
    """
    delay_file = parse(text, source)
    for number, line in enumerate(delay_file.head, 1):
        match = re.fullmatch(rf"(\s*)\((VOLTAGE|TEMPERATURE) ({NUMBER})::({NUMBER})\)", line)
        if match is None:
            continue
        indent, key, low, high = match.groups()
        if float(low) != float(high):
            raise SdfError(f"{source}: line {number}: {key} {low}::{high} has no typical value to fill")
        delay_file.head[number - 1] = f"{indent}({key} {low}:{low}:{high})"

    rewritten = dropped = released = 0
    used = set()
    for cell in delay_file.cells:
        own = pairs.get(cell.cell_type, {})
        enables = three_state.get(cell.cell_type, set())
        kept, conditioned = [], {}
        for entry in cell.entries:
            if entry.kind == "INTERCONNECT":
                if any(value != 0 for triple in entry.values for value in slots(triple) if value is not None):
                    raise SdfError(f"{source}: line {entry.line}: INTERCONNECT {entry.source} {entry.sink} is not "
                                   f"zero, and Icarus cannot annotate it")
                dropped += 1
                continue
            if any(None in slots(triple) for triple in entry.values):
                raise SdfError(f"{source}: line {entry.line}: IOPATH {entry.source} {entry.sink} has an empty slot "
                               f"in {' '.join(entry.values)}; write the SDF with -include_typ")
            key = (entry.pin, entry.sink)
            if key in enables:
                if (cell.instance, key) in used:
                    raise SdfError(f"{source}: line {entry.line}: a second IOPATH {entry.source} {entry.sink} of "
                                   f"{cell.instance}")
                entry.lines = _release(entry, releases, cell, source)
                used.add((cell.instance, key))
                released += 1
                kept.append(entry)
                continue
            if entry.condition is None:
                if key in own:
                    raise SdfError(f"{source}: line {entry.line}: {cell.instance} {entry.source} to {entry.sink} is "
                                   f"split in the Liberty and has an IOPATH without COND")
                if len(entry.values) == 1:
                    entry.lines = _iopath_lines(entry, _rise_fall(entry))
                kept.append(entry)
                continue
            if key not in own:
                raise SdfError(f"{source}: line {entry.line}: {cell.instance} COND {entry.condition} on "
                               f"{entry.source} to {entry.sink}, which the Liberty of {cell.cell_type} does not split")
            if key not in conditioned:
                kept.append(key)
            conditioned.setdefault(key, []).append(entry)
        cell.entries = [_edge_paths(conditioned[item], own[item], cell, source) if isinstance(item, tuple) else item
                        for item in kept]
        rewritten += len(conditioned)

    stray = sorted({(instance, key) for instance, found in releases.items() for key in found} - used)
    if stray:
        instance, (input_pin, output) = stray[0]
        raise SdfError(f"{source}: release delays of {instance} {input_pin} to {output}, which has no three-state "
                       f"IOPATH")

    # a cell that held only interconnects, as the design's own does, has nothing left
    delay_file.cells = [cell for cell in delay_file.cells if cell.entries]
    if not delay_file.cells:
        raise SdfError(f"{source}: no IOPATH to annotate")
    return delay_file.text(), {"pairs": rewritten, "releases": released, "interconnects": dropped}
