import argparse
import csv
import io
import math
import statistics
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import kit, liberty, netlist, spice
from .characterise import arcs, combinational
from .files import write_text

NETLISTS = ("extracted", "schematic")
CONVENTIONS = ("index", "pin")
TIMING_TYPES = (arcs.COMBINATIONAL, arcs.ENABLE)
TABLES = {"delay": "cell_{}", "slew": "{}_transition"}
COLUMNS = ("cell", "arc", "timing_type", "edge", "slew_ns", "load_pf", "netlist", "convention", "external_pf",
           "quantity", "simulated_ps", "kit_ps", "error_pct")

# a point must sit on the kit's axis within this share, because the Liberty prints seven digits
AXIS_SHARE = 1e-5

_THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
               "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
               "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


class KitPointError(ValueError):
    pass


@dataclass
class Result:
    delay: float
    slew: float
    external: float
    state: str


def conventions(library):
    """The kit Liberty's delay and slew thresholds as shares of VDD, and its slew derate."""
    found = {}
    for name in _THRESHOLDS:
        value = library.attr(name)
        if value is None:
            raise KitPointError(f"the kit's Liberty has no {name}")
        try:
            found[name] = float(value)
        except ValueError:
            raise KitPointError(f"the kit's Liberty gives {name} = {value!r}, not a number") from None
    shares = {name: value / 100 for name, value in found.items() if name.endswith("_pct_rise")
              or name.endswith("_pct_fall")}
    for edge in arcs.EDGES:
        if not 0 <= shares[f"slew_lower_threshold_pct_{edge}"] < shares[f"slew_upper_threshold_pct_{edge}"] <= 1:
            raise KitPointError(f"the kit's Liberty has slew thresholds of the {edge} out of order")
    if not found["slew_derate_from_library"] > 0:
        raise KitPointError("the kit's slew_derate_from_library is not above 0")
    return {**shares, "derate": found["slew_derate_from_library"]}


def levels(rules, input_edge, output_edge, vdd=kit.VDD):
    """Voltages of the delay and slew measures of one input and output edge."""
    lower = rules[f"slew_lower_threshold_pct_{output_edge}"] * vdd
    upper = rules[f"slew_upper_threshold_pct_{output_edge}"] * vdd
    return dict(input=rules[f"input_threshold_pct_{input_edge}"] * vdd,
                output=rules[f"output_threshold_pct_{output_edge}"] * vdd,
                slew_from=lower if output_edge == "rise" else upper,
                slew_to=upper if output_edge == "rise" else lower)


def drive(slew, rules, input_edge):
    """The slew that gives the characteriser's straight ramp the kit's input edge.

    The kit's index times the derate is the time between its slew thresholds, and the characteriser's ramp
    spans that time between its own.
    """
    span = rules[f"slew_upper_threshold_pct_{input_edge}"] - rules[f"slew_lower_threshold_pct_{input_edge}"]
    return slew * rules["derate"] * (combinational.SLEW_HIGH - combinational.SLEW_LOW) / span


def parse_arc(text):
    pin, dash, output = text.partition("-")
    if not dash or not pin or not output:
        raise KitPointError(f"{text!r} is not an arc; write it as PIN-OUTPUT (A-Z)")
    return pin, output


def _kit_tables(cell_group, pin, output, timing_type):
    output_group = cell_group.one("pin", output)
    if output_group is None:
        return []
    return [timing for timing in output_group.all("timing") if timing.attr("related_pin") == pin
            and timing.attr("timing_type", arcs.COMBINATIONAL) == timing_type]


def _on_axis(axis, value, name):
    for index, item in enumerate(axis):
        if abs(item - value) <= AXIS_SHARE * abs(item):
            return index
    raise KitPointError(f"{name} {value} is not on the kit's axis ({', '.join(f'{item:g}' for item in axis)})")


def kit_value(timings, quantity, output_edge, slew, load):
    """The kit's table entry at a grid point, in ns; the largest where the kit splits the arc by sense."""
    values = []
    for timing in timings:
        table = timing.one(TABLES[quantity].format(output_edge))
        if table is None:
            continue
        slews, loads = (liberty.numbers(table.attr(name)[0]) for name in ("index_1", "index_2"))
        rows = [liberty.numbers(row) for row in table.attr("values")]
        values.append(rows[_on_axis(slews, slew, "slew")][_on_axis(loads, load, "load")])
    if not values:
        raise KitPointError(f"the kit has no {TABLES[quantity].format(output_edge)} table for the arc")
    return max(values)


