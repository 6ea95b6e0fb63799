import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from jigaged import cli, kit, liberty, spice
from jigaged.characterise import CharacteriseError, Result, flow, grid, pulse, write
from jigaged.characterise import constraints as search
from jigaged.characterise.constraints import HOLD, PULSE_WIDTH, SETUP, Constraint, Found, Move

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__sdfxtp_1"
NETLIST = ROOT / "build/netlists/fresh" / f"{CELL}.sp"
VDD = 1.8
KIT_AXIS = [0.01, 0.5, 1.5]

# the timeline before it was cut, which each cut is held against
TODAY = search.Timeline(lead=0.1e-9, settle=1e-9, distant=2e-9, window=2e-9, step=2e-12)


def _library():
    return liberty.read(kit.tt_liberty(), [CELL])


def _tanh(root, scale=0.02):
    return lambda x: math.tanh((root - x) / scale)


# search

@pytest.mark.parametrize("root", [0.1234567, -0.4321, 0.0004, 2.75])
def test_brent_closes_the_bracket_to_the_tolerance(root):
    seen = {}

    def margin(x):
        seen[x] = _tanh(root)(x)
        return seen[x]

    value, count = search.find(margin, -0.3, 0.3)
    assert abs(value - root) <= search.TOLERANCE_NS
    assert count == len(seen) <= search.LIMIT

    # the closest pass and fail lie within the tolerance of each other, with the root between them
    passing = min(x for x, y in seen.items() if y <= 0)
    failing = max(x for x, y in seen.items() if y > 0)
    assert failing < root <= passing
    assert passing - failing <= search.TOLERANCE_NS * (1 + 1e-9)


def test_brent_needs_fewer_runs_than_halving_on_a_smooth_margin():
    # halving 0.6 ns to 0.05 ps takes 14 steps after the two ends
    _, count = search.find(lambda x: 0.3 - x - 0.5 * x ** 2, 0.0, 0.6)
    assert count < 14


@pytest.mark.parametrize("level", [-1.0, 1.0])
def test_no_bracket_fails(level):
    with pytest.raises(CharacteriseError, match="no bracket within 40 simulations"):
        search.find(lambda x: level, -0.3, 0.3)


def test_no_bracket_above_a_floor_fails():
    with pytest.raises(CharacteriseError, match="no bracket within 12 simulations"):
        search.find(lambda x: -1.0, 0.1, 0.5, limit=12, floor=0.0)


def test_the_count_running_out_fails():
    with pytest.raises(CharacteriseError, match="no result within 6 simulations"):
        search.find(_tanh(0.1234567), -0.3, 0.3, limit=6)

    # the same search within its count
    assert search.find(_tanh(0.1234567), -0.3, 0.3, limit=search.LIMIT)[0] == pytest.approx(0.1234567, abs=5e-5)


def test_guesses_that_are_not_a_bracket_fail():
    with pytest.raises(CharacteriseError, match="not a bracket"):
        search.find(_tanh(0.1), 0.3, 0.3)
    with pytest.raises(CharacteriseError, match="not a bracket"):
        search.find(_tanh(0.1), 0.0, 0.3, floor=0.0)


class _Margin:
    """Stands in for one transient: clock-to-Q is 0.35 ns with a distant edge and 10% longer at root ns."""

    def __init__(self, root):
        self.root, self.values = root, []

    def __call__(self, session, ff, constraint, state, levels, value_ns, clock_slew, data_slew, vdd, timeline):
        session.transients += 1
        self.values.append(value_ns)
        wave = search.waves(constraint.timing_type, constraint.edge, value_ns, clock_slew, data_slew,
                            (levels.start, levels.end), vdd, timeline)
        return 0.35e-9 * (1 + 0.1 * math.exp(min((self.root - value_ns) / 0.01, 50))), wave


def _fake_search(monkeypatch, timing_type, root, guess=None, point=(0.25, 0.25)):
    transient = _Margin(root)
    monkeypatch.setattr(search, "_transient", transient)
    ff = search.flip_flop(_library().one("cell", CELL))
    constraint = Constraint("D", timing_type, "rise", [{"SCD": 0, "SCE": 0}])
    session = type("Session", (), {"transients": 0})()
    found = search._search(session, ff, constraint, constraint.states[0], point, VDD, search.LIMIT, guess)
    return found, transient.values


@pytest.mark.parametrize("timing_type, root", [(SETUP, 0.1484), (HOLD, -0.1147)])
def test_a_search_runs_its_reference_once(monkeypatch, timing_type, root):
    found, values = _fake_search(monkeypatch, timing_type, root)
    distant = search.reference_ns(timing_type, 0.25, 0.25)
    assert values[0] == distant and values.count(distant) == 1
    assert found.runs == len(values) and found.reference == pytest.approx(0.35)
    assert abs(found.value - root) <= search.TOLERANCE_NS


@pytest.mark.parametrize("error", [1.5e-3, -1.5e-3, 0.03, -0.03])
def test_a_guess_starts_a_few_ps_around_it(monkeypatch, error):
    root = 0.1484
    found, values = _fake_search(monkeypatch, SETUP, root, guess=root + error)
    assert values[1] == pytest.approx(root + error + search.GUESS_NS)
    if error > -search.GUESS_NS:
        assert values[2] == pytest.approx(root + error - search.GUESS_NS)
    assert abs(found.value - root) <= search.TOLERANCE_NS
    assert found.runs <= (8 if abs(error) < search.GUESS_NS else 12)


@pytest.mark.parametrize("guess", [float("nan"), float("inf"), "0.15", True])
def test_a_garbled_guess_fails_before_any_transient(monkeypatch, guess):
    with pytest.raises(CharacteriseError, match="is not a number"):
        _fake_search(monkeypatch, SETUP, 0.1484, guess=guess)
    assert search._transient.values == []


def test_a_hold_guess_at_its_floor_fails(monkeypatch):
    floor = -search.reference_ns(HOLD, 0.25, 0.25)
    with pytest.raises(CharacteriseError, match="is not above"):
        _fake_search(monkeypatch, HOLD, -0.1147, guess=floor)
    found, _ = _fake_search(monkeypatch, HOLD, -0.1147, guess=-0.1147 + 1e-3)
    assert found.value == pytest.approx(-0.1147, abs=search.TOLERANCE_NS)


