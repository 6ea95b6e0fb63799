import csv
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from jigaged import cli, eta, model, netlist, profile, shift, spread

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "profiles" / "default.toml"
CASES = ROOT / "tests" / "cases" / "shift"
CELL = "sky130_fd_sc_hd__o2bb2ai_1"
HEADER = "transistor,model,polarity,w,l,nbti_duty,hca_duty"
ROWS = [
    "X0,sky130_fd_pr__pfet_01v8_hvt,p,1,0.15,0.7,0.0",
    "X2,sky130_fd_pr__nfet_01v8,n,0.65,0.15,0.4,0.05",
    "X6,sky130_fd_pr__pfet_01v8_hvt,p,1,0.15,0.0,0.3",
    "X7,sky130_fd_pr__pfet_01v8_hvt,p,1,0.15,0.005,0.3",
]


def stress(folder, rows=ROWS, header=HEADER):
    path = folder / "stress" / f"{CELL}.csv"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def run(folder, corner, eta_table=CASES / "eta.csv"):
    path = shift.write(DEFAULT, ["o2bb2ai_1"], folder / "stress", CASES, eta_table, folder / "shift", corner)
    with open(path, newline="") as handle:
        return {row["transistor"]: row for row in csv.DictReader(handle)}


def test_mechanism_follows_polarity(tmp_path):
    stress(tmp_path)
    rows = run(tmp_path, "eol_median")
    assert list(rows) == ["X0", "X2", "X6", "X7"]
    assert (rows["X0"]["mechanism"], float(rows["X0"]["duty"])) == ("nbti", 0.7)
    assert (rows["X2"]["mechanism"], float(rows["X2"]["duty"])) == ("hca", 0.05)
    assert (rows["X6"]["mechanism"], float(rows["X6"]["duty"])) == ("nbti", 0.0)
    assert {row["cell"] for row in rows.values()} == {CELL}


def test_fresh_has_no_table(tmp_path):
    stress(tmp_path)
    with pytest.raises(shift.ShiftError, match="'fresh' has no shift table"):
        run(tmp_path, "fresh")


def test_median_is_the_model(tmp_path):
    stress(tmp_path)
    rows = run(tmp_path, "eol_median")
    mission = profile.load(DEFAULT)
    nbti = model.mean_shift(mission, "nbti", "01v8", 0.7) * 1e3
    hca = model.mean_shift(mission, "hca", "01v8", 0.05) * 1e3
    assert nbti > 0 and hca > 0
    assert float(rows["X0"]["shift_mv"]) == pytest.approx(nbti, abs=1e-6)
    assert float(rows["X2"]["shift_mv"]) == pytest.approx(hca, abs=1e-6)
    assert float(rows["X6"]["shift_mv"]) == 0.0
    for row in rows.values():
        assert row["shift_mv"] == row["mean_mv"]


def test_high_lies_above_the_mean(tmp_path):
    stress(tmp_path)
    rows = run(tmp_path, "eol_high")
    for row in rows.values():
        assert float(row["shift_mv"]) > float(row["mean_mv"]) > 0 or row["transistor"] == "X6"

    # X6 and X7 are one device of two fingers, at the merged geometry's eta
    assert rows["X6"]["device"] == rows["X7"]["device"] == "X6"
    assert rows["X6"]["mult"] == rows["X7"]["mult"] == "2"
    assert rows["X6"]["shift_mv"] == rows["X7"]["shift_mv"]
    assert float(rows["X6"]["eta_mv"]) == 0.5
    mean = (float(rows["X6"]["mean_mv"]) + float(rows["X7"]["mean_mv"])) / 2
    assert float(rows["X7"]["defects"]) == pytest.approx(mean / 0.5, rel=1e-5)
    high = spread.percentile(mean / 0.5, 0.5, 99.865)
    assert float(rows["X6"]["shift_mv"]) == pytest.approx(high, abs=1e-6)


def test_no_mismatch_takes_the_mean(tmp_path):
    stress(tmp_path)
    rows = run(tmp_path, "eol_high", CASES / "eta_no_mismatch.csv")
    assert rows["X2"]["shift_mv"] == rows["X2"]["mean_mv"]
    assert (rows["X2"]["eta_mv"], rows["X2"]["defects"]) == ("", "inf")
    assert float(rows["X0"]["shift_mv"]) > float(rows["X0"]["mean_mv"])


def test_missing_eta_stops_the_step(tmp_path):
    stress(tmp_path)
    with pytest.raises(shift.ShiftError, match=r"o2bb2ai_1 X6\+X7: .* no eta for pfet_01v8_hvt w=1 l=0.15 mult=2"):
        run(tmp_path, "eol_median", CASES / "eta_no_merged.csv")
    assert not (tmp_path / "shift" / "eol_median.csv").exists()


