#!/usr/bin/env python3
"""F3 and F4 gain plan"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import sources  # noqa: E402
import spicelib  # noqa: E402
from model.analysis import MODE_CODES  # noqa: E402

BUILD = ROOT / "build/review/f3_f4"
CORNERS = ("typical", "slow", "slow_cold", "fast")
# the long span is the gain plan's (F4); the short span is the mode's own search range
CODES = {"long": range(8, 16), "short": MODE_CODES["short"]}
UI = 62.5e-12
DF = 50e6            # 20 ns window: the longest tail is well inside it
F_MAX = 40e9
WORKERS = 2

# gain plan limits
H0_LOW, H0_HIGH = 120e-3, 230e-3     # long channel, every code 8..15
ETH_FULL = 340e-3                     # error DAC's full scale
ETH_USE = 0.8 * ETH_FULL              # h0 + |h1| at least 20 % under it
SLICER_RANGE = 600e-3                 # slicer's stated input range, peak to peak
SLOW = ("slow", "slow_cold")


def trim_code(corner):
    """The corner's trim code, as benches/term.sp finds it (nearest 50 ohm at 25 C)."""
    title, _, body = (ROOT / "benches/term.sp").read_text().partition("\n")
    log = spicelib.run(title + "\n" + spicelib.header(corner) + spicelib.cell_includes() + body,
                       BUILD / corner / "term", "term")
    m = spicelib.measures(log)
    if "trim_code" not in m:
        raise RuntimeError(f"{corner}: term.sp printed no trim_code")
    return int(m["trim_code"])


def deck(corner, channel, trim, codes, folder):
    path, name = sources.channel_include(channel)
    npts = int(round((F_MAX - DF) / DF)) + 1
    t = [(trim >> k) & 1 for k in range(4)]
    body = f"""
.include {path}
.csparam vddv={{vdd}}
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
Iref vcc iref 100u
Rref vcc iref 1meg
XB iref vb vcc 0 bias

* transmitter impedance: 1 V differential open circuit behind 50 ohm a leg
Vtp tp 0 dc 0 ac 0.5
Vtn tn 0 dc 0 ac -0.5
Rtp tp txp 50
Rtn tn txn 50
Ctp txp 0 200f
Ctn txn 0 200f
Cap txp chp 100n
Can txn chn 100n
Xch chp chn padp padn 0 {name}

* pads and front end at the trim code
XPp padp corep vcc 0 esd_pad
XPn padn coren vcc 0 esd_pad
Vt0 t0s 0 {{vdd*{t[0]}}}
Vt1 t1s 0 {{vdd*{t[1]}}}
Vt2 t2s 0 {{vdd*{t[2]}}}
Vt3 t3s 0 {{vdd*{t[3]}}}
XLt0 t0s t0 vcc vdd 0 level_shift
XLt1 t1s t1 vcc vdd 0 level_shift
XLt2 t2s t2 vcc vdd 0 level_shift
XLt3 t3s t3 vcc vdd 0 level_shift
XFE corep coren fp fn t0 t1 t2 t3 vb vcc 0 fe_darlington
Cw_fp fp 0 15f
Cw_fn fn 0 15f

* CTLE codes and cal through level shifters
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Vlo alo 0 0
XL0 a0 c0 vcc vdd 0 level_shift
XL1 a1 c1 vcc vdd 0 level_shift
XL2 a2 c2 vcc vdd 0 level_shift
XL3 a3 c3 vcc vdd 0 level_shift
XLlo alo lo vcc vdd 0 level_shift
Cw_c0 c0 0 15f
Cw_c1 c1 0 15f
Cw_c2 c2 0 15f
Cw_c3 c3 0 15f

* the chain
X1 fp fn o1p o1n c0 c1 c2 c3 lo vb vcc 0 ctle_stage
Cw_o1p o1p 0 7.5f
Cw_o1n o1n 0 7.5f
X2 o1p o1n o2p o2n c0 c1 c2 c3 0 vb vcc 0 ctle_stage
Cw_o2p o2p 0 7.5f
Cw_o2n o2n 0 7.5f
X3 o2p o2n o3p o3n vb vcc 0 slicer_buffer
Cw_o3p o3p 0 112.5f
Cw_o3n o3n 0 112.5f

* five slicers, clock held at L level
Vckp ckp0 0 1.5
Vckn ckn0 0 1.3
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
XS1 o3p o3n ckp ckn s1p s1n f1p f1n vb vcc 0 slicer
XS2 o3p o3n ckp ckn s2p s2n f2p f2n vb vcc 0 slicer
XS3 o3p o3n ckp ckn s3p s3n f3p f3n vb vcc 0 slicer
XS4 o3p o3n ckp ckn s4p s4n f4p f4n vb vcc 0 slicer
XS5 o3p o3n ckp ckn s5p s5n f5p f5n vb vcc 0 slicer

.control
set noaskquit
set wr_singlescale
"""
    for code in codes:
        b = [(code >> k) & 1 for k in range(4)]
        body += f"echo \"code {code}\"\n"
        for k in range(4):
            body += f"alter va{k} dc = $&vddv\n" if b[k] else f"alter va{k} dc = 0\n"
        body += (f"ac lin {npts} {DF:g} {F_MAX:g}\n"
                 f"let h = v(o3p)-v(o3n)\n"
                 f"let g = v(o2p)-v(o2n)\n"
                 f"wrdata {folder}/h_c{code}.dat real(h) imag(h) real(g) imag(g)\n"
                 f"destroy all\n")
    body += ".endc\n.end\n"
    return f"f3_f4 {corner} {channel}\n" + spicelib.header(corner) + spicelib.cell_includes() + body


