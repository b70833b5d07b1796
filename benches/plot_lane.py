"""Lane run plots"""
import argparse
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--source", default=None, help="lane_result.npz of the run")
    ap.add_argument("--run", required=True, help="the run's name, printed in each title")
    ap.add_argument("--out", default=str(ROOT / "doc/img"))
    a = ap.parse_args()
    src = Path(a.source) if a.source else ROOT / f"build/lane/{a.corner}_long/lane_result.npz"
    r = np.load(src)
    t, v, bits, t_bit0, h1 = r["t"], r["vsb"], r["bits"], float(r["t0"]), float(r["h1"])

    # eye at the slicer input
    levels = 2 * bits - 1
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    for k in range(1, len(bits) - 1):
        start = t_bit0 + (k - 0.5) * UI
        m = (t >= start) & (t <= start + 2 * UI)
        if m.sum() < 4:
            continue
        ax.plot((t[m] - start) / UI - 0.5, (v[m] - h1 * levels[k - 1]) * 1e3, lw=0.4,
                color="tab:blue" if levels[k] > 0 else "tab:red", alpha=0.5)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("v - h1 a(k-1) (mV)")
    ax.set_title(f"DFE-conditioned eye at the slicer input, long channel, {a.corner}\n"
                 f"(schematic transistors, run {a.run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(a.out) / f"eye_{a.corner}.png")

    # pulses: the model's and the fit to the run
    fig, ax = plt.subplots(figsize=(5, 3.0), dpi=90)
    ax.plot(r["delay_model"] / UI, r["pulse_model"] * 1e3, label="model (block characterisation)")
    ax.plot(r["delay_fit"] / UI, r["pulse_fit"] * 1e3, ".", ms=2,
            label="transistors (least-squares fit to the PRBS run)")
    ax.set_xlim(r["delay_fit"][0] / UI, r["delay_fit"][-1] / UI)
    ax.set_xlabel("time after launch (UI)")
    ax.set_ylabel("mV")
    ax.legend(fontsize=7)
    ax.set_title(f"pulse at the slicer input, long channel, {a.corner}\n(run {a.run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(a.out) / f"pulse_{a.corner}.png")


if __name__ == "__main__":
    main()
