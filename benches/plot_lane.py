"""Plots of a lane run (make plots): the DFE-conditioned eye at the slicer input and the
pulse response, from build/lane/typical_long/lane_result.npz written by benches/lane.py.
Writes doc/img/eye_typical.png and doc/img/pulse_typical.png (small PNGs); each plot's
title names the run and says it is a transistor (schematic) run."""
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12


def main(src=None, run="benches/lane.py"):
    src = Path(src) if src else ROOT / "build/lane/typical_long/lane_result.npz"
    r = np.load(src)
    t, v, bits, t0, h1 = r["t"], r["vsb"], r["bits"], float(r["t0"]), float(r["h1"])
    tp, p = r["tp"], r["p"]
    t_pk = tp[int(np.argmax(p))]
    a = 2 * bits - 1
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    for k in range(1, len(bits) - 2):
        ts = t0 + k * UI + t_pk - UI
        m = (t >= ts) & (t <= ts + 2 * UI)
        if m.sum() < 4:
            continue
        ax.plot((t[m] - ts) / UI, (v[m] - h1 * a[k - 1]) * 1e3, lw=0.4,
                color="tab:blue" if a[k] > 0 else "tab:red", alpha=0.5)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("v - h1 d(k-1) (mV)")
    ax.set_title("DFE-conditioned eye, slicer input, long channel,\ntypical (transistors, "
                 f"run {run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/img/eye_typical.png")
    fig, ax = plt.subplots(figsize=(5, 3.0), dpi=100)
    ax.plot(tp / UI, p * 1e3)
    ax.set_xlabel("time after launch (UI)")
    ax.set_ylabel("mV")
    ax.set_title("pulse response at the slicer input, long channel, typical\n"
                 f"(transistors, run {run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/img/pulse_typical.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
