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
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        hdr = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
        vcc = float(os.environ["SIGNOFF_VCC"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        c = spicelib.corners()[a.corner]
        hdr = spicelib.header(a.corner)
        cells = "".join((ROOT / "cells" / f).read_text() + "\n"
                        for f in sorted(os.listdir(ROOT / "cells")) if f.endswith(".spice"))
        work = ROOT / "build/lane" / f"{a.corner}_{a.channel}"
        vcc = float(c["params"]["vcc"])
        vdd = float(c["vdd"])
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(cells)
    (work / "header.spice").write_text(hdr)
    return a, work, vcc, vdd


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
    out = {"s": 1 if code < 0 else 0}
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
            s += (f"Vc_{net} cd_{net} 0 PWL(0 {a} {t:.4e} {a} {t + 40e-12:.4e} {b})\n")
        else:
            s += f"Vc_{net} cd_{net} 0 {v * vdd}\n"
        s += f"Rc_{net} cd_{net} {net} 1k\n"
    return s


# ---------------------------------------------------------------- decks
def supplies(vcc, vdd):
    s = "* supplies by block group (bench)\n"
    for g in ["fe", "eq", "dfe", "clk", "dmx", "aux"]:
        s += f"Vcc_{g} vcc_{g} 0 {vcc}\n"
    s += f"Vdd vdd 0 {vdd}\nVccb vcc 0 {vcc}\n"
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
            f".include {work / 'header.spice'}\n"
            f".include {work / 'cells.spice'}\n"
            + "".join(f".include {ROOT / 'lane' / f}\n" for f in
                      ["rx_afe.spice", "rx_dfe.spice", "rx_clk.spice", "rx_demux.spice",
                       "rx_lane.spice"])
            + body +
            ".options warn=1 maxwarns=1000\n"
            f".tran {tstep} {tstop:.4e} 0 {maxstep}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"save {' '.join(save)}\nrun\n"
            f"wrdata {work / (title + '.dat')} {' '.join(save)}\n"
            ".endc\n.end\n")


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
    pre, post = 24, 40
    bits = [0] * pre + [1] + [0] * post
    t0 = 200e-12
    body = (supplies(vcc, vdd) + sources.iref_netlist("iref", vcc="vccb_ref") +
            f"Vccref vccb_ref 0 {vcc}\n" +
            sources.tx_netlist(bits, "txop", "txon", ui=UI, t0=t0, name="tx", start_mid=False) +
            channel_block(kind) +
            sources.clock_netlist("ck8p", "ck8n", delay=ck_delay, name="ck") +
            code_sources(code_levels(codes), vdd) + lane_instance() + s_loads())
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
def decision_delay(work, vcc, vdd, codes):
    """Instant of the E slicer's decision after the CK8 pin's rising zero crossing.

    The slicer inputs are driven from a 100 ohm-per-leg source (about the slicer
    buffer's output) that steps from -150 mV to +150 mV at td, with 10 ps edges. The E+
    slicer (threshold 0 here: h1 and offsets at code 0) then shows a rising output after
    the first clock edge whose decision instant is later than td. Searching td finds that
    instant; it is printed relative to the CK8 pin's edge.
    """
    z = dict(codes, h1=0, eth=0, offsets=[0] * 5)
    crossings = {}
    levels = code_levels(z)
    period = 2 * UI
    n_edge = 6                                    # the clock edge probed (settled clocks)
    t_edge = sources.clock_first_rise(0.0) + n_edge * period

    lo_, hi_ = vcc - 0.25 - 0.075, vcc - 0.25 + 0.075   # slicer-input CM, +-150 mV diff

    def run(td, tag):
        body = (supplies(vcc, vdd) + sources.iref_netlist("iref", vcc="vccb_ref") +
                f"Vccref vccb_ref 0 {vcc}\n" +
                sources.clock_netlist("ck8p", "ck8n", delay=0.0, name="ck") +
                code_sources(levels, vdd) +
                "Xbias iref vb vcc_aux 0 bias\n"
                "Xclk ck8p ck8n cksp cksn ckmp ckmn c4ip c4in c4qp c4qn ck2p ck2n c2qp c2qn vb "
                "vcc_clk 0 rx_clk\n" +
                gen_lane.wrap("Xdfe sbp sbn cksp cksn ckmp ckmn c4ip c4in ck2p ck2n dep den dop don sep sen " +
                              " ".join(gen_lane.DFE_CODES) + " vb vcc_dfe vdd 0 rx_dfe") +
                f"Vdp dsp 0 PWL(0 {lo_} {td - 5e-12:.4e} {lo_} {td + 5e-12:.4e} {hi_})\n"
                f"Vdn dsn 0 PWL(0 {hi_} {td - 5e-12:.4e} {hi_} {td + 5e-12:.4e} {lo_})\n"
                "Rdp dsp sbp 100\nRdn dsn sbn 100\n"
                "Xdmx dep den dop don c4ip c4in c4qp c4qn ck2p ck2n c2qp c2qn " +
                " ".join(gen_lane.S_PORTS) + " vb vcc_dmx 0 rx_demux\n")
        tstop = t_edge + 2.5 * period
        save = ["v(xdfe.qepp)", "v(xdfe.qepn)", "v(sbp)", "v(sbn)"]
        spicelib.run(deck(f"dly_{tag}", work, body, tstop, save, maxstep="1p"), work, f"dly_{tag}")
        d = read_dat(work / f"dly_{tag}.dat")
        t, q = d["time"], d["v(xdfe.qepp)"] - d["v(xdfe.qepn)"]
        vin = d["v(sbp)"] - d["v(sbn)"]
        up = np.nonzero((t > td - 20e-12) & (vin > 0))[0]
        after = np.nonzero((t > td) & (q > 0))[0]
        if len(after) == 0 or len(up) == 0:
            raise BenchError("decision-delay run: the E+ slicer never decided 1")
        crossings[tag] = t[up[0]]          # the slicer input's own zero crossing
        return t[after[0]]

    # grid over one clock period before t_edge + 60 ps: the output's rise time jumps by a
    # clock period where td crosses the decision instant
    grid = [t_edge - 40e-12 + i * period / 8 for i in range(9)]
    rises = [run(td, f"g{i}") for i, td in enumerate(grid)]
    jump = None
    for i in range(len(grid) - 1):
        if rises[i + 1] - rises[i] > period / 2:
            jump = i
            break
    if jump is None:
        raise BenchError("decision-delay search found no jump over one clock period")
    lo, hi, r_lo = grid[jump], grid[jump + 1], rises[jump]
    tags = {lo: f"g{jump}", hi: f"g{jump + 1}"}
    for k in range(5):                                 # bisection to period/8/32 ~ 0.5 ps
        mid = 0.5 * (lo + hi)
        r = run(mid, f"b{k}")
        if r - r_lo > period / 2:
            hi = mid
        else:
            lo = mid
        tags[mid] = f"b{k}"
    # the decision instant, as the slicer input's own crossing time (not the source's)
    t_dec = 0.5 * (crossings[tags[lo]] + crossings[tags[hi]])
    # which pin edge does this decision belong to: the latest pin rising edge before it
    first = sources.clock_first_rise(0.0)
    n = np.floor((t_dec - first) / period)
    return t_dec - (first + n * period)


# ---------------------------------------------------------------- 4. the PRBS run
def s_sample(t, streams, period=8 * UI):
    """All eight streams at one instant a 2 GHz period: the instant farthest from every
    stream's transitions (as the deserialiser's one clock would take them)."""
    phases = []
    for v in streams:
        s = np.sign(v)
        idx = np.nonzero(np.diff(s) != 0)[0]
        phases.extend(list(np.mod(t[idx], period)))
    if len(phases) < 8:
        raise BenchError("S0..S7 hardly switch: no data reached the demultiplexer outputs")
    grid = np.linspace(0, period, 200, endpoint=False)
    ph = np.array(phases)
    dist = np.array([np.min(np.abs(((ph - g) + period / 2) % period - period / 2)) for g in grid])
    best = grid[int(np.argmax(dist))]
    return best, float(dist.max())


def compare(sent, rx_words, max_latency):
    """rx_words[j][k] is Sk at word j; received bit 8j+k. Returns (errors, compared, L)."""
    r = np.array([b for w in rx_words for b in w], int)
    best = None
    for L in range(0, max_latency):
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


def main():
    a, work, vcc, vdd = setting()
    codes = codes_for(a.corner)
    kind = a.channel
    fig = {}

    # 2. the CK8 pin to decision delay
    t_dec = decision_delay(work, vcc, vdd, codes)
    fig["ck_to_decision_ps"] = t_dec * 1e12

    # 1. pulse response (clock at an arbitrary phase: the slicer inputs do not depend on it
    #    but for the clock's coupling, which the later run sees at its own phase)
    tp, p, _ = pulse_response(work, vcc, vdd, codes, kind, ck_delay=0.0)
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
    nsend = a.bits or 200
    bits = sources.prbs7(nsend)
    t0 = 200e-12
    # clock: a rising pin edge at (centre of some bit) - t_dec
    first = sources.clock_first_rise(0.0)
    want = (t0 + t_centre_rel - t_dec - first) % UI
    ck_delay = want
    fig["ck_delay_ps"] = ck_delay * 1e12
    levels = code_levels(codes)
    t_step = t0 + (nsend // 2) * UI
    lo = code_levels(dict(codes, h1=codes["h1"] - 1))
    steps = {n: (t_step, levels[n]) for n in levels if n.startswith("h1")}
    start = {n: (lo[n] if n.startswith("h1") else v) for n, v in levels.items()}
    body = (supplies(vcc, vdd) + sources.iref_netlist("iref", vcc="vccb_ref") +
            f"Vccref vccb_ref 0 {vcc}\n" +
            sources.tx_netlist(bits, "txop", "txon", ui=UI, t0=t0, name="tx") +
            channel_block(kind) +
            sources.clock_netlist("ck8p", "ck8n", delay=ck_delay, name="ck") +
            code_sources(start, vdd, steps) + lane_instance() + s_loads())
    tstop = t0 + nsend * UI
    svec = [f"v(s{k}{p})" for k in range(8) for p in "pn"]
    sup = [f"i(vcc_{g})" for g in ["fe", "eq", "dfe", "clk", "dmx", "aux"]] + ["i(vdd)", "i(vccref)"]
    save = ["v(xlane.sbp)", "v(xlane.sbn)", "v(sep)", "v(sen)", "v(ck2p)", "v(ck2n)"] + svec + sup
    log = spicelib.run(deck("prbs", work, body, tstop, save), work, "prbs")
    d = read_dat(work / "prbs.dat")
    t = d["time"]

    # SOA warnings (.option warn=1)
    fig["soa_violations"] = len(re.findall(r"exceeded\s+V\w*_max", log, re.I))

    # bits at S0..S7
    streams = [d[f"v(s{k}p)"] - d[f"v(s{k}n)"] for k in range(8)]
    ph, dist = s_sample(t, streams)
    fig["s_sample_distance_ps"] = dist * 1e12
    t_settle = t0 + 40 * UI
    times = np.arange(ph, t[-1] - 10e-12, 8 * UI)
    times = times[times > t_settle]
    words = [[1 if np.interp(tj, t, s) > 0 else 0 for s in streams] for tj in times]
    errors, compared, lat = compare(bits, words, max_latency=len(bits))
    fig["bit_errors"] = errors
    fig["bits_compared"] = compared
    fig["latency_bits"] = lat

    # DFE-conditioned eye at the slicer input (transistors); h1 as coded (second half)
    vsb = d["v(xlane.sbp)"] - d["v(xlane.sbn)"]
    half = nsend // 2
    frac, hgt = pda.conditioned_eye(t, vsb, bits, t0 + w0, UI, h1_mv * 1e-3, skip=half)
    e_h, e_phase, e_w = pda.eye_summary(frac, hgt)
    fig["eye_height_mv"] = e_h * 1e3
    fig["eye_width_ui"] = e_w
    # sample position against the transistor eye's centre (R2)
    t_sample = (first + ck_delay + t_dec)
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
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, OSError, KeyError, ValueError) as e:
        print(f"lane bench failed: {e}", file=sys.stderr)
        sys.exit(1)
