import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import jinja2
import joblib

from . import kit, liberty, logic, netlist, spice
from .characterise import pulse, three_state
from .files import write_text

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
STA_SCRIPT = ROOT / "sta/paths.tcl"
CORNERS = ("fresh", "eol_median", "eol_high")

# OpenSTA must lie within this share of ngspice on every path
BOUND = 0.10

# every stage output must sit within this share of VDD of its logic level before the edge and at the end
SETTLED_SHARE = 0.05
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

MAX_STEP = 2e-12

# the first path is simulated again at half the step, which must move its delay by less than this share
STEP_SHARE = 1e-3

START = 0.1e-9
SETTLE = 0.4e-9
WINDOW = 2.5e-9

SUPPLIES = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}

# output pins of the cells the chains use; every other signal pin is an input
OUTPUTS = {"clkinv_8": ("Y",), "fa_1": ("COUT", "SUM"), "mux2i_2": ("Y",), "ebufn_4": ("Z",)}


class PathsError(RuntimeError):
    pass


# chains and paths

@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pins: tuple
    arc: tuple

    @property
    def name(self):
        return kit.full_name(self.cell)

    def net(self, pin):
        return dict(self.pins)[pin]

    def outputs(self):
        if self.cell not in OUTPUTS:
            raise PathsError(f"{self.name}: not a cell the chains know")
        return OUTPUTS[self.cell]


@dataclass(frozen=True)
class Chain:
    key: str
    stages: tuple
    input: str
    output: str
    slew: float
    load: float
    held: tuple = ()

    @property
    def module(self):
        return f"{self.key}_path"

    def driven(self):
        """Nets that a stage output drives."""
        return {net for stage in self.stages for pin, net in stage.pins if pin in stage.outputs()}

    def inputs(self):
        """The chain's input ports, the timed one first."""
        driven = self.driven()
        found = [self.input] + [net for stage in self.stages for _, net in stage.pins if net not in driven]
        return list(dict.fromkeys(found))


@dataclass(frozen=True)
class TimedPath:
    key: str
    title: str
    chain: Chain
    edge: str
    levels: tuple
    before: tuple = ()

    @property
    def held(self):
        return dict(self.levels)


ADDER = Chain("adder", (
    Stage("inverter", "clkinv_8", (("A", "in"), ("Y", "a")), ("A", "Y")),
    Stage("adder", "fa_1", (("A", "a"), ("B", "b"), ("CIN", "cin"), ("COUT", "carry"), ("SUM", "sum")),
          ("A", "SUM")),
    Stage("mux", "mux2i_2", (("A0", "sum"), ("A1", "a1"), ("S", "s"), ("Y", "out")), ("A0", "Y"))),
    "in", "out", 0.1, 0.02)

ENABLE = Chain("enable", (
    Stage("driver", "ebufn_4", (("A", "a"), ("TE_B", "te_b"), ("Z", "z")), ("TE_B", "Z")),
    Stage("mux", "mux2i_2", (("A0", "a0"), ("A1", "z"), ("S", "s"), ("Y", "out")), ("A1", "Y"))),
    "te_b", "out", 0.15, 0.01, held=("z",))

SELECT = Chain("select", (
    Stage("inverter", "clkinv_8", (("A", "in"), ("Y", "select")), ("A", "Y")),
    Stage("mux", "mux2i_2", (("A0", "a0"), ("A1", "a1"), ("S", "select"), ("Y", "out")), ("S", "Y"))),
    "in", "out", 0.05, 0.03)

