import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attr(self, name, default=None):
        for key, value in self.attrs:
            if key == name:
                return value
        return default

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or (group.args and group.args[0] == name)):
                return group
        return None

    @property
    def name(self):
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text):
    position = 0
    line = 1
    for match in _TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"line {line}: cannot read {text[position:match.start()][:20]!r}")
        position = match.end()
        token = match.group()
        line += token.count("\n")
        if token[0].isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n":
            continue
        yield token, line
    if position != len(text):
        raise LibertyError(f"line {line}: cannot read the end of the text")


def _value(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    tokens = list(_tokens(text))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError("unexpected end of the text")
        token, line = tokens[index]
        if expected is not None and token != expected:
            raise LibertyError(f"line {line}: expected {expected!r}, found {token!r}")
        index += 1
        return token

    def peek():
        return tokens[index][0] if index < len(tokens) else None

    def body(group):
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                value = _value(take())
                take(";")
                group.attrs.append((name, value))
                continue
            take("(")
            args = []
            while peek() != ")":
                token = take()
                if token != ",":
                    args.append(_value(token))
            take(")")
            if peek() == "{":
                take("{")
                child = Group(name, args)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                if peek() == ";":
                    take(";")
                group.attrs.append((name, args))

    take_kind = take()
    take("(")
    args = []
    while peek() != ")":
        token = take()
        if token != ",":
            args.append(_value(token))
    take(")")
    take("{")
    root = Group(take_kind, args)
    body(root)
    take("}")
    return root


def numbers(text):
    return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]


def _cell_block(text, name):
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
    if match is None:
        raise LibertyError(f"cell {name} is not in the library")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise LibertyError(f"cell {name} is not closed")


