import argparse
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import (accuracy, age, characterise, constraint_check, eta, kit, liberty, netlist, paths, profile, records,
               shift, spice, stress, three_state_check, verilog, views)
from .characterise import constraints, grid
from .files import write_text

# cells extracted and aged in every run, and those with Liberty in this release
EXTRACTED = ("clkinv_8", "o2bb2ai_1", "mux2i_2", "fa_1", "ebufn_4", "sdfxtp_1")
LIBRARY = ("clkinv_8", "o2bb2ai_1", "mux2i_2", "fa_1", "ebufn_4", "sdfxtp_1")
SAMPLE = ("clkinv_8", "o2bb2ai_1")
CORNERS = ("fresh", "eol_median", "eol_high")

# constraint searches of the bench, each in the first side state of its table
FLIP_FLOP = "sky130_fd_sc_hd__sdfxtp_1"
BENCH_SEARCHES = ((("D", "setup_rising", "rise"), (0.25, 0.25)), (("D", "hold_rising", "rise"), (0.25, 0.25)),
                  (("CLK", "min_pulse_width", "rise"), (0.102,)))

# the guessed search starts this far from the first search's value, so that it does not start at its answer
BENCH_OFFSET_NS = 1.5e-3


def _cells(names):
    return [kit.full_name(name) for name in names]


def extract(arguments):
    signoff = kit.tool("signoff")
    result = subprocess.run([signoff, "extract", arguments.config, *_cells(arguments.cells)])
    if result.returncode != 0:
        raise SystemExit(f"signoff extract exited with {result.returncode}")
    for name in _cells(arguments.cells):
        if not (Path("build/extracted") / f"{name}.spice").is_file():
            raise SystemExit(f"signoff extract wrote no build/extracted/{name}.spice")


def run_eta(arguments):
    extracted = [Path(arguments.extracted) / f"{name}.spice" for name in _cells(arguments.cells)]
    path = eta.write(extracted, arguments.out, arguments.run, arguments.samples, arguments.workers,
                     command=arguments.make_command)
    print(f"eta: {path}")
    if arguments.compare:
        differences = eta.compare(arguments.compare, path)
        for line in differences:
            print(f"eta: {line}")
        if differences:
            raise eta.EtaError(f"{path} differs from {arguments.compare} in {len(differences)} fields")
        print(f"eta: {path} equals {arguments.compare}")


def run_stress(arguments):
    mission = profile.load(arguments.profile)
    for path in stress.write(mission, arguments.cells, arguments.extracted, arguments.out,
                             arguments.workers).values():
        print(f"stress: {path}")


def run_shift(arguments):
    for corner in arguments.corners:
        if corner == "fresh":
            continue
        path = shift.write(arguments.profile, _cells(arguments.cells), arguments.stress, arguments.extracted,
                           arguments.eta, arguments.out, corner)
        print(f"shift: {path}")
    print(f"shift: {shift.write_provenance(arguments.profile, arguments.eta, arguments.out)}")


def run_age(arguments):
    for corner in arguments.corners:
        shift_csv = None if corner == "fresh" else Path(arguments.shifts) / f"{corner}.csv"
        for path in age.write(arguments.extracted, shift_csv, arguments.out, corner, _cells(arguments.cells)):
            print(f"age: {path}")