# an enable path starts from DC with Z driven to the rail it will leave. TE_B then releases Z and A moves to its
# new level, while a switch holds Z at that rail as the library's enable arc does, because a floating Z is kicked
# about 0.18 V past its rail when A moves. The switch opens just before the measured TE_B fall.
PATHS = (
    TimedPath("adder_a_rise_b0_cin0", "adder A rising, B = CIN = 0, SUM rising", ADDER, "fall",
              (("b", 0), ("cin", 0), ("a1", 1), ("s", 0))),
    TimedPath("adder_a_rise_b1_cin1", "adder A rising, B = CIN = 1, SUM rising", ADDER, "fall",
              (("b", 1), ("cin", 1), ("a1", 1), ("s", 0))),
    TimedPath("adder_a_rise_b0_cin1", "adder A rising, B = 0, CIN = 1, SUM falling", ADDER, "fall",
              (("b", 0), ("cin", 1), ("a1", 1), ("s", 0))),
    TimedPath("adder_a_rise_b1_cin0", "adder A rising, B = 1, CIN = 0, SUM falling", ADDER, "fall",
              (("b", 1), ("cin", 0), ("a1", 1), ("s", 0))),
    TimedPath("adder_a_fall_b0_cin0", "adder A falling, B = CIN = 0, SUM falling", ADDER, "rise",
              (("b", 0), ("cin", 0), ("a1", 1), ("s", 0))),
    TimedPath("adder_a_fall_b1_cin1", "adder A falling, B = CIN = 1, SUM falling", ADDER, "rise",
              (("b", 1), ("cin", 1), ("a1", 1), ("s", 0))),
    TimedPath("adder_a_fall_b0_cin1", "adder A falling, B = 0, CIN = 1, SUM rising", ADDER, "rise",
              (("b", 0), ("cin", 1), ("a1", 1), ("s", 0))),
    TimedPath("adder_a_fall_b1_cin0", "adder A falling, B = 1, CIN = 0, SUM rising", ADDER, "rise",
              (("b", 1), ("cin", 0), ("a1", 1), ("s", 0))),
    TimedPath("enable_z_rise", "bus enable, Z rising from 0 (A = 1)", ENABLE, "fall",
              (("a", 1), ("a0", 0), ("s", 1)), before=(("a", 0),)),
    TimedPath("enable_z_fall", "bus enable, Z falling from 1 (A = 0)", ENABLE, "fall",
              (("a", 0), ("a0", 0), ("s", 1)), before=(("a", 1),)),
    TimedPath("select_rise_a0_high", "mux select rising, A0 = 1, A1 = 0", SELECT, "fall", (("a0", 1), ("a1", 0))),
    TimedPath("select_fall_a0_high", "mux select falling, A0 = 1, A1 = 0", SELECT, "rise", (("a0", 1), ("a1", 0))),
    TimedPath("select_rise_a1_high", "mux select rising, A0 = 0, A1 = 1", SELECT, "fall", (("a0", 0), ("a1", 1))),
    TimedPath("select_fall_a1_high", "mux select falling, A0 = 0, A1 = 1", SELECT, "rise", (("a0", 0), ("a1", 1))),
)


def edge_levels(edge):
    if edge not in ("rise", "fall"):
        raise PathsError(f"{edge!r} is not an edge")
    return (0, 1) if edge == "rise" else (1, 0)


def library_path(folder, corner):
    return Path(folder) / f"jigaged_tt_025C_1v80_{corner}.lib"


# logic

@dataclass
class Functions:
    """Each output's function and three-state condition, from the Liberty under check."""
    outputs: dict = field(default_factory=dict)

    @classmethod
    def read(cls, liberty_path, cells):
        library = liberty.read(liberty_path, [kit.full_name(cell) for cell in cells])
        found = cls()
        for cell in cells:
            for pin in library.one("cell", kit.full_name(cell)).all("pin"):
                if pin.attr("direction") != "output":
                    continue
                if pin.name not in OUTPUTS.get(cell, ()):
                    raise PathsError(f"{liberty_path}: {cell}'s output {pin.name} is not one the chains know")
                found.outputs[cell, pin.name] = (pin.attr("function"), pin.attr("three_state"))
        return found


def settle(chain, functions, ports, previous=None):
    """Every net's level with the ports at the given levels; a released output keeps its previous level."""
    values = dict(ports)
    for stage in chain.stages:
        inputs = {pin: values.get(net) for pin, net in stage.pins if pin not in stage.outputs()}
        for pin in stage.outputs():
            if (stage.cell, pin) not in functions.outputs:
                raise PathsError(f"{stage.name}: the library gives no function of {pin}")
            function, three_state = functions.outputs[stage.cell, pin]
            used = logic.names(function) + (logic.names(three_state) if three_state else [])
            unknown = [name for name in used if inputs.get(name) is None]
            if unknown:
                raise PathsError(f"{chain.key}: {', '.join(f'{stage.instance}/{name}' for name in unknown)} has no "
                                 "known level")
            if three_state is not None and logic.compile_function(three_state)(inputs):
                values[stage.net(pin)] = (previous or {}).get(stage.net(pin))
            else:
                values[stage.net(pin)] = logic.compile_function(function)(inputs)
    return values


def phases(path):
    """Port levels in time order; the measured edge goes from the last but one to the last."""
    start, end = edge_levels(path.edge)
    held, timed = path.held, path.chain.input
    if not path.before:
        return [{**held, timed: start}, {**held, timed: end}]
    early = {**held, **dict(path.before)}
    return [{**early, timed: end}, {**early, timed: start}, {**held, timed: start}, {**held, timed: end}]


