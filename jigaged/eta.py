import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import joblib
import numpy as np
from scipy import stats

from . import kit, netlist, spice
from .files import write_text

DECKS = Path(__file__).resolve().parent.parent / "decks"

# flavour: reference geometry (w, l) in um
REFERENCE = {
    "nfet_01v8": (1.0, 0.15),
    "nfet_01v8_lvt": (1.0, 0.15),
    "pfet_01v8": (1.0, 0.15),
    "pfet_01v8_lvt": (1.0, 0.35),
    "pfet_01v8_hvt": (1.0, 0.15),
    "pfet_g5v0d10v5": (1.0, 0.5),
    "special_nfet_01v8": (0.36, 0.15),
    "nfet_g5v0d10v5": (1.0, 0.5),
}
RAILS = {"01v8": 1.8, "g5v0d10v5": 3.3}

DRAIN_V = 0.1
CURRENT_PER_SQUARE = 100e-9
SWEEP_V = 1.8
STEP_V = 1e-3
SAMPLES = 100
BASE_SEED = 1
CONFIDENCE = 0.95
# the deck prints Vth to 1 uV, so a spread below that is no spread
NO_MISMATCH_V = 1e-6
# eta = sigma^2 / 200 mV
ETA_SCALE_V = 0.2
ETA_ROUNDING_MV = 1e-4

COLUMNS = ("flavour", "w_um", "l_um", "mult", "samples", "vth_mean_mv", "sigma_mv", "sigma_low_mv",
           "sigma_high_mv", "eta_mv", "mismatch")


class EtaError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Device:
    flavour: str
    w: float
    l: float
    mult: int = 1

    @property
    def model(self):
        return "sky130_fd_pr__" + self.flavour

    @property
    def polarity(self):
        return "p" if "pfet" in self.flavour else "n"

    @property
    def oxide(self):
        return "g5v0d10v5" if "g5v0d10v5" in self.flavour else "01v8"

    @property
    def current(self):
        """Drain current at threshold, 100 nA per square of the whole device."""
        return CURRENT_PER_SQUARE * self.w * self.mult / self.l

    @property
    def label(self):
        return f"{self.flavour} w={self.w:g} l={self.l:g} mult={self.mult}"


def eta_mv(sigma_mv):
    """Mean single-defect shift from the time-zero spread."""
    return sigma_mv ** 2 / (ETA_SCALE_V * 1e3)


def sigma_interval(sigma, samples, confidence=CONFIDENCE):
    """Chi-square interval of a standard deviation taken from `samples` draws."""
    if samples < 2:
        raise EtaError(f"{samples} samples give no spread")
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


# devices

def fingers(subckt):
    """Parallel fingers: same flavour, w, l and gate, and the same two diffusion nets in either order."""
    groups = {}
    for device in subckt.transistors:
        groups.setdefault(device.parallel, []).append(device)
    return list(groups.values())


def devices(extracted):
    """Every flavour at its reference geometry, and every geometry of the cells as drawn and merged."""
    found = {Device(flavour, w, l) for flavour, (w, l) in REFERENCE.items()}
    for path in extracted:
        for group in fingers(netlist.read(path)):
            first = group[0]
            if first.flavour not in REFERENCE:
                raise EtaError(f"{path}: {first.name} is {first.model}, a flavour with no reference geometry")
            found.add(Device(first.flavour, first.param("w"), first.param("l")))
            found.add(Device(first.flavour, first.param("w"), first.param("l"), len(group)))
    return sorted(found)


# decks

def _entry(device, key, series=0.0):
    rail = RAILS[device.oxide]
    entry = dict(key=key, label=device.label, model=device.model, w=f"{device.w:g}", l=f"{device.l:g}",
                 mult=device.mult, current=f"{device.current:.6e}", series=None)
    if device.polarity == "n":
        entry.update(source="0", drain_volts=f"{DRAIN_V:g}", gate="sweep")
    else:
        entry.update(source=f"rail_{device.oxide}", drain_volts=f"{-DRAIN_V:g}", gate=f"gate_{device.oxide}")
    if series:
        entry["series"] = f"{series:.6g}"
    return entry


def render(title, entries, runs, section="tt", temperature=25):
    """Deck text; runs: [{key, seed or None, offsets: [{key, model, change}]}]."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    rails = [{"name": oxide, "volts": volts} for oxide, volts in RAILS.items()]
    return environment.get_template("vth.sp.j2").render(
        title=title, models=kit.model_library(), section=section, temperature=temperature, rails=rails,
        devices=entries, runs=runs, sweep=SWEEP_V, step=STEP_V)


def run_deck(text, folder, run_keys, device_keys):
    """Runs one deck in its folder; {run key: [Vth in volts per device key]}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "vth.sp"
    deck.write_text(text)
    results = folder / "results.txt"
    if results.exists():
        results.unlink()
    spice.run(deck, folder)
    try:
        rows = spice.results(results, device_keys)
    except spice.SpiceError as error:
        raise EtaError(f"{deck}: {error}") from None
    missing = [key for key in run_keys if key not in rows]
    if missing:
        raise EtaError(f"{deck}: no result for run {missing[0]}")
    for key in run_keys:
        for device_key, volts in rows[key].items():
            if not 0 < volts < SWEEP_V:
                raise EtaError(f"{deck}: run {key} gives {device_key} a threshold of {volts} V")
    return {key: [rows[key][device_key] for device_key in device_keys] for key in run_keys}


