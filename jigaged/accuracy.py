import csv
import json
import math
import statistics
from pathlib import Path

from . import constraint_check
from .files import write_text

TIMED = ("delay", "slew")
REFERENCE_COLUMNS = ("cell", "own_ps", "kit_ps")


class AccuracyError(ValueError):
    pass


def read(path):
    """The report of a whole ``signoff run``, refused without its arcs and reference checks."""
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise AccuracyError(f"{path}: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise AccuracyError(f"{path}: no checks")
    for name in ("arcs", "reference"):
        if not isinstance(checks.get(name), dict) or not isinstance(checks[name].get("items"), list):
            raise AccuracyError(f"{path}: no {name} check with items")
    return report


def miss(table_ps, ngspice_ps):
    """Distance in ps from a table value to the range that ngspice gave over the arc's states, and that
    distance as a share of the nearest end; zero inside the range."""
    low, high = min(ngspice_ps), max(ngspice_ps)
    nearest = low if table_ps < low else high if table_ps > high else table_ps
    distance = table_ps - nearest
    return distance, distance / nearest if nearest else 0.0


def arcs(report):
    """{(cell, corner): {"passed", "items", "worst"}} with worst = (item, ps, share) of the largest share."""
    found = {}
    for item in report["checks"]["arcs"]["items"]:
        parts = item.get("name", "").split("/")
        if len(parts) < 3 or "status" not in item:
            raise AccuracyError(f"arcs item {item.get('name')!r} cannot be read")
        row = found.setdefault((parts[0], parts[1]), {"passed": 0, "items": 0, "worst": None})
        row["items"] += 1
        row["passed"] += item["status"] == "pass"
        if parts[2] not in TIMED:
            continue
        if not isinstance(item.get("table_ps"), (int, float)) or not item.get("ngspice_ps"):
            raise AccuracyError(f"arcs item {item['name']} has no table_ps or ngspice_ps")
        distance, share = miss(item["table_ps"], item["ngspice_ps"])
        if row["worst"] is None or abs(share) > abs(row["worst"][2]):
            row["worst"] = ("/".join(parts[2:]), distance, share)
    return found


def kit_medians(path):
    """{cell: (entries, median of |own / kit - 1| in %)} from the reference table that ``signoff run`` leaves."""
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path}: no such reference table")
    errors = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in REFERENCE_COLUMNS if column not in (reader.fieldnames or ())]
        if missing:
            raise AccuracyError(f"{path}:1: missing column {', '.join(missing)}")
        for row in reader:
            where = f"{path}:{reader.line_num}"
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise AccuracyError(f"{where}: own_ps or kit_ps is not a number") from None
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise AccuracyError(f"{where}: own_ps = {own} and kit_ps = {kit} give no error")
            errors.setdefault(row["cell"], []).append(abs(own / kit - 1) * 100)
    if not errors:
        raise AccuracyError(f"{path}: no entries")
    return {cell: (len(values), statistics.median(values)) for cell, values in errors.items()}


def medians(report):
    """{item: text} of the reference check."""
    found = {}
    for item in report["checks"]["reference"]["items"]:
        if "name" not in item or "text" not in item:
            raise AccuracyError(f"reference item {item!r} cannot be read")
        found[item["name"]] = item["text"]
    return found


def constraint_checks(paths):
    """{corner: (first line, {(cell, table): row of the largest error})} from the 1 ps checks, a file a corner."""
    found = {}
    for path in paths:
        try:
            first_line, rows = constraint_check.read_rows(path)
        except constraint_check.ConstraintCheckError as error:
            raise AccuracyError(str(error)) from None
        corners = {row["corner"] for row in rows}
        if len(corners) != 1:
            raise AccuracyError(f"{path}: rows of {len(corners)} corners, expected one")
        corner = corners.pop()
        if corner in found:
            raise AccuracyError(f"{path}: a second check of {corner}")
        worst = {}
        for row in rows:
            key = row["cell"], row["table"]
            if key not in worst or abs(row["error_ps"]) > abs(worst[key]["error_ps"]):
                worst[key] = row
        found[corner] = (first_line, worst)
    if not found:
        raise AccuracyError("no constraint check was given")
    return found


