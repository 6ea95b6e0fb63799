import json
import os
from pathlib import Path

import pytest

from jigaged import kit, liberty, records, spice
from jigaged.characterise import CharacteriseError, combinational, constraints, flow, read_cell
from jigaged.characterise.arcs import capacitance_ids

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__clkinv_8"
NETLIST = ROOT / "build/netlists/fresh" / f"{CELL}.sp"
KEY = "ab" + "0" * 62


# the record store

def test_a_record_is_written_whole_and_read_back(tmp_path):
    store = records.Records(tmp_path)
    assert store.get(KEY) is None
    store.put(KEY, [0.0167999, 0.00833876], "clkinv_8 A rise")
    assert store.get(KEY) == [0.0167999, 0.00833876]
    assert store.path(KEY) == tmp_path / "ab" / f"{KEY}.json"
    assert not [path for path in store.path(KEY).parent.iterdir() if path.suffix == ".tmp"]
    assert (store.read, store.written) == (1, 1)


def test_a_half_written_record_is_never_taken(tmp_path):
    store = records.Records(tmp_path)
    whole = json.dumps({"key": KEY, "about": "", "result": [1.0, 2.0]})

    # an interrupted write leaves only its temporary file, which is not the record
    store.path(KEY).parent.mkdir(parents=True)
    (store.path(KEY).parent / f".{KEY}.json.{os.getpid()}.tmp").write_text(whole[:len(whole) // 2])
    assert store.get(KEY) is None

    # a record cut short under its own name is refused, not simulated over
    store.path(KEY).write_text(whole[:len(whole) // 2])
    with pytest.raises(records.RecordError, match="does not parse"):
        store.get(KEY)


@pytest.mark.parametrize("text", [
    json.dumps({"key": "cd" + "0" * 62, "about": "", "result": [1.0, 2.0]}),
    json.dumps({"key": KEY, "about": ""}),
    json.dumps([KEY, [1.0, 2.0]]),
    '{"key": "' + KEY + '", "result": [NaN, 2.0]}',
    "",
])
def test_a_garbled_record_is_refused(tmp_path, text):
    store = records.Records(tmp_path)
    store.path(KEY).parent.mkdir(parents=True)
    store.path(KEY).write_text(text)
    with pytest.raises(records.RecordError):
        store.get(KEY)


def test_a_record_of_a_non_finite_result_is_not_written(tmp_path):
    with pytest.raises(records.RecordError, match="not finite"):
        records.Records(tmp_path).put(KEY, {"value": float("inf"), "runs": 3}, "")
    with pytest.raises(records.RecordError, match="not a record key"):
        records.Records(tmp_path).put("../x", [1.0], "")


def test_digest_keeps_parts_apart():
    assert records.digest("ab", "c") != records.digest("a", "bc")
    assert records.digest("a", "b") == records.digest("a", "b")
    assert len(records.digest()) == 64


def test_kit_digest_covers_every_model_file():
    files = records.model_files(kit.model_library())
    names = {path.name for path in files}
    assert "sky130.lib.spice" in names and "models_fet.spice" in names
    assert any("sky130_fd_pr" in str(path) for path in files)
    assert "ngspice-45" in records.simulator()


def test_a_missing_model_file_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.include parts/nokit.spice\n.endl tt\n")
    with pytest.raises(records.RecordError, match="nokit.spice"):
        records.model_files(library)


# records of characterisation points, against a session that runs no ngspice

class _Answers(spice.Session):
    """Answers every coarse run with a step and stop and every fine run with a delay, a slew and the rail the
    measure's output edge ends on; it counts the transients."""

    started = 0

    def __init__(self, deck, folder):
        type(self).started += 1
        self.deck, self.folder, self.transients = Path(deck), Path(folder), 0

    def command(self, lines, stop=None):
        if any(line.startswith("echo @@fine") for line in lines):
            return "@@fine 2.5E-13 1.2E-09\n"
        final = 1.8 if any("rise=last" in line for line in lines) else 0.0
        return f"@@result 2E-11 1E-11 {final}\n"

    def close(self, failed=False):
        pass


def _arc_ids(cell, slews=(0.01, 0.5), loads=(0.0005, 0.0262825)):
    return [point_id for point_id in flow.grid_ids(cell, {"Y": (list(slews), list(loads))})]


@pytest.fixture
def answers(monkeypatch):
    monkeypatch.setattr(_Answers, "started", 0)
    monkeypatch.setattr(spice, "Session", _Answers)
    return _Answers


def test_a_repeated_job_takes_every_record(tmp_path, answers):
    cell = read_cell(CELL, NETLIST)
    ids = _arc_ids(cell)
    first, tally = combinational._job(cell, "fresh", NETLIST, ids, tmp_path / "run", tmp_path / "records")
    assert (tally.points, tally.recorded, tally.transients) == (8, 0, 16)
    again, tally = combinational._job(cell, "fresh", NETLIST, ids, tmp_path / "run", tmp_path / "records")
    assert (tally.points, tally.recorded, tally.transients, answers.started) == (0, 8, 0, 1)
    assert again == first


def _netlist_with_a_comment(tmp_path):
    copy = tmp_path / f"{CELL}.sp"
    copy.write_text(NETLIST.read_text() + "* one more line\n")
    return copy


def _changed_pulse_module(tmp_path):
    copy = tmp_path / "pulse.py"
    copy.write_text((ROOT / "jigaged/characterise/pulse.py").read_text().replace("SPAN = 0.6", "SPAN = 0.60"))
    return copy


def test_the_same_netlist_in_another_checkout_takes_every_record(tmp_path, answers):
    cell = read_cell(CELL, NETLIST)
    ids = _arc_ids(cell)
    combinational._job(cell, "fresh", NETLIST, ids, tmp_path / "run", tmp_path / "records")
    copy = tmp_path / "other" / NETLIST.name
    copy.parent.mkdir()
    copy.write_text(NETLIST.read_text())
    _, tally = combinational._job(cell, "fresh", copy, ids, tmp_path / "run", tmp_path / "records")
    assert (tally.points, tally.recorded) == (0, 8)


def test_a_deck_that_does_not_name_its_netlist_is_not_keyed(tmp_path):
    with pytest.raises(records.RecordError, match="does not name its netlist"):
        records.keyed_deck('.include "/elsewhere/cell.sp"\n', tmp_path / "cell.sp")
    assert records.keyed_deck(f'.include "{tmp_path / "cell.sp"}"\n', tmp_path / "cell.sp") == '.include "NETLIST"\n'


@pytest.mark.parametrize("change", ["netlist", "waveform module", "load", "weakest output"])
def test_a_change_misses_the_records(tmp_path, answers, monkeypatch, change):
    cell = read_cell(CELL, NETLIST)
    ids = _arc_ids(cell)
    combinational._job(cell, "fresh", NETLIST, ids, tmp_path / "run", tmp_path / "records")

    netlist = NETLIST
    if change == "netlist":
        netlist = _netlist_with_a_comment(tmp_path)
    elif change == "waveform module":
        monkeypatch.setattr(combinational, "SOURCES", [
            _changed_pulse_module(tmp_path) if path.name == "pulse.py" else path for path in combinational.SOURCES])
    elif change == "load":
        ids = _arc_ids(cell, loads=(0.0005, 0.0262826))
    else:
        monkeypatch.setattr(combinational, "WEAKEST_OHM", 31e3)
    _, tally = combinational._job(cell, "fresh", netlist, ids, tmp_path / "run", tmp_path / "records")
    missed = 4 if change == "load" else 8
    assert (tally.points, tally.recorded) == (missed, 8 - missed)


def test_a_record_that_is_no_point_result_is_refused(tmp_path, answers):
    cell = read_cell(CELL, NETLIST)
    ids = _arc_ids(cell)[:1]
    combinational._job(cell, "fresh", NETLIST, ids, tmp_path / "run", tmp_path / "records")
    path = next((tmp_path / "records").glob("*/*.json"))
    record = json.loads(path.read_text())
    path.write_text(json.dumps({**record, "result": [0.02]}))
    with pytest.raises(records.RecordError, match="not a value and a slew"):
        combinational._job(cell, "fresh", NETLIST, ids, tmp_path / "run", tmp_path / "records")


def test_a_point_that_fails_leaves_no_record(tmp_path, answers, monkeypatch):
    cell = read_cell(CELL, NETLIST)
    ids = _arc_ids(cell)[:2]
    monkeypatch.setattr(_Answers, "command", lambda self, lines, stop=None: (
        "@@fine 2.5E-13 1.2E-09\n" if any(line.startswith("echo @@fine") for line in lines)
        else "@@result 2E-11 1E-11 0.9\n"))
    with pytest.raises(CharacteriseError, match="ends at 0.900 V"):
        combinational._job(cell, "fresh", NETLIST, ids, tmp_path / "run", tmp_path / "records")
    assert not list((tmp_path / "records").glob("*/*.json"))


# one small table in ngspice, built twice

def test_a_repeated_build_of_a_small_table_runs_no_transient(tmp_path, monkeypatch):
    def small(name, netlist_path, library=None, axes=None):
        cell = read_cell(name, netlist_path, library)
        cell.axes = {"Y": ([0.01, 0.5], [0.0005, 0.0262825])}
        return cell

    monkeypatch.setattr(flow, "read_cell", small)
    logged = []
    build = lambda: flow.build([CELL], ["fresh"], lambda name, corner: NETLIST, tmp_path / "run", 1,
                               log=logged.append, records_folder=tmp_path / "records")
    first = build()[CELL, "fresh"]
    assert logged == [f"characterise: grid, {8 + len(capacitance_ids(first.cell))} points, 0 from records, "
                      f"{2 * 8 + len(capacitance_ids(first.cell))} transients in 1 decks"]

    class Refused(spice.Session):
        def __init__(self, deck, folder):
            raise AssertionError(f"{deck}: ngspice started for a build whose points are all recorded")

    monkeypatch.setattr(spice, "Session", Refused)
    logged.clear()
    again = build()[CELL, "fresh"]
    assert logged == [f"characterise: grid, {8 + len(capacitance_ids(first.cell))} points, "
                      f"{8 + len(capacitance_ids(first.cell))} from records, 0 transients in 0 decks"]
    for key, (delay, transition) in first.tables.items():
        assert again.tables[key][0].tolist() == delay.tolist()
        assert again.tables[key][1].tolist() == transition.tolist()
    assert again.capacitances == first.capacitances


# records of constraint searches, against a search that runs no ngspice

FLIP_FLOP = "sky130_fd_sc_hd__sdfxtp_1"
FLIP_FLOP_NETLIST = ROOT / "build/netlists/fresh" / f"{FLIP_FLOP}.sp"


class _Idle(spice.Session):
    started = 0

    def __init__(self, deck, folder):
        type(self).started += 1
        self.transients = 0

    def close(self, failed=False):
        pass


@pytest.fixture
def searches(monkeypatch):
    """(count of sessions started, [searched (point, state, guess, timeline)]) of measure with a made-up search."""
    done = []

    def searched(session, ff, constraint, state, point, vdd, limit, guess, timeline):
        done.append((point, constraints._state_name(state), guess, timeline))
        return constraints.Found(0.1485 + 0.001 * len(done), 7, 0.352)

    monkeypatch.setattr(_Idle, "started", 0)
    monkeypatch.setattr(spice, "Session", _Idle)
    monkeypatch.setattr(constraints, "_search", searched)
    return done


def _setup():
    return next(item for item in constraints.constraints_of(FLIP_FLOP, liberty.read(kit.tt_liberty(), [FLIP_FLOP]))
                if item.key == ("D", "setup_rising", "rise"))


def _measure(tmp_path, netlist=FLIP_FLOP_NETLIST, **keywords):
    constraint = _setup()
    plan = {(0.25, 0.25): constraint.states, (0.5, 0.5): constraint.states[:1]}
    return constraints.measure(FLIP_FLOP, "fresh", netlist, constraint, plan, tmp_path / "run",
                               records_folder=tmp_path / "records", **keywords)


def test_a_repeated_search_takes_its_record(tmp_path, searches):
    first = _measure(tmp_path)
    assert len(searches) == 3 and _Idle.started == 1
    again = _measure(tmp_path)
    assert len(searches) == 3 and _Idle.started == 1
    assert {key: found.value for key, found in again.items()} == {key: found.value for key, found in first.items()}
    assert all(found.runs == 0 for found in again.values()) and all(found.runs == 7 for found in first.values())


@pytest.mark.parametrize("change", ["netlist", "waveform module", "guess", "timeline", "limit"])
def test_a_changed_search_misses_its_record(tmp_path, searches, monkeypatch, change):
    _measure(tmp_path)
    keywords, netlist = {}, FLIP_FLOP_NETLIST
    if change == "netlist":
        netlist = tmp_path / f"{FLIP_FLOP}.sp"
        netlist.write_text(FLIP_FLOP_NETLIST.read_text() + "* one more line\n")
    elif change == "waveform module":
        monkeypatch.setattr(constraints, "SOURCES", [
            _changed_pulse_module(tmp_path) if path.name == "pulse.py" else path for path in constraints.SOURCES])
    elif change == "guess":
        keywords["guesses"] = {(0.25, 0.25): 0.1485}
    elif change == "timeline":
        keywords["timeline"] = constraints.TIMELINE._replace(window=0.6e-9)
    else:
        keywords["limit"] = 39
    _measure(tmp_path, netlist, **keywords)
    missed = 2 if change == "guess" else 3
    assert len(searches) == 3 + missed


def test_a_search_in_another_checkout_takes_its_record(tmp_path, searches):
    _measure(tmp_path)
    copy = tmp_path / "other" / FLIP_FLOP_NETLIST.name
    copy.parent.mkdir()
    copy.write_text(FLIP_FLOP_NETLIST.read_text())
    _measure(tmp_path, copy)
    assert len(searches) == 3


def test_a_search_record_of_another_shape_is_refused(tmp_path, searches):
    _measure(tmp_path)
    path = next((tmp_path / "records").glob("*/*.json"))
    record = json.loads(path.read_text())
    path.write_text(json.dumps({**record, "result": {"value": 0.1485, "runs": 7}}))
    with pytest.raises(records.RecordError, match="not a search result"):
        _measure(tmp_path)


def test_a_search_record_does_not_depend_on_the_rest_of_its_plan(tmp_path, searches):
    _measure(tmp_path)
    constraint = _setup()
    found = constraints.measure(FLIP_FLOP, "fresh", FLIP_FLOP_NETLIST, constraint,
                                {(0.5, 0.5): constraint.states[:1]}, tmp_path / "alone",
                                records_folder=tmp_path / "records")
    assert len(searches) == 3 and list(found) == [((0.5, 0.5), constraints._state_name(constraint.states[0]))]
