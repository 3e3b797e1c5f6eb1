#!/usr/bin/env python3
"""Device stress over a whole-driver transient: the command bench `stress`.

    python3 scripts/stress.py benches/stress.sp

signoff sets SIGNOFF_HEADER (models of the corner), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR
(the run folder). The deck is a plain whole-driver deck (stimulus and .tran, no .control).

1. ngspice expands the circuit (`listing e`); every MOSFET, kit diode and MIM capacitor of the
   macro (instance xdut; the bench's own kit buffers are not judged) is read from the expanded
   listing with its hierarchical node names.
2. A second run saves exactly those nodes and, after the transient, reduces each device's
   terminal voltages to their worst value over every time point (nutmeg vecmax over the full
   time resolution, no interpolation).
3. Figures, as the specification reads the ratings:
   hv_gate_v   largest |Vgs| or |Vgb| of a g5v0d10v5 device; the source is the lower of the two
               channel terminals of an NMOS and the higher of a PMOS
   hv_drain_v  largest |Vds| or |Vdb| (the drain being the other channel terminal)
   lv_v        largest voltage between any two terminals of a 1.8 V device (kit logic cells),
               internal nodes included
   mim_v       largest |V| across a cap_mim_m3_1 (its range is 0 to 5.0 V)
   diode_margin_v  smallest (rating - reverse voltage) of a kit diode, the rating read from
               its model name (diode_pd2nw_11v0: 11.0 V)
   well_fwd_v  largest forward voltage of a parasitic well or deep-n-well junction diode
   junction_fwd_v  largest forward bias of any junction: a g5v0d10v5 drain or source to its
               body (NMOS: body above the terminal; PMOS: terminal above the body), a kit
               diode or a well diode
   vmin_pump_v lowest voltage of any node of the pump core (devices under PUMP_PATH,
               xdut.xch.xpump): a flying-capacitor top pulled below ground shows here
The worst devices are listed in SIGNOFF_DIR/stress_report.txt. Exits non-zero when ngspice
fails, when a device class that the circuit must contain is missing, or when a value can't be
read.
"""
import os
import re
import subprocess
import sys

from deck import tran_stop

LISTING_RE = re.compile(r"^\s*\d+\s*:\s*([mdc])\.(\S+)\s+(.*)$", re.I)


def kit_model(name):
    """The kit device behind an expanded element name, e.g. 'sky130_fd_pr__nfet_g5v0d10v5'."""
    last = name.split(".")[-1]
    m = re.match(r"^[mdc](sky130_fd_pr__\S+)$", last, re.I)
    return m.group(1).lower() if m else None


def parse_listing(text):
    """Devices of an expanded ngspice listing: [(kind, path, nodes, kit_model)].

    kind is 'm', 'd' or 'c'; path is the element's hierarchical name without the kind prefix
    (e.g. 'xdut.xch.xc1.msky130_fd_pr__nfet_g5v0d10v5'); nodes are its terminals in order."""
    devs = []
    for line in text.splitlines():
        m = LISTING_RE.match(line)
        if not m:
            continue
        kind, path, rest = m.group(1).lower(), m.group(2).lower(), m.group(3).split()
        nterm = {"m": 4, "d": 2, "c": 2}[kind]
        if len(rest) < nterm:
            raise ValueError(f"stress: garbled listing line: {line.strip()}")
        devs.append((kind, path, rest[:nterm], kit_model(path)))
    return devs


def subckt_types(text):
    """Map subcircuit name -> {instance name: subcircuit type} from netlist text."""
    joined = re.sub(r"\n\+", " ", text)
    out, cur = {}, None
    for line in joined.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
            out[cur] = {}
        elif w[0].lower() == ".ends":
            cur = None
        elif w[0][0] in "xX":
            toks = [t for t in w[1:] if "=" not in t]
            if toks:
                out.setdefault(cur, {})[w[0].lower()] = toks[-1].lower()
    return out


