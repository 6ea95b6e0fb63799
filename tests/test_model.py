import copy
import math
import tomllib
from pathlib import Path

import pytest

from jigaged import model
from jigaged.profile import ProfileError, parse

DATA = tomllib.loads((Path(__file__).resolve().parents[1] / "profiles" / "default.toml").read_text())


def mission(phases=(), **changes):
    data = copy.deepcopy(DATA)
    data["phase"] = list(phases)
    data.update(changes)
    return parse(data)


# residue recursion
def test_first_residues_at_half_duty():
    residue = model.residues(0.5, 0.25, count=100)
    assert residue[0] == 1.0
    assert residue[1] == pytest.approx(2 / 3, abs=1e-12)
    assert residue[2] == pytest.approx((1 + (2 / 3) ** 4) ** 0.25, abs=1e-12)


def test_first_relaxation_follows_duty():
    # 20% stress relaxes for 0.8 of the period, so s = sqrt(0.5 * 0.8) and R_2 = 1 / (1 + s)
    assert model.residues(0.2, 0.25, count=100)[1] == pytest.approx(1 / (1 + math.sqrt(0.4)), abs=1e-12)


def test_half_duty_ac_factor():
    # R^4 grows by 2/3 a cycle (Eq. 28), so half-duty stress ages as DC stress for 2/3 * 1/2 * t = t/3,
    # and the shift is (1/3)^(1/4) = 0.7598 of the DC shift
    assert model.recovery_slope(0.5, 0.25) == pytest.approx(2 / 3, rel=0.005)
    assert model.stress_fraction(0.5, 0.25) ** 0.25 == pytest.approx(0.7598, rel=0.005)


def test_slope_at_other_duty():
    # expanding Eq. 26 for any s gives R^(1/n) a slope of 1 / (1 + s), which is 0.6126 at 20% duty
    assert model.recovery_slope(0.2, 0.25) == pytest.approx(1 / (1 + math.sqrt(0.4)), rel=0.005)


def test_full_duty_is_dc():
    assert model.recovery_slope(1.0, 0.25) == pytest.approx(1.0, abs=1e-9)
    assert model.stress_fraction(1.0, 0.25) == 1.0

    profile = mission()
    constants = profile.mechanism("nbti", "01v8")
    dc = model.power_law(constants, 1.8, 87600 * 3600, 378.15)
    assert model.mean_shift(profile, "nbti", "01v8", 1.0) == pytest.approx(dc, rel=1e-12)


def test_zero_duty_is_unstressed():
    profile = mission()
    assert model.mean_shift(profile, "nbti", "01v8", 0.0) == 0.0
    assert model.mean_shift(profile, "hca", "01v8", 0.0) == 0.0


@pytest.mark.parametrize("count", [99, 10_001])
def test_count_limit_refused(count):
    with pytest.raises(model.ModelError, match="count"):
        model.residues(0.5, 0.25, count)
    with pytest.raises(model.ModelError, match="count"):
        model.stress_fraction(0.5, 0.25, count)


def test_count_limit_accepted():
    assert model.residues(0.5, 0.25, 10_000).shape == (20_000,)
    assert model.residues(0.5, 0.25, 100).shape == (200,)


# power law and conversions
def test_dc_shift_at_one_point():
    # 3.245e-4 * 1.8^3 * (87600 h * 3600)^0.25 * exp(-0.06 / (8.617e-5 * 378.15)) = 40.0 mV
    assert model.mean_shift(mission(), "nbti", "01v8", 1.0) == pytest.approx(0.0400, rel=1e-3)


def test_hot_carriers_do_not_recover():
    profile = mission()
    dc = model.mean_shift(profile, "hca", "01v8", 1.0)
    assert model.mean_shift(profile, "hca", "01v8", 0.3) == pytest.approx(dc * 0.3 ** 0.29, rel=1e-12)


def test_voltage_conversion():
    # 1 h at 2 V with m = 3 and n = 0.25 is (2/1.8)^12 = 3.5407 h at 1.8 V, plus 9 h at the reference
    phase = {"name": "raised", "hours": 1.0, "temperature_c": 105.0, "supply": {"01v8": 2.0}}
    profile = mission([phase], lifetime_h=10.0)
    seconds = model.equivalent_seconds(profile, profile.mechanism("nbti", "01v8"), "01v8")
    assert seconds / 3600 == pytest.approx(3.5407 + 9, rel=1e-4)


def test_temperature_conversion():
    # Ea = 0.06 eV from 378.15 K to 398.15 K: 0.06 / 8.617e-5 * (1/378.15 - 1/398.15) = 0.092494,
    # raised to 1/n = 4 gives exp(0.369977) = 1.44770
    phase = {"name": "hot", "hours": 1.0, "temperature_c": 125.0, "supply": {"01v8": 1.8}}
    profile = mission([phase], lifetime_h=1.0)
    seconds = model.equivalent_seconds(profile, profile.mechanism("nbti", "01v8"), "01v8")
    assert seconds / 3600 == pytest.approx(1.44770, rel=1e-4)


# refusals
@pytest.mark.parametrize("duty", [-0.01, 1.01, float("nan")])
def test_duty_out_of_range(duty):
    with pytest.raises(model.ModelError, match="duty"):
        model.mean_shift(mission(), "nbti", "01v8", duty)


def test_oxide_without_constants():
    with pytest.raises(ProfileError, match="g5v0d10v5"):
        model.mean_shift(mission(), "nbti", "g5v0d10v5", 0.5)
