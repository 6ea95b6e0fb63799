from . import pulse
from .arcs import DISABLE, ENABLE, _output_edge

# resistor from a three-state output to its hold source
OPEN_OHM = 1e12
DRIVE_OHM = 1.0
DISABLE_OHM = 100e3

# a released output has moved this share of VDD from its driven rail
DISABLE_SHARE = 0.1
DISABLE_STOP_TAUS = 1.0

# the output is held at the rail it will leave from the operating point, as a bus that another driver has held,
# and is let go before the enabling edge
SWITCH_OFF = 1.95e-9
ENABLE_START = 2.0e-9
SWITCH_EDGE = 10e-12


def threshold(output_edge, vdd, share=DISABLE_SHARE):
    """Level at which a released output has left its driven rail by share of VDD: a rise is 0 to Z, a fall 1 to
    Z."""
    return share * vdd if output_edge == "rise" else (1 - share) * vdd


def switch(vdd):
    """The control of the switch that holds an output at the rail it will leave, closed at the operating point and
    open from SWITCH_OFF."""
    return pulse.pwl([(SWITCH_OFF, vdd), (SWITCH_OFF + SWITCH_EDGE, 0.0)], start_level=vdd)


def holds(cell, arc, state, input_edge, pin, vdd, wave, ramp):
    """{output: (ohm, source wave, switch control)} of every three-state output at one point.

    A released output is pulled to the other rail through DISABLE_OHM, an output about to be enabled is held
    at the rail it leaves from the operating point until just before the edge, and an output whose charge is
    measured is driven through DRIVE_OHM.
    """
    found = {}
    for output in cell.three_state:
        ohm, start, end, control = OPEN_OHM, 0.0, 0.0, "0 0 1 0"
        if output == pin:
            ohm = DRIVE_OHM
            start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        elif arc is not None and arc.output == output and arc.timing_type in (ENABLE, DISABLE):
            edge = _output_edge(cell, arc, state, input_edge)
            if arc.timing_type == ENABLE:
                start = 0.0 if edge == "rise" else vdd
                control = switch(vdd)
            else:
                ohm, start = DISABLE_OHM, vdd if edge == "rise" else 0.0
            end = start
        found[output.lower()] = (f"{ohm:.6g}", wave(start, end, ramp), control)
    return found
