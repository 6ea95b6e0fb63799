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


class _Ends(spice.Session):
    """A session whose first transients end at their stop time; it runs no ngspice."""

    def __init__(self, ended, fault=None):
        self.ended, self.fault, self.stops, self.transients = ended, fault, [], 0
        self.deck = Path("deck.sp")

    def command(self, lines, stop=None):
        self.stops.append(stop)
        if self.fault:
            raise spice.SpiceError(self.fault)
        if len(self.stops) <= self.ended:
            raise spice.EndOfRun(END_OF_RUN.format(stop))
        return "@@result 1"


@pytest.mark.parametrize("ended", [0, 1, 2, 3])
def test_a_transient_is_repeated_up_to_three_times(ended):
    session = _Ends(ended)
    output, stop = session.transient(lambda end: [f"tran 1p {end}"], STOP, 3e-12)
    assert output == "@@result 1"
    assert session.stops == pytest.approx([STOP + attempt * 1e-12 for attempt in range(ended + 1)], abs=1e-24)
    assert stop == session.stops[-1]
    assert session.transients == ended + 1


def test_a_fourth_end_of_run_fails_the_step():
    session = _Ends(4)
    with pytest.raises(spice.EndOfRun):
        session.transient(lambda end: [f"tran 1p {end}"], STOP, 3e-12)
    assert len(session.stops) == 4


def test_another_fault_is_not_repeated():
    session = _Ends(0, fault="deck.sp: Error: measure delay failed")
    with pytest.raises(spice.SpiceError, match="measure delay failed"):
        session.transient(lambda end: [f"tran 1p {end}"], STOP, 3e-12)
    assert len(session.stops) == 1


@pytest.mark.parametrize("ended", [0, 3, 4])
def test_a_batch_deck_is_written_again_with_a_later_stop(tmp_path, monkeypatch, ended):
    written, runs = [], []

    def write_deck(stop):
        written.append(stop)
        return tmp_path / "deck.sp"

    def run(deck, folder, stop):
        runs.append(stop)
        if len(runs) <= ended:
            raise spice.EndOfRun(END_OF_RUN.format(stop))
        return "log"

    monkeypatch.setattr(spice, "run", run)
    if ended > spice.REPEATS:
        with pytest.raises(spice.EndOfRun):
            spice.run_transient(write_deck, STOP, 3e-12, tmp_path)
    else:
        assert spice.run_transient(write_deck, STOP, 3e-12, tmp_path) == ("log", written[-1])
    assert written == runs == pytest.approx([STOP + attempt * 1e-12 for attempt in range(min(ended, 3) + 1)],
                                            abs=1e-24)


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
