import itertools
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
    """A Liberty function as logic's tree, every pin of it an input of the cell."""
    try:
        tree = logic.tree(text)
        strays = sorted(set(logic.names(text)) - set(inputs))
    except logic.FunctionError as error:
        raise VerilogError(str(error)) from None
    if strays:
        raise VerilogError(f"{text!r}: {strays[0]} is not an input of the cell")
    return tree


def expression(function, inputs, operand=False):
    """A Liberty function in Verilog over the given input pins. As an operand, a binary expression is put in
    parentheses."""
    tree = _tree(function, set(inputs))
    return logic.verilog(tree, "operand" if operand else None)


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
    """The specify lines of one output, in the order of its timing groups.

    A pin pair split into groups by side state gets two paths for each group, one for each input edge, each
    under the group's sdf_cond and holding the group's own delays. Icarus Verilog 13 does not
    read COND and matches an SDF IOPATH to a path by its pins and edge alone, so the edge lets an SDF written
    by input edge reach these paths, and the condition lets one written by sdf_cond reach them in a simulator
    that reads COND.
    """
    lines = []
    enables = {}
    combinational = {}
    for timing in output.all("timing"):
        related = timing.attr("related_pin")
        timing_type = timing.attr("timing_type", "combinational")
        sense = timing.attr("timing_sense")
        rise = _table(timing, "cell_rise", cell.name, output.name)
        fall = _table(timing, "cell_fall", cell.name, output.name)
        if timing_type == "combinational":
            if sense not in SENSES:
                raise VerilogError(f"{cell.name}: {output.name} from {related} has timing_sense {sense!r}")
            groups = combinational.setdefault(related, [])
            condition = _condition(cell, output.name, timing)
            if any((sense, condition) == (other, other_condition) for other, *_, other_condition in groups):
                raise VerilogError(f"{cell.name}: {output.name} from {related} has two {sense} groups"
                                   + (f" under {condition}" if condition else ""))
            groups.append((sense, rise, fall, condition))
        elif timing_type in ("three_state_enable", "three_state_disable"):
            enables.setdefault(related, {})[timing_type] = (rise, fall)
        else:
            raise VerilogError(f"{cell.name}: {output.name} from {related} is a {timing_type} arc")

    for related, groups in combinational.items():
        if len(groups) == 1:
            sense, rise, fall, _ = groups[0]
            lines.append(f"({related} {SENSES[sense]} {output.name}) = {_delays((rise, fall))};")
            continue
        for sense, rise, fall, condition in groups:
            if condition is None:
                raise VerilogError(f"{cell.name}: {output.name} from {related} has {len(groups)} groups, and a "
                                   f"{sense} one has no when")
            lines += [f"if ({condition}) ({edge} {related} => ({output.name} : {related})) = "
                      f"{_delays((rise, fall))};" for edge in ("posedge", "negedge")]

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


def _condition(cell, output, timing):
    """A group's sdf_cond, which must say what its when says; None for a group without either."""
    when, condition = timing.attr("when"), timing.attr("sdf_cond")
    if when is None and condition is None:
        return None
    where = f"{cell.name}: {output} from {timing.attr('related_pin')} ({timing.attr('timing_sense')})"
    if when is None or condition is None:
        raise VerilogError(f"{where} has {'sdf_cond' if when is None else 'when'} without "
                           f"{'when' if when is None else 'sdf_cond'}")
    inputs = [pin.name for pin in cell.all("pin") if pin.attr("direction") == "input"]

    # the verilog condition in liberty's operators, to compare the two over every state
    said, written = _tree(when, inputs), _tree(condition.replace("~", "!"), inputs)
    names = sorted(set(logic.names(when)) | set(logic.names(condition.replace("~", "!"))))
    for values in itertools.product((0, 1), repeat=len(names)):
        pins = dict(zip(names, values))
        if logic.evaluate(said, pins) != logic.evaluate(written, pins):
            raise VerilogError(f"{where}: sdf_cond {condition!r} and when {when!r} differ at "
                               f"{', '.join(f'{name}={value}' for name, value in pins.items())}")
    return condition


