"""Short tests of scripts/ctrl_cosim.py (co-simulated controller leaves from the gate netlists)."""
import re

import ctrl_cosim

CLK_V = """module ctrl_clk(clk, VPWR, VGND, en, rst_n, hsp);
  input clk;
  inout VPWR;
  inout VGND;
  input en;
  output rst_n;
  output hsp;
endmodule
"""
CLK_CDL = ".SUBCKT ctrl_clk VGND VPWR clk en hsp\n+ rst_n\n.ENDS\n"
CH_V = """module ctrl_ch(clk, VPWR, VGND, reg_hi, t_a);
  input clk;
  inout VPWR;
  inout VGND;
  input reg_hi;
  output t_a;
endmodule
"""
CH_CDL = ".SUBCKT ctrl_ch VGND VPWR clk reg_hi t_a\n.ENDS\n"


def run(tmp_path, clk_v=CLK_V, ch_cdl=CH_CDL, channels=1):
    files = {"clk.v": clk_v, "clk.cdl": CLK_CDL, "ch.v": CH_V, "ch.cdl": ch_cdl}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    out = tmp_path / "out"
    args = ["x", str(out)] + [str(tmp_path / n) for n in ("clk.v", "clk.cdl", "ch.v", "ch.cdl")]
    rc = ctrl_cosim.main(args + ["--channels", str(channels)])
    return rc, out


def test_known_answer(tmp_path):
    rc, out = run(tmp_path)
    assert rc == 0
    clk = (out / "ctrl_clk_cosim.spice").read_text()
    ch = (out / "ctrl_ch_cosim.spice").read_text()
    # the SPICE leaves keep the CDL port order; inputs go through adc, outputs through dac + buf
    assert ".subckt ctrl_clk VGND VPWR clk en hsp rst_n" in clk
    assert "aad_clk [clk en] [dc_clk_clk dc_clk_en] cosim_adc" in clk
    assert "xbuf_hsp da_hsp VGND VGND VPWR VPWR hsp sky130_fd_sc_hd__buf_2" in clk
    assert ".subckt ctrl_ch VGND VPWR clk reg_hi t_a" in ch
    # one d_cosim instance, in the shared leaf, with every leaf's bits in wrapper order
    assert clk.count("\nacosim ") == 1 and "acosim" not in ch
    m = re.search(r"^acosim \[(.*?)\] \[(.*?)\] cosim_ctrl", clk, re.M)
    assert m.group(1).split() == ["dc_clk_clk", "dc_clk_en", "dc_ch1_clk", "dc_ch1_reg_hi"]
    assert m.group(2).split() == ["dc_clk_hsp", "dc_clk_rst_n", "dc_ch1_t_a"]
    v = (out / "ctrl_cosim.v").read_text()
    assert "input wire [0:3] din, output wire [0:2] dout" in v
    assert "ctrl_ch u_ch1 (.VPWR(VPWR), .VGND(VGND), .clk(din[2]), .reg_hi(din[3]), .t_a(q[2]));" in v


def test_second_channel_joins_the_instance(tmp_path):
    rc, out = run(tmp_path, channels=2)
    assert rc == 0
    ch = (out / "ctrl_ch_cosim.spice").read_text()
    assert ".subckt ctrl_ch_2 VGND VPWR clk reg_hi t_a" in ch
    clk = (out / "ctrl_clk_cosim.spice").read_text()
    assert "dc_ch2_reg_hi" in clk and clk.count("\nacosim ") == 1


def test_port_mismatch_fails(tmp_path):
    rc, _ = run(tmp_path, ch_cdl=".SUBCKT ctrl_ch VGND VPWR clk reg_hi t_b\n.ENDS\n")
    assert rc == 1


def test_vector_port_fails(tmp_path):
    rc, _ = run(tmp_path, clk_v=CLK_V.replace("output hsp;", "output [1:0] hsp;"))
    assert rc == 1


def test_missing_module_fails(tmp_path):
    rc, _ = run(tmp_path, clk_v="module other(a);\n  input a;\nendmodule\n")
    assert rc == 1
