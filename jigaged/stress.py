import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import joblib
import numpy as np

from . import kit, liberty, logic, netlist, spice
from .files import write_text

DECKS = Path(__file__).resolve().parent.parent / "decks"
COLUMNS = ("transistor", "model", "polarity", "w", "l", "nbti_duty", "hca_duty")
SLEW_SPAN = 0.6
STEPS_PER_RAMP = 20
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
SUPPLY_TYPES = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "ground", "pwell": "ground"}
WAVEFORMS = "waveforms.txt"


class StressError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    supplies: dict
    subckt: netlist.Subckt
    functions: dict = field(default_factory=dict)
    clock: str = None
    next_state: str = None
    state: tuple = ()


@dataclass
class Stimulus:
    free: list
    probabilities: list
    toggles: list
    tied: dict = field(default_factory=dict)

    def levels(self, state):
        """Values of the input pins in one state of the walk, tied pins included."""
        return {**self.tied, **dict(zip(self.free, bits(state, len(self.free))))}


@dataclass
class Result:
    cell: str
    transistors: list
    vdd: float
    period: float
    ramp: float
    walk: list
    inputs: list
    weights: np.ndarray
    time: np.ndarray
    voltages: dict
    nbti_cycles: np.ndarray
    hca_cycles: np.ndarray
    deck: Path
    settling: int = 1
    clock: str = None
    tied: dict = field(default_factory=dict)

    @property
    def pairs(self):
        return list(zip(self.walk[:-1], self.walk[1:]))

    @property
    def nbti(self):
        return self.nbti_cycles @ self.weights

    @property
    def hca(self):
        return self.hca_cycles @ self.weights

    def edges(self):
        """Start of every counted cycle and end of the last."""
        return self.period * np.arange(self.settling, self.settling + len(self.weights) + 1)


# workload statistics

def transitions(probability, toggle):
    """P(0->1) and P(1->0) of one input per clock cycle."""
    if toggle > 0 and not 0 < probability < 1:
        raise StressError(f"toggle probability {toggle} is out of reach at signal probability {probability}")
    rise = toggle / (2 * (1 - probability)) if toggle > 0 else 0.0
    fall = toggle / (2 * probability) if toggle > 0 else 0.0
    # the profile allows the limit to a relative 1e-12, so up to that and a few ulps above 1 is taken as 1
    if not (0 <= rise <= 1 + 2e-12 and 0 <= fall <= 1 + 2e-12):
        raise StressError(f"toggle probability {toggle} is out of reach at signal probability {probability}")
    return min(rise, 1.0), min(fall, 1.0)


def bits(state, count):
    return [(state >> (count - 1 - index)) & 1 for index in range(count)]


def _per_input(value, count, name):
    if np.ndim(value) == 0:
        return [float(value)] * count
    values = [float(item) for item in value]
    if len(values) != count:
        raise StressError(f"{len(values)} {name} values for {count} inputs")
    return values


def pair_weight(before, after, count, probability, toggle):
    """Stationary weight of the ordered pair of input states (before, after).

    probability and toggle are one figure for every input or a sequence of one per input."""
    probabilities = _per_input(probability, count, "signal probability")
    toggles = _per_input(toggle, count, "toggle probability")
    weight = 1.0
    for old, new, p, tau in zip(bits(before, count), bits(after, count), probabilities, toggles):
        rise, fall = transitions(p, tau)
        chain = ((1 - rise, rise), (fall, 1 - fall))
        weight *= (p if old else 1 - p) * chain[old][new]
    return weight


def eulerian_walk(count):
    """States of a closed walk over every ordered pair of the 2**count input states, loops included."""
    states = 2 ** count
    following = [0] * states
    stack = [0]
    circuit = []
    while stack:
        state = stack[-1]
        if following[state] < states:
            stack.append(following[state])
            following[state] += 1
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return circuit


# exact time under a condition

