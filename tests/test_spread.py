import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, special

from jigaged import spread
from jigaged.spread import SpreadError


def bessel_density(x, n, eta):
    # compound Poisson with exponential defects: e^(-N - y) sqrt(N/y) I1(2 sqrt(N y)) / eta, y = x/eta
    y = x / eta
    z = 2 * math.sqrt(n * y)
    return math.exp(-n - y + z) * special.ive(1, z) * math.sqrt(n / y) / eta


# percentiles
@pytest.mark.parametrize("percent", [50.001, 60, 99, 99.865, 99.9999])
def test_no_defects_no_shift(percent):
    assert spread.percentile(0, 2.74, percent) == 0.0


def test_rare_single_defect_tail():
    # with at most one defect in practice, the tail above x is (1 - e^-N) e^(-x/eta), which gives 2.6825 mV
    n, eta = 0.0036, 2.74
    hand = eta * math.log((1 - math.exp(-n)) / 0.00135)
    shift = spread.percentile(n, eta, 99.865)
    assert shift == pytest.approx(hand, rel=0.01)
    assert 2.6 < shift < 2.8


@pytest.mark.parametrize("percent", [50.001, 99.865])
def test_series_percentile_against_monte_carlo(percent):
    # the percentile function refuses 50, so 50.001 stands in for the median
    n, eta = 10, 1.0
    probability = percent / 100
    shift = spread.percentile(n, eta, percent)
    draws = spread.sample(n, eta)
    found = np.quantile(draws, probability)

    # standard error of a sample quantile is sqrt(p (1 - p) / draws) / f(x),
    # 0.018 mV (0.18%) at the median and 0.19 mV (0.71%) at 99.865%
    step = 1e-4
    density = (spread.cdf(shift + step, n, eta) - spread.cdf(shift - step, n, eta)) / (2 * step)
    error = math.sqrt(probability * (1 - probability) / draws.size) / density
    assert 4 * error < 0.03 * shift
    assert found == pytest.approx(shift, abs=4 * error)


def test_large_count_keeps_its_tail():
    n, eta = 200, 1.0
    assert spread.cdf(1000, n, eta) == pytest.approx(1.0, abs=1e-11)
    shift = spread.percentile(n, eta, 99.865)
    assert math.isfinite(shift) and n * eta < shift < 300


# series
@pytest.mark.parametrize("n", [0.5, 10])
def test_series_against_integrated_density(n):
    eta = 2.9
    for x in (0.5, 5.0, 29.0, 60.0):
        integral, _ = integrate.quad(bessel_density, 0, x, args=(n, eta), epsabs=1e-12, epsrel=1e-10)
        assert spread.cdf(x, n, eta) == pytest.approx(math.exp(-n) + integral, abs=1e-9)


def test_series_shape():
    n, eta = 10, 1.0
    grid = np.linspace(-1, 80, 2001)
    probability = spread.cdf(grid, n, eta)
    assert np.all(np.diff(probability) >= 0)
    assert probability[0] == 0.0
    assert spread.cdf(0, n, eta) == pytest.approx(math.exp(-n), rel=1e-12)
    assert probability[-1] == pytest.approx(1.0, abs=1e-11)


# refusals
@pytest.mark.parametrize("percent", [50, 100, 49, 101, float("nan")])
def test_percent_out_of_range(percent):
    with pytest.raises(SpreadError, match="percent"):
        spread.percentile(1.0, 2.9, percent)


@pytest.mark.parametrize("n, eta", [(-0.1, 2.9), (float("nan"), 2.9), (1.0, 0.0), (1.0, -2.9), (1.0, float("inf"))])
def test_garbled_count_or_scale(n, eta):
    with pytest.raises(SpreadError):
        spread.percentile(n, eta, 99.865)
    with pytest.raises(SpreadError):
        spread.cdf(1.0, n, eta)
    with pytest.raises(SpreadError):
        spread.sample(n, eta, draws=10)


