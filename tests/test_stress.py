"""Short tests of scripts/stress.py: the listing reader, the device classes, the rating
expressions (evaluated by ngspice on waveforms with known answers) and the worst-value pick."""
import os
import shutil
import subprocess

import pytest

import deck
import stress

LISTING = """
  3220 : m.xdut.xp.msky130_fd_pr__pfet_g5v0d10v5 y a vdd vdd xi.xmp:phv_model l= 5e-01
  2616 : m.xdut.xn.msky130_fd_pr__nfet_g5v0d10v5 y a 0 0 xi.xmn:nhv_model l= 5e-01
  4098 : c.xdut.xc.c1 y 0 c= 2.3e-13
  4099 : c.xdut.cw_y y 0 c= 1e-14
  3854 : d.xdut.xd.dsky130_fd_pr__diode_pd2nw_11v0 0 y xi.xd:pdiode_h area= 1
  3855 : d.xdut.xw.dsky130_fd_pr__model__parasitic__diode_pw2dn pw dnw xi.xw:diodeint area= 1
  2390 : m.xl.x0.msky130_fd_pr__nfet_01v8 0 a qq 0 xl.x0:nshort_model l= 1.5e-01
  7801 : vdd vdd 0 2.7
"""
NETLIST = """
.subckt blk a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xc y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
xdut a y vdd 0 blk
"""


def test_listing_and_classes():
    devs = stress.parse_listing(LISTING)
    assert len(devs) == 7
    types = stress.subckt_types(NETLIST)
    assert stress.instance_type("xdut.xc", types) == "sky130_fd_pr__cap_mim_m3_1"
    hv, lv, mim, kd, wd = stress.classify(devs, types)
    assert [(p.split(".")[1], pol) for p, _, pol in hv] == [("xp", "p"), ("xn", "n")]
    assert len(lv) == 1 and lv[0][1] == ["0", "a", "qq", "0"]
    # the MIM is found through its instance type; a wire-load capacitor is not a MIM
    assert [p for p, _ in mim] == ["xdut.xc.c1"]
    assert kd[0][2] == 11.0 and kd[0][1] == ["0", "y"]
    assert len(wd) == 1


def test_garbled_listing_fails():
    with pytest.raises(ValueError, match="garbled"):
        stress.parse_listing("  12 : m.x1.msky130_fd_pr__nfet_g5v0d10v5 d g\n")
    devs = stress.parse_listing("  12 : m.x1.mfoo d g s b nmos\n")
    with pytest.raises(ValueError, match="unknown kind"):
        stress.classify(devs, {})


def test_worst_picks_in_both_orders():
    labels = [("a", "gate", ""), ("b", "gate", ""), ("c", "diode:11.0", ""),
              ("d", "diode:5.5", "")]
    fig, _ = stress.worst([3.0, 4.5, 7.0, 1.0], labels)
    assert fig["hv_gate_v"] == 4.5
    assert fig["diode_margin_v"] == pytest.approx(4.0)          # 11.0 - 7.0 < 5.5 - 1.0
    fig2, _ = stress.worst([4.5, 3.0, 1.0, 7.0], labels)
    assert fig2["hv_gate_v"] == 4.5
    assert fig2["diode_margin_v"] == pytest.approx(-1.5)        # 5.5 - 7.0: over its rating
    with pytest.raises(ValueError):
        stress.worst([1.0], labels)


def test_results_must_be_complete():
    assert stress.parse_results("R s0 1.5\nR s1 2\n", 2) == [1.5, 2.0]
    with pytest.raises(ValueError, match="missing"):
        stress.parse_results("R s0 1.5\n", 2)
    with pytest.raises(ValueError):
        stress.parse_results("R s0 abc\nR s1 2\n", 2)


