import tomllib
from pathlib import Path

from jigaged import age, characterise, shift

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__o2bb2ai_1"
PROFILE = ROOT / "tests/cases/profiles/nbti_only.toml"
SLEW_NS = 0.01
LOAD_PF = 0.0094


def _entries(cell, netlist_path, folder):
    arc = next(arc for arc in cell.arcs if arc.pin == "B1")
    ids = [characterise.arc_id(arc, state, edge, SLEW_NS, LOAD_PF) for state, _ in arc.states
           for edge in ("rise", "fall")]
    measured = characterise.run_jobs([(cell, "sense", netlist_path, ids, folder)], 1)[0][0]
    return {edge: characterise.entry(cell, measured, arc, edge, SLEW_NS, LOAD_PF)[0] for edge in ("rise", "fall")}


def test_nbti_slows_the_single_stage_rise(tmp_path):
    # the sense check stands on the default workload's duties
    default = tomllib.loads((ROOT / "profiles/default.toml").read_text())["workload"]
    assert tomllib.loads(PROFILE.read_text())["workload"] == default

    table = shift.write(PROFILE, [CELL], ROOT / "build/stress", ROOT / "build/extracted", ROOT / "reports/eta.csv",
                        tmp_path, "eol_median")
    aged = age.write(ROOT / "build/extracted", table, tmp_path / "netlists", "eol_median", [CELL])[0]
    extracted = ROOT / "build/extracted" / f"{CELL}.spice"

    cell = characterise.read_cell(CELL, extracted)
    fresh = _entries(cell, extracted, tmp_path / "fresh")
    aged = _entries(cell, aged, tmp_path / "aged")
    rise = aged["rise"] / fresh["rise"] - 1
    fall = aged["fall"] / fresh["fall"] - 1
    print(f"B1 to Y at {SLEW_NS} ns, {LOAD_PF * 1e3} fF: rise {rise:+.1%}, fall {fall:+.1%}")
    assert rise > 0.10, f"NBTI sense check: B1 to Y rise slowed by {rise:+.1%}, which must exceed +10%"
    assert abs(fall) < 0.05, f"NBTI sense check: B1 to Y fall moved by {fall:+.1%}, which must stay within 5%"
