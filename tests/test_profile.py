import copy
import re
import tomllib
from pathlib import Path

import pytest

from jigaged.profile import ProfileError, load, parse

DEFAULT = Path(__file__).resolve().parents[1] / "profiles" / "default.toml"
TEXT = DEFAULT.read_text()
DATA = tomllib.loads(TEXT)


def edited(change):
    data = copy.deepcopy(DATA)
    change(data)
    return data


def refused(data, key):
    with pytest.raises(ProfileError, match=re.escape(key)):
        parse(data)


def test_default_loads():
    mission = load(DEFAULT)
    assert mission.lifetime_h == 87600
    assert mission.supply == {"01v8": 1.8}
    assert mission.segments() == [(48, 125, {"01v8": 1.98}), (87600 - 48, 105, {"01v8": 1.8})]
    assert mission.mechanism("nbti", "01v8").m == 3.0


def test_n_defaults():
    def drop(data):
        del data["nbti"]["01v8"]["n"]
        del data["hca"]["01v8"]["n"]
    mission = parse(edited(drop))
    assert mission.mechanism("nbti", "01v8").n == 0.25
    assert mission.mechanism("hca", "01v8").n == 0.29


# unknown keys
@pytest.mark.parametrize("table, key", [
    ((), "colour"),
    (("supply",), "3v3"),
    (("nbti", "01v8"), "b"),
    (("hca",), "05v0"),
    (("workload",), "clock_ghz"),
    (("spread",), "low_percentile"),
])
def test_unknown_key(table, key):
    def add(data):
        target = data
        for name in table:
            target = target[name]
        target[key] = 1.0
    refused(edited(add), ".".join(table + (key,)))


def test_unknown_key_in_phase():
    refused(edited(lambda data: data["phase"][0].update(voltage=2.0)), "phase[0].voltage")


# missing constants
@pytest.mark.parametrize("mechanism", ["nbti", "hca"])
@pytest.mark.parametrize("key", ["a", "m", "ea_ev"])
def test_missing_constant(mechanism, key):
    refused(edited(lambda data: data[mechanism]["01v8"].pop(key)), f"{mechanism}.01v8.{key}")


@pytest.mark.parametrize("mechanism", ["nbti", "hca"])
def test_missing_mechanism(mechanism):
    refused(edited(lambda data: data.pop(mechanism)), mechanism)
    refused(edited(lambda data: data[mechanism].pop("01v8")), f"{mechanism}.01v8")


# voltages and times
def test_negative_voltage():
    refused(edited(lambda data: data["supply"].update({"01v8": -1.8})), "supply.01v8")
    refused(edited(lambda data: data["phase"][0]["supply"].update({"01v8": -1.98})), "phase[0].supply.01v8")


@pytest.mark.parametrize("hours", [-1.0, 0.0])
def test_lifetime_not_positive(hours):
    refused(edited(lambda data: data.update(lifetime_h=hours)), "lifetime_h")


def test_negative_phase_hours():
    refused(edited(lambda data: data["phase"][0].update(hours=-1.0)), "phase[0].hours")


def test_phase_hours_above_lifetime():
    refused(edited(lambda data: data["phase"][0].update(hours=87600.001)), "lifetime_h")
    assert parse(edited(lambda data: data["phase"][0].update(hours=87600))).segments()[-1][0] == 87600


# exponents and percentiles
@pytest.mark.parametrize("mechanism", ["nbti", "hca"])
@pytest.mark.parametrize("n", [0.0, 1.0])
def test_n_at_bounds(mechanism, n):
    refused(edited(lambda data: data[mechanism]["01v8"].update(n=n)), f"{mechanism}.01v8.n")


@pytest.mark.parametrize("n", [1e-9, 1 - 1e-9])
def test_n_just_inside(n):
    assert parse(edited(lambda data: data["nbti"]["01v8"].update(n=n))).mechanism("nbti", "01v8").n == n


@pytest.mark.parametrize("percentile", [50.0, 100.0])
def test_percentile_at_bounds(percentile):
    refused(edited(lambda data: data["spread"].update(high_percentile=percentile)), "spread.high_percentile")


@pytest.mark.parametrize("percentile", [50 + 1e-9, 100 - 1e-9])
def test_percentile_just_inside(percentile):
    assert parse(edited(lambda data: data["spread"].update(high_percentile=percentile))).high_percentile == percentile