def expected(path, functions):
    """(levels just before the measured edge, levels after it) of every net."""
    values, history = None, []
    for ports in phases(path):
        values = settle(path.chain, functions, ports, values)
        history.append(values)
    return history[-2], history[-1]


def edges(path, functions):
    """[(pin, edge)] along the path, the input port first and the output port last, as OpenSTA names them."""
    before, after = expected(path, functions)
    chain = path.chain
    found = [(chain.input, path.edge)]
    for stage in chain.stages:
        for pin in stage.arc:
            net = stage.net(pin)
            if before.get(net) is None or after.get(net) is None:
                raise PathsError(f"{path.key}: {stage.instance}/{pin} has no known level around the edge")
            if before[net] == after[net]:
                raise PathsError(f"{path.key}: {stage.instance}/{pin} does not move, so the path is not sensitised")
            found.append((f"{stage.instance}/{pin}", "rise" if after[net] else "fall"))
    last = chain.stages[-1]
    if last.net(last.arc[1]) != chain.output:
        raise PathsError(f"{chain.key}: the last stage drives {last.net(last.arc[1])}, not {chain.output}")
    found.append((chain.output, found[-1][1]))
    return found


# opensta

def verilog(chain):
    inputs = chain.inputs()
    lines = [f"module {chain.module} ({', '.join(inputs + [chain.output])});"]
    lines += [f"  input {port};" for port in inputs]
    lines.append(f"  output {chain.output};")
    lines += [f"  wire {net};" for net in sorted(chain.driven() - {chain.output})]
    for stage in chain.stages:
        connections = ", ".join(f".{pin}({net})" for pin, net in stage.pins)
        lines.append(f"  {stage.name} {stage.instance} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def constraints(path):
    chain = path.chain
    lines = [f"set_input_transition {chain.slew} [all_inputs]", f"set_load {chain.load} [get_ports {chain.output}]"]
    lines += [f"set_case_analysis {level} [get_ports {port}]" for port, level in path.levels]
    return "\n".join(lines) + "\n"


def run_sta(path, liberty_path, netlist_path, folder, functions):
    """OpenSTA's log of one path and its file."""
    folder = Path(folder)
    chain = path.chain
    constraints_path = write_text(folder / "constraints.tcl", constraints(path))
    outputs = {f"{stage.instance}/{stage.arc[1]}" for stage in chain.stages}
    through = [word for pin, edge in edges(path, functions) if pin in outputs for word in (edge, pin)]
    environment = {**os.environ, "PATHS_LIBERTY": str(Path(liberty_path).resolve()),
                   "PATHS_NETLIST": str(Path(netlist_path).resolve()), "PATHS_TOP": chain.module,
                   "PATHS_CONSTRAINTS": str(constraints_path.resolve()),
                   "PATHS_INSTANCES": " ".join(stage.instance for stage in chain.stages),
                   "PATHS_EDGE": path.edge, "PATHS_INPUT": chain.input, "PATHS_OUTPUT": chain.output,
                   "PATHS_THROUGH": " ".join(through)}
    log = folder / "sta.log"
    result = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    write_text(log, text)
    if result.returncode != 0:
        raise PathsError(f"{path.key}: sta exited with {result.returncode}, see {log}")
    return text, log


_NUMBER = r"(-?\d+\.\d{6})"
_ROW = re.compile(rf"(?:{_NUMBER}\s+)?{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+([\^v])\s+(\S+)\s+\((\S+)\)")
_EXTERNAL = re.compile(rf"{_NUMBER}\s+{_NUMBER}\s+([\^v])\s+input external delay")
_ARRIVAL = re.compile(rf"{_NUMBER}\s+data arrival time")
_CONSTANT = re.compile(r"(\S+) ([01X])")
_EDGES = {"^": "rise", "v": "fall"}


@dataclass
class Row:
    cap: float
    slew: float
    delay: float
    time: float
    edge: str
    pin: str
    cell: str


@dataclass
class Timing:
    constants: dict
    rows: list
    arrival: float


def parse_sta(text, source="sta"):
    """Constants and the one reported path of an OpenSTA log of sta/paths.tcl; every line must be accounted for."""
    constants, report, section, ended = {}, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        where = f"{source}:{number}"
        if re.search(r"\b(warning|error)\b", stripped, re.I):
            raise PathsError(f"{where}: {stripped}")
        if ended and stripped:
            raise PathsError(f"{where}: cannot account for '{stripped}' after the end")
        if stripped.startswith("paths: constants "):
            section = stripped.split()[-1]
            if section in constants:
                raise PathsError(f"{where}: the constants of {section} twice")
            constants[section] = {}
        elif stripped == "paths: report":
            if report is not None:
                raise PathsError(f"{where}: a second report")
            section, report = "report", []
        elif stripped == "paths: end":
            ended = True
        elif not stripped:
            continue
        elif section == "report":
            report.append(stripped)
        elif section is not None:
            match = _CONSTANT.fullmatch(stripped)
            if match is None:
                raise PathsError(f"{where}: cannot account for '{stripped}'")
            constants[section][match.group(1)] = match.group(2)
        else:
            raise PathsError(f"{where}: cannot account for '{stripped}'")
    if report is None:
        raise PathsError(f"{source}: no report")
    if not ended:
        raise PathsError(f"{source}: the log does not reach its end")
    rows, arrival = _report(report, source)
    return Timing(constants, rows, arrival)


def _report(lines, source):
    if lines == ["No paths found."]:
        raise PathsError(f"{source}: OpenSTA found no path")
    position = 0

    def take(pattern, what):
        nonlocal position
        if position >= len(lines):
            raise PathsError(f"{source}: the report ends before its {what}")
        match = re.fullmatch(pattern, lines[position])
        if match is None:
            raise PathsError(f"{source}: expected the {what}, found '{lines[position]}'")
        position += 1
        return match

    take(r"Startpoint: \S+ \(input port\)", "start point")
    take(r"Endpoint: \S+ \(output port\)", "end point")
    take(r"Path Group: unconstrained", "path group")
    take(r"Path Type: max", "path type")
    take(r"Cap\s+Slew\s+Delay\s+Time\s+Description", "column heads")
    take(r"-+", "rule")
    external = take(_EXTERNAL.pattern, "input external delay")
    if float(external.group(1)) != 0 or float(external.group(2)) != 0:
        raise PathsError(f"{source}: an input external delay of {external.group(1)} ns")
    rows = []
    while position < len(lines) and _ROW.fullmatch(lines[position]):
        cap, slew, delay, at, edge, pin, cell = _ROW.fullmatch(lines[position]).groups()
        rows.append(Row(None if cap is None else float(cap), float(slew), float(delay), float(at), _EDGES[edge],
                        pin, cell))
        position += 1
    arrival = float(take(_ARRIVAL.pattern, "data arrival time").group(1))
    take(r"-+", "closing rule")
    take(r"\(Path is unconstrained\)", "path's status")
    if position != len(lines):
        raise PathsError(f"{source}: cannot account for '{lines[position]}'")
    if not rows:
        raise PathsError(f"{source}: a report without rows")
    rows.insert(0, Row(None, 0.0, 0.0, 0.0, _EDGES[external.group(3)], "input external delay", ""))
    return rows, arrival


def check_timing(path, timing, functions, source="sta"):
    """OpenSTA's delay in ns, after the report is held to the pins, cells and edges the path means."""
    chain = path.chain
    wanted = edges(path, functions)
    external, rows = timing.rows[0], timing.rows[1:]
    if external.edge != path.edge:
        raise PathsError(f"{source}: the input external delay is a {external.edge}, not a {path.edge}")
    found = [(row.pin, row.edge) for row in rows]
    if found != wanted:
        raise PathsError(f"{source}: the report runs through "
                         f"{', '.join(f'{pin} {edge}' for pin, edge in found)}, not "
                         f"{', '.join(f'{pin} {edge}' for pin, edge in wanted)}")
    cells = {stage.instance: stage.name for stage in chain.stages}
    for row in rows:
        want = cells[row.pin.split("/")[0]] if "/" in row.pin else "in" if row.pin == chain.input else "out"
        if row.cell != want:
            raise PathsError(f"{source}: {row.pin} is a {row.cell}, not a {want}")
    drivers = {chain.input} | {f"{stage.instance}/{stage.arc[1]}" for stage in chain.stages}
    for row in rows:
        if (row.cap is None) == (row.pin in drivers):
            raise PathsError(f"{source}: {row.pin} {'has no' if row.cap is None else 'has a'} load in the report")
    if abs(rows[0].slew - chain.slew) > 1e-6:
        raise PathsError(f"{source}: the input slew is {rows[0].slew} ns, not {chain.slew}")
    driver = rows[-2]
    if abs(driver.cap - chain.load) > 1e-6:
        raise PathsError(f"{source}: {driver.pin} drives {driver.cap} pF, not the load {chain.load}")
    clock = 0.0
    for row in rows:
        if abs(clock + row.delay - row.time) > 2e-6:
            raise PathsError(f"{source}: {row.pin} arrives at {row.time} ns, not {clock} + {row.delay}")
        clock = row.time
    if abs(timing.arrival - clock) > 1e-6:
        raise PathsError(f"{source}: the data arrival time {timing.arrival} ns is not the last row's {clock}")
    if not timing.arrival > 0:
        raise PathsError(f"{source}: a path delay of {timing.arrival} ns")
    return timing.arrival


def stage_rows(path, timing):
    """[(pin, arrival, slew)] in ns of the stage outputs on a reported path."""
    outputs = [f"{stage.instance}/{stage.arc[1]}" for stage in path.chain.stages]
    return [(row.pin, row.time, row.slew) for row in timing.rows if row.pin in outputs]


# ngspice

def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def circuit(chain, corner, netlists, vdd=kit.VDD):
    """The deck of one chain at one corner; netlists maps each cell to its aged netlist."""
    stages = []
    for stage in chain.stages:
        path = Path(netlists[stage.cell]).resolve()
        try:
            ports = netlist.read(path, stage.name).ports
        except netlist.NetlistError as error:
            raise PathsError(str(error)) from None
        pins = dict(stage.pins)
        missing = [port for port in ports if port not in SUPPLIES and port not in pins]
        strays = sorted(set(pins) - set(ports))
        if missing or strays:
            raise PathsError(f"{path}: {stage.name} has ports {' '.join(ports)}, the chain {chain.key} connects "
                             f"{' '.join(pins)}")
        stages.append(dict(instance=stage.instance, cell=stage.name,
                           nodes=[SUPPLIES[port] if port in SUPPLIES else pins[port] for port in ports]))
    includes = list(dict.fromkeys(str(Path(netlists[stage.cell]).resolve()) for stage in chain.stages))
    title = (f"timed paths of the {chain.key} chain ({', '.join(stage.cell for stage in chain.stages)}) at {corner}, "
             f"{chain.slew} ns input slew, {chain.load} pF load")
    return _environment().get_template("paths.sp.j2").render(
        title=title, header=spice.header().rstrip(), netlists=includes, vdd=vdd, stages=stages,
        inputs=chain.inputs(), output=chain.output, load=f"{chain.load * 1e-12:.6e}", held=chain.held,
        open_ohm=f"{three_state.OPEN_OHM:.6g}")


def settings(path, functions, vdd=kit.VDD):
    """Waveforms, times and expected levels of one path's transient."""
    chain = path.chain
    inputs = chain.inputs()
    held = path.held
    if set(held) != set(inputs[1:]):
        raise PathsError(f"{path.key}: holds {', '.join(sorted(held))}, and the chain's side inputs are "
                         f"{', '.join(sorted(inputs[1:]))}")
    ramp = pulse.ramp_s(chain.slew)
    start, end = edge_levels(path.edge)
    moved = dict(path.before)
    if moved:
        switch_at = START + ramp + SETTLE
        edge_at = switch_at + ramp + SETTLE
        corners = [(START, end), (START + ramp, start), (edge_at, start), (edge_at + ramp, end)]
    else:
        edge_at = START
        corners = [(START, start), (START + ramp, end)]
    waves = {chain.input: corners}
    for port in inputs[1:]:
        if port in moved:
            waves[port] = [(switch_at, moved[port]), (switch_at + ramp, held[port])]
        else:
            waves[port] = [(0.0, held[port]), (START, held[port])]
    before, after = expected(path, functions)
    release = edge_at - (three_state.ENABLE_START - three_state.SWITCH_OFF)
    for net in chain.held:
        if before.get(net) is None:
            raise PathsError(f"{path.key}: {net} has no known level to be held at")
        waves[f"hold_{net}"] = [(0.0, before[net]), (START, before[net])]
        waves[f"switch_{net}"] = ([(0.0, 1), (release, 1), (release + three_state.SWITCH_EDGE, 0)] if moved
                                  else [(0.0, 0), (START, 0)])
    waves = {port: pulse.pwl([(at, level * vdd) for at, level in corners]) for port, corners in waves.items()}

    nets = sorted(chain.driven())
    outputs = {f"{stage.instance}/{stage.arc[1]}": stage.net(stage.arc[1]) for stage in chain.stages}
    stages = [(outputs[pin], edge) for pin, edge in edges(path, functions) if pin in outputs]
    return dict(key=path.key, waves=waves, input=chain.input, output=chain.output, input_edge=path.edge,
                output_edge=stages[-1][1], half=vdd / 2, low=SLEW_LOW * vdd, high=SLEW_HIGH * vdd,
                edge_at=f"{edge_at:.6e}", stages=stages, nets=nets, stop=edge_at + ramp + WINDOW,
                before={net: before[net] for net in nets}, after={net: after[net] for net in nets})


def commands(setting, stop, step):
    text = _environment().get_template("paths_path.j2").module.transient(setting, f"{stop:.6e}", f"{step:.6e}")
    return [line for line in text.splitlines() if line.strip()]


def read_result(output, setting, vdd=kit.VDD, source="ngspice"):
    """(delay, [(net, arrival, slew)] of the stage outputs on the path) in ns of one path's transient, after every
    driven net is held to its levels."""
    tag = "@@path"
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [tag]]
    nets, stages = setting["nets"], setting["stages"]
    if len(found) != 1:
        raise PathsError(f"{source}: {setting['key']}: {len(found)} result lines")
    words = found[0]
    if len(words) != 2 + 2 * len(stages) + 2 * len(nets) or words[0] != setting["key"]:
        raise PathsError(f"{source}: {setting['key']}: cannot read the result '{' '.join(words)}'")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise PathsError(f"{source}: {setting['key']}: not a number in '{' '.join(words)}'") from None
    if not all(math.isfinite(value) for value in values):
        raise PathsError(f"{source}: {setting['key']}: not a finite number in '{' '.join(words)}'")
    delay, timing, levels = values[0], values[1:1 + 2 * len(stages)], values[1 + 2 * len(stages):]
    for when, offset in (("before", 0), ("after", len(nets))):
        for index, net in enumerate(nets):
            volts, level = levels[offset + index], setting[when][net]
            if abs(volts - level * vdd) > SETTLED_SHARE * vdd:
                moment = "before the edge" if when == "before" else "at the end"
                raise PathsError(f"{source}: {setting['key']}: {net} is at {volts:.3f} V {moment}, not within "
                                 f"{SETTLED_SHARE:.0%} of {level * vdd:g} V")
    if not delay > 0:
        raise PathsError(f"{source}: {setting['key']}: a delay of {delay} s")
    arrivals = [(net, timing[2 * index] * 1e9, timing[2 * index + 1] * 1e9) for index, (net, _) in enumerate(stages)]
    if any(not slew > 0 for _, _, slew in arrivals):
        raise PathsError(f"{source}: {setting['key']}: a stage slew that is not above 0")
    return delay * 1e9, arrivals


