"""Channel two-port"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sources    # noqa: E402
import spicelib   # noqa: E402

Z0 = 100.0          # differential reference, ohm
DF = 20e6           # frequency step: the inverse FFT spans 1 / DF = 50 ns
F_MAX = 128e9       # above it the ladder (80 GHz cut-off) and the blocks pass nothing


def grid():
    """The model's frequency grid DF .. F_MAX (DC is added by the pulse cascade)."""
    return np.arange(1, int(round(F_MAX / DF)) + 1) * DF


# ngspice AC of the ladder
def s_params(kind, work):
    """S of channel `kind` between 100 ohm differential ports, on grid().

    Two copies of the ladder in one deck, X1 driven at its input and X2 at its output;
    with 2 V open circuit, S11 = V1 - 1 and S21 = V2."""
    path, sub = sources.channel_include(kind)
    f = grid()
    deck = (f"* channel {kind}: differential S-parameters, 50 ohm per leg\n"
            f".include {path}\n"
            "Va1p a1p 0 dc 0 ac 1\nVa1n a1n 0 dc 0 ac 1 180\n"
            "Ra1p a1p i1p 50\nRa1n a1n i1n 50\n"
            f"X1 i1p i1n o1p o1n 0 {sub}\n"
            "Rl1p o1p 0 50\nRl1n o1n 0 50\n"
            "Va2p a2p 0 dc 0 ac 1\nVa2n a2n 0 dc 0 ac 1 180\n"
            "Ra2p a2p o2p 50\nRa2n a2n o2n 50\n"
            f"X2 i2p i2n o2p o2n 0 {sub}\n"
            "Rl2p i2p 0 50\nRl2n i2n 0 50\n"
            f".control\nac lin {len(f)} {f[0]:g} {f[-1]:g}\n"
            f"wrdata s_{kind}.dat v(i1p)-v(i1n) v(o1p)-v(o1n) v(o2p)-v(o2n) v(i2p)-v(i2n)\n"
            ".endc\n.end\n")
    work = Path(work)
    log = spicelib.run(deck, work, f"s_{kind}")
    bad = [ln for ln in log.splitlines() if "warning" in ln.lower()]
    if bad:
        raise RuntimeError(f"ngspice warned in the S-parameter run of {kind}: {bad[0]}")
    d = np.loadtxt(work / f"s_{kind}.dat")
    if d.shape[0] != len(f) or not np.allclose(d[:, 0], f, rtol=1e-9):
        raise RuntimeError(f"S-parameter run of {kind}: frequency grid not as asked")
    v = [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(4)]   # wrdata repeats f
    voc = 2.0                      # +1 / -1 per leg open circuit
    s11 = 2 * v[0] / voc - 1
    s21 = 2 * v[1] / voc
    s22 = 2 * v[2] / voc - 1
    s12 = 2 * v[3] / voc
    s = np.array([[s11, s12], [s21, s22]])
    if not np.all(np.isfinite(s)):
        raise RuntimeError(f"S-parameters of {kind} not finite")
    return f, s


# A symmetric pair keeps its odd mode apart, so the differential two-port of the coupled
# ladder is exact.
def abcd_from_s(s, z0=Z0):
    (s11, s12), (s21, s22) = s
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.array([[a, b], [c, d]])


# two-port elements
def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def cascade(*ms):
    out = ms[0]
    for m in ms[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def transmitter(f):
    """The bench transmitter's source impedance, pad and coupling as a differential two-port."""
    jw = 2j * np.pi * np.asarray(f, complex)
    return cascade(series(np.full_like(jw, 2 * sources.RS)),
                   shunt(jw * sources.C_PAD / 2),
                   series(2 / (jw * sources.C_AC_TX)))


def pad_response(abcd_channel, f, zin_diff):
    """V(pad diff) / V(source open-circuit diff) with the receiver's zin_diff as load.

    H_pad = 1 / (A + B / zin_diff) of the transmitter and channel in cascade."""
    (a, b), _ = cascade(transmitter(f), abcd_channel)
    return 1.0 / (a + b / zin_diff)


def channel(kind, work):
    """(f, ABCD of the ladder alone) for channel `kind`, from ngspice AC in `work`."""
    f, s = s_params(kind, work)
    return f, abcd_from_s(s)
