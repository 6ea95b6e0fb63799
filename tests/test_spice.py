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
