#!/usr/bin/env python3
"""Plot of ls_up's main curves: in, out and outb of benches/blk_ls_up.sp at one or more corners.

    python3 scripts/plot_ls_up.py PNG CORNER=RAW [CORNER=RAW ...]

Each RAW is the binary rawfile of one blk_ls_up run (ngspice -b -r RAW on the deck that signoff
writes for that corner; vectors time, v(inl), v(out), v(outb)). The plot shows the gated part
(ok low, 50-300 ns), ok rising, and one rising and one falling input edge (480-720 ns). Exits
non-zero on a missing or garbled file.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_sim import read_raw  # noqa: E402


def main(argv):
    if len(argv) < 3 or any("=" not in a for a in argv[2:]):
        print(__doc__, file=sys.stderr)
        return 2
    runs = []
    try:
        for a in argv[2:]:
            corner, path = a.split("=", 1)
            v = read_raw(path)
            runs.append((corner, v["time"], v["v(inl)"], v["v(ok)"], v["v(out)"], v["v(outb)"]))
    except (OSError, ValueError, KeyError) as e:
        print(f"plot_ls_up: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(len(runs), 2, figsize=(8, 2.3 * len(runs)), squeeze=False,
                           gridspec_kw={"width_ratios": [1, 1.4]})
    for i, (corner, t, vin, ok, out, outb) in enumerate(runs):
        for j, (t0, t1) in enumerate(((50e-9, 400e-9), (480e-9, 720e-9))):
            a = ax[i][j]
            m = (t >= t0) & (t <= t1)
            a.plot(t[m] * 1e9, vin[m], lw=0.8, label="in (logic rail)")
            a.plot(t[m] * 1e9, ok[m], lw=0.8, ls=":", label="ok")
            a.plot(t[m] * 1e9, out[m], lw=0.9, label="out")
            a.plot(t[m] * 1e9, outb[m], lw=0.9, ls="--", label="outb")
            a.grid(True, lw=0.3)
            a.set_ylabel(f"{corner} (V)")
        ax[i][0].set_title("ok low: outputs held" if i == 0 else "", fontsize=8)
        ax[i][1].set_title("ok high: in rises at 500 ns, falls at 600 ns" if i == 0 else "",
                           fontsize=8)
    ax[-1][0].set_xlabel("time (ns)")
    ax[-1][1].set_xlabel("time (ns)")
    ax[0][1].legend(fontsize=7, loc="center right")
    fig.suptitle("ls_up, blk_ls_up (schematic), 200 fF on out and on outb", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)
    print(f"plot_ls_up: wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