def _check_waveform(time, arrays):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise StressError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise StressError("waveform time is not finite and strictly increasing")
    checked = []
    for values in arrays:
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise StressError(f"a waveform has {values.size} values for {time.size} time points")
        if not np.all(np.isfinite(values)):
            raise StressError("a waveform holds a value that is not finite")
        checked.append(values)
    return time, checked


def _spans(time, conditions):
    """Start and end of the part of every time step where all conditions are positive."""
    low = np.zeros(len(time) - 1)
    high = np.ones(len(time) - 1)
    for values in conditions:
        first = values[:-1]
        last = values[1:]
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = np.where(first != last, first / (first - last), 0.0)
        low = np.maximum(low, np.where(first > 0, 0.0, np.where(last > 0, cross, 1.0)))
        high = np.minimum(high, np.where(first > 0, np.where(last > 0, 1.0, cross), np.where(last > 0, 1.0, 0.0)))
    step = np.diff(time)
    start = time[:-1] + low * step
    return start, start + np.maximum(high - low, 0.0) * step


def _covered(time, start, end, edges):
    """Time inside each window between consecutive edges where the spans hold."""
    lengths = end - start
    total = np.concatenate(([0.0], np.cumsum(lengths)))
    edges = np.asarray(edges, dtype=float)
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(lengths) - 1)
    before = total[index] + np.clip(edges - start[index], 0.0, lengths[index])
    return np.diff(before)


def window_time(time, conditions, edges):
    """Time in each window [edges[i], edges[i+1]] during which every condition is positive.

    Waveforms are taken as linear between time points, as ngspice returns them."""
    time, conditions = _check_waveform(time, conditions)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise StressError("window edges must be strictly increasing")
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-12):
        raise StressError(f"windows {edges[0]:g} to {edges[-1]:g} s lie outside the waveform "
                          f"{time[0]:g} to {time[-1]:g} s")
    start, end = _spans(time, conditions)
    return _covered(time, start, end, edges)


def fraction(time, conditions, begin, end):
    """Fraction of [begin, end] during which every condition is positive."""
    return window_time(time, conditions, [begin, end])[0] / (end - begin)


def bias_time(time, drain, gate, source, threshold, edges):
    """Time per window with gate-to-source above threshold, source the lower of drain and source."""
    on_source = window_time(time, [gate - source - threshold], edges)
    on_drain = window_time(time, [gate - drain - threshold], edges)
    both = window_time(time, [gate - source - threshold, gate - drain - threshold], edges)
    return on_source + on_drain - both


def hot_carrier_time(time, drain, gate, source, threshold, edges):
    """Time per window with gate-to-source and drain-to-source above threshold, source the lower."""
    forward = window_time(time, [gate - source - threshold, drain - source - threshold], edges)
    reverse = window_time(time, [gate - drain - threshold, source - drain - threshold], edges)
    return forward + reverse


def cycle_stress(time, voltages, transistors, vdd, period, cycles, settling=1):
    """NBTI and HCA fractions of every transistor in every counted cycle, after the settling cycles."""
    time = np.asarray(time, dtype=float)
    stop = (cycles + settling) * period
    if len(time) < 2:
        raise StressError("fewer than two time points")
    if time[0] != 0.0 or abs(time[-1] - stop) > 1e-6 * period:
        raise StressError(f"waveforms run from {time[0]:g} to {time[-1]:g} s, not 0 to {stop:g} s")
    edges = period * np.arange(settling, settling + cycles + 1)
    edges[-1] = min(edges[-1], time[-1])
    for device in transistors:
        for net in (device.drain, device.gate, device.source):
            if net not in voltages:
                raise StressError(f"{device.name}: no waveform of its net {net}")

    threshold = vdd / 2
    nbti = np.zeros((len(transistors), cycles))
    hca = np.zeros_like(nbti)
    for row, device in enumerate(transistors):
        # a pFET is the mirror image of an nFET, so its voltages are negated
        sign = 1.0 if device.polarity == "n" else -1.0
        drain, gate, source = (sign * np.asarray(voltages[net], dtype=float)
                               for net in (device.drain, device.gate, device.source))
        nbti[row] = bias_time(time, drain, gate, source, threshold, edges) / period
        hca[row] = hot_carrier_time(time, drain, gate, source, threshold, edges) / period
    return nbti, hca


