import numpy as np

from .profile import ProfileError

BOLTZMANN_EV = 8.617e-5
ZERO_CELSIUS_K = 273.15

# single-sided diffusion with capture
XI = 0.5

CYCLES = 10_000
CYCLE_LIMITS = (100, 10_000)


class ModelError(ValueError):
    pass


def power_law(constants, volts, seconds, kelvin):
    """Mean shift in volts of one mechanism after `seconds` of DC stress at `volts` and `kelvin`."""
    return (constants.a * volts ** constants.m * np.asarray(seconds) ** constants.n
            * np.exp(-constants.ea_ev / (BOLTZMANN_EV * kelvin)))


def reference(profile, oxide):
    """Supply in volts and temperature in kelvin that every phase is converted to."""
    if oxide not in profile.supply:
        raise ProfileError(f"{profile.path}: supply.{oxide} is missing, and a device of that oxide needs it")
    return profile.supply[oxide], profile.temperature_c + ZERO_CELSIUS_K


def equivalent_seconds(profile, constants, oxide):
    """DC stress time at the reference condition that ages a device as much as the whole lifetime."""
    volts, kelvin = reference(profile, oxide)
    hours, celsius, supplies = (np.array(column) for column in zip(*profile.segments()))
    phase_volts = np.array([supply[oxide] for supply in supplies])
    phase_kelvin = celsius + ZERO_CELSIUS_K
    voltage = (phase_volts / volts) ** (constants.m / constants.n)
    arrhenius = np.exp(-constants.ea_ev / BOLTZMANN_EV * (1 / phase_kelvin - 1 / kelvin))
    return float(np.sum(hours * 3600 * voltage * arrhenius ** (1 / constants.n)))


def duties(duty):
    duty = np.asarray(duty, dtype=float)
    bad = ~((duty >= 0) & (duty <= 1))
    if bad.any():
        raise ModelError(f"duty = {duty[bad].flat[0]} is out of range [0, 1]")
    return duty


def _check_count(count):
    low, high = CYCLE_LIMITS
    if not low <= count <= high:
        raise ModelError(f"count = {count} cycles is out of range ({low} to {high})")


def residues(duty, n, count=CYCLES):
    """R_1 to R_2count of the NBTI residue recursion, one column per duty.

    A cycle of the count is one stress half (odd R) and one relaxation half (even R).
    """
    _check_count(count)
    duty = duties(duty)
    s = np.sqrt(XI * (1 - duty))
    result = np.empty((2 * count,) + duty.shape)
    relaxed = np.zeros(duty.shape)
    for cycle in range(count):
        stressed = (1 + relaxed ** (1 / n)) ** n
        relaxed = (stressed + s * relaxed) / (1 + s)
        result[2 * cycle] = stressed
        result[2 * cycle + 1] = relaxed
    return result


def recovery_slope(duty, n, count=CYCLES):
    """Slope c of R^(1/n) against the cycle count, from the second half of the run."""
    after_stress = residues(duty, n, count)[0::2] ** (1 / n)
    half = count // 2
    return (after_stress[-1] - after_stress[half - 1]) / (count - half)


def stress_fraction(duty, n, count=CYCLES):
    """Fraction of the time under AC stress at `duty` that ages a pFET as much as DC stress (c·α)."""
    _check_count(count)
    duty = duties(duty)
    fraction = duty.copy()

    # duty 0 is never stressed and duty 1 never relaxes, so both are exact without the recursion
    partial = (duty > 0) & (duty < 1)
    if partial.any():
        fraction[partial] = recovery_slope(duty[partial], n, count) * duty[partial]
    return fraction


def mean_shift(profile, mechanism, oxide, duty, count=CYCLES):
    """End-of-life mean shift in volts of one transistor, or one per duty of an array."""
    duty = duties(duty)
    constants = profile.mechanism(mechanism, oxide)
    volts, kelvin = reference(profile, oxide)
    seconds = equivalent_seconds(profile, constants, oxide)

    # NBTI recovers while relaxed, hot-carrier damage does not
    if mechanism == "nbti":
        seconds = seconds * stress_fraction(duty, constants.n, count)
    else:
        seconds = seconds * duty
    return power_law(constants, volts, seconds, kelvin)
