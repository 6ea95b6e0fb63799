from pathlib import Path

import pytest

from jigaged import kit, liberty, spice
from jigaged.characterise import arcs, three_state
from jigaged.characterise.combinational import _wave, check, render

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__ebufn_4"
SLEW_NS = 0.0531329
LOAD_PF = 0.0156857


def _cell():
    return arcs.read_cell(CELL, ROOT / "build/extracted" / f"{CELL}.spice")


def test_disable_threshold_is_ten_percent_from_the_driven_rail():
    assert three_state.threshold("rise", 1.8) == pytest.approx(0.18)
    assert three_state.threshold("fall", 1.8) == pytest.approx(1.62)


def test_holds_of_each_point_kind():
    cell = _cell()
    enable = cell.arc("Z", "TE_B", arcs.ENABLE)
    disable = cell.arc("Z", "TE_B", arcs.DISABLE)
    ramp = 1e-10

    # enabled with A high, Z is held at ground first
    ohm, wave, control = three_state.holds(cell, enable, {"A": 1}, "fall", "TE_B", 1.8, _wave, ramp)["z"]
    assert float(ohm) == three_state.OPEN_OHM and wave.split()[1] == "0.0" and control != "0 0 1 0"

    # released with A low (0 to Z, a rise), Z is pulled up through the resistor
    ohm, wave, control = three_state.holds(cell, disable, {"A": 0}, "rise", "TE_B", 1.8, _wave, ramp)["z"]
    assert float(ohm) == three_state.DISABLE_OHM and wave.split()[1] == "1.8" and control == "0 0 1 0"

    # Z's own charge is driven through a small resistor
    ohm, wave, _ = three_state.holds(cell, None, {"A": 0, "TE_B": 1}, "rise", "Z", 1.8, _wave, ramp)["z"]
    assert float(ohm) == three_state.DRIVE_OHM and wave.split()[-1] == "1.8"

    # an A to Z point leaves Z alone
    combinational = cell.arc("Z", "A", arcs.COMBINATIONAL)
    ohm, _, control = three_state.holds(cell, combinational, {"TE_B": 0}, "rise", "A", 1.8, _wave, ramp)["z"]
    assert float(ohm) == three_state.OPEN_OHM and control == "0 0 1 0"


