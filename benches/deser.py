"""Deserialiser bench"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import spicelib  # noqa: E402

GBPS = 16e9
UI = 1 / GBPS
T4 = 250e-12            # 4 GHz clock period = one 4 Gb/s slot
R_SRC = 1000.0          # source impedance of the streams and of the bench clock (demux12 load)
EDGE = 25e-12           # linear source ramps, before the RC of source and wire
T_RAMP = 300e-12        # supplies, reference and stream levels ramp from 0 (uic power-up)
T_CK = 1.5e-9           # the bench clock starts once the bias line has settled
T_STEADY = 6e-9         # the converted CK2 toggles steadily before this (3.7 ns at slow)
T_WORD = 4e-9           # CK250 period
T_TAIL = 0.5e-9         # simulated past the last sampling edge
# largest time step, the next tried where one ends in "timestep too small": at 12.5 ps the
# CK2 converter's followers fail that way at slow and fast while the CML clock starts
T_STEPS = [10e-12, 5e-12]
MIN_BITS = 127


class BenchError(RuntimeError):
    pass


def prbs7(n, seed=0x7f):
    """n bits of PRBS7 (x^7 + x^6 + 1), the register shifted left, b = s6 xor s5."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7f
        out.append(b)
    return out


def pwl_text(points):
    """Points as the arguments of a B source's pwl(time, ...), wrapped."""
    items = [f"{t:.6g},{v:.6g}" for t, v in points]
    lines, line = [], "+ "
    for it in items:
        if len(line) + len(it) > 100:
            lines.append(line)
            line = "+ "
        line += it + ", "
    lines.append(line.rstrip(", "))
    return "\n".join(lines)


def pwl_source(name, plus, minus, points):
    """A voltage source with the points' waveform. A B source's pwl sets no breakpoint, so
    the time step is not cut back at every corner of every edge."""
    return f"B{name} {plus} {minus} V=pwl(time,\n{pwl_text(points)}\n+ )\n"


def ramp(v, t=T_RAMP):
    return f"PWL(0 0 {t:.4e} {v})"


def stream(name, bits, t0, outp, outn, vcc, swing=0.3):
    """A CML stream at H level: bit k in [t0 + k*T4, t0 + (k+1)*T4), linear EDGE ramps
    centred on the slot boundaries, behind R_SRC per leg (the capacitance is the wire's)."""
    def pts(pol):
        lv = [vcc if (b ^ pol) else vcc - swing for b in bits]
        p = [(0.0, 0.0), (T_RAMP, lv[0])]
        for k in range(1, len(lv)):
            if lv[k] != lv[k - 1]:
                tb = t0 + k * T4
                p += [(tb - EDGE / 2, lv[k - 1]), (tb + EDGE / 2, lv[k])]
        return p
    return (pwl_source(f"{name}p", f"{name}_sp", "0", pts(0)) +
            pwl_source(f"{name}n", f"{name}_sn", "0", pts(1)) +
            f"R{name}p {name}_sp {outp} {R_SRC:g}\n"
            f"R{name}n {name}_sn {outn} {R_SRC:g}\n"
            f"Cw_{outp} {outp} 0 9f\n"
            f"Cw_{outn} {outn} 0 9f\n")


def clock(t0, tstop, low, high, edge=20e-12, width=105e-12):
    """4 GHz pulses from t0 on: rise to high, width at high, fall to low."""
    p = [(0.0, low)]
    t = t0
    while t < tstop:
        p += [(t, low), (t + edge, high), (t + edge + width, high), (t + 2 * edge + width, low)]
        t += T4
    return p