# cell and deck

def ramp_s(workload):
    """Rail-to-rail time of an input edge, whose 20-80% slew is the profile's."""
    return workload.input_slew_ps * 1e-12 / SLEW_SPAN


def drive(name):
    """Drive strength from the kit's cell name (sky130_fd_sc_hd__clkinv_8 is 8)."""
    match = re.search(r"_(\d+)$", name)
    if match is None or int(match.group(1)) < 1:
        raise StressError(f"{name}: no drive strength in the cell name")
    return int(match.group(1))


def load_f(name, workload):
    """Output load in farads: the profile's load of a drive-1 cell times the cell's drive."""
    return workload.output_load_ff_per_drive * 1e-15 * drive(name)


def _is_clock(pin):
    return str(pin.attr("clock", "false")).lower() == "true"


def _flip_flop(name, group):
    """Clock pin, next_state and state names of a cell with one ff group, or None for a combinational cell."""
    kinds = [kind for kind in SEQUENTIAL if group.all(kind)]
    if not kinds:
        return None
    flops = group.all("ff")
    if kinds != ["ff"] or len(flops) != 1:
        raise StressError(f"{name} has a {' and a '.join(kinds)} group: only cells with one ff group have a "
                          f"workload in this release")
    flop = flops[0]
    for kind in ("clear", "preset"):
        if flop.attr(kind) is not None:
            raise StressError(f"{name}: its ff group has a {kind}, which has no workload in this release")
    clocks = [pin.name for pin in group.all("pin") if pin.attr("direction") == "input" and _is_clock(pin)]
    clocked_on = flop.attr("clocked_on")
    if clocked_on not in clocks:
        raise StressError(f"{name}: the ff group is clocked_on {clocked_on!r}, which is no input pin with "
                          f"clock true (those are {clocks})")
    if len(clocks) != 1:
        raise StressError(f"{name}: {len(clocks)} clock pins {clocks}, but the workload runs one clock")
    if not flop.attr("next_state"):
        raise StressError(f"{name}: the ff group has no next_state")
    if len(flop.args) != 2:
        raise StressError(f"{name}: the ff group names {flop.args}, not one state and its complement")
    return clocked_on, flop.attr("next_state"), tuple(flop.args)


def cell_of(name, extracted_dir, liberty_path=None):
    name = kit.full_name(name)
    path = Path(extracted_dir) / f"{name}.spice"
    if not path.is_file():
        raise StressError(f"{path}: no extracted netlist for {name}")
    subckt = netlist.read(path, name)
    library = liberty.read(liberty_path or kit.tt_liberty(), [name])
    group = library.one("cell", name)
    if group is None:
        raise StressError(f"{name} is not in the Liberty")
    flop = _flip_flop(name, group)
    clock, next_state, state = flop or (None, None, ())
    if flop is None:
        clocks = [pin.name for pin in group.all("pin") if pin.attr("direction") == "input" and _is_clock(pin)]
        if clocks:
            raise StressError(f"{name}: clock pin {clocks[0]} without an ff group has no workload in this release")
    inputs = [pin.name for pin in group.all("pin") if pin.attr("direction") == "input" and pin.name != clock]
    outputs = [pin.name for pin in group.all("pin") if pin.attr("direction") in ("output", "inout")]
    if not inputs or not outputs:
        raise StressError(f"{name}: the Liberty gives no input or no output pin")
    supplies = {}
    for pin in group.all("pg_pin"):
        kind = SUPPLY_TYPES.get(pin.attr("pg_type"))
        if kind is None:
            raise StressError(f"{name}: pg_pin {pin.name} has an unknown pg_type {pin.attr('pg_type')!r}")
        supplies[pin.name] = kind
    known = set(inputs) | set(outputs) | set(supplies) | ({clock} if clock else set())
    for port in subckt.ports:
        if port not in known:
            raise StressError(f"{path}: port {port} is no pin of {name} in the Liberty")
    for pin in known:
        if pin not in subckt.ports:
            raise StressError(f"{path}: pin {pin} of the Liberty is no port of the netlist")
    functions = {pin.name: (pin.attr("function"), pin.attr("three_state")) for pin in group.all("pin")
                 if pin.name in outputs}
    return Cell(name, inputs, outputs, supplies, subckt, functions, clock, next_state, state)