def _constraint(timing, kind, cell, pin):
    """A setup, hold or pulse-width table at SLEW_NS on each of its axes, clock and data alike."""
    table = timing.one(kind)
    where = f"{cell}: the {timing.attr('timing_type')} {kind} of {pin}"
    if table is None or table.attr("index_1") is None or table.attr("values") is None:
        raise VerilogError(f"{where} is missing")
    axes = [liberty.numbers(table.attr("index_1")[0])]
    if table.attr("index_2") is not None:
        axes.append(liberty.numbers(table.attr("index_2")[0]))
    rows = [liberty.numbers(row) for row in table.attr("values")]
    values = rows if len(axes) == 2 else rows[0] if len(rows) == 1 else None
    if values is None:
        raise VerilogError(f"{where} has one axis and {len(rows)} rows")
    if not all(axis[0] <= SLEW_NS <= axis[-1] for axis in axes):
        raise VerilogError(f"{where} does not span {SLEW_NS} ns")
    try:
        return grid.interpolate(axes, values, (SLEW_NS,) * len(axes))
    except ValueError as error:
        raise VerilogError(f"{where}: {error}") from None


def _cofactor(node, pin, value):
    """The tree with pin set to value, constants folded."""
    kind = node[0]
    if kind == "pin":
        return ("const", value) if node[1] == pin else node
    if kind == "const":
        return node
    if kind == "not":
        inner = _cofactor(node[1], pin, value)
        return ("const", 1 - inner[1]) if inner[0] == "const" else ("not", inner)
    left, right = _cofactor(node[1], pin, value), _cofactor(node[2], pin, value)
    for one, other in ((left, right), (right, left)):
        if one[0] == "const":
            if kind == "&":
                return other if one[1] else one
            if kind == "|":
                return one if one[1] else other
            return ("not", other) if one[1] else other
    return (kind, left, right)


def _storage(cell, inputs):
    """(state, inverted state, clock edge, clock pin, next-state tree) of the cell's one ff group."""
    groups = [group for kind in ("ff", "latch", "statetable") for group in cell.all(kind)]
    if len(groups) != 1 or groups[0].kind != "ff":
        raise VerilogError(f"{cell.name}: only a cell with one ff group and no latch or statetable is modelled")
    ff = groups[0]
    for attribute in ("clear", "preset", "clear_preset_var1", "clear_preset_var2", "next_state", "clocked_on"):
        if attribute in ("next_state", "clocked_on") and ff.attr(attribute) is None:
            raise VerilogError(f"{cell.name}: its ff group has no {attribute}")
        if attribute not in ("next_state", "clocked_on") and ff.attr(attribute) is not None:
            raise VerilogError(f"{cell.name}: its ff group has a {attribute}, which is not modelled")
    if len(ff.args) != 2:
        raise VerilogError(f"{cell.name}: its ff group names {len(ff.args)} state variables, not two")
    clock = _tree(ff.attr("clocked_on"), set(inputs))
    if clock[0] == "pin":
        edge, pin = "posedge", clock[1]
    elif clock[0] == "not" and clock[1][0] == "pin":
        edge, pin = "negedge", clock[1][1]
    else:
        raise VerilogError(f"{cell.name}: clocked_on {ff.attr('clocked_on')!r} is not one pin or its inverse")
    return ff.args[0], ff.args[1], edge, pin, _tree(ff.attr("next_state"), set(inputs))


def _checks(cell, inputs, clock, edge, next_state):
    """The wires that enable each data pin's checks and the specify lines of its setup, hold and width."""
    wires, lines = [], []
    for pin in cell.all("pin"):
        limits = {}
        for timing in pin.all("timing"):
            timing_type = timing.attr("timing_type")
            if timing_type not in ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                                   "min_pulse_width"):
                continue
            if timing.attr("related_pin") != clock:
                raise VerilogError(f"{cell.name}: the {timing_type} of {pin.name} is related to "
                                   f"{timing.attr('related_pin')}, not the clock {clock}")
            if timing_type.endswith("_falling") != (edge == "negedge"):
                raise VerilogError(f"{cell.name}: {pin.name} has a {timing_type} check on a {edge} clock")
            for kind in ("rise_constraint", "fall_constraint"):
                if timing.one(kind) is not None:
                    limits[timing_type.split("_")[0], kind.split("_")[0]] = _constraint(timing, kind, cell.name,
                                                                                       pin.name)
        if not limits:
            continue
        if pin.name == clock:
            for (kind, sense), value in limits.items():
                if kind != "min":
                    raise VerilogError(f"{cell.name}: the clock {clock} has a {kind} check")
                lines.append(f"$width({'posedge' if sense == 'rise' else 'negedge'} {clock}, {value:.3f});")
            continue
        if pin.name not in inputs:
            raise VerilogError(f"{cell.name}: {pin.name} has a check and is not an input")
        for sense in ("rise", "fall"):
            if ("setup", sense) not in limits or ("hold", sense) not in limits:
                raise VerilogError(f"{cell.name}: {pin.name} has no setup and hold for a {sense} of its own")
        # a data pin is checked where the next state depends on it
        enable = f"{pin.name}_checked"
        condition = ("^", _cofactor(next_state, pin.name, 1), _cofactor(next_state, pin.name, 0))
        wires.append(f"    wire {enable} = {logic.verilog(condition)};")
        for sense, data_edge in (("rise", "posedge"), ("fall", "negedge")):
            lines.append(f"$setuphold({edge} {clock}, {data_edge} {pin.name} &&& {enable}, "
                         f"{limits['setup', sense]:.3f}, {limits['hold', sense]:.3f});")
    return wires, lines


