import dataclasses
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from jigaged import liberty, netlist, profile, stress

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

def test_sequential_cell_is_refused():
    with pytest.raises(stress.StressError, match="ff"):
        stress.cell_of("sdfxtp_1", EXTRACTED)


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