def run_characterise(arguments):
    cells = _cells(arguments.cells)
    record = None
    if any(corner != "fresh" for corner in arguments.corners):
        record = shift.read_provenance(arguments.shifts, arguments.profile)

    def netlist_path(name, corner):
        return Path(arguments.netlists) / corner / f"{name}.sp"

    records_folder = arguments.records or Path(arguments.run) / "records"
    results = characterise.build(cells, arguments.corners, netlist_path, arguments.run, arguments.workers,
                                 refine=arguments.refine, constraints=True, records_folder=records_folder)
    for corner in arguments.corners:
        for (name, result_corner), result in sorted(results.items()):
            if result_corner == corner:
                shapes = ", ".join(f"{output} {len(slews)} by {len(loads)}"
                                   for output, (slews, loads) in result.axes.items())
                print(f"characterise: {name} at {corner}: {shapes}, "
                      f"{result.points} points, {len(result.missed)} midpoints over half the bound")
                if result.missed:
                    print(f"  worst {grid.describe(grid.worst_miss(result.missed))}")

        # a cell that still misses the bound between grid points is left out of the library
        kept = {}
        for key, result in results.items():
            if key[1] == corner and result.failing:
                print(f"characterise: {key[0]} at {corner} is left out: {len(result.failing)} midpoints miss the "
                      f"bound, worst {grid.describe(grid.worst_miss(result.failing))}")
            elif key[1] == corner:
                kept[key] = result

        comment = [f"generated by `{arguments.make_command}` (jigaged characterise) from its own ngspice runs"]
        comment += shift.header(record, corner)
        intervals = [(name, corner, "/".join(table), result.constraints[table][0], interval, error)
                     for (name, _), result in sorted(kept.items())
                     for table, (interval, error) in result.intervals.items()]
        for out in arguments.out:
            path = characterise.write_library(kept, corner,
                                              Path(out) / f"{characterise.library_name(corner)}.lib", comment)
            print(f"characterise: {path}")

            # where the 1 ps check searches each constraint table
            if intervals:
                first_line = (f"generated by `{arguments.make_command}` (jigaged characterise): the interval of "
                              "each constraint table's largest midpoint error after refinement, in ns")
                written = write_text(constraint_check.intervals_path(path),
                                     constraint_check.intervals_text(intervals, first_line))
                print(f"characterise: {written}")

        # the sample holds its cells on their starting axes, the kit's, cut from the refined tables
        if arguments.sample:
            sample = {key: characterise.on_axes(result, result.cell.axes)
                      for key, result in kept.items() if key[0] in _cells(SAMPLE)}
            path = characterise.write_library(sample, corner,
                                              Path(arguments.sample) / f"{characterise.library_name(corner)}.lib",
                                              comment)
            print(f"characterise: {path}")


def run_accuracy(arguments):
    path = accuracy.write(arguments.report, arguments.reference, arguments.out, arguments.run,
                          arguments.constraint_checks, arguments.notes)
    print(f"accuracy: {path}")


def check_constraints(arguments):
    search, constraints_of = constraint_check.searches()
    library = arguments.library or Path("lib") / f"{characterise.library_name(arguments.corner)}.lib"
    out = arguments.out or Path(arguments.run) / f"{arguments.corner}.csv"
    constraint_check.write(library, arguments.corner, arguments.netlists, arguments.run, out, search, constraints_of,
                           arguments.workers, arguments.make_command)


def check_three_state(arguments):
    library = arguments.library or Path("lib") / f"{characterise.library_name(arguments.corner)}.lib"
    out = arguments.out or Path(arguments.run) / f"{arguments.corner}.csv"
    grid_points = three_state_check.WHOLE_GRID if arguments.whole_grid else three_state_check.GRID_POINTS
    three_state_check.write(library, arguments.corner, arguments.netlists, arguments.run, out, arguments.workers,
                            arguments.make_command, grid_points=grid_points, centres=three_state_check.CENTRES)


def run_verilog(arguments):
    cells = _cells(arguments.cells) if arguments.cells else None
    for path in verilog.write(arguments.library, arguments.out, arguments.make_command, cells):
        print(f"verilog: {path}")


def run_views(arguments):
    libraries = [(corner, Path(arguments.lib) / f"{characterise.library_name(corner)}.lib")
                 for corner in arguments.corners]
    views.run(libraries, arguments.out, arguments.models)


