import dataclasses
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from jigaged import liberty, netlist, profile, spice, stress

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CASES = Path(__file__).resolve().parent / "cases" / "stress"


# workload statistics

@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_walk_visits_every_ordered_pair_once(count):
    walk = stress.eulerian_walk(count)
    states = 2 ** count
    pairs = Counter(zip(walk[:-1], walk[1:]))
    assert len(walk) == states ** 2 + 1
    assert walk[0] == walk[-1] == 0
    assert set(pairs) == {(before, after) for before in range(states) for after in range(states)}
    assert set(pairs.values()) == {1}


@pytest.mark.parametrize("count, probability, toggle", [(1, 0.2, 0.2), (2, 0.7, 0.3), (3, 0.35, 0.7), (4, 0.5, 0.1)])
def test_pair_weights_give_probability_and_toggle(count, probability, toggle):
    states = range(2 ** count)
    total = 0.0
    high = np.zeros(count)
    toggles = np.zeros(count)
    for before in states:
        for after in states:
            weight = stress.pair_weight(before, after, count, probability, toggle)
            total += weight
            high += weight * np.array(stress.bits(after, count))
            toggles += weight * (np.array(stress.bits(before, count)) != np.array(stress.bits(after, count)))
    assert total == pytest.approx(1.0, abs=1e-12)
    assert high == pytest.approx([probability] * count, abs=1e-12)
    assert toggles == pytest.approx([toggle] * count, abs=1e-12)


def test_transitions_at_and_past_the_toggle_limit():
    assert stress.transitions(0.2, 0.4) == pytest.approx((0.25, 1.0))
    assert stress.transitions(0.8, 0.4) == pytest.approx((1.0, 0.25))
    with pytest.raises(stress.StressError):
        stress.transitions(0.2, 0.41)
    with pytest.raises(stress.StressError):
        stress.transitions(0.8, 0.41)
    assert stress.transitions(0.2, 0.4 * (1 + 1e-12)) == pytest.approx((0.25, 1.0))
    with pytest.raises(stress.StressError, match="out of reach"):
        stress.transitions(0.2, 0.4 * (1 + 1e-11))
    assert stress.transitions(0.0, 0.0) == (0.0, 0.0)
    with pytest.raises(stress.StressError):
        stress.transitions(0.0, 0.01)
    with pytest.raises(stress.StressError):
        stress.transitions(1.0, 0.01)


# exact time under a condition

def test_fraction_of_a_crossing_inside_a_step():
    assert stress.fraction([0.0, 1.0], [np.array([-1.0, 3.0])], 0.0, 1.0) == pytest.approx(0.75)
    assert stress.fraction([0.0, 1.0], [np.array([1.0, -3.0])], 0.0, 1.0) == pytest.approx(0.25)


def test_fraction_of_two_conditions_overlapping_in_part():
    time = [0.0, 1.0, 2.0]
    early = np.array([-1.0, 1.0, -1.0])
    late = np.array([-3.0, 1.0, -1.0 / 3.0])
    sooner = np.array([-1.0 / 3.0, 1.0, -3.0])
    # early holds 0.5 to 1.5, late 0.75 to 1.75 and sooner 0.25 to 1.25
    for pair, overlap in (((early, late), 0.75), ((early, sooner), 0.75), ((late, sooner), 0.5)):
        assert stress.fraction(time, list(pair), 0.0, 2.0) == pytest.approx(overlap / 2)
        assert stress.fraction(time, list(reversed(pair)), 0.0, 2.0) == pytest.approx(overlap / 2)


def test_fraction_of_waveforms_that_never_cross():
    time = [0.0, 1.0, 3.0]
    assert stress.fraction(time, [np.array([-1.0, -2.0, -0.5])], 0.0, 3.0) == 0.0
    assert stress.fraction(time, [np.array([0.0, 0.0, 0.0])], 0.0, 3.0) == 0.0
    assert stress.fraction(time, [np.array([1.0, 2.0, 0.5])], 0.0, 3.0) == 1.0


def test_window_edge_inside_a_time_step():
    windows = stress.window_time([0.0, 1.0], [np.array([-1.0, 1.0])], [0.0, 0.25, 0.75, 1.0])
    assert windows == pytest.approx([0.0, 0.25, 0.25])


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 3.0]),
    ([0.0], [1.0]),
])
def test_fraction_refuses_a_garbled_waveform(time, values):
    with pytest.raises(stress.StressError):
        stress.fraction(time, [np.array(values)], 0.0, time[-1] if len(time) > 1 else 1.0)


def test_window_outside_the_waveform_fails():
    with pytest.raises(stress.StressError):
        stress.window_time([0.0, 1.0], [np.array([1.0, 1.0])], [0.0, 1.5])


