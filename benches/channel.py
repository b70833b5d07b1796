"""Channel bench"""
import os
import sys
from pathlib import Path

import numpy as np
import skrf

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import sources    # noqa: E402
import spicelib   # noqa: E402

ROOT = HERE.parent
KINDS = ("short", "long", "20db")
UI = 62.5e-12
DF = 20e6            # AC step: the inverse FFT spans 1 / DF = 50 ns
F_AC_MAX = 160e9     # twice the ladder's cut-off; above it S21 and the pulse are negligible
DT = 0.5e-12         # time grid of the comparison (and the transient's largest step)
T_TRAN = 6e-9        # transient length: the pulse tail is below 0.2 % of peak by then
T0 = 100e-12         # pulse start at the source
A_PULSE = 1.0        # V open circuit per leg of the pulse (differential 2 V)


def folder():
    d = os.environ.get("SIGNOFF_DIR")
    return Path(d) if d else ROOT / "build/channel"


def load_part(kind):
    path, sub = sources.channel_include(kind)
    return (f".include {path}\n"
            f"Xch ip in op on 0 {sub}\n"
            "Rlp op 0 50\nRln on 0 50\n")


def check_log(log, name):
    """A warning (a dropped PWL point, a floating node) makes the figures suspect: fail."""
    bad = [ln for ln in log.splitlines() if "warning" in ln.lower()]
    if bad:
        raise RuntimeError(f"ngspice warned in {name}: {bad[0]}")


def ac_sdd21(kind, work):
    n = int(round(F_AC_MAX / DF))
    deck = (f"* channel {kind}: AC, differential drive between 50 ohm per leg\n"
            "Vsp sp 0 dc 0 ac 1\nVsn sn 0 dc 0 ac 1 180\n"
            "Rsp sp ip 50\nRsn sn in 50\n" + load_part(kind) +
            f".control\nac lin {n} {DF:g} {F_AC_MAX:g}\n"
            f"wrdata ac_{kind}.dat v(op)-v(on)\n.endc\n.end\n")
    check_log(spicelib.run(deck, work, f"ac_{kind}"), f"ac_{kind}")
    d = np.loadtxt(work / f"ac_{kind}.dat")
    f, s21 = d[:, 0], d[:, 1] + 1j * d[:, 2]
    if len(f) != n or not np.all(np.isfinite(s21)):
        raise RuntimeError(f"AC data of {kind} incomplete")
    return f, s21


def tran_pulse(kind, work):
    pts = [(0.0, 0.0), (T0, 0.0), (T0 + 1e-15, A_PULSE), (T0 + UI, A_PULSE),
           (T0 + UI + 1e-15, 0.0)]
    deck = (f"* channel {kind}: one-UI pulse with the transmitter's edges\n"
            + sources.edge_filter("pu", pts, "pu_v", sources.TX_FILTER) +
            "Esp sp 0 pu_v 0 1\nEsn sn 0 pu_v 0 -1\n"
            "Rsp sp ip 50\nRsn sn in 50\n" + load_part(kind) +
            f".control\ntran {DT:g} {T_TRAN:g} 0 {DT:g}\n"
            f"linearize\nwrdata tr_{kind}.dat v(sp)-v(sn) v(op)-v(on)\n.endc\n.end\n")
    check_log(spicelib.run(deck, work, f"tr_{kind}"), f"tr_{kind}")
    d = np.loadtxt(work / f"tr_{kind}.dat")
    t, vs, vo = d[:, 0], d[:, 1], d[:, 3]
    if t[-1] < T_TRAN * 0.999 or not np.all(np.isfinite(vo)):
        raise RuntimeError(f"transient of {kind} incomplete")
    return t, vs, vo


def pulse_error(f, s21, t, vs, vo):
    """Largest |transient - IFFT(S21 * FFT(source) / 2)| in per cent of the transient peak."""
    freq = skrf.Frequency.from_f(f, unit="Hz")
    net = skrf.Network(frequency=freq, s=np.broadcast_to(s21[:, None, None], (len(f), 1, 1)).copy(),
                       z0=100)
    net = net.extrapolate_to_dc(kind="linear")      # adds f = 0 on the same DF grid
    h = net.s[:, 0, 0]
    fe = net.f
    if abs(fe[1] - fe[0] - DF) > 1e-3 * DF or fe[0] != 0:
        raise RuntimeError("DC extrapolation left the DF grid")
    n = int(round(1 / (DF * DT)))                    # 100000 points over 50 ns
    tg = np.arange(n) * DT
    src = np.interp(tg, t, vs, right=0.0)            # the pulse is back at 0 well before T_TRAN
    S = np.fft.rfft(src)                             # bins at k * DF
    H = np.zeros_like(S)
    H[:len(h)] = h                                   # zero above F_AC_MAX
    y = np.fft.irfft(S * H / 2, n)                   # incident wave = half the open-circuit drive
    m = tg <= T_TRAN
    ytr = np.interp(tg[m], t, vo)
    peak = np.max(np.abs(ytr))
    return 100 * np.max(np.abs(ytr - y[m])) / peak, tg[m], ytr, y[m]


def plot(ac):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    for kind in KINDS:
        f, s21 = ac[kind]
        m = f <= 20e9
        l8 = -20 * np.log10(abs(np.interp(8e9, f, s21.real) + 1j * np.interp(8e9, f, s21.imag)))
        ax.plot(f[m] / 1e9, 20 * np.log10(np.abs(s21[m])), label=f"ch_{kind}: {l8:.2f} dB at 8 GHz")
    ax.axvline(8, color="k", lw=0.7, ls="--")
    ax.text(8.2, -2, "8 GHz", fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|SDD21| (dB), 100 ohm ports")
    ax.set_title("polder-lane channels (ladder alone), benches/channel.py", fontsize=9)
    ax.set_xlim(0, 20)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc/img/channel_loss.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"# wrote {out}", file=sys.stderr)


def main():
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    figs, ac = {}, {}
    for kind in KINDS:
        f, s21 = ac_sdd21(kind, work)
        ac[kind] = (f, s21)
        i = np.nonzero(np.isclose(f, 8e9, rtol=0, atol=DF / 100))[0]
        if len(i) != 1:
            raise RuntimeError("8 GHz is not on the AC grid")
        figs[f"loss_{kind}_db"] = -20 * np.log10(abs(s21[i[0]]))
        t, vs, vo = tran_pulse(kind, work)
        err, *_ = pulse_error(f, s21, t, vs, vo)
        figs[{"long": "pulse_error_pct"}.get(kind, f"pulse_error_{kind}_pct")] = err
    names = ["loss_short_db", "loss_long_db", "loss_20db_db", "pulse_error_pct",
             "pulse_error_short_pct", "pulse_error_20db_pct"]
    for nm in names:
        v = figs.get(nm)
        if v is None or not np.isfinite(v):
            print(f"missing figure {nm}", file=sys.stderr)
            return 1
        print(f"{nm} = {v:.4f}")
    if "--plot" in sys.argv:
        plot(ac)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as e:  # any failed run or parse: no figure, non-zero exit
        print(f"channel bench failed: {e}", file=sys.stderr)
        sys.exit(1)