def read(path, cells):
    """The library group with only its header and the named cells, parsed."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    header = text[:first.start()] if first else text.rstrip().rstrip("}")
    blocks = [_cell_block(text, name) for name in cells]
    return parse(header + "\n".join(blocks) + "\n}\n")


def _format(value):
    if isinstance(value, float):
        return f"{value:.10f}"
    return str(value)


def _quoted(item):
    text = _format(item)
    return text if re.fullmatch(r"[-+0-9.eE]+", text) else f'"{text}"'


def dump(group, indent=0):
    pad = "    " * indent
    args = ", ".join(_quoted(arg) for arg in group.args)
    lines = [f"{pad}{group.kind} ({args}) {{"]
    for name, value in group.attrs:
        if isinstance(value, list):
            lines.append(f"{pad}    {name}(" + ", ".join(_quoted(item) for item in value) + ");")
        else:
            lines.append(f"{pad}    {name} : {_quoted(value)};")
    for child in group.groups:
        lines.extend(dump(child, indent + 1).split("\n"))
    lines.append(f"{pad}}}")
    return "\n".join(lines)


HEADER_ATTRIBUTES = (
    "technology", "delay_model", "bus_naming_style", "time_unit", "voltage_unit", "leakage_power_unit",
    "current_unit", "pulling_resistance_unit", "capacitive_load_unit", "default_fanout_load",
    "default_inout_pin_cap", "default_input_pin_cap", "default_max_transition", "default_output_pin_cap",
    "default_operating_conditions", "voltage_map", "input_threshold_pct_fall", "input_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
PIN_ATTRIBUTES = ("direction", "clock", "function", "power_down_function", "related_ground_pin",
                  "related_power_pin")
TABLE_KINDS = {("rise", "delay"): "cell_rise", ("rise", "slew"): "rise_transition",
               ("fall", "delay"): "cell_fall", ("fall", "slew"): "fall_transition"}


def _row(values):
    return '"' + ", ".join(f"{value:.10f}" for value in values) + '"'


def _table(kind, template, slews, loads, values, pad):
    lines = [f"{pad}{kind} (\"{template}\") {{",
             f"{pad}    index_1({_row(slews)});",
             f"{pad}    index_2({_row(loads)});"]
    separator = ", \\\n" + pad + "           "
    lines.append(f"{pad}    values(" + separator.join(_row(row) for row in values) + ");")
    lines.append(f"{pad}}}")
    return lines


def _template_name(slews, loads):
    return f"del_1_{len(slews)}_{len(loads)}"


def library_text(name, first_line, header, cells):
    """Liberty text: the shipped header's units, conditions and thresholds, and the given cells.

    cells: [(kit cell group, slews, loads, {(output, pin, edge): (delay, slew)}, {pin: (c, rise, fall)}, senses)]
    """
    lines = [f"/* {first_line} */", f'library ("{name}") {{']
    for key, value in header.attrs:
        if key in HEADER_ATTRIBUTES:
            if isinstance(value, list):
                lines.append(f"    {key}(" + ", ".join(_quoted(item) for item in value) + ");")
            else:
                lines.append(f"    {key} : {_quoted(value)};")
    lines.extend("    " + line for line in dump(header.one("operating_conditions")).split("\n"))

    shapes = sorted({(len(slews), len(loads)) for _, slews, loads, *_ in cells})
    for rows, columns in shapes:
        lines += [f'    lu_table_template ("del_1_{rows}_{columns}") {{',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1({_row(range(1, rows + 1))});',
                  f'        index_2({_row(range(1, columns + 1))});',
                  "    }"]

    # the input edge is a straight ramp over slew/0.6 from rail to rail
    all_slews = sorted({slew for _, slews, *_ in cells for slew in slews})
    lines += ['    lu_table_template ("driver_waveform_template") {',
              '        variable_1 : "input_net_transition";',
              '        variable_2 : "normalized_voltage";',
              f'        index_1({_row(range(1, len(all_slews) + 1))});',
              '        index_2("1, 2, 3");',
              "    }",
              '    normalized_driver_waveform ("driver_waveform_template") {',
              f"        index_1({_row(all_slews)});",
              '        index_2("0.0000000000, 0.5000000000, 1.0000000000");',
              '        driver_waveform_name : "ramp";',
              "        values(" + ", \\\n               ".join(_row((0, slew / 1.2, slew / 0.6)) for slew in all_slews)
              + ");",
              "    }"]

    for group, slews, loads, tables, capacitances, senses in cells:
        pad = "        "
        lines += ["", f'    cell ("{group.name}") {{',
                  f"{pad}area : {_quoted(float(group.attr('area')))};",
                  f"{pad}cell_footprint : {_quoted(group.attr('cell_footprint'))};",
                  f'{pad}driver_waveform_fall : "ramp";',
                  f'{pad}driver_waveform_rise : "ramp";']
        for pg_pin in group.all("pg_pin"):
            lines.extend(pad + line for line in dump(pg_pin).split("\n"))
        for pin in group.all("pin"):
            lines.append(f'{pad}pin ("{pin.name}") {{')
            inner = pad + "    "
            for key in PIN_ATTRIBUTES:
                if pin.attr(key) is not None:
                    lines.append(f"{inner}{key} : {_quoted(pin.attr(key))};")
            if pin.name in capacitances:
                total, rise, fall = capacitances[pin.name]
                lines += [f"{inner}capacitance : {total:.10f};", f"{inner}rise_capacitance : {rise:.10f};",
                          f"{inner}fall_capacitance : {fall:.10f};", f"{inner}max_transition : {max(slews):.10f};"]
            if pin.attr("direction") == "output":
                lines.append(f"{inner}max_capacitance : {max(loads):.10f};")
                lines.append(f"{inner}max_transition : {max(slews):.10f};")
                arcs = sorted({(output, related) for output, related, _ in tables if output == pin.name})
                for output, related in arcs:
                    lines += [f"{inner}timing () {{", f'{inner}    related_pin : "{related}";',
                              f'{inner}    timing_sense : "{senses[output, related]}";',
                              f'{inner}    timing_type : "combinational";']
                    template = _template_name(slews, loads)
                    for edge in ("rise", "fall"):
                        if (output, related, edge) not in tables:
                            continue
                        delay, transition = tables[output, related, edge]
                        lines += _table(TABLE_KINDS[edge, "delay"], template, slews, loads, delay, inner + "    ")
                        lines += _table(TABLE_KINDS[edge, "slew"], template, slews, loads, transition,
                                        inner + "    ")
                    lines.append(f"{inner}}}")
            lines.append(f"{pad}}}")
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"