def deck_levels(circuit_text, command_lines, ports_of, vdd=kit.VDD):
    """{(instance, pin): level} of every cell pin on a source, None where the source moves after the measured
    edge starts."""
    commands_text = "\n".join(command_lines)
    trigger = re.search(r"^meas tran delay trig .*?\btd=(\S+)", commands_text, re.M)
    if trigger is None:
        raise PathsError("the commands measure no delay")
    edge_at = float(trigger.group(1))
    waves = {}
    for port, text in re.findall(r"^alter @v(\S+)\[pwl\] = \[ (.*) \]$", commands_text, re.M):
        numbers = [float(word) for word in text.split()]
        waves[port] = list(zip(numbers[::2], numbers[1::2]))
    levels = {}
    for line in circuit_text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        instance, nodes, cell = words[0][1:], words[1:-1], words[-1]
        if cell not in ports_of or len(ports_of[cell]) != len(nodes):
            raise PathsError(f"the deck's {words[0]} does not match the ports of {cell}")
        for pin, node in zip(ports_of[cell], nodes):
            if node not in waves:
                continue
            corners = waves[node]
            later = [volts for at, volts in corners if at >= edge_at]
            at_edge = _value(corners, edge_at)
            if any(abs(volts - at_edge) > 1e-9 for volts in later):
                levels[instance, pin] = None
            elif min(abs(at_edge), abs(at_edge - vdd)) > 1e-9:
                raise PathsError(f"the deck holds {instance}/{pin} at {at_edge} V, which is not a rail")
            else:
                levels[instance, pin] = round(at_edge / vdd)
    return levels