def instance_type(path, types):
    """Subcircuit type of a hierarchical instance path 'xdut.xch.xc1' (None if unknown)."""
    parts = path.split(".")
    cur = types.get(None, {}).get(parts[0])
    for p in parts[1:]:
        if cur is None:
            return None
        cur = types.get(cur, {}).get(p)
    return cur


def classify(devs, types):
    """Split devices into the classes judged here."""
    hv, lv, mim, kd, wd = [], [], [], [], []
    for kind, path, nodes, model in devs:
        if kind == "m":
            if model is None:
                raise ValueError(f"stress: MOSFET {path} of unknown kind")
            if "g5v0d10v5" in model:
                hv.append((path, nodes, "p" if "pfet" in model else "n"))
            elif "01v8" in model:
                lv.append((path, nodes))
            else:
                raise ValueError(f"stress: MOSFET {path} ({model}) has no rating rule here")
        elif kind == "d":
            if model is None:
                raise ValueError(f"stress: diode {path} of unknown kind")
            if "parasitic" in model:
                wd.append((path, nodes))
            else:
                r = re.search(r"_(\d+)v(\d+)", model)
                if not r:
                    raise ValueError(f"stress: diode {path} ({model}) names no rating")
                kd.append((path, nodes, float(f"{r.group(1)}.{r.group(2)}")))
        elif kind == "c":
            parent = path.rsplit(".", 1)[0] if "." in path else ""
            if instance_type(parent, types) == "sky130_fd_pr__cap_mim_m3_1":
                mim.append((path, nodes))
    return hv, lv, mim, kd, wd


def v(node):
    return "0" if node == "0" else f"v({node})"


def diff(a, b):
    return f"({v(a)}-{v(b)})"


DUT_PATH = "xdut."
PUMP_PATH = DUT_PATH + "xch.xpump."


def exprs(hv, lv, mim, kd, wd, pump_path=PUMP_PATH):
    """(label, class, nutmeg expression) for every judged quantity; each expression's vecmax
    is the worst over time."""
    out = []
    pump_nodes = set()
    for path, (d, g, s, b), pol in hv:
        vd, vs, vg, vb = v(d), v(s), v(g), v(b)
        lo = f"(({vd}+{vs}-abs({vd}-{vs}))/2)"
        hi = f"(({vd}+{vs}+abs({vd}-{vs}))/2)"
        src, drn = (lo, hi) if pol == "n" else (hi, lo)
        out.append((path, "gate", f"abs({vg}-{src})"))
        out.append((path, "gate", f"abs({vg}-{vb})"))
        out.append((path, "drain", f"abs({vd}-{vs})"))
        out.append((path, "drain", f"abs({drn}-{vb})"))
        # forward bias of the drain and source junctions: the lower terminal of an NMOS, the
        # higher of a PMOS, is the one nearest to conduction
        out.append((path, "jfwd", f"({vb}-{lo})" if pol == "n" else f"({hi}-{vb})"))
        if path.startswith(pump_path):
            pump_nodes.update(n for n in (d, g, s, b))
    for path, nodes in mim:
        if path.startswith(pump_path):
            pump_nodes.update(nodes)
    for n in sorted(pump_nodes - {"0"}):
        out.append((n, "nodemin", f"(-{v(n)})"))
    for path, nodes in lv:
        uniq = sorted(set(nodes))
        for i in range(len(uniq)):
            for j in range(i + 1, len(uniq)):
                out.append((path, "lv", f"abs{diff(uniq[i], uniq[j])}"))
    for path, (a, b) in mim:
        out.append((path, "mim", f"abs{diff(a, b)}"))
    for path, (a, c), rating in kd:
        out.append((path, f"diode:{rating}", diff(c, a)))
        out.append((path, "jfwd", diff(a, c)))
    for path, (a, c) in wd:
        out.append((path, "well", diff(a, c)))
        out.append((path, "jfwd", diff(a, c)))
    return out


