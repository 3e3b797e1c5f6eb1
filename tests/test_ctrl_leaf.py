"""Short tests of scripts/ctrl_leaf.py (controller leaf from the CDL and extracted kit cells)."""
import ctrl_leaf

CDL = """* CDL
.SUBCKT ctrl_x VGND VPWR a y
X1 a VGND VGND VPWR VPWR m sky130_fd_sc_hd__inv_1
X2 m VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1
.ENDS
"""
EXT = """* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A Y 0.05f
.ends
"""


def run(tmp_path, cdl=CDL, ext=EXT):
    (tmp_path / "x.cdl").write_text(cdl)
    d = tmp_path / "ext"
    d.mkdir()
    if ext is not None:
        (d / "sky130_fd_sc_hd__inv_1.spice").write_text(ext)
    out = tmp_path / "out.spice"
    rc = ctrl_leaf.main(["x", str(tmp_path / "x.cdl"), str(d), str(out)])
    return rc, (out.read_text() if out.exists() else "")


def test_known_answer(tmp_path):
    rc, text = run(tmp_path)
    assert rc == 0
    assert text.count(".subckt sc_ext__inv_1 A VGND VNB VPB VPWR Y") == 1
    # both instances refer to the extracted cell, none to the kit's own view
    assert text.count("sc_ext__inv_1\n") == 2
    assert "sky130_fd_sc_hd__inv_1\n" not in text
    assert "ad=0.169" in text and "C0 A Y 0.05f" in text


def test_swapped_ports_fail(tmp_path):
    rc, _ = run(tmp_path, ext=EXT.replace("A VGND VNB VPB VPWR Y", "Y VGND VNB VPB VPWR A"))
    assert rc == 1


def test_missing_cell_fails(tmp_path):
    rc, _ = run(tmp_path, ext=None)
    assert rc == 1


def test_garbled_cell_fails(tmp_path):
    rc, _ = run(tmp_path, ext="* nothing here\n")
    assert rc == 1


def test_rename(tmp_path):
    (tmp_path / "x.cdl").write_text(CDL.replace(".ENDS\n", ".ENDS ctrl_x\n"))
    d = tmp_path / "ext"
    d.mkdir()
    (d / "sky130_fd_sc_hd__inv_1.spice").write_text(EXT)
    out = tmp_path / "out.spice"
    assert ctrl_leaf.main(["x", str(tmp_path / "x.cdl"), str(d), str(out), "ctrl_x_sc"]) == 0
    text = out.read_text()
    assert ".SUBCKT ctrl_x_sc VGND VPWR a y" in text and ".ENDS ctrl_x_sc" in text
    assert "ctrl_x " not in text