class _Quiet:
    """A session that starts no ngspice."""

    transients = 0

    def __init__(self, deck, folder):
        pass

    def close(self, failed=False):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False


@pytest.mark.parametrize("state_first", [True, False])
def test_a_guess_for_the_state_comes_before_one_for_the_point(monkeypatch, tmp_path, state_first):
    seen = {}

    def recorded(session, ff, constraint, state, point, vdd, limit, guess, timeline):
        seen[point, state["SCD"]] = guess
        return Found(0.1, 5, 0.35)

    monkeypatch.setattr(spice, "Session", _Quiet)
    monkeypatch.setattr(search, "_search", recorded)
    constraint = Constraint("D", SETUP, "rise", [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}])
    point, other = (0.25, 0.25), (0.5, 0.5)
    guesses = {(point, "SCD=1,SCE=0"): 0.2, point: 0.15}
    if not state_first:
        guesses = dict(reversed(list(guesses.items())))
    search.measure(CELL, "fresh", NETLIST, constraint, {point: constraint.states, other: constraint.states},
                   tmp_path, guesses=guesses)
    assert seen == {(point, 0): 0.15, (point, 1): 0.2, (other, 0): None, (other, 1): None}


def test_the_bench_searches_again_from_a_displaced_guess(monkeypatch, tmp_path, capsys):
    calls = []

    def measure(cell, corner, netlist, constraint, plan, folder, guesses=None):
        calls.append((constraint.key, plan, guesses))
        return {(point, "state"): Found(0.15 + 0.01 * len(calls), 5, 0.35) for point in plan}

    monkeypatch.setattr(search, "measure", measure)
    monkeypatch.setattr(spice, "Session", _Quiet)
    arguments = ["bench", "--parts", "constraints", "--run", str(tmp_path)]
    assert cli.main(arguments) == 0

    # each search from the kit's bracket and from its value 1.5 ps away, after a session that only parses
    assert len(calls) == 2 * len(cli.BENCH_SEARCHES)
    for index, (key, point) in enumerate(cli.BENCH_SEARCHES):
        first, second = calls[2 * index], calls[1 + 2 * index]
        assert (first[0], list(first[1]), first[2]) == (key, [point], None)
        assert second[:2] == first[:2] and second[2] == {point: pytest.approx(0.15 + 0.01 * (1 + 2 * index) + 1.5e-3)}
    printed = capsys.readouterr().out
    assert "from the kit bracket, 5.0 transients" in printed and "from the guess, 5.0 transients" in printed

    def failing(*arguments, **keywords):
        raise CharacteriseError("no bracket within 40 simulations")

    monkeypatch.setattr(search, "measure", failing)
    assert cli.main(arguments) == 1
    assert "no bracket" in capsys.readouterr().err


# pass and fail

def test_ten_percent_just_inside_and_just_past():
    reference = 0.400e-9
    assert search.passes(reference * 1.0999, reference)
    assert not search.passes(reference * 1.1001, reference)
    assert not search.passes(None, reference)
    window = 2e-9
    assert search.margin(reference * 1.0999, reference, window) < 0 < search.margin(reference * 1.1001, reference,
                                                                                    window)

    # a Q that never arrives counts as arriving at the end of the window
    assert search.margin(None, reference, window) == pytest.approx(window - 1.1 * reference)


def test_a_window_too_short_to_judge_fails():
    with pytest.raises(CharacteriseError, match="cannot judge"):
        search.margin(0.4e-9, 0.4e-9, 0.44e-9)
    with pytest.raises(CharacteriseError, match="cannot judge"):
        search.margin(0.4e-9, 0.0, 2e-9)


def _edge_wave(times, levels, stop=5e-9, points=5001):
    time = np.linspace(0, stop, points)
    return time, np.interp(time, times, levels)


def test_clock_to_q_on_synthetic_waveforms():
    # Q rises from 1.0 ns to 1.2 ns, crossing VDD/2 at 1.1 ns, after a clock edge at 0.8 ns
    time, q = _edge_wave([0, 1.0e-9, 1.2e-9], [0, 0, VDD])
    assert search.clock_to_q(time, q, 0.8e-9, 0.7e-9, 0, VDD) == pytest.approx(0.3e-9, rel=1e-6)

    # falling, Q from VDD to 0
    time, q = _edge_wave([0, 1.0e-9, 1.4e-9], [VDD, VDD, 0])
    assert search.clock_to_q(time, q, 0.8e-9, 0.7e-9, 1, VDD) == pytest.approx(0.4e-9, rel=1e-6)

    # a glitch that falls back to the old value does not count, and one that comes back counts at its last crossing
    time, q = _edge_wave([0, 1.0e-9, 1.2e-9, 1.5e-9, 1.7e-9], [0, 0, VDD, VDD, 0])
    assert search.clock_to_q(time, q, 0.8e-9, 0.7e-9, 0, VDD) is None
    time, q = _edge_wave([0, 1.0e-9, 1.2e-9, 1.5e-9, 1.7e-9, 2.0e-9, 2.2e-9], [0, 0, VDD, VDD, 0, 0, VDD])
    assert search.clock_to_q(time, q, 0.8e-9, 0.7e-9, 0, VDD) == pytest.approx(1.3e-9, rel=1e-6)

    # Q stopping 0.19 V short of the rail has arrived, 0.17 V short has not
    time, q = _edge_wave([0, 1.0e-9, 1.2e-9], [0, 0, VDD - 0.17])
    assert search.clock_to_q(time, q, 0.8e-9, 0.7e-9, 0, VDD) is not None
    time, q = _edge_wave([0, 1.0e-9, 1.2e-9], [0, 0, VDD - 0.19])
    assert search.clock_to_q(time, q, 0.8e-9, 0.7e-9, 0, VDD) is None


def test_q_away_from_its_old_value_before_the_edge_fails():
    time, q = _edge_wave([0, 1.0e-9, 1.2e-9], [0.5, 0.5, VDD])
    with pytest.raises(CharacteriseError, match="not at its old value"):
        search.clock_to_q(time, q, 0.8e-9, 0.7e-9, 0, VDD)


# side states