def _level(wave, time):
    """A PWL source's value at a time, as ngspice interpolates it."""
    numbers = [float(word) for word in wave.split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def test_the_enable_switch_is_closed_at_the_operating_point_and_opens_once():
    cell = _cell()
    enable = cell.arc("Z", "TE_B", arcs.ENABLE)
    _, _, control = three_state.holds(cell, enable, {"A": 1}, "fall", "TE_B", 1.8, _wave, 1e-10)["z"]
    assert control == three_state.switch(1.8)
    times = [float(word) for word in control.split()[::2]]
    assert times[0] == 0.0 and all(later > earlier for earlier, later in zip(times, times[1:]))

    # closed from time 0 through SWITCH_OFF, open before TE_B moves
    assert _level(control, 0.0) == _level(control, three_state.SWITCH_OFF) == 1.8
    assert _level(control, three_state.SWITCH_OFF + three_state.SWITCH_EDGE) == 0.0
    assert three_state.SWITCH_OFF + three_state.SWITCH_EDGE < three_state.ENABLE_START


def test_a_switch_that_runs_backwards_is_refused(monkeypatch):
    monkeypatch.setattr(three_state, "SWITCH_EDGE", -10e-12)
    with pytest.raises(arcs.CharacteriseError, match="times do not increase"):
        three_state.switch(1.8)


def test_a_disable_that_never_leaves_its_rail_fails(tmp_path):
    cell = _cell()
    disable = cell.arc("Z", "TE_B", arcs.DISABLE)
    point_ids = [arcs.arc_id(disable, {"A": 1}, "rise", SLEW_NS, LOAD_PF),
                 arcs.arc_id(disable, {"A": 0}, "rise", SLEW_NS, LOAD_PF)]
    _, points = render(cell, "fresh", tmp_path / "cell.sp", point_ids)
    assert [point["output_edge"] for point in points] == ["fall", "rise"]

    # past the 1.62 V and 0.18 V thresholds by 1 mV, then short of them by 1 mV
    moved = {"p0": (3e-10, 0.0, 1.619), "p1": (3e-10, 0.0, 0.181)}
    assert check(points, moved, "deck") == [pytest.approx((0.3, 0.0))] * 2
    for key, final in (("p0", 1.621), ("p1", 0.179)):
        with pytest.raises(arcs.CharacteriseError, match="short of"):
            check(points, {**moved, key: (3e-10, 0.0, final)}, "deck")


SECOND_DECK = """* ebufn_4: released by TE_B with Z pulled through 100 kOhm to the other rail, and driven on Z with TE_B high
.lib {models} tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xhigh vpwr te_b vgnd vnb vpb vpwr z_high {cell}
xlow vgnd te_b vgnd vnb vpb vpwr z_low {cell}
xdriven_low vgnd vpwr vgnd vnb vpb vpwr z_driven_low {cell}
xdriven_high vpwr vpwr vgnd vnb vpb vpwr z_driven_high {cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
cload_high z_high 0 {load}
cload_low z_low 0 {load}
rpull_high z_high vgnd 100k
rpull_low z_low vpwr 100k
vte_b te_b 0 pwl(0 0 1n 0 {ramp_end} 1.8)
vz_low z_driven_low 0 pwl(0 0 0.1n 0 {charge_ramp_end} 1.8)
vz_high z_driven_high 0 pwl(0 0 0.1n 0 {charge_ramp_end} 1.8)
.control
tran 1p {stop} 0 1p
meas tran start when v(te_b)=0.9 rise=1
meas tran fall_left when v(z_high)=1.62 fall=1
meas tran rise_left when v(z_low)=0.18 rise=1
meas tran charge_low integ i(vz_low) from=0 to=2n
meas tran charge_high integ i(vz_high) from=0 to=2n
echo "$&start $&fall_left $&rise_left $&charge_low $&charge_high" > second.txt
quit
.endc
.end
"""


# the kit's loads outside the cell: its 15.6857 fF index less its 5.204 fF capacitance of Z, and its smallest
SECOND_POINTS = [(SLEW_NS, 0.0104817), (1.5, 0.0004999)]


def _second(folder, slew_ns, outside_pf):
    ramp = slew_ns * 1e-9 / 0.6
    deck = folder / "second.sp"
    deck.write_text(SECOND_DECK.format(
        models=kit.model_library(), netlist=ROOT / "build/netlists/fresh" / f"{CELL}.sp", cell=CELL,
        load=f"{outside_pf * 1e-12:.6e}", ramp_end=f"{1e-9 + ramp:.6e}",
        charge_ramp_end=f"{0.1e-9 + 0.1e-9 / 0.6:.6e}",
        stop=f"{1e-9 + ramp + 100e3 * outside_pf * 1e-12 + 1e-9:.6e}"))
    spice.run(deck)
    start, fall_left, rise_left, charge_low, charge_high = (
        float(word) for word in (folder / "second.txt").read_text().split())
    return {"cell_fall": (fall_left - start) * 1e9, "cell_rise": (rise_left - start) * 1e9,
            "charges": (abs(charge_low), abs(charge_high))}


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """Disable times and Z's charges of independent decks, one a point."""
    return {point: _second(tmp_path_factory.mktemp("second"), *point) for point in SECOND_POINTS}


def _released_z():
    return liberty.read(ROOT / "lib/jigaged_tt_025C_1v80_fresh.lib", [CELL]).one("cell", CELL).one("pin", "Z")


@pytest.mark.parametrize("point", SECOND_POINTS)
def test_disable_against_a_second_simulation(second, point):
    slew_ns, outside_pf = point
    z = _released_z()
    timing = next(timing for timing in z.all("timing") if timing.attr("timing_type") == "three_state_disable")

    # the index holds Z's own capacitance on top of the load outside the cell
    index_pf = outside_pf + float(z.attr("capacitance"))
    for table in ("cell_fall", "cell_rise"):
        group = timing.one(table)
        slews, loads = (liberty.numbers(group.attr(index)[0]) for index in ("index_1", "index_2"))
        column = min(range(len(loads)), key=lambda number: abs(loads[number] - index_pf))
        assert abs(loads[column] - index_pf) < 1e-9, (loads, index_pf)
        written = liberty.numbers(group.attr("values")[slews.index(slew_ns)])[column]
        found = second[point][table]
        print(f"{table} of the disable arc at {slew_ns} ns, {outside_pf * 1e3} fF outside: {written * 1e3:.2f} ps "
              f"in the library, {found * 1e3:.2f} ps in the second simulation")
        assert written == pytest.approx(found, abs=1e-3, rel=5e-3)


def test_released_output_charge_against_a_second_simulation(second):
    charges = second[SECOND_POINTS[0]]["charges"]
    charge = sum(charges) / len(charges) / 1.8 * 1e12
    written = float(_released_z().attr("rise_capacitance"))
    print(f"rise_capacitance of Z: {written * 1e3:.3f} fF in the library, {charge * 1e3:.3f} fF in the second "
          f"simulation")
    assert written == pytest.approx(charge, rel=0.01)


HELD_DECK = """* ebufn_4: enabled by TE_B with Z held at the rail it leaves from the operating point and free from time 0
.lib {models} tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xdut a te_b vgnd vnb vpb vpwr z {cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
va a 0 {a}
vte_b te_b 0 pwl(0 1.8 20p 1.8 {ramp_end} 0)
cload z 0 {load}
.ic v(z)={rail}
.control
tran 1p {stop} 0 1p
meas tran delay trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 {edge}=1
meas tran slew trig v(z) val={slew_from} {edge}=1 targ v(z) val={slew_to} {edge}=1
echo "$&delay $&slew" > held.txt
quit
.endc
.end
"""

CORNERS = ("fresh", "eol_median", "eol_high")


def _enable_timing(corner):
    z = liberty.read(ROOT / f"lib/jigaged_tt_025C_1v80_{corner}.lib", [CELL]).one("cell", CELL).one("pin", "Z")
    timing = next(timing for timing in z.all("timing") if timing.attr("timing_type") == "three_state_enable")
    return timing, float(z.attr("capacitance"))


def _held(folder, corner, edge, slew_ns, outside_pf):
    """Enable delay and slew in ns of an independent deck: Z at the rail it leaves by .ic, A at Z's new level."""
    rise = edge == "rise"
    deck = folder / "held.sp"
    deck.write_text(HELD_DECK.format(
        models=kit.model_library(), netlist=ROOT / "build/netlists" / corner / f"{CELL}.sp", cell=CELL,
        a=1.8 if rise else 0, rail=0 if rise else 1.8, load=f"{outside_pf * 1e-12:.6e}",
        ramp_end=f"{20e-12 + slew_ns * 1e-9 / 0.6:.6e}", stop=f"{20e-12 + slew_ns * 1e-9 / 0.6 + 3e-9:.6e}",
        edge=edge, slew_from=0.36 if rise else 1.44, slew_to=1.44 if rise else 0.36))
    spice.run(deck)
    return tuple(float(word) for word in (folder / "held.txt").read_text().split())


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    """{(corner, edge): (table delay, table slew, run delay, run slew)} at the largest slew and smallest load."""
    found = {}
    for corner in CORNERS:
        timing, capacitance = _enable_timing(corner)
        for edge in ("rise", "fall"):
            delay, slew = timing.one(f"cell_{edge}"), timing.one(f"{edge}_transition")
            slews, loads = (liberty.numbers(delay.attr(index)[0]) for index in ("index_1", "index_2"))
            assert [liberty.numbers(slew.attr(index)[0]) for index in ("index_1", "index_2")] == [slews, loads]
            written = [liberty.numbers(table.attr("values")[-1])[0] for table in (delay, slew)]
            run = _held(tmp_path_factory.mktemp("held"), corner, edge, slews[-1], loads[0] - capacitance)
            found[corner, edge] = (*written, *(value * 1e9 for value in run))
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("table", ("delay", "transition"))
def test_enable_from_a_held_bus_against_a_second_simulation(held, corner, edge, table):
    written_delay, written_slew, run_delay, run_slew = held[corner, edge]
    written, found = (written_delay, run_delay) if table == "delay" else (written_slew, run_slew)
    bound = max(0.05 * found, 0.002)
    print(f"enable {table} of Z {edge} at {corner}, largest slew and smallest load: {written * 1e3:.2f} ps in the "
          f"library, {found * 1e3:.2f} ps from a bus held since DC, bound {bound * 1e3:.2f} ps")
    assert abs(written - found) <= bound