def _head(cell, first_line, entry, inputs, outputs):
    """The first lines of a model: what wrote it, which table entry each value is, and its ports.

    Supply pins are left out, as gate-level netlists leave them unconnected.
    """
    ports = [pin.name for pin in outputs] + inputs
    lines = [f"// {first_line}", f"// {entry}", "", "`timescale 1ns / 1ps", "",
             f"module {cell.name} ({', '.join(ports)});", ""]
    return lines + [f"    output {pin.name};" for pin in outputs] + [f"    input {name};" for name in inputs]


def _storage_model(cell, first_line, inputs, outputs):
    state, inverted, edge, clock, next_state = _storage(cell, inputs)
    lines = _head(cell, first_line, f"each specify delay is the cell's fresh table at {SLEW_NS} ns input slew and "
                  f"{LOAD_PF} pF, and each check its fresh table at {SLEW_NS} ns on every axis, read by interpolation",
                  inputs, outputs)
    lines += ["", f"    reg {state};", f"    wire {inverted} = ~{state};",
              f"    always @({edge} {clock}) {state} <= {logic.verilog(next_state)};"]
    for pin in outputs:
        function = pin.attr("function")
        if function is None:
            raise VerilogError(f"{cell.name}: {pin.name} has no function")
        lines.append(f"    assign {pin.name} = {expression(function, inputs + [state, inverted])};")
    # icarus 13 warns that it does not support timing checks, once for each, so it does not read them
    wires, checks = _checks(cell, inputs, clock, edge, next_state)
    lines += ["", "`ifndef __ICARUS__"] + wires + ["`endif", "", "    specify"]
    for pin in outputs:
        for timing in pin.all("timing"):
            wanted = "rising_edge" if edge == "posedge" else "falling_edge"
            if timing.attr("timing_type") != wanted or timing.attr("related_pin") != clock:
                raise VerilogError(f"{cell.name}: {pin.name} from {timing.attr('related_pin')} is a "
                                   f"{timing.attr('timing_type')} arc, not the {wanted} of {clock}")
            rise = _table(timing, "cell_rise", cell.name, pin.name)
            fall = _table(timing, "cell_fall", cell.name, pin.name)
            lines.append(f"        ({edge} {clock} => ({pin.name} : {clock})) = {_delays((rise, fall))};")
    lines += ["`ifndef __ICARUS__"] + [f"        {line}" for line in checks] + ["`endif"]
    lines += ["    endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def model(cell, first_line):
    """The Verilog text of one Liberty cell group."""
    pins = cell.all("pin")
    inputs = [pin.name for pin in pins if pin.attr("direction") == "input"]
    outputs = [pin for pin in pins if pin.attr("direction") == "output"]
    strays = [pin.name for pin in pins if pin.attr("direction") not in ("input", "output")]
    if strays:
        raise VerilogError(f"{cell.name}: pin {strays[0]} is neither an input nor an output")
    if not outputs:
        raise VerilogError(f"{cell.name}: no output pin")
    if any(cell.all(kind) for kind in ("ff", "latch", "statetable")):
        return _storage_model(cell, first_line, inputs, outputs)
    lines = _head(cell, first_line, f"each specify delay is the cell's fresh table at {SLEW_NS} ns input slew and "
                  f"{LOAD_PF} pF, read by bilinear interpolation", inputs, outputs)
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