def _found(values):
    return {(point, name): Found(value, 10, 0.4) for (point, name), value in values.items()}


@pytest.mark.parametrize("larger_first", [True, False])
def test_an_entry_is_the_largest_over_the_side_states(larger_first):
    constraint = Constraint("D", SETUP, "rise", [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}])
    first, second = (0.2, 0.1) if larger_first else (0.1, 0.2)
    points = [(0.01, 0.01), (0.5, 0.5)]
    found = _found({(points[0], "SCD=0,SCE=0"): first, (points[0], "SCD=1,SCE=0"): second,
                    (points[1], "SCD=0,SCE=0"): second - 0.3, (points[1], "SCD=1,SCE=0"): first - 0.3})
    assert search.entries(constraint, points, found) == {points[0]: pytest.approx(0.2),
                                                         points[1]: pytest.approx(-0.1)}


def test_a_missing_or_garbled_result_fails():
    constraint = Constraint("D", SETUP, "rise", [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}])
    point = (0.5, 0.5)
    whole = _found({(point, "SCD=0,SCE=0"): 0.18, (point, "SCD=1,SCE=0"): 0.17})
    assert search.entries(constraint, [point], whole) == {point: 0.18}
    with pytest.raises(CharacteriseError, match="no result at .* in SCD=1,SCE=0"):
        search.entries(constraint, [point], {(point, "SCD=0,SCE=0"): whole[point, "SCD=0,SCE=0"]})
    for garbled in (float("nan"), float("inf"), "0.18", None):
        with pytest.raises(CharacteriseError, match="result"):
            search.entries(constraint, [point], {**whole, (point, "SCD=1,SCE=0"): Found(garbled, 10, 0.4)})


def test_a_missing_garbled_or_short_waveform_fails(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text(" 0.00000000e+00  1.80000000e+00 \n 1.00000000e-09  1.79000000e+00 \n"
                    " 2.00000000e-09  2.00000000e-03 \n")
    time, volts = search.read_waveform(path, 2e-9)
    assert time.tolist() == [0.0, 1e-9, 2e-9] and volts[-1] == pytest.approx(0.002)
    with pytest.raises(CharacteriseError, match="short of"):
        search.read_waveform(path, 3e-9)
    with pytest.raises(CharacteriseError, match="no waveform"):
        search.read_waveform(tmp_path / "none.txt", 2e-9)
    for text, message in ((" 0.0 1.8\n 1.0e-09 1.7\n 2.0e-09\n", "expected a finite time"),
                          (" 0.0 1.8\n 1.0e-09 nan\n 2.0e-09 0.0\n", "expected a finite time"),
                          (" 0.0 1.8\n 1.0e-09 1.7x\n 2.0e-09 0.0\n", "not a number"),
                          (" 0.0 1.8\n 2.0e-09 1.7\n 1.0e-09 0.0\n", "backwards"),
                          (" 2.0e-09 0.0\n", "1 rows")):
        path.write_text(text)
        with pytest.raises(CharacteriseError, match=message):
            search.read_waveform(path, 2e-9)


def test_constraints_of_sdfxtp_1_in_the_kit_order():
    library = _library()
    found = search.constraints_of(CELL, library)
    assert [constraint.key for constraint in found] == [
        ("CLK", PULSE_WIDTH, "fall"), ("CLK", PULSE_WIDTH, "rise"),
        *[(pin, timing_type, edge) for pin in ("D", "SCD", "SCE") for timing_type in (SETUP, HOLD)
          for edge in ("fall", "rise")]]
    states = {constraint.key: constraint.states for constraint in found}
    assert states["D", SETUP, "rise"] == [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}]
    assert states["SCD", HOLD, "fall"] == [{"D": 0, "SCE": 1}, {"D": 1, "SCE": 1}]
    assert states["SCE", SETUP, "rise"] == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert states["CLK", PULSE_WIDTH, "rise"] == [{"SCD": scd, "SCE": 0, "D": d} for scd in (0, 1) for d in (0, 1)]

    axes = search.axes_of(CELL, library)
    assert axes["D", SETUP, "rise"] == (KIT_AXIS, KIT_AXIS)
    assert axes["CLK", PULSE_WIDTH, "fall"] == (KIT_AXIS,)


def test_a_combinational_cell_has_no_constraints():
    name = "sky130_fd_sc_hd__o2bb2ai_1"
    assert search.constraints_of(name, liberty.read(kit.tt_liberty(), [name])) == []


def test_a_constraint_on_another_clock_fails():
    library = _library()
    timing = next(timing for timing in library.one("cell", CELL).one("pin", "D").all("timing"))
    timing.attrs = [(key, "SCE" if key == "related_pin" else value) for key, value in timing.attrs]
    with pytest.raises(CharacteriseError, match="related to SCE, not the clock CLK"):
        search.constraints_of(CELL, library)


def test_moves_of_each_kind():
    ff = search.flip_flop(_library().one("cell", CELL))
    assert (ff.clock, ff.inputs, ff.output) == ("CLK", ["D", "SCD", "SCE"], "Q")
    assert ff.loads == {"Q": pytest.approx(0.0005)}

    # SCE rising before the clock hands Q from D to SCD
    constraint = Constraint("SCE", SETUP, "rise", [])
    assert search.move(ff, constraint, {"D": 1, "SCD": 0}) == Move("SCE", 0, 1, 1, 0)

    # D rising after the clock leaves a captured 0; D is high while the old value 1 is captured
    constraint = Constraint("D", HOLD, "rise", [])
    assert search.move(ff, constraint, {"SCD": 0, "SCE": 0}) == Move("D", 1, 0, 1, 0)

    # a pulse width moves D to the value to capture
    constraint = Constraint("CLK", PULSE_WIDTH, "fall", [])
    assert search.move(ff, constraint, {"D": 1, "SCD": 0, "SCE": 0}) == Move("D", 0, 1, 0, 1)
    with pytest.raises(CharacteriseError, match="does not move"):
        search.move(ff, Constraint("D", SETUP, "rise", []), {"SCD": 0, "SCE": 1})