def worst(values, labels):
    """Figures from the per-expression maxima. values[i] is the vecmax of labels[i]'s expression.
    Returns (figures, report rows sorted by severity)."""
    if len(values) != len(labels):
        raise ValueError("stress: value count differs from expression count")
    fig = {"hv_gate_v": None, "hv_drain_v": None, "lv_v": None, "mim_v": None,
           "diode_margin_v": None, "well_fwd_v": None, "junction_fwd_v": None,
           "vmin_pump_v": None}
    rows = []
    for val, (path, cls, _) in zip(values, labels):
        if cls == "gate":
            key, x = "hv_gate_v", val
        elif cls == "drain":
            key, x = "hv_drain_v", val
        elif cls == "lv":
            key, x = "lv_v", val
        elif cls == "mim":
            key, x = "mim_v", val
        elif cls.startswith("diode:"):
            key, x = "diode_margin_v", float(cls.split(":")[1]) - val
        elif cls == "well":
            key, x = "well_fwd_v", val
        elif cls == "jfwd":
            key, x = "junction_fwd_v", val
        elif cls == "nodemin":
            key, x = "vmin_pump_v", -val
        else:
            raise ValueError(f"stress: unknown class {cls}")
        rows.append((key, x, path))
        if key in ("diode_margin_v", "vmin_pump_v"):
            fig[key] = x if fig[key] is None else min(fig[key], x)
        else:
            fig[key] = x if fig[key] is None else max(fig[key], x)
    return fig, rows


def parse_results(text, n):
    """Read 'R i value' lines for i = 0..n-1; every one must be present and numeric."""
    vals = [None] * n
    for line in text.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "R" and w[1].startswith("s"):
            i = int(w[1][1:])
            if not 0 <= i < n:
                raise ValueError(f"stress: result index out of range: {line}")
            vals[i] = float(w[2])
    missing = [i for i, x in enumerate(vals) if x is None]
    if missing:
        raise ValueError(f"stress: {len(missing)} results missing (first s{missing[0]})")
    return vals


def absolute_includes(body, root):
    def fix(m):
        p = m.group(2)
        return m.group(1) + (p if os.path.isabs(p) else os.path.join(root, p))
    return re.sub(r"^(\.include\s+)(\S+)", fix, body, flags=re.M | re.I)


