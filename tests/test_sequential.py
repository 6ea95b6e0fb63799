from pathlib import Path

import pytest

from jigaged import kit, liberty, spice
from jigaged.characterise import arcs, combinational, grid, sequential
from jigaged.characterise.arcs import Cell, CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__sdfxtp_1"
EXTRACTED = ROOT / "build/extracted" / f"{CELL}.spice"
FRESH = ROOT / "build/netlists/fresh" / f"{CELL}.sp"
CASES = ROOT / "tests/cases/sequential"
VDD = 1.8

# the kit's middle slew and load of Q
SLEW_NS = 0.122474
LOAD_PF = 0.00902701

RISING = {"D=0,SCD=1,SCE=1", "D=1,SCD=0,SCE=0", "D=1,SCD=1,SCE=0", "D=1,SCD=1,SCE=1"}
FALLING = {"D=0,SCD=0,SCE=0", "D=0,SCD=0,SCE=1", "D=0,SCD=1,SCE=0", "D=1,SCD=0,SCE=1"}


def _library():
    return liberty.read(kit.tt_liberty(), [CELL])


def _cell(library=None):
    return arcs.read_cell(CELL, EXTRACTED, library)


def _corners(wave):
    words = [float(word) for word in wave.split()]
    return list(zip(words[::2], words[1::2]))


def _level(wave, time):
    """Volts of a PWL text at a time between or on its corners."""
    corners = _corners(wave)
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return corners[-1][1]


def test_clock_to_q_arc_and_its_states():
    cell = _cell()
    assert [(arc.key, arc.sense) for arc in cell.arcs] == [(("Q", "CLK", "rising_edge", "non_unate", None), "non_unate")]
    assert (cell.clock, cell.next_state, cell.state_names) == ("CLK", "(D&!SCE) | (SCD&SCE)", ("IQ", "IQ_N"))
    assert cell.carried == ["D", "SCD"]
    assert list(cell.axes) == ["Q"] and [len(axis) for axis in cell.axes["Q"]] == [7, 7]

    arc = cell.arcs[0]
    edges = {}
    for state, _ in arc.states:
        assert arcs.input_edges(cell, arc, state) == ("rise",)
        edges.setdefault(arcs._output_edge(cell, arc, state, "rise"), set()).add(arcs._state_name(state))
    assert edges == {"rise": RISING, "fall": FALLING}

    # Q rises from a stored 0 to a next_state of 1, and falls the other way round
    for state, _ in arc.states:
        new = cell.stored_after(state)
        assert arcs._output_edge(cell, arc, state, "rise") == ("rise" if new else "fall")
        assert cell.stored_after(sequential.capture_state(cell, state)) == 1 - new


def test_constraint_groups_are_listed_and_not_arcs():
    cell = _cell()
    assert cell.constraint_groups == [("CLK", "min_pulse_width"),
                                      ("D", "setup_rising"), ("D", "hold_rising"),
                                      ("SCD", "setup_rising"), ("SCD", "hold_rising"),
                                      ("SCE", "setup_rising"), ("SCE", "hold_rising")]
    assert all(arc.timing_type == "rising_edge" for arc in cell.arcs)


def _ff(library):
    return library.one("cell", CELL).one("ff")


def _replace(group, name, value):
    group.attrs = [(key, value if key == name else old) for key, old in group.attrs]


def test_flip_flops_outside_the_release_fail():
    library = _library()
    _ff(library).attrs.append(("clear", "!RESET_B"))
    with pytest.raises(CharacteriseError, match="has a clear"):
        _cell(library)

    library = _library()
    _replace(_ff(library), "clocked_on", "!CLK")
    with pytest.raises(CharacteriseError, match="clocked_on '!CLK'"):
        _cell(library)

    library = _library()
    _replace(_ff(library), "next_state", "(D&!SCE) | (SCD&SCE) | DE")
    with pytest.raises(CharacteriseError, match="next_state names DE"):
        _cell(library)

    library = _library()
    cell_group = library.one("cell", CELL)
    cell_group.groups = [group for group in cell_group.groups if group.kind != "ff"]
    with pytest.raises(CharacteriseError, match="has no ff group"):
        _cell(library)

    library = _library()
    _replace(library.one("cell", CELL).one("pin", "Q"), "function", "IQ_N")
    cell = _cell(library)
    edges = {arcs._state_name(state): arcs._output_edge(cell, cell.arcs[0], state, "rise")
             for state, _ in cell.arcs[0].states}
    assert {name for name, edge in edges.items() if edge == "fall"} == RISING


