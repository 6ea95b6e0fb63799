import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import full_name

OXIDES = ("01v8", "g5v0d10v5")
MECHANISMS = ("nbti", "hca")
DEFAULT_N = {"nbti": 0.25, "hca": 0.29}
ABSOLUTE_ZERO_C = -273.15


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    a: float
    m: float
    ea_ev: float
    n: float


@dataclass(frozen=True)
class Phase:
    name: str
    hours: float
    temperature_c: float
    supply: dict


@dataclass(frozen=True)
class PinWorkload:
    cell: str
    pin: str
    signal_probability: float
    toggle_probability: float


@dataclass(frozen=True)
class Workload:
    signal_probability: float
    toggle_probability: float
    clock_mhz: float
    input_slew_ps: float
    output_load_ff_per_drive: float
    pins: tuple = ()

    @property
    def period_s(self):
        return 1e-6 / self.clock_mhz

    def pins_of(self, cell):
        """{pin: PinWorkload} of the pins that the profile gives their own workload in this cell."""
        cell = full_name(cell)
        return {entry.pin: entry for entry in self.pins if entry.cell == cell}

    def chain(self, cell, pin):
        """Signal and toggle probability of one input pin, its own if the profile gives them."""
        entry = self.pins_of(cell).get(pin)
        if entry is None:
            return self.signal_probability, self.toggle_probability
        return entry.signal_probability, entry.toggle_probability


@dataclass(frozen=True)
class Profile:
    path: str
    lifetime_h: float
    temperature_c: float
    supply: dict
    phases: tuple
    constants: dict
    workload: Workload
    high_percentile: float

    def mechanism(self, mechanism, oxide):
        try:
            return self.constants[mechanism, oxide]
        except KeyError:
            raise ProfileError(
                f"{self.path}: {mechanism}.{oxide} has no constants, and a device of that oxide needs them"
            ) from None

    def segments(self):
        """(hours, temperature_c, supply) for every part of the lifetime, reference part last."""
        used = sum(phase.hours for phase in self.phases)
        parts = [(phase.hours, phase.temperature_c, phase.supply) for phase in self.phases]
        rest = self.lifetime_h - used
        if rest > 0:
            parts.append((rest, self.temperature_c, self.supply))
        return parts


def oxide_of(model):
    return "g5v0d10v5" if "g5v0d10v5" in model else "01v8"


def _number(table, key, where, low=None, high=None, low_open=False, high_open=False, default=None):
    if key not in table:
        if default is not None:
            return default
        raise ProfileError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProfileError(f"{where}.{key} must be a finite number, not {value!r}")
    value = float(value)
    if low is not None and (value < low or (low_open and value == low)):
        raise ProfileError(f"{where}.{key} = {value} is out of range ({'>' if low_open else '>='} {low})")
    if high is not None and (value > high or (high_open and value == high)):
        raise ProfileError(f"{where}.{key} = {value} is out of range ({'<' if high_open else '<='} {high})")
    return value


def _only(table, allowed, where):
    if not isinstance(table, dict):
        raise ProfileError(f"{where} must be a table")
    for key in table:
        if key not in allowed:
            raise ProfileError(f"{where}.{key} is an unknown key" if where else f"{key} is an unknown key")


def _supply(table, where, positive):
    _only(table, OXIDES, where)
    if "01v8" not in table:
        raise ProfileError(f"{where}.01v8 is missing")
    return {
        oxide: _number(table, oxide, where, low=0.0, low_open=positive)
        for oxide in table
    }


def _constants(data):
    constants = {}
    for mechanism in MECHANISMS:
        if mechanism not in data:
            raise ProfileError(f"{mechanism} is missing")
        _only(data[mechanism], OXIDES, mechanism)
        if "01v8" not in data[mechanism]:
            raise ProfileError(f"{mechanism}.01v8 is missing")
        for oxide, table in data[mechanism].items():
            where = f"{mechanism}.{oxide}"
            _only(table, ("a", "m", "ea_ev", "n"), where)
            constants[mechanism, oxide] = Constants(
                a=_number(table, "a", where, low=0.0),
                m=_number(table, "m", where, low=0.0, low_open=True),
                ea_ev=_number(table, "ea_ev", where),
                n=_number(table, "n", where, low=0.0, high=1.0, low_open=True, high_open=True,
                          default=DEFAULT_N[mechanism]),
            )
    return constants


