import itertools
from pathlib import Path

import numpy as np
import pytest

from jigaged import liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__o2bb2ai_1"
VDD = 1.8
RAMP = 0.1e-9 / 0.6
START = 50e-12
STOP = 3e-9
# tight enough that the pin chosen below shows a swapped rise and fall
TOLERANCE = 0.004


def _wave(low, high):
    return f"0 {low} {START} {low} {START + RAMP} {high}"


def _deck(pin, inputs, ports, cases, load_f, netlist):
    lines = [f"* second simulation of the charge into {pin}", spice.header().rstrip(),
             f'.include "{netlist}"', f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
             "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {VDD}", f"vvpwr vpwr 0 {VDD}", f"cload y 0 {load_f}"]
    lines += [f"v{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in inputs]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for index, (state, edge) in enumerate(cases):
        for name in inputs:
            if name == pin:
                low, high = (0, VDD) if edge == "rise" else (VDD, 0)
            else:
                low = high = state[name] * VDD
            lines.append(f"alter @v{name.lower()}[pwl] = [ {_wave(low, high)} ]")
        lines += [f"tran 0.1p {STOP} 0 1p", f"wrdata current{index}.txt i(v{pin.lower()})", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _charge_ff(path):
    data = np.loadtxt(path)
    time, current = data[:, 0], data[:, 1]
    return abs(float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))) / VDD * 1e15


def test_pin_capacitance_against_a_second_simulation(tmp_path):
    library = liberty.parse((ROOT / "lib/jigaged_tt_025C_1v80_fresh.lib").read_text())
    cell = library.one("cell", CELL)
    inputs = [pin.name for pin in cell.all("pin") if pin.attr("direction") == "input"]

    # the pin whose rise and fall differ most, so that a swapped edge shows
    def spread(name):
        group = cell.one("pin", name)
        return abs(float(group.attr("rise_capacitance")) / float(group.attr("fall_capacitance")) - 1)
    pin = max(inputs, key=spread)
    assert spread(pin) > 2 * TOLERANCE

    loads = liberty.numbers(cell.one("pin", "Y").all("timing")[0].one("cell_rise").attr("index_2")[0])
    netlist = ROOT / "build/extracted" / f"{CELL}.spice"
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    others = [name for name in inputs if name != pin]
    cases = [(dict(zip(others, values)), edge)
             for values in itertools.product((0, 1), repeat=len(others)) for edge in ("rise", "fall")]
    deck = tmp_path / "charge.sp"
    deck.write_text(_deck(pin, inputs, ports, cases, loads[0] * 1e-12, netlist))
    spice.run(deck, tmp_path)

    group = cell.one("pin", pin)
    for edge in ("rise", "fall"):
        second = float(np.mean([_charge_ff(tmp_path / f"current{index}.txt")
                                for index, (_, case_edge) in enumerate(cases) if case_edge == edge]))
        table = float(group.attr(f"{edge}_capacitance")) * 1e3
        print(f"{pin} {edge}: Liberty {table:.4f} fF, second simulation {second:.4f} fF")
        assert second == pytest.approx(table, rel=TOLERANCE)