def test_terminals_swapped_give_equal_stress():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    low = np.array([0.0, 0.0, 0.1, 0.0])
    gate = np.array([0.0, 1.8, 1.8, 0.0])
    high = np.array([1.8, 1.8, 0.6, 0.0])
    edges = [0.0, 1.5, 3.0]
    for measure in (stress.bias_time, stress.hot_carrier_time):
        assert measure(time, high, gate, low, 0.9, edges) == pytest.approx(measure(time, low, gate, high, 0.9, edges))
    assert stress.hot_carrier_time(time, high, gate, low, 0.9, edges).sum() > 0


def test_bias_with_drain_and_source_on_one_net():
    time = np.array([0.0, 1.0])
    rail = np.zeros(2)
    assert stress.bias_time(time, rail, np.full(2, 1.8), rail, 0.9, [0.0, 1.0]) == pytest.approx([1.0])
    assert stress.hot_carrier_time(time, rail, np.full(2, 1.8), rail, 0.9, [0.0, 1.0]) == pytest.approx([0.0])


def _inverter():
    # one settling cycle, A rising in cycle 0 and falling in cycle 1, period 1 s, Y lagging A
    time = np.array([0.0, 1.0, 1.1, 1.3, 2.0, 2.1, 2.3, 3.0])
    voltages = {
        "A": np.array([0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0]),
        "Y": np.array([1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8]),
        "VGND": np.zeros(8),
        "VPWR": np.full(8, 1.8),
    }
    transistors = [
        netlist.Transistor("X0", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "w=0.42 l=0.15"),
        netlist.Transistor("X1", "VGND", "A", "Y", "VNB", "sky130_fd_pr__nfet_01v8", "w=0.42 l=0.15"),
        netlist.Transistor("X2", "VPWR", "A", "Y", "VPB", "sky130_fd_pr__pfet_01v8_hvt", "w=1 l=0.15"),
        netlist.Transistor("X3", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", "w=1 l=0.15"),
    ]
    return time, voltages, transistors


def test_cycle_stress_of_a_hand_made_inverter():
    time, voltages, transistors = _inverter()
    nbti, hca = stress.cycle_stress(time, voltages, transistors, 1.8, 1.0, 2)
    # nFETs: gate above 0.9 V from 1.05 s, Y above 0.9 V until 1.2 s
    assert hca[0] == pytest.approx([0.15, 0.0]) and hca[1] == pytest.approx([0.15, 0.0])
    assert nbti[0] == pytest.approx([0.95, 0.05]) and nbti[1] == pytest.approx([0.95, 0.05])
    # pFETs: gate below 0.9 V until 1.05 s and from 2.05 s, Y below 0.9 V until 2.2 s
    assert nbti[2] == pytest.approx([0.05, 0.95]) and nbti[3] == pytest.approx([0.05, 0.95])
    assert hca[2] == pytest.approx([0.0, 0.15]) and hca[3] == pytest.approx([0.0, 0.15])


@pytest.mark.parametrize("stop", [2.5, 3.5])
def test_cycle_stress_refuses_a_waveform_of_the_wrong_length(stop):
    time, voltages, transistors = _inverter()
    time = time * stop / 3.0
    with pytest.raises(stress.StressError):
        stress.cycle_stress(time, voltages, transistors, 1.8, 1.0, 2)


def test_cycle_stress_missing_net_fails():
    time, voltages, transistors = _inverter()
    del voltages["Y"]
    with pytest.raises(stress.StressError, match="Y"):
        stress.cycle_stress(time, voltages, transistors, 1.8, 1.0, 2)


# waveform file

def _waveform_file(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_waveforms(tmp_path):
    path = _waveform_file(tmp_path / "w.txt", [" time v(a) v(xdut.n1)", "0 0 1.8", "1e-12 0.1 1.7"])
    time, columns = stress.read_waveforms(path, ["v(A)", "v(xdut.n1)"])
    assert time == pytest.approx([0.0, 1e-12])
    assert columns["v(xdut.n1)"] == pytest.approx([1.8, 1.7])


@pytest.mark.parametrize("lines", [
    ["time v(a) v(b)", "0 0 1.8", "1e-12 0.1"],
    ["time v(a) v(b)", "0 0 1.8", "1e-12 0.1 1.7 2"],
    ["time v(a) v(b)", "0 0 1.8", "1e-12 0.1 x"],
    ["time v(a) v(b)", "0 0 1.8", "1e-12 0.1 nan"],
    ["time v(a) v(b)", "0 0 1.8", "0 0.1 1.7"],
    ["time v(a) v(b)", "0 0 1.8", "2e-12 0.1 1.7", "1e-12 0.1 1.7"],
    ["time v(b) v(a)", "0 0 1.8", "1e-12 0.1 1.7"],
    ["time v(a) v(b)", "0 0 1.8"],
    [],
])
def test_read_waveforms_refuses_garbled_output(tmp_path, lines):
    path = _waveform_file(tmp_path / "w.txt", lines)
    with pytest.raises(stress.StressError):
        stress.read_waveforms(path, ["v(a)", "v(b)"])


def test_read_waveforms_missing_file(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_waveforms(tmp_path / "none.txt", ["v(a)"])


# cells and deck

def _stub(folder, name, ports):
    (folder / f"sky130_fd_sc_hd__{name}.spice").write_text(
        f".subckt sky130_fd_sc_hd__{name} {ports}\n.ends\n")


def test_latch_is_refused(tmp_path):
    _stub(tmp_path, "dlxtp_1", "D GATE VGND VNB VPB VPWR Q")
    with pytest.raises(stress.StressError, match="latch"):
        stress.cell_of("dlxtp_1", tmp_path)


def test_flip_flop_with_a_clear_is_refused(tmp_path):
    _stub(tmp_path, "dfrtp_1", "CLK D RESET_B VGND VNB VPB VPWR Q")
    with pytest.raises(stress.StressError, match="clear"):
        stress.cell_of("dfrtp_1", tmp_path)


def _flop_group(clock_pins, flop):
    pins = "".join(f'pin ("{name}") {{ direction : "input"; clock : "{clock}"; }}\n'
                   for name, clock in clock_pins)
    return liberty.parse(f'cell ("flop") {{\n{pins}pin ("Q") {{ direction : "output"; function : "IQ"; }}\n'
                         f'ff ("IQ", "IQ_N") {{\n{flop}}}\n}}\n')


@pytest.mark.parametrize("clock_pins, flop, message", [
    ([("CLK_N", "true"), ("D", "false")], 'clocked_on : "!CLK_N"; next_state : "D";', "clocked_on"),
    ([("CLK", "false"), ("D", "false")], 'clocked_on : "CLK"; next_state : "D";', "clocked_on"),
    ([("CLK", "true"), ("D", "false")], 'clocked_on : "CLK";', "next_state"),
    ([("CLK", "true"), ("GATE", "true"), ("D", "false")], 'clocked_on : "CLK"; next_state : "D";', "clock pins"),
])
def test_garbled_flip_flop_is_refused(clock_pins, flop, message):
    with pytest.raises(stress.StressError, match=message):
        stress._flip_flop("flop", _flop_group(clock_pins, flop))


def test_flip_flop_group_is_read():
    group = _flop_group([("CLK", "true"), ("D", "false")], 'clocked_on : "CLK"; next_state : "D";')
    assert stress._flip_flop("flop", group) == ("CLK", "D", ("IQ", "IQ_N"))


def test_scan_flip_flop_pins():
    cell = stress.cell_of("sdfxtp_1", EXTRACTED)
    assert cell.clock == "CLK"
    assert cell.inputs == ["D", "SCD", "SCE"]
    assert cell.next_state == "(D&!SCE) | (SCD&SCE)"
    assert cell.state == ("IQ", "IQ_N")
    assert cell.functions["Q"] == ("IQ", None)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no extracted netlist"):
        stress.cell_of("clkinv_8", tmp_path)


def test_cell_not_in_the_liberty_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__nocell_1.spice").write_text(
        ".subckt sky130_fd_sc_hd__nocell_1 A Y VGND VPWR\n.ends\n")
    with pytest.raises(liberty.LibertyError):
        stress.cell_of("nocell_1", tmp_path)


def test_deck_ramps_every_input_change():
    default = profile.load(ROOT / "profiles" / "default.toml")
    cell = stress.cell_of("o2bb2ai_1", EXTRACTED)
    walk = stress.eulerian_walk(len(cell.inputs))
    deck = stress.render(cell, default, walk, EXTRACTED / f"{cell.name}.spice")
    assert deck.startswith("* workload transient of sky130_fd_sc_hd__o2bb2ai_1")
    assert "v(xdut.a_112_297)" in deck and "v(Y)" in deck
    ramp = default.workload.input_slew_ps * 1e-12 / 0.6
    assert f"tran {ramp / 20:.15g} {len(walk) * default.workload.period_s:.15g} 0 {ramp / 20:.15g}" in deck
    period = default.workload.period_s
    for index, pin in enumerate(cell.inputs):
        values = [stress.bits(state, len(cell.inputs))[index] * 1.8 for state in walk]
        source = deck.split(f"Vinput_{pin} ")[1].split(")")[0]
        points = [tuple(float(word) for word in line.split()) for line in source.split("\n+ ")[1:] if line.strip()]
        assert points[0] == (0.0, values[0])
        assert len(points) == 1 + 2 * (len(walk) - 1)
        for cycle, (old, new) in enumerate(zip(values[:-1], values[1:])):
            begin, end = points[1 + 2 * cycle], points[2 + 2 * cycle]
            assert begin == pytest.approx(((cycle + 1) * period, old), rel=1e-12)
            assert end == pytest.approx(((cycle + 1) * period + ramp, new), rel=1e-12)


# clkinv_8 workload transients

@pytest.fixture(scope="module")
def clkinv(tmp_path_factory):
    low = profile.load(CASES / "clkinv_p20.toml")
    heavy = dataclasses.replace(low, workload=dataclasses.replace(
        low.workload, output_load_ff_per_drive=2 * low.workload.output_load_ff_per_drive))
    folder = tmp_path_factory.mktemp("stress")
    with ThreadPoolExecutor(max_workers=2) as pool:
        light_run = pool.submit(stress.simulate, low, "clkinv_8", EXTRACTED, folder / "light")
        heavy_run = pool.submit(stress.simulate, heavy, "clkinv_8", EXTRACTED, folder / "heavy")
        return low, light_run.result(), heavy_run.result()


def test_every_cell_runs_the_closing_pair_first(clkinv):
    # clkinv_8 walks 0, 0, 1, 1, 0: a cycle held at 1, then the closing pair 1 to 0 unweighted
    result = clkinv[1]
    assert result.walk == [0, 0, 1, 1, 0] and result.settling == 2
    assert result.edges()[0] == pytest.approx(2 * result.period)
    assert result.time[-1] == pytest.approx((len(result.walk) + 1) * result.period, rel=1e-9)
    assert result.voltages["A"][0] == pytest.approx(1.8)
    held = np.searchsorted(result.time, 0.9 * result.period)
    closing = np.searchsorted(result.time, 1.9 * result.period)
    assert result.voltages["Y"][held] == pytest.approx(0.0, abs=0.01)
    assert result.voltages["Y"][closing] == pytest.approx(1.8, abs=0.01)


def test_a_workload_that_ends_at_its_stop_is_run_again_later(clkinv, tmp_path, monkeypatch):
    low, first = clkinv[0], clkinv[1]
    stops, real_run = [], spice.run

    def run(deck, folder=None, stop=None):
        stops.append(stop)
        if len(stops) == 1:
            raise spice.EndOfRun(f"{deck}: Timestep too small; time = {stop:.6e}")
        return real_run(deck, folder, stop)

    monkeypatch.setattr(spice, "run", run)
    again = stress.simulate(low, "clkinv_8", EXTRACTED, tmp_path)
    step = stress.ramp_s(low.workload) / stress.STEPS_PER_RAMP
    assert stops == pytest.approx([stops[0], stops[0] + step / 3], rel=1e-12)
    assert f"{stops[1]:.15g}" in (tmp_path / "workload.sp").read_text()

    # the waveforms are cut at the walk's end, and the duties do not move
    assert again.time[-1] == pytest.approx(first.time[-1], rel=1e-12)
    assert again.nbti == pytest.approx(first.nbti, abs=1e-6)
    assert again.hca == pytest.approx(first.hca, rel=1e-3)


def test_waveforms_past_the_stop_are_cut_at_it():
    time = np.array([0.0, 1.0, 2.0, 2.5])
    columns = {"a": np.array([0.0, 1.0, 3.0, 4.0])}
    cut, values = stress.until(time, columns, 2.25)
    assert cut.tolist() == [0.0, 1.0, 2.0, 2.25] and values["a"].tolist() == [0.0, 1.0, 3.0, 3.5]
    cut, values = stress.until(time, columns, 2.0)
    assert cut.tolist() == [0.0, 1.0, 2.0] and values["a"].tolist() == [0.0, 1.0, 3.0]
    cut, values = stress.until(time, columns, 2.5)
    assert cut is time and values is columns


def _of(result, polarity):
    return [row for row, device in enumerate(result.transistors) if device.polarity == polarity]


def test_nbti_duty_is_the_low_time_of_a(clkinv):
    workload, result, _ = clkinv[0].workload, clkinv[1], clkinv[2]
    low_time = stress.window_time(result.time, [result.vdd / 2 - result.voltages["A"]], result.edges())
    realised = float(low_time / result.period @ result.weights)
    pfets = _of(result, "p")
    assert len(pfets) == 12
    for row in pfets:
        assert abs(result.nbti[row] - realised) < 0.01
        assert abs(result.nbti[row] - (1 - workload.signal_probability)) < 0.01
        assert abs(result.nbti[row] - workload.signal_probability) > 0.5


def test_every_nfet_finger_has_equal_hca_duty(clkinv):
    result = clkinv[1]
    nfets = _of(result, "n")
    grounded_source = [row for row in nfets if result.transistors[row].source == "VGND"]
    grounded_drain = [row for row in nfets if result.transistors[row].drain == "VGND"]
    assert len(nfets) == 8 and len(grounded_source) == 4 and len(grounded_drain) == 4
    first = result.hca[nfets[0]]
    assert first > 0
    for row in nfets:
        assert result.hca[row] == pytest.approx(first, rel=1e-6)


def _crossing(time, values, level, begin, rising):
    after = np.nonzero(time >= begin)[0]
    above = values[after] > level if rising else values[after] < level
    index = after[np.argmax(above)]
    if not above.any() or index == after[0]:
        raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {begin}")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _hand_hca(workload, result):
    """Rising edges per cycle times the fall delay of the first rising-input cycle, over the period."""
    begin = result.edges()[result.pairs.index((0, 1))]
    half = result.vdd / 2
    input_time = _crossing(result.time, result.voltages["A"], half, begin, rising=True)
    output_time = _crossing(result.time, result.voltages["Y"], half, begin, rising=False)
    delay = output_time - input_time
    assert 5e-12 < delay < 200e-12
    return workload.toggle_probability / 2 * delay * workload.clock_mhz * 1e6


def test_hca_duty_matches_the_fall_delay(clkinv):
    workload, result = clkinv[0].workload, clkinv[1]
    hand = _hand_hca(workload, result)
    for row in _of(result, "n"):
        assert abs(result.hca[row] - hand) <= 0.02 * hand
        assert abs(2 * result.hca[row] - hand) > 0.02 * hand
        assert abs(result.hca[row] / 2 - hand) > 0.02 * hand


def test_twice_the_load_raises_hca_duty(clkinv):
    workload, light, heavy = clkinv[0].workload, clkinv[1], clkinv[2]
    hand = _hand_hca(workload, heavy)
    assert hand > _hand_hca(workload, light)
    for row in _of(light, "n"):
        assert heavy.hca[row] > light.hca[row]
        assert abs(heavy.hca[row] - hand) <= 0.02 * hand


def test_write_puts_one_csv_per_cell(clkinv, tmp_path, monkeypatch):
    result = clkinv[1]
    calls = []

    def simulate(profile_, name, extracted_dir, run_dir, liberty_path=None):
        calls.append((name, Path(run_dir)))
        return result

    monkeypatch.setattr(stress, "simulate", simulate)
    written = stress.write(clkinv[0], ["clkinv_8"], EXTRACTED, tmp_path)
    path = tmp_path / "sky130_fd_sc_hd__clkinv_8.csv"
    assert written == {"sky130_fd_sc_hd__clkinv_8": path}
    assert calls == [("sky130_fd_sc_hd__clkinv_8", tmp_path / "run" / "sky130_fd_sc_hd__clkinv_8")]
    assert not list(tmp_path.glob("*.tmp"))
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(stress.COLUMNS)
    subckt = netlist.read(EXTRACTED / "sky130_fd_sc_hd__clkinv_8.spice")
    assert len(lines) == 1 + len(subckt.transistors)
    for line, device, nbti, hca in zip(lines[1:], subckt.transistors, result.nbti, result.hca):
        name, model, polarity, width, length, nbti_text, hca_text = line.split(",")
        assert (name, model, polarity) == (device.name, device.model, device.polarity)
        assert float(width) == device.param("w") and float(length) == device.param("l")
        assert float(nbti_text) == pytest.approx(nbti, rel=1e-9)
        assert float(hca_text) == pytest.approx(hca, rel=1e-9)


def _inverter_result():
    time, voltages, transistors = _inverter()
    nbti, hca = stress.cycle_stress(time, voltages, transistors, 1.8, 1.0, 2)
    return stress.Result("inverter", transistors, 1.8, 1.0, 0.1, [0, 1, 0], ["A"], np.array([0.5, 0.5]), time,
                         voltages, nbti, hca, Path("none"))


def test_failed_write_leaves_the_previous_csv(tmp_path):
    result = _inverter_result()
    path = stress.write_csv(result, tmp_path / "inverter.csv")
    assert path.read_text().splitlines()[1] == "X0,sky130_fd_pr__nfet_01v8,n,0.42,0.15,0.5,0.075"
    previous = path.read_text()
    result.transistors[2] = dataclasses.replace(result.transistors[2], params="l=0.15")
    with pytest.raises(netlist.NetlistError):
        stress.write_csv(result, path)
    assert path.read_text() == previous
    assert not list(tmp_path.glob("*.tmp"))


def test_pair_weights_at_a_rail_probability():
    # an input held at one rail never toggles, and its weights stay finite
    for probability in (0.0, 1.0):
        weights = [stress.pair_weight(before, after, 2, probability, 0.0) for before in range(4) for after in range(4)]
        assert all(np.isfinite(weights))
        assert sum(weights) == pytest.approx(1.0)


def test_drive_from_the_cell_name():
    assert stress.drive("sky130_fd_sc_hd__clkinv_8") == 8
    assert stress.drive("sky130_fd_sc_hd__o2bb2ai_1") == 1
    with pytest.raises(stress.StressError):
        stress.drive("sky130_fd_sc_hd__nokit")


def _logic_inverter(three_state=None):
    return stress.Cell("inverter_1", ["A"], ["Y"], {}, None, {"Y": ("!A", three_state)})


def test_an_output_that_does_not_settle_fails():
    # walk 0, 1, 0: Y must be high, low, high at the ends of the cycles
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0])
    settled = {"Y": np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])}
    stress.check_settled(_logic_inverter(), time, settled, [0, 1, 0], 1.0, 1.8)
    late = {"Y": np.array([1.8, 1.8, 1.2, 0.2, 1.8, 1.8])}
    with pytest.raises(stress.StressError, match="end of cycle 1"):
        stress.check_settled(_logic_inverter(), time, late, [0, 1, 0], 1.0, 1.8)
    just_inside = {"Y": np.array([1.8, 1.8, 0.0, 0.089, 1.8, 1.8])}
    stress.check_settled(_logic_inverter(), time, just_inside, [0, 1, 0], 1.0, 1.8)
    just_past = {"Y": np.array([1.8, 1.8, 0.0, 0.091, 1.8, 1.8])}
    with pytest.raises(stress.StressError):
        stress.check_settled(_logic_inverter(), time, just_past, [0, 1, 0], 1.0, 1.8)


