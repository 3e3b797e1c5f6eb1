#!/usr/bin/env python3
"""gm/ID and delay tables of the g5v0d10v5 devices, from ngspice at one corner.

Run as the command bench `gmid` of signoff/agalume.toml (signoff sets SIGNOFF_HEADER, the
corner's model header, SIGNOFF_NETLIST, the cells, and SIGNOFF_DIR, the run folder), or by hand:
    python3 scripts/gmid.py --header HEADER.spice --netlist CELLS.spice --out DIR --corner tt
Writes DIR/gmid_CORNER.csv and DIR/delay_CORNER.csv and prints a few figures as
"name = number". The cells netlist is included in every deck, so that the tables come from the
very set-up the cells are simulated in (a netlist that does not parse fails the tables).

gmid_CORNER.csv columns: dev, l_um, vgs_v (|Vgs|), id_ua_per_um (|Id| per um of width),
gm_id_per_v, gm_gds (intrinsic gain), vth_v (|Vth| from the model at that bias).
Bias: |Vds| = 1.5 V, |Vbs| = 0, W = 10 um.
delay_CORNER.csv columns: wn_um, wp_um, load_ff, tphl_ns, tplh_ns: a g5v0d10v5 inverter
(L = 0.5 um) from a cell-supply step with 2 ns edges into a capacitive load.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

DEVS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
W = 10.0
VDS = 1.5
LOADS_FF = [10, 50, 200, 1000]


def junction(w):
    """ad/as/pd/ps of one finger with 0.29 um source/drain extension (kit rule of thumb)."""
    return f"ad={w*0.29:.4g} as={w*0.29:.4g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}"


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode in `folder` with the same .spiceinit as signoff's runs."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    path = os.path.abspath(os.path.join(folder, name + ".sp"))
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(folder, name + ".log")
    res = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(res.stdout + res.stderr)
    bad = [l for l in (res.stdout + res.stderr).splitlines() if "rror" in l]
    if res.returncode != 0 or bad:
        sys.exit(f"gmid: ngspice failed on {name}: {bad[:3]} (see {log})")
    return res.stdout


def read_table(path, ncols):
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) != ncols:
                continue
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                continue
    if not rows:
        sys.exit(f"gmid: no data in {path}")
    return np.array(rows)


def gmid_deck(header, netlist, dev, model, l):
    sign = 1 if dev == "nfet" else -1
    mname = f"@m.xd.m{model}"
    return f"""* gm/ID sweep {dev} L={l}
.include {header}
.include {netlist}
xd d g 0 0 {model} w={W} l={l} {junction(W)}
vd d 0 {sign*VDS}
vg g 0 0
.save v(g) i(vd) {mname}[gm] {mname}[gds] {mname}[vth]
.control
dc vg 0 {sign*3.3} {sign*0.02}
wrdata {dev}_{l}.txt abs(v(g)) abs(i(vd)) {mname}[gm] {mname}[gds] abs({mname}[vth])
.endc
.end
"""


def delay_deck(header, netlist, wn, wp, load_ff):
    return f"""* inverter delay wn={wn} wp={wp} load={load_ff}f
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 10n 2n 2n 200n 400n)
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 {junction(wp)}
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 {junction(wn)}
cl out 0 {load_ff}f
.tran 0.05n 420n
.meas tran tphl trig v(in) val={{vdd/2}} rise=1 targ v(out) val={{vdd/2}} fall=1
.meas tran tplh trig v(in) val={{vdd/2}} fall=1 targ v(out) val={{vdd/2}} rise=1
.end
"""


def parse_meas(out, name):
    for line in out.splitlines():
        s = line.strip().split()
        if len(s) >= 3 and s[0].lower() == name and s[1] == "=":
            return float(s[2])
    sys.exit(f"gmid: measure {name} missing")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    a = ap.parse_args()
    for k in ("header", "netlist", "out", "corner"):
        if not getattr(a, k):
            sys.exit(f"gmid: no {k} (set SIGNOFF_* or pass --{k})")
    for p in (a.header, a.netlist):
        if not os.path.isfile(p):
            sys.exit(f"gmid: missing file {p}")
    header, netlist = os.path.abspath(a.header), os.path.abspath(a.netlist)
    os.makedirs(a.out, exist_ok=True)

    lines = ["dev,l_um,vgs_v,id_ua_per_um,gm_id_per_v,gm_gds,vth_v"]
    vth_at = {}
    for dev, model in DEVS.items():
        for l in LENGTHS:
            run_ngspice(gmid_deck(header, netlist, dev, model, l), a.out, f"gmid_{dev}_{l}")
            t = read_table(os.path.join(a.out, f"{dev}_{l}.txt"), 10)
            vgs, idd, gm, gds, vth = t[:, 1], t[:, 3], np.abs(t[:, 5]), np.abs(t[:, 7]), t[:, 9]
            for i in range(len(vgs)):
                if idd[i] < 1e-12:
                    continue
                lines.append(f"{dev},{l},{vgs[i]:.3f},{idd[i]/W*1e6:.5g},{gm[i]/idd[i]:.4g},"
                             f"{gm[i]/max(gds[i], 1e-15):.4g},{vth[i]:.4f}")
            vth_at[(dev, l)] = float(np.interp(1.5, vgs, vth))
    with open(os.path.join(a.out, f"gmid_{a.corner}.csv"), "w") as f:
        f.write("\n".join(lines) + "\n")

    dl = ["wn_um,wp_um,load_ff,tphl_ns,tplh_ns"]
    tp = {}
    for load in LOADS_FF:
        out = run_ngspice(delay_deck(header, netlist, 1.0, 2.5, load), a.out, f"delay_{load}")
        hl, lh = parse_meas(out, "tphl"), parse_meas(out, "tplh")
        tp[load] = (hl, lh)
        dl.append(f"1.0,2.5,{load},{hl*1e9:.4g},{lh*1e9:.4g}")
    with open(os.path.join(a.out, f"delay_{a.corner}.csv"), "w") as f:
        f.write("\n".join(dl) + "\n")

    print(f"vth_n_l1_v = {vth_at[('nfet', 1.0)]:.4f}")
    print(f"vth_p_l1_v = {vth_at[('pfet', 1.0)]:.4f}")
    print(f"inv_tphl_200f_ns = {tp[200][0]*1e9:.4g}")
    print(f"inv_tplh_200f_ns = {tp[200][1]*1e9:.4g}")


if __name__ == "__main__":
    main()