def _crossing(corners, level, rising, after=0.0):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t1 > after and (v0 < level <= v1 if rising else v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


@pytest.mark.parametrize("offset", [0.3, -0.2, 4.0])
def test_setup_data_edge_comes_the_offset_before_the_clock(offset):
    wave = search.waves(SETUP, "rise", offset, 0.5, 1.5, (0, 1), VDD)
    pulse.pwl(wave.clock)
    pulse.pwl(wave.data)
    data = _crossing(wave.data, VDD / 2, True)
    assert wave.edge - data == pytest.approx(offset * 1e-9)
    assert _crossing(wave.clock, VDD / 2, True, after=wave.edge - 1e-12) == pytest.approx(wave.edge)

    # the first pulse ramps at the opening slew, the first capture has settled when the data moves, and the
    # measured clock ramp starts a settling time after the first pulse has fallen
    fast = pulse.ramp_s(search.TIMELINE.opening)
    assert wave.clock[1][0] - wave.clock[0][0] == pytest.approx(fast)
    first_rise = _crossing(wave.clock, VDD / 2, True)
    assert data - pulse.ramp_s(1.5) / 2 >= first_rise + fast / 2 + search.TIMELINE.settle - 1e-15
    first_fall = _crossing(wave.clock, VDD / 2, False)
    assert wave.start >= first_fall + fast / 2 + search.TIMELINE.settle - 1e-15


def test_hold_data_leaves_the_offset_after_the_clock():
    wave = search.waves(HOLD, "rise", -0.25, 0.5, 0.5, (1, 0), VDD)
    pulse.pwl(wave.data)
    arrives = _crossing(wave.data, VDD / 2, False)
    leaves = _crossing(wave.data, VDD / 2, True, after=arrives)
    assert leaves - wave.edge == pytest.approx(-0.25e-9)
    assert wave.edge - arrives == pytest.approx(search.reference_ns(HOLD, 0.5, 0.5) * 1e-9)
    assert wave.data[0][1] == VDD


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_pulse_just_below_its_ramp_is_a_clipped_triangle(edge):
    slew = 1.5
    width = pulse.ramp_s(slew) * (1 - 1e-3)
    wave = search.waves(PULSE_WIDTH, edge, width * 1e9, slew, slew, (0, 1), VDD)
    pulse.pwl(wave.clock)
    measured = [corner for corner in wave.clock if corner[0] > wave.edge - pulse.ramp_s(slew)]
    extreme = max(volts for _, volts in measured) if edge == "rise" else min(volts for _, volts in measured)
    share = 0.5 + width / (2 * pulse.ramp_s(slew))
    assert extreme == pytest.approx(VDD * share if edge == "rise" else VDD * (1 - share))

    # the pulse is width wide at VDD/2 and ends (high) or starts (low) at the measured edge
    rising = edge == "fall"
    start = _crossing(wave.clock, VDD / 2, not rising, after=wave.edge - 2 * width)
    end = _crossing(wave.clock, VDD / 2, rising, after=start)
    assert end - start == pytest.approx(width)
    assert (end if rising else start) == pytest.approx(wave.edge)


class _Recorder(spice.Session):
    """Takes the commands of each transient and writes a Q that rises 0.3 ns after the measured clock edge; the
    first transients end with a timestep too small at the stop time."""

    def __init__(self, folder, wave, ended=0):
        self.folder, self.wave, self.ended, self.lines, self.transients = folder, wave, ended, [], 0

    def command(self, lines, stop=None):
        self.lines += lines
        if self.ended:
            self.ended -= 1
            raise spice.EndOfRun("deck: Timestep too small")
        time = np.linspace(0.0, stop, 20001)
        q = np.interp(time, [0.0, self.wave.edge + 0.2e-9, self.wave.edge + 0.4e-9], [0.0, 0.0, VDD])
        (self.folder / search.WAVEFORM).write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(time, q)))
        return ""


def _setup_transient(folder, ended=0):
    ff = search.flip_flop(_library().one("cell", CELL))
    constraint = Constraint("D", SETUP, "rise", [{"SCD": 1, "SCE": 0}])
    levels = search.move(ff, constraint, {"SCD": 1, "SCE": 0})
    wave = search.waves(SETUP, "rise", 0.2, 0.5, 0.5, (levels.start, levels.end), VDD)
    session = _Recorder(folder, wave, ended)
    delay, _ = search._transient(session, ff, constraint, {"SCD": 1, "SCE": 0}, levels, 0.2, 0.5, 0.5, VDD)
    return session, wave, delay


def test_one_transient_sets_every_input_and_reads_q(tmp_path):
    session, wave, delay = _setup_transient(tmp_path)
    assert delay == pytest.approx(0.3e-9, rel=1e-4)
    sources = {}
    for line in session.lines:
        found = re.fullmatch(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line)
        if found:
            sources[found.group(1)] = [float(word) for word in found.group(2).split()[::2]]
    assert sorted(sources) == ["clk", "d", "scd", "sce"]
    assert f"tran {wave.stop / 2000:.6e} {wave.stop:.6e} 0 2.000000e-12" in session.lines
    assert session.transients == 1


@pytest.mark.parametrize("ended", [1, 3])
def test_a_run_that_ends_at_its_stop_time_is_repeated(tmp_path, ended):
    session, wave, delay = _setup_transient(tmp_path, ended)
    assert delay == pytest.approx(0.3e-9, rel=1e-4)
    assert [line for line in session.lines if line.startswith("tran")] == [
        f"tran {wave.stop / 2000:.6e} {wave.stop + attempt * 2e-12 / 3:.6e} 0 2.000000e-12"
        for attempt in range(ended + 1)]
    assert session.transients == ended + 1


def test_a_fourth_end_of_run_fails_the_search(tmp_path):
    with pytest.raises(spice.EndOfRun):
        _setup_transient(tmp_path, ended=4)


def test_a_pulse_width_that_ended_with_a_timestep_too_small(tmp_path):
    # this width ended at its stop time with a timestep too small in ngspice 45
    ff = search.flip_flop(_library().one("cell", CELL))
    constraint = Constraint("CLK", PULSE_WIDTH, "fall", [{"D": 0, "SCD": 0, "SCE": 0}])
    state = constraint.states[0]
    levels = search.move(ff, constraint, state)
    deck = tmp_path / "constraints.sp"
    deck.write_text(search.render(ff, "fresh", NETLIST, constraint, ["CLK", "D", "SCD", "SCE", "VGND", "VNB",
                                                                       "VPB", "VPWR", "Q"], VDD))
    with spice.Session(deck, tmp_path) as session:
        delay, wave = search._transient(session, ff, constraint, state, levels, 0.431875, 0.346875, 0.346875, VDD)
    assert wave.clock[-2][1] == pytest.approx(0.227676, abs=1e-6)
    assert delay is not None