def _check_pin(entry, inputs, clock):
    where = f"workload.pin.{kit.short_name(entry.cell)}.{entry.pin}"
    if entry.pin == clock:
        raise StressError(f"{where}: {entry.pin} is the clock of {entry.cell}, which runs at clock_mhz in every "
                          f"cycle and takes no signal or toggle probability")
    if entry.pin not in inputs:
        raise StressError(f"{where}: {entry.cell} has no input pin {entry.pin} (its inputs are {inputs})")


def check_pin_tables(workload, liberty_path=None):
    """Every pin that the profile gives its own workload is a data input of a cell in the Liberty."""
    cells = sorted({entry.cell for entry in workload.pins})
    if not cells:
        return
    try:
        library = liberty.read(liberty_path or kit.tt_liberty(), cells)
    except liberty.LibertyError as error:
        raise StressError(f"workload.pin names a cell that the Liberty cannot give: {error}") from None
    for name in cells:
        group = library.one("cell", name)
        pins = [pin for pin in group.all("pin") if pin.attr("direction") == "input"]
        clocks = [pin.name for pin in pins if _is_clock(pin)]
        for entry in workload.pins:
            if entry.cell == name:
                _check_pin(entry, [pin.name for pin in pins if not _is_clock(pin)],
                           clocks[0] if clocks else None)


def stimulus(cell, workload):
    """Inputs walked as Markov chains and inputs tied to a rail (signal probability 0 or 1)."""
    for entry in workload.pins_of(cell.name).values():
        _check_pin(entry, cell.inputs, cell.clock)
    free, probabilities, toggles, tied = [], [], [], {}
    for pin in cell.inputs:
        probability, toggle = workload.chain(cell.name, pin)
        if probability in (0.0, 1.0):
            if toggle != 0.0:
                raise StressError(f"{cell.name}: {pin} at signal probability {probability:g} is tied to its rail "
                                  f"and cannot toggle with probability {toggle:g}")
            tied[pin] = int(probability)
        else:
            free.append(pin)
            probabilities.append(probability)
            toggles.append(toggle)
    return Stimulus(free, probabilities, toggles, tied)


def check_settled(cell, time, voltages, walk, period, vdd, plan=None):
    """Every driven output ends each cycle within 5% of the rail its function gives, or the step fails.

    walk holds the input state of every cycle. The output of a flip-flop must hold the next state of that
    cycle's inputs, which the clock edge in the middle of the cycle captured."""
    plan = plan or Stimulus(list(cell.inputs), [], [])
    ends = period * np.arange(1, len(walk) + 1)
    indices = np.searchsorted(time, ends, side="right") - 1
    captured = logic.compile_function(cell.next_state) if cell.next_state else None
    for output in cell.outputs:
        function, three_state = cell.functions[output]
        if function is None:
            raise StressError(f"{cell.name}: output {output} has no function")
        value = logic.compile_function(function)
        enable = logic.compile_function(three_state) if three_state else None
        for cycle, (state, index) in enumerate(zip(walk, indices)):
            pins = plan.levels(state)
            if captured is not None:
                pins[cell.state[0]] = captured(pins)
                pins[cell.state[1]] = 1 - pins[cell.state[0]]
            if enable is not None and enable(pins):
                continue
            target = vdd * value(pins)
            if abs(voltages[output][index] - target) > 0.05 * vdd:
                cause = ("the flip-flop did not capture its next state" if captured is not None
                         else "the clock period is too short for this load")
                raise StressError(f"{cell.name}: {output} is at {voltages[output][index]:.3f} V at the end of cycle "
                                  f"{cycle}, not {target:.2f} V, so {cause}")