def read_h(path):
    """Frequency, slicer input and slicer_buffer input (differential, per volt open circuit)."""
    d = np.loadtxt(path)
    return d[:, 0], d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]


def pulse(f, h):
    """1-UI pulse at the slicer for one symbol of amplitude A, by inverse FFT."""
    if abs(f[0] - DF) > 1e-3 * DF or np.max(np.abs(np.diff(f) - DF)) > 1e-3 * DF:
        raise RuntimeError("frequency grid is not the expected linear grid")
    tau = sources.TX_FILTER / sources.T2080_PER_TAU
    amp = sources.TX_VOC / 2                      # open-circuit volts for +A
    ff = np.concatenate(([0.0], f))
    # the 100 nF coupling's corner (about 16 kHz) lies far below the window's 50 MHz
    # resolution: the DC point takes the lowest swept value, so no false offset spreads
    hh = np.concatenate(([h[0].real], h))
    edge = 1.0 / (1 + 2j * np.pi * ff * tau) ** 2
    x = amp * UI * np.sinc(ff * UI) * np.exp(-1j * np.pi * ff * UI)
    n = 2 * (len(ff) - 1)
    nfft = 16 * n                                 # zero padding: 0.78 ps time steps
    spec = np.zeros(nfft // 2 + 1, complex)
    spec[:len(ff)] = hh * edge * x
    p = np.fft.irfft(spec, nfft) * nfft * DF
    t = np.arange(nfft) / (nfft * DF)
    return t, p


def cursors(t, p):
    k = int(np.argmax(p))
    h0 = p[k]
    hm1, h1, h2 = np.interp(t[k] + np.array([-UI, UI, 2 * UI]), t, p)
    return h0, hm1, h1, h2


def worst_swing(t, p):
    """Worst-pattern peak to peak: every cursor of the pulse adding up."""
    step = int(round(UI / (t[1] - t[0])))
    k0 = int(np.argmax(p))
    return 2 * np.sum(np.abs(p[k0 % step::step]))


def run(corner, channel):
    trim = TRIMS[corner]
    folder = BUILD / corner / channel
    folder.mkdir(parents=True, exist_ok=True)
    print(f"running {corner} {channel} (trim code {trim})", flush=True)
    spicelib.run(deck(corner, channel, trim, CODES[channel], folder), folder, "chain")
    out = {}
    for code in CODES[channel]:
        f, h, g = read_h(folder / f"h_c{code}.dat")
        t, p = pulse(f, h)
        _, q = pulse(f, g)
        out[code] = cursors(t, p) + (worst_swing(t, q), worst_swing(t, p))
    return corner, channel, out


TRIMS = {}


def main():
    global CORNERS
    if len(sys.argv) > 1:                         # a subset while designing
        CORNERS = tuple(sys.argv[1:])
    try:
        with ThreadPoolExecutor(WORKERS) as ex:
            for corner, code in zip(CORNERS, ex.map(trim_code, CORNERS)):
                TRIMS[corner] = code
            jobs = [(c, ch) for c in CORNERS for ch in ("long", "short")]
            results = list(ex.map(lambda a: run(*a), jobs))
    except Exception as e:  # a failed run or a missing file: the check can't run
        print(f"error: {e}")
        return 2
    print("estimate: tests/review/f3_f4_gain_plan.py (schematic AC cascade, small signal, "
          "pulse by inverse FFT)")
    misses = []
    res = {(c, ch): out for c, ch, out in results}
    for corner in CORNERS:
        print(f"figure trim_code_{corner} = {TRIMS[corner]}")
        for ch in ("long", "short"):
            for code, (h0, hm1, h1, h2, swing_in, swing) in res[(corner, ch)].items():
                print(f"figure h0_mv_{ch}_{corner}_c{code} = {1e3 * h0:.1f}")
                print(f"figure h1_mv_{ch}_{corner}_c{code} = {1e3 * h1:.1f}")
                print(f"figure hm1_mv_{ch}_{corner}_c{code} = {1e3 * hm1:.1f}")
                print(f"figure h2_mv_{ch}_{corner}_c{code} = {1e3 * h2:.1f}")
                print(f"figure sbuf_in_ppd_mv_{ch}_{corner}_c{code} = {1e3 * swing_in:.0f}")
                print(f"figure slicer_in_ppd_mv_{ch}_{corner}_c{code} = {1e3 * swing:.0f}")

        # long channel: every code, not only where h1 crosses zero
        long = res[(corner, "long")]
        h0 = {c: v[0] for c, v in long.items()}
        eth = {c: v[0] + abs(v[2]) for c, v in long.items()}
        print(f"figure h0_long_min_mv_{corner} = {1e3 * min(h0.values()):.1f}")
        print(f"figure h0_long_max_mv_{corner} = {1e3 * max(h0.values()):.1f}")
        print(f"figure eth_need_long_max_mv_{corner} = {1e3 * max(eth.values()):.1f}")
        high = [c for c in h0 if h0[c] > H0_HIGH]
        if high:
            misses.append(f"long h0 over {1e3 * H0_HIGH:.0f} mV at codes {high} at {corner} "
                          f"(up to {1e3 * max(h0.values()):.1f} mV)")
        low = [c for c in h0 if h0[c] < H0_LOW]
        if corner in SLOW and low:
            misses.append(f"long h0 under {1e3 * H0_LOW:.0f} mV at codes {low} at {corner} "
                          f"(down to {1e3 * min(h0.values()):.1f} mV)")
        full = [c for c in eth if eth[c] > ETH_USE]
        if full:
            misses.append(f"long h0 + |h1| over {1e3 * ETH_USE:.0f} mV (80 % of the error DAC) "
                          f"at codes {full} at {corner} (up to {1e3 * max(eth.values()):.1f} mV)")
        if not (long[8][2] > 0 > long[15][2]):
            misses.append(f"long h1 does not change sign from code 8 ({1e3 * long[8][2]:.1f} mV)"
                          f" to 15 ({1e3 * long[15][2]:.1f} mV) at {corner}")

        # short channel: what the slicers see
        short = res[(corner, "short")]
        pp = {c: v[5] for c, v in short.items()}
        print(f"figure slicer_in_ppd_short_max_mv_{corner} = {1e3 * max(pp.values()):.0f}")
        over = [c for c in pp if pp[c] > SLICER_RANGE]
        if over:
            misses.append(f"short channel over {1e3 * SLICER_RANGE:.0f} mVppd at the slicer at "
                          f"codes {over} at {corner} (up to {1e3 * max(pp.values()):.0f} mVppd)")
        print(f"figure short_h1_sign_change_{corner} = "
              f"{int(short[min(short)][2] > 0 > short[max(short)][2])}")
    print("result: pass" if not misses else "result: miss " + "; ".join(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
