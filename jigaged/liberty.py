import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import ExceptionWithLineNum, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, WithUnit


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


def _text(value):
    if isinstance(value, list):
        return [_text(item) for item in value]
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value
    if isinstance(value, WithUnit):
        return _text(value.value) + value.unit

    # liberty-parser turns unquoted numbers into int or float, so they come back as Python prints them (1.8)
    return str(value)


def _group(node):
    attrs = [("define", [item.attribute_name, item.group_name, item.attribute_type]) for item in node.defines]
    attrs += [(item.name, _text(item.value)) for item in node.attributes]
    return Group(node.group_name, _text(node.args), attrs, [_group(child) for child in node.groups])


def _cause(error):
    if isinstance(error, UnexpectedToken) and error.actual is not None:
        expected = error.expected if isinstance(error.expected, str) else repr("".join(error.expected))
        return f"expected {expected}, found {''.join(error.actual)!r}"
    if isinstance(error, (UnexpectedToken, UnexpectedEndOfFile)):
        return "unexpected end of the text"
    return str(error) or type(error).__name__


def parse(text, source="", line=1):
    """The one top group of Liberty text. Source and line place an error in the file the text was cut from."""
    place = f"{source}: " if source else ""
    try:
        tops = parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{place}line {line + error.line_num}: {_cause(error.e)}") from None
    if len(tops) != 1:
        raise LibertyError(f"{place}{len(tops)} top groups, expected one")
    return _group(tops[0])


def numbers(text):
    return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]


def _cell_block(text, name, path):
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
    if match is None:
        raise LibertyError(f"{path}: cell {name} is not in the library")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return match.start(), text[match.start():position + 1]
    raise LibertyError(f"{path}: cell {name} is not closed")


def cell_names(path):
    """Names of the cells of a Liberty file, in their order."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return re.findall(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', path.read_text(), re.M)


def read(path, cells):
    """The library group with only its header and the named cells, parsed."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    header = text[:first.start()] if first else text.rstrip().rstrip("}")
    blocks = [_cell_block(text, name, path) for name in cells]

    # each block is parsed on its own, so that an error gives its line in the file
    library = parse(header + "\n}\n", path)
    for start, block in blocks:
        library.groups.append(parse(block, path, text.count("\n", 0, start) + 1))
    return library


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
PIN_ATTRIBUTES = ("direction", "clock", "nextstate_type", "function", "three_state", "power_down_function",
                  "related_ground_pin", "related_power_pin")
TABLE_KINDS = {("rise", "delay"): "cell_rise", ("rise", "slew"): "rise_transition",
               ("fall", "delay"): "cell_fall", ("fall", "slew"): "fall_transition"}


def _row(values):
    return '"' + ", ".join(f"{value:.10f}" for value in values) + '"'


def _values(rows, pad):
    separator = ", \\\n" + pad + "           "
    return f"{pad}    values(" + separator.join(_row(row) for row in rows) + ");"


def _table(kind, template, slews, loads, values, pad):
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}    index_1({_row(slews)});",
            f"{pad}    index_2({_row(loads)});",
            _values(values, pad),
            f"{pad}}}"]


def _template_name(slews, loads):
    return f"del_1_{len(slews)}_{len(loads)}"


def _constraint_template(shape):
    return f"constraint_{shape[0]}_0_1" if len(shape) == 1 else f"vio_{shape[0]}_{shape[1]}_1"


def _constraint_table(cell_name, key, axes, values):
    """The constraint's axes and its values as rows, checked against each other."""
    values = np.asarray(values, dtype=float)
    if len(axes) not in (1, 2) or values.shape != tuple(len(axis) for axis in axes):
        raise LibertyError(f"{cell_name}: {'/'.join(key)} holds {values.shape} values on axes of "
                           f"{' by '.join(str(len(axis)) for axis in axes)}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{cell_name}: {'/'.join(key)} holds a value that is not finite")
    if any(np.any(np.diff(np.asarray(axis, dtype=float)) <= 0) for axis in axes):
        raise LibertyError(f"{cell_name}: the axes of {'/'.join(key)} do not increase")
    return [list(axis) for axis in axes], (values.reshape(1, -1) if len(axes) == 1 else values)