def run_paths(arguments):
    command = arguments.make_command or "jigaged paths " + " ".join(sys.argv[2:])
    try:
        _, _, problems = paths.run(arguments.corners, arguments.lib, arguments.netlists, arguments.out,
                                   arguments.report, arguments.workers, command)
    except paths.PathsError as error:
        raise SystemExit(f"jigaged paths: {error}") from None
    print(f"paths: {arguments.report}")
    if problems:
        for line in problems:
            print(f"paths: {line}", file=sys.stderr)
        raise SystemExit(f"jigaged paths: {len(problems)} failed, see {arguments.report}")


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def bench(arguments):
    if "points" in arguments.parts:
        bench_points(arguments)
    if "constraints" in arguments.parts:
        bench_constraints(arguments)


def bench_points(arguments):
    """CPU seconds a table point costs: one side state an arc, both edges, every grid point, one worker."""
    jobs = []
    for name in _cells(arguments.cells):
        netlist = Path(arguments.netlists) / "fresh" / f"{name}.sp"
        cell = characterise.read_cell(name, netlist)
        for arc in cell.arcs:
            arc.states = arc.states[:1]
        jobs.append((cell, "fresh", netlist, characterise.grid_ids(cell, cell.axes),
                     Path(arguments.run) / kit.short_name(name)))
    # one worker runs in this process, which drives ngspice through its pipe and reads its output
    before, own = _children_cpu(), _own_cpu()
    _, tally = characterise.run_jobs(jobs, 1)
    seconds, driver = _children_cpu() - before, _own_cpu() - own
    print(f"bench: {tally.points} points in {tally.decks} decks, {tally.transients} transients, {seconds:.1f} CPU s "
          f"in ngspice and {driver:.1f} in jigaged, {(seconds + driver) / tally.points:.3f} CPU s a point with the "
          f"model parse shared")