def test_a_disabled_three_state_output_is_not_judged():
    time = np.array([0.0, 1.0, 1.1, 2.0])
    floating = {"Y": np.array([0.9, 0.9, 0.9, 0.9])}
    stress.check_settled(_logic_inverter(three_state="A | !A"), time, floating, [0, 1], 1.0, 1.8)
    with pytest.raises(stress.StressError):
        stress.check_settled(_logic_inverter(), time, floating, [0, 1], 1.0, 1.8)


# pins tied to a rail and per-pin chains

DEFAULT = profile.load(ROOT / "profiles" / "default.toml")


def _with_pins(mission, **chains):
    pins = tuple(profile.PinWorkload("sky130_fd_sc_hd__sdfxtp_1", pin, p, toggle)
                 for pin, (p, toggle) in chains.items())
    return dataclasses.replace(mission, workload=dataclasses.replace(mission.workload, pins=pins))


@pytest.fixture(scope="module")
def scan_cell():
    return stress.cell_of("sdfxtp_1", EXTRACTED)


def test_default_walks_d_and_scd(scan_cell):
    plan = stress.stimulus(scan_cell, DEFAULT.workload)
    assert plan.free == ["D", "SCD"] and plan.tied == {"SCE": 0}
    walk = stress.eulerian_walk(len(plan.free))
    assert set(walk) == set(range(4)) and len(walk) == 17


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("tied, walked", [("D", "SCD"), ("SCD", "D")])
def test_tied_pin_leaves_the_walk(scan_cell, tied, walked, level):
    mission = _with_pins(DEFAULT, SCE=(0.0, 0.0), **{tied: (float(level), 0.0), walked: (0.3, 0.2)})
    plan = stress.stimulus(scan_cell, mission.workload)
    assert plan.free == [walked] and plan.probabilities == [0.3] and plan.toggles == [0.2]
    assert plan.tied == {tied: level, "SCE": 0}
    walk = stress.eulerian_walk(len(plan.free))
    assert set(walk) == {0, 1}
    weights = [stress.pair_weight(before, after, 1, plan.probabilities, plan.toggles)
               for before, after in zip(walk[:-1], walk[1:])]
    assert all(np.isfinite(weights)) and sum(weights) == pytest.approx(1.0, abs=1e-12)