def kit_cells_needed(text, netlist_text):
    """Kit standard cells that the bench instantiates but the cells netlist does not define."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.I))
    have = set(m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    return sorted(c for c in used if c.lower() not in have)


def kit_cell_text(names):
    """Definitions of the named cells, read from the kit's standard-cell SPICE file."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lib = open(path).read()
    out = []
    for n in names:
        m = re.search(r"^\.subckt\s+" + re.escape(n) + r"\s.*?^\.ends.*?$", lib,
                      re.M | re.S | re.I)
        if not m:
            raise ValueError(f"stress: kit cell {n} not found in {path}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def run(deck_path, folder, text):
    with open(deck_path, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(deck_path + ".log", "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines()
           if "rror" in l or "timestep too small" in l.lower() or "aborted" in l.lower()]
    if r.returncode != 0 or bad or "no such vector" in out.lower():
        raise RuntimeError(f"stress: ngspice failed on {deck_path}: {bad[:3]}")
    return out


SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
             "setcs sourcepath = ( $sourcepath '{root}' )\n")


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    env = {k: os.environ.get("SIGNOFF_" + k) for k in ("HEADER", "NETLIST", "DIR")}
    for k, val in env.items():
        if not val:
            sys.exit(f"stress: SIGNOFF_{k} is not set")
    root = os.getcwd()
    folder = env["DIR"]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(root=root))
    body = open(argv[1]).read()
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I)
    body = absolute_includes(body, root)
    title, rest = body.split("\n", 1)
    head = f"{title}\n.include {env['HEADER']}\n.include {env['NETLIST']}\n"
    # the bench's own kit buffers (clocks and en) come from the kit's cell library
    bench_text = rest + "".join(open(i).read() for i in re.findall(
        r"^\.include\s+(\S+)", rest, flags=re.M | re.I) if os.path.isfile(i))
    missing = kit_cells_needed(bench_text, open(env["NETLIST"]).read())
    if missing:
        kit = os.path.join(folder, "stress_kit_cells.spice")
        with open(kit, "w") as f:
            f.write(kit_cell_text(missing))
        head += f".include {kit}\n"
    # the solver options come with the deck (benches/drive.inc includes benches/opts.inc)
    deck = head + rest

    # pass 1: expanded listing
    lst = run(os.path.join(folder, "stress_list.sp"), folder,
              deck + "\n.control\nlisting e\nquit\n.endc\n.end\n")
    # the macro's devices only: the bench's own kit buffers (clocks, en) are not the design
    devs = [d for d in parse_listing(lst) if d[1].startswith(DUT_PATH)]
    srcs = [open(env["NETLIST"]).read(), rest]
    for inc in re.findall(r"^\.include\s+(\S+)", rest, flags=re.M | re.I):
        srcs.append(open(inc).read())
    # nested includes of the project's wiring files
    for inc in re.findall(r"^\.include\s+(\S+)", "\n".join(srcs), flags=re.M | re.I):
        p = inc if os.path.isabs(inc) else os.path.join(root, inc)
        if os.path.isfile(p) and p not in srcs:
            srcs.append(open(p).read())
    types = subckt_types("\n".join(srcs))
    hv, lv, mim, kd, wd = classify(devs, types)
    if not hv or not lv or not mim:
        raise SystemExit(f"stress: expected g5v0d10v5, 1.8 V and MIM devices; found "
                         f"{len(hv)}, {len(lv)}, {len(mim)}")
    labels = exprs(hv, lv, mim, kd, wd)
    nodes = set()
    for _, ns, *_ in hv + lv + mim + kd + wd:
        nodes.update(n for n in ns if n != "0")
    save = "\n".join(f".save v({n})" for n in sorted(nodes))
    ctl = ["run", "let tend = time[length(time)-1]", "echo T tend $&tend"]
    for i, (_, _, e) in enumerate(labels):
        ctl.append(f"let s{i} = vecmax({e})")
        ctl.append(f"echo R s{i} $&s{i}")
    out = run(os.path.join(folder, "stress_run.sp"), folder,
              deck + "\n" + save + "\n.control\n" + "\n".join(ctl) +
              "\nquit\n.endc\n.end\n")
    stop = tran_stop(rest)
    tend = [float(l.split()[2]) for l in out.splitlines() if l.startswith("T tend ")]
    if not tend or tend[0] < stop * (1 - 1e-6):
        raise RuntimeError(f"stress: the transient ended at {tend[0] if tend else 'none'} s, "
                           f"before its stop time {stop} s")
    vals = parse_results(out, len(labels))
    fig, rows = worst(vals, labels)
    rows.sort(key=lambda r: (r[0], r[1] if r[0] in ("diode_margin_v", "vmin_pump_v") else -r[1]))
    with open(os.path.join(folder, "stress_report.txt"), "w") as f:
        f.write(f"devices: {len(hv)} g5v0d10v5, {len(lv)} 1.8 V, {len(mim)} MIM, "
                f"{len(kd)} kit diodes, {len(wd)} well diodes\n")
        for key in fig:
            sel = [r for r in rows if r[0] == key][:10]
            for k, x, p in sel:
                f.write(f"{k} {x:.4f} {p}\n")
    for k, x in fig.items():
        if x is None:
            if k in ("diode_margin_v", "well_fwd_v"):
                continue
            sys.exit(f"stress: no value for {k}")
        print(f"{k} = {x:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, RuntimeError, OSError) as e:
        sys.exit(str(e))