def bench_constraints(arguments):
    """Transients and CPU seconds a constraint search of the fresh flip-flop costs, from the kit's bracket and
    from a guess, one worker. Every search has a deck of its own, so the model parse is measured alone and left
    out."""
    library = liberty.read(kit.tt_liberty(), [FLIP_FLOP])
    listed = {item.key: item for item in constraints.constraints_of(FLIP_FLOP, library)}
    netlist = Path(arguments.netlists) / "fresh" / f"{FLIP_FLOP}.sp"
    folder = Path(arguments.run) / kit.short_name(FLIP_FLOP)
    shutil.rmtree(folder, ignore_errors=True)

    # a session that runs no search parses the models and stops
    ff = constraints.flip_flop(library.one("cell", FLIP_FLOP))
    deck = folder / "parse" / "constraints.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(constraints.render(ff, "fresh", netlist, listed[BENCH_SEARCHES[0][0]],
                                       characterise.read_cell(FLIP_FLOP, netlist).ports, kit.VDD))
    cpu, wall = _children_cpu(), time.monotonic()
    with spice.Session(deck, deck.parent):
        pass
    parse, parse_wall = _children_cpu() - cpu, time.monotonic() - wall

    totals = {"kit bracket": [], "guess": []}
    for key, point in BENCH_SEARCHES:
        constraint = listed[key]
        state = constraint.states[0]
        guesses = None
        for start in totals:
            cpu, wall = _children_cpu(), time.monotonic()
            (found,) = constraints.measure(FLIP_FLOP, "fresh", netlist, constraint, {point: [state]},
                                           folder / "_".join(key) / start.split()[-1], guesses=guesses).values()
            cpu, wall = _children_cpu() - cpu - parse, time.monotonic() - wall - parse_wall
            totals[start].append((found.runs, cpu, wall))
            print(f"bench: {'/'.join(key)} at {', '.join(f'{value:g}' for value in point)} ns in "
                  f"{','.join(f'{pin}={level}' for pin, level in state.items())} from the {start}: {found.value * 1e3:.4f} ps, "
                  f"{found.runs} transients, {cpu:.1f} CPU s, {wall:.1f} s wall")
            guesses = {point: found.value + BENCH_OFFSET_NS}
    for start, rows in totals.items():
        runs, cpu, wall = (sum(row[index] for row in rows) / len(rows) for index in range(3))
        print(f"bench: from the {start}, {runs:.1f} transients, {cpu:.1f} CPU s and {wall:.1f} s wall a search, "
              f"{cpu / runs:.2f} CPU s a transient")
    print(f"bench: {parse:.1f} CPU s and {parse_wall:.1f} s wall a model parse, left out above")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jigaged")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("extract", help="extract the kit layouts with signoff extract")
    command.add_argument("--config", default="signoff/jigaged.toml")
    command.add_argument("--cells", nargs="+", default=list(EXTRACTED))
    command.set_defaults(function=extract)

    command = commands.add_parser("eta", help="sigma of Vth and eta per flavour and geometry from the kit's mismatch")
    command.add_argument("--cells", nargs="+", default=list(EXTRACTED))
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--out", default="reports/eta.csv")
    command.add_argument("--run", default="build/eta")
    command.add_argument("--samples", type=int, default=eta.SAMPLES)
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--compare", help="a committed table that the written one must equal")
    command.add_argument("--command", dest="make_command", default="make eta",
                         help="the command named in the first line")
    command.set_defaults(function=run_eta)

    command = commands.add_parser("stress", help="per-transistor duty from workload transients")
    command.add_argument("--profile", default="profiles/default.toml")
    command.add_argument("--cells", nargs="+", default=list(EXTRACTED))
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--out", default="build/stress")
    command.add_argument("--workers", type=int, default=2)
    command.set_defaults(function=run_stress)

    command = commands.add_parser("shift", help="threshold shift per transistor and corner")
    command.add_argument("--profile", default="profiles/default.toml")
    command.add_argument("--cells", nargs="+", default=list(EXTRACTED))
    command.add_argument("--corners", nargs="+", default=list(CORNERS))
    command.add_argument("--stress", default="build/stress")
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--eta", default="reports/eta.csv")
    command.add_argument("--out", default="build/shift")
    command.set_defaults(function=run_shift)

    command = commands.add_parser("age", help="aged netlists with gate-series sources")
    command.add_argument("--cells", nargs="+", default=list(EXTRACTED))
    command.add_argument("--corners", nargs="+", default=list(CORNERS))
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--shifts", default="build/shift")
    command.add_argument("--out", default="build/netlists")
    command.set_defaults(function=run_age)

    command = commands.add_parser("characterise", help="delay, slew and capacitance tables, and Liberty")
    command.add_argument("--cells", nargs="+", default=list(LIBRARY))
    command.add_argument("--corners", nargs="+", default=list(CORNERS))
    command.add_argument("--netlists", default="build/netlists")
    command.add_argument("--run", default="build/characterise")
    command.add_argument("--out", nargs="+", default=["lib"])
    command.add_argument("--sample", help="folder for a library of the CI sample's cells alone")
    command.add_argument("--profile", default="profiles/default.toml",
                         help="the profile that build/shift must have been written from")
    command.add_argument("--shifts", default="build/shift")
    command.add_argument("--refine", action="store_true", help="add axis points by the midpoint rule")
    command.add_argument("--records", help="folder of the point records that a repeated build takes, RUN/records "
                                           "unless given")
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--command", dest="make_command", default="make library",
                         help="the command named in the first line")
    command.set_defaults(function=run_characterise)

    command = commands.add_parser("accuracy", help="arc items and kit medians of a signoff report, in Markdown")
    command.add_argument("--report", default="build/signoff/jigaged/report.json")
    command.add_argument("--reference", default="build/signoff/jigaged/models/reference.fresh.csv")
    command.add_argument("--out", default="reports/accuracy.md")
    command.add_argument("--run", required=True, help="the signoff run that wrote the report, in words")
    command.add_argument("--constraint-checks", nargs="*", default=[],
                         help="the CSV files of check-constraints, one a corner, when the library holds constraints")
    command.add_argument("--notes", nargs="*", default=[],
                         help="Markdown files of sections, each from a level-two heading, added at the end")
    command.set_defaults(function=run_accuracy)

    command = commands.add_parser("check-constraints",
                                  help="a second search of every constraint table between grid points, within 1 ps")
    command.add_argument("--corner", required=True, choices=CORNERS)
    command.add_argument("--library", help="the Liberty to check, lib/ of the corner unless given")
    command.add_argument("--netlists", default="build/netlists")
    command.add_argument("--run", default="build/constraint_check")
    command.add_argument("--out", help="the CSV of the rows, RUN/CORNER.csv unless given")
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--command", dest="make_command", default="make constraint-check",
                         help="the command named in the first line")
    command.set_defaults(function=check_constraints)

    command = commands.add_parser("check-three-state",
                                  help="ebufn_4's Z tables against ngspice at the index less Z's own capacitance, "
                                       "on and between the kit's grid points")
    command.add_argument("--corner", required=True, choices=CORNERS)
    command.add_argument("--library", help="the Liberty to check, lib/ of the corner unless given")
    command.add_argument("--netlists", default="build/netlists")
    command.add_argument("--run", default="build/three_state_check")
    command.add_argument("--out", help="the CSV of the rows, RUN/CORNER.csv unless given")
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--whole-grid", action="store_true",
                         help="every point of the kit's grid, not every other one")
    command.add_argument("--command", dest="make_command", default="make three-state-check",
                         help="the command named in the first line")
    command.set_defaults(function=check_three_state)

    command = commands.add_parser("verilog", help="Verilog models with specify blocks from a Liberty file")
    command.add_argument("--library", default=f"lib/{characterise.library_name('fresh')}.lib")
    command.add_argument("--cells", nargs="+", help="cells of the library, every cell unless given")
    command.add_argument("--out", default="verilog")
    command.add_argument("--command", dest="make_command", default="make verilog",
                         help="the command named in the first line")
    command.set_defaults(function=run_verilog)


    command = commands.add_parser("views", help="a small design mapped by Yosys, simulated by Icarus and timed by "
                                                "OpenSTA with SDF at every corner")
    command.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    command.add_argument("--lib", default="lib", help="the folder of the libraries")
    command.add_argument("--models", default="verilog", help="the folder of the cells' Verilog models")
    command.add_argument("--out", default="build/views")
    command.set_defaults(function=run_views)

    command = commands.add_parser("paths", help="whole timed paths: OpenSTA on the Liberty against ngspice on the aged "
                                                "netlists, within 10%% at every corner")
    command.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    command.add_argument("--lib", default="lib", help="the folder of the libraries")
    command.add_argument("--netlists", default="build/netlists")
    command.add_argument("--out", default="build/paths")
    command.add_argument("--report", default="reports/paths.md")
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--command", dest="make_command", help="the command named in the first line")
    command.set_defaults(function=run_paths)

    command = commands.add_parser("bench", help="CPU seconds a table point and a constraint search cost")
    command.add_argument("--parts", nargs="+", choices=("points", "constraints"), default=["points", "constraints"])
    command.add_argument("--cells", nargs="+", default=list(SAMPLE))
    command.add_argument("--netlists", default="build/netlists")
    command.add_argument("--run", default="build/bench")
    command.set_defaults(function=bench)

    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        arguments.function(arguments)
    except (profile.ProfileError, kit.KitError, characterise.CharacteriseError, shift.ShiftError,
            age.AgeError, stress.StressError, spice.SpiceError, netlist.NetlistError,
            liberty.LibertyError, eta.EtaError, accuracy.AccuracyError,
            constraint_check.ConstraintCheckError, records.RecordError, verilog.VerilogError,
            views.ViewsError, three_state_check.ThreeStateCheckError) as error:
        print(f"jigaged {arguments.command}: {error}", file=sys.stderr)
        return 1
    print(f"jigaged {arguments.command}: {time.monotonic() - start:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