def test_every_input_tied_leaves_one_state(scan_cell):
    mission = _with_pins(DEFAULT, D=(1.0, 0.0), SCD=(0.0, 0.0), SCE=(0.0, 0.0))
    plan = stress.stimulus(scan_cell, mission.workload)
    assert plan.free == [] and plan.tied == {"D": 1, "SCD": 0, "SCE": 0}
    walk = stress.eulerian_walk(0)
    assert walk == [0, 0]
    assert stress.pair_weight(0, 0, 0, plan.probabilities, plan.toggles) == 1.0


@pytest.mark.parametrize("chains", [[(0.3, 0.1), (0.8, 0.4)], [(0.8, 0.4), (0.3, 0.1)]])
def test_pair_weights_of_unequal_pins(chains):
    probabilities = [p for p, _ in chains]
    toggles = [toggle for _, toggle in chains]
    total = 0.0
    high = np.zeros(2)
    toggled = np.zeros(2)
    for before in range(4):
        for after in range(4):
            weight = stress.pair_weight(before, after, 2, probabilities, toggles)
            total += weight
            high += weight * np.array(stress.bits(after, 2))
            toggled += weight * (np.array(stress.bits(before, 2)) != np.array(stress.bits(after, 2)))
    assert total == pytest.approx(1.0, abs=1e-12)
    assert high == pytest.approx(probabilities, abs=1e-12)
    assert toggled == pytest.approx(toggles, abs=1e-12)