def test_a_hold_offset_below_the_arrival_fails():
    with pytest.raises(CharacteriseError, match="not positive"):
        search.waves(HOLD, "rise", -search.reference_ns(HOLD, 0.5, 0.5) - 1e-3, 0.5, 0.5, (1, 0), VDD)


# refinement

def _states_measured(axes, function, names=("a", "b"), lower=0.01):
    """Every grid point in every state, the first state the largest by lower ns."""
    measured = {}
    for point in itertools.product(*axes):
        measured[point, names[0]] = function(*point)
        measured[point, names[1]] = function(*point) - lower
    return measured


def test_one_axis_refinement_takes_the_midpoints_that_miss():
    axes = ([0.01, 0.5, 1.5],)
    measured = _states_measured(axes, lambda clock: 0.2 + 0.1 * clock)

    # linear, so interpolation is exact; then 0.49 ps off at 0.255 and 0.51 ps off at 1.0
    measured[(0.255,), "a"] = 0.2 + 0.1 * 0.255 + 0.49e-3
    measured[(1.0,), "a"] = 0.2 + 0.1 * 1.0 - 0.51e-3
    additions, missed = grid.constraint_refinement("CLK/min_pulse_width/rise", axes, ["a", "b"], measured)
    assert additions == [[1.0]]
    assert [(miss.clock_slew, miss.simulated - miss.interpolated) for miss in missed] == [
        (1.0, pytest.approx(-0.51e-3))]
    assert math.isnan(missed[0].data_slew)


def test_two_axis_refinement_takes_the_midpoints_that_miss():
    axes = ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])

    def plane(clock, data):
        return 0.1 - 0.05 * clock + 0.3 * data

    measured = _states_measured(axes, plane)
    for point, _, _ in grid.constraint_neighbours(axes):
        measured[point, "a"] = plane(*point)

    # a clock midpoint, a data midpoint and a centre just past the half-bound, a centre just inside; the centre
    # past it has no error on its edges, so it goes to the first axis
    measured[(0.255, 0.01), "a"] += 0.51e-3
    measured[(1.5, 1.0), "a"] -= 0.51e-3
    measured[(1.0, 0.255), "a"] += 0.6e-3
    measured[(0.255, 1.0), "a"] += 0.49e-3
    additions, missed = grid.constraint_refinement("D/setup_rising/rise", axes, ["a", "b"], measured)
    assert additions == [[0.255, 1.0], [1.0]]
    assert sorted((miss.clock_slew, miss.data_slew) for miss in missed) == [(0.255, 0.01), (1.0, 0.255), (1.5, 1.0)]


@pytest.mark.parametrize("first_larger", [True, False])
def test_midpoints_take_the_largest_states_around_them(first_larger):
    axes = ([0.01, 0.5],)
    measured = {((0.01,), "a"): 0.20, ((0.01,), "b"): 0.10, ((0.5,), "a"): 0.30, ((0.5,), "b"): 0.40}
    if not first_larger:
        measured = {(point, "b" if name == "a" else "a"): value for (point, name), value in measured.items()}
    assert grid.constraint_midpoint_plan(axes, ["a", "b"], measured) == {(0.255,): ["a", "b"]}

    # one state the largest at both ends, and more than 1 ps above the other
    measured[(0.5,), "b" if first_larger else "a"] = 0.25
    assert grid.constraint_midpoint_plan(axes, ["a", "b"], measured) == {(0.255,): ["a"] if first_larger else ["b"]}

    # a grid point not searched in every state fails
    measured[(0.5,), "b" if first_larger else "a"] = 0.30
    del measured[(0.5,), "a"]
    with pytest.raises(CharacteriseError, match="not searched in every state"):
        grid.constraint_midpoint_plan(axes, ["a", "b"], measured)


@pytest.mark.parametrize("first_larger", [True, False])
@pytest.mark.parametrize("below, searched", [(0.9999e-3, True), (1.0001e-3, False)])
def test_midpoints_take_every_state_within_1_ps_of_the_largest(first_larger, below, searched):
    axes = ([0.01, 0.5],)
    larger, smaller = ("a", "b") if first_larger else ("b", "a")
    measured = {}
    for point, value in (((0.01,), -0.010), ((0.5,), 0.020)):
        measured[point, larger] = value
        measured[point, smaller] = value - below
    assert grid.constraint_midpoint_plan(axes, ["a", "b"], measured) == {
        (0.255,): ["a", "b"] if searched else [larger]}


@pytest.mark.parametrize("first_larger", [True, False])
def test_states_within_a_twentieth_of_a_ps_are_one(first_larger):
    axes = ([0.01, 0.5, 1.5],)
    measured = {}
    for clock in axes[0]:
        base = 0.1 + 0.05 * clock
        measured[(clock,), "a"] = base
        measured[(clock,), "b"] = base
        measured[(clock,), "c"] = base + 0.04e-3
        measured[(clock,), "d"] = base - 0.02e-3

    # at one grid point b is 0.0499 ps above a and d is 0.0501 ps below c
    measured[(0.5,), "b" if first_larger else "a"] += 0.0499e-3
    measured[(1.5,), "d"] = measured[(1.5,), "c"] - 0.0501e-3
    groups = grid.constraint_groups(axes, ["a", "b", "c", "d"], measured)
    assert groups == [["c", "a", "b"], ["d"]]

    # the state searched for a group is the one largest at the most points, in either order
    measured[(0.01,), "a" if first_larger else "b"] += 0.045e-3
    measured[(1.5,), "a" if first_larger else "b"] += 0.045e-3
    groups = grid.constraint_groups(axes, ["a", "b", "c", "d"], measured)
    assert groups[0][0] == ("a" if first_larger else "b") and sorted(groups[0]) == ["a", "b", "c"]