# workload
@pytest.mark.parametrize("key", ["signal_probability", "toggle_probability"])
@pytest.mark.parametrize("value", [-1e-9, 1 + 1e-9])
def test_probability_just_outside(key, value):
    refused(edited(lambda data: data["workload"].update({key: value})), f"workload.{key}")


@pytest.mark.parametrize("p", [0.3, 0.7])
def test_toggle_limit(p):
    def workload(toggle):
        return edited(lambda data: data["workload"].update(signal_probability=p, toggle_probability=toggle))
    refused(workload(0.6 + 1e-9), "workload.toggle_probability")
    assert parse(workload(0.6 - 1e-9)).workload.toggle_probability == 0.6 - 1e-9


@pytest.mark.parametrize("key", ["clock_mhz", "input_slew_ps"])
def test_zero_workload_figure(key):
    refused(edited(lambda data: data["workload"].update({key: 0.0})), f"workload.{key}")


def test_ramp_against_quarter_period():
    # 100 MHz gives a 2.5 ns quarter period, which a 1500 ps slew (ramp slew/0.6) just fills
    refused(edited(lambda data: data["workload"].update(input_slew_ps=1500.001)), "workload.input_slew_ps")
    workload = parse(edited(lambda data: data["workload"].update(input_slew_ps=1499.999))).workload
    assert workload.input_slew_ps == 1499.999


def test_negative_output_load():
    refused(edited(lambda data: data["workload"].update(output_load_ff_per_drive=-1e-9)), "workload.output_load_ff_per_drive")


def test_temperature_at_absolute_zero():
    refused(edited(lambda data: data.update(temperature_c=-273.15)), "temperature_c")
    refused(edited(lambda data: data["phase"][0].update(temperature_c=-273.15)), "phase[0].temperature_c")