def _clock_pin(group):
    clocks = [pin.name for pin in group.all("pin") if pin.attr("clock") == "true"]
    if len(clocks) != 1:
        raise LibertyError(f"{group.name}: constraints need one clock pin, the cell has {len(clocks)}")
    return clocks[0]


def _constraint_groups(group, constraints, pin, pad):
    """Timing groups of one pin's constraints, in the order they were given."""
    lines = []
    timing_types = list(dict.fromkeys(timing_type for owner, timing_type, _ in constraints if owner == pin))
    for timing_type in timing_types:
        lines += [f"{pad}timing () {{", f'{pad}    related_pin : "{_clock_pin(group)}";',
                  f'{pad}    timing_type : "{timing_type}";']
        for edge in ("rise", "fall"):
            key = (pin, timing_type, edge)
            if key not in constraints:
                continue
            axes, rows = _constraint_table(group.name, key, *constraints[key])
            inner = pad + "    "
            template = _constraint_template([len(axis) for axis in axes])
            lines.append(f'{inner}{edge}_constraint ("{template}") {{')
            lines += [f"{inner}    index_{number}({_row(axis)});" for number, axis in enumerate(axes, 1)]
            lines += [_values(rows, inner), f"{inner}}}"]
        lines.append(f"{pad}}}")
    return lines