class Point:
    """One arc of one cell at one point of the kit's grid."""

    def __init__(self, cell, arc, slew=None, load=None, library=None):
        self.name = kit.full_name(cell)
        self.library = library or liberty.read(kit.tt_liberty(), [self.name])
        self.group = self.library.one("cell", self.name)
        if self.group is None:
            raise KitPointError(f"{self.name}: not in the kit's Liberty")
        self.pin, self.output = parse_arc(arc)
        self.timings = []
        for timing_type in TIMING_TYPES:
            self.timings = _kit_tables(self.group, self.pin, self.output, timing_type)
            if self.timings:
                self.timing_type = timing_type
                break
        if not self.timings:
            raise KitPointError(f"{self.name}: the kit has no delay arc {arc} (combinational or "
                                f"{arcs.ENABLE})")

        # without a slew and load the arc alone is read, for its axes
        slews, loads = self.axes()
        self.slew = None if slew is None else slews[_on_axis(slews, slew, "slew")]
        self.load = None if load is None else loads[_on_axis(loads, load, "load")]
        self.rules = conventions(self.library)

    @property
    def arc_name(self):
        return f"{self.pin}-{self.output}"

    def axes(self):
        table = next(group for group in self.timings[0].groups if group.attr("index_1") is not None)
        return tuple(liberty.numbers(table.attr(name)[0]) for name in ("index_1", "index_2"))

    def external(self, convention):
        """The load placed on the output: the index, or the index less the kit's capacitance of the output."""
        if convention == "index":
            return self.load
        if convention != "pin":
            raise KitPointError(f"{convention!r} is not a load convention ({', '.join(CONVENTIONS)})")
        own = float(self.group.one("pin", self.output).attr("capacitance", 0.0))
        if not self.load - own > 0:
            raise KitPointError(f"{self.name}: the load {self.load} pF is not above {self.output}'s own "
                                f"{own} pF")
        return self.load - own

    def kit(self, quantity, output_edge):
        return kit_value(self.timings, quantity, output_edge, self.slew, self.load)


def netlist_path(cell, source, extracted="build/netlists/fresh"):
    """The netlist of a source name, extracted or schematic (the kit's own), or a path as given."""
    if source == "extracted":
        return Path(extracted) / f"{kit.full_name(cell)}.sp"
    if source == "schematic":
        return kit.pdk_root() / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice"
    return Path(source)


def _cell(point, path):
    try:
        return arcs.read_cell(point.name, path, point.library)
    except (netlist.NetlistError, arcs.CharacteriseError) as error:
        raise KitPointError(str(error)) from None


def _template():
    return combinational._environment().get_template("kit_point.j2").module


def simulate(points, path, folder, conventions_wanted=("index",)):
    """{(point index, convention, output edge): Result} of every point on one netlist, in one ngspice session.

    Each entry is the slowest delay and the largest slew over the side states and input edges that give the
    output edge, as in the characteriser's tables, with delay and slew in ns.
    """
    if not points:
        return {}
    cell = _cell(points[0], path)
    requests = []
    for number, point in enumerate(points):
        if point.name != cell.name:
            raise KitPointError(f"{point.name}: one session holds one cell, {cell.name}")
        arc = cell.arc(point.output, point.pin, point.timing_type)
        for convention in conventions_wanted:
            external = point.external(convention)
            for state, _ in arc.states:
                for input_edge in arcs.input_edges(cell, arc, state):
                    speed = drive(point.slew, point.rules, input_edge)
                    requests.append((number, convention, external, state, input_edge,
                                     arcs.arc_id(arc, state, input_edge, speed, external)))

    text, settings = combinational.render(cell, "kit point", path, [request[-1] for request in requests])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "kit_point.sp"
    deck.write_text(text)
    macros = _template()

    found, done = {}, {}
    try:
        with spice.Session(deck, folder) as session:
            for (number, convention, external, state, input_edge, point_id), setting in zip(requests, settings):
                point = points[number]
                edge = setting["output_edge"]

                # a convention that gives the same load, as on an output without a capacitance, is not run again
                if point_id not in done:
                    delay, slew = _run(session, macros, setting, levels(point.rules, input_edge, edge))
                    done[point_id] = delay, slew / point.rules["derate"]
                delay, slew = done[point_id]
                key = (number, convention, edge)
                best = found.get(key)
                name = arcs._state_name(state)
                if best is None:
                    found[key] = Result(delay, slew, external, name)
                else:
                    slowest = delay > best.delay
                    found[key] = Result(max(delay, best.delay), max(slew, best.slew), external,
                                        name if slowest else best.state)
    except (spice.SpiceError, arcs.CharacteriseError) as error:
        raise KitPointError(str(error)) from None
    return found