def _value(corners, at):
    before = [corner for corner in corners if corner[0] <= at]
    after = [corner for corner in corners if corner[0] > at]
    if not before:
        return corners[0][1]
    if not after:
        return before[-1][1]
    (start, low), (end, high) = before[-1], after[0]
    return low + (high - low) * (at - start) / (end - start)


def agree(path, deck, constants):
    """The deck and OpenSTA hold every side input of every stage at the same level, and leave the path free."""
    for stage in path.chain.stages:
        found = constants.get(stage.instance)
        if found is None:
            raise PathsError(f"{path.key}: OpenSTA gave no constants of {stage.instance}")
        for pin, _ in stage.pins:
            if pin in stage.outputs():
                continue
            sta = found.get(pin)
            if sta is None:
                raise PathsError(f"{path.key}: OpenSTA gave no level of {stage.instance}/{pin}")
            on_path = pin == stage.arc[0]
            simulated = deck.get((stage.instance, pin), "driven")
            if on_path:
                if sta != "X" or simulated not in (None, "driven"):
                    raise PathsError(f"{path.key}: {stage.instance}/{pin} is on the path and held at {sta} in "
                                     f"OpenSTA, {simulated} in the deck")
            elif simulated in (None, "driven") or str(simulated) != sta:
                raise PathsError(f"{path.key}: {stage.instance}/{pin} is held at {simulated} in the deck and "
                                 f"{sta} in OpenSTA")


