#!/usr/bin/env python3
"""Write the stress and junction probes of pump_core into its block benches.

Reads cells/pump_core.spice, flattens pump_core through its helper subcircuits and writes,
between the marker lines "* >>> pump_probes save" / "* <<< pump_probes save" and
"* >>> pump_probes reduce" / "* <<< pump_probes reduce" of each bench named on the command
line (inside its .control block), the `save` commands for every node of the core
and nutmeg lines that reduce the saved run to these figures (vecmax/vecmin over the run of
each term, then the largest or smallest term):
  fwd_max_v     largest forward bias of any junction: every MOS drain and source against its
                body (NMOS: v(body) - v(node); PMOS: v(node) - v(body)) and every kit diode
                (anode - cathode)
  vmin_pump_v   lowest voltage of any node of the core (vss excluded)
  vgs_max_v     largest |Vgs| of any MOS as the rating reads it (source: the lower terminal
                of an NMOS, the higher of a PMOS); vgb_max_v largest |Vgb|
  vds_max_v     largest |Vds|, and drain or source to body, of any MOS
  vmim_max_v    largest |V| across any cap_mim_m3_1 of the core
  vgs_top_max_v largest |Vgs| or |Vgb| of a MOS with a terminal on a flying-capacitor top
                (at1, at23, bt1, bt23); vmim_top_max_v largest |V| across a MIM on a top
  hv_gate_v     the larger of vgs_max_v and vgb_max_v: the gate rating's figure
The reduction runs after the transient, so the probes cost the simulation nothing.
Usage: python3 scripts/pump_probes.py benches/blk_pump.sp benches/blk_pump_start.sp
       benches/blk_pump_3x.sp benches/blk_pump_2x.sp
       python3 scripts/pump_probes.py --list   (every term with its index, as the benches name
       the terms past a limit)
The benches instantiate the core as xdut.
"""
import sys

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIODES = ("sky130_fd_pr__diode_pw2nd_11v0", "sky130_fd_pr__diode_pd2nw_11v0")
TOPS = ("at1", "at23", "bt1", "bt23")
# limits past which the benches name the term (junction 0.3 V forward, node 0.3 V under vss,
# gate and MIM 5.0 V, drain 10.5 V)
LIMITS = {"fwd_max_v": 0.3, "vmin_pump_v": -0.3, "vgs_max_v": 5.0, "vgb_max_v": 5.0,
          "vds_max_v": 10.5, "vmim_max_v": 5.0}


def parse(text):
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subs, cur = {}, None
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        t = s.split()
        key = t[0].lower()
        if key == ".subckt":
            cur = {"ports": [x for x in t[2:] if "=" not in x], "inst": []}
            subs[t[1]] = cur
        elif key == ".ends":
            cur = None
        elif cur is not None and not key.startswith("."):
            cur["inst"].append(t)
    return subs


def flatten(subs, name, nodemap, prefix, out):
    for t in subs[name]["inst"]:
        args = [x for x in t[1:] if "=" not in x]
        model, nodes = args[-1], args[:-1]
        mapped = [nodemap.get(n, prefix + n) for n in nodes]
        if model in subs:
            sub = subs[model]
            if len(sub["ports"]) != len(mapped):
                raise SystemExit(f"port count mismatch at {prefix}{t[0]}")
            flatten(subs, model, dict(zip(sub["ports"], mapped)), prefix + t[0].lower() + ".", out)
        else:
            out.append((prefix + t[0].lower(), model, mapped))


def v(node):
    return "0" if node == "vss" else f"v({node if node in PORTS else 'xdut.' + node})"


PORTS = set()


def reduce(name, op, terms):
    """nutmeg lines: NAME = the largest (op max) or smallest (op min) over the run of any term."""
    terms = sorted(set(terms))
    if not terms:
        raise SystemExit(f"no terms for {name}")
    fn = "vecmax" if op == "max" else "vecmin"
    # start every entry at a value that fails the figure's limit (+1000 V for a largest,
    # -1000 V for a smallest), so that a term nutmeg could not evaluate cannot pass unseen
    fill = "1000" if op == "max" else "-1000"
    out = [f"* {name}: {op} over {len(terms)} terms",
           f"let pq = 0*vector({len(terms)}) + {fill}"]
    out += [f"let pq[{i}] = {fn}({t})" for i, t in enumerate(terms)]
    out.append(f"let {name} = {fn}(pq)")
    if name in LIMITS:
        # name each term past the limit by its index (python3 scripts/pump_probes.py --list)
        lim = LIMITS[name]
        out += ["let pk = 0", f"while pk < {len(terms)}", "let qq = pq[pk]",
                f"if qq {'>' if op == 'max' else '<'} {lim}",
                f'echo "past the limit: {name} term $&pk at $&qq"', "end",
                "let pk = pk + 1", "end"]
    return out