def _vector(cell, net):
    return f"v({net})" if net in cell.subckt.ports else f"v(xdut.{net})"


def _terminal_nets(cell):
    nets = []
    for device in cell.subckt.transistors:
        for net in (device.drain, device.gate, device.source):
            if net not in nets:
                nets.append(net)
    return nets


def _ramps(walk, index, count, period, ramp, vdd):
    # every input gets a corner at every cycle start and ramp end, changed or not, because ngspice schedules
    # each source's next corner with its own rounding, and two copies of one edge a few ulp apart (late in a
    # long run) are not merged and end the run with "timestep too small"
    values = [bits(state, count)[index] for state in walk]
    points = [(0.0, values[0] * vdd)]
    for cycle, (old, new) in enumerate(zip(values[:-1], values[1:])):
        begin = (cycle + 1) * period
        points += [(begin, old * vdd), (begin + ramp, new * vdd)]
    return [(f"{time:.15g}", f"{volts:.15g}") for time, volts in points]


def _clock(cycles, period, ramp, vdd):
    # low in the first half of every cycle, so that it falls with the input ramps and rises mid-cycle
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        begin = cycle * period
        if cycle:
            points += [(begin, vdd), (begin + ramp, 0.0)]
        points += [(begin + period / 2, 0.0), (begin + period / 2 + ramp, vdd)]
    return [(f"{time:.15g}", f"{volts:.15g}") for time, volts in points]


def render(cell, profile, walk, netlist_path, plan=None, stop=None, step=None):
    """Deck of one transient, walk holding the input state of every cycle; stop is the walk's end unless given."""
    workload = profile.workload
    vdd = profile.supply["01v8"]
    ramp = ramp_s(workload)
    plan = plan or stimulus(cell, workload)
    count = len(plan.free)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("workload.sp.j2").render(
        cell=cell.name,
        cycles=len(walk),
        header=spice.header(profile.temperature_c),
        netlist=Path(netlist_path).resolve(),
        supplies=[(name, f"{vdd if kind == 'vdd' else 0.0:.15g}") for name, kind in cell.supplies.items()],
        inputs=[(name, _ramps(walk, index, count, workload.period_s, ramp, vdd))
                for index, name in enumerate(plan.free)],
        tied=[(name, f"{level * vdd:.15g}") for name, level in plan.tied.items()],
        clock=(cell.clock, _clock(len(walk), workload.period_s, ramp, vdd)) if cell.clock else None,
        loads=[(name, f"{load_f(cell.name, workload):.15g}") for name in cell.outputs],
        ports=cell.subckt.ports,
        step=f"{ramp / STEPS_PER_RAMP if step is None else step:.15g}",
        stop=f"{len(walk) * workload.period_s if stop is None else stop:.15g}",
        waveforms=WAVEFORMS,
        vectors=[_vector(cell, net) for net in _terminal_nets(cell)],
    )