def simulate(deck_text, settings_list, folder, halve=()):
    """{(path key, step): (delay, stage arrivals)} of one chain at one corner (read_result), one ngspice session in
    its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "paths.sp"
    deck.write_text(deck_text)
    found = {}
    with spice.Session(deck, folder) as session:
        for setting in settings_list:
            steps = (MAX_STEP, MAX_STEP / 2) if setting["key"] in halve else (MAX_STEP,)
            for step in steps:
                output, _ = session.transient(lambda stop, largest: commands(setting, stop, largest),
                                              setting["stop"], step)
                found[setting["key"], step] = read_result(output, setting, source=str(deck))
    return found


# comparison and report

@dataclass
class Result:
    path: TimedPath
    corner: str
    sta: float
    spice: float
    stages: tuple = ()

    @property
    def error(self):
        return self.sta / self.spice - 1

    @property
    def passed(self):
        return abs(self.error) <= BOUND


def worst(results):
    """The result of the largest miss, either way; the first of equals."""
    if not results:
        raise PathsError("no results to judge")
    return max(results, key=lambda result: abs(result.error))


def revision():
    """The commit and date of the run, in words."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PathsError(f"git cannot name the commit: {error}") from None
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    return f"commit {commit} of {date}" + (" with local changes" if changed else "")