def _chain(table, where):
    p = _number(table, "signal_probability", where, low=0.0, high=1.0)
    toggle = _number(table, "toggle_probability", where, low=0.0, high=1.0)
    if p in (0.0, 1.0) and toggle != 0.0:
        raise ProfileError(f"{where}.toggle_probability = {toggle:g} is out of range: a pin at signal_probability "
                           f"{p:g} is tied to its rail and must have toggle probability 0")

    # a relative margin, so that a p close to a rail cannot pass a toggle that its chain cannot reach
    limit = 2 * min(p, 1 - p)
    if toggle > limit * (1 + 1e-12):
        raise ProfileError(f"{where}.toggle_probability = {toggle} is out of range (<= 2*min(p, 1-p) = {limit:g} "
                           f"for signal_probability {p})")
    return p, toggle


def _pins(table):
    where = "workload.pin"
    if not isinstance(table, dict):
        raise ProfileError(f"{where} must be a table of cells")
    entries = []
    for cell, pins in table.items():
        if not isinstance(pins, dict):
            raise ProfileError(f"{where}.{cell} must be a table of pins")
        if any(entry.cell == full_name(cell) for entry in entries):
            raise ProfileError(f"{where}.{cell} names {full_name(cell)} a second time")
        for pin, chain in pins.items():
            name = f"{where}.{cell}.{pin}"
            _only(chain, ("signal_probability", "toggle_probability"), name)
            p, toggle = _chain(chain, name)
            entries.append(PinWorkload(full_name(cell), pin, p, toggle))
    return tuple(entries)


def _workload(table):
    where = "workload"
    _only(table, ("signal_probability", "toggle_probability", "clock_mhz", "input_slew_ps",
                  "output_load_ff_per_drive", "pin"), where)
    p, toggle = _chain(table, where)
    workload = Workload(
        signal_probability=p,
        toggle_probability=toggle,
        clock_mhz=_number(table, "clock_mhz", where, low=0.0, low_open=True),
        input_slew_ps=_number(table, "input_slew_ps", where, low=0.0, low_open=True),
        output_load_ff_per_drive=_number(table, "output_load_ff_per_drive", where, low=0.0),
        pins=_pins(table.get("pin", {})),
    )
    ramp_s = workload.input_slew_ps * 1e-12 / 0.6
    if ramp_s >= workload.period_s / 4:
        raise ProfileError(
            f"workload.input_slew_ps = {workload.input_slew_ps} is out of range: its ramp must be shorter than "
            f"a quarter of the clock period ({workload.period_s * 1e12 / 4:g} ps)"
        )
    return workload


def parse(data, path="profile"):
    _only(data, ("lifetime_h", "temperature_c", "supply", "phase", "nbti", "hca", "workload", "spread"), "")
    for key in ("supply", "workload", "spread"):
        if key not in data:
            raise ProfileError(f"{key} is missing")
    lifetime = _number(data, "lifetime_h", "profile", low=0.0, low_open=True)
    temperature = _number(data, "temperature_c", "profile", low=ABSOLUTE_ZERO_C, low_open=True)
    supply = _supply(data["supply"], "supply", positive=True)

    phases = []
    for index, table in enumerate(data.get("phase", [])):
        where = f"phase[{index}]"
        _only(table, ("name", "hours", "temperature_c", "supply"), where)
        if "supply" not in table:
            raise ProfileError(f"{where}.supply is missing")
        phase_supply = _supply(table["supply"], f"{where}.supply", positive=False)
        for oxide in supply:
            if oxide not in phase_supply:
                raise ProfileError(f"{where}.supply.{oxide} is missing")
        phases.append(Phase(
            name=str(table.get("name", f"phase{index}")),
            hours=_number(table, "hours", where, low=0.0),
            temperature_c=_number(table, "temperature_c", where, low=ABSOLUTE_ZERO_C, low_open=True),
            supply=phase_supply,
        ))
    if sum(phase.hours for phase in phases) > lifetime:
        raise ProfileError(f"phase hours add up to more than lifetime_h = {lifetime}")

    spread = data["spread"]
    _only(spread, ("high_percentile",), "spread")
    percentile = _number(spread, "high_percentile", "spread", low=50.0, high=100.0, low_open=True,
                         high_open=True)

    constants = _constants(data)
    for mechanism, oxide in constants:
        if oxide not in supply:
            raise ProfileError(f"supply.{oxide} is missing, and {mechanism}.{oxide} needs it")

    return Profile(
        path=str(path),
        lifetime_h=lifetime,
        temperature_c=temperature,
        supply=supply,
        phases=tuple(phases),
        constants=constants,
        workload=_workload(data["workload"]),
        high_percentile=percentile,
    )


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ProfileError(f"{path}: no such profile")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: {error}") from None
    try:
        return parse(data, path)
    except ProfileError as error:
        raise ProfileError(f"{path}: {error}") from None