def test_capture_that_cannot_store_the_old_value_fails():
    # with SCE high the flip-flop stores 0 whatever D is, and the capture leaves SCE where it is
    cell = Cell("sky130_fd_sc_hd__nokit_1", [], ["CLK", "D", "SCE"], {"Q": "IQ"}, [], {}, None, {}, "CLK",
                "D&!SCE", ("IQ", "IQ_N"), ["D"])
    assert sequential.capture_state(cell, {"D": 1, "SCE": 0}) == {"D": 0, "SCE": 0}
    with pytest.raises(CharacteriseError, match="does not store 1"):
        sequential.capture_state(cell, {"D": 0, "SCE": 1})


@pytest.mark.parametrize("slew", [0.01, SLEW_NS, 1.5])
def test_stored_value_is_captured_and_data_settles_well_before_the_edge(slew):
    cell = _cell()
    arc = cell.arcs[0]
    point_ids = [arcs.arc_id(arc, state, "rise", slew, LOAD_PF) for state, _ in arc.states]
    _, points = combinational.render(cell, "fresh", FRESH, point_ids)
    for (state, _), point in zip(arc.states, points):
        old = 1 - cell.stored_after(state)
        clock = point["waves"]["clk"]

        # one capture pulse, low again before the data moves, then the measured edge from EDGE_START
        assert _level(clock, sequential.CAPTURE + sequential.CAPTURE_WIDTH / 2) == VDD
        assert _level(clock, sequential.MOVE - sequential.PREPARE_SLEW * 1e-9) == 0.0
        assert _level(clock, sequential.EDGE_START) == 0.0
        assert _corners(clock)[-1] == (pytest.approx(sequential.EDGE_START + slew * 1e-9 / 0.6), VDD)

        # data at the old value through the capture, at the side state 1 ns before the measured edge
        capture = sequential.capture_state(cell, state)
        for pin in ("D", "SCD", "SCE"):
            wave = point["waves"][pin.lower()]
            assert _level(wave, sequential.CAPTURE + sequential.CAPTURE_WIDTH) == capture[pin] * VDD
            assert _corners(wave)[-1][1] == state[pin] * VDD
            assert _corners(wave)[-1][0] < sequential.EDGE_START - 1e-9
        assert capture["SCE"] == state["SCE"]

        # Q is held at its old rail and let go before the edge
        ohm, hold, control = point["holds"]["q"]
        assert _level(hold, sequential.EDGE_START) == old * VDD
        assert _level(control, sequential.CAPTURE) == VDD and _level(control, sequential.EDGE_START) == 0.0
        assert point["start_level"] == old * VDD and point["trigger_after"] == sequential.EDGE_START


def _measured(cell, slews, loads, value):
    arc = cell.arcs[0]
    return {arcs.arc_id(arc, state, "rise", slew, load): value(arcs._state_name(state), slew)
            for state, _ in arc.states for slew in slews for load in loads}


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_delay_and_largest_slew_over_the_states(slow_first):
    cell = _cell()
    slews, loads = cell.axes["Q"][0][:2], cell.axes["Q"][1][:1]
    slow, fast = ("D=1,SCD=0,SCE=0", "D=0,SCD=1,SCE=1")[::1 if slow_first else -1]

    # at the second slew the two states swap, and the slower state always has the smaller slew
    def value(name, slew):
        if name not in (slow, fast):
            return (0.10, 0.02)
        slower = (name == slow) == (slew == slews[0])
        return (0.40, 0.05) if slower else (0.30, 0.08)

    tables = combinational.tables(cell, _measured(cell, slews, loads, value), {"Q": (slews, loads)})
    assert set(tables) == {("Q", "CLK", "rising_edge", "non_unate", None, "rise"), ("Q", "CLK", "rising_edge", "non_unate", None, "fall")}
    delay, transition = tables["Q", "CLK", "rising_edge", "non_unate", None, "rise"]
    assert delay[:, 0].tolist() == [0.40, 0.40]
    assert transition[:, 0].tolist() == [0.08, 0.08]
    delay, transition = tables["Q", "CLK", "rising_edge", "non_unate", None, "fall"]
    assert delay[:, 0].tolist() == [0.10, 0.10]