def test_pair_weight_refuses_a_chain_per_input_miscount():
    with pytest.raises(stress.StressError):
        stress.pair_weight(0, 1, 2, [0.5], [0.2, 0.2])


@pytest.mark.parametrize("pin, message", [
    ("SCX", "has no input pin SCX"),
    ("Q", "has no input pin Q"),
    ("CLK", "is the clock"),
])
def test_pin_table_must_name_a_data_input(scan_cell, pin, message):
    mission = _with_pins(DEFAULT, **{pin: (0.0, 0.0)})
    with pytest.raises(stress.StressError, match=f"workload.pin.sdfxtp_1.{pin}: .*{message}"):
        stress.stimulus(scan_cell, mission.workload)
    with pytest.raises(stress.StressError, match=f"workload.pin.sdfxtp_1.{pin}: .*{message}"):
        stress.check_pin_tables(mission.workload)


def test_pin_table_of_a_cell_the_liberty_lacks():
    stranger = profile.PinWorkload("sky130_fd_sc_hd__nocell_1", "A", 0.0, 0.0)
    workload = dataclasses.replace(DEFAULT.workload, pins=(stranger,))
    with pytest.raises(stress.StressError, match="nocell_1"):
        stress.check_pin_tables(workload)


def test_write_checks_every_pin_table_before_a_run(tmp_path, monkeypatch):
    def simulate(*arguments, **keywords):
        raise AssertionError("simulate ran before the pin tables were checked")

    monkeypatch.setattr(stress, "simulate", simulate)
    with pytest.raises(stress.StressError, match="SCX"):
        stress.write(_with_pins(DEFAULT, SCX=(0.0, 0.0)), ["clkinv_8"], EXTRACTED, tmp_path)


