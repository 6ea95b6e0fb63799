import math

from .arcs import CharacteriseError

SPAN = 0.6


def ramp_s(slew_ns):
    """Rail-to-rail time of an edge whose 20% to 80% slew is slew_ns."""
    if not slew_ns > 0:
        raise CharacteriseError(f"slew {slew_ns} ns is not positive")
    return slew_ns * 1e-9 / SPAN


def edge(middle_s, start, end, slew_ns):
    """One ramp from start to end volts, crossing halfway at middle_s."""
    ramp = ramp_s(slew_ns)
    return [(middle_s - ramp / 2, start), (middle_s + ramp / 2, end)]


def pulse(middle_s, width_s, slew_ns, vdd, high=True):
    """A pulse whose edges cross VDD/2 at middle_s and middle_s + width_s.

    A pulse narrower than its ramp has no flat top. It is a clipped triangle with the same slopes, whose
    peak is VDD·(1/2 + w/(2R)), so its width at VDD/2 is still width_s.
    """
    if not width_s > 0:
        raise CharacteriseError(f"pulse width {width_s} s is not positive")
    ramp = ramp_s(slew_ns)
    low, high_level = (0.0, vdd) if high else (vdd, 0.0)
    if width_s > ramp:
        return [(middle_s - ramp / 2, low), (middle_s + ramp / 2, high_level),
                (middle_s + width_s - ramp / 2, high_level), (middle_s + width_s + ramp / 2, low)]
    reach = 0.5 + width_s / (2 * ramp)
    peak = low + (high_level - low) * reach
    return [(middle_s - ramp / 2, low), (middle_s + width_s / 2, peak), (middle_s + width_s + ramp / 2, low)]


def pwl(points, start_level=None):
    """ngspice PWL text from (time, volts) corners, held from time 0; times must strictly increase.

    ngspice runs a PWL source with equal or falling times after only a warning, with a vertical step.
    """
    points = list(points)
    if not points:
        raise CharacteriseError("a waveform needs at least one corner")
    if points[0][0] > 0:
        points = [(0.0, points[0][1] if start_level is None else start_level)] + points
    for (before, _), (after, _) in zip(points, points[1:]):
        if not after > before:
            raise CharacteriseError(f"waveform times do not increase: {before:.6e} s then {after:.6e} s")
    for time, volts in points:
        if not (math.isfinite(time) and math.isfinite(volts)) or time < 0:
            raise CharacteriseError(f"waveform corner ({time}, {volts}) is not a finite point at or after 0")
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
