"""Short tests of scripts/pump_probes.py: the terms it lists for a small core, the nutmeg
reduction evaluated by ngspice on node voltages with known answers (the largest picked in both
orders), and a missing core or marker, which must fail."""
import shutil
import subprocess

import pytest

import pump_probes

CORE = """
.subckt pump_core p vss
XN d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XP at1 g s2 w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XC d at1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XD vss w sky130_fd_pr__diode_pw2nd_11v0 area=1
.ends pump_core
"""


def terms(tmp_path):
    f = tmp_path / "core.spice"
    f.write_text(CORE)
    pump_probes.PORTS.clear()
    return pump_probes.probes(str(f))


def test_terms_and_signs(tmp_path):
    t = dict(terms(tmp_path)["terms"])
    # NMOS: body minus node; PMOS: node minus body; diode: anode minus cathode
    assert "0-v(xdut.d)" in t["fwd_max_v"] and "0-v(xdut.s)" in t["fwd_max_v"]
    assert "v(xdut.at1)-v(xdut.w)" in t["fwd_max_v"]
    assert "0-v(xdut.w)" in t["fwd_max_v"]
    assert "v(xdut.w)-0" not in t["fwd_max_v"]
    assert t["vmim_max_v"] == ["abs(v(xdut.d)-v(xdut.at1))"]
    # only the PMOS touches a top (at1): its |Vgs| and |Vgb|
    assert len(t["vgs_top_max_v"]) == 2
    assert "v(vss)" not in " ".join(t["vmin_pump_v"])


def run(tmp_path, wave):
    """The reduction lines on a stand-in core whose nodes are PWL sources."""
    lines = terms(tmp_path)
    src = "\n".join(f"V{n} {n} vss {w}" for n, w in wave.items())
    deck = tmp_path / "t.sp"
    deck.write_text("\n".join([
        "probe test", ".subckt pump_core p vss", src, "Rp p vss 1k", ".ends pump_core",
        "Vss vss 0 0", "xdut p vss pump_core", ".control", "set num_threads=1",
        "tran 10n 3u"] + lines["reduce"] + ["quit", ".endc", ".end"]))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    out = {}
    for line in r.stdout.splitlines():
        p = line.split("=")
        if len(p) == 2 and p[0].strip().endswith("_v"):
            out[p[0].strip()] = float(p[1])
    return out, r.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_known_answers_both_orders(tmp_path):
    base = {"g": "3", "s": "0.5", "s2": "1", "w": "3", "d": "1", "at1": "2"}
    # the NMOS drain dips to -0.4 V at 1 us; the PMOS top rises 0.2 V over its well at 2 us
    a = dict(base, d="pwl(0 1 1u 1 1.1u -0.4 1.2u 1)", at1="pwl(0 2 2u 2 2.1u 3.2 2.2u 2)")
    out, log = run(tmp_path, a)
    assert out["fwd_max_v"] == pytest.approx(0.4, abs=0.01)
    assert out["vmin_pump_v"] == pytest.approx(-0.4, abs=0.01)
    # MIM: d - at1 reaches -1.4 - ... largest |d - at1|: at 1.1 us |-0.4 - 2| = 2.4
    assert out["vmim_max_v"] == pytest.approx(2.4, abs=0.01)
    assert "past the limit: fwd_max_v" in log
    # the other order: the PMOS junction now the larger (0.6 V against 0.1 V)
    b = dict(base, d="pwl(0 1 1u 1 1.1u -0.1 1.2u 1)", at1="pwl(0 2 2u 2 2.1u 3.6 2.2u 2)")
    out, _ = run(tmp_path, b)
    assert out["fwd_max_v"] == pytest.approx(0.6, abs=0.01)
    assert out["vmin_pump_v"] == pytest.approx(-0.1, abs=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_vgs_source_is_lower_terminal(tmp_path):
    # NMOS with drain 5 V, source 0.5 V, gate 3 V: |Vgs| 2.5, not the 2 V to the drain; the
    # PMOS: terminals at1 2 V and s2 1 V, gate 3 V: |Vgs| from the higher (2 V): 1 V
    out, _ = run(tmp_path, {"g": "3", "s": "0.5", "s2": "1", "w": "3", "d": "5", "at1": "2"})
    assert out["vgs_max_v"] == pytest.approx(2.5, abs=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_hv_gate_takes_the_larger_in_both_orders(tmp_path):
    # NMOS gate 3 V, body vss: |Vgb| 3 V against |Vgs| 2.5 V (source 0.5 V): the gate-body term
    out, _ = run(tmp_path, {"g": "3", "s": "0.5", "s2": "1", "w": "3", "d": "5", "at1": "2"})
    assert out["vgs_max_v"] == pytest.approx(2.5, abs=0.01)
    assert out["vgb_max_v"] == pytest.approx(3.0, abs=0.01)
    assert out["hv_gate_v"] == pytest.approx(3.0, abs=0.01)
    # source at -1.5 V: |Vgs| 4.5 V now above |Vgb| 3 V: the gate-source term
    out, _ = run(tmp_path, {"g": "3", "s": "-1.5", "s2": "1", "w": "3", "d": "5", "at1": "2"})
    assert out["vgs_max_v"] == pytest.approx(4.5, abs=0.01)
    assert out["hv_gate_v"] == pytest.approx(4.5, abs=0.01)


def test_missing_core_fails(tmp_path):
    f = tmp_path / "core.spice"
    f.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SystemExit):
        pump_probes.probes(str(f))


def test_missing_marker_fails(tmp_path):
    with pytest.raises(SystemExit):
        pump_probes.replace(["* >>> pump_probes save", "tran 1n 1u"], "save", [], "bench")
