import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special, stats

EXPONENTIAL = "exponential"
WEIBULL = "weibull"
SHAPES = (EXPONENTIAL, WEIBULL)

# Poisson mass left out of the series
TAIL = 1e-12

DRAWS = 100_000
SEED = 1

# a moment is judged only where 4 standard errors stay below a quarter of its closed form
SIGMAS = 4
RESOLUTION = 0.25

BRACKET_DOUBLINGS = 64


class SpreadError(ValueError):
    pass


@dataclass(frozen=True)
class Moment:
    name: str
    value: float
    expected: float
    standard_error: float
    judged: bool
    passed: bool

    @property
    def verdict(self):
        if not self.judged:
            return "not judged"
        return "pass" if self.passed else "fail"


# checks
def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpreadError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{name} = {value} is not finite")
    return value


def _count(n):
    n = _finite("N", n)
    if n < 0:
        raise SpreadError(f"N = {n} defects is negative")
    return n


def _scale(eta_mv):
    eta_mv = _finite("eta", eta_mv)
    if eta_mv <= 0:
        raise SpreadError(f"eta = {eta_mv} mV is not positive")
    return eta_mv


def _shape(beta):
    if beta is None:
        return None
    beta = _finite("beta", beta)
    if beta <= 0:
        raise SpreadError(f"beta = {beta} is not positive")
    return beta


def _percent(percent):
    percent = _finite("percent", percent)
    if not 50 < percent < 100:
        raise SpreadError(f"percent = {percent} is out of range (above 50 and below 100)")
    return percent


# defect statistics
def single_mean(eta_mv, beta=None):
    """Mean shift of one defect in mV, eta for the exponential and eta·Γ(1 + 1/β) for the Weibull."""
    eta_mv = _scale(eta_mv)
    beta = _shape(beta)
    return eta_mv if beta is None else eta_mv * math.gamma(1 + 1 / beta)


def defects(mean_mv, eta_mv, beta=None):
    """Mean number of charged defects that gives a device its mean shift <ΔVth>."""
    mean_mv = _finite("mean", mean_mv)
    if mean_mv < 0:
        raise SpreadError(f"mean = {mean_mv} mV is negative")
    return mean_mv / single_mean(eta_mv, beta)


def closed_form(n, eta_mv, beta=None):
    """Mean and variance of the device shift, in mV and mV².

    With a Poisson count of mean N, the variance is N times the second moment of one defect,
    2·η² for the exponential and η²·Γ(1 + 2/β) for the Weibull ("Relevance of non-exponential
    single-defect-induced threshold voltage shifts for NBTI variability", Eq. 1, 3 and 4).
    """
    n = _count(n)
    eta_mv = _scale(eta_mv)
    beta = _shape(beta)
    if beta is None:
        return n * eta_mv, 2 * n * eta_mv ** 2
    return n * eta_mv * math.gamma(1 + 1 / beta), n * eta_mv ** 2 * math.gamma(1 + 2 / beta)


def weibull_reduction(eta_exponential=2.9, eta_weibull=4.1, beta=1.51):
    """Fraction fewer defects the Weibull needs than the exponential for the same mean shift."""
    return 1 - single_mean(eta_exponential) / single_mean(eta_weibull, beta)


# exponential-based distribution
def _terms(n):
    """Defect counts 1 to k, where the Poisson mass beyond k is below TAIL."""
    last = max(int(stats.poisson.isf(TAIL, n)), 1)
    while stats.poisson.sf(last, n) >= TAIL:
        last += 1
    return np.arange(1, last + 1)


def cdf(x_mv, n, eta_mv):
    """Probability that the device shift is at most x_mv, with an exponential shift per defect.

    The series is e^-N for no defect plus Pois(k; N)·P(k, x/η) for k defects, where P is the
    regularised lower incomplete gamma function.
    """
    n = _count(n)
    eta_mv = _scale(eta_mv)
    x = np.asarray(x_mv, dtype=float)
    if not np.isfinite(x).all():
        raise SpreadError("x is not finite")

    counts = _terms(n)
    weights = stats.poisson.pmf(counts, n)
    reduced = np.maximum(x, 0.0).ravel() / eta_mv
    charged = weights @ special.gammainc(counts[:, None], reduced[None, :])
    probability = math.exp(-n) + charged.reshape(x.shape)
    probability = np.where(x < 0, 0.0, np.minimum(probability, 1.0))
    return float(probability) if probability.ndim == 0 else probability


