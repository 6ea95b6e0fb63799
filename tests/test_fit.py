import math

import numpy as np
import pytest

from jigaged import fit
from jigaged.fit import FitError, Step

VOLTS = (1.98, 2.2, 2.4)
STEP_SECONDS = 1e4
READINGS = np.logspace(0, 4, 13)
A = 1e-3


def stress(m, n, volts=VOLTS, noise=0.0, seed=0):
    """Voltage-step readings made by converting every step to the first voltage and adding."""
    rng = np.random.default_rng(seed)
    steps = []
    done = 0.0
    for k, step_volts in enumerate(volts):
        factor = (step_volts / volts[0]) ** (m / n)
        shift = A * volts[0] ** m * (done + factor * READINGS) ** n
        shift *= 1 + noise * rng.standard_normal(shift.size)
        steps.append(Step(step_volts, k * STEP_SECONDS + READINGS, shift))
        done += factor * STEP_SECONDS
    return steps


# equivalent time
def test_carried_time_of_two_steps():
    # NBTI with m/n = 3/0.25 = 12, so 1e4 s at 1.98 V is 0.9^12 * 1e4 = 2824.2953648 s at 2.2 V
    carried = fit.carried_seconds([1.98, 2.2], [1e4, 2e4], m=3, n=0.25)
    assert carried[0] == 0.0
    assert carried[1] == pytest.approx(2824.2953648, rel=1e-10)


def test_carried_time_matches_direct_conversion():
    # step by step through 2.2 V or each step straight to 2.4 V by Eq. 2 must agree
    carried = fit.carried_seconds(VOLTS, [1e4, 2e4, 3e4], m=3, n=0.29)
    direct = (1.98 / 2.4) ** (3 / 0.29) * 1e4 + (2.2 / 2.4) ** (3 / 0.29) * 1e4
    assert carried[2] == pytest.approx(direct, rel=1e-12)


def test_shift_is_continuous_across_a_step():
    steps = stress(3, 0.29)
    seconds = fit.stress_seconds(steps, 3, 0.29)
    volts = np.repeat(VOLTS, READINGS.size)
    shift = np.concatenate([step.shift for step in steps])
    assert A * volts ** 3 * seconds ** 0.29 == pytest.approx(shift, rel=1e-12)


# recovery without noise
@pytest.mark.parametrize("m, n", [(3, 0.29), (2.93, 0.29), (3.37, 0.25)])
def test_noiseless_recovery(m, n):
    result = fit.fit(stress(m, n))
    assert result.m == pytest.approx(m, rel=1e-6)
    assert result.n == pytest.approx(n, rel=1e-6)
    assert result.a == pytest.approx(A, rel=1e-6)


def test_two_steps_are_enough():
    result = fit.fit(stress(3, 0.29, volts=VOLTS[:2]))
    assert result.m == pytest.approx(3, rel=1e-6)


# recovery with 1% noise
# 1% relative noise is 0.01 in log shift, which gives n a standard error of 0.00097 on 13 log-spaced
# readings. m scatters more, with a standard deviation near 0.05 over seeds 0 to 49. The bounds are
# about four sigma, and both wrong bookkeepings below miss m by more than five times its bound.
M_NOISE = 0.2
N_NOISE = 0.004


@pytest.mark.parametrize("m, n", [(3, 0.29), (3, 0.25)])
def test_noisy_recovery(m, n):
    result = fit.fit(stress(m, n, noise=0.01, seed=1))
    assert abs(result.m - m) < M_NOISE
    assert abs(result.n - n) < N_NOISE


def test_noisy_spread_over_seeds():
    results = [fit.fit(stress(3, 0.29, noise=0.01, seed=seed)) for seed in range(50)]
    m = np.array([result.m for result in results])
    n = np.array([result.n for result in results])
    assert np.abs(m - 3).max() < M_NOISE
    assert np.abs(n - 0.29).max() < N_NOISE
    assert m.std() < M_NOISE / 3