def test_grid_of_the_flip_flop():
    cell = _cell()
    ids = grid.grid_ids(cell, cell.axes)
    assert len(ids) == 8 * 49 and {point_id[5] for point_id in ids} == {"rise"}
    tables = combinational.tables(cell, _measured(cell, *cell.axes["Q"], lambda name, slew: (0.3, 0.1)), cell.axes)
    assert {key: arrays[0].shape for key, arrays in tables.items()} == {
        ("Q", "CLK", "rising_edge", "non_unate", None, "rise"): (7, 7), ("Q", "CLK", "rising_edge", "non_unate", None, "fall"): (7, 7)}


def test_pin_charges_hold_the_clock_where_a_flip_flop_sees_it():
    cell = _cell()
    ids = arcs.capacitance_ids(cell)
    states = {}
    for _, pin, state_name, _ in ids:
        states.setdefault(pin, set()).add(state_name)
    assert {pin: len(names) for pin, names in states.items()} == {"CLK": 8, "D": 4, "SCD": 4, "SCE": 4}
    assert not any("CLK" in name for pin in ("D", "SCD", "SCE") for name in states[pin])

    _, points = combinational.render(cell, "fresh", FRESH, ids)
    for (_, pin, _, edge), point in zip(ids, points):
        clock = point["waves"]["clk"]
        assert point["charge_from"] == sequential.EDGE_START
        if pin == "CLK":
            # a full cycle before the measured edge, which starts from the level the cycle ends on
            start = 0.0 if edge == "rise" else VDD
            assert _level(clock, sequential.CAPTURE + sequential.CAPTURE_WIDTH / 2) == VDD - start
            assert _level(clock, sequential.EDGE_START) == start
        else:
            assert _level(clock, sequential.CAPTURE + sequential.CAPTURE_WIDTH / 2) == VDD
            assert _corners(clock)[-1][1] == 0.0
            assert _level(point["waves"][pin.lower()], sequential.EDGE_START) == (0.0 if edge == "rise" else VDD)


def _rising_point():
    cell = _cell()
    state = {"D": 1, "SCD": 0, "SCE": 0}
    point_ids = [arcs.arc_id(cell.arcs[0], state, "rise", SLEW_NS, LOAD_PF)]
    _, points = combinational.render(cell, "fresh", FRESH, point_ids)
    return points


def test_a_q_that_does_not_switch_fails():
    points = _rising_point()
    good = {"p0": (0.38e-9, 0.11e-9, VDD), "p0_start": (0.0, 0.0, 0.0)}
    assert combinational.check(points, good, "deck")[0] == pytest.approx((0.38, 0.11))

    # Q must end within 5% of VDD (90 mV) of its new rail
    assert combinational.check(points, {**good, "p0": (0.38e-9, 0.11e-9, VDD - 0.0899)}, "deck")
    for final in (VDD - 0.0901, 0.0):
        with pytest.raises(CharacteriseError, match="ends at"):
            combinational.check(points, {**good, "p0": (0.38e-9, 0.11e-9, final)}, "deck")

    # and start within 1.8 mV of the old one
    assert combinational.check(points, {**good, "p0_start": (0.00179, 0.0, 0.0)}, "deck")
    with pytest.raises(CharacteriseError, match="starts at"):
        combinational.check(points, {**good, "p0_start": (0.00181, 0.0, 0.0)}, "deck")


class _Echoes(spice.Session):
    """A session that answers the coarse run with a step and stop and the fine run with a case file."""

    def __init__(self, case):
        self.deck, self.case, self.transients = Path("deck.sp"), CASES / case, 0

    def command(self, lines, stop=None):
        if any(line.startswith("echo @@fine") for line in lines):
            return "@@fine 2.5E-13 2.9E-09\n"
        return self.case.read_text()


def test_a_missing_result_fails(tmp_path):
    points = _rising_point()
    good = {"p0": (0.38e-9, 0.11e-9, VDD), "p0_start": (0.0, 0.0, 0.0)}
    with pytest.raises(CharacteriseError, match="no result for arc"):
        combinational.check(points, {"p0_start": good["p0_start"]}, "deck")
    with pytest.raises(CharacteriseError, match="before its clock edge"):
        combinational.check(points, {"p0": good["p0"]}, "deck")

    # a fine run that echoed no start level, and one whose start lost its number
    with pytest.raises(CharacteriseError, match="expected one line '@@start'"):
        combinational.simulate(_Echoes("no_start.txt"), combinational.commands(), points[0])
    with pytest.raises(CharacteriseError, match="'@@start' with 1 numbers"):
        combinational.simulate(_Echoes("short_start.txt"), combinational.commands(), points[0])
    rows = combinational.simulate(_Echoes("start.txt"), combinational.commands(), points[0])
    assert rows == {"p0": (3.7878e-10, 1.1092e-10, 1.79995), "p0_start": (1.18e-8, 0.0, 0.0)}

    cell = _cell()
    measured = _measured(cell, *cell.axes["Q"], lambda name, slew: (0.3, 0.1))
    measured.pop(next(iter(measured)))
    with pytest.raises(KeyError):
        combinational.tables(cell, measured, cell.axes)


