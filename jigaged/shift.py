import csv
import io
import math
from pathlib import Path

import numpy as np

from . import kit, model, profile
from .files import write_text

STRESS_COLUMNS = ("transistor", "model", "polarity", "w", "l", "nbti_duty", "hca_duty")
SHIFT_COLUMNS = ("cell", "transistor", "model", "mechanism", "duty", "shift_mv")
CORNERS = ("fresh", "eol_median")


class ShiftError(ValueError):
    pass


def read_stress(path):
    """Rows of one cell's stress table, with the four numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{path}: no such stress file")
    rows = []
    seen = set()
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in STRESS_COLUMNS if column not in (reader.fieldnames or ())]
        if missing:
            raise ShiftError(f"{path}:1: missing column {', '.join(missing)}")
        for row in reader:
            where = f"{path}:{reader.line_num}"
            if None in row or any(row[column] is None for column in STRESS_COLUMNS):
                raise ShiftError(f"{where}: expected {len(reader.fieldnames)} fields")
            for column in ("w", "l", "nbti_duty", "hca_duty"):
                try:
                    row[column] = float(row[column])
                except ValueError:
                    raise ShiftError(f"{where}: {column} = {row[column]!r} is not a number") from None
                if not math.isfinite(row[column]):
                    raise ShiftError(f"{where}: {column} = {row[column]} is not a finite number")
            for column in ("nbti_duty", "hca_duty"):
                if not 0 <= row[column] <= 1:
                    raise ShiftError(f"{where}: {column} = {row[column]} is out of range [0, 1]")
            if row["polarity"] not in ("p", "n"):
                raise ShiftError(f"{where}: polarity {row['polarity']!r} is neither 'p' nor 'n'")
            if row["transistor"] in seen:
                raise ShiftError(f"{where}: transistor {row['transistor']} appears twice")
            seen.add(row["transistor"])
            rows.append(row)
    if not rows:
        raise ShiftError(f"{path}: no transistors")
    return rows


def ageing(stress):
    """Mechanism and duty of one transistor. PBTI and pFET hot-carrier ageing are not modelled."""
    if stress["polarity"] == "p":
        return "nbti", stress["nbti_duty"]
    return "hca", stress["hca_duty"]


def table(mission, cells, stress_dir, corner):
    """Rows of one corner's shift table, with the shifts in millivolts."""
    if corner == "eol_high":
        raise ShiftError("corner eol_high needs the spread of each transistor's shift, "
                         "which comes with a later release")
    if corner not in CORNERS:
        raise ShiftError(f"unknown corner {corner!r} (expected one of {', '.join(CORNERS)})")

    rows = []
    for cell in cells:
        name = kit.full_name(cell)
        for stress in read_stress(Path(stress_dir) / f"{name}.csv"):
            mechanism, duty = ageing(stress)
            rows.append({"cell": name, "transistor": stress["transistor"], "model": stress["model"],
                         "mechanism": mechanism, "duty": duty, "shift_mv": 0.0})
    if corner == "fresh":
        return rows

    # one recursion per mechanism and oxide over all of its transistors
    groups = {}
    for index, row in enumerate(rows):
        groups.setdefault((row["mechanism"], profile.oxide_of(row["model"])), []).append(index)
    for (mechanism, oxide), indices in groups.items():
        shifts = model.median_shift(mission, mechanism, oxide, [rows[index]["duty"] for index in indices])
        for index, volts in zip(indices, np.atleast_1d(shifts)):
            rows[index]["shift_mv"] = float(volts) * 1e3
    return rows


def write(profile_path, cells, stress_dir, out_dir, corner):
    """Writes out_dir/CORNER.csv for the cells and returns its path."""
    mission = profile.load(profile_path) if corner == "eol_median" else None
    rows = table(mission, cells, stress_dir, corner)
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(SHIFT_COLUMNS)
    for row in rows:
        writer.writerow([row["cell"], row["transistor"], row["model"], row["mechanism"],
                         f"{row['duty']:.6g}", f"{row['shift_mv']:.6f}"])
    path = Path(out_dir) / f"{corner}.csv"
    write_text(path, text.getvalue())
    return path