def test_rail_pin_that_toggles_is_refused(scan_cell):
    # the profile refuses this, and a workload built in code must not pass it either
    mission = _with_pins(DEFAULT, SCE=(0.0, 5e-324))
    with pytest.raises(stress.StressError, match="SCE"):
        stress.stimulus(scan_cell, mission.workload)


# sequential deck and settle check

def _pwl(deck, source):
    text = deck.split(f"{source} ")[1].split(")")[0]
    return [tuple(float(word) for word in line.split()) for line in text.split("\n+ ")[1:] if line.strip()]


def test_scan_deck_ties_sce_and_runs_the_clock(scan_cell):
    plan = stress.stimulus(scan_cell, DEFAULT.workload)
    walk = stress.eulerian_walk(len(plan.free))
    cycles = [walk[-2]] + walk
    deck = stress.render(scan_cell, DEFAULT, cycles, EXTRACTED / f"{scan_cell.name}.spice", plan)
    assert "Vtied_SCE SCE 0 0\n" in deck
    assert "Vinput_SCE" not in deck and "Vinput_CLK" not in deck
    period = DEFAULT.workload.period_s
    ramp = DEFAULT.workload.input_slew_ps * 1e-12 / 0.6
    clock = _pwl(deck, "Vclock_CLK")
    data = _pwl(deck, "Vinput_D")
    assert clock[:3] == [(0.0, 0.0), (period / 2, 0.0), pytest.approx((period / 2 + ramp, 1.8))]
    assert clock[-1] == pytest.approx(((len(cycles) - 0.5) * period + ramp, 1.8))
    assert len(clock) == 1 + 2 * len(cycles) + 2 * (len(cycles) - 1)

    # the clock falls on exactly the corners of the data ramps
    data_corners = {time for time, _ in data[1:]}
    falls = {time for index, (time, _) in enumerate(clock) if index > 2 and (index - 3) % 4 < 2}
    assert falls == data_corners

    # D holds the closing pair's first state through the held cycle, then ramps into the walk
    assert data[0] == (0.0, 1.8 * stress.bits(walk[-2], 2)[0])
    assert data[1] == pytest.approx((period, 1.8 * stress.bits(walk[-2], 2)[0]))
    assert data[2] == pytest.approx((period + ramp, 1.8 * stress.bits(walk[0], 2)[0]))


