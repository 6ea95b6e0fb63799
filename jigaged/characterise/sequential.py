from . import pulse
from .arcs import CharacteriseError
from .three_state import OPEN_OHM, SWITCH_EDGE

# timeline of every flip-flop point in seconds; the capture pulse and the data moves take PREPARE_SLEW (ns)
PREPARE_SLEW = 0.05
CAPTURE = 0.2e-9
CAPTURE_WIDTH = 0.5e-9
MOVE = 0.9e-9
RELEASE = 1.2e-9
EDGE_START = 2.0e-9

# the output must sit this close to its old rail, as a share of VDD, when the measured clock edge starts
START_SHARE = 1e-3


def _flat(level):
    return pulse.pwl([(0.0, level), (EDGE_START, level)])


def capture_state(cell, state):
    """Data inputs ahead of the first clock pulse: carried inputs (D, SCD) at the old value, the others
    (SCE) already at the side state, so that only carried inputs move between the two clock edges."""
    old = 1 - cell.stored_after(state)
    capture = {**state, **{pin: old for pin in cell.carried}}
    if cell.stored_after(capture) != old:
        raise CharacteriseError(f"{cell.name}: setting {', '.join(cell.carried)} to {old} does not store {old} "
                                f"in {cell.next_state}")
    return capture


def clock_to_output(cell, state, slew, vdd):
    """({pin: wave}, {output: (ohm, wave, switch control)}) of one clock-to-output point.

    The output is held at its old rail through the hold switch until RELEASE, because at the largest load
    it would otherwise take about 7 ns to get there from the operating point, all of it at the measured
    edge's time step.
    """
    old = 1 - cell.stored_after(state)
    capture = capture_state(cell, state)
    ramp = pulse.ramp_s(slew)

    clock = (pulse.pulse(CAPTURE, CAPTURE_WIDTH, PREPARE_SLEW, vdd)
             + pulse.edge(EDGE_START + ramp / 2, 0.0, vdd, slew))
    waves = {cell.clock.lower(): pulse.pwl(clock)}
    for pin in cell.data:
        waves[pin.lower()] = pulse.pwl(pulse.edge(MOVE, capture[pin] * vdd, state[pin] * vdd, PREPARE_SLEW))

    control = pulse.pwl([(0.0, vdd), (RELEASE, vdd), (RELEASE + SWITCH_EDGE, 0.0)])
    holds = {output.lower(): (f"{OPEN_OHM:.6g}", _flat(cell.output_value(output, old, capture) * vdd), control)
             for output in cell.outputs}
    return waves, holds


def charge(cell, pin, state, input_edge, slew, vdd):
    """({pin: wave}, {output: (ohm, wave, switch control)}) of one pin-charge point.

    CLK is measured after one full clock cycle with the data held, so the flip-flop has already stored its
    data and nothing but the clock path moves, as at every flip-flop of a clock tree whose data is steady.
    A data input is measured with CLK low after a pulse that stored the data as it stands. That is the
    half cycle in which data must arrive ahead of the capturing edge, and the master latch is transparent,
    so the charge includes what it draws as it follows the input.
    """
    ramp = pulse.ramp_s(slew)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    measured = pulse.edge(EDGE_START + ramp / 2, start, end, slew)
    waves = {other.lower(): _flat(state[other] * vdd) for other in cell.data if other != pin}
    if pin == cell.clock:
        # a rise follows a high pulse and a fall a low one, so each holds one storing edge and ends where
        # the measured edge starts
        waves[pin.lower()] = pulse.pwl(
            pulse.pulse(CAPTURE, CAPTURE_WIDTH, PREPARE_SLEW, vdd, high=input_edge == "rise") + measured)
    else:
        waves[cell.clock.lower()] = pulse.pwl(pulse.pulse(CAPTURE, CAPTURE_WIDTH, PREPARE_SLEW, vdd))
        waves[pin.lower()] = pulse.pwl(measured)

    released = pulse.pwl([(0.0, 0.0), (EDGE_START, 0.0)])
    holds = {output.lower(): (f"{OPEN_OHM:.6g}", _flat(0.0), released) for output in cell.outputs}
    return waves, holds
