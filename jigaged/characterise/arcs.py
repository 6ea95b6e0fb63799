import itertools
from dataclasses import dataclass, field

from .. import kit, liberty, logic, netlist


class CharacteriseError(RuntimeError):
    pass


COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
EDGES = ("rise", "fall")


@dataclass
class Arc:
    output: str
    pin: str
    sense: str
    timing_type: str
    states: list

    @property
    def key(self):
        return self.output, self.pin, self.timing_type


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: dict
    arcs: list
    axes: dict
    group: liberty.Group = field(repr=False)
    three_state: dict = field(default_factory=dict)

    def arc(self, output, pin, timing_type):
        return next(arc for arc in self.arcs if arc.key == (output, pin, timing_type))


def _axes(cell_group):
    """{output: (slews, loads)} of the cell's tables, one pair an output."""
    found = {}
    for pin in cell_group.all("pin"):
        axes = set()
        for timing in pin.all("timing"):
            for table in timing.groups:
                if table.attr("index_1") is None:
                    continue
                axes.add((tuple(liberty.numbers(table.attr("index_1")[0])),
                          tuple(liberty.numbers(table.attr("index_2")[0]))))
        if len(axes) > 1:
            raise CharacteriseError(f"{cell_group.name}: expected one pair of table axes on {pin.name}, "
                                    f"found {len(axes)}")
        if axes:
            slews, loads = axes.pop()
            found[pin.name] = (list(slews), list(loads))
    return found


def _assignments(names):
    return [dict(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def _driven(three_state, state):
    return three_state is None or not logic.compile_function(three_state)(state)


def _states(name, output, function, three_state, pin, timing_type, inputs):
    """Sensitising side states of one arc with the sense of each."""
    if timing_type == COMBINATIONAL:
        return [(state, sense) for state, sense in logic.side_states(function, pin, inputs)
                if _driven(three_state, {**state, pin: 0}) and _driven(three_state, {**state, pin: 1})]
    if timing_type not in (ENABLE, DISABLE):
        raise CharacteriseError(f"{name}: timing_type {timing_type} is not characterised in this release")
    if three_state is None:
        raise CharacteriseError(f"{name}: {pin} to {output} is {timing_type}, and {output} has no three_state")

    # enabling is the edge that leaves the output driven, disabling the one that releases it
    states = []
    for state in _assignments([other for other in inputs if other != pin]):
        low, high = _driven(three_state, {**state, pin: 0}), _driven(three_state, {**state, pin: 1})
        if low != high:
            rising_drives = high
            positive = rising_drives if timing_type == ENABLE else not rising_drives
            states.append((state, "positive_unate" if positive else "negative_unate"))
    return states


def read_cell(name, netlist_path, library=None, axes=None):
    """Pins, functions and arcs from the shipped tt Liberty; axes from it unless given.

    A non-unate arc that the Liberty splits into a positive and a negative timing group is read as one arc.
    """
    library = library or liberty.read(kit.tt_liberty(), [name])
    group = library.one("cell", name)
    if group is None:
        raise CharacteriseError(f"{name}: not in the Liberty")
    for kind in ("ff", "latch", "statetable"):
        if group.one(kind) is not None:
            raise CharacteriseError(f"{name}: sequential cells are not characterised in this release")
    inputs = [pin.name for pin in group.all("pin") if pin.attr("direction") == "input"]
    outputs = {pin.name: pin.attr("function") for pin in group.all("pin") if pin.attr("direction") == "output"}
    three_state = {pin.name: pin.attr("three_state") for pin in group.all("pin")
                   if pin.attr("direction") == "output" and pin.attr("three_state") is not None}

    senses = {}
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            key = (pin.name, timing.attr("related_pin"), timing.attr("timing_type", COMBINATIONAL))
            senses.setdefault(key, []).append(timing.attr("timing_sense"))
    arcs = []
    for (output, related, timing_type), listed in senses.items():
        states = _states(name, output, outputs[output], three_state.get(output), related, timing_type, inputs)
        if not states:
            raise CharacteriseError(f"{name}: {related} to {output} has no sensitising side state")
        found = {sense for _, sense in states}
        sense = found.pop() if len(found) == 1 else "non_unate"
        split = len(listed) == 2 and set(listed) == {"positive_unate", "negative_unate"}
        if not (listed == [sense] or (split and sense == "non_unate")):
            raise CharacteriseError(f"{name}: {related} to {output} ({timing_type}) is {sense} by its function, "
                                    f"{' and '.join(listed)} in the Liberty")
        arcs.append(Arc(output, related, sense, timing_type, states))
    subckt = netlist.read(netlist_path, name)
    axes = axes or _axes(group)
    missing = sorted({arc.output for arc in arcs} - set(axes))
    if missing:
        raise CharacteriseError(f"{name}: no table axes for {', '.join(missing)}")
    return Cell(name, subckt.ports, inputs, outputs, arcs, axes, group, three_state)


def _state_name(state):
    return ",".join(f"{pin}={value}" for pin, value in sorted(state.items())) or "-"


def input_edges(cell, arc, state):
    """Input edges that exercise the arc in a side state: both for a combinational arc, else the one that
    drives or releases the output."""
    if arc.timing_type == COMBINATIONAL:
        return EDGES
    three_state = cell.three_state[arc.output]
    rising_drives = _driven(three_state, {**state, arc.pin: 1})
    wanted = rising_drives if arc.timing_type == ENABLE else not rising_drives
    return ("rise",) if wanted else ("fall",)


def _output_edge(cell, arc, state, input_edge):
    """Liberty's edge of the output: a disable arc's rise is 0 to Z and its fall 1 to Z."""
    function = logic.compile_function(cell.outputs[arc.output])
    if arc.timing_type == DISABLE:
        return "fall" if function({**state, arc.pin: int(input_edge == "fall")}) else "rise"
    return "rise" if function({**state, arc.pin: int(input_edge == "rise")}) else "fall"


def arc_id(arc, state, input_edge, slew, load):
    return ("arc", arc.output, arc.pin, arc.timing_type, _state_name(state), input_edge, slew, load)


def capacitance_id(pin, state, input_edge):
    return ("capacitance", pin, _state_name(state), input_edge)


def capacitance_ids(cell):
    """Every input in every state of the others, and a three-state output in every state that releases it."""
    ids = []
    for pin in cell.inputs:
        for state in _assignments([other for other in cell.inputs if other != pin]):
            ids.extend(capacitance_id(pin, state, input_edge) for input_edge in EDGES)
    for output, three_state in cell.three_state.items():
        for state in _assignments(cell.inputs):
            if not _driven(three_state, state):
                ids.extend(capacitance_id(output, state, input_edge) for input_edge in EDGES)
    return ids