def test_m_is_the_least_error():
    steps = fit.check(stress(3, 0.29, noise=0.01, seed=1))
    n = fit.fit_n(steps[0].seconds, steps[0].shift)
    m, _ = fit.fit_m(steps, n)
    error = [np.sum(fit.log_error(steps, trial, n)[0] ** 2) for trial in (m - 1e-4, m, m + 1e-4)]
    assert error[1] < min(error[0], error[2])


def test_ignoring_carried_time_misses_m():
    # restart the power law at every step, then use the raw cumulative time
    steps = fit.check(stress(3, 0.29))
    log_volts = np.repeat(np.log(VOLTS), READINGS.size)
    log_shift = np.log(np.concatenate([step.shift for step in steps]))
    for seconds in (np.tile(READINGS, 3), np.concatenate([step.seconds for step in steps])):
        wrong_m = np.polyfit(log_volts, log_shift - 0.29 * np.log(seconds), 1)[0]
        assert abs(wrong_m - 3) > 5 * M_NOISE


# refused input
def garble(step_index, **changes):
    steps = stress(3, 0.29)
    steps[step_index] = steps[step_index]._replace(**changes)
    return steps


def test_smallest_first_step_is_accepted():
    steps = stress(3, 0.29)
    steps[0] = Step(VOLTS[0], steps[0].seconds[-3:], steps[0].shift[-3:])
    assert fit.fit(steps).m == pytest.approx(3, rel=1e-6)


@pytest.mark.parametrize("steps, message", [
    (stress(3, 0.29)[:1], "m needs at least two voltages"),
    ([], "no steps are given"),
    ([(1.98, READINGS)], r"step 1 must be \(volts, seconds, shift\)"),
    (stress(3, 0.29, volts=(2.2, 2.2)), "m needs at least two voltages"),
    (garble(0, volts=0.0), r"step 1\.volts = 0\.0 is out of range"),
    (garble(1, volts=-2.2), r"step 2\.volts = -2\.2 is out of range"),
    (garble(1, volts=math.nan), r"step 2\.volts must be a finite number"),
    (garble(1, volts="2.2"), r"step 2\.volts must be a finite number"),
    (garble(2, shift=np.full(12, 1e-3)), r"step 3: seconds \(13,\) and shift \(12,\) must be 1-D arrays"),
    (garble(2, seconds=np.array([]), shift=np.array([])), "step 3 has no readings"),
    (garble(1, shift=np.r_[np.nan, np.ones(12)]), r"step 2\.shift holds nan"),
    (garble(1, seconds=np.r_[np.inf, 1e4 + READINGS[1:]]), r"step 2\.seconds holds inf"),
    (garble(1, shift=np.r_[1e-3, -1e-9, np.ones(11)]), r"step 2\.shift = -1e-09 is out of range \(> 0\)"),
    (garble(1, shift=np.r_[1e-3, 0.0, np.ones(11)]), r"step 2\.shift = 0\.0 is out of range \(> 0\)"),
    (garble(0, seconds=np.r_[0.0, READINGS[1:]]), r"step 1\.seconds must increase from 0\.0"),
    (garble(0, seconds=np.r_[READINGS[:5], READINGS[4], READINGS[6:]]), r"step 1\.seconds must increase"),
    (garble(1, seconds=np.r_[1e4, 1e4 + READINGS[1:]]), r"step 2\.seconds .* 10000\.0 follows 10000\.0"),
    (garble(0, seconds=READINGS[-2:], shift=np.ones(2)), "step 1 has 2 readings, and n needs at least 3"),
])
def test_garbled_input_is_refused(steps, message):
    with pytest.raises(FitError, match=message):
        fit.fit(steps)


def test_falling_first_step_is_refused():
    steps = stress(3, 0.29)
    steps[0] = steps[0]._replace(shift=steps[0].shift[::-1])
    with pytest.raises(FitError, match=r"n = -0\.29 from step 1 is out of range"):
        fit.fit(steps)


def test_m_beyond_the_scan_is_refused():
    with pytest.raises(FitError, match="m is at the edge of the scan"):
        fit.fit(stress(25, 0.29))
