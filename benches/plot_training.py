"""Training trace plot"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.analysis import MODE_CODES  # noqa: E402


def h1_crossing(params, channel):
    """The model's h1 zero crossing over the mode's codes, interpolated; None if none."""
    table = params["channels"][channel]["cursors_mv"]
    codes = list(MODE_CODES[channel])
    taps = [table[str(code)][2] for code in codes]
    if taps[0] <= 0:
        return float(codes[0])
    for index in range(1, len(codes)):
        if taps[index] <= 0:
            return codes[index - 1] + taps[index - 1] / (taps[index - 1] - taps[index])
    return None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", type=Path, default=ROOT / "tests/cases/model_params_typical.json")
    ap.add_argument("--channel", default="long", choices=("long", "short"))
    ap.add_argument("--trim", type=int, default=6)
    ap.add_argument("--work", type=Path, default=ROOT / "build/plot_training")
    ap.add_argument("--out", type=Path, default=ROOT / "doc/img/training_typical.png")
    a = ap.parse_args()
    a.work.mkdir(parents=True, exist_ok=True)
    trace = a.work / "trace.json"

    # train the RTL on the model, keeping the codes on the pins
    print(f"[plot] training on the {a.channel} channel", file=sys.stderr)
    subprocess.run([sys.executable, str(ROOT / "benches/train.py"), "--params", str(a.params),
                    "--channel", a.channel, "--trim", str(a.trim), "--out",
                    str(a.work / "codes.json"), "--work", str(a.work / "train"),
                    "--trace", str(trace)], check=True)
    rows = json.loads(trace.read_text())["rows"]
    params = json.loads(a.params.read_text())
    lsb = params["lsb_mv"]
    word = [r[0] for r in rows]
    ctle = [r[1] for r in rows]
    h1 = [r[2] * lsb["h1"] for r in rows]
    eth = [r[3] * lsb["eth"] for r in rows]

    # h1 and the error threshold, CTLE code below
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(word, eth, lw=0.6, label="error threshold (dLev +- h1)")
    top.plot(word, h1, lw=1.0, label="h1")
    top.set_ylabel("mV at the slicer")
    top.legend(fontsize=7, loc="upper left")
    source = params.get("run") or a.params.name
    top.set_title(f"rx_logic trained on the model at {params['corner']}, {a.channel} channel\n"
                  f"(RTL in Icarus, lane model {source})", fontsize=8)
    bottom.step(word, ctle, where="post", lw=0.8)
    crossing = h1_crossing(params, a.channel)
    if crossing is not None:
        bottom.axhline(crossing, ls="--", lw=0.6, color="0.4")
        bottom.text(word[-1], crossing - 0.6, f"model's h1 zero crossing {crossing:.1f}",
                    fontsize=6, ha="right", va="top", color="0.3")
    bottom.set_ylim(-1, 16)
    bottom.set_ylabel("CTLE code")
    bottom.set_xlabel("64-bit word")
    fig.tight_layout()
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print(f"[plot] wrote {a.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
