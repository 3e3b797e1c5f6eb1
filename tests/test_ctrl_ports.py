"""Short tests of scripts/ctrl_ports.py (generated controller ports against the wiring)."""
import pytest

import ctrl_ports

CDL = """* CDL
.SUBCKT ctrl_ch VGND VPWR ack1 ack2 clk
+ rst_n run
X1 a VGND VGND VPWR VPWR b sky130_fd_sc_hd__inv_1
.ENDS
"""
WIRING = """.subckt top a b
* generated order:
* VGND VPWR ack1 ack2 clk rst_n run
xctl vss vdd a1 a2 ck rn r
+ ctrl_ch
.ends
"""


def test_ports_match(tmp_path, capsys):
    (tmp_path / "c.cdl").write_text(CDL)
    (tmp_path / "w.spice").write_text(WIRING)
    ctrl_ports.main(["x", str(tmp_path / "c.cdl"), "ctrl_ch", str(tmp_path / "w.spice")])
    assert "match (7)" in capsys.readouterr().out


def test_swapped_ports_fail(tmp_path):
    (tmp_path / "c.cdl").write_text(CDL.replace("ack1 ack2", "ack2 ack1"))
    (tmp_path / "w.spice").write_text(WIRING)
    with pytest.raises(SystemExit, match="differ"):
        ctrl_ports.main(["x", str(tmp_path / "c.cdl"), "ctrl_ch", str(tmp_path / "w.spice")])


def test_missing_subckt_or_comment_fails(tmp_path):
    (tmp_path / "c.cdl").write_text("* empty\n")
    (tmp_path / "w.spice").write_text(WIRING)
    with pytest.raises(SystemExit, match="no .SUBCKT"):
        ctrl_ports.main(["x", str(tmp_path / "c.cdl"), "ctrl_ch", str(tmp_path / "w.spice")])
    (tmp_path / "c.cdl").write_text(CDL)
    (tmp_path / "w.spice").write_text(WIRING.replace("* VGND VPWR ack1 ack2 clk rst_n run\n", ""))
    with pytest.raises(SystemExit, match="no port comment"):
        ctrl_ports.main(["x", str(tmp_path / "c.cdl"), "ctrl_ch", str(tmp_path / "w.spice")])
