"""R3 demux timing"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib  # noqa: E402

UI = 62.5e-12
T8 = 2 * UI
START = 1.0e-9          # data starts after the dividers run (supplies static from t = 0)
N_UI = 48               # PRBS7 bits sent (6 words)
SEED = 62               # PRBS7 start state: every sub-stream toggles >= 6 times
TAIL = 1.0e-9           # pipeline latency to the last S update
# Set the largest time step to 3 ps, as the DFE loop's: at 2 ps three fifths of the steps
# sat at the limit.
MAX_STEP = "3p"


def prbs7(n, seed=0x7F):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


CLOCK = """* bench CK8: linear 25 ps ramps (15 ps 20-80 %), centred at t = 0, 50 ohm, 100 nF
Vsp sp 0 PWL(0 0 12.5p 0.3 50p 0.3 75p -0.3 112.5p -0.3 125p 0) r=0
Vsn sn 0 PWL(0 0 12.5p -0.3 50p -0.3 75p 0.3 112.5p 0.3 125p 0) r=0
Rsp sp sp1 50
Rsn sn sn1 50
Cacp sp1 ck8p 100n
Cacn sn1 ck8n 100n
Cpadp ck8p 0 100f
Cpadn ck8n 0 100f
"""

TREE = """Vcc vcc 0 {vcc}
Vdmx vccm 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 1meg
Xbias iref vb vcc 0 bias
Xrx ck8p ck8n ckhp ckhn vb vcc 0 clk_rx
Cw_ckhp ckhp 0 12f $ 80 um
Cw_ckhn ckhn 0 12f
Xbufa ckhp ckhn cksp cksn vb vcc 0 clk_buf
Cslp cksp 0 250f $ slicer clock pairs and five 150 um branches (equivalent)
Csln cksn 0 250f
Xbufb ckhp ckhn ckmp ckmn vb vcc 0 clk_buf_m
Cw_ckmp ckmp 0 67.5f $ three 150 um branches
Cw_ckmn ckmn 0 67.5f
Xml1 ckmp ckmn vb vcc 0 ckld n=15
Xml2 ckmn ckmp vb vcc 0 ckld n=15
Xdv ckmp ckmn c4ip c4in c4qp c4qn vb vcc 0 div2
Cw_c4ip c4ip 0 45f $ 2 x 150 um: demux E and div2_2g
Cw_c4in c4in 0 45f
Cw_c4qp c4qp 0 22.5f $ 150 um: demux O
Cw_c4qn c4qn 0 22.5f
Xdv2 c4ip c4in c2ip c2in c2qp c2qn vb vcc 0 div2_2g
Cw_c2ip c2ip 0 90f $ 4 x 150 um: four demux12_2g, retime, converter
Cw_c2in c2in 0 90f
Cw_c2qp c2qp 0 22.5f $ 150 um
Cw_c2qn c2qn 0 22.5f
Xrt c2ip c2in vb vcc 0 ckld n=8
Xcvk c2ip c2in vcc 0 cvinl
* DE and DO drivers (bench CML stages), their wires and the mux-latch select inputs
Xdre die din dep den vb vcc 0 drv
Xdro doe don_i dop don vb vcc 0 drv
Cw_dep dep 0 30f $ 200 um
Cw_den den 0 30f
Cw_dop dop 0 30f
Cw_don don 0 30f
Csel_dep dep 0 10f
Csel_den den 0 10f
Csel_dop dop 0 10f
Csel_don don 0 10f
* the 1:4 (its own supply for its current)
Xd4e dep den c4ip c4in e0p e0n e1p e1n vb vccm 0 demux12
Xd4o dop don c4qp c4qn o0p o0n o1p o1n vb vccm 0 demux12
Cw_e0p e0p 0 9f $ 60 um to the second stage
Cw_e0n e0n 0 9f
Cw_e1p e1p 0 9f
Cw_e1n e1n 0 9f
Cw_o0p o0p 0 9f
Cw_o0n o0n 0 9f
Cw_o1p o1p 0 9f
Cw_o1n o1n 0 9f
* S mapping: stage-1 q1 (older) -> S0/S4 (E), S1/S5 (O); stage-1 q0 (newer) -> S2/S6, S3/S7;
* stage-2 q1 (older) -> the lower index
Xd2e1 e1p e1n c2ip c2in s4p s4n s0p s0n vb vccm 0 demux12_2g
Xd2e0 e0p e0n c2ip c2in s6p s6n s2p s2n vb vccm 0 demux12_2g
Xd2o1 o1p o1n c2ip c2in s5p s5n s1p s1n vb vccm 0 demux12_2g
Xd2o0 o0p o0n c2ip c2in s7p s7n s3p s3n vb vccm 0 demux12_2g
Xcv0 s0p s0n vcc 0 cvin
Xcv1 s1p s1n vcc 0 cvin
Xcv2 s2p s2n vcc 0 cvin
Xcv3 s3p s3n vcc 0 cvin
Xcv4 s4p s4n vcc 0 cvin
Xcv5 s5p s5n vcc 0 cvin
Xcv6 s6p s6n vcc 0 cvin
Xcv7 s7p s7n vcc 0 cvin

