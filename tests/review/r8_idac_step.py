"""R8 idac steps"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib  # noqa: E402
sys.path.insert(0, str(ROOT / "lane"))
from gen_lane import wrap  # noqa: E402

ILSB = "3.7u"


def code_bits(c, nunary):
    m = abs(c)
    u = [1 if m >= 8 * (i + 1) else 0 for i in range(nunary)]
    r = m - 8 * sum(u)
    return (1 if c >= 0 else 0), u + [0] * (15 - nunary), [(r >> i) & 1 for i in range(3)]


COMMON = """.option warn=1
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
Vcm cm 0 {vcc-0.25}
Vin inp0 cm 0
Rdp inp0 inp 150
Rdn cm inn 150
"""

DAC_PINS = "xs " + " ".join(f"xu{i}" for i in range(15)) + " xb0 xb1 xb2"


T_HOLD = 0.6e-9     # each code held this long; the DAC's units never switch off, so it settles fast
# Codes within two of zero carry a few uA, so the sign pair's emitter node settles over
# nanoseconds (re about 50 kohm at code 0): read after 0.6 ns, the step across the sign
# change read 1.64 LSB at typical, 1.30 settled.
T_HOLD_NEAR_ZERO = 3e-9


# Codes on the way up are never read, so each is held only T_PASS, up to the last
# N_APPROACH below the top. Those hold T_HOLD, as every code on the way down: about three of
# the npn13G2's 5 ns thermal time constants, so that the top code is read as after the whole
# slow approach (passed at T_PASS up to the top, it read 0.3 mV low at typical).
T_PASS = 0.1e-9
N_APPROACH = 24


def hold_times(order):
    """(start, length) of each code's hold."""
    top = int(np.argmax(order))
    length = np.array([T_PASS if 0 < k < top - N_APPROACH else
                       T_HOLD_NEAR_ZERO if abs(c) <= 2 else T_HOLD for k, c in enumerate(order)])
    return np.concatenate([[0.0], np.cumsum(length)[:-1]]), length


def code_order(lo, hi):
    """Code 0 first (its operating point converges at every corner), up to hi, then down
    to lo: all one-code steps, as the logic makes them. The codes are read on the way
    down, each after a one-code step."""
    return [0] + list(range(1, hi + 1)) + list(range(hi - 1, lo - 1, -1))


def static_deck(corner, nunary, lo, hi):
    """The input sweep at code 0 (dc), then every code in turn held at input 0 in a slow
    transient (a dc sweep across full-scale codes does not converge at every corner)."""
    vdd = spicelib.corners()[corner]["vdd"]
    order = code_order(lo, hi)
    pins = DAC_PINS.split()
    pts = {p: [] for p in pins}
    start, length = hold_times(order)
    for k, c in enumerate(order):
        s_, u, b = code_bits(c, nunary)
        lv = dict(zip(pins, [s_] + u + b))
        for p in pins:
            t = start[k]
            if k == 0:
                pts[p].append((0.0, lv[p] * vdd))
            else:
                pts[p] += [(t, pts[p][-1][1]), (t + 50e-12, lv[p] * vdd)]
    src = "".join(f"V{p} {p} 0 PWL(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts[p]) + ")\n"
                  for p in pins)
    src = "".join(wrap(line) for line in src.splitlines())
    tstop = start[-1] + length[-1]
    return (f"r8static\n{spicelib.header(corner)}{spicelib.cell_includes()}{COMMON}"
            "* master holding: ckp above ckn (L level)\n"
            "Vckp ckp 0 {vcc-0.9}\nVckn ckn 0 {vcc-1.2}\n"
            "X1 inp inn ckp ckn outp outn ofsp ofsn vb vcc 0 slicer\n"
            f"XD ofsp ofsn {DAC_PINS} vb vcc vdd 0 idac ilsb={ILSB}\n"
            + src +
            ".control\n"
            "dc Vin -0.45 0.45 0.0025\nlet vo = v(ofsp) - v(ofsn)\nwrdata transfer.txt vo\n"
            # a 20 ps step stops on timestep too small at 0.4 ns in the slicer's input pair
            f"tran 1p {tstop:.5e} 0 10p\nlet vo = v(ofsp) - v(ofsn)\nwrdata codes_tran.txt vo\n"
            ".endc\n.end\n"), order


def static_steps(corner, nunary, folder, lo, hi):
    text, order = static_deck(corner, nunary, lo, hi)
    spicelib.run(text, folder, "static")
    tr = np.loadtxt(folder / "codes_tran.txt")
    start, length = hold_times(order)
    t_end = start + length - 20e-12
    if tr[-1, 0] < t_end[-1]:
        raise RuntimeError("static run: the code sequence was not simulated to its end")
    down = np.arange(len(order)) >= hi
    vo_at = np.interp(t_end[down], tr[:, 0], tr[:, 1])
    idx = np.argsort(np.array(order)[down])
    codes, vo = np.array(order)[down][idx], vo_at[idx]
    np.savetxt(folder / "codes.txt", np.column_stack([codes, vo]))
    tr = np.loadtxt(folder / "transfer.txt")
    vin, v0 = tr[:, 0], tr[:, 1]
    if not np.all(np.diff(v0) > 0):
        raise RuntimeError("preamp transfer not monotonic over the sweep")
    if np.any(-vo < v0[0]) or np.any(-vo > v0[-1]):
        raise RuntimeError("threshold beyond the input sweep")
    thr = np.interp(-vo, v0, vin)
    return codes, thr, vin, v0