def _run(session, macros, setting, measure):
    """(delay, slew) in ns of one side state and input edge, by a coarse and a fine transient."""
    where = f"{session.deck}: {setting['label']}"
    lines = combinational._lines
    output, _ = session.transient(
        lambda stop, largest: lines(macros.coarse({**setting, "coarse_step": largest}, stop, measure)),
        setting["tstop"], setting["coarse_step"])
    step, settled = combinational.echoed(output, "@@fine", 2, where)
    output, _ = session.transient(lambda stop, largest: lines(macros.fine(setting, stop, largest, measure)), settled,
                                  step)
    rows = {setting["key"]: tuple(combinational.echoed(output, "@@result", 3, where))}
    return combinational.check([setting], rows, session.deck)[0]


def rows(point, source, results):
    """CSV rows of one point on one netlist, a delay and a slew for each output edge and convention."""
    found = []
    for (_, convention, edge), result in sorted(results.items(), key=lambda item: (item[0][1], item[0][2])):
        if convention != "index" and result.external == point.load:
            continue
        for quantity, value in (("delay", result.delay), ("slew", result.slew)):
            reference = point.kit(quantity, edge)
            found.append(dict(cell=kit.short_name(point.name), arc=point.arc_name, timing_type=point.timing_type,
                              edge=edge, slew_ns=f"{point.slew:g}", load_pf=f"{point.load:g}", netlist=source,
                              convention=convention, external_pf=f"{result.external:.7g}", quantity=quantity,
                              simulated_ps=f"{value * 1e3:.2f}", kit_ps=f"{reference * 1e3:.2f}",
                              error_pct=f"{(value / reference - 1) * 100:+.1f}"))
    return found


def medians(table):
    """{(cell, netlist, convention): (median of |error| in percent, entries)} over the rows."""
    groups = {}
    for row in table:
        groups.setdefault((row["cell"], row["netlist"], row["convention"]), []).append(abs(float(row["error_pct"])))
    return {key: (statistics.median(values), len(values)) for key, values in groups.items()}


def expand(text, axis, name):
    """The values of a point's slew or load: every value of the kit's axis for all, else the one given."""
    if text == "all":
        return list(axis)
    try:
        value = float(text)
    except ValueError:
        raise KitPointError(f"the {name} {text!r} is neither a number nor all") from None
    if not math.isfinite(value):
        raise KitPointError(f"the {name} {text!r} is not finite")
    return [value]


def csv_text(table, first_line):
    buffer = io.StringIO()
    buffer.write(f"# {first_line}\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigaged.kit_point",
                                     description="one arc of a cell at points of the kit's grid, against the "
                                                 "kit's own tables")
    parser.add_argument("--point", nargs=4, action="append", required=True, metavar=("CELL", "ARC", "SLEW", "LOAD"),
                        help="a cell, an arc (A-Z), and an input slew in ns and a load in pF on the kit's axes")
    parser.add_argument("--netlists", nargs="+", default=list(NETLISTS),
                        help="extracted, schematic (the kit's own) or a path")
    parser.add_argument("--extracted", default="build/netlists/fresh", help="folder of the extracted netlists")
    parser.add_argument("--conventions", nargs="+", default=["index"], choices=CONVENTIONS,
                        help="index: the load is the index; pin: the index less the kit's capacitance of the "
                             "output")
    parser.add_argument("--run", default="build/kit_point", help="folder of the ngspice runs")
    parser.add_argument("--out", help="CSV of the rows; printed unless given")
    arguments = parser.parse_args(argv)
    command = "python -m jigaged.kit_point " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        points = []
        for cell, arc, slew, load in arguments.point:
            whole = Point(cell, arc)
            slews, loads = whole.axes()
            points += [Point(cell, arc, each_slew, each_load, whole.library)
                       for each_slew in expand(slew, slews, "slew") for each_load in expand(load, loads, "load")]

        table = []
        for name in dict.fromkeys(point.name for point in points):
            group = [point for point in points if point.name == name]
            for source in arguments.netlists:
                path = netlist_path(name, source, arguments.extracted)
                folder = Path(arguments.run) / kit.short_name(name) / Path(source).stem
                results = simulate(group, path, folder, arguments.conventions)
                for number, point in enumerate(group):
                    table += rows(point, source, {key: value for key, value in results.items() if key[0] == number})
    except (KitPointError, kit.KitError, liberty.LibertyError) as error:
        print(f"kit_point: {error}", file=sys.stderr)
        return 1

    for (cell, source, convention), (median, count) in medians(table).items():
        print(f"kit_point: {cell} on the {source} netlist, load by {convention}: median |error| {median:.1f}% "
              f"over {count} entries")
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    text = csv_text(table, f"generated by `{command}` on {date} from its own ngspice runs")
    if arguments.out:
        print(f"kit_point: {write_text(arguments.out, text)}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