def deck(hdr_lines, vcc, vdd, tstop, words, bits, t_clk0, t_data0, t_step):
    n_slots = int(tstop / T4) + 2
    s = ["deser bench: CML demux12_2g and div2_2g into rx_deser (R5)", hdr_lines,
         f".include {ROOT / 'lane/rx_deser.spice'}",
         "* power-up: supplies and reference ramped from 0 with uic, as the lane bench starts",
         "* (the operating point failed at slow_cold at the bias reference)",
         f"Vccd vccd 0 {ramp(vcc)}", f"Vccc vccc 0 {ramp(vcc)}", f"Vccb vccb 0 {ramp(vcc)}",
         f"Vdd vdd 0 {ramp(vdd)}", f"Vddl vddl 0 {ramp(vdd)}",
         "* reference: 100 uA Norton source (1 Mohm) from the drivers' vcc",
         f"Iref vccd iref {ramp('100u')}", "Rref vccd iref 1Meg",
         "Xbias iref vb vccd 0 bias",
         "* 4 GHz bench clock, H level, 20 ps ramps, 1 kohm; then a bench follower to L level",
         f"Vckr ckr 0 {ramp(vcc)}",
         pwl_source("ckp", "ckh_p", "ckr", clock(t_clk0, tstop, -0.3, 0.0)) +
         pwl_source("ckn", "ckh_n", "ckr", clock(t_clk0, tstop, 0.0, -0.3)),
         "Rckp ckh_p ckhp 1k", "Rckn ckh_n ckhn 1k",
         "Cckhp ckhp 0 9f", "Cckhn ckhn 0 9f",
         "XQbp vccb ckhp c4p 0 npn13G2 Nx=1", "XQbn vccb ckhn c4n 0 npn13G2 Nx=1",
         "* follower pull-down 3.3 k (about 0.45 mA) and the 150 um clock wire of rx_clk",
         "XRbp c4p 0 0 rppd w=1u l=12.4u", "XRbn c4n 0 0 rppd w=1u l=12.4u",
         "Cw_c4p c4p 0 22.5f", "Cw_c4n c4n 0 22.5f",
         "* the 2 GHz divider: I is CK2 (demux12_2g x5 and the clock converter), Q as in the lane",
         "Xdiv c4p c4n ck2p ck2n c2qp c2qn vb vccd 0 div2_2g",
         "Cw_ck2p ck2p 0 30f", "Cw_ck2n ck2n 0 30f", "Cw_c2qp c2qp 0 30f", "Cw_c2qn c2qn 0 30f"]
    # streams: slot s of stream m carries bit 4s+m; odd streams 62.5 ps later (DO half)
    for m in range(4):
        sb = [bits[(4 * k + m) % len(bits)] for k in range(n_slots)]
        s.append(stream(f"st{m}", sb, t_data0 + (UI if m % 2 else 0.0), f"x{m}p", f"x{m}n", vcc))
    sb = [bits[(4 * k + 2) % len(bits)] for k in range(n_slots)]
    s.append(stream("st4", sb, t_data0, "x4p", "x4n", vcc))
    # demux m: q0 -> S(m+4) (newer), q1 -> S(m) (older)
    for m in range(4):
        s.append(f"Xdm{m} x{m}p x{m}n ck2p ck2n s{m + 4}p s{m + 4}n s{m}p s{m}n vb vccd 0 demux12_2g")
    s.append("Xdm4 x4p x4n ck2p ck2n ux_p ux_n sep sen vb vccd 0 demux12_2g")
    s.append("* the fifth demux's unused q0: the converter input it would see, on bench supplies")
    s.append("Xux ux_p ux_n ux_y vccb vddl 0 cml2cmos")
    s.append("Cux ux_y 0 6f")
    ports = []
    for k in range(8):
        ports += [f"s{k}p", f"s{k}n"]
    ports += ["sep", "sen", "ck2p", "ck2n"] + [f"d{i}" for i in range(64)] + \
        [f"e{j}" for j in range(8)] + ["ck250", "vccc", "vdd", "0"]
    line, out = "Xrx", []
    for p in ports:
        if len(line) + len(p) > 95:
            out.append(line)
            line = "+"
        line += " " + p
    out.append(line + " rx_deser")
    s += out
    s.append("* the logic's flip-flop D pins (about 2 fF each)")
    s += [f"Cl_d{i} d{i} 0 2f" for i in range(64)]
    s += [f"Cl_e{j} e{j} 0 2f" for j in range(8)]
    s.append("Cl_ck250 ck250 0 20f")
    s.append("* start the CK2 converter's bias network at its level (2/3 VDD): from 0 V it holds")
    s.append("* the converted clock off for up to 5 ns and its duty low for 20 ns (slow_cold)")
    s.append(" ".join([".ic"] + [f"v(xrx.xcck.{n})={2 * vdd / 3:.4f}" for n in ("vr", "ap", "an")]))
    vec = ["v(ck250)", "v(xrx.c2g)"] + [f"v(d{i})" for i in range(64)] + \
        [f"v(e{j})" for j in range(8)] + ["i(Vccc)", "i(Vdd)", "i(Vccd)"]
    th = f"{vdd / 2:g}"
    # KLU is safe here: the run solves no operating point, where it fails HBT circuits
    s += [".option warn=1", ".options maxwarns=1000000", ".option klu",
          ".control",
          "set wr_singlescale",
          "set wr_vecnames",
          f"save {' '.join(vec)}",
          "* pause when the converted CK2 is steady and find the rising edge that ends its last",
          "* period more than 25 ps off 500 ps",
          f"stop when time > {T_STEADY:.6g}",
          f"tran 2p {tstop:.6g} 0 {t_step:.6g} uic",
          f"meas tran t_last when v(xrx.c2g)={th} rise=last",
          "let k = 1",
          "let t_rise = 0",
          "let t_steady = 0",
          "dowhile t_rise lt t_last",
          "  let t_prev = t_rise",
          f"  meas tran t_rise when v(xrx.c2g)={th} rise=$&k",
          f"  if abs(t_rise - t_prev - {2 * T4:.6g}) gt {0.1 * T4:.6g}",
          "    let t_steady = t_rise",
          "  end",
          "  let k = k + 1",
          "end",
          "* the first word boundary is the second CK250 edge after that: the first one",
          "* may end the dividers' start-up, up to two words later; pause past it",
          f"let t_pause = t_steady + {3 * T_WORD + 0.1e-9:.6g}",
          "delete all",
          "stop when time > $&t_pause",
          "resume",
          "* end the compared words and a tail after the first word boundary",
          f"meas tran t_word when v(ck250)={th} rise=2 td=$&t_steady",
          f"let t_end = t_word + {words * T_WORD + T_TAIL:.6g}",
          "delete all",
          "stop when time > $&t_end",
          "resume",
          f"wrdata deser.dat {' '.join(vec)}",
          ".endc", ".end"]
    return "\n".join(s) + "\n"


