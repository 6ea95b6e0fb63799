import itertools
import math

import numpy as np
import pytest

from jigaged.characterise import CharacteriseError, grid

AXES = ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])


def _plane(clock, data):
    return 0.1 - 0.05 * clock + 0.3 * data


def _searched(axes, function, names=("a",)):
    """Every grid point and midpoint of the axes in every state, by function."""
    measured = {}
    points = list(itertools.product(*axes)) + [point for point, _, _ in grid.constraint_neighbours(axes)]
    for point in points:
        for name in names:
            measured[point, name] = function(*point)
    return measured


# axis attribution

@pytest.mark.parametrize("clock_carries", [True, False])
def test_a_centre_goes_to_the_axis_whose_edges_carry_it(clock_carries):
    measured = _searched(AXES, _plane)
    centre, clock_edges, data_edges = (0.255, 0.255), [(0.255, 0.01), (0.255, 0.5)], [(0.01, 0.255), (0.5, 0.255)]
    carrying, other = (clock_edges, data_edges) if clock_carries else (data_edges, clock_edges)

    # 2 ps at the centre, 1.8 ps on the carrying axis's edges and 0.2 ps on the other's
    measured[centre, "a"] += 2e-3
    for point in carrying:
        measured[point, "a"] += 1.8e-3
    for point in other:
        measured[point, "a"] += 0.2e-3
    errors = grid.constraint_errors("t", AXES, ["a"], measured)
    carried = grid.interval_errors(AXES, errors)
    axis = 0 if clock_carries else 1
    assert carried[axis] == {0: pytest.approx(2e-3)}
    assert carried[1 - axis] == {}


def test_a_centre_goes_to_both_axes_when_each_carries_more_than_half():
    measured = _searched(AXES, _plane)
    measured[(0.255, 0.255), "a"] += 2e-3
    for point in [(0.255, 0.01), (0.255, 0.5)]:
        measured[point, "a"] += 1.01e-3
    for point in [(0.01, 0.255), (0.5, 0.255)]:
        measured[point, "a"] += 1.2e-3
    carried = grid.interval_errors(AXES, grid.constraint_errors("t", AXES, ["a"], measured))
    assert carried == [{0: pytest.approx(1.01e-3)}, {0: pytest.approx(1.2e-3)}]

    # one axis at exactly half keeps the centre on the other
    for point in [(0.255, 0.01), (0.255, 0.5)]:
        measured[point, "a"] -= 0.01e-3
    carried = grid.interval_errors(AXES, grid.constraint_errors("t", AXES, ["a"], measured))
    assert carried == [{0: pytest.approx(1.0e-3)}, {0: pytest.approx(2e-3)}]


def test_an_edge_midpoint_goes_to_its_own_axis_just_past_half_a_ps():
    measured = _searched(AXES, _plane)
    measured[(1.0, 1.5), "a"] -= 0.501e-3
    measured[(1.5, 0.255), "a"] += 0.499e-3
    carried = grid.interval_errors(AXES, grid.constraint_errors("t", AXES, ["a"], measured))
    assert carried == [{1: pytest.approx(0.501e-3)}, {}]


def test_a_missing_midpoint_fails():
    measured = _searched(AXES, _plane)
    del measured[(0.255, 0.255), "a"]
    with pytest.raises(CharacteriseError, match=r"midpoint \(0.255, 0.255\) was not simulated"):
        grid.constraint_errors("t", AXES, ["a"], measured)


# spacing

def test_the_spacing_of_a_known_bend():
    # f'' = -400 ps/ns^2 over 0.01 to 0.5 ns misses its midpoint by 400 * 0.49^2 / 8 = 12.0 ps, and
    # h = sqrt(8 * 0.5 / 400) = 0.1 ns asks for 5 intervals
    axes = ([0.01, 0.5],)

    def bent(slew):
        return 0.05 + 0.3 * slew - 0.2 * slew ** 2

    measured = _searched(axes, bent)
    additions, missed = grid.constraint_refinement("t", axes, ["a"], measured)
    assert missed[0].simulated - missed[0].interpolated == pytest.approx(12.005e-3)
    assert additions == [[0.108, 0.206, 0.304, 0.402]]

    # every midpoint of the new axis is within half a ps
    axis = [0.01] + additions[0] + [0.5]
    measured = _searched((axis,), bent)
    assert grid.constraint_refinement("t", (axis,), ["a"], measured) == ([[]], [])


@pytest.mark.parametrize("error, count", [(0.5001e-3, 2), (2.0e-3, 2), (2.0001e-3, 3), (12.005e-3, 5),
                                          (-12.005e-3, 5)])
def test_spacing_from_the_midpoint_error(error, count):
    assert grid.spacing(error) == count


def test_a_non_finite_error_has_no_spacing():
    with pytest.raises(CharacteriseError, match="no spacing"):
        grid.spacing(float("nan"))


# the kink of a pulse width

KINK = 0.15 / (1 / 0.6 - 0.1)


def _width(slew):
    """Full pulses below the kink, clipped triangles above it: the width meets slew/0.6 at KINK."""
    if slew <= KINK:
        return 0.15 + 0.1 * slew
    return KINK / 0.6 + 0.5 * (slew - KINK)


