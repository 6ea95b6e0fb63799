import pytest

from jigaged.characterise import pulse
from jigaged.characterise.arcs import CharacteriseError

VDD = 1.8


def test_edge_crosses_half_at_its_middle():
    (start, low), (end, high) = pulse.edge(1e-9, 0.0, VDD, 0.6)
    assert (start, end) == pytest.approx((0.5e-9, 1.5e-9))
    assert (low, high) == (0.0, VDD)


def test_wide_pulse_is_a_trapezoid():
    corners = pulse.pulse(2e-9, 1.5e-9, 0.6, VDD)
    assert [volts for _, volts in corners] == [0.0, VDD, VDD, 0.0]
    assert [time for time, _ in corners] == pytest.approx([1.5e-9, 2.5e-9, 3.0e-9, 4.0e-9])


@pytest.mark.parametrize("share", [1 - 1e-6, 0.5, 0.1])
def test_pulse_below_its_ramp_is_a_clipped_triangle(share):
    slew = 0.6
    ramp = pulse.ramp_s(slew)
    width = share * ramp
    corners = pulse.pulse(2e-9, width, slew, VDD)
    assert len(corners) == 3
    (t0, v0), (t1, peak), (t2, v2) = corners
    assert peak == pytest.approx(VDD * (0.5 + width / (2 * ramp)))
    assert peak < VDD and v0 == v2 == 0.0

    # same slopes as the full edge, so VDD/2 is crossed at 2 ns and 2 ns + width
    slope = VDD / ramp
    assert (peak - v0) / (t1 - t0) == pytest.approx(slope)
    assert (peak - v2) / (t2 - t1) == pytest.approx(slope)
    assert t0 + (VDD / 2) / slope == pytest.approx(2e-9)
    assert t2 - (VDD / 2) / slope == pytest.approx(2e-9 + width)


def test_pulse_at_its_ramp_peaks_at_the_rail():
    slew = 0.5
    corners = pulse.pulse(3e-9, pulse.ramp_s(slew), slew, VDD)
    assert len(corners) == 3
    assert corners[1][1] == pytest.approx(VDD)


def test_low_pulse_is_mirrored():
    slew = 1.5
    width = 0.4 * pulse.ramp_s(slew)
    corners = pulse.pulse(3e-9, width, slew, VDD, high=False)
    assert corners[0][1] == VDD and corners[-1][1] == VDD
    assert corners[1][1] == pytest.approx(VDD * (0.5 - 0.4 / 2))


@pytest.mark.parametrize("width", [0.0, -1e-12])
def test_pulse_without_width_fails(width):
    with pytest.raises(CharacteriseError, match="not positive"):
        pulse.pulse(1e-9, width, 0.5, VDD)


def test_pwl_refuses_equal_and_falling_times():
    assert pulse.pwl([(1e-9, 0.0), (2e-9, VDD)]) == "0.000000e+00 0 1.000000e-09 0 2.000000e-09 1.8"
    with pytest.raises(CharacteriseError, match="do not increase"):
        pulse.pwl([(1e-9, 0.0), (1e-9, VDD)])
    with pytest.raises(CharacteriseError, match="do not increase"):
        pulse.pwl([(2e-9, 0.0), (1e-9, VDD)])


def test_pwl_refuses_a_garbled_corner():
    with pytest.raises(CharacteriseError):
        pulse.pwl([(1e-9, float("nan"))])
    with pytest.raises(CharacteriseError):
        pulse.pwl([])