* clock-pair load (bench equivalent of a latch's clock pair): npn13G2 Nx=2 pair on n units
* of the bias line, collectors into the emitters of a data pair at the H-level CM
.subckt ckld ckp ckn vb vcc vss n=12
Eh h vss vcc vss 1
Vh h hh 0.15
XQc1 xa ckp t vss npn13G2 Nx=2
XQc2 xb ckn t vss npn13G2 Nx=2
XQa ya hh xa vss npn13G2 Nx=2
XQb yb hh xb vss npn13G2 Nx=2
Rla vcc ya {0.3/(n*100u)}
Rlb vcc yb {0.3/(n*100u)}
XQt t vb et vss npn13G2 Nx={n/2} m=2
XRe et vss vss rsil w={n*0.1u} l=13u
.ends ckld

* converter input (bench equivalent of the cml2cmos input stage, its CMOS amplifier left
* out for run time): npn13G2 Nx=1 followers, one diode each, 5.2 k rppd pull-downs
.subckt cvin inp inn vcc vss
XQfp vcc inp fp vss npn13G2 Nx=1
XQfn vcc inn fn vss npn13G2 Nx=1
XQdp fp fp ap vss npn13G2 Nx=1
XQdn fn fn an vss npn13G2 Nx=1
XRp ap vss vss rppd w=0.5u l=10u
XRn an vss vss rppd w=0.5u l=10u
.ends cvin

* the same for the L-level CK2 converter (cml2cmos_l input: followers under a collector diode)
.subckt cvinl inp inn vcc vss
XQc vcc vcc cc vss npn13G2 Nx=2
XQfp cc inp ap vss npn13G2 Nx=1
XQfn cc inn an vss npn13G2 Nx=1
XRp ap vss vss rppd w=0.5u l=10u
XRn an vss vss rppd w=0.5u l=10u
.ends cvinl

* bench data driver: CML pair, 1 mA, 300 ohm loads (300 mV per side at H level); its
* inputs sit at 0.72 VCC so that no device of it exceeds 1.6 V
.subckt drv a an yp yn vb vcc vss
XQ1 yn a te vss npn13G2 Nx=1
XQ2 yp an te vss npn13G2 Nx=1
XRl1 vcc yp vss rppd w=2u l=2.04u
XRl2 vcc yn vss rppd w=2u l=2.04u
XQt te vb et vss npn13G2 Nx=5 m=2
XRe et vss vss rsil w=1u l=13u
.ends drv
"""

SAVE = ("v(ck8p) v(ck8n) v(ckmp) v(ckmn) v(c4ip) v(c4in) v(c4qp) v(c4qn) v(c2ip) v(c2in) "
        "v(die) v(din) v(doe) v(don_i) v(dep) v(den) v(dop) v(don) v(e0p) v(e0n) v(e1p) "
        "v(e1n) v(o0p) v(o0n) v(o1p) v(o1n) "
        + " ".join(f"v(s{k}p) v(s{k}n)" for k in range(8)) + " i(vdmx)")


SAVE_CAL = "v(ckmp) v(ckmn) v(die) v(din) v(doe) v(don_i) v(dep) v(den) v(dop) v(don)"


def pwl(times_vals):
    return "PWL(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in times_vals) + ")"


def data_sources(vcc, bits_e, bits_o, t_e, t_o, ramp=25e-12):
    """PWL driver inputs at 0.72 VCC +- 0.2 V. bits_x[i] holds from t_x[i] (crossing)."""
    cm, a = 0.72 * vcc, 0.2

    def wave(bits, ts):
        pts = [(0.0, cm + (a if bits[0] else -a))]
        prev = bits[0]
        for b, t in zip(bits[1:], ts[1:]):
            if b != prev:
                v0, v1 = (cm + a, cm - a) if prev else (cm - a, cm + a)
                pts += [(t - ramp / 2, v0), (t + ramp / 2, v1)]
                prev = b
        return pts

    pe, po = wave(bits_e, t_e), wave(bits_o, t_o)
    inv = lambda pts: [(t, 2 * cm - v) for t, v in pts]  # noqa: E731
    return (f"Vdie die 0 {pwl(pe)}\nVdin din 0 {pwl(inv(pe))}\n"
            f"Vdoe doe 0 {pwl(po)}\nVdon don_i 0 {pwl(inv(po))}\n")


def deck(corner, body_sources, tstop, datafile, cal=False):
    tree = TREE
    if cal:   # the clock path to the mux-latches, div2 with its wires, the drivers
        keep = []
        for ln in TREE.splitlines():
            if ln.startswith(("Xdv2", "Xrt", "Xcv", "Xd4", "Xd2", "Cw_e", "Cw_o", "Cw_c2")):
                continue
            keep.append(ln)
        tree = "\n".join(keep) + "\n"
    return ("* r3 demux timing\n" + spicelib.header(corner) + spicelib.cell_includes() +
            CLOCK + tree + body_sources +
            ".options warn=1 maxwarns=400\n"
            "* 1 Tohm from every node to ground (2 pA): without it the operating point's gmin\n"
            "* stepping reports a singular matrix at fast before it finds the same point\n"
            ".options rshunt=1e12\n.control\n"
            f"tran 1p {tstop:.4e} 0 {MAX_STEP}\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"wrdata {datafile} {SAVE_CAL if cal else SAVE}\n.endc\n.end\n")


def read(path):
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    return {n: d[:, i] for i, n in enumerate(names)}


def crossings(t, v, direction=0):
    """Times where v crosses 0 (linear interpolation); direction +1 rising, -1 falling."""
    v = np.where(v == 0.0, 1e-15, v)          # an exact zero is no crossing of its own
    s = np.sign(v)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        if direction and np.sign(v[i + 1] - v[i]) != direction:
            continue
        out.append(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def diff(d, p, n):
    return d[f"v({p})"] - d[f"v({n})"]


def calibrate(corner, work):
    """Edges of CK8 at the mux-latch clock pins and the drivers' own delay."""
    c = spicelib.corners()[corner]
    vcc = c["params"]["vcc"]
    ts = [0.7e-9, 0.95e-9]
    src = data_sources(vcc, [0, 1, 0], [0, 1, 0], [0.0] + ts, [0.0] + ts)
    log = spicelib.run(deck(corner, src, 1.2e-9, work / "cal.dat", cal=True), work, "cal")
    d = read(work / "cal.dat")
    t = d["time"]
    ckm = crossings(t, diff(d, "ckmp", "ckmn"), +1)
    ckm = ckm[ckm > 0.5e-9]
    de_in = crossings(t, diff(d, "die", "din"))
    de_out = crossings(t, diff(d, "dep", "den"))
    do_in = crossings(t, diff(d, "doe", "don_i"))
    do_out = crossings(t, diff(d, "dop", "don"))
    if len(ckm) < 2 or len(de_in) < 2 or len(de_out) < 2 or len(do_out) < 2:
        raise RuntimeError("calibration run: clock or driver edges missing")
    phase = float(np.mod(ckm[0], T8))
    drv_e = float(np.mean(de_out[:2] - de_in[:2]))
    drv_o = float(np.mean(do_out[:2] - do_in[:2]))
    return phase, drv_e, drv_o, log


def build(corner, work, delay):
    phase, drv_e, drv_o, _ = calibrate(corner, work)
    c = spicelib.corners()[corner]
    vcc = c["params"]["vcc"]
    bits = prbs7(N_UI, SEED)
    k0 = int(np.ceil((START - phase) / T8))
    t_rise = phase + (k0 + np.arange(N_UI // 2)) * T8     # CK8 rising at the mux-latches
    t_e = t_rise + delay - drv_e                          # driver input crossings
    t_o = t_rise + T8 / 2 + delay - drv_o
    src = data_sources(vcc, bits[0::2], bits[1::2], t_e, t_o)
    tstop = float(t_rise[-1] + T8 + TAIL)
    return bits, src, tstop, phase, drv_e, drv_o, t_rise


def margins(d):
    t = d["time"]
    stages = {  # name: (data p/n, clock p/n, input bit period, clock period)
        "d4e": (("dep", "den"), ("c4ip", "c4in"), 2 * UI, 4 * UI),
        "d4o": (("dop", "don"), ("c4qp", "c4qn"), 2 * UI, 4 * UI),
        "d2e0": (("e0p", "e0n"), ("c2ip", "c2in"), 4 * UI, 8 * UI),
        "d2e1": (("e1p", "e1n"), ("c2ip", "c2in"), 4 * UI, 8 * UI),
        "d2o0": (("o0p", "o0n"), ("c2ip", "c2in"), 4 * UI, 8 * UI),
        "d2o1": (("o1p", "o1n"), ("c2ip", "c2in"), 4 * UI, 8 * UI),
    }
    out = {}
    for name, ((dp, dn), (cp, cn), tbit, tclk) in stages.items():
        tx = crossings(t, diff(d, dp, dn))
        tx = tx[tx > START]
        ck = crossings(t, diff(d, cp, cn))
        if len(tx) < 4:
            raise RuntimeError(f"{name}: too few data transitions")
        ck = ck[(ck > tx[0]) & (ck < tx[-1])]
        if len(ck) < 4:
            raise RuntimeError(f"{name}: too few clock edges inside the data")
        dist = np.array([np.min(np.abs(tx - x)) for x in ck])
        out[name] = (float(dist.min()), float(dist.min() / tbit), float(dist.min() / tclk))
    return out


def check_bits(d, bits):
    """Sample S0..S7 mid-way between 2 GHz I rising edges; find the one latency."""
    t = d["time"]
    c2 = crossings(t, diff(d, "c2ip", "c2in"), +1)
    samples = c2[:-1] + 0.5 * np.diff(c2)
    words = []
    for ts in samples:
        if ts < START + 0.9e-9:
            continue
        i = np.searchsorted(t, ts)
        words.append([int(diff(d, f"s{k}p", f"s{k}n")[i] > 0) for k in range(8)])
    best = None
    for off in range(-len(bits), len(bits)):
        err = n = 0
        for j, w in enumerate(words):
            for k in range(8):
                idx = off + 8 * j + k
                if 0 <= idx < len(bits):
                    n += 1
                    err += int(w[k] != bits[idx])
        if n >= 8 * max(1, len(words) - 3) and (best is None or err < best[0]):
            best = (err, n, off)
    if best is None:
        raise RuntimeError("no S word could be compared")
    return best


def run_corner(corner, delay):
    work = ROOT / "build/clocks/r3" / corner
    bits, src, tstop, phase, drv_e, drv_o, _ = build(corner, work, delay)
    log = spicelib.run(deck(corner, src, tstop, work / "r3.dat"), work, "r3")
    d = read(work / "r3.dat")
    m = margins(d)
    err, n, off = check_bits(d, bits)
    soa = sum(1 for ln in log.splitlines() if "exceeded" in ln and "xbias" not in ln)
    sel = d["time"] > START
    i_dmx = -float(np.mean(d["i(vdmx)"][sel])) * 1e3
    return m, (err, n, off), soa, i_dmx, phase, (drv_e, drv_o)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--delay-ps", type=float, default=30.0)
    ap.add_argument("--corners", nargs="+", default=["slow_cold", "fast"])
    ap.add_argument("--write-deck")
    a = ap.parse_args()
    delay = a.delay_ps * 1e-12
    if a.write_deck:
        work = ROOT / "build/clocks/r3/deck"
        bits, src, tstop, *_ = build("typical", work, delay)
        text = deck("typical", src, tstop, "demux.dat")
        meas = ("meas tran sp_hi max v(s0p) from=2.5n to=4.5n\n"
                "meas tran sp_lo min v(s0p) from=2.5n to=4.5n\n"
                "meas tran sn_hi max v(s0n) from=2.5n to=4.5n\n"
                "meas tran sn_lo min v(s0n) from=2.5n to=4.5n\n"
                "let s0_hi = (sp_hi + sn_hi + abs(sp_hi - sn_hi))/2\n"
                "let s0_lo = (sp_lo + sn_lo - abs(sp_lo - sn_lo))/2\n"
                "meas tran e0_hi max v(e0p) from=2n to=4.5n\n"
                "meas tran e0_lo min v(e0p) from=2n to=4.5n\n"
                "meas tran i_tree avg i(vdmx) from=2n to=4.5n\n"
                "let s_swing_mv = (s0_hi - s0_lo)*1000\nlet s_cm_v = (s0_hi + s0_lo)/2\n"
                "let e_swing_mv = (e0_hi - e0_lo)*1000\nlet e_cm_v = (e0_hi + e0_lo)/2\n"
                "let i_demux_tree_ma = -i_tree*1000\n"
                "print s_swing_mv s_cm_v e_swing_mv e_cm_v i_demux_tree_ma\n")
        text = text.replace(".endc", meas + ".endc")
        title = "* demux: the CML 1:4 from DE/DO (bench CML drivers at the lane's times, typical)\n"
        body = text.split(spicelib.cell_includes(), 1)[1]
        Path(a.write_deck).write_text(title + "* generated by tests/review/r3_demux_timing.py "
                                      "--write-deck at typical, delay "
                                      f"{a.delay_ps:g} ps\n" + body)
        return 0
    worst = None
    misses = []
    for corner in a.corners:
        m, (err, n, off), soa, i_dmx, phase, drv = run_corner(corner, delay)
        for name, (dist, fbit, fclk) in m.items():
            print(f"figure {corner}.{name}_margin_ps = {dist * 1e12:.1f}")
            print(f"figure {corner}.{name}_margin = {fbit:.3f}")
            print(f"figure {corner}.{name}_margin_clk = {fclk:.3f}")
        cmin = min(v[1] for v in m.values())
        print(f"figure {corner}.demux_sampling_margin_min = {cmin:.3f}")
        print(f"figure {corner}.s_bits_compared = {n}")
        print(f"figure {corner}.s_bit_errors = {err}")
        print(f"figure {corner}.soa_warnings_ip = {soa}")
        print(f"figure {corner}.i_demux_tree_ma = {i_dmx:.2f}")
        worst = cmin if worst is None else min(worst, cmin)
        if cmin < 0.25:
            misses.append(f"{corner} margin {cmin:.3f} < 0.25")
        if err:
            misses.append(f"{corner} {err} of {n} S bits wrong")
        if soa:
            misses.append(f"{corner} {soa} SOA warnings")
    print(f"figure demux_sampling_margin_min = {worst:.3f}")
    print("result: pass" if not misses else "result: miss " + "; ".join(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
