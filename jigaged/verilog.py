from pathlib import Path

from . import liberty, logic
from .characterise import grid
from .files import write_text

# every specify delay is read from its fresh table at one point: the kit's middle input slew (the fourth of its
# seven) and a load that lies inside the load axis of every output of the library
SLEW_NS = 0.122474
LOAD_PF = 0.01

SENSES = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


class VerilogError(ValueError):
    pass


def _tree(text, inputs):
    """A Liberty function as nested tuples: ("pin", name), ("const", 0 or 1), ("not", x), (op, left, right)."""
    try:
        tokens = logic._tokens(text)
    except logic.FunctionError as error:
        raise VerilogError(str(error)) from None
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if (kind, value) == ("op", "!"):
            take()
            return ("not", primary())
        if (kind, value) == ("op", "("):
            take()
            node = disjunction()
            if peek() != ("op", ")"):
                raise VerilogError(f"{text!r}: missing ')'")
            take()
        elif kind == "name":
            if value not in inputs:
                raise VerilogError(f"{text!r}: {value} is not an input of the cell")
            take()
            node = ("pin", value)
        elif kind == "const":
            take()
            node = ("const", value)
        else:
            raise VerilogError(f"{text!r}: unexpected {value!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def conjunction():
        node = primary()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif not (kind in ("name", "const") or (kind == "op" and value in "!(")):
                return node
            node = ("&", node, primary())

    def exclusive():
        node = conjunction()
        while peek() == ("op", "^"):
            take()
            node = ("^", node, conjunction())
        return node

    def disjunction():
        node = exclusive()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            node = ("|", node, exclusive())
        return node

    if not tokens:
        raise VerilogError("an empty function")
    tree = disjunction()
    if position != len(tokens):
        raise VerilogError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return tree


def _text(node, parent=None):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        return "~" + _text(node[1], kind)
    text = f"{_text(node[1], kind)} {kind} {_text(node[2], kind)}"
    return text if parent in (None, kind) else f"({text})"


def expression(function, inputs, operand=False):
    """A Liberty function in Verilog over the given input pins. As an operand, a binary expression is put in
    parentheses."""
    tree = _tree(function, set(inputs))
    return _text(tree, "operand" if operand else None)


def _table(timing, kind, cell, output):
    table = timing.one(kind)
    if table is None or table.attr("index_1") is None or table.attr("index_2") is None:
        raise VerilogError(f"{cell}: {output} from {timing.attr('related_pin')} "
                           f"({timing.attr('timing_type', 'combinational')}) has no {kind} table")
    slews = liberty.numbers(table.attr("index_1")[0])
    loads = liberty.numbers(table.attr("index_2")[0])
    values = [liberty.numbers(row) for row in table.attr("values")]
    if not slews[0] <= SLEW_NS <= slews[-1] or not loads[0] <= LOAD_PF <= loads[-1]:
        raise VerilogError(f"{cell}: the {kind} table of {output} from {timing.attr('related_pin')} does not "
                           f"span {SLEW_NS} ns and {LOAD_PF} pF")
    try:
        return grid.bilinear(slews, loads, values, SLEW_NS, LOAD_PF)
    except ValueError as error:
        raise VerilogError(f"{cell}: the {kind} table of {output} from {timing.attr('related_pin')}: "
                           f"{error}") from None


def _delays(values):
    return "(" + ", ".join(f"{value:.3f}" for value in values) + ")"


def _paths(cell, output):
    """The specify lines of one output, in the order of its timing groups."""
    lines = []
    enables = {}
    for timing in output.all("timing"):
        related = timing.attr("related_pin")
        timing_type = timing.attr("timing_type", "combinational")
        sense = timing.attr("timing_sense")
        rise = _table(timing, "cell_rise", cell.name, output.name)
        fall = _table(timing, "cell_fall", cell.name, output.name)
        if timing_type == "combinational":
            if sense not in SENSES:
                raise VerilogError(f"{cell.name}: {output.name} from {related} has timing_sense {sense!r}")
            lines.append(f"({related} {SENSES[sense]} {output.name}) = {_delays((rise, fall))};")
        elif timing_type in ("three_state_enable", "three_state_disable"):
            enables.setdefault(related, {})[timing_type] = (rise, fall)
        else:
            raise VerilogError(f"{cell.name}: {output.name} from {related} is a {timing_type} arc")

    # the enable pin drives one path of six delays (01, 10, 0z, z1, 1z, z0), and its 01 and 10 take the enable's
    # values, because the pin never moves the output between 0 and 1
    for related, arcs in enables.items():
        if set(arcs) != {"three_state_enable", "three_state_disable"}:
            missing = ({"three_state_enable", "three_state_disable"} - set(arcs)).pop()
            raise VerilogError(f"{cell.name}: {output.name} from {related} has no {missing} arc")
        (to_one, to_zero), (from_zero, from_one) = arcs["three_state_enable"], arcs["three_state_disable"]
        lines.append(f"({related} => {output.name}) = "
                     f"{_delays((to_one, to_zero, from_zero, to_one, from_one, to_zero))};")
    return lines


def model(cell, first_line):
    """The Verilog text of one Liberty cell group."""
    if any(cell.all(kind) for kind in ("ff", "latch", "statetable")):
        raise VerilogError(f"{cell.name}: cells with storage are not modelled")
    pins = cell.all("pin")
    inputs = [pin.name for pin in pins if pin.attr("direction") == "input"]
    outputs = [pin for pin in pins if pin.attr("direction") == "output"]
    strays = [pin.name for pin in pins if pin.attr("direction") not in ("input", "output")]
    if strays:
        raise VerilogError(f"{cell.name}: pin {strays[0]} is neither an input nor an output")
    if not outputs:
        raise VerilogError(f"{cell.name}: no output pin")
    # supply pins are left out, as gate-level netlists leave them unconnected
    ports = [pin.name for pin in outputs] + inputs
    lines = [f"// {first_line}",
             f"// each specify delay is the cell's fresh table at {SLEW_NS} ns input slew and {LOAD_PF} pF, "
             "read by bilinear interpolation",
             "",
             "`timescale 1ns / 1ps",
             "",
             f"module {cell.name} ({', '.join(ports)});",
             ""]
    lines += [f"    output {pin.name};" for pin in outputs]
    lines += [f"    input {name};" for name in inputs]
    lines.append("")

    for pin in outputs:
        function = pin.attr("function")
        if function is None:
            raise VerilogError(f"{cell.name}: {pin.name} has no function")
        value = expression(function, inputs)
        if pin.attr("three_state") is not None:
            value = f"{expression(pin.attr('three_state'), inputs, True)} ? 1'bz : {expression(function, inputs, True)}"
        lines.append(f"    assign {pin.name} = {value};")

    lines += ["", "    specify"]
    for pin in outputs:
        lines += [f"        {line}" for line in _paths(cell, pin)]
    lines += ["    endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def write(library_path, out, command, cells=None):
    """OUT/CELL.v of the given cells of a Liberty file, every cell unless given."""
    library_path = Path(library_path)
    names = list(cells) if cells else liberty.cell_names(library_path)
    if not names:
        raise VerilogError(f"{library_path}: no cell")
    library = liberty.read(library_path, names)
    first_line = f"generated by `{command}` (jigaged verilog) from {library_path}"
    texts = {name: model(library.one("cell", name), first_line) for name in names}
    return [write_text(Path(out) / f"{name}.v", text) for name, text in texts.items()]