def test_a_kink_is_found_between_the_searches_around_it():
    axes = ([0.01, 0.5, 1.5],)
    measured = _searched(axes, _width)
    found = grid.kinks(axes[0], measured, ["a"])
    assert len(found) == 1 and 0.01 < found[0] < 0.255

    # none at an axis point, or within 0.1 ps of one
    assert grid.kinks([0.01, KINK, 0.5, 1.5], {**measured, ((KINK,), "a"): _width(KINK)}, ["a"]) == []
    near = {**measured, ((KINK + 0.05e-3,), "a"): _width(KINK + 0.05e-3), ((KINK - 0.05e-3,), "a"): _width(KINK - 0.05e-3)}
    assert grid.kinks([0.01, KINK - 0.05e-3, KINK + 0.05e-3, 0.5, 1.5], near, ["a"]) == []


def test_a_table_with_a_kink_refines_to_half_a_ps():
    axis = [0.01, 0.5, 1.5]
    for _ in range(grid.ROUNDS):
        measured = _searched((axis,), _width)
        additions, missed = grid.constraint_refinement("CLK/min_pulse_width/rise", (axis,), ["a"], measured,
                                                       kink=True)
        if not additions[0]:
            break
        axis = sorted(axis + additions[0])
    measured = _searched((axis,), _width)
    assert grid.constraint_refinement("t", (axis,), ["a"], measured)[1] == []
    assert min(abs(point - KINK) for point in axis) < 0.5e-3
    assert len(axis) <= 9


def test_a_kink_on_two_axes_fails():
    with pytest.raises(CharacteriseError, match="one axis"):
        grid.constraint_refinement("t", AXES, ["a"], _searched(AXES, _plane), kink=True)


# the interval of the largest error

@pytest.mark.parametrize("first_larger", [True, False])
def test_the_worst_interval_on_one_axis(first_larger):
    axes = ([0.01, 0.5, 1.5],)
    errors = {(0.255,): 0.3e-3, (1.0,): -0.4e-3}
    if not first_larger:
        errors = {(0.255,): -0.4e-3, (1.0,): 0.3e-3}
    interval, error = grid.worst_interval(axes, errors)
    assert interval == (((0.01, 0.5),) if first_larger is False else ((0.5, 1.5),))
    assert error == pytest.approx(0.4e-3)


@pytest.mark.parametrize("first_larger", [True, False])
def test_the_worst_interval_on_two_axes(first_larger):
    errors = {point: 0.0 for point, _, _ in grid.constraint_neighbours(AXES)}

    # a data-edge midpoint of the second clock interval against a centre of the first
    errors[(1.5, 0.255)] = 0.45e-3 if first_larger else 0.35e-3
    errors[(0.255, 1.0)] = -0.35e-3 if first_larger else -0.45e-3
    interval, error = grid.worst_interval(AXES, errors)
    assert interval == (((0.5, 1.5), (0.01, 0.5)) if first_larger else ((0.01, 0.5), (0.5, 1.5)))
    assert error == pytest.approx(0.45e-3)


def test_the_worst_interval_of_equals_is_the_first():
    errors = {point: 0.2e-3 for point, _, _ in grid.constraint_neighbours(AXES)}
    assert grid.worst_interval(AXES, errors)[0] == ((0.01, 0.5), (0.01, 0.5))


def test_the_worst_interval_without_a_midpoint_fails():
    errors = {point: 0.0 for point, _, _ in grid.constraint_neighbours(AXES)}
    del errors[(1.0, 1.0)]
    with pytest.raises(CharacteriseError, match="no midpoint error"):
        grid.worst_interval(AXES, errors)


# no value is divided by

def test_a_hold_of_zero_refines_and_reports():
    axes = ([0.01, 0.5],)
    measured = _searched(axes, lambda slew: 0.0)
    measured[(0.255,), "a"] = 0.6e-3
    additions, missed = grid.constraint_refinement("D/hold_rising/rise", axes, ["a"], measured)
    assert additions == [[0.255]]
    assert missed[0].interpolated == 0.0 and missed[0].simulated == pytest.approx(0.6e-3)
    assert grid.worst_interval(axes, grid.constraint_errors("t", axes, ["a"], measured))[1] == pytest.approx(0.6e-3)
    assert np.all(np.isfinite(grid.constraint_values(axes, ["a"], measured)))
    assert not math.isnan(grid.spacing(0.6e-3))


@pytest.mark.parametrize("first_larger", [True, False])
def test_the_worst_miss_is_the_farthest_past_its_bound(first_larger):
    # a hold of zero 1.2 ps off, and a delay 5.1% off at 100 ps (0.1 ps past its bound)
    hold = grid.ConstraintMiss("D/hold_rising/rise", 0.5, 0.5, 0.0, 1.2e-3)
    delay = grid.Miss("A-Y/rise/delay", 0.1, 0.01, 0.100, 0.1051)
    missed = [hold, delay] if first_larger else [delay, hold]
    assert grid.worst_miss(missed) == hold
    assert grid.describe(hold) == ("D/hold_rising/rise at 0.5 ns, 0.5 ns: 0.00 ps simulated, 1.20 ps interpolated, "
                                   "+1.20 ps")
    assert grid.past_bound(delay) == pytest.approx(0.1e-3)

    # the delay farther past its bound in either order
    far = delay._replace(interpolated=0.1055)
    assert grid.worst_miss([hold, far] if first_larger else [far, hold]) == far


def test_no_misses_have_no_worst():
    with pytest.raises(CharacteriseError, match="no misses"):
        grid.worst_miss([])


def test_a_pulse_width_miss_in_words():
    miss = grid.ConstraintMiss("CLK/min_pulse_width/rise", 0.102, float("nan"), 0.1753, 0.1745)
    assert grid.describe(miss) == ("CLK/min_pulse_width/rise at 0.102 ns: 175.30 ps simulated, 174.50 ps "
                                   "interpolated, -0.80 ps")
