"""DFE bench: the loop deciding a closed eye"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "lane"))
import gen_lane  # noqa: E402
import sources  # noqa: E402
import spicelib  # noqa: E402

UI = 62.5e-12
T_CK = 0.3e-9
# ngspice finds no operating point for the loop at the slow corners by Newton, gmin or
# source stepping, so its own transient operating point (optran) finds it: the supplies
# step on at 0 with every source held at its value at time 0 (clock and data still), and
# the transient runs at 10 ps steps for 9 ns, past the 7.1 ns in which the h1 DAC's current
# comes within 1 % of its final value at slow. The loop's own transient starts there.
OPTRAN_STEP = 10e-12
OPTRAN_TIME = 9e-9
# Where that fails too (the supply step can drive a self-heating npn13G2's temperature to
# NaN), the loop starts from a supply ramp with the clock held until 8.4 ns and the data
# from 9 ns. A still circuit takes the time step up to its largest at once.
LOOP_RAMP = 0.37e-9
T_CK_RAMP = 8.4e-9
T_DATA_RAMP = 9e-9
# largest time step of the loop: DE and DO cross within 0.2 ps (mean) and 1.7 ps (worst) of
# a 2 ps run's at slow, with the same decisions, for two thirds of its time points
LOOP_STEP = 3e-12
MAXWARNS = 200000

# synthetic channel at the slicer input (mV): h1 larger than h0, so only the DFE decides
H0_MV = 130.0
H1_MV = 1.3 * H0_MV
H2_MV = 10.0
SEED = 0x5A
# the slicer samples about 25 ps before its clock crosses at its pins (R1's bench at slow
# and slow_cold); the source's edge filter and 150 ohm delay the input about 16 ps
SAMPLE_LEAD = 25e-12
T_INPUT = 16e-12
# run length: bits sent (130 compared at a latency of 6 bits), UI of clock before the data,
# bits not compared, UI after the last
N_BITS = 136
LEAD_UI = 8
SETTLE_UI = 8
TAIL_UI = 4

# idac npn13G2 devices: collector, base, emitter
IDAC_NPN = {"qr": ("pref", "vb", "er"), "qd": ("vdd", "vdd", "idump"),
            "q2": ("sum", "vdd", "isum"), "qp": ("ofsp", "gp", "sum"),
            "qn": ("ofsn", "gn", "sum"), "qgs": ("gn", "bs", "ge"),
            "qgb": ("gp", "bn", "ge")}


class BenchError(RuntimeError):
    pass


def setting():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work.mkdir(parents=True, exist_ok=True)
        return (a, work, float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]),
                Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}\n")
    c = spicelib.corners()[a.corner]
    work = Path(a.work or ROOT / "build/dfe" / a.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return (a, work, float(c["params"]["vcc"]), float(c["vdd"]), spicelib.header(a.corner),
            spicelib.cell_includes())


def idac_bits(code, nunary):
    """Signed code -> idac bit levels (benches/lane_plan.py's encoding)."""
    mag = abs(int(code))
    if mag > 8 * nunary + 7:
        raise BenchError(f"code {code} beyond the DAC's range")
    out = {"s": 0 if code < 0 else 1}
    for i in range(3):
        out[f"b{i}"] = (mag >> i) & 1
    for i in range(nunary):
        out[f"u{i}"] = 1 if (mag >> 3) > i else 0
    return out


def run(deck, work, name):
    try:
        return spicelib.run(deck, work, name)
    except RuntimeError as e:
        raise BenchError(str(e)) from e


# ---------------------------------------------------------------- thresholds
NODES = ["ofsp", "ofsn", "vb", "vdd", "pref", "er", "idump", "sum", "isum", "gp", "gn", "ge",
         "sbuf", "sneg", "bs", "bn"]


SPAN_V = 0.3          # input swept this far either side of the expected trip point
T_SET = 2e-9          # each code settles this long before its input ramp
T_SWEEP = 8e-9        # input ramp: slow against every time constant of the slicer
GM_OHM = 780.0        # nominal threshold per DAC ampere (preamp Gm about 1/700 ohm and its load)
# from an operating point; where ngspice finds none, from a supply ramp, at most twice
RAMPS = [None, 0.37e-9, 0.63e-9]
RETRIES = {"count": 0}
# first code's step after an operating point, and after a supply ramp (after a 0.37 ns
# ramp the h1 DAC's current takes 7.1 ns to come within 1 % at slow)
T_FIRST = {"op": 1.5e-9, "ramp": 9e-9}
# a repeated code's two trip points agree this closely, or the DAC had not settled
REPEAT_MV = 2.0
# the slope fit's half width; a trip point lies at least this far inside its sweep
FIT_MV = 20.0


def threshold_deck(header, cells, use, vdd, codes, lsb_guess, t_ramp, t_set=T_SET, t_sweep=T_SWEEP,
                   span=SPAN_V):
    """One slicer (master holding, so its track pair draws nothing from the threshold
    nodes) with the DAC. A slow transient from power-up: each code in turn settles, then the
    input ramps through its expected trip point (a DC operating point at full scale is not
    found at every corner; a ramp from power-up always is)."""
    cell, ilsb, nunary = gen_lane.IDAC_USE[use]
    pins = gen_lane.idac_pins(use)
    t = T_FIRST["op" if t_ramp is None else "ramp"]
    vin_pts, code_pts = [(0.0, 0.0), (t, 0.0)], {p: [(0.0, 0.0)] for p in pins}
    for c in codes:
        centre = c * lsb_guess
        bits = idac_bits(c, nunary)
        for p in pins:
            code_pts[p] += [(t + 300e-12, code_pts[p][-1][1]), (t + 400e-12, bits.get(p, 0) * vdd)]
        vin_pts += [(t + 200e-12, centre - span), (t + t_set, centre - span),
                    (t + t_set + t_sweep, centre + span)]
        t += t_set + t_sweep
    pwl = lambda pts: " ".join(f"{a:.5e} {b:.5g}" for a, b in pts)
    # core nodes sit under xcore, except those the core shares with the units
    shared = ("isum", "idump")
    save = " ".join(f"v({n})" if n in ("ofsp", "ofsn", "vb", "vdd") else
                    f"v(xd.{n})" if n in shared else f"v(xd.xcore.{n})" for n in NODES)
    sup = (lambda v: v) if t_ramp is None else (lambda v: f"PWL(0 0 {t_ramp:.4e} {v})")
    # Start the slicer's latches decided. Balanced at the operating point, they resolved in
    # the first 0.2 ns and stopped the slow corner's transient ("timestep too small").
    held = ("" if t_ramp is not None else
            ".ic v(x1.mp)={vcc-0.15} v(x1.mn)={vcc-0.35} v(outp)={vcc} v(outn)={vcc-0.3}\n")
    return (f"dfe thresholds {use}\n{header}{cells}"
            f"Vcc vcc 0 {sup('{vcc}')}\nVdd vdd 0 {sup(vdd)}\n"
            f"Iref vcc iref {sup('100u')}\nRref vcc iref 1Meg\n"
            "Xbias iref vb vcc 0 bias\n"
            "* slicer input through 150 ohm a leg at CM VCC-0.25 V\n"
            f"Vcm cm 0 {sup('{vcc-0.25}')}\nEip ip cm vin 0 0.5\nEin in cm vin 0 -0.5\n"
            + gen_lane.wrap(f"Vin vin 0 PWL({pwl(vin_pts)})") +
            "Rip ip inp 150\nRin in inn 150\n"
            f"Vckp ckp 0 {sup('{vcc-0.9}')}\nVckn ckn 0 {sup('{vcc-1.2}')}\n"
            "X1 inp inn ckp ckn outp outn ofsp ofsn vb vcc 0 slicer\n"
            f"XD ofsp ofsn {' '.join('x' + p for p in pins)} vb vcc vdd 0 {cell} {ilsb}\n"
            "* code pins from the logic's drivers: 0 or VDD through 1 kohm\n"
            + "".join(gen_lane.wrap(f"Vc{p} c{p} 0 PWL({pwl(code_pts[p])})") +
                      f"Rc{p} c{p} x{p} 1k\n" for p in pins)
            + held + f".tran 1p {t:.5e} 0 20p{'' if t_ramp is None else ' uic'}\n"
            ".control\nrun\nset wr_singlescale\n"
            f"wrdata thr_{use}.txt v(vin) {save}\n.endc\n.end\n")


def trip_points(work, header, cells, vdd, use, codes, guess, t_set=T_SET, t_sweep=T_SWEEP,
                span=SPAN_V):
    """The slicer's trip point (mV) and the preamp's slope there at each code of one DAC use,
    and the idac's largest npn13G2 voltages over the inputs the slicer sees. A code given
    twice must trip at the same input both times."""
    soa = {"vce": 0.0, "vbe": 0.0, "vbc": -9.0, "vbc_at": ""}
    for k, t_ramp in enumerate(RAMPS):
        try:
            run(threshold_deck(header, cells, use, vdd, codes, guess, t_ramp, t_set, t_sweep, span),
                work / "thr", f"thr_{use}")
            break
        except BenchError as e:
            if "too small" not in str(e) or k == len(RAMPS) - 1:
                raise
            RETRIES["count"] += 1
    t_first = T_FIRST["op" if t_ramp is None else "ramp"]
    d = np.loadtxt(work / "thr" / f"thr_{use}.txt")
    tt, x = d[:, 0], d[:, 1]
    v = {n: d[:, i + 2] for i, n in enumerate(NODES)}
    trip, slope = {}, {}
    for k, c in enumerate(codes):
        t_a = t_first + k * (t_set + t_sweep) + t_set
        w = (tt > t_a + 0.2e-9) & (tt < t_a + t_sweep)
        if w.sum() < 20:
            raise BenchError(f"{use} code {c}: the ramp was not simulated")
        xs, vo = x[w] * 1e3, (v["ofsp"] - v["ofsn"])[w]
        lo, hi = xs[0] + FIT_MV, xs[-1] - FIT_MV

        # exactly one trip point, inside the sweep
        j = np.nonzero(np.diff(np.sign(vo)) != 0)[0]
        if len(j) != 1:
            side = "below" if vo[-1] < 0 else "above"
            where = f"the slicer stays {side} its threshold" if not len(j) else f"{len(j)} trip points"
            raise BenchError(f"{use} code {c}: {where} over its sweep of {xs[0]:.0f} to "
                             f"{xs[-1]:.0f} mV")
        j = j[0]
        x_trip = xs[j] - vo[j] * (xs[j + 1] - xs[j]) / (vo[j + 1] - vo[j])
        if not lo <= x_trip <= hi:
            raise BenchError(f"{use} code {c}: trip point {x_trip:.1f} mV at the end of its sweep "
                             f"of {xs[0]:.0f} to {xs[-1]:.0f} mV")
        if c in trip and abs(x_trip - trip[c]) > REPEAT_MV:
            raise BenchError(f"{use} code {c}: trip points {trip[c]:.1f} and {x_trip:.1f} mV in "
                             f"two sweeps; the DAC had not settled")
        trip[c] = x_trip
        near = np.abs(xs - x_trip) <= FIT_MV
        slope[c] = np.polyfit(xs[near] * 1e-3, vo[near], 1)[0]
        for dev, (cn, bn, en) in IDAC_NPN.items():
            vc, vbase, ve = v[cn][w], v[bn][w], v[en][w]
            soa["vce"] = max(soa["vce"], float(np.max(np.abs(vc - ve))))
            soa["vbe"] = max(soa["vbe"], float(np.max(vbase - ve)))
            if float(np.max(vbase - vc)) > soa["vbc"]:
                soa["vbc"], soa["vbc_at"] = float(np.max(vbase - vc)), f"{dev} {use} {c}"
    return trip, slope, soa


def h1_lsb(work, header, cells, vdd, fig):
    """The h1 DAC's step at the slicer input (mV): trip points at + and - the code that the
    LSB current and the preamp's nominal Gm put at h1, from one short transient. The first
    code is swept again last, so a DAC still settling fails the run."""
    ilsb = float(gen_lane.IDAC_USE["h1"][1].split("=")[1].rstrip("u")) * 1e-6
    guess = ilsb * GM_OHM
    code = int(round(H1_MV * 1e-3 / guess))
    print(f"threshold: h1 DAC at codes +{code}, -{code}, +{code}", flush=True)
    trip, _, _ = trip_points(work, header, cells, vdd, "h1", [code, -code, code], guess,
                             t_set=1e-9, t_sweep=3e-9)
    lsb = (trip[code] - trip[-code]) / (2 * code)
    print(f"threshold: trip points {trip[code]:.1f} and {trip[-code]:.1f} mV, "
          f"LSB {lsb:.3f} mV", flush=True)
    fig["h1_trip_plus_mv"], fig["h1_trip_minus_mv"] = trip[code], trip[-code]
    fig["h1_lsb_mv"] = lsb
    return lsb


# ---------------------------------------------------------------- the loop deciding
def data_netlist(levels_mv, t0, vcc, tstop, sup=str):
    """y_k at the slicer input: 20 ps edges, differential about VCC-0.25 V, 150 ohm a leg
    (about the slicer buffer's output). The edge is a B source without breakpoints to tstop."""
    lv = [0.0] + [v * 1e-3 for v in levels_mv]
    pts = sources._steps(lv, [t0 + k * UI for k in range(len(levels_mv))])
    return (sources.edge_filter("dt", pts, "dt_v", 20e-12, smooth_until=tstop) +
            f"Vdcm dcm 0 {sup(f'{vcc - 0.25:g}')}\n"
            "Edp dsp dcm dt_v 0 0.5\nEdn dsn dcm dt_v 0 -0.5\n"
            "Rdp dsp sbp 150\nRdn dsn sbn 150\n")


def code_sources(levels, vdd, sup=str):
    s = "* code nets from the logic's drivers: 0 or VDD through 1 kohm\n"
    for net, v in levels.items():
        s += f"Vc_{net} cd_{net} 0 {sup(f'{v * vdd:g}')}\nRc_{net} cd_{net} {net} 1k\n"
    return s


def code_levels(h1, eth):
    lv = {}
    for i in range(5):
        for b, v in idac_bits(0, 3).items():
            lv[f"o{i}{b}"] = v
    for b, v in idac_bits(h1, 7).items():
        lv[f"h1{b}"] = v
    for b, v in idac_bits(eth, 15).items():
        lv[f"et{b}"] = v
    for f in gen_lane.FORCE:
        lv[f] = 0
    if sorted(lv) != sorted(gen_lane.DFE_CODES):
        raise BenchError("code levels do not cover rx_dfe's code ports")
    return lv


def loop_deck(header, cells, vcc, vdd, bits, levels_mv, t0, h1, eth, work, clock_cm, ramp=False):
    """The loop from its transient operating point (the clock from T_CK), or with ramp from
    a supply ramp (the clock from T_CK_RAMP). The clock's coupling capacitors are charged
    to clock_cm, and the data start at t0."""
    sup = (lambda v: f"PWL(0 0 {LOOP_RAMP:.4e} {v})") if ramp else str
    tstop = t0 + (len(bits) + TAIL_UI) * UI
    drive = (sources.clock_netlist("ck8p", "ck8n", delay=T_CK_RAMP if ramp else T_CK, name="ck",
                                   smooth_until=tstop)
             + data_netlist(levels_mv, t0, vcc, tstop, sup))
    body = ("".join(f"Vcc_{g} vcc_{g} 0 {sup(f'{vcc:g}')}\n" for g in ["dfe", "clk", "dmx", "aux"])
            + f"Vdd vdd12 0 {sup(f'{vdd:g}')}\n"
            + f"Iiref vcc_aux iref {sup('100u')}\nRiref vcc_aux iref 1Meg\n"
            + "Xbias iref vb vcc_aux 0 bias\n"
            + "Xclk ck8p ck8n cksp cksn ckmp ckmn c4ip c4in c4qp c4qn ck2p ck2n c2qp c2qn vb "
              "vcc_clk 0 rx_clk\n"
            + gen_lane.wrap("Xdfe " + " ".join("0" if p == "vss" else p for p in gen_lane.DFE_PORTS)
                            + " rx_dfe")
            + "* DE and DO loaded by the demultiplexer's first stage, as in rx_demux\n"
            + "Xd4e dep den c4ip c4in enp enn eop eon vb vcc_dmx 0 demux12\n"
            + "Xd4o dop don c4qp c4qn onp onn oop oon vb vcc_dmx 0 demux12\n"
            + "".join(f"Cw_{n} {n} 0 9f\n" for n in ("enp", "enn", "eop", "eon",
                                                     "onp", "onn", "oop", "oon"))
            + "* CK2 loaded by its converter\n"
            + "Xcv_ck ck2p ck2n cvo_ck vcc_aux vdd12 0 cml2cmos_l\n"
            + code_sources(code_levels(h1, eth), vdd, sup)
            + drive)
    save = ["v(sbp)", "v(sbn)", "v(dep)", "v(den)", "v(dop)", "v(don)"]
    lanes = "".join(f".include {ROOT / 'lane' / n}.spice\n" for n in ("rx_dfe", "rx_clk"))
    return (f"dfe loop\n{header}{cells}{lanes}{body}"
            f".options warn=1 maxwarns={MAXWARNS}\n"
            "* clock coupling capacitors hold clk_rx's input common mode from the start\n"
            f".ic v(ck_padp)={-clock_cm:.4f} v(ck_padn)={-clock_cm:.4f}\n"
            f".tran 0.5p {tstop:.4e} 0 {LOOP_STEP * 1e12:g}p{' uic' if ramp else ''}\n"
            ".control\nlisting e\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            + ("" if ramp else f"optran 0 0 0 {OPTRAN_STEP:g} {OPTRAN_TIME:g} 0\n") +
            f"save {' '.join(save)}\nrun\nwrdata {work / 'loop.dat'} {' '.join(save)}\n"
            ".endc\n.end\n")


def stable_phase(t, v, t_from, period=2 * UI):
    """The instant of each period farthest from the stream's transitions, and that distance."""
    idx = np.nonzero(np.diff(np.sign(v)) != 0)[0]
    ph = np.mod(t[idx[t[idx] > t_from]], period)
    if len(ph) < 8:
        raise BenchError("DE or DO hardly switches: the loop does not decide")
    grid = np.linspace(0, period, 200, endpoint=False)
    dist = np.array([np.min(np.abs(((ph - g) + period / 2) % period - period / 2)) for g in grid])
    return grid[int(np.argmax(dist))], float(dist.max())


def decisions(t, de, do, t_from):
    """DE and DO read once a period each at their steadiest instants, in time order, and
    the least distance of a read from its stream's transitions."""
    reads, least = [], 1.0
    for name, v in (("E", de), ("O", do)):
        ph, dist = stable_phase(t, v, t_from)
        least = min(least, dist)
        times = np.arange(ph, t[-1] - 5e-12, 2 * UI)
        reads += [(tj, name, 1 if np.interp(tj, t, v) > 0 else 0) for tj in times[times > t_from]]
    reads.sort()
    order = "".join(r[1] for r in reads)
    if "EE" in order or "OO" in order:
        raise BenchError("DE and DO reads do not alternate")
    return [r[2] for r in reads], least


def compare(sent, received):
    """(errors, compared, latency) at the one latency with fewest errors."""
    r, sent = np.asarray(received, int), np.asarray(sent, int)
    n = np.arange(len(r))
    best = None
    for lat in range(-len(r), len(sent)):
        m = n - lat
        ok = (m >= 0) & (m < len(sent))
        if ok.sum() < 127:
            continue
        e = int(np.sum(r[ok] != sent[m[ok]]))
        if best is None or e < best[0]:
            best = (e, int(ok.sum()), lat)
    if best is None:
        raise BenchError("fewer than 127 bits could be compared")
    return best


def clock_run(work, header, cells, vcc):
    """Where the E slicers' clock crosses at their pins: rx_clk alone from its operating
    point (its own wire loads; the slicers' clock pairs add a few ps that this leaves out),
    and the common mode clk_rx holds at its input pins."""
    body = (f"Vcc_clk vcc_clk 0 {vcc:g}\nVcc_aux vcc_aux 0 {vcc:g}\n"
            "Iiref vcc_aux iref 100u\nRiref vcc_aux iref 1Meg\n"
            + sources.clock_netlist("ck8p", "ck8n", delay=T_CK, name="ck")
            + "Xbias iref vb vcc_aux 0 bias\n"
            "Xclk ck8p ck8n cksp cksn ckmp ckmn c4ip c4in c4qp c4qn ck2p ck2n c2qp c2qn vb "
            "vcc_clk 0 rx_clk\n")
    tstop = T_CK + 1.2e-9
    deck = (f"dfe clock\n{header}{cells}.include {ROOT / 'lane/rx_clk.spice'}\n{body}"
            f".tran 0.5p {tstop:.4e} 0 2p\n"
            ".control\nrun\nset wr_singlescale\n"
            f"wrdata {work / 'clock.txt'} v(cksp)-v(cksn) v(ck8p)\n.endc\n.end\n")
    run(deck, work / "clock", "clock")
    d = np.loadtxt(work / "clock.txt")
    t, ck = d[:, 0], d[:, 1]
    up = np.nonzero((ck[:-1] < 0) & (ck[1:] >= 0) & (t[:-1] > T_CK + 0.5e-9))[0]
    if len(up) < 2:
        raise BenchError("the slicer clock does not run")
    tc = t[up] - ck[up] * (t[up + 1] - t[up]) / (ck[up + 1] - ck[up])
    t_edge = sources.clock_first_rise(T_CK)
    n = np.rint((tc - t_edge) / (2 * UI))
    return float(np.mean(tc - t_edge - n * 2 * UI)), float(d[0, 2])


def loop(a, work, header, cells, vcc, vdd, lsb, fig):
    bits = sources.prbs7(N_BITS, seed=SEED)
    sym = [1 if b else -1 for b in bits]
    levels = [H0_MV * sym[k] + H1_MV * (sym[k - 1] if k else 0) + H2_MV * (sym[k - 2] if k > 1 else 0)
              for k in range(len(sym))]
    h1 = int(round(H1_MV / lsb))
    eth = int(round(H0_MV / lsb))
    fig["h0_mv"], fig["h1_mv"], fig["h2_mv"] = H0_MV, H1_MV, H2_MV
    fig["h1_code"], fig["eth_code"] = h1, eth
    # each UI centred on its slicer's sampling instant
    print("clock: the slicers' clock against the CK8 pin", flush=True)
    t_clock, clock_cm = clock_run(work, header, cells, vcc)
    fig["ck8_to_slicer_clock_ps"] = t_clock * 1e12
    fig["clock_cm_v"] = clock_cm
    fig["loop_from_ramp"] = 0
    for ramp in (False, True):
        t_edge = sources.clock_first_rise(T_CK_RAMP if ramp else T_CK)
        lead = int(np.ceil((T_DATA_RAMP - t_edge) / UI)) if ramp else LEAD_UI
        t0 = t_edge + lead * UI + t_clock - SAMPLE_LEAD - UI / 2 - T_INPUT
        start = "a supply ramp" if ramp else "a transient operating point"
        print(f"loop: {N_BITS} bits from {start}, h0 {H0_MV:g} mV, h1 {H1_MV:g} mV "
              f"(code {h1}), dLev code {eth}", flush=True)
        try:
            log = run(loop_deck(header, cells, vcc, vdd, bits, levels, t0, h1, eth, work, clock_cm,
                                ramp), work / "loop", "loop")
        except BenchError as e:
            if ramp or "Transient op failed" not in str(e):
                raise
            print("loop: the transient operating point failed; the loop starts from a supply "
                  "ramp", flush=True)
            fig["loop_from_ramp"] = 1
            continue
        if not ramp and "Transient op finished successfully" not in log:
            raise BenchError("ngspice did not report the transient operating point as found")
        break
    t_ck = T_CK_RAMP if ramp else T_CK
    listed = [l.strip() for l in log.splitlines() if re.match(r"\s*\d+ : ", l)]
    if not listed:
        raise BenchError("the expanded listing was not printed")
    braced = [l for l in listed if "{" in l]
    if braced:
        raise BenchError(f"{len(braced)} expanded lines carry a renamed node (F1), first: {braced[0]}")
    warn_t = [float(x) for x in re.findall(r"Time:\s*([-+0-9.eE]+)\s*\|V\w+\|=\S+\s+has exceeded", log)]
    if len(warn_t) != len(re.findall(r"has exceeded", log)):
        raise BenchError("an SOA warning line could not be read")
    if len(warn_t) >= MAXWARNS:
        raise BenchError("ngspice's warning cap was reached")
    fig["soa_violations"] = sum(1 for x in warn_t if x >= t_ck)
    fig["soa_powerup_warnings"] = sum(1 for x in warn_t if x < t_ck)

    with open(work / "loop.dat") as f:
        names = f.readline().split()
    d = np.loadtxt(work / "loop.dat", skiprows=1)
    d = {n: d[:, i] for i, n in enumerate(names)}
    t = d["time"]

    # the eye at the slicer input at each UI's centre, without and with the DFE
    vin = (d["v(sbp)"] - d["v(sbn)"]) * 1e3
    tc = t0 + T_INPUT + (np.arange(len(bits)) + 0.5) * UI
    keep = np.arange(len(bits)) >= SETTLE_UI
    ys = np.interp(tc, t, vin)
    ones, zeros = keep & (np.array(sym) > 0), keep & (np.array(sym) < 0)
    fig["eye_no_dfe_mv"] = float(ys[ones].min() - ys[zeros].max())
    prev = np.array([0] + sym[:-1])
    yd = ys - H1_MV * prev
    fig["eye_dfe_mv"] = float(yd[ones].min() - yd[zeros].max())

    # the DFE's own decisions at DE and DO against the bits sent
    t_from = t0 + SETTLE_UI * UI
    received, dist = decisions(t, d["v(dep)"] - d["v(den)"], d["v(dop)"] - d["v(don)"], t_from)
    errors, compared, lat = compare(bits, received)
    fig["bit_errors"] = errors
    fig["bits_compared"] = compared
    fig["latency_bits"] = lat
    fig["decision_read_distance_ps"] = dist * 1e12


def main():
    a, work, vcc, vdd, header, cells = setting()
    print(f"dfe bench at {a.corner}: VCC {vcc:g} V, VDD {vdd:g} V", flush=True)
    fig = {}
    lsb = h1_lsb(work, header, cells, vdd, fig)
    loop(a, work, header, cells, vcc, vdd, lsb, fig)
    fig["sim_retries"] = RETRIES["count"]
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"dfe bench failed: {e}", file=sys.stderr)
        sys.exit(1)