def probes(path):
    subs = parse(open(path).read())
    if "pump_core" not in subs:
        raise SystemExit("pump_core not found")
    PORTS.update(subs["pump_core"]["ports"])
    devs = []
    flatten(subs, "pump_core", {p: p for p in PORTS}, "", devs)
    fwd, nodes, vgs, vgb, vds, mim, tvgs, tmim = (set() for _ in range(8))
    nmos = pmos = 0
    for inst, model, n in devs:
        if model in (NMOS, PMOS):
            d, g, s, b = n
            nodes.update(n)
            nm = model == NMOS
            nmos += nm
            pmos += not nm
            for x in (d, s):
                if x != b:
                    fwd.add(f"{v(b)}-{v(x)}" if nm else f"{v(x)}-{v(b)}")
                    vds.add(f"abs({v(x)}-{v(b)})")
            vds.add(f"abs({v(d)}-{v(s)})")
            # |Vgs| with the source the lower terminal of an NMOS, the higher of a PMOS;
            # elementwise min and max of two vectors as (a + b -/+ |a - b|)/2
            sgn = "-" if nm else "+"
            src = [f"abs({v(g)}-({v(d)}+{v(s)}{sgn}abs({v(d)}-{v(s)}))/2)"]
            t_gb = f"abs({v(g)}-{v(b)})"
            vgs.update(src)
            vgb.add(t_gb)
            if any(x in TOPS for x in n):
                tvgs.update(src + [t_gb])
        elif model == MIM:
            a, c = n
            nodes.update(n)
            t = f"abs({v(a)}-{v(c)})"
            mim.add(t)
            if a in TOPS or c in TOPS:
                tmim.add(t)
        elif model in DIODES:
            a, c = n
            nodes.update(n)
            fwd.add(f"{v(a)}-{v(c)}")
    nodes.discard("vss")
    head = (f"* generated by scripts/pump_probes.py from cells/pump_core.spice ({nmos} NMOS, "
            f"{pmos} PMOS): do not edit by hand")
    names = sorted(v(x) for x in nodes)
    save = [head] + ["save " + " ".join(names[i:i + 12]) for i in range(0, len(names), 12)]
    red, listed = [head], []
    for name, op, terms in (("fwd_max_v", "max", fwd), ("vmin_pump_v", "min", {v(x) for x in nodes}),
                            ("vgs_max_v", "max", vgs), ("vgb_max_v", "max", vgb),
                            ("vds_max_v", "max", vds), ("vmim_max_v", "max", mim),
                            ("vgs_top_max_v", "max", tvgs), ("vmim_top_max_v", "max", tmim)):
        red += reduce(name, op, terms)
        listed.append((name, sorted(set(terms))))
    red += ["* hv_gate_v: the larger of vgs_max_v and vgb_max_v", "let hv_gate_v = vgs_max_v",
            "if vgb_max_v > hv_gate_v", "let hv_gate_v = vgb_max_v", "end"]
    red.append("print fwd_max_v vmin_pump_v vgs_max_v vgb_max_v vds_max_v vmim_max_v")
    red.append("print vgs_top_max_v vmim_top_max_v hv_gate_v")
    return {"save": save, "reduce": red, "terms": listed}


def replace(text, key, body, bench):
    begin, end = f"* >>> pump_probes {key}", f"* <<< pump_probes {key}"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{bench}: needs one '{begin}' and one '{end}' line")
    a, b = text.index(begin), text.index(end)
    if not a < b:
        raise SystemExit(f"{bench}: markers of {key} out of order")
    return text[:a + 1] + body + text[b:]


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    if sys.argv[1] == "--list":
        for name, terms in probes("cells/pump_core.spice")["terms"]:
            for i, t in enumerate(terms):
                print(name, i, t)
        return
    parts = probes("cells/pump_core.spice")
    for bench in sys.argv[1:]:
        text = open(bench).read().split("\n")
        for key in ("save", "reduce"):
            text = replace(text, key, parts[key], bench)
        open(bench, "w").write("\n".join(text))


if __name__ == "__main__":
    main()