# files
def test_missing_file(tmp_path):
    with pytest.raises(ProfileError, match=re.escape(str(tmp_path / "none.toml"))):
        load(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(TEXT.replace("[workload]", "[workload"))
    with pytest.raises(ProfileError, match=re.escape(str(path))):
        load(path)


def test_file_refusal_names_path_and_key(tmp_path):
    path = tmp_path / "unknown.toml"
    path.write_text(TEXT.replace("[spread]", "[spread]\nlow_percentile = 1"))
    with pytest.raises(ProfileError, match=re.escape(f"{path}: spread.low_percentile")):
        load(path)


@pytest.mark.parametrize("m", [0.0, -1.0])
def test_m_not_positive(m):
    refused(edited(lambda data: data["nbti"]["01v8"].update(m=m)), "nbti.01v8.m")


def test_m_just_above_zero():
    assert parse(edited(lambda data: data["hca"]["01v8"].update(m=1e-9))).mechanism("hca", "01v8").m == 1e-9


def test_oxide_constants_without_supply():
    thick = {"a": 1e-4, "m": 3.0, "ea_ev": 0.06}
    refused(edited(lambda data: data["nbti"].update(g5v0d10v5=thick)), "supply.g5v0d10v5")


def test_oxide_with_supply_and_constants():
    thick = {"a": 1e-4, "m": 3.0, "ea_ev": 0.06}

    def change(data):
        data["supply"]["g5v0d10v5"] = 3.3
        data["nbti"]["g5v0d10v5"] = thick
        for phase in data.get("phase", []):
            phase["supply"]["g5v0d10v5"] = 3.3
    mission = parse(edited(change))
    assert mission.mechanism("nbti", "g5v0d10v5").a == 1e-4
    with pytest.raises(ProfileError, match="hca.g5v0d10v5"):
        mission.mechanism("hca", "g5v0d10v5")


# per-pin workload
def pin_table(cell="sdfxtp_1", pin="SCE", **chain):
    def change(data):
        data["workload"]["pin"] = {cell: {pin: chain}}
    return edited(change)


def test_default_ties_scan_enable_low():
    workload = load(DEFAULT).workload
    assert workload.chain("sdfxtp_1", "SCE") == (0.0, 0.0)
    assert workload.chain("sky130_fd_sc_hd__sdfxtp_1", "SCE") == (0.0, 0.0)
    assert workload.chain("sdfxtp_1", "D") == (0.5, 0.2)
    assert workload.chain("clkinv_8", "SCE") == (0.5, 0.2)
    assert list(workload.pins_of("sdfxtp_1")) == ["SCE"]


@pytest.mark.parametrize("p", [0.0, 1.0])
def test_rail_pin_must_not_toggle(p):
    # 5e-324 is the smallest positive float, which the range check and a margin of 1e-12 would both pass
    smallest = 5e-324
    refused(pin_table(signal_probability=p, toggle_probability=smallest),
            "workload.pin.sdfxtp_1.SCE.toggle_probability")
    assert parse(pin_table(signal_probability=p, toggle_probability=0.0)).workload.chain("sdfxtp_1", "SCE") == (p, 0.0)


@pytest.mark.parametrize("p", [0.0, 1.0])
def test_rail_global_probability_must_not_toggle(p):
    refused(edited(lambda data: data["workload"].update(signal_probability=p, toggle_probability=5e-324)),
            "workload.toggle_probability")
    mission = parse(edited(lambda data: data["workload"].update(signal_probability=p, toggle_probability=0.0)))
    assert mission.workload.toggle_probability == 0.0


@pytest.mark.parametrize("p", [1e-9, 1 - 1e-9])
def test_toggle_limit_next_to_a_rail(p):
    limit = 2 * min(p, 1 - p)
    refused(pin_table(signal_probability=p, toggle_probability=limit * (1 + 1e-9)),
            "workload.pin.sdfxtp_1.SCE.toggle_probability")
    assert parse(pin_table(signal_probability=p, toggle_probability=limit)).workload.chain("sdfxtp_1", "SCE") == (
        p, limit)


@pytest.mark.parametrize("p", [0.3, 0.7])
def test_pin_toggle_limit(p):
    refused(pin_table(signal_probability=p, toggle_probability=0.6 + 1e-9),
            "workload.pin.sdfxtp_1.SCE.toggle_probability")
    assert parse(pin_table(signal_probability=p, toggle_probability=0.6 - 1e-9)).workload.chain(
        "sdfxtp_1", "SCE") == (p, 0.6 - 1e-9)


def test_unequal_pins_keep_their_own_chains():
    def change(data):
        data["workload"]["pin"] = {"sdfxtp_1": {"D": {"signal_probability": 0.3, "toggle_probability": 0.1},
                                                "SCD": {"signal_probability": 0.7, "toggle_probability": 0.4}}}
    workload = parse(edited(change)).workload
    assert workload.chain("sdfxtp_1", "D") == (0.3, 0.1)
    assert workload.chain("sdfxtp_1", "SCD") == (0.7, 0.4)
    assert workload.chain("sdfxtp_1", "SCE") == (0.5, 0.2)


@pytest.mark.parametrize("key", ["signal_probability", "toggle_probability"])
@pytest.mark.parametrize("value", [-1e-9, 1 + 1e-9])
def test_pin_probability_just_outside(key, value):
    chain = {"signal_probability": 0.5, "toggle_probability": 0.0, key: value}
    refused(pin_table(**chain), f"workload.pin.sdfxtp_1.SCE.{key}")


@pytest.mark.parametrize("key", ["signal_probability", "toggle_probability"])
def test_pin_key_missing(key):
    chain = {"signal_probability": 0.5, "toggle_probability": 0.0}
    del chain[key]
    refused(pin_table(**chain), f"workload.pin.sdfxtp_1.SCE.{key} is missing")


def test_pin_unknown_key():
    refused(pin_table(signal_probability=0.0, toggle_probability=0.0, duty=0.5), "workload.pin.sdfxtp_1.SCE.duty")


def test_pin_tables_that_are_not_tables():
    refused(edited(lambda data: data["workload"].update(pin=1)), "workload.pin must be a table")
    refused(edited(lambda data: data["workload"].update(pin={"sdfxtp_1": 0})), "workload.pin.sdfxtp_1 must be a table")
    refused(edited(lambda data: data["workload"].update(pin={"sdfxtp_1": {"SCE": 0}})),
            "workload.pin.sdfxtp_1.SCE must be a table")


def test_pin_cell_named_twice():
    chain = {"signal_probability": 0.0, "toggle_probability": 0.0}
    refused(edited(lambda data: data["workload"].update(
        pin={"sdfxtp_1": {"SCE": chain}, "sky130_fd_sc_hd__sdfxtp_1": {"SCD": chain}})),
        "names sky130_fd_sc_hd__sdfxtp_1 a second time")


def test_pin_table_in_a_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(TEXT.replace("[workload.pin.sdfxtp_1.SCE]", "[workload.pin.sdfxtp_1.SCE]\nsignal = 0"))
    with pytest.raises(ProfileError, match=re.escape(f"{path}: workload.pin.sdfxtp_1.SCE.signal")):
        load(path)
