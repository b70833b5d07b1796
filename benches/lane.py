"""The transistor lane bench (signoff benches `lane` and `lane_20db`).

    python3 benches/lane.py [--channel long|20db] [--corner NAME]

Under signoff it reads $SIGNOFF_HEADER (the corner's kit sections, temperature, vcc, vdd)
and $SIGNOFF_NETLIST (every leaf cell), works in $SIGNOFF_DIR, and prints figures as
'name = number'. Outside signoff (make lane-typical) it builds the same from
benches/spicelib.py for --corner.

What it runs, all transistors (lane/rx_lane.spice and the cells), in ngspice:
 1. the pulse response at the slicer input: an isolated bit through TX, channel, pads,
    front end, both CTLE stages and the slicer buffer, the whole lane clocked;
 2. the delay from the CK8 pin to the E slicer's decision (finding R2): the instant at
    which a data step at the slicer input stops reaching a given clock edge, by a
    bounded search (a grid over one clock period, then bisection to 0.5 ps);
 3. the eye centre from the model's pattern eye on that pulse response, and from it
    and (2) the bench clock's delay;
 4. the lane with PRBS7 through the channel, H1 stepped across its worst carry mid-run
    (R8), `.option warn=1` for the npn13G2 safe-operating-area warnings.
It then compares the bits at S0..S7 with those sent (word bit 8j+k from Sk, all eight
sampled at one instant a 2 GHz period, as the deserialiser does; only the fixed latency
is searched), and measures the DFE-conditioned eye at the slicer input, the supply
currents and the energy. A failed simulation or a missing figure exits non-zero.

The codes (trim, CTLE, h1, thresholds, offsets) are chosen by hand in
benches/lane_codes.toml until the logic and the model choose them.
"""
import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import spicelib  # noqa: E402
import sources  # noqa: E402
from model import pda  # noqa: E402