def _samples_job(devices, indices, folder, base_seed):
    entries = [_entry(device, f"k{index}") for index, device in enumerate(devices)]
    runs = [{"key": f"s{index}", "seed": base_seed + index, "offsets": []} for index in indices]
    title = f"mismatch samples {indices[0]} to {indices[-1]}"
    found = run_deck(render(title, entries, runs, section="tt_mm"), folder, [run["key"] for run in runs],
                     [entry["key"] for entry in entries])
    return {index: found[f"s{index}"] for index in indices}


def monte_carlo(devices, folder, samples=SAMPLES, workers=1, base_seed=BASE_SEED):
    """Vth in volts, one row a sample and one column a device. Sample i runs on seed base_seed + i."""
    if samples < 2:
        raise EtaError(f"{samples} samples give no spread")
    workers = max(1, min(workers, samples))
    chunks = [[int(index) for index in part] for part in np.array_split(np.arange(samples), workers)]
    jobs = (joblib.delayed(_samples_job)(devices, chunk, Path(folder) / f"worker{number}", base_seed)
            for number, chunk in enumerate(chunks))
    found = {}
    for part in joblib.Parallel(n_jobs=workers, backend="loky")(jobs):
        found.update(part)
    return np.array([found[index] for index in range(samples)])


# table

def summary(devices, vth):
    """One row a device: mean, sigma with its interval and eta in mV, or no eta where nothing varied."""
    vth = np.asarray(vth, dtype=float)
    if vth.ndim != 2 or vth.shape[1] != len(devices):
        raise EtaError(f"expected one column a device ({len(devices)}), found shape {vth.shape}")
    samples = vth.shape[0]
    if samples < 2:
        raise EtaError(f"{samples} samples give no spread")
    rows = []
    for device, column in zip(devices, vth.T):
        if not np.all(np.isfinite(column)):
            raise EtaError(f"{device.label}: a sample has no threshold")
        sigma = float(np.std(column, ddof=1))
        row = dict(flavour=device.flavour, w_um=device.w, l_um=device.l, mult=device.mult, samples=samples,
                   vth_mean_mv=float(np.mean(column)) * 1e3, sigma_mv=sigma * 1e3)
        if sigma < NO_MISMATCH_V:
            row.update(sigma_low_mv=None, sigma_high_mv=None, eta_mv=None, mismatch="none")
        else:
            low, high = sigma_interval(sigma, samples)
            row.update(sigma_low_mv=low * 1e3, sigma_high_mv=high * 1e3, eta_mv=eta_mv(sigma * 1e3),
                       mismatch="varied")
        rows.append(row)
    return rows


def _field(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def table_text(rows, first_line):
    text = io.StringIO()
    text.write(f"# {first_line}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row["flavour"], f"{row['w_um']:g}", f"{row['l_um']:g}", row["mult"], row["samples"],
                         _field(row["vth_mean_mv"], 3), _field(row["sigma_mv"], 4),
                         _field(row["sigma_low_mv"], 4), _field(row["sigma_high_mv"], 4),
                         _field(row["eta_mv"], 5), row["mismatch"]])
    return text.getvalue()


