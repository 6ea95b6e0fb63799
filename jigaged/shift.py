import csv
import hashlib
import io
import json
import math
from pathlib import Path

import numpy as np

from . import eta, kit, model, netlist, profile, spread
from .files import write_text

STRESS_COLUMNS = ("transistor", "model", "polarity", "w", "l", "nbti_duty", "hca_duty")
SHIFT_COLUMNS = ("cell", "transistor", "model", "mechanism", "duty", "device", "mult", "mean_mv", "eta_mv",
                 "defects", "shift_mv")
CORNERS = ("fresh", "eol_median", "eol_high")
AGED = ("eol_median", "eol_high")
# parallel fingers merge only where their duties agree this closely
DUTY_WINDOW = 0.01
PROVENANCE = "provenance.json"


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


def merge(subckt, rows):
    """Devices of one cell: parallel fingers whose duties agree within DUTY_WINDOW, as lists of rows."""
    transistors = {device.name: device for device in subckt.transistors}
    groups = {}
    for row in rows:
        device = transistors.get(row["transistor"])
        if device is None:
            raise ShiftError(f"{subckt.name}: {row['transistor']} is in the stress table and not in the netlist")
        if device.model != row["model"]:
            raise ShiftError(f"{subckt.name}: {device.name} is {device.model} in the netlist "
                             f"and {row['model']} in the stress table")
        groups.setdefault(device.parallel, []).append(row)

    devices = []
    for key, members in groups.items():
        members = sorted(members, key=lambda row: row["duty"])
        current = [members[0]]
        for row in members[1:]:
            if row["duty"] - current[0]["duty"] <= DUTY_WINDOW:
                current.append(row)
            else:
                devices.append((key, current))
                current = [row]
        devices.append((key, current))

    order = {row["transistor"]: index for index, row in enumerate(rows)}
    return [(key, sorted(members, key=lambda row: order[row["transistor"]]))
            for key, members in sorted(devices, key=lambda item: min(order[row["transistor"]] for row in item[1]))]


def _eta(etas, key, members, cell, eta_path):
    model_name, w, l = key[:3]
    flavour = model_name.replace("sky130_fd_pr__", "")
    found = etas.get((flavour, w, l, len(members)))
    if found is None:
        names = "+".join(row["transistor"] for row in members)
        raise ShiftError(f"{cell} {names}: {eta_path} has no eta for {flavour} w={w:g} l={l:g} mult={len(members)}")
    return None if found["mismatch"] == "none" else found["eta_mv"]


def table(mission, cells, stress_dir, extracted_dir, eta_path, corner):
    """Rows of one aged corner's shift table, with the shifts in millivolts."""
    if corner not in AGED:
        raise ShiftError(f"corner {corner!r} has no shift table (expected one of {', '.join(AGED)})")
    etas = eta.read_table(eta_path)

    rows = []
    for cell in cells:
        name = kit.full_name(cell)
        for stress in read_stress(Path(stress_dir) / f"{name}.csv"):
            mechanism, duty = ageing(stress)
            rows.append({"cell": name, "transistor": stress["transistor"], "model": stress["model"],
                         "mechanism": mechanism, "duty": duty})

    # one recursion per mechanism and oxide over all of its transistors
    groups = {}
    for index, row in enumerate(rows):
        groups.setdefault((row["mechanism"], profile.oxide_of(row["model"])), []).append(index)
    for (mechanism, oxide), indices in groups.items():
        shifts = model.mean_shift(mission, mechanism, oxide, [rows[index]["duty"] for index in indices])
        for index, volts in zip(indices, np.atleast_1d(shifts)):
            rows[index]["mean_mv"] = float(volts) * 1e3

    # a merged device takes its fingers' mean, and every finger carries the device's shift
    for cell in cells:
        name = kit.full_name(cell)
        subckt = netlist.read(Path(extracted_dir) / f"{name}.spice", name)
        for key, members in merge(subckt, [row for row in rows if row["cell"] == name]):
            eta_mv = _eta(etas, key, members, name, eta_path)
            mean_mv = sum(row["mean_mv"] for row in members) / len(members)
            defects = math.inf if eta_mv is None else spread.defects(mean_mv, eta_mv)
            if corner == "eol_high":
                high = spread.corner_shift(mean_mv, eta_mv, mission.high_percentile)
            for row in members:
                row.update(device=members[0]["transistor"], mult=len(members), eta_mv=eta_mv, defects=defects,
                           shift_mv=high if corner == "eol_high" else row["mean_mv"])
    return rows