def _logic_flop():
    return stress.Cell("flop_1", ["D"], ["Q"], {}, None, {"Q": ("IQ", None)}, "CLK", "D", ("IQ", "IQ_N"))


def test_flop_output_must_hold_the_captured_state():
    # walk 0, 1, 1, 0: Q must be low, high, high, low at the ends of the cycles
    time = np.array([0.0, 0.5, 0.6, 1.0, 1.5, 1.6, 2.0, 3.0, 3.5, 3.6, 4.0])
    walk = [0, 1, 1, 0]
    settled = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0])
    stress.check_settled(_logic_flop(), time, {"Q": settled}, walk, 1.0, 1.8)
    just_inside = settled.copy()
    just_inside[6] = 1.8 - 0.089
    stress.check_settled(_logic_flop(), time, {"Q": just_inside}, walk, 1.0, 1.8)
    just_past = settled.copy()
    just_past[6] = 1.8 - 0.091
    with pytest.raises(stress.StressError, match="end of cycle 1"):
        stress.check_settled(_logic_flop(), time, {"Q": just_past}, walk, 1.0, 1.8)

    # Q a cycle late, as from an edge that missed the capture
    late = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8])
    with pytest.raises(stress.StressError, match="did not capture"):
        stress.check_settled(_logic_flop(), time, {"Q": late}, walk, 1.0, 1.8)