def test_states_that_cannot_be_grouped_fail():
    axes = ([0.01, 0.5],)
    measured = {((0.01,), "a"): 0.1, ((0.5,), "a"): 0.2, ((0.01,), "b"): 0.1}
    with pytest.raises(CharacteriseError, match=r"no constraint result at \(0.5,\) in b"):
        grid.constraint_groups(axes, ["a", "b"], measured)
    measured[(0.5,), "b"] = float("nan")
    with pytest.raises(CharacteriseError, match="not a finite number"):
        grid.constraint_groups(axes, ["a", "b"], measured)


@pytest.mark.parametrize("first_larger", [True, False])
def test_an_entry_is_the_largest_over_the_states_searched_there(first_larger):
    axes = ([0.01, 0.5],)
    larger, smaller = ("a", "b") if first_larger else ("b", "a")

    # b was searched only on the first grid, where it comes out larger in one order
    measured = {((0.01,), "a"): 0.1, ((0.5,), "a"): 0.2, ((0.01,), "b"): 0.1, ((0.5,), "b"): 0.2}
    measured[(0.5,), larger] += 0.04e-3
    measured[(0.255,), "a"] = 0.15
    assert grid.constraint_values(axes, ["a"], measured) == pytest.approx([0.1, 0.2 + 0.04e-3])
    assert grid.constraint_entry(measured, (0.255,), ["a"]) == 0.15
    assert grid.constraint_values(axes, [smaller], measured)[1] == pytest.approx(0.2 + 0.04e-3)
    with pytest.raises(CharacteriseError, match="no constraint result at .* in b"):
        grid.constraint_entry(measured, (0.255,), ["a", "b"])


def test_linear_interpolation_on_one_axis():
    assert grid.interpolate(([0.01, 0.5, 1.5],), [0.1, 0.2, 0.6], (1.0,)) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        grid.interpolate(([0.01, 0.5, 1.5],), [0.1, 0.2], (1.0,))
    with pytest.raises(ValueError):
        grid.interpolate(([0.01, 0.5, 1.5],), [0.1, 0.2, 0.6], (1.0, 0.5))


def _miss(simulated, interpolated):
    return grid.ConstraintMiss("D/setup_rising/rise", 1.0, 0.255, simulated, interpolated)


def test_a_constraint_table_just_past_1_ps_fails_the_cell():
    result = Result(None, "fresh", {}, {}, {}, [_miss(0.300, 0.300 + 0.99e-3), _miss(0.300, 0.300 - 1.01e-3),
                                               ("A-Y/rise/delay", 0.1, 0.01, 0.100, 0.1049)], 0)
    assert result.failing == [_miss(0.300, 0.300 - 1.01e-3)]


def test_the_flow_refines_a_constraint_table(monkeypatch):
    # curved along the clock slew, straight along the data slew, and the second state never the largest
    searched, folders = [], set()

    def measure(name, corner, netlist, constraint, plan, folder, guesses=None, records_folder=None):
        folders.add(records_folder)
        found = {}
        for point, states in plan.items():
            for state in states:
                value = 0.1 + 0.02 * point[0] ** 2 + 0.3 * point[1] - 0.05 * state["SCD"]
                found[point, f"SCD={state['SCD']},SCE=0"] = Found(value, 3, 0.4)
                searched.append((point, state["SCD"]))
        return found

    monkeypatch.setattr(flow, "search_states", measure)
    monkeypatch.setattr(flow, "constraints_of", lambda name, library: [
        Constraint("D", SETUP, "rise", [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}])])
    found = flow.constraint_tables([CELL], ["fresh"], lambda name, corner: NETLIST, "unused", 1, refine=True,
                                   log=lambda line: None, records_folder="records")
    tables, missed, intervals = found[CELL, "fresh"]
    (clock_slews, data_slews), values = tables["D", SETUP, "rise"]
    assert folders == {"records"}

    # 0.02·c² misses linear interpolation by 0.005·h² at the middle of an interval h wide: 1.2 ps over the
    # first kit interval, which asks for 2 intervals, and 5 ps over the second, which asks for 4; the centres
    # carry the clock edges' error alone, so the data axis keeps the kit's points
    assert clock_slews == pytest.approx([0.01, 0.255, 0.5, 0.75, 1.0, 1.25, 1.5])
    assert data_slews == pytest.approx(KIT_AXIS)
    (worst_clocks, _), error = intervals["D", SETUP, "rise"]
    assert worst_clocks[1] - worst_clocks[0] == pytest.approx(0.25)
    assert error == pytest.approx(0.04 * 0.25 ** 2 / 8)
    assert values == pytest.approx(np.array([[0.1 + 0.02 * clock ** 2 + 0.3 * data for data in data_slews]
                                             for clock in clock_slews]))
    assert missed == []

    # grid points in both states, midpoints off the grid in the larger state alone, and nothing twice
    assert len(searched) == len(set(searched))
    grid_points = set(itertools.product(clock_slews, data_slews))
    assert {scd for point, scd in searched if point not in grid_points} == {0}
    assert all((point, 1) in searched for point in grid_points)