def _constraint_lines(checks):
    corners = list(checks)
    lines = ["", "## Setup, hold and pulse width between grid points", "",
             "Every constraint table is searched once more a third of the way into the interval, on both axes,",
             "where refinement left its largest midpoint error, and the search must agree with the table's",
             "interpolated value within 1 ps. A cell gives the table's grid and the error, the search minus the",
             "table; a miss is marked. The rows of each corner come from the run named below.",
             ""]
    for corner, (first_line, worst) in checks.items():
        top = max(worst.values(), key=lambda row: abs(row["error_ps"]))
        lines.append(f"- {corner}: {first_line.removeprefix('generated by ')}. The worst error is "
                     f"{top['error_ps']:+.2f} ps, in {top['table']} of {top['cell']}.")
    lines += ["", "| cell | table | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    keys = dict.fromkeys(key for _, worst in checks.values() for key in worst)
    for cell, table in keys:
        cells = []
        for corner in corners:
            row = checks[corner][1].get((cell, table))
            if row is None:
                cells.append("none")
            else:
                cells.append(f"{row['grid']}, {row['error_ps']:+.2f} ps" + (" (miss)" if row["verdict"] == "miss"
                                                                              else ""))
        lines.append(f"| {cell} | {table} | " + " | ".join(cells) + " |")
    return lines


def notes(paths):
    """(path, lines) of each notes file, which must begin with a level-two heading."""
    found = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AccuracyError(f"{path}: no such notes file")
        lines = path.read_text().strip().splitlines()
        if not lines or not lines[0].startswith("## "):
            raise AccuracyError(f"{path}:1: a notes file begins with a level-two heading")
        found.append((str(path), lines))
    return found


def text(report, reference, run, checks, added=()):
    rows = arcs(report)
    source = f"the report of {run} and the constraint checks" if checks else f"the report of {run}"
    if added:
        source += f", with the notes of {', '.join(path for path, _ in added)}"
    lines = [f"<!-- generated by `make accuracy` (jigaged accuracy) from {source} -->",
             "# Accuracy", "",
             f"The figures below come from the report of {run}. An arc item compares one table entry, at a",
             "grid point, between grid points or at a bend, with ngspice over the arc's side states. Its miss",
             "is the distance from the table value to the range that ngspice gave, zero inside it.", "",
             "| cell | corner | arc items passed | worst miss | item |", "|---|---|---|---|---|"]
    for (cell, corner), row in sorted(rows.items()):
        if row["worst"] is None:
            worst, item = "none timed", ""
        else:
            item, distance, share = row["worst"]
            worst = f"{distance:+.2f} ps ({share:+.2%})"
        lines.append(f"| {cell} | {corner} | {row['passed']} of {row['items']} | {worst} | {item} |")
    lines += ["", "The reference check compares the fresh delays and slews with the kit's own tables. Its",
              "verdict is below, then the median of |own/kit - 1| per cell over the entries it compared.", ""]
    lines += [f"- {name}: {result}" for name, result in medians(report).items()]
    lines += ["", "| cell | entries | median error |", "|---|---|---|"]
    lines += [f"| {cell} | {entries} | {median:.2f}% |" for cell, (entries, median) in sorted(reference.items())]
    if checks:
        lines += _constraint_lines(checks)
    for _, note in added:
        lines += [""] + note
    return "\n".join(lines) + "\n"


def write(report_path, reference_path, out, run, check_paths, note_paths=()):
    """The report, with the constraint checks' section only when the library holds constraint tables, and the
    sections of the notes files after it."""
    checks = constraint_checks(check_paths) if check_paths else {}
    return write_text(out, text(read(report_path), kit_medians(reference_path), run, checks, notes(note_paths)))