def ngspice_eval(tmp_path, label_exprs, sources):
    """Evaluate the rating expressions on PWL node voltages with ngspice (no devices)."""
    lines = ["* rating expressions", *sources, ".tran 10n 4u", ".control", "run"]
    for i, (_, _, e) in enumerate(label_exprs):
        lines += [f"let s{i} = vecmax({e})", f"echo R s{i} $&s{i}"]
    lines += ["quit", ".endc", ".end"]
    deck = tmp_path / "e.sp"
    deck.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return stress.parse_results(r.stdout, len(label_exprs))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_expressions_known_answers(tmp_path):
    # NMOS: drain 7 V, source 0, gate 3 V: |Vgs| = 3 (not the 4 V gate-drain), |Vds| = 7.
    # Then the channel terminals swap (drain falls at 2 us, source rises at 2.5 us): the
    # source is still the lower one. Body at -1 V: |Vgb| = 4, |Vdb| (higher terminal) = 8.
    src = ["vd d 0 pwl(0 7 2u 7 2.01u 0)", "vs s 0 pwl(0 0 2.5u 0 2.51u 7)", "vg g 0 3",
           "vb b 0 -1",
           # PMOS: terminals at 7 and 2 V swapping the same way, gate 4 V, body 8 V:
           # source = higher (7 V): |Vgs| = 3 (not the 2 V to the lower one); |Vgb| = 4;
           # drain = lower terminal: |Vdb| = 6 (8 - 2); |Vds| = 5
           "vpd pd 0 pwl(0 7 2u 7 2.01u 2)", "vps ps 0 pwl(0 2 2.5u 2 2.51u 7)", "vpg pg 0 4",
           "vpb pb 0 8", "va a 0 0", "vc c 0 pwl(0 0 1u 9 4u 9)"]
    hv = [("mn", ["d", "g", "s", "b"], "n"), ("mp", ["pd", "pg", "ps", "pb"], "p")]
    kd = [("dk", ["a", "c"], 11.0)]
    mim = [("cm", ["c", "a"])]
    labels = stress.exprs(hv, [], mim, kd, [])
    vals = ngspice_eval(tmp_path, labels, src)
    got = dict()
    for (p, cls, _), x in zip(labels, vals):
        got.setdefault((p, cls), []).append(x)
    assert got[("mn", "gate")] == pytest.approx([3.0, 4.0], abs=1e-3)
    assert got[("mn", "drain")] == pytest.approx([7.0, 8.0], abs=1e-3)
    assert got[("mp", "gate")] == pytest.approx([3.0, 4.0], abs=1e-3)
    assert got[("mp", "drain")] == pytest.approx([5.0, 6.0], abs=1e-3)
    fig, _ = stress.worst(vals, labels)
    assert fig["diode_margin_v"] == pytest.approx(2.0, abs=1e-3)    # 11 - 9 V reverse
    assert fig["mim_v"] == pytest.approx(9.0, abs=1e-3)


def test_kit_cells_needed_and_missing_cell(tmp_path, monkeypatch):
    bench = "xb a 0 0 v v y sky130_fd_sc_hd__buf_2\nxi a 0 0 v v z sky130_fd_sc_hd__inv_1\n"
    netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    assert stress.kit_cells_needed(bench, netlist) == ["sky130_fd_sc_hd__buf_2"]
    lib = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    lib.mkdir(parents=True)
    (lib / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d e\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "X0 a b c d e" in stress.kit_cell_text(["sky130_fd_sc_hd__buf_2"])
    with pytest.raises(ValueError, match="not found"):
        stress.kit_cell_text(["sky130_fd_sc_hd__nonesuch_1"])


def test_tran_stop_reads_units():
    assert deck.tran_stop(".tran 20n 1.25m 0 100n\n") == pytest.approx(1.25e-3)
    assert deck.tran_stop("* x\n.TRAN 1n 5u\n") == pytest.approx(5e-6)
    assert deck.tran_stop(".tran 1n 2e-3\n") == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        deck.tran_stop("* no analysis\n")
    with pytest.raises(ValueError):
        deck.tran_stop(".tran 1n 5x7u\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_junction_forward_and_pump_minimum(tmp_path):
    # NMOS with its body at 0 and terminals at 3 V and -0.4 V (then swapped): forward 0.4 V,
    # not 3 V the other way. PMOS with body 3 V, terminals 2 V and 3.5 V: forward 0.5 V. A
    # well diode (anode p-well) forward 0.2 V. The PMOS sits in the pump core: its lowest node
    # is 2 V, while the NMOS (outside the core) reaches -0.4 V and must not count.
    src = ["vd d 0 pwl(0 3 2u 3 2.01u -0.4)", "vs s 0 pwl(0 -0.4 2u -0.4 2.01u 3)", "vg g 0 1",
           "vb b 0 0", "vpd pd 0 2", "vps ps 0 pwl(0 3 1u 3 1.01u 3.5)", "vpg pg 0 2",
           "vpb pb 0 3", "vw w 0 0.2", "vn n 0 0"]
    hv = [("xdut.xn.m", ["d", "g", "s", "b"], "n"),
          ("xdut.xch.xpump.m", ["pd", "pg", "ps", "pb"], "p")]
    labels = stress.exprs(hv, [], [], [], [("xdut.xw.d", ["w", "n"])])
    vals = ngspice_eval(tmp_path, labels, src)
    fig, _ = stress.worst(vals, labels)
    assert fig["junction_fwd_v"] == pytest.approx(0.5, abs=1e-3)
    assert fig["vmin_pump_v"] == pytest.approx(2.0, abs=1e-3)
    assert fig["well_fwd_v"] == pytest.approx(0.2, abs=1e-3)


def test_pump_minimum_picks_lowest_in_both_orders():
    labels = [("a", "nodemin", ""), ("b", "nodemin", "")]
    assert stress.worst([0.3, -1.0], labels)[0]["vmin_pump_v"] == pytest.approx(-0.3)
    assert stress.worst([-1.0, 0.3], labels)[0]["vmin_pump_v"] == pytest.approx(-0.3)