@pytest.mark.parametrize("duty, devices", [(0.0099, [["X6", "X7"]]), (0.0101, [["X6"], ["X7"]])])
def test_duty_window(duty, devices):
    rows = [{"transistor": name, "model": "sky130_fd_pr__pfet_01v8_hvt", "duty": value}
            for name, value in (("X6", 0.2), ("X7", 0.2 + duty))]
    for order in (rows, rows[::-1]):
        merged = shift.merge(netlist.read(CASES / f"{CELL}.spice"), order)
        assert sorted(sorted(row["transistor"] for row in members) for _, members in merged) == devices


def test_merge_refuses_a_stranger():
    rows = [{"transistor": "X9", "model": "sky130_fd_pr__pfet_01v8_hvt", "duty": 0.5}]
    with pytest.raises(shift.ShiftError, match="X9 is in the stress table and not in the netlist"):
        shift.merge(netlist.read(CASES / f"{CELL}.spice"), rows)
    rows = [{"transistor": "X2", "model": "sky130_fd_pr__nfet_01v8_lvt", "duty": 0.5}]
    with pytest.raises(shift.ShiftError, match="X2 is sky130_fd_pr__nfet_01v8 in the netlist"):
        shift.merge(netlist.read(CASES / f"{CELL}.spice"), rows)


def test_clkinv_8_fingers_merge():
    cell = "sky130_fd_sc_hd__clkinv_8"
    rows = [{**row, "duty": shift.ageing(row)[1]} for row in shift.read_stress(ROOT / "build/stress" / f"{cell}.csv")]
    merged = shift.merge(netlist.read(ROOT / "build/extracted" / f"{cell}.spice", cell), rows)
    counts = sorted((key[0], len(members)) for key, members in merged)
    assert counts == [("sky130_fd_pr__nfet_01v8", 8), ("sky130_fd_pr__pfet_01v8_hvt", 12)]


def compound_percentile(n, eta_mv, percent, points=2 ** 21):
    """Percentile of a Poisson sum of exponential shifts by discrete convolution (FFT of the bin masses)."""
    top = n * eta_mv + 12 * math.sqrt(2 * n) * eta_mv + 40 * eta_mv
    step = top / points
    edges = np.arange(points + 1) * step
    masses = -np.diff(np.exp(-edges / eta_mv))
    compound = np.fft.irfft(np.exp(n * (np.fft.rfft(masses, 2 * points) - 1)), 2 * points)[:points]
    below = np.cumsum(compound)
    index = int(np.searchsorted(below, percent / 100))
    return (index + 0.5) * step


def test_merged_pfet_of_clkinv_8_by_convolution(tmp_path):
    rows = shift.table(profile.load(DEFAULT), ["clkinv_8"], ROOT / "build/stress", ROOT / "build/extracted",
                       ROOT / "reports/eta.csv", "eol_high")
    pfets = [row for row in rows if row["model"] == "sky130_fd_pr__pfet_01v8_hvt"]
    assert len({row["shift_mv"] for row in pfets}) == 1 and pfets[0]["mult"] == 12
    table = eta.read_table(ROOT / "reports/eta.csv")
    assert pfets[0]["eta_mv"] == table["pfet_01v8_hvt", 1.0, 0.15, 12]["eta_mv"]
    mean = sum(row["mean_mv"] for row in pfets) / len(pfets)
    n = mean / pfets[0]["eta_mv"]
    assert pfets[0]["defects"] == pytest.approx(n, rel=1e-12)
    convolved = compound_percentile(n, pfets[0]["eta_mv"], 99.865)
    print(f"merged pFET of clkinv_8: N = {n:.2f}, eta = {pfets[0]['eta_mv']} mV, mean {mean:.3f} mV, "
          f"99.865% {pfets[0]['shift_mv']:.3f} mV by the series, {convolved:.3f} mV by convolution")
    assert pfets[0]["shift_mv"] == pytest.approx(convolved, rel=0.01)


def test_convolution_at_one_defect():
    # one defect on average: P(X > x) = sum over k of Pois(k) P(Gamma(k) > x), hand value from the series
    assert compound_percentile(1.0, 1.0, 99.865) == pytest.approx(spread.percentile(1.0, 1.0, 99.865), rel=1e-3)


@pytest.mark.parametrize("rows, header, where, words", [
    (ROWS, HEADER.replace(",hca_duty", ""), 1, "hca_duty"),
    (ROWS[:1] + ["X2,sky130_fd_pr__nfet_01v8,n,0.65,0.15,0.4,high"], HEADER, 3, "hca_duty"),
    (ROWS[:2] + ["X6,sky130_fd_pr__pfet_01v8_hvt,p,1,0.15,1.01,0.3"], HEADER, 4, "nbti_duty"),
    (["X0,sky130_fd_pr__pfet_01v8_hvt,x,1,0.15,0.7,0.0"] + ROWS[1:], HEADER, 2, "polarity"),
])
def test_garbled_stress_refused(tmp_path, rows, header, where, words):
    path = stress(tmp_path, rows, header)
    with pytest.raises(shift.ShiftError, match=re.escape(f"{path}:{where}: ") + ".*" + words):
        run(tmp_path, "eol_median")
    assert not (tmp_path / "shift" / "eol_median.csv").exists()