def test_the_flow_searches_agreeing_states_once_and_other_corners_from_fresh(monkeypatch):
    # SCD=1 is 0.02 ps above SCD=0 everywhere, and eol_high 20 ps above fresh
    calls = []

    def value(corner, point, scd):
        return 0.1 + 0.02 * point[0] ** 2 + 0.3 * point[1] + 0.02e-3 * scd + (0.02 if corner == "eol_high" else 0)

    def measure(name, corner, netlist, constraint, plan, folder, guesses=None, records_folder=None):
        found = {}
        for point, states in plan.items():
            for state in states:
                key = point, f"SCD={state['SCD']},SCE=0"
                calls.append((corner, point, state["SCD"], (guesses or {}).get(key)))
                found[key] = Found(value(corner, point, state["SCD"]), 3, 0.4)
        return found

    monkeypatch.setattr(flow, "search_states", measure)
    monkeypatch.setattr(flow, "constraints_of", lambda name, library: [
        Constraint("D", SETUP, "rise", [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}])])
    lines = []
    found = flow.constraint_tables([CELL], ["eol_high", "fresh"], lambda name, corner: NETLIST, "unused", 1,
                                   refine=True, log=lines.append)

    # fresh is built first and starts from the kit's bracket, eol_high from fresh at the same point and state,
    # and later from its own table with fresh's miss of its table at the point, which finds the shifted plane
    # exactly
    kit_grid = set(itertools.product(KIT_AXIS, KIT_AXIS))
    corners = [corner for corner, *_ in calls]
    assert corners == sorted(corners, key=lambda corner: corner != "fresh")
    assert [point for corner, point, *_ in calls if corner == "eol_high"][:18] == [
        point for corner, point, *_ in calls if corner == "fresh"][:18]
    assert all(guess is None for corner, point, _, guess in calls if corner == "fresh" and point in kit_grid)
    later = 0
    for corner, point, scd, guess in calls:
        if corner == "eol_high" and point in kit_grid:
            assert guess == pytest.approx(value("fresh", point, scd))
        elif corner == "eol_high" and any(call[:3] == ("fresh", point, scd) for call in calls):
            assert guess == pytest.approx(value("eol_high", point, scd), abs=1e-12)
            later += 1
        else:
            assert guess is not None or point in kit_grid
    assert later > 20

    # off the first grid only SCD=1 is searched, and every entry is the SCD=1 value
    assert {scd for corner, point, scd, _ in calls if point not in kit_grid} == {1}
    assert sum("searched as 1" in line for line in lines) == 2
    for corner in ("fresh", "eol_high"):
        (clock_slews, data_slews), values = found[CELL, corner][0]["D", SETUP, "rise"]
        assert len(clock_slews) > 3
        assert values == pytest.approx(np.array([[value(corner, (clock, data), 1) for data in data_slews]
                                                 for clock in clock_slews]), abs=1e-12)


def test_write_library_passes_the_constraints(monkeypatch):
    seen = []
    monkeypatch.setattr(write.liberty, "library_text", lambda name, comment, header, cells: seen.append(cells) or "")
    monkeypatch.setattr(write, "write_text", lambda path, text: path)
    group = liberty.Group("cell", [CELL])
    cell = type("Cell", (), {"group": group, "arcs": []})()
    table = {("D", SETUP, "rise"): (([0.01, 0.5], [0.01, 0.5]), np.zeros((2, 2)))}
    results = {(CELL, "fresh"): Result(cell, "fresh", {}, {}, {}, [], 0, table),
               ("sky130_fd_sc_hd__nokit_1", "fresh"): Result(cell, "fresh", {}, {}, {}, [], 0)}
    write.write_library(results, "fresh", Path("unused.lib"), ["test"])
    assert [entry[5] for entry in seen[0]] == [table, {}]


# ngspice