def test_mean_refused():
    for mean in (-1.0, float("nan"), float("inf")):
        with pytest.raises(SpreadError, match="mean"):
            spread.defects(mean, 2.9)
        with pytest.raises(SpreadError, match="mean"):
            spread.corner_shift(mean, 2.9, 99.865)


def test_shape_refused():
    with pytest.raises(SpreadError, match="next release"):
        spread.percentile(1.0, 4.1, 99.865, shape=spread.WEIBULL)
    with pytest.raises(SpreadError, match="unknown"):
        spread.percentile(1.0, 4.1, 99.865, shape="lognormal")


def test_judge_refuses_garbled_draws():
    with pytest.raises(SpreadError, match="no draws"):
        spread.judge(np.array([]), 1.0, 2.0)
    with pytest.raises(SpreadError, match="not finite"):
        spread.judge(np.array([1.0, np.nan, 2.0]), 1.0, 2.0)


# moments
@pytest.mark.parametrize("n", [0.5, 10])
@pytest.mark.parametrize("eta, beta", [(2.9, None), (4.1, 1.51)])
def test_sampler_against_closed_form(n, eta, beta):
    records = spread.judge(spread.sample(n, eta, beta=beta), *spread.closed_form(n, eta, beta))
    assert [record.name for record in records] == ["mean", "variance"]
    assert all(record.judged and record.passed for record in records)


def test_weibull_of_shape_one_is_exponential():
    assert spread.closed_form(3.0, 2.9, beta=1.0) == pytest.approx(spread.closed_form(3.0, 2.9))


def test_too_few_defects_not_judged():
    # about 100 of the 100,000 devices carry a defect, so 4 standard errors are 49% of the mean
    n, eta = 0.001, 2.9
    records = spread.judge(spread.sample(n, eta), *spread.closed_form(n, eta))
    for record in records:
        assert not record.judged and not record.passed
        assert record.verdict == "not judged"


def test_half_variance_fails():
    n, eta = 10, 2.9
    draws = spread.sample(n, eta)
    squeezed = draws.mean() + (draws - draws.mean()) / math.sqrt(2)
    mean, variance = spread.judge(squeezed, *spread.closed_form(n, eta))
    assert mean.verdict == "pass"
    assert variance.verdict == "fail"


def test_mean_at_four_standard_errors():
    n, eta = 10, 2.9
    expected, variance = spread.closed_form(n, eta)
    draws = spread.sample(n, eta)
    centred = draws - draws.mean() + expected
    error = centred.std() / math.sqrt(centred.size)

    mean, _ = spread.judge(centred, expected, variance)
    assert mean.standard_error == pytest.approx(error, rel=1e-12)
    assert spread.judge(centred + 3.99 * error, expected, variance)[0].verdict == "pass"
    assert spread.judge(centred + 4.01 * error, expected, variance)[0].verdict == "fail"
    assert spread.judge(centred - 4.01 * error, expected, variance)[0].verdict == "fail"


# corner shift
def test_corner_shift():
    assert spread.corner_shift(12.0, None, 99.865) == 12.0
    assert spread.corner_shift(0.0, 2.9, 99.865) == 0.0
    assert spread.corner_shift(29.0, 2.9, 99.865) > 29.0
    assert spread.corner_shift(29.0, 2.9, 99.865) == spread.percentile(10, 2.9, 99.865)


def test_weibull_reduction():
    # 1 - 2.9 / (4.1 Γ(1 + 1/1.51)) = 0.2159
    hand = 1 - 2.9 / (4.1 * math.gamma(1 + 1 / 1.51))
    assert spread.weibull_reduction() == pytest.approx(hand, rel=1e-12)
    assert spread.weibull_reduction() == pytest.approx(0.216, abs=0.001)


def test_weibull_reduction_as_reported():
    text = (Path(__file__).resolve().parents[1] / "reports" / "eta.md").read_text()
    written = re.search(r"([0-9.]+)% fewer", text)
    assert written is not None, "reports/eta.md gives no Weibull reduction"
    assert float(written.group(1)) == round(100 * spread.weibull_reduction(), 1)
