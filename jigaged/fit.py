import math
import numbers
from dataclasses import dataclass
from typing import NamedTuple

import lmfit
import numpy as np

FIRST_STEP_READINGS = 3
M_SCAN = np.linspace(0.1, 20.0, 200)


class FitError(ValueError):
    pass


class Step(NamedTuple):
    """One voltage of a voltage-step stress.

    `seconds` is cumulative stress time from the start of the first step, and the step is taken to
    end at its last reading, where the next step begins.
    """
    volts: float
    seconds: np.ndarray
    shift: np.ndarray


@dataclass(frozen=True)
class Fit:
    a: float
    m: float
    n: float


def check(steps):
    """The steps as float arrays, or FitError naming the first fault."""
    checked = []
    end = 0.0
    for index, step in enumerate(steps, start=1):
        where = f"step {index}"
        try:
            volts, seconds, shift = step
        except (TypeError, ValueError):
            raise FitError(f"{where} must be (volts, seconds, shift), not {step!r}") from None
        if isinstance(volts, bool) or not isinstance(volts, numbers.Real) or not math.isfinite(volts):
            raise FitError(f"{where}.volts must be a finite number, not {volts!r}")
        if volts <= 0:
            raise FitError(f"{where}.volts = {volts} is out of range (> 0)")
        seconds = np.asarray(seconds, dtype=float)
        shift = np.asarray(shift, dtype=float)
        if seconds.ndim != 1 or shift.ndim != 1 or seconds.size != shift.size:
            raise FitError(f"{where}: seconds {seconds.shape} and shift {shift.shape} "
                           "must be 1-D arrays of one length")
        if seconds.size == 0:
            raise FitError(f"{where} has no readings")
        for key, values in (("seconds", seconds), ("shift", shift)):
            if not np.isfinite(values).all():
                raise FitError(f"{where}.{key} holds {values[~np.isfinite(values)][0]}, and must be finite")
        times = np.concatenate(([end], seconds))
        if (np.diff(times) <= 0).any():
            bad = np.argmax(np.diff(times) <= 0)
            raise FitError(f"{where}.seconds must increase from {end} across the stress, "
                           f"and {times[bad + 1]} follows {times[bad]}")

        # the fit is on a log scale, so a zero reading is refused as well as a negative one
        if (shift <= 0).any():
            raise FitError(f"{where}.shift = {shift[shift <= 0][0]} is out of range (> 0)")
        checked.append(Step(float(volts), seconds, shift))
        end = seconds[-1]

    if not checked:
        raise FitError("no steps are given")
    if checked[0].seconds.size < FIRST_STEP_READINGS:
        count = checked[0].seconds.size
        raise FitError(f"step 1 has {count} readings, and n needs at least {FIRST_STEP_READINGS}")
    voltages = len({step.volts for step in checked})
    if voltages < 2:
        raise FitError(f"the steps hold {voltages} voltage, and m needs at least two voltages")
    return checked


def carried_seconds(volts, ends, m, n):
    """Stress time at each step's own voltage that is equivalent to all earlier steps (0 for the first)."""
    volts = np.asarray(volts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    durations = np.diff(ends, prepend=0.0)
    carried = np.zeros(volts.size)
    for k in range(1, volts.size):
        carried[k] = (volts[k - 1] / volts[k]) ** (m / n) * (carried[k - 1] + durations[k - 1])
    return carried


def stress_seconds(steps, m, n):
    """Equivalent stress time of every reading at the voltage of its own step, steps concatenated."""
    volts = [step.volts for step in steps]
    ends = [step.seconds[-1] for step in steps]
    starts = np.concatenate(([0.0], ends[:-1]))
    carried = carried_seconds(volts, ends, m, n)
    return np.concatenate([carried[k] + step.seconds - starts[k] for k, step in enumerate(steps)])


def fit_n(seconds, shift):
    """n from the readings of the first step alone."""
    log_seconds, log_shift = np.log(seconds), np.log(shift)
    params = lmfit.Parameters()
    params.add("log_b", value=log_shift[0])
    params.add("n", value=0.25)
    result = lmfit.minimize(lambda p: p["log_b"] + p["n"] * log_seconds - log_shift, params)
    if not result.success:
        raise FitError(f"n fit of step 1 failed: {result.message}")
    n = result.params["n"].value
    if not 0 < n < 1:
        raise FitError(f"n = {n:.4g} from step 1 is out of range (0 to 1)")
    return n


def log_error(steps, m, n):
    """Log residual of every reading with A eliminated, and log A (the mean log residual)."""
    volts = np.concatenate([np.full(step.seconds.size, step.volts) for step in steps])
    log_shift = np.log(np.concatenate([step.shift for step in steps]))
    residual = log_shift - m * np.log(volts) - n * np.log(stress_seconds(steps, m, n))
    return residual - residual.mean(), residual.mean()


def fit_m(steps, n):
    """m and A by least error over all steps at fixed n, starting from the best m of a scan."""
    errors = [np.sum(log_error(steps, m, n)[0] ** 2) for m in M_SCAN]
    best = int(np.argmin(errors))
    if best in (0, M_SCAN.size - 1):
        raise FitError(f"m is at the edge of the scan ({M_SCAN[0]} to {M_SCAN[-1]}), so the steps do not fit")

    # refine without bounds, because a start at the midpoint of lmfit bounds gets a finite-difference
    # step too small to move m, and the fit stops at the scan value
    params = lmfit.Parameters()
    params.add("m", value=M_SCAN[best])
    result = lmfit.minimize(lambda p: log_error(steps, p["m"].value, n)[0], params)
    if not result.success:
        raise FitError(f"m fit failed: {result.message}")
    m = result.params["m"].value
    return m, math.exp(log_error(steps, m, n)[1])


def fit(steps):
    """A, m and n of ΔVth = A·V^m·t^n from a voltage-step stress.

    A holds exp(-Ea / kT) of the stress temperature, which must be divided out for a profile.
    """
    steps = check(steps)
    n = fit_n(steps[0].seconds, steps[0].shift)
    m, a = fit_m(steps, n)
    return Fit(a=a, m=m, n=n)
