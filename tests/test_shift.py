import csv
import re
from pathlib import Path

import pytest

from jigaged import model, profile, shift

DEFAULT = Path(__file__).resolve().parents[1] / "profiles" / "default.toml"
CELL = "sky130_fd_sc_hd__o2bb2ai_1"
HEADER = "transistor,model,polarity,w,l,nbti_duty,hca_duty"
ROWS = [
    "X0,sky130_fd_pr__pfet_01v8_hvt,p,1,0.15,0.7,0.0",
    "X2,sky130_fd_pr__nfet_01v8,n,0.65,0.15,0.4,0.05",
    "X6,sky130_fd_pr__pfet_01v8_hvt,p,1,0.15,0.0,0.3",
]


def stress(folder, rows=ROWS, header=HEADER):
    path = folder / "stress" / f"{CELL}.csv"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def run(folder, corner):
    path = shift.write(DEFAULT, ["o2bb2ai_1"], folder / "stress", folder / "shift", corner)
    with open(path, newline="") as handle:
        return {row["transistor"]: row for row in csv.DictReader(handle)}


def test_mechanism_follows_polarity(tmp_path):
    stress(tmp_path)
    rows = run(tmp_path, "eol_median")
    assert list(rows) == ["X0", "X2", "X6"]
    assert (rows["X0"]["mechanism"], float(rows["X0"]["duty"])) == ("nbti", 0.7)
    assert (rows["X2"]["mechanism"], float(rows["X2"]["duty"])) == ("hca", 0.05)
    assert (rows["X6"]["mechanism"], float(rows["X6"]["duty"])) == ("nbti", 0.0)
    assert {row["cell"] for row in rows.values()} == {CELL}


def test_fresh_is_zero(tmp_path):
    stress(tmp_path)
    assert all(float(row["shift_mv"]) == 0.0 for row in run(tmp_path, "fresh").values())


def test_median_is_the_model(tmp_path):
    stress(tmp_path)
    rows = run(tmp_path, "eol_median")
    mission = profile.load(DEFAULT)
    nbti = model.median_shift(mission, "nbti", "01v8", 0.7) * 1e3
    hca = model.median_shift(mission, "hca", "01v8", 0.05) * 1e3
    assert nbti > 0 and hca > 0
    assert float(rows["X0"]["shift_mv"]) == pytest.approx(nbti, abs=1e-6)
    assert float(rows["X2"]["shift_mv"]) == pytest.approx(hca, abs=1e-6)
    assert float(rows["X6"]["shift_mv"]) == 0.0


def test_high_corner_not_built(tmp_path):
    stress(tmp_path)
    with pytest.raises(shift.ShiftError, match="eol_high needs the spread"):
        run(tmp_path, "eol_high")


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
        run(tmp_path, "fresh")
