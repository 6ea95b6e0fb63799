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
