import itertools
from dataclasses import dataclass, field

from .. import kit, liberty, logic, netlist


class CharacteriseError(RuntimeError):
    pass


COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
RISING_EDGE = "rising_edge"
CONSTRAINTS = ("setup_rising", "hold_rising", "min_pulse_width")
EDGES = ("rise", "fall")

# Liberty's nextstate_type of an input whose value is stored; an input without one is data
CARRIED = ("data", "scan_in")


@dataclass
class Arc:
    output: str
    pin: str
    sense: str
    timing_type: str
    states: list
    when: str = None

    @property
    def key(self):
        return self.output, self.pin, self.timing_type, self.sense, self.when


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
    clock: str = None
    next_state: str = None
    state_names: tuple = ()
    carried: list = field(default_factory=list)
    constraint_groups: list = field(default_factory=list)

    def arc(self, output, pin, timing_type, sense=None, when=None):
        """The arc of a pin pair and timing type, of the given sense and when condition where the pair is split."""
        found = [arc for arc in self.arcs if arc.key[:3] == (output, pin, timing_type)
                 and sense in (None, arc.sense) and when in (None, arc.when)]
        if len(found) != 1:
            raise CharacteriseError(f"{self.name}: {len(found)} {timing_type} arcs from {pin} to {output}"
                                    + (f" of sense {sense}" if sense else "") + (f" when {when}" if when else ""))
        return found[0]

    def arc_in(self, output, pin, timing_type, state_name):
        """The arc of a pin pair and timing type that holds the named side state."""
        for arc in self.arcs:
            if arc.key[:3] == (output, pin, timing_type) and any(_state_name(state) == state_name
                                                                   for state, _ in arc.states):
                return arc
        raise CharacteriseError(f"{self.name}: no {timing_type} arc from {pin} to {output} in state {state_name}")

    @property
    def data(self):
        """Inputs other than the clock."""
        return [pin for pin in self.inputs if pin != self.clock]

    def stored_after(self, state):
        """The value the clock edge stores from the data inputs."""
        return logic.compile_function(self.next_state)(state)

    def output_value(self, output, stored, state):
        return logic.compile_function(self.outputs[output])(
            {**state, self.state_names[0]: stored, self.state_names[1]: 1 - stored})


def _axes(cell_group):
    """{output: (slews, loads)} of the cell's tables, one pair an output.

    A three-state output's loads are those outside the cell: the kit indexes its tables by the total net
    capacitance, its own pin capacitance included, as OpenSTA reads them.
    """
    found = {}
    for pin in cell_group.all("pin"):
        if pin.attr("direction") != "output":
            continue
        own = 0.0
        if pin.attr("three_state") is not None:
            if pin.attr("capacitance") is None:
                raise CharacteriseError(f"{cell_group.name}: the three-state output {pin.name} has no capacitance")
            own = float(pin.attr("capacitance"))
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
            outside = [round(load - own, 10) for load in loads]
            if not outside[0] > 0:
                raise CharacteriseError(f"{cell_group.name}: {pin.name}'s smallest load {loads[0]} pF is not above "
                                        f"its own {own} pF")
            found[pin.name] = (list(slews), outside)
    return found