def test_missing_stress_refused(tmp_path):
    with pytest.raises(shift.ShiftError, match=re.escape(str(tmp_path / "stress" / f"{CELL}.csv"))):
        run(tmp_path, "eol_median")


# provenance

def test_provenance_names_the_mission(tmp_path):
    shift.write_provenance(DEFAULT, ROOT / "reports/eta.csv", tmp_path)
    record = shift.read_provenance(tmp_path, DEFAULT)
    assert record["profile_sha256"] == shift.sha256(DEFAULT)
    lines = shift.header(record, "eol_high")
    assert lines[0] == ("corner eol_high: each transistor carries the 99.865th percentile of its own end-of-life "
                        "defect distribution, parallel fingers merged")
    assert f"sha256 {shift.sha256(DEFAULT)}" in lines[1]
    assert lines[2:4] == ["lifetime 87600 h at 105 C, 01v8 at 1.8 V", "phase burn-in: 48 h at 125 C, 01v8 at 1.98 V"]
    assert lines[5].startswith("eta table generated by `make eta`")
    assert shift.header(record, "eol_median")[0].endswith("the mean of its defect distribution")
    assert shift.header(record, "fresh") == ["corner fresh: no threshold shift"]


def test_other_profile_refused(tmp_path):
    shift.write_provenance(DEFAULT, ROOT / "reports/eta.csv", tmp_path)
    other = tmp_path / "other.toml"
    other.write_text(DEFAULT.read_text().replace("lifetime_h = 87600", "lifetime_h = 87601"))
    with pytest.raises(shift.ShiftError, match="holds shifts from .*default.toml .* not from .*other.toml"):
        shift.read_provenance(tmp_path, other)
    with pytest.raises(shift.ShiftError, match="no such profile"):
        shift.read_provenance(tmp_path, tmp_path / "none.toml")


def test_garbled_provenance_refused(tmp_path):
    with pytest.raises(shift.ShiftError, match="no record of the profile"):
        shift.read_provenance(tmp_path, DEFAULT)
    path = shift.write_provenance(DEFAULT, ROOT / "reports/eta.csv", tmp_path)
    record = json.loads(path.read_text())
    del record["eta_sha256"]
    path.write_text(json.dumps(record))
    with pytest.raises(shift.ShiftError, match="missing eta_sha256"):
        shift.read_provenance(tmp_path, DEFAULT)
    path.write_text(path.read_text()[:-3])
    with pytest.raises(shift.ShiftError, match=re.escape(str(path))):
        shift.read_provenance(tmp_path, DEFAULT)


def test_every_stressed_device_above_its_mean():
    cells = sorted(path.stem for path in (ROOT / "build/stress").glob("*.csv"))
    assert len(cells) == 6
    mission = profile.load(DEFAULT)
    arguments = (cells, ROOT / "build/stress", ROOT / "build/extracted", ROOT / "reports/eta.csv")
    median = shift.table(mission, *arguments, "eol_median")
    high = shift.table(mission, *arguments, "eol_high")
    nbti = [row for row in median if row["mechanism"] == "nbti"]
    hca = [row for row in median if row["mechanism"] == "hca"]
    for rows, mechanism in ((nbti, "nbti"), (hca, "hca")):
        means = model.mean_shift(mission, mechanism, "01v8", [row["duty"] for row in rows]) * 1e3
        assert [row["shift_mv"] for row in rows] == pytest.approx(list(means), rel=1e-12)
    for low, top in zip(median, high):
        assert (low["cell"], low["transistor"]) == (top["cell"], top["transistor"])
        if low["shift_mv"] > 0:
            assert top["shift_mv"] > low["shift_mv"], f"{low['cell']} {low['transistor']}"


def test_characterise_refuses_another_profile(tmp_path, capsys):
    shift.write_provenance(DEFAULT, ROOT / "reports/eta.csv", tmp_path / "shift")
    other = tmp_path / "other.toml"
    other.write_text(DEFAULT.read_text().replace("high_percentile = 99.865", "high_percentile = 99.9"))
    status = cli.main(["characterise", "--corners", "fresh", "eol_high", "--profile", str(other),
                       "--shifts", str(tmp_path / "shift"), "--out", str(tmp_path / "lib"),
                       "--run", str(tmp_path / "run")])
    assert status == 1
    assert "not from" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists() and not (tmp_path / "run").exists()