def sdf_condition(when):
    """A when condition, a sum of products of pins and their negations, in Verilog's operators.

    It is written flat, because OpenSTA 3.1.0 does not match a COND whose parenthesised term holds a blank to
    the group's sdf_cond when it reads its own SDF back.
    """
    products = []
    for product in when.split("|"):
        literals = [literal.strip() for literal in product.split("&")]
        if not all(re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", literal) for literal in literals):
            raise LibertyError(f"when {when!r} is not a sum of products of pins")
        products.append(" & ".join(literal.replace("!", "~") for literal in literals))
    return " | ".join(products)


def library_text(name, comment, header, cells):
    """Liberty text: the shipped header's units, conditions and thresholds, and the given cells.

    comment: the lines of the opening comment, the generator first.
    cells: [(kit cell group, {output: (slews, loads)},
             {(output, pin, timing_type, sense, when, edge): (delay, slew)},
             {pin: (c, rise, fall)}, [(output, pin, timing_type, sense, when)],
             {(pin, timing_type, edge): (axes, values)})]
    The loads are the index as written, which for a three-state output holds its own capacitance. A timing group
    with a when condition (Liberty text) carries it and its sdf_cond, the same condition in Verilog. The
    constraints may be left off a cell that has none. Their axes are (clock slews, data slews) or (clock slews,),
    and their values are in ns with one row a clock slew.
    """
    if any("*/" in line for line in comment):
        raise LibertyError("a comment line holds '*/'")
    cells = [tuple(cell) if len(cell) == 6 else (*cell, {}) for cell in cells]
    for group, *_, constraints in cells:
        pins = {pin.name for pin in group.all("pin")}
        strays = sorted({pin for pin, _, _ in constraints} - pins)
        if strays:
            raise LibertyError(f"{group.name}: constraints on {', '.join(strays)}, which is not a pin of the cell")

    lines = ["/* " + "\n   ".join(comment) + " */", f'library ("{name}") {{']
    for key, value in header.attrs:
        if key in HEADER_ATTRIBUTES:
            if isinstance(value, list):
                lines.append(f"    {key}(" + ", ".join(_quoted(item) for item in value) + ");")
            else:
                lines.append(f"    {key} : {_quoted(value)};")
    lines.extend("    " + line for line in dump(header.one("operating_conditions")).split("\n"))

    # templates
    shapes = sorted({(len(slews), len(loads)) for _, axes, *_ in cells for slews, loads in axes.values()})
    for rows, columns in shapes:
        lines += [f'    lu_table_template ("del_1_{rows}_{columns}") {{',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1({_row(range(1, rows + 1))});',
                  f'        index_2({_row(range(1, columns + 1))});',
                  "    }"]
    constraint_axes = [axes for *_, constraints in cells for axes, _ in constraints.values()]
    constraint_shapes = {tuple(len(axis) for axis in axes) for axes in constraint_axes}
    for shape in sorted(constraint_shapes, key=lambda shape: (-len(shape), shape)):
        lines += [f'    lu_table_template ("{_constraint_template(shape)}") {{',
                  '        variable_1 : "related_pin_transition";']
        if len(shape) == 2:
            lines.append('        variable_2 : "constrained_pin_transition";')
        lines += [f'        index_{number}({_row(range(1, size + 1))});' for number, size in enumerate(shape, 1)]
        lines.append("    }")

    # the input edge is a straight ramp over slew/0.6 from rail to rail
    all_slews = {slew for _, axes, *_ in cells for slews, _ in axes.values() for slew in slews}
    all_slews = sorted(all_slews | {float(slew) for axes in constraint_axes for axis in axes for slew in axis})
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

    for group, axes, tables, capacitances, timings, constraints in cells:
        pad = "        "
        widest = max(max(slews) for slews, _ in axes.values())
        widest = max([widest] + [max(axis) for axes_of, _ in constraints.values() for axis in axes_of])
        lines += ["", f'    cell ("{group.name}") {{',
                  f"{pad}area : {_quoted(float(group.attr('area')))};",
                  f"{pad}cell_footprint : {_quoted(group.attr('cell_footprint'))};",
                  f'{pad}driver_waveform_fall : "ramp";',
                  f'{pad}driver_waveform_rise : "ramp";']
        for kind in ("ff", "latch", "statetable"):
            for storage in group.all(kind):
                lines.extend(pad + line for line in dump(storage).split("\n"))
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
                          f"{inner}fall_capacitance : {fall:.10f};"]
            if pin.attr("direction") == "input":
                lines.append(f"{inner}max_transition : {widest:.10f};")
            lines += _constraint_groups(group, constraints, pin.name, inner)
            if pin.attr("direction") == "output":
                slews, loads = axes[pin.name]
                lines.append(f"{inner}max_capacitance : {max(loads):.10f};")
                lines.append(f"{inner}max_transition : {max(slews):.10f};")
                template = _template_name(slews, loads)
                for output, related, timing_type, sense, when in timings:
                    if output != pin.name:
                        continue
                    lines += [f"{inner}timing () {{", f'{inner}    related_pin : "{related}";']
                    if when is not None:
                        lines += [f'{inner}    sdf_cond : "{sdf_condition(when)}";', f'{inner}    when : "{when}";']
                    lines += [f'{inner}    timing_sense : "{sense}";', f'{inner}    timing_type : "{timing_type}";']
                    for edge in ("rise", "fall"):
                        if (output, related, timing_type, sense, when, edge) not in tables:
                            continue
                        delay, transition = tables[output, related, timing_type, sense, when, edge]
                        lines += _table(TABLE_KINDS[edge, "delay"], template, slews, loads, delay, inner + "    ")

                        # a released output has no edge of its own, and OpenSTA wants a transition all the same
                        if timing_type == "three_state_disable":
                            lines += [f'{inner}    {TABLE_KINDS[edge, "slew"]} ("scalar") {{',
                                      f'{inner}        values("{0.0:.10f}");', f"{inner}    }}"]
                        else:
                            lines += _table(TABLE_KINDS[edge, "slew"], template, slews, loads, transition,
                                            inner + "    ")
                    lines.append(f"{inner}}}")
            lines.append(f"{pad}}}")

        # scan insertion reads the cell's plain flip-flop from its test_cell
        for test_cell in group.all("test_cell"):
            lines.extend(pad + line for line in dump(test_cell).split("\n"))
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"