def report_text(results, steps, run, command, libraries, seconds, workers):
    chains = list(dict.fromkeys(result.path.chain for result in results))
    lines = [f"<!-- generated by `{command}` (jigaged paths) on {run} -->", "# Timed paths", "",
             f"The figures below come from `{command}` on {run}, with the libraries in {libraries}, and took "
             f"{seconds:.0f} s on {workers} workers. Each path is timed by OpenSTA against the corner's Liberty with "
             "its side inputs held by case analysis, and simulated in ngspice on the corner's aged netlists with the "
             f"same input ramp, side levels and load. A path passes when OpenSTA lies within {BOUND:.0%} of ngspice.",
             "", "| chain | stages | input slew (ns) | load (pF) |", "|---|---|---|---|"]
    for chain in chains:
        stages = ", ".join(f"{stage.cell} {stage.arc[0]} to {stage.arc[1]}" for stage in chain.stages)
        lines.append(f"| {chain.key} | {stages} | {chain.slew:g} | {chain.load:g} |")
    lines += ["", "| path | corner | OpenSTA (ps) | ngspice (ps) | error | verdict |", "|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.path.title} | {result.corner} | {result.sta * 1e3:.2f} | {result.spice * 1e3:.2f} "
                     f"| {result.error:+.2%} | {'pass' if result.passed else 'miss'} |")
    lines.append("")
    for key in dict.fromkeys(key for key, _ in steps):
        moves = ", ".join(f"{fine / coarse - 1:+.4%} at {corner}" for (other, corner), (coarse, fine) in steps.items()
                          if other == key)
        lines.append(f"Halving the maximum step from {MAX_STEP * 1e12:g} ps moved the delay of {key} by {moves}, "
                     f"against a limit of {STEP_SHARE:.1%}.")
    broad = [result for result in results if abs(result.error) > BOUND / 2]
    if broad:
        lines += ["", f"Stage by stage, each path beyond {BOUND / 2:.0%}:", "",
                  "| path | corner | stage output | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) "
                  "| ngspice slew (ps) |", "|---|---|---|---|---|---|---|"]
        for result in broad:
            for pin, arrival, slew, simulated_arrival, simulated_slew in result.stages:
                lines.append(f"| {result.path.title} | {result.corner} | {pin} | {arrival * 1e3:.2f} | "
                             f"{simulated_arrival * 1e3:.2f} | {slew * 1e3:.2f} | {simulated_slew * 1e3:.2f} |")
    missed = [result for result in results if not result.passed]
    largest = worst(results)
    lines += ["", f"{len(results) - len(missed)} of {len(results)} paths pass. The largest error is "
              f"{largest.error:+.2%} ({largest.path.title} at {largest.corner})."]
    return "\n".join(lines) + "\n"