def _assignments(names):
    return [dict(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def _driven(three_state, state):
    return three_state is None or not logic.compile_function(three_state)(state)


def _flip_flop(name, group, inputs):
    """(clock, next_state, state names, carried inputs) of the cell's ff group, or None without one."""
    ff = group.one("ff")
    if ff is None:
        return None
    for kind in ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if ff.attr(kind) is not None:
            raise CharacteriseError(f"{name}: the ff group has a {kind}, which is not characterised in this release")
    clock, next_state = ff.attr("clocked_on"), ff.attr("next_state")
    if clock not in inputs:
        raise CharacteriseError(f"{name}: the ff group is clocked_on {clock!r}, which is not the rising edge of "
                                f"an input pin")
    if not next_state:
        raise CharacteriseError(f"{name}: the ff group has no next_state")
    strays = sorted(set(logic.names(next_state)) - (set(inputs) - {clock}))
    if strays:
        raise CharacteriseError(f"{name}: next_state names {', '.join(strays)}, which are not data inputs")
    if len(ff.args) != 2:
        raise CharacteriseError(f"{name}: the ff group names {ff.args}, not one state and its complement")
    carried = [pin.name for pin in group.all("pin") if pin.name in inputs and pin.name != clock
               and pin.attr("nextstate_type", "data") in CARRIED]
    return clock, next_state, tuple(ff.args), carried


def _clock_states(name, output, function, flip_flop, inputs):
    """Every assignment of the data inputs in which the output follows the stored value.

    The value stored before the edge is the other one, so each state gives one output edge.
    """
    if flip_flop is None:
        raise CharacteriseError(f"{name}: {output} has a {RISING_EDGE} arc, and the cell has no ff group")
    clock, next_state, (stored, complement), _ = flip_flop
    evaluate, store = logic.compile_function(function), logic.compile_function(next_state)
    states = []
    for state in _assignments([pin for pin in inputs if pin != clock]):
        new = store(state)
        before, after = (evaluate({**state, stored: value, complement: 1 - value}) for value in (1 - new, new))
        if before != after:
            states.append((state, "non_unate"))
    return states


def _states(name, output, function, three_state, pin, timing_type, inputs, flip_flop=None):
    """Sensitising side states of one arc with the sense of each."""
    if timing_type == COMBINATIONAL:
        return [(state, sense) for state, sense in logic.side_states(function, pin, inputs)
                if _driven(three_state, {**state, pin: 0}) and _driven(three_state, {**state, pin: 1})]
    if timing_type == RISING_EDGE:
        if flip_flop is not None and pin != flip_flop[0]:
            raise CharacteriseError(f"{name}: {output} has a {RISING_EDGE} arc from {pin}, which is not the clock")
        return _clock_states(name, output, function, flip_flop, inputs)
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


def split_arc(output, pin, states, inputs):
    """One arc for each side state of a pin pair that follows its input in some states and opposes it in
    others, each positive_unate or negative_unate with the when condition of its own state, in the order of the
    states."""
    others = [name for name in inputs if name != pin]
    senses = {sense for _, sense in states}
    for sense in ("positive_unate", "negative_unate"):
        if sense not in senses:
            raise CharacteriseError(f"{pin} to {output} has no {sense} side state to split")
    return [Arc(output, pin, sense, COMBINATIONAL, [(state, sense)], logic.condition([state], others))
            for state, sense in states]


def read_cell(name, netlist_path, library=None, axes=None):
    """Pins, functions and arcs from the shipped tt Liberty; axes from it unless given.

    A combinational pin pair whose side states give both senses becomes one arc a side state, each
    positive_unate or negative_unate with the when condition of its state, where the shipped Liberty splits
    fa_1's SUM and mux2i_2's S to Y by sense alone. Setup, hold and pulse-width groups are not arcs; they are listed as (pin, timing_type) in
    constraint_groups.
    """
    library = library or liberty.read(kit.tt_liberty(), [name])
    group = library.one("cell", name)
    if group is None:
        raise CharacteriseError(f"{name}: not in the Liberty")
    for kind in ("latch", "statetable", "ff_bank", "latch_bank"):
        if group.one(kind) is not None:
            raise CharacteriseError(f"{name}: cells with a {kind} group are not characterised in this release")
    if len(group.all("ff")) > 1:
        raise CharacteriseError(f"{name}: cells with more than one ff group are not characterised in this release")
    inputs = [pin.name for pin in group.all("pin") if pin.attr("direction") == "input"]
    outputs = {pin.name: pin.attr("function") for pin in group.all("pin") if pin.attr("direction") == "output"}
    three_state = {pin.name: pin.attr("three_state") for pin in group.all("pin")
                   if pin.attr("direction") == "output" and pin.attr("three_state") is not None}
    flip_flop = _flip_flop(name, group, inputs)
    if flip_flop is not None and three_state:
        raise CharacteriseError(f"{name}: three-state outputs of a flip-flop are not characterised in this release")

    senses, constraint_groups = {}, []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            timing_type = timing.attr("timing_type", COMBINATIONAL)
            if timing_type in CONSTRAINTS:
                constraint_groups.append((pin.name, timing_type))
                continue
            senses.setdefault((pin.name, timing.attr("related_pin"), timing_type), []).append(
                timing.attr("timing_sense"))
    arcs = []
    for (output, related, timing_type), listed in senses.items():
        if output not in outputs:
            raise CharacteriseError(f"{name}: {output} has a {timing_type} group and is not an output")
        states = _states(name, output, outputs[output], three_state.get(output), related, timing_type, inputs,
                         flip_flop)
        if not states:
            raise CharacteriseError(f"{name}: {related} to {output} has no sensitising side state")
        found = {sense for _, sense in states}
        sense = found.pop() if len(found) == 1 else "non_unate"
        split = len(listed) == 2 and set(listed) == {"positive_unate", "negative_unate"}
        if not (listed == [sense] or (split and sense == "non_unate")):
            raise CharacteriseError(f"{name}: {related} to {output} ({timing_type}) is {sense} by its function, "
                                    f"{' and '.join(listed)} in the Liberty")
        if sense == "non_unate" and timing_type == COMBINATIONAL:
            arcs.extend(split_arc(output, related, states, inputs))
        else:
            arcs.append(Arc(output, related, sense, timing_type, states))
    subckt = netlist.read(netlist_path, name)
    axes = axes or _axes(group)
    missing = sorted({arc.output for arc in arcs} - set(axes))
    if missing:
        raise CharacteriseError(f"{name}: no table axes for {', '.join(missing)}")
    clock, next_state, state_names, carried = flip_flop or (None, None, (), [])
    return Cell(name, subckt.ports, inputs, outputs, arcs, axes, group, three_state, clock, next_state, state_names,
                carried, constraint_groups)


def _state_name(state):
    return ",".join(f"{pin}={value}" for pin, value in sorted(state.items())) or "-"


def input_edges(cell, arc, state):
    """Input edges that exercise the arc in a side state: both for a combinational arc, the clock's rise for a
    rising_edge arc, else the one that drives or releases the output."""
    if arc.timing_type == COMBINATIONAL:
        return EDGES
    if arc.timing_type == RISING_EDGE:
        return ("rise",)
    three_state = cell.three_state[arc.output]
    rising_drives = _driven(three_state, {**state, arc.pin: 1})
    wanted = rising_drives if arc.timing_type == ENABLE else not rising_drives
    return ("rise",) if wanted else ("fall",)


def _output_edge(cell, arc, state, input_edge):
    """Liberty's edge of the output: a disable arc's rise is 0 to Z and its fall 1 to Z."""
    if arc.timing_type == RISING_EDGE:
        return "rise" if cell.output_value(arc.output, cell.stored_after(state), state) else "fall"
    function = logic.compile_function(cell.outputs[arc.output])
    if arc.timing_type == DISABLE:
        return "fall" if function({**state, arc.pin: int(input_edge == "fall")}) else "rise"
    return "rise" if function({**state, arc.pin: int(input_edge == "rise")}) else "fall"


def arc_id(arc, state, input_edge, slew, load):
    return ("arc", arc.output, arc.pin, arc.timing_type, _state_name(state), input_edge, slew, load)


def capacitance_id(pin, state, input_edge):
    return ("capacitance", pin, _state_name(state), input_edge)


def capacitance_others(cell, pin):
    """Inputs whose states a pin's charge is measured in: the others, less a flip-flop's clock."""
    return [other for other in cell.inputs if other not in (pin, cell.clock)]


def capacitance_ids(cell):
    """Every input in every state of the others, and a three-state output in every state that releases it."""
    ids = []
    for pin in cell.inputs:
        for state in _assignments(capacitance_others(cell, pin)):
            ids.extend(capacitance_id(pin, state, input_edge) for input_edge in EDGES)
    for output, three_state in cell.three_state.items():
        for state in _assignments(cell.inputs):
            if not _driven(three_state, state):
                ids.extend(capacitance_id(output, state, input_edge) for input_edge in EDGES)
    return ids
