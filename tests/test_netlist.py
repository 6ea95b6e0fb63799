from pathlib import Path

import pytest

from jigaged import netlist

ROOT = Path(__file__).resolve().parent.parent


def test_extracted_clkinv_8():
    subckt = netlist.read(ROOT / "build/extracted/sky130_fd_sc_hd__clkinv_8.spice")
    assert subckt.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    polarities = [device.polarity for device in subckt.transistors]
    assert polarities.count("n") == 8 and polarities.count("p") == 12
    assert all(device.param("l") == pytest.approx(0.15) for device in subckt.transistors)


def test_garbled_netlists_fail(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(netlist.NetlistError, match=".ends"):
        netlist.read(path)
    path.write_text(".subckt cell A Y VGND\nX0 Y A nokit_device\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="device line"):
        netlist.read(path)
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "none.spice")