def percentile(n, eta_mv, percent, shape=EXPONENTIAL):
    """Device shift in mV at `percent` of its own distribution."""
    if shape not in SHAPES:
        raise SpreadError(f"shape {shape!r} is unknown, expected one of {', '.join(SHAPES)}")
    if shape == WEIBULL:
        raise SpreadError("percentiles of the Weibull-based distribution are not available yet and "
                          "will come in the next release")
    n = _count(n)
    eta_mv = _scale(eta_mv)
    probability = _percent(percent) / 100

    # no defect at all is already this likely
    if math.exp(-n) >= probability:
        return 0.0

    high = 2 * eta_mv * max(n, 1.0)
    for _ in range(BRACKET_DOUBLINGS):
        if cdf(high, n, eta_mv) > probability:
            break
        high *= 2
    else:
        raise SpreadError(f"percent = {percent} lies beyond what the series resolves (1 - {TAIL:g})")
    return optimize.brentq(lambda x: cdf(x, n, eta_mv) - probability, 0.0, high, xtol=1e-12)


def corner_shift(mean_mv, eta_mv, percent):
    """Shift in mV at `percent` of a device with mean shift mean_mv.

    A flavour without mismatch (eta_mv None) takes the limit η → 0, which is a fixed shift equal
    to the mean at every percentile.
    """
    percent = _percent(percent)
    if eta_mv is None:
        mean_mv = _finite("mean", mean_mv)
        if mean_mv < 0:
            raise SpreadError(f"mean = {mean_mv} mV is negative")
        return mean_mv
    return percentile(defects(mean_mv, eta_mv), eta_mv, percent)


# defect Monte Carlo
def sample(n, eta_mv, draws=DRAWS, seed=SEED, beta=None):
    """Shift in mV of `draws` devices, each with a Poisson count of defects (exponential if beta is None)."""
    n = _count(n)
    eta_mv = _scale(eta_mv)
    beta = _shape(beta)
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise SpreadError(f"draws = {draws!r} is not a positive whole number")

    generator = np.random.default_rng(seed)
    counts = generator.poisson(n, draws)
    if beta is None:
        shifts = np.zeros(draws)
        charged = counts > 0
        shifts[charged] = generator.gamma(counts[charged], eta_mv)
        return shifts

    singles = eta_mv * generator.weibull(beta, int(counts.sum()))
    owners = np.repeat(np.arange(draws), counts)
    return np.bincount(owners, weights=singles, minlength=draws)


def judge(draws, mean, variance):
    """Sample mean and variance against their closed forms, one Moment each.

    Standard errors: sqrt(var/n) for the mean and sqrt((m4 - var²)/n) for the variance, where
    m4 is the fourth central moment of the sample. A moment whose 4 standard errors reach a
    quarter of its closed form is not judged, and its record says so with judged False.
    """
    values = np.asarray(draws, dtype=float).ravel()
    if values.size == 0:
        raise SpreadError("no draws to judge")
    if not np.isfinite(values).all():
        raise SpreadError("draws contain a value that is not finite")
    mean = _finite("expected mean", mean)
    variance = _finite("expected variance", variance)
    if variance < 0:
        raise SpreadError(f"expected variance = {variance} is negative")

    size = values.size
    sample_mean = float(values.mean())
    deviations = values - sample_mean
    sample_variance = float(np.mean(deviations ** 2))
    fourth = float(np.mean(deviations ** 4))
    errors = (math.sqrt(sample_variance / size), math.sqrt(max(fourth - sample_variance ** 2, 0.0) / size))

    records = []
    for name, value, expected, error in zip(("mean", "variance"), (sample_mean, sample_variance),
                                            (mean, variance), errors):
        judged = SIGMAS * error < RESOLUTION * abs(expected)
        passed = judged and abs(value - expected) <= SIGMAS * error
        records.append(Moment(name, value, expected, error, judged, passed))
    return records
