#!/usr/bin/env python3
"""Plot of the main job (make sim): VDC and OUTP-OUTN of the whole driver at typical.

    python3 scripts/plot_sim.py RAW PNG

RAW is the binary rawfile that benches/reg.inc writes (vectors time, v(vdc) and vd); PNG is
written with both traces over the simulated time. Exits non-zero on a missing or garbled file.
"""
import sys

import numpy as np


def read_raw(path):
    """Vectors of an ngspice binary rawfile (real data), as a dict name -> array."""
    with open(path, "rb") as f:
        names, nvar, npts = [], None, None
        while True:
            line = f.readline()
            if not line:
                raise ValueError(f"plot_sim: {path}: no binary section")
            text = line.decode("latin-1").strip()
            if text.startswith("No. Variables:"):
                nvar = int(text.split(":")[1])
            elif text.startswith("No. Points:"):
                npts = int(text.split(":")[1])
            elif text.startswith("Variables:"):
                if nvar is None:
                    raise ValueError(f"plot_sim: {path}: variables before their count")
                for _ in range(nvar):
                    names.append(f.readline().decode("latin-1").split()[1])
            elif text.startswith("Binary:"):
                break
        if nvar is None or npts is None or not names:
            raise ValueError(f"plot_sim: {path}: header incomplete")
        data = np.fromfile(f, dtype=np.float64)
    if data.size != nvar * npts or npts < 2:
        raise ValueError(f"plot_sim: {path}: {data.size} values for {nvar} x {npts}")
    data = data.reshape(npts, nvar)
    return {n: data[:, i] for i, n in enumerate(names)}


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        v = read_raw(argv[1])
        t, vdc, vd = v["time"], v["v(vdc)"], v["vd"]
    except (OSError, ValueError, KeyError) as e:
        print(f"plot_sim: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    ax[0].plot(t * 1e3, vdc, lw=0.8)
    ax[0].set_ylabel("VDC (V)")
    ax[1].plot(t * 1e3, vd, lw=0.8)
    ax[1].set_ylabel("OUTP-OUTN (V)")
    ax[1].set_xlabel("time (ms)")
    for a in ax:
        a.grid(True, lw=0.3)
    fig.suptitle("reg_1v5, tt: whole driver (schematic + controller gate netlist), VREF 1.5 V", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=80)
    print(f"plot_sim: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
