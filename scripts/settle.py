#!/usr/bin/env python3
"""Settling time of a waveform into a band: the post script of the ramp and start-up benches.

    python3 scripts/settle.py --target 7.2 --pct 3 [--mv 30] --t0 50e-6
                              [--file vdc.txt] [--deck run.sp] [--name t_settle_us]
                              [--peak-name peak_mv]

Reads FILE (default vdc.txt) in SIGNOFF_DIR (or the current folder): two columns, time in s and
the value in V, as ngspice's `wrdata FILE v(vdc)` writes them. The band is
target +- (pct % of target + mv mV). The settling time is the time, after t0, at which the
waveform last enters the band and stays in it to the end of the record; it is printed as
"NAME = value" in us. With --peak-name, the largest excursion beyond the target after t0 is
printed too (signed: above the target when the waveform rose to it, below when it fell).
Exits non-zero when the record is missing, garbled, ends before the stop time of the deck's
.tran line (DECK in the same folder, default run.sp, signoff's copy of the deck: a run that
ngspice cut short is no result) or ends outside the band.
"""
import argparse
import os
import sys

import numpy as np

from deck import tran_stop


def read_record(path):
    if not os.path.isfile(path):
        raise ValueError(f"settle: missing record {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if not w:
                continue
            if len(w) != 2:
                raise ValueError(f"settle: {path}:{n}: expected two columns, got {len(w)}")
            try:
                rows.append((float(w[0]), float(w[1])))
            except ValueError:
                raise ValueError(f"settle: {path}:{n}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise ValueError(f"settle: {path}: fewer than two samples")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) < 0):
        raise ValueError(f"settle: {path}: time is not increasing")
    return a[:, 0], a[:, 1]


def settle_time(t, y, target, half_band, t0):
    """Time after t0 at which y last enters [target - half_band, target + half_band]."""
    if half_band <= 0:
        raise ValueError("settle: the band must be positive")
    if t[-1] <= t0:
        raise ValueError("settle: the record ends before t0")
    inside = np.abs(y - target) <= half_band
    if not inside[-1]:
        raise ValueError(f"settle: not settled at the end of the record "
                         f"({y[-1]:.4g} V against {target:.4g} +- {half_band:.4g} V)")
    k = np.nonzero(~inside & (t >= t0))[0]
    if len(k) == 0:
        return 0.0
    i = k[-1]                      # last sample outside the band; interpolate the entry
    edge = target + half_band if y[i] > target else target - half_band
    t_in = t[i] + (edge - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    return max(t_in - t0, 0.0)


def peak_excursion(t, y, target, t0):
    """Largest excursion past the target after t0, signed in the direction of approach:
    positive = overshoot beyond the target (above it for a rising approach, below it for a
    falling one), from the first sample after t0; 0 when it never passes the target."""
    sel = t >= t0
    if not np.any(sel):
        raise ValueError("settle: the record ends before t0")
    ys = y[sel]
    rising = ys[0] < target
    peak = float(np.max(ys - target)) if rising else float(np.max(target - ys))
    return max(peak, 0.0)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--file", default="vdc.txt")
    ap.add_argument("--target", type=float, required=True)
    ap.add_argument("--pct", type=float, required=True)
    ap.add_argument("--mv", type=float, default=0.0)
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--deck", default="run.sp")
    ap.add_argument("--name", default="t_settle_us")
    ap.add_argument("--peak-name")
    a = ap.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    t, y = read_record(os.path.join(folder, a.file))
    deck = os.path.join(folder, a.deck)
    if not os.path.isfile(deck):
        raise ValueError(f"settle: missing deck {deck}")
    t_end = tran_stop(open(deck).read())
    if t[-1] < t_end * (1 - 1e-6):
        raise ValueError(f"settle: the record ends at {t[-1]:.6g} s, before the run's stop "
                         f"time {t_end:.6g} s")
    half = a.target * a.pct / 100 + a.mv / 1000
    ts = settle_time(t, y, a.target, half, a.t0)
    print(f"{a.name} = {ts * 1e6:.3f}")
    if a.peak_name:
        print(f"{a.peak_name} = {peak_excursion(t, y, a.target, a.t0) * 1000:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as e:
        sys.exit(str(e))