UI = 62.5e-12
GBPS = 16e9
sys.path.insert(0, str(ROOT / "lane"))
import gen_lane  # noqa: E402  (port lists of the hierarchy)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- environment
def setting():
    ap = argparse.ArgumentParser()
    ap.add_argument("--channel", default="long", choices=["short", "long", "20db"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    ap.add_argument("--bits", type=int, default=0, help="PRBS bits sent (default: enough for 128 compared)")
    ap.add_argument("--ck-delay-ps", type=float, default=None,
                    help="design aid: skip the characterisation and run the PRBS at this clock "
                         "delay (the figures R2 needs are then not printed)")
    ap.add_argument("--work", default=None, help="run folder outside signoff")
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        # signoff's own header and netlist, included where they are
        work = Path(os.environ["SIGNOFF_DIR"])
        vcc = float(os.environ["SIGNOFF_VCC"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        work.mkdir(parents=True, exist_ok=True)
        return a, work, vcc, vdd, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        c = spicelib.corners()[a.corner]
        hdr = spicelib.header(a.corner)
        cells = "".join((ROOT / "cells" / f).read_text() + "\n"
                        for f in sorted(os.listdir(ROOT / "cells")) if f.endswith(".spice"))
        work = Path(a.work) if a.work else ROOT / "build/lane" / f"{a.corner}_{a.channel}"
        vcc = float(c["params"]["vcc"])
        vdd = float(c["vdd"])
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(cells)
    (work / "header.spice").write_text(hdr)
    return a, work, vcc, vdd, work / "header.spice", work / "cells.spice"


HEADER = None   # the corner's header and the cells' netlist, set by main()
NETLIST = None


def codes_for(corner):
    with open(HERE / "lane_codes.toml", "rb") as f:
        t = tomllib.load(f)
    c = dict(t["default"])
    c.update(t.get(corner, {}))
    return c


# ---------------------------------------------------------------- code buses
def idac_bits(code, nunary):
    """Signed code -> dict of idac bit levels (sign, unary thermometer, 3 binary LSBs)."""
    mag = abs(int(code))
    if mag > 8 * nunary + 7:
        raise BenchError(f"code {code} beyond the DAC's range")
    out = {"s": 0 if code < 0 else 1}          # s = 1: threshold up (cells/idac.spice)
    for i in range(3):
        out[f"b{i}"] = (mag >> i) & 1
    for i in range(nunary):
        out[f"u{i}"] = 1 if (mag >> 3) > i else 0
    return out


def code_levels(codes):
    """Every rx_lane code port -> 0/1 (static part)."""
    lv = {}
    for i in range(4):
        lv[f"t{i}"] = (codes["trim"] >> i) & 1
        lv[f"c{i}"] = (codes["ctle"] >> i) & 1
    lv["cal"] = 0
    for i, o in enumerate(codes["offsets"]):
        for b, v in idac_bits(o, 3).items():
            lv[f"o{i}{b}"] = v
    for b, v in idac_bits(codes["h1"], 7).items():
        lv[f"h1{b}"] = v
    for b, v in idac_bits(codes["eth"], 15).items():
        lv[f"et{b}"] = v
    for f in gen_lane.FORCE:
        lv[f] = 0
    return lv


def code_sources(levels, vdd, steps=None):
    """The logic's outputs: each code net through 1 kohm from its level (0 or VDD).
    steps: {net: (t, new level)} for bits that change mid-run, with 40 ps edges."""
    s = "* code nets from the logic's drivers (bench): 1 kohm source resistance\n"
    for net, v in levels.items():
        if steps and net in steps and steps[net][1] != v:
            t, nv = steps[net]
            a, b = v * vdd, nv * vdd
            s += (f"Vc_{net} cd_{net} 0 PWL(0 0 {T_RAMP:.4e} {a} {t:.4e} {a} "
                  f"{t + 40e-12:.4e} {b})\n")
        else:
            s += f"Vc_{net} cd_{net} 0 {ramp(v * vdd)}\n"
        s += f"Rc_{net} cd_{net} {net} 1k\n"
    return s


# ---------------------------------------------------------------- decks
# ---- power-up: every run starts from all nodes at 0 V (uic) and ramps the supplies, the
# reference and the code levels over T_RAMP; the clock starts at T_CK, once the bias line
# and the dividers have settled, and data follow. The AC coupling capacitors start charged
# to the common mode they will hold (their 10 us and 10 ns time constants are far beyond a
# run): the transmitter's to the front end's input CM, the clock's to the clock receiver's.
# A full-lane operating point in ngspice takes minutes and fails at some corners; a ramp
# from zero is what the silicon does.
T_RAMP = 300e-12
MAXWARNS = 2000000
T_CK = 1.5e-9
FE_CM = 1.95        # front-end input CM, about 1.87 to 2.03 V over the corners (fe bench)
CK_CM_FRAC = 0.72   # clk_rx biases its input at 0.72 VCC (cells/clk_rx.spice)


def ramp(v, t=T_RAMP):
    return f"PWL(0 0 {t:.4e} {v})"


def supplies(vcc, vdd):
    s = "* supplies by block group (bench), ramped from 0 at power-up\n"
    for g in ["fe", "eq", "dfe", "clk", "dmx", "aux"]:
        s += f"Vcc_{g} vcc_{g} 0 {ramp(vcc)}\n"
    s += f"Vdd vdd 0 {ramp(vdd)}\nVccb vcc 0 {ramp(vcc)}\nVccref vccb_ref 0 {ramp(vcc)}\n"
    s += ("* reference: 100 uA from a Norton source of 1 Mohm (ramped with the supplies)\n"
          f"Iiref vccb_ref iref {ramp('100u')}\nRiref vccb_ref iref 1Meg\n")
    return s


def coupling_ic(vcc, tx=True):
    s = f".ic v(ck_padp)={-CK_CM_FRAC * vcc:.4f} v(ck_padn)={-CK_CM_FRAC * vcc:.4f}\n"
    if tx:
        s += f".ic v(tx_padp)={-FE_CM:.4f} v(tx_padn)={-FE_CM:.4f}\n"
    return s


def lane_instance():
    ports = (["rxp", "rxn", "ck8p", "ck8n", "iref"] + gen_lane.AFE_CODES + gen_lane.DFE_CODES +
             gen_lane.S_PORTS + ["sep", "sen", "ck2p", "ck2n", "vcc_fe", "vcc_eq", "vcc_dfe",
                                 "vcc_clk", "vcc_dmx", "vcc_aux", "vdd", "0"])
    return gen_lane.wrap("Xlane " + " ".join(ports) + " rx_lane")


def s_loads():
    """S0..S7, SE and CK2 go on to the converters: each loaded by an emitter-follower
    input like the cml2cmos's (its cell) where present, else 20 fF per side."""
    s = "* loads of S0..S7, SE, CK2: the deserialiser's converters\n"
    for k in list(range(8)) + ["e"]:
        p, n = (f"s{k}p", f"s{k}n")
        s += f"Xcv_{k} {p} {n} cvo_{k} vcc vdd 0 cml2cmos\n"
    s += "Xcv_ck ck2p ck2n cvo_ck vcc vdd 0 cml2cmos_l\n"
    return s


def deck(title, work, body, tstop, save, tstep="0.5p", maxstep="2p"):
    work = Path(work).resolve()
    return (f"* {title}\n"
            f".include {Path(HEADER).resolve()}\n"
            f".include {Path(NETLIST).resolve()}\n"
            + "".join(f".include {ROOT / 'lane' / f}\n" for f in
                      ["rx_afe.spice", "rx_dfe.spice", "rx_clk.spice", "rx_demux.spice",
                       "rx_lane.spice"])
            + body +
            f".options warn=1 maxwarns={MAXWARNS}\n"
            f".tran {tstep} {tstop:.4e} 0 {maxstep} uic\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"save {' '.join(save)}\nrun\n"
            f"wrdata {work / (title + '.dat')} {' '.join(save)}\n"
            ".endc\n.end\n")


RETRIES = {"count": 0}
DECISION_OUTLIERS = {"count": 0}


def with_retry(fn, *args):
    """Runs fn(shift, *args); when ngspice stops on 'timestep too small' (two source
    breakpoints almost on top of each other), runs it again with the bench sources moved by
    a fraction of a picosecond, at most twice. Each retry is counted and printed
    (sim_retries); any other failure, or a third, stops the bench."""
    for k, shift in enumerate([0.0, 0.37e-12, 0.83e-12]):
        try:
            return fn(shift, *args)
        except RuntimeError as e:
            if "too small" not in str(e) or k == 2:
                raise
            RETRIES["count"] += 1


def read_dat(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


def channel_block(kind):
    path, sub = sources.channel_include(kind)
    return f".include {path}\nXch txop txon rxp rxn 0 {sub}\n"


# ---------------------------------------------------------------- 1. pulse response
def pulse_response(work, vcc, vdd, codes, kind, ck_delay):
    return with_retry(pulse_response1, work, vcc, vdd, codes, kind, ck_delay)


def pulse_response1(shift, work, vcc, vdd, codes, kind, ck_delay):
    ck_delay += shift
    pre, post = 24, 40
    bits = [0] * pre + [1] + [0] * post
    t0 = T_CK + 0.5e-9
    body = (supplies(vcc, vdd) +
            sources.tx_netlist(bits, "txop", "txon", ui=UI, t0=t0, name="tx") +
            channel_block(kind) +
            sources.clock_netlist("ck8p", "ck8n", delay=T_CK + ck_delay, name="ck") +
            code_sources(code_levels(codes), vdd) + lane_instance() + s_loads() +
            coupling_ic(vcc))
    tstop = t0 + len(bits) * UI
    save = ["v(xlane.sbp)", "v(xlane.sbn)"]
    log = spicelib.run(deck("pulse", work, body, tstop, save), work, "pulse")
    d = read_dat(work / "pulse.dat")
    t = d["time"]
    v = d["v(xlane.sbp)"] - d["v(xlane.sbn)"]
    # baseline: the settled value before the pulse reaches the slicer (long run of zeros);
    # the pulse of the source is 2A relative to that baseline, so p = (v - base) / 2
    t_launch = t0 + pre * UI
    base = np.median(v[(t > t_launch - 8 * UI) & (t < t_launch)])
    p = (v - base) / 2.0
    tt = np.arange(t_launch - 4 * UI, t[-1], UI / 32)
    pp = np.interp(tt, t, p)
    return tt - t_launch, pp, log


# ---------------------------------------------------------------- 2. CK8 pin -> decision
def decision_delay(work, vcc, vdd, codes, coarse_only=False, coarse_result=None):
    """Instant of the E slicer's decision after the CK8 pin's rising zero crossing (R2).

    The clock path, the DFE and the demultiplexer run from power-up; the slicer inputs are
    driven from 100 ohm per leg (about the slicer buffer's output) that rests at -150 mV
    and, once every two clock periods, steps to +150 mV (10 ps edges) at a chosen offset
    from the CK8 pin's rising edge, returning low half a period after that edge. The E+
    slicer (threshold 0 here: h1 and offsets at code 0) decides 1 at that edge only when its
    input crossed zero before its decision instant. A coarse scan (10 ps) and a fine one
    (1 ps) over the bracket give the instant, as the slicer input's own zero crossing
    relative to the pin's edge.
    """
    z = dict(codes, h1=0, eth=0, offsets=[0] * 5)
    levels = code_levels(z)
    period = 2 * UI
    first = sources.clock_first_rise(T_CK)
    lo_, hi_ = vcc - 0.25 - 0.075, vcc - 0.25 + 0.075   # slicer-input CM, +-150 mV diff

    def run(offsets, tag):
        return with_retry(run1, offsets, tag)

    def run1(shift, offsets, tag):
        offsets = [o + shift for o in offsets]
        edges = [first + (8 + 2 * k) * period for k in range(len(offsets))]
        pts_p, pts_n = [(0.0, 0.0), (T_RAMP, lo_)], [(0.0, 0.0), (T_RAMP, hi_)]
        for te, off in zip(edges, offsets):
            up, down = te + off, te + period / 2
            pts_p += [(up - 5e-12, lo_), (up + 5e-12, hi_), (down - 5e-12, hi_), (down + 5e-12, lo_)]
            pts_n += [(up - 5e-12, hi_), (up + 5e-12, lo_), (down - 5e-12, lo_), (down + 5e-12, hi_)]
        pwl = lambda pts: " ".join(f"{t:.5e} {v:.5f}" for t, v in pts)
        body = (supplies(vcc, vdd) + coupling_ic(vcc, tx=False) +
                sources.clock_netlist("ck8p", "ck8n", delay=T_CK, name="ck") +
                code_sources(levels, vdd) +
                "Xbias iref vb vcc_aux 0 bias\n"
                "Xclk ck8p ck8n cksp cksn ckmp ckmn c4ip c4in c4qp c4qn ck2p ck2n c2qp c2qn vb "
                "vcc_clk 0 rx_clk\n" +
                gen_lane.wrap("Xdfe sbp sbn cksp cksn ckmp ckmn c4ip c4in ck2p ck2n dep den dop don "
                              "sep sen " + " ".join(gen_lane.DFE_CODES) + " vb vcc_dfe vdd 0 rx_dfe") +
                gen_lane.wrap(f"Vdp dsp 0 PWL({pwl(pts_p)})") +
                gen_lane.wrap(f"Vdn dsn 0 PWL({pwl(pts_n)})") +
                "Rdp dsp sbp 100\nRdn dsn sbn 100\n"
                "Xdmx dep den dop don c4ip c4in c4qp c4qn ck2p ck2n c2qp c2qn " +
                " ".join(gen_lane.S_PORTS) + " vb vcc_dmx 0 rx_demux\n")
        tstop = edges[-1] + 2 * period
        save = ["v(xdfe.qepp)", "v(xdfe.qepn)", "v(sbp)", "v(sbn)"]
        spicelib.run(deck(f"dly_{tag}", work, body, tstop, save), work, f"dly_{tag}")
        d = read_dat(work / f"dly_{tag}.dat")
        t, q = d["time"], d["v(xdfe.qepp)"] - d["v(xdfe.qepn)"]
        vin = d["v(sbp)"] - d["v(sbn)"]
        out = []
        for te, off in zip(edges, offsets):
            w = np.nonzero((t > te + off - 20e-12) & (vin > 0))[0]
            if len(w) == 0:
                raise BenchError("decision-delay run: the slicer input never crossed")
            t_cross = t[w[0]]
            # the E+ output after this edge (clk-to-q and clock delay are under 110 ps) and
            # before the next edge's decision reaches it
            dec = np.interp(te + 110e-12, t, q) > 0
            out.append((t_cross - te, bool(dec)))
        return out

    coarse = coarse_result if coarse_result is not None else \
        run([-70e-12 + 10e-12 * k for k in range(11)], "coarse")
    if coarse_only:
        return coarse
    if all(dcs for _, dcs in coarse) or not any(dcs for _, dcs in coarse):
        raise BenchError(f"decision-delay coarse scan found no boundary: {coarse}")
    _, b = split(coarse)
    # offsets are source-step times; the input crosses about 3 to 5 ps later
    fine = run([b - 14e-12 + 2e-12 * k for k in range(11)], "fine")
    wrong, b = split(fine)
    DECISION_OUTLIERS["count"] = wrong
    return b


def split(points):
    """(probes on the wrong side, boundary): the instant that best splits a scan's ones
    (input crossed earlier) from its zeros (later). A probe on the wrong side (latch memory
    near the boundary) is counted and printed, never dropped."""
    pts = sorted(points)
    best = None
    for i in range(len(pts) + 1):
        wrong = sum(1 for _, dcs in pts[:i] if not dcs) + sum(1 for _, dcs in pts[i:] if dcs)
        if best is None or wrong < best[0]:
            lo_r = pts[i - 1][0] if i > 0 else pts[0][0] - 1e-12
            hi_r = pts[i][0] if i < len(pts) else pts[-1][0] + 1e-12
            best = (wrong, 0.5 * (lo_r + hi_r))
    return best


# ---------------------------------------------------------------- 4. the PRBS run
def s_sample(t, streams, t_from, period=8 * UI):
    """All eight streams at one instant a 2 GHz period: the instant farthest from every
    stream's transitions after t_from (as the deserialiser's one clock would take them;
    transitions during power-up are left out)."""
    phases = []
    for v in streams:
        s = np.sign(v)
        idx = np.nonzero(np.diff(s) != 0)[0]
        idx = idx[t[idx] > t_from]
        phases.extend(list(np.mod(t[idx], period)))
    if len(phases) < 8:
        raise BenchError("S0..S7 hardly switch: no data reached the demultiplexer outputs")
    grid = np.linspace(0, period, 200, endpoint=False)
    ph = np.array(phases)
    dist = np.array([np.min(np.abs(((ph - g) + period / 2) % period - period / 2)) for g in grid])
    best = grid[int(np.argmax(dist))]
    return best, float(dist.max())


def compare(sent, rx_words, max_latency):
    """rx_words[j][k] is Sk at word j; received bit 8j+k. Returns (errors, compared, L):
    received bit n is sent bit n - L at the one latency L with fewest errors (L < 0 when the
    first word compared is later than the first bit sent; the stream order is never
    searched)."""
    r = np.array([b for w in rx_words for b in w], int)
    best = None
    for L in range(-len(r), max_latency):
        n = np.arange(len(r))
        m = n - L
        ok = (m >= 0) & (m < len(sent))
        if ok.sum() < 127:
            continue
        e = int(np.sum(r[ok] != np.asarray(sent)[m[ok]]))
        if best is None or e < best[0]:
            best = (e, int(ok.sum()), L)
    if best is None:
        raise BenchError("fewer than 127 bits could be compared")
    return best


def prbs_only(a, work, vcc, vdd, codes, kind, ck_delay):
    """Design aid: the PRBS run at a given clock delay, bits compared, nothing else."""
    nsend = a.bits or 168
    bits = sources.prbs7(nsend)
    t0 = T_CK + 0.5e-9
    body = (supplies(vcc, vdd) +
            sources.tx_netlist(bits, "txop", "txon", ui=UI, t0=t0, name="tx") +
            channel_block(kind) +
            sources.clock_netlist("ck8p", "ck8n", delay=T_CK + ck_delay, name="ck") +
            code_sources(code_levels(codes), vdd) + lane_instance() + s_loads() + coupling_ic(vcc))
    svec = [f"v(s{k}{p})" for k in range(8) for p in "pn"]
    save = ["v(xlane.sbp)", "v(xlane.sbn)", "v(xlane.dep)", "v(xlane.den)", "v(xlane.dop)",
            "v(xlane.don)", "v(xlane.vb)"] + svec
    spicelib.run(deck("prbs", work, body, t0 + nsend * UI, save), work, "prbs")
    d = read_dat(work / "prbs.dat")
    t = d["time"]
    streams = [d[f"v(s{k}p)"] - d[f"v(s{k}n)"] for k in range(8)]
    ph, dist = s_sample(t, streams, t0 + 24 * UI)
    times = np.arange(ph, t[-1] - 10e-12, 8 * UI)
    times = times[times > t0 + 24 * UI]
    words = [[1 if np.interp(tj, t, s_) > 0 else 0 for s_ in streams] for tj in times]
    errors, compared, lat = compare(bits, words, max_latency=len(bits))
    print(f"bit_errors = {errors}\nbits_compared = {compared}\nlatency_bits = {lat}\n"
          f"s_sample_distance_ps = {dist * 1e12:.3g}")


def main():
    global HEADER, NETLIST
    a, work, vcc, vdd, HEADER, NETLIST = setting()
    codes = codes_for(a.corner)
    kind = a.channel
    fig = {}

    if a.ck_delay_ps is not None:
        return prbs_only(a, work, vcc, vdd, codes, kind, a.ck_delay_ps * 1e-12)

    # 1 and 2 run side by side (two ngspice processes, one thread each): the pulse response
    # (clock at an arbitrary phase: the slicer inputs do not depend on it but for the clock's
    # coupling, which the later run sees at its own phase) and the coarse scan of the CK8
    # pin to decision delay; then the fine scan.
    from concurrent.futures import ThreadPoolExecutor
    w_pulse, w_dly = work / "pulse", work / "decision"      # one run folder a worker
    w_pulse.mkdir(exist_ok=True)
    w_dly.mkdir(exist_ok=True)
    with ThreadPoolExecutor(2) as ex:
        f_pulse = ex.submit(pulse_response, w_pulse, vcc, vdd, codes, kind, 0.0)
        f_coarse = ex.submit(decision_delay, w_dly, vcc, vdd, codes, True)
        tp, p, _ = f_pulse.result()
        coarse = f_coarse.result()
    t_dec = decision_delay(w_dly, vcc, vdd, codes, coarse_result=coarse)
    fig["ck_to_decision_ps"] = t_dec * 1e12
    fig["decision_scan_outliers"] = DECISION_OUTLIERS["count"]
    h1_mv = codes["h1"] * codes["h1_lsb_mv"]

    # 3. eye centre from the model's pattern eye (PRBS7, one-tap DFE at the coded h1).
    #    Bit k's window at the slicer input starts half a UI before the pulse's peak.
    t_pk = float(tp[int(np.argmax(p))])
    w0 = t_pk - UI / 2
    per = sources.prbs7_period()
    tt, y = pda.pattern_waveform(tp, p, per * 2, UI, 0.0)
    frac, hgt = pda.conditioned_eye(tt, y, per * 2, w0, UI, h1_mv * 1e-3, skip=127)
    m_h, m_phase, m_w = pda.eye_summary(frac, hgt)
    t_centre_rel = w0 + m_phase * UI              # bit k's eye centre: launch + this
    fig["model_eye_height_mv"] = m_h * 1e3
    fig["model_eye_width_ui"] = m_w
    ncur, h = pda.cursors(tp, p, t_centre_rel, UI, pre=1, post=4)
    for n_, hv in zip(ncur, h):
        fig[f"cursor_{'m' if n_ < 0 else ''}{abs(n_)}_mv"] = hv * 1e3

    # the PRBS run
    nsend = a.bits or 168
    bits = sources.prbs7(nsend)
    t0 = T_CK + 0.5e-9
    # clock: a rising pin edge at (centre of some bit) - t_dec
    first = sources.clock_first_rise(T_CK)
    want = (t0 + t_centre_rel - t_dec - first) % UI
    ck_delay = want
    first = sources.clock_first_rise(T_CK + ck_delay)
    fig["ck_delay_ps"] = ck_delay * 1e12
    levels = code_levels(codes)
    t_step = t0 + (nsend // 2) * UI
    lo = code_levels(dict(codes, h1=codes["h1"] - 1))
    steps = {n: (t_step, levels[n]) for n in levels if n.startswith("h1")}
    start = {n: (lo[n] if n.startswith("h1") else v) for n, v in levels.items()}
    tstop = t0 + nsend * UI
    svec = [f"v(s{k}{p})" for k in range(8) for p in "pn"]
    sup = [f"i(vcc_{g})" for g in ["fe", "eq", "dfe", "clk", "dmx", "aux"]] + ["i(vdd)", "i(vccref)"]
    save = ["v(xlane.sbp)", "v(xlane.sbn)", "v(sep)", "v(sen)", "v(ck2p)", "v(ck2n)"] + svec + sup

    def prbs_run(shift):
        body = (supplies(vcc, vdd) +
                sources.tx_netlist(bits, "txop", "txon", ui=UI, t0=t0, name="tx") +
                channel_block(kind) +
                sources.clock_netlist("ck8p", "ck8n", delay=T_CK + ck_delay + shift, name="ck") +
                code_sources(start, vdd, steps) + lane_instance() + s_loads() + coupling_ic(vcc))
        return spicelib.run(deck("prbs", work, body, tstop, save), work, "prbs"), shift

    log, used = with_retry(prbs_run)
    ck_delay += used
    first = sources.clock_first_rise(T_CK + ck_delay)
    fig["ck_delay_ps"] = ck_delay * 1e12
    d = read_dat(work / "prbs.dat")
    t = d["time"]

    # SOA warnings (.option warn=1), with signal: from the clock's start on. The power-up
    # ramp (tails still off while the bias line settles) is counted apart and printed.
    warn_t = [float(m.group(1)) for m in
              re.finditer(r"Time:\s*([-+0-9.eE]+)\s*\|V\w+\|=\S+\s+has exceeded", log)]
    n_warn = len(re.findall(r"has exceeded\s+V\w*_max", log))
    if n_warn != len(warn_t):
        raise BenchError("an SOA warning line could not be read")
    with_signal = sum(1 for x in warn_t if x >= T_CK)
    capped = n_warn >= MAXWARNS
    if capped and with_signal == 0:
        raise BenchError(f"ngspice's warning cap ({MAXWARNS}) was reached during power-up: "
                         "the count with signal is unknown")
    # when the cap is reached after the clock started, the count is a lower bound: printed
    # as such (soa_warnings_capped = 1); the row fails either way
    fig["soa_violations"] = with_signal
    fig["soa_warnings_capped"] = int(capped)
    fig["soa_powerup_warnings"] = sum(1 for x in warn_t if x < T_CK)

    # bits at S0..S7
    streams = [d[f"v(s{k}p)"] - d[f"v(s{k}n)"] for k in range(8)]
    t_settle = t0 + 24 * UI
    ph, dist = s_sample(t, streams, t_settle)
    fig["s_sample_distance_ps"] = dist * 1e12
    times = np.arange(ph, t[-1] - 10e-12, 8 * UI)
    times = times[times > t_settle]
    words = [[1 if np.interp(tj, t, s) > 0 else 0 for s in streams] for tj in times]
    errors, compared, lat = compare(bits, words, max_latency=len(bits))
    fig["bit_errors"] = errors
    fig["bits_compared"] = compared
    fig["latency_bits"] = lat
    # SE (second review, case 1): word j's SE sample is the error slicer's decision on the UI
    # that S6 carries in word j (doc/blocks.md). With the error threshold at code 0 that
    # decision is the sign of the slicer input, i.e. the bit sent, wherever the eye is open:
    # compare it, at the latency the data found (not searched again).
    se = d["v(sep)"] - d["v(sen)"]
    se_err = se_n = 0
    if codes["eth"] == 0:
        for j, tj in enumerate(times):
            m = 8 * j + 6 - lat
            if 0 <= m < len(bits):
                se_n += 1
                se_err += int((np.interp(tj, t, se) > 0) != bool(bits[m]))
        fig["se_pairing_errors"] = se_err
        fig["se_pairing_compared"] = se_n

    # DFE-conditioned eye at the slicer input (transistors); h1 as coded (second half)
    vsb = d["v(xlane.sbp)"] - d["v(xlane.sbn)"]
    half = nsend // 2
    frac, hgt = pda.conditioned_eye(t, vsb, bits, t0 + w0, UI, h1_mv * 1e-3, skip=half)
    e_h, e_phase, e_w = pda.eye_summary(frac, hgt)
    fig["eye_height_mv"] = e_h * 1e3
    fig["eye_width_ui"] = e_w
    # sample position against the transistor eye's centre (R2)
    t_sample = (first + t_dec)
    s_phase = ((t_sample - (t0 + w0)) / UI) % 1.0
    off = ((s_phase - e_phase + 0.5) % 1.0) - 0.5
    fig["sample_offset_ui"] = off
    # the model's eye on the same bits and codes (row model_agreement)
    tt, y = pda.pattern_waveform(tp, p, bits, UI, 0.0)
    frac, hgt = pda.conditioned_eye(tt, y, bits, w0, UI, h1_mv * 1e-3, skip=half)
    mm_h, _, _ = pda.eye_summary(frac, hgt)
    fig["model_pattern_eye_mv"] = mm_h * 1e3
    if e_h <= 0:
        raise BenchError(f"the transistor eye is closed ({e_h * 1e3:.1f} mV): no agreement figure")
    fig["eye_height_error_pct"] = abs(mm_h - e_h) / e_h * 100.0

    # supply currents and energy over whole 2 GHz periods after settling
    w = (t >= t_settle) & (t <= t_settle + np.floor((t[-1] - t_settle) / (8 * UI)) * 8 * UI)
    tw = t[w]
    total_p = 0.0
    for g in ["fe", "eq", "dfe", "clk", "dmx", "aux"]:
        i = -np.trapezoid(d[f"i(vcc_{g})"][w], tw) / (tw[-1] - tw[0])
        fig[f"i_vcc_{g}_ma"] = i * 1e3
        total_p += i * vcc
    i_ref = -np.trapezoid(d["i(vccref)"][w], tw) / (tw[-1] - tw[0])
    i_dd = -np.trapezoid(d["i(vdd)"][w], tw) / (tw[-1] - tw[0])
    fig["i_vcc_ref_ma"] = i_ref * 1e3
    fig["i_vdd_ma"] = i_dd * 1e3
    total_p += i_ref * vcc + i_dd * vdd
    fig["i_vcc_total_ma"] = sum(fig[f"i_vcc_{g}_ma"] for g in ["fe", "eq", "dfe", "clk", "dmx", "aux"]) + fig["i_vcc_ref_ma"]
    fig["energy_pj_per_bit"] = total_p / GBPS * 1e12
    fig["h1_mv"] = h1_mv

    np.savez(work / "lane_result.npz", t=t[w], vsb=vsb[w], tp=tp, p=p, bits=np.array(bits),
             t0=t0, h1=h1_mv * 1e-3)
    fig["sim_retries"] = RETRIES["count"]
    text = "".join(f"{k} = {v:.6g}\n" for k, v in fig.items())
    (work / "figures.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, OSError, KeyError, ValueError) as e:
        print(f"lane bench failed: {e}", file=sys.stderr)
        sys.exit(1)
