from pathlib import Path

import pytest

from jigaged import kit, spice

DIVIDER = """* divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 1k
.control
op
echo "out $&v(out)" > values.txt
quit
.endc
.end
"""


def test_a_clean_run(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    spice.run(deck)
    assert spice.results(tmp_path / "values.txt", ["volts"])["out"]["volts"] == pytest.approx(0.9)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_a_failed_measure_voids_the_run(tmp_path):
    deck = tmp_path / "measure.sp"
    deck.write_text(DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran late when v(out)=2.0\n"))
    with pytest.raises(spice.SpiceError, match="measure.sp"):
        spice.run(deck)


def test_a_source_warning_voids_the_run(tmp_path):
    deck = tmp_path / "pwl.sp"
    deck.write_text(DIVIDER.replace("v1 in 0 1.8", "v1 in 0 pwl(0 0 1n 1.8 1n 0 0.5n 1.8)")
                    .replace("op\n", "tran 0.1n 2n\n"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck)


def test_an_unknown_device_voids_the_run(tmp_path):
    deck = tmp_path / "model.sp"
    deck.write_text(DIVIDER.replace("r2 out 0 1k", "x2 out 0 nokit_resistor"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck)


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("out 0.9 1.0\n")
    with pytest.raises(spice.SpiceError, match="expected 2 words"):
        spice.results(path, ["volts"])
    path.write_text("out zero\n")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.results(path, ["volts"])
    path.write_text("out nan\n")
    with pytest.raises(spice.SpiceError, match="not a finite number"):
        spice.results(path, ["volts"])
    with pytest.raises(spice.SpiceError, match="no results"):
        spice.results(tmp_path / "none.txt", ["volts"])


def test_a_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(kit.KitError, match="ngspice"):
        kit.tool("ngspice")


def test_a_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_library()


FIXTURES = Path(__file__).resolve().parent / "fixtures" / "spice"


def test_transient_op_after_failed_stepping_is_kept():
    # excerpt of an ngspice 45 log of o2bb2ai_1 at eol_high
    text = (FIXTURES / "transient_op.txt").read_text()
    assert "source stepping failed" in text
    assert spice.faults(text) == []


@pytest.mark.parametrize("change, first", [
    (("Note: Transient op finished successfully\n", ""), "Warning: Dynamic gmin stepping failed"),
    (("Note: Transient op finished successfully\n", "Warning: Transient op failed\n"),
     "Warning: Dynamic gmin stepping failed"),
    (("charge              =  -4.23818e-15", "Warning: v1: no DC value, transient time 0 value used"),
     "Warning: v1: no DC value, transient time 0 value used"),
])
def test_other_op_faults_void_the_run(change, first):
    text = (FIXTURES / "transient_op.txt").read_text().replace(*change)
    assert spice.faults(text)[0].startswith(first)


def test_stepping_failure_at_the_end_voids_the_run():
    text = (FIXTURES / "transient_op.txt").read_text().split("Note: Transient op started")[0]
    assert spice.faults(text) == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                                  "Warning: source stepping failed"]


# end-of-run stops

STOP = 6.601e-9
END_OF_RUN = f'doAnalyses: TRAN:  Timestep too small; time = {{:.6e}}, timestep = 2.5e-24: trouble with node "vsce#branch"'
ABORTED = "tran simulation(s) aborted"


@pytest.mark.parametrize("stop, at", [
    (1.7310739833333334e-09, True),
    (1.731074999e-09, True),
    (1.731075001e-09, False),
    (1.731065001e-09, True),
    (1.731064999e-09, False),
])
def test_a_time_printed_to_six_digits_is_at_the_stop_within_half_its_last_digit(stop, at):
    # a mux2i_2 point at eol_high of the make library run ended so, at its stop of 1.7310739833 ns
    line = 'doAnalyses: TRAN:  Timestep too small; time = 1.73107e-09, timestep = 1.08192e-23: trouble with node "vs#branch"'
    assert spice.at_stop(line, stop) is at


@pytest.mark.parametrize("printed, stop, at", [
    ("1e-09", 1.000004e-09, True),
    ("1e-09", 1.000006e-09, False),
    ("8e-06", 8.192e-06, False),
    ("8.192e-06", 8.192008e-06, True),
    ("8.192e-06", 8.1920083e-06, False),
])
def test_a_time_that_lost_its_trailing_zeros_keeps_six_digits(printed, stop, at):
    line = f"doAnalyses: TRAN:  Timestep too small; time = {printed}, timestep = 1e-23: trouble with node \"a\""
    assert spice.at_stop(line, stop) is at


def test_a_timestep_stop_at_the_stop_time_and_just_before_it():
    assert spice.at_stop(END_OF_RUN.format(STOP), STOP)
    assert spice.at_stop(END_OF_RUN.format(STOP * (1 - 0.9e-6)), STOP)
    assert not spice.at_stop(END_OF_RUN.format(STOP * (1 - 1.1e-6)), STOP)
    assert not spice.at_stop(END_OF_RUN.format(6.5e-9), STOP)
    assert not spice.at_stop("Warning : voltage source v1 has non-increasing PWL time points.", STOP)


@pytest.mark.parametrize("lines, ended", [
    ([END_OF_RUN.format(STOP), ABORTED], True),
    ([ABORTED, END_OF_RUN.format(STOP)], True),
    ([END_OF_RUN.format(STOP * 0.99), ABORTED], False),
    ([ABORTED], False),
    ([END_OF_RUN.format(STOP), ABORTED, "Error: measure delay failed"], False),
])
def test_only_a_stop_at_the_stop_time_ends_a_run(lines, ended):
    assert spice.faults("\n".join(lines)) == lines
    assert spice.ended_at_stop(lines, STOP) is ended
    assert not spice.ended_at_stop(lines, None)


@pytest.mark.parametrize("lines, mid", [
    ([END_OF_RUN.format(6e-9), ABORTED], True),
    ([ABORTED, END_OF_RUN.format(STOP * (1 - 1.1e-6))], True),
    ([END_OF_RUN.format(STOP), ABORTED], False),
    ([END_OF_RUN.format(STOP * 1.01), ABORTED], False),
    ([END_OF_RUN.format(6e-9), END_OF_RUN.format(6.1e-9), ABORTED], False),
    ([END_OF_RUN.format(6e-9), ABORTED, "Error: measure delay failed"], False),
    ([ABORTED], False),
])
def test_only_one_stop_before_the_stop_time_stops_a_run_mid_way(lines, mid):
    assert spice.stopped_mid_run(lines, STOP) is mid
    assert not spice.stopped_mid_run(lines, None)


class _Ends(spice.Session):
    """A session whose first transients stop with a timestep too small, at the stop time (end) or at 6 ns
    (mid); it runs no ngspice."""

    def __init__(self, kinds, fault=None):
        self.kinds, self.fault, self.runs, self.transients = list(kinds), fault, [], 0
        self.deck = Path("deck.sp")

    def command(self, lines, stop=None):
        self.runs.append((stop, float(lines[0].split()[-1])))
        if self.fault:
            raise spice.SpiceError(self.fault)
        if len(self.runs) <= len(self.kinds):
            kind = self.kinds[len(self.runs) - 1]
            raise spice.EndOfRun(END_OF_RUN.format(stop)) if kind == "end" else spice.MidRun(END_OF_RUN.format(6e-9))
        return "@@result 1"


def _tran(end, step):
    return [f"tran 1p {end} 0 {step}"]


@pytest.mark.parametrize("kinds, runs", [
    ([], [(STOP, 3e-12)]),
    (["end"], [(STOP, 3e-12), (STOP + 1e-12, 3e-12)]),
    (["end", "end", "end"], [(STOP + attempt * 1e-12, 3e-12) for attempt in range(4)]),
    (["mid"], [(STOP, 3e-12), (STOP, 2.85e-12)]),
    (["mid", "mid", "mid"], [(STOP, 3e-12), (STOP, 2.85e-12), (STOP, 2.7075e-12), (STOP, 2.572125e-12)]),
    (["mid", "end"], [(STOP, 3e-12), (STOP, 2.85e-12), (STOP + 0.95e-12, 2.85e-12)]),
    (["end", "mid"], [(STOP, 3e-12), (STOP + 1e-12, 3e-12), (STOP + 1e-12, 2.85e-12)]),
])
def test_a_transient_is_repeated_up_to_three_times(kinds, runs):
    session = _Ends(kinds)
    output, stop = session.transient(_tran, STOP, 3e-12)
    assert output == "@@result 1"
    assert [value for run in session.runs for value in run] == pytest.approx(
        [value for run in runs for value in run], abs=1e-24)
    assert stop == session.runs[-1][0]
    assert session.transients == len(kinds) + 1


@pytest.mark.parametrize("kinds, error", [(["end"] * 4, spice.EndOfRun), (["mid"] * 4, spice.MidRun),
                                          (["end", "mid", "end", "mid"], spice.MidRun)])
def test_a_fourth_stop_fails_the_step(kinds, error):
    session = _Ends(kinds)
    with pytest.raises(error):
        session.transient(_tran, STOP, 3e-12)
    assert len(session.runs) == 4


def test_another_fault_is_not_repeated():
    session = _Ends([], fault="deck.sp: Error: measure delay failed")
    with pytest.raises(spice.SpiceError, match="measure delay failed"):
        session.transient(_tran, STOP, 3e-12)
    assert len(session.runs) == 1


@pytest.mark.parametrize("kinds", [[], ["end"] * 3, ["end"] * 4, ["mid"] * 3, ["mid"] * 4])
def test_a_batch_deck_is_written_again_with_a_later_stop_or_a_shorter_step(tmp_path, monkeypatch, kinds):
    written, runs = [], []

    def write_deck(stop, step):
        written.append((stop, step))
        return tmp_path / "deck.sp"

    def run(deck, folder, stop):
        runs.append(stop)
        if len(runs) <= len(kinds):
            raise (spice.EndOfRun if kinds[len(runs) - 1] == "end" else spice.MidRun)("Timestep too small")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    if len(kinds) > spice.REPEATS:
        with pytest.raises(spice.EndOfRun if kinds[0] == "end" else spice.MidRun):
            spice.run_transient(write_deck, STOP, 3e-12, tmp_path)
    else:
        assert spice.run_transient(write_deck, STOP, 3e-12, tmp_path) == ("log", written[-1][0])
    shown = min(len(kinds), 3) + 1
    if kinds and kinds[0] == "mid":
        wanted = [(STOP, 3e-12 * 0.95 ** attempt) for attempt in range(shown)]
    else:
        wanted = [(STOP + attempt * 1e-12, 3e-12) for attempt in range(shown)]
    assert [value for pair in written for value in pair] == pytest.approx(
        [value for pair in wanted for value in pair], abs=1e-24)
    assert runs == [stop for stop, _ in written]


def test_the_build_step_that_stopped_mid_run_runs_clean_with_a_shorter_step(tmp_path):
    # the deck holds the step of the fresh flip-flop's build that stopped at 6 ns with a 2 ps maximum step
    case = (Path(__file__).parent / "cases/spice/mid_run_stop.sp").read_text()
    netlist = Path(__file__).resolve().parents[1] / "build/netlists/fresh/sky130_fd_sc_hd__sdfxtp_1.sp"
    stop, written = 1.2175e-08, []

    def write_deck(end, step):
        written.append(step)
        deck = tmp_path / f"deck{len(written)}.sp"
        deck.write_text(case.format(header=spice.header(), netlist=netlist, stop=end, step=step))
        return deck

    with pytest.raises(spice.MidRun, match="Timestep too small; time = 6e-09"):
        spice.run(write_deck(stop, 2e-12), tmp_path, stop)
    written.clear()
    _, ran = spice.run_transient(write_deck, stop, 2e-12, tmp_path)
    assert ran == stop and written == pytest.approx([2e-12, 1.9e-12], abs=1e-24)


def test_a_batch_run_that_ends_at_its_stop_raises_end_of_run(tmp_path, monkeypatch):
    # ngspice stands in for a run whose log holds the stop at its stop time
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{END_OF_RUN.format(STOP)}'\necho '{ABORTED}'\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(spice.EndOfRun):
        spice.run(deck, tmp_path, STOP)
    with pytest.raises(spice.SpiceError) as error:
        spice.run(deck, tmp_path, STOP * 1.01)
    assert not isinstance(error.value, spice.EndOfRun)