def read_table(path):
    """Rows of an eta table, keyed by (flavour, w, l, mult), with the figures as floats or None."""
    path = Path(path)
    if not path.is_file():
        raise EtaError(f"{path}: no such eta table")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise EtaError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    rows = {}
    for number, row in enumerate(reader, 2):
        where = f"{path}: row {number}"
        if None in row or any(row[column] is None for column in COLUMNS):
            raise EtaError(f"{where}: expected {len(COLUMNS)} fields")
        if row["flavour"] not in REFERENCE:
            raise EtaError(f"{where}: unknown flavour {row['flavour']!r}")
        if row["mismatch"] not in ("varied", "none"):
            raise EtaError(f"{where}: mismatch is {row['mismatch']!r}, neither 'varied' nor 'none'")
        figures = {}
        for column in COLUMNS[1:-1]:
            text = row[column]
            empty_allowed = row["mismatch"] == "none" and column in ("sigma_low_mv", "sigma_high_mv", "eta_mv")
            if text == "" and empty_allowed:
                figures[column] = None
                continue
            try:
                figures[column] = float(text)
            except ValueError:
                raise EtaError(f"{where}: {column} = {text!r} is not a number") from None
            if not math.isfinite(figures[column]):
                raise EtaError(f"{where}: {column} = {text} is not a finite number")
        if figures["w_um"] <= 0 or figures["l_um"] <= 0 or figures["mult"] < 1 or figures["mult"] % 1:
            raise EtaError(f"{where}: geometry w={row['w_um']} l={row['l_um']} mult={row['mult']} is not one")
        if row["mismatch"] == "varied" and not figures["eta_mv"] > 0:
            raise EtaError(f"{where}: a varied flavour needs an eta above 0")

        # sigma is printed to 0.1 uV and eta to 0.01 uV, which moves eta by under 0.1 uV up to sigma = 100 mV
        if row["mismatch"] == "varied" and abs(figures["eta_mv"] - eta_mv(figures["sigma_mv"])) > ETA_ROUNDING_MV:
            raise EtaError(f"{where}: eta_mv = {row['eta_mv']} does not follow from sigma_mv = {row['sigma_mv']} "
                           f"({eta_mv(figures['sigma_mv']):.5f})")
        key = (row["flavour"], figures["w_um"], figures["l_um"], int(figures["mult"]))
        if key in rows:
            raise EtaError(f"{where}: {row['flavour']} w={row['w_um']} l={row['l_um']} mult={row['mult']} "
                           "appears twice")
        rows[key] = {**figures, "flavour": row["flavour"], "mult": int(figures["mult"]),
                     "samples": int(figures["samples"]), "mismatch": row["mismatch"], "text": row}
    if not rows:
        raise EtaError(f"{path}: no rows")
    return rows


def compare(committed, built):
    """Differences between two eta tables, as printed; an empty list when they agree field by field."""
    old, new = read_table(committed), read_table(built)
    differences = [f"{key[0]} w={key[1]:g} l={key[2]:g} mult={key[3]}: only in {committed}"
                   for key in sorted(set(old) - set(new))]
    differences += [f"{key[0]} w={key[1]:g} l={key[2]:g} mult={key[3]}: only in {built}"
                    for key in sorted(set(new) - set(old))]
    for key in sorted(set(old) & set(new)):
        for column in COLUMNS:
            if old[key]["text"][column] != new[key]["text"][column]:
                differences.append(f"{key[0]} w={key[1]:g} l={key[2]:g} mult={key[3]}: {column} "
                                   f"{old[key]['text'][column]} committed, {new[key]['text'][column]} built")
    return differences


def write(extracted, out, folder, samples=SAMPLES, workers=1, base_seed=BASE_SEED, command="make eta"):
    found = devices(extracted)
    vth = monte_carlo(found, folder, samples, workers, base_seed)
    first_line = (f"generated by `{command}` (jigaged eta) from its own ngspice runs: section tt_mm with "
                  f"{samples} samples on seeds {base_seed} to {base_seed + samples - 1}")
    return write_text(out, table_text(summary(found, vth), first_line))


# applied shift

def applied_shift(folder, volts, flavours=tuple(REFERENCE)):
    """How far +volts moves each flavour's Vth at its reference geometry, by a gate-series source and by an
    instance offset: {flavour: (series move, offset move)} in volts.

    nFETs take +volts and pFETs -volts in both ways, so that |Vth| rises in every flavour.
    """
    entries, offsets = [], []
    for index, flavour in enumerate(flavours):
        device = Device(flavour, *REFERENCE[flavour])
        sign = 1 if device.polarity == "n" else -1
        entries.append(_entry(device, f"p{index}"))
        entries.append(_entry(device, f"s{index}", series=sign * volts))
        offsets.append({"key": f"p{index}", "model": device.model,
                        "change": f"{'+' if sign > 0 else '-'} {volts:.6g}"})
    runs = [{"key": "plain", "seed": None, "offsets": []}, {"key": "offset", "seed": None, "offsets": offsets}]
    keys = [entry["key"] for entry in entries]
    found = run_deck(render(f"applied shift of {volts * 1e3:g} mV", entries, runs), folder,
                     ["plain", "offset"], keys)
    plain, offset = (dict(zip(keys, found[run])) for run in ("plain", "offset"))
    return {flavour: (plain[f"s{index}"] - plain[f"p{index}"], offset[f"p{index}"] - plain[f"p{index}"])
            for index, flavour in enumerate(flavours)}


def shift_misses(moves, volts, tolerance=0.5e-3):
    """(flavour, way, move) for every way whose move is off the applied shift by more than the tolerance."""
    misses = []
    for flavour, pair in moves.items():
        for way, move in zip(("series", "offset"), pair):
            if not math.isfinite(move):
                raise EtaError(f"{flavour}: the {way} move is {move}")
            if abs(move - volts) > tolerance:
                misses.append((flavour, way, move))
    return misses