def read_waveforms(path, vectors):
    """Time and one array per vector from a wrdata file with a single time column and a name row."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().splitlines()
    if not lines:
        raise StressError(f"{path}: empty waveform file")
    names = lines[0].split()
    expected = ["time"] + [vector.lower() for vector in vectors]
    if [name.lower() for name in names] != expected:
        raise StressError(f"{path}:1: columns {names} are not {expected}")
    width = len(expected)
    tokens = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != width:
            raise StressError(f"{path}:{number}: expected {width} columns, found {len(words)}")
        tokens.extend(words)
    try:
        table = np.array(tokens, dtype=float).reshape(-1, width)
    except ValueError:
        raise StressError(f"{path}: a waveform value is not a number") from None
    if len(table) < 2:
        raise StressError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise StressError(f"{path}:{row + 2}: a waveform value is not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise StressError(f"{path}:{row + 3}: time does not increase")
    return table[:, 0], {vector: table[:, column + 1] for column, vector in enumerate(vectors)}


def until(time, columns, stop):
    """The waveforms cut at stop, where a repeated run went on a little past it, with the value at stop last."""
    time = np.asarray(time, dtype=float)
    if time[-1] <= stop:
        return time, columns
    keep = int(np.searchsorted(time, stop, side="left"))
    cut = np.append(time[:keep], stop)
    return cut, {name: np.append(values[:keep], np.interp(stop, time, values)) for name, values in columns.items()}


def simulate(profile, name, extracted_dir, run_dir, liberty_path=None):
    """Runs the workload transient of one cell and returns its per-cycle stress."""
    cell = cell_of(name, extracted_dir, liberty_path)
    workload = profile.workload
    vdd = profile.supply["01v8"]
    plan = stimulus(cell, workload)
    count = len(plan.free)
    walk = eulerian_walk(count)

    # one cycle held at the closing pair's first state settles the cell, and the closing pair runs unweighted,
    # so that the first counted pair starts from the state the walk implies
    cycles, settling = [walk[-2]] + walk, 2

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "workload.sp"
    waveform_path = run_dir / WAVEFORMS
    netlist_path = Path(extracted_dir) / f"{cell.name}.spice"
    stop = len(cycles) * workload.period_s

    def write_deck(end, step):
        waveform_path.unlink(missing_ok=True)
        deck.write_text(render(cell, profile, cycles, netlist_path, plan, end, step))
        return deck

    spice.run_transient(write_deck, stop, ramp_s(workload) / STEPS_PER_RAMP, run_dir)

    nets = _terminal_nets(cell)
    vectors = [_vector(cell, net) for net in nets]
    try:
        time, columns = until(*read_waveforms(waveform_path, vectors), stop)
        voltages = {net: columns[vector] for net, vector in zip(nets, vectors)}
        check_settled(cell, time, voltages, cycles, workload.period_s, vdd, plan)
        nbti, hca = cycle_stress(time, voltages, cell.subckt.transistors, vdd, workload.period_s, len(walk) - 1,
                                 settling)
    except StressError as error:
        raise StressError(f"{deck}: {error}") from None

    weights = np.array([pair_weight(before, after, count, plan.probabilities, plan.toggles)
                        for before, after in zip(walk[:-1], walk[1:])])
    return Result(cell.name, cell.subckt.transistors, vdd, workload.period_s, ramp_s(workload), walk, plan.free,
                  weights, time, voltages, nbti, hca, deck, settling, cell.clock, dict(plan.tied))


def write_csv(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [",".join(COLUMNS)]
    for device, nbti, hca in zip(result.transistors, result.nbti, result.hca):
        rows.append(f"{device.name},{device.model},{device.polarity},{device.param('w'):g},{device.param('l'):g},"
                    f"{nbti:.10g},{hca:.10g}")
    return write_text(path, "\n".join(rows) + "\n")


def _write_one(profile, name, extracted_dir, out_dir):
    result = simulate(profile, name, extracted_dir, out_dir / "run" / name)
    return write_csv(result, out_dir / f"{name}.csv")


def write(profile, cells, extracted_dir="build/extracted", out_dir="build/stress", workers=1):
    """Writes out_dir/CELL.csv for every cell, one cell a worker, and returns {cell: path}."""
    out_dir = Path(out_dir)
    names = [kit.full_name(name) for name in cells]
    check_pin_tables(profile.workload)
    paths = joblib.Parallel(n_jobs=workers, backend="loky")(
        joblib.delayed(_write_one)(profile, name, extracted_dir, out_dir) for name in names)
    return dict(zip(names, paths))