def _cells(paths):
    return list(dict.fromkeys(stage.cell for path in paths for stage in path.chain.stages))


def run(corners, lib, netlists, out, report, workers=2, command="jigaged paths", paths=PATHS, halve=None):
    """Times and simulates every path at every corner and writes the report.

    Returns the results, the delays at the step and at half of it of the paths in halve (the first path unless
    given), and a line for every miss; anything that cannot run raises.
    """
    begin = time.monotonic()
    out = Path(out)
    cells = _cells(paths)
    halve = (paths[0].key,) if halve is None else tuple(halve)
    chains = list(dict.fromkeys(path.chain for path in paths))
    for chain in chains:
        write_text(out / "netlists" / f"{chain.module}.v", verilog(chain))

    # opensta, and the deck of every chain held against it
    timings, jobs = {}, []
    for corner in corners:
        library = library_path(lib, corner)
        functions = Functions.read(library, cells)
        netlist_paths = {cell: Path(netlists) / corner / f"{kit.full_name(cell)}.sp" for cell in cells}
        ports_of = {}
        for cell, path in netlist_paths.items():
            try:
                ports_of[kit.full_name(cell)] = netlist.read(path, kit.full_name(cell)).ports
            except netlist.NetlistError as error:
                raise PathsError(str(error)) from None
        for chain in chains:
            deck_text = circuit(chain, corner, netlist_paths)
            chain_settings = []
            for path in [path for path in paths if path.chain == chain]:
                folder = out / corner / chain.key / path.key
                text, log = run_sta(path, library, out / "netlists" / f"{chain.module}.v", folder, functions)
                timing = parse_sta(text, str(log))
                timings[path.key, corner] = (check_timing(path, timing, functions, str(log)),
                                             stage_rows(path, timing))
                setting = settings(path, functions)
                lines = commands(setting, setting["stop"], MAX_STEP)
                write_text(folder / "commands.sp", "\n".join(lines) + "\n")
                agree(path, deck_levels(deck_text, lines, ports_of), timing.constants)
                chain_settings.append(setting)
            transients = len(chain_settings) + len([key for key in halve if key in {s["key"] for s in chain_settings}])
            jobs.append((transients, corner, deck_text, chain_settings, out / corner / chain.key))

    # ngspice, the longest decks first
    jobs.sort(key=lambda job: -job[0])
    found = joblib.Parallel(n_jobs=workers, backend="loky")(
        joblib.delayed(simulate)(deck_text, chain_settings, folder, halve)
        for _, _, deck_text, chain_settings, folder in jobs)
    delays = {(key, corner, step): delay for (_, corner, *_), result in zip(jobs, found)
              for (key, step), delay in result.items()}

    results = []
    for corner in corners:
        for path in paths:
            (sta, sta_stages), (delay, arrivals) = timings[path.key, corner], delays[path.key, corner, MAX_STEP]
            stages = tuple((pin, time_at, slew, arrival, simulated)
                           for (pin, time_at, slew), (_, arrival, simulated) in zip(sta_stages, arrivals))
            results.append(Result(path, corner, sta, delay, stages))
    steps = {(key, corner): (delays[key, corner, MAX_STEP][0], delays[key, corner, MAX_STEP / 2][0])
             for key in halve for corner in corners}
    write_text(report, report_text(results, steps, revision(), command, lib, time.monotonic() - begin, workers))

    problems = [f"{result.path.key} at {result.corner}: OpenSTA {result.sta * 1e3:.2f} ps, ngspice "
                f"{result.spice * 1e3:.2f} ps ({result.error:+.2%})" for result in results if not result.passed]
    problems += [f"halving the step moved {key} at {corner} by {fine / coarse - 1:+.4%}"
                 for (key, corner), (coarse, fine) in steps.items() if abs(fine / coarse - 1) >= STEP_SHARE]
    return results, steps, problems