RC = """* rc
v1 in 0 pwl(0 0 1 0)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_a_source_warning_voids_the_point(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    with spice.Session(deck, tmp_path) as session:
        session.command(["alter @v1[pwl] = [ 0 0 1e-9 1.8 ]", "tran 1e-11 2e-9", "destroy all"])

        # equal times, which the pulse generator never writes
        with pytest.raises(spice.SpiceError, match="rc.sp: Warning : voltage source v1 has non-increasing PWL"):
            session.command(["alter @v1[pwl] = [ 0 0 1e-9 1.8 1e-9 0 ]", "tran 1e-11 2e-9"])


def test_a_stopped_ngspice_fails(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    session = spice.Session(deck, tmp_path)
    session.process.kill()
    session.process.wait()
    with pytest.raises(spice.SpiceError, match="ngspice stopped"):
        session.command(["tran 1e-11 2e-9"])
    session.close(failed=True)


def _plain_transients(folder, offsets, states, slew=0.5):
    """Verdicts {(state index, offset): passes} from a batch deck of its own: D rises offset ns before the
    second clock edge at 8 ns, against a reference with D rising 4 ns before it, in each state."""
    ramp = pulse.ramp_s(slew)
    stop = 8e-9 + ramp / 2 + 2e-9
    clock = pulse.pwl(pulse.pulse(1e-9, 2.5e-9, slew, VDD) + pulse.edge(8e-9, 0.0, VDD, slew))
    lines = [f"* plain transients of {CELL}", spice.header().rstrip(), f'.include "{NETLIST}"',
             f"xdut clk d scd sce vgnd vnb vpb vpwr q {CELL}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
             f"vvpb vpb 0 {VDD}", f"vvpwr vpwr 0 {VDD}", f"vclk clk 0 pwl({clock})", "vscd scd 0 pwl(0 0 1 0)",
             "vsce sce 0 pwl(0 0 1 0)", "vd d 0 pwl(0 0 1 0)", "cq q 0 0.5f", ".control"]
    runs = []
    for index, state in enumerate(states):
        for pin in ("SCD", "SCE"):
            level = state[pin] * VDD
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pulse.pwl([(0.0, level), (stop, level)])} ]")
        for number, offset in enumerate([4.0, *offsets]):
            data = pulse.pwl(pulse.edge(8e-9 - offset * 1e-9, 0.0, VDD, slew))
            name = f"q{index}_{number}.txt"
            lines += [f"alter @vd[pwl] = [ {data} ]", f"tran 1e-11 {stop:.6e} 0 2e-12", f"wrdata {name} v(q)",
                      "destroy all"]
            runs.append((index, offset, name))
    lines += ["quit", ".endc", ".end"]
    deck = folder / "plain.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice.run(deck)
    delays = {(index, offset): search.clock_to_q(*search.read_waveform(folder / name, stop), 8e-9, 8e-9 - ramp / 2, 0,
                                                 VDD) for index, offset, name in runs}
    return {(index, offset): search.passes(delays[index, offset], delays[index, 4.0])
            for index, offset, _ in runs if offset != 4.0}


def test_d_setup_rise_at_one_point_against_plain_transients(tmp_path):
    library = _library()
    constraint = next(item for item in search.constraints_of(CELL, library) if item.key == ("D", SETUP, "rise"))
    point = (0.5, 0.5)
    value = search.search(CELL, "fresh", NETLIST, constraint, [point], tmp_path / "search")[point]
    assert 0.0 < value < 0.5

    # 1 ps later the data passes in both states, 1 ps earlier it fails in at least one
    later, earlier = value + 1e-3, value - 1e-3
    verdicts = _plain_transients(tmp_path, [later, earlier], constraint.states)
    assert verdicts[0, later] and verdicts[1, later]
    assert not (verdicts[0, earlier] and verdicts[1, earlier])


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    """One ngspice with the fresh flip-flop, shared by the searches below to parse the models once."""
    folder = tmp_path_factory.mktemp("searches")
    constraint = Constraint("D", SETUP, "rise", [])
    deck = folder / "constraints.sp"
    deck.write_text(search.render(search.flip_flop(_library().one("cell", CELL)), "fresh", NETLIST, constraint,
                                  ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"], VDD))
    with spice.Session(deck, folder) as opened:
        yield opened


def _searched(session, key, state, point, guess=None, timeline=search.TIMELINE):
    ff = search.flip_flop(_library().one("cell", CELL))
    constraint = next(item for item in search.constraints_of(CELL, _library()) if item.key == key)
    return search._search(session, ff, constraint, state, point, VDD, search.LIMIT, guess, timeline)


# the settling and the distant edge at the points they move most, and both searches from one bracket so that
# Brent's method takes the same path; the window moved none of the three by 0.0001 ps
CUTS = [("settle", ("D", SETUP, "rise"), {"SCD": 0, "SCE": 0}, (0.25, 0.25), 0.1485),
        ("distant", ("CLK", PULSE_WIDTH, "rise"), {"D": 1, "SCD": 0, "SCE": 0}, (0.102,), 0.1751),
        ("window", ("D", HOLD, "rise"), {"SCD": 0, "SCE": 0}, (0.25, 0.25), -0.1147)]


@pytest.mark.parametrize("field, key, state, point, guess", CUTS, ids=[cut[0] for cut in CUTS])
def test_a_cut_of_the_timeline_moves_a_value_by_no_more_than_a_twentieth_of_a_ps(session, field, key, state, point,
                                                                                  guess):
    before = _searched(session, key, state, point, guess, TODAY)
    after = _searched(session, key, state, point, guess, TODAY._replace(**{field: getattr(search.TIMELINE, field)}))
    assert getattr(search.TIMELINE, field) < getattr(TODAY, field)
    assert abs(after.value - before.value) <= 0.05e-3


def test_a_setup_step_that_stopped_at_the_clock_edge_runs_again_with_a_shorter_step(session):
    # with 0.8 ns of settling and the first pulse at the clock's slew, ngspice 45 stops this transient at the
    # start of the measured clock ramp with a timestep too small at a 2 ps maximum step
    ff = search.flip_flop(_library().one("cell", CELL))
    constraint = Constraint("SCD", SETUP, "rise", [{"D": 1, "SCE": 1}])
    state = constraint.states[0]
    levels = search.move(ff, constraint, state)
    before = session.transients
    delay, _ = search._transient(session, ff, constraint, state, levels, 2.387, 1.5, 1.5, VDD,
                                 search.TIMELINE._replace(settle=0.8e-9, opening=None))
    assert delay is not None
    assert session.transients - before == 2
    assert "Timestep too small; time = 6.7e-09" in session.log_path.read_text()


# the first clock pulse at the kit's smallest slew instead of the measured clock's, both searches from one
# bracket; at SCE's hold at (1.5, 0.465) ns with D high the pulse at the clock's slew left the cell 0.5 ps
# short of settled, and the cut pulse agrees with 2 ns of settling
OPENINGS = [(("D", SETUP, "rise"), {"SCD": 0, "SCE": 0}, (0.25, 0.25), 0.1485),
            (("D", HOLD, "rise"), {"SCD": 0, "SCE": 0}, (0.25, 0.25), -0.1147),
            (("CLK", PULSE_WIDTH, "rise"), {"D": 1, "SCD": 0, "SCE": 0}, (0.102,), 0.1751)]


@pytest.mark.parametrize("key, state, point, guess", OPENINGS, ids=[case[0][1] for case in OPENINGS])
def test_a_sharp_first_pulse_moves_a_value_by_no_more_than_a_twentieth_of_a_ps(session, key, state, point, guess):
    before = _searched(session, key, state, point, guess, search.TIMELINE._replace(opening=None))
    after = _searched(session, key, state, point, guess)
    assert search.TIMELINE.opening == 0.01
    assert abs(after.value - before.value) <= 0.05e-3


def test_the_hold_that_the_slow_first_pulse_left_unsettled(session):
    key, state, point, guess = ("SCE", HOLD, "rise"), {"D": 1, "SCD": 0}, (1.5, 0.465), -0.0990
    found = _searched(session, key, state, point, guess)
    settled = _searched(session, key, state, point, guess, search.TIMELINE._replace(settle=2e-9))
    assert abs(found.value - settled.value) <= 0.05e-3


def test_a_pulse_width_from_the_kit_bracket(session):
    # the kit's smallest slew, where a bracket with its ends swapped refuses to start
    state, point = {"D": 1, "SCD": 0, "SCE": 0}, (0.01,)
    found = _searched(session, ("CLK", PULSE_WIDTH, "rise"), state, point)
    ramp = pulse.ramp_s(0.01) * 1e9
    assert ramp < found.value < ramp + 0.3

    # 1 ps wider passes and 1 ps narrower fails
    ff = search.flip_flop(_library().one("cell", CELL))
    constraint = Constraint("CLK", PULSE_WIDTH, "rise", [state])
    levels = search.move(ff, constraint, state)
    verdicts = []
    for width in (found.value + 1e-3, found.value - 1e-3):
        delay, _ = search._transient(session, ff, constraint, state, levels, width, 0.01, 0.01, VDD)
        verdicts.append(search.passes(delay, found.reference * 1e-9))
    assert verdicts == [True, False]


def test_flip_flop_is_read_as_read_cell_reads_it():
    library = _library()
    library.one("cell", CELL).one("ff").attrs.append(("clear", "!RESET_B"))
    with pytest.raises(CharacteriseError, match="has a clear"):
        search.flip_flop(library.one("cell", CELL))

    ff = search.flip_flop(_library().one("cell", CELL))
    assert (ff.clock, ff.inputs, ff.output) == ("CLK", ["D", "SCD", "SCE"], "Q")