def write(profile_path, cells, stress_dir, extracted_dir, eta_path, out_dir, corner):
    """Writes out_dir/CORNER.csv for the cells and returns its path."""
    rows = table(profile.load(profile_path), cells, stress_dir, extracted_dir, eta_path, corner)
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(SHIFT_COLUMNS)
    for row in rows:
        writer.writerow([row["cell"], row["transistor"], row["model"], row["mechanism"], f"{row['duty']:.6g}",
                         row["device"], row["mult"], f"{row['mean_mv']:.6f}",
                         "" if row["eta_mv"] is None else f"{row['eta_mv']:.6g}", f"{row['defects']:.6g}",
                         f"{row['shift_mv']:.6f}"])
    path = Path(out_dir) / f"{corner}.csv"
    write_text(path, text.getvalue())
    return path


# provenance

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def rule(corner, percentile=None):
    """What each transistor carries at a corner, in words."""
    if corner == "fresh":
        return "no threshold shift"
    if corner == "eol_median":
        return "the power law's end-of-life shift, the mean of its defect distribution"
    if corner == "eol_high":
        return (f"the {percentile:g}th percentile of its own end-of-life defect distribution, "
                "parallel fingers merged")
    raise ShiftError(f"unknown corner {corner!r} (expected one of {', '.join(CORNERS)})")


def write_provenance(profile_path, eta_path, out_dir):
    """Records in out_dir which profile and eta table the shift tables come from."""
    mission = profile.load(profile_path)
    eta_first = Path(eta_path).read_text().splitlines()[0].lstrip("# ")
    record = {
        "profile": str(profile_path), "profile_sha256": sha256(profile_path),
        "lifetime_h": mission.lifetime_h, "temperature_c": mission.temperature_c, "supply": mission.supply,
        "phases": [{"name": phase.name, "hours": phase.hours, "temperature_c": phase.temperature_c,
                    "supply": phase.supply} for phase in mission.phases],
        "high_percentile": mission.high_percentile,
        "eta": str(eta_path), "eta_sha256": sha256(eta_path), "eta_run": eta_first,
    }
    return write_text(Path(out_dir) / PROVENANCE, json.dumps(record, indent=2) + "\n")


def read_provenance(folder, profile_path):
    """The record of folder, refused where it was written from a profile other than profile_path."""
    path = Path(folder) / PROVENANCE
    if not path.is_file():
        raise ShiftError(f"{path}: no record of the profile that the shift tables come from")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ShiftError(f"{path}: {error}") from None
    missing = [key for key in ("profile", "profile_sha256", "lifetime_h", "temperature_c", "supply", "phases",
                               "high_percentile", "eta", "eta_sha256", "eta_run") if key not in record]
    if missing:
        raise ShiftError(f"{path}: missing {', '.join(missing)}")
    if not Path(profile_path).is_file():
        raise ShiftError(f"{profile_path}: no such profile")
    if sha256(profile_path) != record["profile_sha256"]:
        raise ShiftError(f"{folder} holds shifts from {record['profile']} (sha256 {record['profile_sha256'][:12]}...), "
                         f"not from {profile_path}; run the shift step with this profile first")
    return record


def _supplies(supply):
    return ", ".join(f"{oxide} at {volts:g} V" for oxide, volts in supply.items())


def header(record, corner):
    """Comment lines that tell which mission an aged library belongs to."""
    if corner == "fresh":
        return [f"corner fresh: {rule('fresh')}"]
    lines = [f"corner {corner}: each transistor carries {rule(corner, record['high_percentile'])}",
             f"profile {record['profile']}, sha256 {record['profile_sha256']}",
             f"lifetime {record['lifetime_h']:g} h at {record['temperature_c']:g} C, {_supplies(record['supply'])}"]
    lines += [f"phase {phase['name']}: {phase['hours']:g} h at {phase['temperature_c']:g} C, "
              f"{_supplies(phase['supply'])}" for phase in record["phases"]]
    lines += [f"eta from {record['eta']}, sha256 {record['eta_sha256']}", f"eta table {record['eta_run']}"]
    return lines