SECOND_DECK = """* sdfxtp_1 clock to Q: Q left to settle on its own drive, a fixed step, crossings found by when
.lib {models} tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4
xrise clk d_rise vgnd vgnd vgnd vnb vpb vpwr q_rise {cell}
xfall clk d_fall vgnd vgnd vgnd vnb vpb vpwr q_fall {cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
cload_rise q_rise 0 {load}
cload_fall q_fall 0 {load}
vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0 10n 0 {edge_end} 1.8)
vd_rise d_rise 0 pwl(0 0 3n 0 3.05n 1.8)
vd_fall d_fall 0 pwl(0 1.8 3n 1.8 3.05n 0)
.control
tran 0.5p {stop} 0 0.5p
meas tran clock when v(clk)=0.9 rise=2
meas tran rise_half when v(q_rise)=0.9 rise=last
meas tran rise_low when v(q_rise)=0.36 rise=last
meas tran rise_high when v(q_rise)=1.44 rise=last
meas tran fall_half when v(q_fall)=0.9 fall=last
meas tran fall_high when v(q_fall)=1.44 fall=last
meas tran fall_low when v(q_fall)=0.36 fall=last
meas tran rise_before find v(q_rise) at=10n
meas tran fall_before find v(q_fall) at=10n
echo "$&clock $&rise_half $&rise_low $&rise_high $&fall_half $&fall_high $&fall_low" > second.txt
echo "$&rise_before $&fall_before" >> second.txt
quit
.endc
.end
"""


# the largest load is where the product deck's hold on Q saves the most settling time
@pytest.mark.parametrize("load", [LOAD_PF, 0.162974])
def test_clock_to_q_against_a_second_simulation(tmp_path, load):
    """D=1 (Q rises) and D=0 (Q falls) with SCD and SCE low, the product's deck against a hand-written one."""
    ramp = SLEW_NS * 1e-9 / 0.6
    deck = tmp_path / "second" / "second.sp"
    deck.parent.mkdir()
    deck.write_text(SECOND_DECK.format(models=kit.model_library(), netlist=FRESH, cell=CELL,
                                       load=f"{load * 1e-12:.6e}", edge_end=f"{10e-9 + ramp:.6e}",
                                       stop=f"{10e-9 + ramp + 1.5e-9 + 40e3 * load * 1e-12:.6e}"))
    spice.run(deck)
    lines = (deck.parent / "second.txt").read_text().splitlines()
    clock, rise_half, rise_low, rise_high, fall_half, fall_high, fall_low = (float(word) for word in lines[0].split())
    assert [float(word) for word in lines[1].split()] == [pytest.approx(0.0, abs=1e-3), pytest.approx(VDD, abs=1e-3)]
    second = {"rise": ((rise_half - clock) * 1e9, (rise_high - rise_low) * 1e9),
              "fall": ((fall_half - clock) * 1e9, (fall_low - fall_high) * 1e9)}

    cell = arcs.read_cell(CELL, FRESH)
    states = {"rise": {"D": 1, "SCD": 0, "SCE": 0}, "fall": {"D": 0, "SCD": 0, "SCE": 0}}
    point_ids = {edge: arcs.arc_id(cell.arcs[0], state, "rise", SLEW_NS, load) for edge, state in states.items()}
    measured, _ = combinational._job(cell, "fresh", FRESH, list(point_ids.values()), tmp_path / "product")
    for edge, point_id in point_ids.items():
        delay, slew = measured[point_id]
        print(f"Q {edge} at {SLEW_NS} ns, {load * 1e3:.3f} fF: delay {delay * 1e3:.2f} ps, slew {slew * 1e3:.2f} ps "
              f"in the product deck, {second[edge][0] * 1e3:.2f} ps and {second[edge][1] * 1e3:.2f} ps in the "
              f"second simulation")
        assert delay == pytest.approx(second[edge][0], abs=1e-3, rel=5e-3)
        assert slew == pytest.approx(second[edge][1], abs=1e-3, rel=5e-3)