def crossings(t, v, th, rising=True):
    """Interpolated times at which v crosses th (rising or falling)."""
    a, b = v[:-1] - th, v[1:] - th
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def soa_split(log, deck_text, t_clock):
    """SOA warnings of a run as (at power-up, with the clock running), split at t_clock.
    A warning that cannot be read, a count at the deck's warning cap and a warning without
    a time (an operating point's) raise."""
    # take out the pause messages first: ngspice can write one into a warning's line
    paused = re.sub(r"\d+: condition met: stop\s+when time > \S+\ndoAnalyses: pause requested\n"
                    r"\n?(?:tran )?simulation interrupted\n", "", log)
    warned = spicelib.soa_warnings(paused, spicelib.deck_maxwarns(deck_text))
    if any(w[1] is None for w in warned):
        raise RuntimeError("an SOA warning without a time: the run started from an operating point")
    return [w for w in warned if w[1] < t_clock], [w for w in warned if w[1] >= t_clock]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    ap.add_argument("--words", type=int, default=2, help="words compared (64 + 8 bits each)")
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        hdr = Path(os.environ["SIGNOFF_HEADER"]).read_text() + "\n" + \
            Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        hdr = spicelib.header(a.corner) + spicelib.cell_includes()
        work = ROOT / "build/deser" / a.corner
    c = spicelib.corners()[a.corner]
    vcc = float(os.environ.get("SIGNOFF_VCC", c["params"]["vcc"]))
    vdd = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
    if not re.search(r"\.param\s+vcc\s*=", hdr):
        hdr += f"\n.param vcc={vcc}\n"
    work.mkdir(parents=True, exist_ok=True)

    bits = prbs7(127)
    # the clock's first rising source step 100 ps after T_CK; the 2 GHz
    # edges follow the 4 GHz falling edges by the divider's delay (about 60 ps): the slots
    # are placed so that both 2 GHz edges sit in the middle of the even and odd streams'
    # common window (slot boundaries 125 - 31 ps before each 2 GHz edge)
    t_clk0 = T_CK + 100e-12
    t_data0 = t_clk0 + 10e-12 + 125e-12 + 60e-12 - 125e-12 - UI / 2
    tstop = T_STEADY + (a.words + 3.25) * T_WORD + T_TAIL
    for t_step in T_STEPS:
        text = deck(hdr, vcc, vdd, tstop, a.words, bits, t_clk0, t_data0, t_step)
        try:
            log = spicelib.run(text, work, "deser", timeout=4 * 3600)
            break
        except RuntimeError as e:
            if "Timestep too small" not in str(e) or t_step == T_STEPS[-1]:
                raise BenchError(str(e))
            print(f"[deser] timestep too small at a {t_step * 1e12:.0f} ps maximum step; "
                  "running again with a smaller one", file=sys.stderr, flush=True)
    print(f"max_step_ps = {t_step * 1e12:.1f}")
    dat = work / "deser.dat"
    if not dat.exists():
        raise BenchError("ngspice wrote no waveforms")
    with open(dat) as f:
        names = f.readline().split()
    w = np.loadtxt(dat, skiprows=1)
    col = {n.lower(): i for i, n in enumerate(names)}
    t = w[:, 0]

    def v(n):
        if n.lower() not in col:
            raise BenchError(f"vector {n} missing")
        return w[:, col[n.lower()]]

    th = vdd / 2
    # the converted CK2 must toggle steadily, and CK250 run a whole word after that, before
    # the first compared word (a starting divider or an unfilled tree gives no data)
    c2r = crossings(t, v("v(xrx.c2g)"), th)
    steady = np.abs(np.diff(c2r) - 2 * T4) < 0.1 * T4
    late = np.nonzero(~steady)[0]
    t_ck_ok = c2r[late[-1] + 1] if len(late) else c2r[0]
    print(f"ck2_steady_from_ns = {t_ck_ok * 1e9:.3f}")
    edges = crossings(t, v("v(ck250)"), th)
    edges = edges[edges >= t_ck_ok][:a.words + 2]
    if len(edges) < a.words + 2:
        raise BenchError(f"only {len(edges)} CK250 edges after the converted CK2 toggles "
                         f"steadily ({t_ck_ok * 1e9:.2f} ns)")
    periods = np.diff(edges)
    if np.any(np.abs(periods - T_WORD) > 0.1 * T_WORD):
        raise BenchError(f"CK250 periods {np.round(periods * 1e9, 3)} ns, not "
                         f"{T_WORD * 1e9:g} ns")
    edges = edges[1:]

    # words: value of each output just before the sampling edge
    def sample(n, te):
        return int(np.interp(te - 1e-12, t, v(n)) > th)
    words = [[sample(f"v(d{i})", te) for i in range(64)] for te in edges[1:]]
    ewords = [[sample(f"v(e{j})", te) for j in range(8)] for te in edges[1:]]

    # expected: word bit 8j+k = serial bit L + 64 w + 8j + k; e(j) = serial bit L + 64 w + 8j + 2
    n = len(bits)
    best = None
    for lat in range(n):
        err = 0
        for wi, (dw, ew) in enumerate(zip(words, ewords)):
            for i in range(64):
                err += dw[i] != bits[(lat + 64 * wi + i) % n]
            for j in range(8):
                err += ew[j] != bits[(lat + 64 * wi + 8 * j + 2) % n]
        if best is None or err < best[0]:
            best = (err, lat)
    errors, lat = best
    compared = a.words * 72
    # least distance from a sampling edge to any D or E transition (setup side and hold side)
    setup, hold = np.inf, np.inf
    for i in list(range(64)):
        for tc in np.concatenate([crossings(t, v(f"v(d{i})"), th, True),
                                  crossings(t, v(f"v(d{i})"), th, False)]):
            for te in edges:
                if 0 <= te - tc < 4e-9:
                    setup = min(setup, te - tc)
                if 0 <= tc - te < 4e-9:
                    hold = min(hold, tc - te)
    # converted CK2 duty, over the compared words
    ckr = crossings(t, v("v(xrx.c2g)"), th, True)
    ckf = crossings(t, v("v(xrx.c2g)"), th, False)
    ckr = ckr[(ckr > edges[0]) & (ckr < edges[-1])]
    duties = []
    for r0, r1 in zip(ckr[:-1], ckr[1:]):
        f = ckf[(ckf > r0) & (ckf < r1)]
        if len(f) == 1:
            duties.append((f[0] - r0) / (r1 - r0))
    if not duties:
        raise BenchError("no CK2 converter periods measured")
    # energy over whole word periods
    m = (t >= edges[0]) & (t <= edges[-1])
    span = edges[-1] - edges[0]
    i_vccc = -np.trapezoid(v("i(Vccc)")[m], t[m]) / span
    i_vdd = -np.trapezoid(v("i(Vdd)")[m], t[m]) / span
    i_vccd = -np.trapezoid(v("i(Vccd)")[m], t[m]) / span
    energy = (vcc * i_vccc + vdd * i_vdd) / GBPS
    try:
        powerup, signal = soa_split(log, text, T_CK)
    except RuntimeError as e:
        raise BenchError(str(e)) from e

    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"i_vcc_conv_ma = {i_vccc * 1e3:.4f}")
    print(f"i_vdd_ma = {i_vdd * 1e3:.4f}")
    print(f"i_vcc_drivers_ma = {i_vccd * 1e3:.4f}")
    print(f"latency_bits = {lat}")
    print(f"setup_ns = {setup * 1e9:.4f}")
    print(f"hold_ns = {hold * 1e9:.4f}")
    print(f"ck2_duty_min_pct = {100 * min(duties):.3f}")
    print(f"ck2_duty_max_pct = {100 * max(duties):.3f}")
    print(f"soa_violations = {len(signal)}")
    print(f"soa_powerup_warnings = {len(powerup)}")
    print(f"soa_powerup_peak_v = {max([w[3] for w in powerup], default=0.0):.4f}")
    if compared < MIN_BITS:
        raise BenchError(f"{compared} bits compared, fewer than {MIN_BITS}")
    if not np.isfinite(setup) or not np.isfinite(hold):
        raise BenchError("no D transition found")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"deser bench failed: {e}", file=sys.stderr)
        sys.exit(1)