def lsb_of(codes, thr):
    mid = (codes >= -8) & (codes <= 8)
    return np.polyfit(codes[mid], thr[mid], 1)[0]


def summary(codes, thr, vin, v0, lsb):
    steps = np.diff(thr) / lsb
    gain = np.interp(0.0, vin, np.gradient(v0, vin))
    return np.max(np.abs(steps)), np.min(steps), lsb * 1e3, gain, thr[-1] * 1e3, thr[0] * 1e3


def glitch_deck(corner, step):
    s0, u0, b0 = code_bits(31, 7)
    s1, u1, b1 = code_bits(32 if step else 31, 7)
    vdd = spicelib.corners()[corner]["vdd"]
    src = []
    for i, p in enumerate(DAC_PINS.split()):
        a = [s0] + u0 + b0
        b = [s1] + u1 + b1
        va, vb_ = a[i] * vdd, b[i] * vdd
        src.append(f"V{p} {p}_src 0 PWL(0 {va} 400p {va} 430p {vb_})\nR{p} {p}_src {p} 500\n")
    return (f"r8glitch\n{spicelib.header(corner)}{spicelib.cell_includes()}{COMMON}"
            "Vckp ckhp 0 PULSE({vcc-0.3} {vcc} 20p 15p 15p 47.5p 125p)\n"
            "Vckn ckhn 0 PULSE({vcc} {vcc-0.3} 20p 15p 15p 47.5p 125p)\n"
            "Rckp ckhp ckbp 50\nRckn ckhn ckbn 50\n"
            "XQce1 vcc ckbp ckp 0 npn13G2 Nx=2\nXQce2 vcc ckbn ckn 0 npn13G2 Nx=2\n"
            "XQct1 ckp vb cet1 0 npn13G2 Nx=8\nXRct1 cet1 0 0 rsil w=2u l=33.9u\n"
            "XQct2 ckn vb cet2 0 npn13G2 Nx=8\nXRct2 cet2 0 0 rsil w=2u l=33.9u\n"
            "X1 inp inn ckp ckn outp outn ofsp ofsn vb vcc 0 slicer\n"
            "Xofs ofsp ofsn 0 0 0 0 0 0 0 vb vcc vdd 0 idac_ofs ilsb=2.1u\n"
            f"XD ofsp ofsn {DAC_PINS} vb vcc vdd 0 idac ilsb={ILSB}\n"
            + "".join(src) +
            "Cw_outp outp 0 9f\nCw_outn outn 0 9f\n"
            ".control\ntran 1p 1.4n\nlet vo = v(ofsp) - v(ofsn)\nwrdata glitch.txt vo\n"
            ".endc\n.end\n")


def glitch(corner, folder, gain, lsb_mv):
    w = {}
    for step in (0, 1):
        f = folder / f"g{step}"
        spicelib.run(glitch_deck(corner, step), f, "glitch")
        d = np.loadtxt(f / "glitch.txt")
        w[step] = d
    t = np.union1d(w[0][:, 0], w[1][:, 0])
    diff = np.interp(t, w[1][:, 0], w[1][:, 1]) - np.interp(t, w[0][:, 0], w[0][:, 1])
    thr = -diff / gain * 1e3 / lsb_mv             # threshold move in LSB against no step
    before = thr[(t > 300e-12) & (t < 400e-12)]
    after = thr[(t > 1.2e-9)]
    if len(before) == 0 or len(after) == 0:
        raise RuntimeError("glitch run too short")
    lo, hi = min(0.0, after.mean()), max(0.0, after.mean())
    win = thr[(t > 400e-12)]
    exc = np.maximum(win - hi, lo - win).max()
    return max(exc, 0.0), after.mean()


def main():
    out = ROOT / "build/dfe/r8"
    corner = "typical"
    worst = 0.0
    res = {}
    # one sweep of the error DAC (sign + 7) over its whole signed range; for |code| <= 63
    # its state is exactly the h1 DAC's (u7..u14 low), so h1's figures are that subset
    c, thr, vin, v0 = static_steps(corner, 15, out / "eth", -127, 127)
    lsb = lsb_of(c, thr)
    sub = np.abs(c) <= 63
    for name, (codes, th) in (("h1", (c[sub], thr[sub])), ("eth", (c, thr))):
        smax, smin, lsb_mv, gain, tmax, tmin = summary(codes, th, vin, v0, lsb)
        res[name] = (lsb_mv, gain)
        print(f"figure idac_step_max_lsb_{name} = {smax:.3f}")
        print(f"figure idac_step_min_lsb_{name} = {smin:.3f}")
        print(f"figure idac_lsb_mv_{name} = {lsb_mv:.3f}")
        print(f"figure idac_threshold_min_mv_{name} = {tmin:.1f}")
        print(f"figure idac_threshold_max_mv_{name} = {tmax:.1f}")
        worst = max(worst, smax)
    lsb_mv, gain = res["h1"]
    print(f"figure preamp_gain = {gain:.3f}")
    g, final = glitch(corner, out / "glitch", gain, lsb_mv)
    print(f"figure idac_carry_step_lsb = {final:.3f}")
    print(f"figure idac_glitch_lsb = {g:.3f}")
    print(f"figure idac_step_max_lsb = {worst:.3f}")
    if worst <= 1.5:
        print("result: pass")
    else:
        print(f"result: miss largest one-code step {worst:.2f} LSB > 1.5")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as e:
        print(f"could not run: {e}", file=sys.stderr)
        sys.exit(2)