def test_flop_settle_check_reads_tied_pins():
    cell = stress.Cell("mux_flop_1", ["D", "SCD", "SCE"], ["Q"], {}, None, {"Q": ("IQ", None)}, "CLK",
                       "(D&!SCE) | (SCD&SCE)", ("IQ", "IQ_N"))
    time = np.array([0.0, 1.0, 2.0])
    # walk over D and SCD, state 1 is D low and SCD high, so Q follows SCD only while SCE is tied high
    for level, expected in ((0, 0.0), (1, 1.8)):
        plan = stress.Stimulus(["D", "SCD"], [0.5, 0.5], [0.2, 0.2], {"SCE": level})
        stress.check_settled(cell, time, {"Q": np.array([expected] * 3)}, [1, 1], 1.0, 1.8, plan)
        with pytest.raises(stress.StressError):
            stress.check_settled(cell, time, {"Q": np.array([1.8 - expected] * 3)}, [1, 1], 1.0, 1.8, plan)


def test_cycle_stress_after_two_settling_cycles():
    time, voltages, transistors = _inverter()
    nbti, hca = stress.cycle_stress(time, voltages, transistors, 1.8, 1.0, 1, settling=2)
    assert nbti[0] == pytest.approx([0.05]) and nbti[2] == pytest.approx([0.95])
    assert hca[2] == pytest.approx([0.15])
    with pytest.raises(stress.StressError):
        stress.cycle_stress(time, voltages, transistors, 1.8, 1.0, 2, settling=2)


# sdfxtp_1 workload transient

@pytest.fixture(scope="module")
def scan_run(tmp_path_factory):
    return stress.simulate(DEFAULT, "sdfxtp_1", EXTRACTED, tmp_path_factory.mktemp("scan"))


def test_scan_duties_are_finite_with_sce_tied_low(scan_run):
    assert scan_run.tied == {"SCE": 0} and scan_run.inputs == ["D", "SCD"]
    assert len(scan_run.weights) == 16 and scan_run.weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert len(scan_run.transistors) == 32
    assert np.all(np.isfinite(scan_run.nbti)) and np.all(np.isfinite(scan_run.hca))
    assert np.all((scan_run.nbti >= 0) & (scan_run.nbti <= 1)) and np.all((scan_run.hca >= 0) & (scan_run.hca <= 1))
    special = [row for row, device in enumerate(scan_run.transistors) if "special_nfet_01v8" in device.model]
    assert len(special) == 4


def test_clock_stage_pfets_are_stressed_half_the_time(scan_run):
    clock_pfets = [row for row, device in enumerate(scan_run.transistors)
                   if device.polarity == "p" and device.gate == "CLK"]
    assert len(clock_pfets) >= 1
    for row in clock_pfets:
        assert abs(scan_run.nbti[row] - 0.5) < 0.01


def test_pfets_gated_by_tied_sce_are_always_stressed(scan_run):
    # SCE held at VGND keeps these pFETs on for the whole walk, which a swapped sense would give as 0
    rows = [row for row, device in enumerate(scan_run.transistors) if device.gate == "SCE"]
    assert {scan_run.transistors[row].polarity for row in rows} == {"n", "p"}
    for row in rows:
        expected = 1.0 if scan_run.transistors[row].polarity == "p" else 0.0
        assert scan_run.nbti[row] == pytest.approx(expected, abs=1e-9)
        assert scan_run.hca[row] == pytest.approx(0.0, abs=1e-9)


def test_scan_run_counts_the_walk_after_the_warm_up(scan_run):
    assert scan_run.settling == 2
    assert scan_run.edges()[0] == pytest.approx(2 * scan_run.period)
    assert scan_run.time[-1] == pytest.approx((len(scan_run.walk) + 1) * scan_run.period, rel=1e-9)
