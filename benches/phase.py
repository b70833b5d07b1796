"""Sampling phase deck"""
import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "lane"))
import dfe  # noqa: E402
import gen_lane  # noqa: E402
import lane_plan  # noqa: E402
import sources  # noqa: E402
import spicelib  # noqa: E402
from lane_plan import PRBS_BITS, T_CK, UI  # noqa: E402
from model import measure  # noqa: E402

# the check's guard band inside the model's eye, each side
GUARD_UI = 0.1
BITS = 136
TAIL_UI = 6
# decisions are read from this many UI after the pulse's peak has reached the slicers
SETTLE_UI = 4
# data source grid
STEP = 2e-12
# buffer output resistance: the slicer buffer's own load resistor
R_OUT = "rppd w=6u l=2.6u"
# Largest time step: against 2 ps, DE and DO cross 0.53 ps later at typical, and the run
# takes 0.55 of the time. The supply ramp failed at 10 ps.
TMAX = 4e-12
# the delivered slicer input may lag the model's waveform by at most this
LAG_LIMIT_UI = 0.05
# the load's single pole is fitted up to here
F_FIT = 16e9
STARTED = time.monotonic()


class PhaseError(RuntimeError):
    pass


def progress(text):
    print(f"[phase {time.monotonic() - STARTED:7.1f} s] {text}", file=sys.stderr, flush=True)


# plan
def offsets(pulse, h1_mv):
    """(model eye width in UI, offset in UI): each run is clocked this far from the placed
    phase, half the model's eye width less the guard band."""
    from model import analysis
    _, width, _ = analysis.pattern_eye(pulse, h1_mv=h1_mv)
    offset = width / 2 - GUARD_UI
    if offset <= 0:
        raise PhaseError(f"the model's eye is {width:.3f} UI wide, too narrow for a guard of "
                         f"{GUARD_UI} UI a side")
    return float(width), float(offset)


def clock_delays(ck_delay, offset_ui):
    """Bench CK8 source delays (after T_CK) of the early and late runs."""
    return {"early": ck_delay - offset_ui * UI, "late": ck_delay + offset_ui * UI}


def run_bits(t_peak):
    """Bits of each run: BITS, moved as the lane's code phases by a pulse that peaks later
    than the layout's ARRIVAL_UI (B12)."""
    return BITS + lane_plan.arrival_shift(t_peak)


def waveform(pulse, bits, t0, t_end, step=STEP):
    """The model's slicer input for bits launched from t0: (t, v), zero before t0."""
    t = np.arange(0.0, t_end, step)
    v = np.zeros_like(t)
    a = 2.0 * np.asarray(bits, float) - 1.0
    for k, sym in enumerate(a):
        v += sym * np.interp(t - t0 - k * UI, pulse.t, pulse.p, left=0.0, right=0.0)
    return t, v


def preemphasis(t, v, tau, gain):
    """Source voltage that puts v on a load of one pole tau and DC gain `gain`."""
    return (v + tau * np.gradient(v, t)) / gain


# load of the source
def rx_afe_wires():
    """rx_afe's own wire capacitors on sbp and sbn, as bench lines."""
    text = (ROOT / "lane" / "rx_afe.spice").read_text()
    found = re.findall(r"^(C\S+)\s+(sb[pn])\s+vss\s+(\S+)", text, re.M | re.I)
    if sorted(net for _, net, _ in found) != ["sbn", "sbp"]:
        raise PhaseError("rx_afe has no single wire capacitor on each of sbp and sbn")
    return "".join(f"{name} {net} 0 {value}\n" for name, net, value in found)


def source_legs(cm):
    """The data source: v(dt_v) split about cm, each leg through the buffer's resistor."""
    return (f"Vdcm dcm 0 {cm}\nEdp dsp dcm dt_v 0 0.5\nEdn dsn dcm dt_v 0 -0.5\n"
            f"XRdp dsp sbp 0 {R_OUT}\nXRdn dsn sbn 0 {R_OUT}\n" + rx_afe_wires())


def load_pole(header, netlist, work, cm):
    """(tau, DC gain) from the source to the slicer input: the five slicers with their
    wires and rx_afe's, clocks held, one AC run; 1/H fitted as (1 + j w tau) / gain."""
    from model import characterise as ch
    nl = ch.Netlists(netlist)
    text = ("* phase load\n" + ch.include(header, netlist) + ch.rails_dc()
            + "Vdt dt_v 0 dc 0 ac 1\n" + source_legs(cm)
            + ch.slicer_load(nl) + ch.static_clock()
            + f".control\nac lin 64 {F_FIT / 64:g} {F_FIT:g}\nset wr_singlescale\n"
              "let h = v(sbp) - v(sbn)\n"
              f"wrdata {Path(work) / 'load.dat'} h\n.endc\n.end\n")
    (Path(work) / "load.dat").unlink(missing_ok=True)
    spicelib.run(text, work, "load")
    d = np.loadtxt(Path(work) / "load.dat")
    if d.ndim != 2 or d.shape[1] != 3 or len(d) != 64:
        raise PhaseError("the load's AC response was not written")
    f, h = d[:, 0], d[:, 1] + 1j * d[:, 2]
    inverse = 1.0 / h
    gain = 1.0 / float(np.mean(inverse.real))
    slope = np.polyfit(2 * np.pi * f, inverse.imag, 1)[0]
    return float(slope * gain), gain


# deck
def levels(codes):
    out = {n: v for n, v in lane_plan.code_levels(codes).items()
           if n in gen_lane.DFE_CODES}
    if sorted(out) != sorted(gen_lane.DFE_CODES):
        raise PhaseError("code levels do not cover rx_dfe's code ports")
    return out


def circuit(header, netlist, vcc, vdd, code_levels, cm, clock_cm, ck_delay, t_src, v_src,
            tstop, powerup=False):
    """The lane's clock path, slicers, DFE and first demultiplexer stage on the model's
    slicer input, without an analysis. The power-up's deck ramps the supplies and the codes
    from 0, starts with the clock's coupling charged and holds the clock and the data until
    T_POWERUP, after its end; the runs' clocks differ only after T_CK, so one power-up
    serves both."""
    start = lane_plan.T_POWERUP if powerup else 0.0
    level = lane_plan.ramp if powerup else str
    supplies = ("".join(f"Vcc_{g} vcc_{g} 0 {level(vcc)}\n" for g in ["dfe", "clk", "dmx", "aux"])
                + f"Vdd vdd12 0 {level(vdd)}\nVccref vcc_ref 0 {level(vcc)}\n"
                + f"Iiref vcc_ref iref {level('100u')}\nRiref vcc_ref iref 1Meg\n"
                + "Xbias iref vb vcc_aux 0 bias\n")
    # The data and the clock are behavioural sources, whose pwl() sets no breakpoints, where
    # a PWL source sets one at each of its points.
    times = np.concatenate([[0.0], np.asarray(t_src[1:]) + start])
    pairs = [f"{a:.5e},{b:.5g}" for a, b in zip(times, v_src)]
    lines = [",".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    data = ("* the model's slicer input, preemphasised for its own load\n"
            + "Bdt dt_v 0 V=pwl(time,\n+ " + ",\n+ ".join(lines) + ")\n"
            + source_legs(level(f"{cm:.4f}")))
    ports = {"vss": "0", "vcc_dfe": "vcc_dfe"}
    body = (supplies
            + sources.clock_netlist("ck8p", "ck8n", delay=start + T_CK + ck_delay, name="ck",
                                    smooth_until=start + tstop)
            + "Xclk ck8p ck8n cksp cksn ckmp ckmn c4ip c4in c4qp c4qn ck2p ck2n c2qp c2qn vb "
              "vcc_clk 0 rx_clk\n"
            + gen_lane.wrap("Xdfe " + " ".join(ports.get(p, p) for p in gen_lane.DFE_PORTS)
                            + " rx_dfe")
            + "* DE and DO into the demultiplexer's first stage, as in rx_demux\n"
            + "Xd4e dep den c4ip c4in enp enn eop eon vb vcc_dmx 0 demux12\n"
            + "Xd4o dop don c4qp c4qn onp onn oop oon vb vcc_dmx 0 demux12\n"
            + "".join(f"Cw_{n} {n} 0 9f\n" for n in ("enp", "enn", "eop", "eon",
                                                     "onp", "onn", "oop", "oon"))
            + "* SE and CK2 on their converters\n"
            + "Xcv_e sep sen cvo_e vcc_aux vdd12 0 cml2cmos\n"
            + "Xcv_ck ck2p ck2n cvo_ck vcc_aux vdd12 0 cml2cmos_l\n"
            + dfe.code_sources(code_levels, vdd, level) + data)
    if powerup:
        body += ("* clock coupling capacitors hold clk_rx's input common mode from the start\n"
                 + f".ic v(ck_padp)={-clock_cm:.4f} v(ck_padn)={-clock_cm:.4f}\n")
    includes = "".join(f".include {ROOT / 'lane' / n}.spice\n" for n in ("rx_dfe", "rx_clk"))
    return (f"* phase deck\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            + includes + body)


def deck(circuit_text, voltages, tstop, out):
    """The transient from the power-up's end state."""
    save = ["v(sbp)", "v(sbn)", "v(dep)", "v(den)", "v(dop)", "v(don)"]
    return (circuit_text + spicelib.initial_conditions(voltages) + spicelib.TRANSIENT_SOLVER
            + f".tran 0.5p {tstop:.4e} 0 {TMAX:.3g}\n"
            + ".control\nlisting e\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"save {' '.join(save)}\nrun\nwrdata {out} {' '.join(save)}\n.endc\n.end\n")


# measurement
def input_fit(t, delivered, model, t_from, span=10e-12):
    """(lag in s, rms residual in V) of the delivered slicer input against the model's
    waveform after t_from, the lag searched over +-span at 0.1 ps."""
    w = t >= t_from
    if w.sum() < 100 or not np.all(np.isfinite(delivered[w])):
        raise PhaseError("the slicer input was not simulated")
    lags = np.arange(-span, span + 1e-15, 0.1e-12)
    cost = [np.mean((np.interp(t[w] - lag, t, model) - delivered[w]) ** 2) for lag in lags]
    i = int(np.argmin(cost))
    if i in (0, len(lags) - 1):
        raise PhaseError(f"the slicer input lags the model's waveform by {span * 1e12:.0f} ps "
                         "or more")
    return float(lags[i]), float(np.sqrt(cost[i]))


def reads(t, de, do, t_from):
    """DE and DO read once a period each at their steadiest instants after t_from, in time
    order: (instants, bits, least distance of a read from its stream's transitions)."""
    found, least = [], 1.0
    for name, v in (("E", de), ("O", do)):
        phase, distance = dfe.stable_phase(t, v, t_from)
        least = min(least, distance)
        times = np.arange(phase, t[-1] - 5e-12, 2 * UI)
        found += [(tj, name, 1 if np.interp(tj, t, v) > 0 else 0) for tj in times[times > t_from]]
    found.sort()
    order = "".join(r[1] for r in found)
    if "EE" in order or "OO" in order:
        raise PhaseError("DE and DO reads do not alternate")
    return np.array([r[0] for r in found]), np.array([r[2] for r in found], int), least


def latencies(sent, received):
    """{latency: (errors, compared)} over every latency that compares a PRBS7 period;
    received bit i stands for sent bit i - latency."""
    sent, received = np.asarray(sent, int), np.asarray(received, int)
    index = np.arange(len(received))
    out = {}
    for latency in range(-len(received), len(sent)):
        m = index - latency
        ok = (m >= 0) & (m < len(sent))
        if ok.sum() >= 127:
            out[latency] = (int(np.sum(received[ok] != sent[m[ok]])), int(ok.sum()))
    if not out:
        raise PhaseError(f"{len(received)} decisions read: fewer than 127 to compare")
    return out


def paired(sent, t0, early, late, offset_ui):
    """Errors of the early and late runs at one pair of latencies. Each run is (read
    instants, bits). Moving the clock by 2 offset_ui UI moves every read by as much, so
    the late run reads a bit that much later after its launch than the early run does;
    a run that reads its neighbour bit cleanly (a sample a whole UI off) shows as errors
    instead of as a latency of its own. Returns (early (errors, compared, latency),
    late (...), skew in UI of the reads against 2 offset_ui)."""
    found = []
    table = [latencies(sent, bits) for _, bits in (early, late)]
    # a bit's age at its read: read instant less launch, at latency 0
    age0 = [float(np.median(times - t0 - np.arange(len(times)) * UI)) for times, _ in (early, late)]
    for lat_e, (err_e, n_e) in table[0].items():
        age_e = age0[0] + lat_e * UI
        lat_l = int(round((age_e + 2 * offset_ui * UI - age0[1]) / UI))
        if lat_l not in table[1]:
            continue
        err_l, n_l = table[1][lat_l]
        skew = (age0[1] + lat_l * UI - age_e) / UI - 2 * offset_ui
        found.append((err_e + err_l, (err_e, n_e, lat_e), (err_l, n_l, lat_l), skew))
    if not found:
        raise PhaseError("the early and late runs share no pair of latencies")
    best = min(found, key=lambda x: x[0])
    return best[1], best[2], float(best[3])


def one_phase(name, plan, work):
    """One run: (read instants, bits) of DE and DO, and its other figures."""
    out = Path(work) / name / f"{name}.dat"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    text = deck(circuit(*plan["circuit_args"], plan["delays"][name], plan["t_src"],
                        plan["v_src"], plan["tstop"]), plan["voltages"], plan["tstop"], out)
    log, cpu = spicelib.run_timed(text, out.parent, name)
    if not re.search(r"^\s*\d+ : ", log, re.M) or spicelib.braced_nodes(log):
        raise PhaseError(f"{name}: expanded listing missing or with a renamed node")
    d = spicelib.read_dat(out)
    t = d["time"]
    times, bits, least = reads(t, d["v(dep)"] - d["v(den)"], d["v(dop)"] - d["v(don)"],
                               plan["t_read"])
    lag, residual = input_fit(t, d["v(sbp)"] - d["v(sbn)"], np.interp(t, *plan["model"]),
                              plan["t_read"])
    return (times, bits), {"read_distance_ps": least * 1e12, "input_lag_ps": lag * 1e12,
                           "input_residual_mv": residual * 1e3, "cpu_s": cpu}


def run(header, netlist, vcc, vdd, codes, blocks, lane_run, work):
    """The lane's model waveform on the clock path, slicers, DFE and demultiplexer's first
    stage, clocked early and late of the placed phase; returns the figures."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    pulse, t0 = lane_run["pulse"], lane_run["t0"]
    n_bits = run_bits(pulse.t_peak)
    bits = list(lane_run["bits"][:n_bits])
    if len(bits) < n_bits:
        raise PhaseError(f"{len(bits)} bits planned, {n_bits} needed")
    h1_mv = lane_run["h1_v"] * 1e3
    width, offset = offsets(pulse, h1_mv)
    progress(f"model eye {width:.3f} UI wide, runs at {-offset:+.3f} and {offset:+.3f} UI "
             "of the placed phase")

    # source for the slicer load
    cm = float(blocks["cm_slicer_in_v"])
    tau, gain = load_pole(header, netlist, work / "load", cm)
    progress(f"slicer load: tau {tau * 1e12:.2f} ps, DC gain {gain:.4f}")
    tstop = t0 + (n_bits + TAIL_UI) * UI
    t_model, v_model = waveform(pulse, bits, t0, tstop + STEP)
    v_src = preemphasis(t_model, v_model, tau, gain)
    keep = t_model >= t0 - UI
    t_src, v_src = np.concatenate([[0.0], t_model[keep]]), np.concatenate([[0.0], v_src[keep]])

    plan = {"circuit_args": (header, netlist, vcc, vdd, levels(codes), cm,
                             float(blocks["cm_clock_in_v"])),
            "delays": clock_delays(lane_run["ck_delay"], offset), "t_src": t_src,
            "v_src": v_src, "tstop": tstop, "bits": bits, "model": (t_model, v_model),
            "t_read": t0 + pulse.t_peak + SETTLE_UI * UI}
    fig = {"phase_offset_ui": offset, "phase_model_eye_width_ui": width,
           "phase_load_tau_ps": tau * 1e12, "phase_bits_run": n_bits}

    # one power-up for both runs
    still = circuit(*plan["circuit_args"], lane_run["ck_delay"], t_src, v_src, tstop,
                    powerup=True)
    plan["voltages"], _, fig["phase_powerup_cpu_s"] = spicelib.end_state(
        still, work, "powerup", lane_plan.T_POWERUP, TMAX)
    fig["phase_cpu_s"] = fig["phase_powerup_cpu_s"]
    progress(f"power-up: {len(plan['voltages'])} nodes, {fig['phase_powerup_cpu_s']:.0f} CPU s")
    # both runs at once, so that the pair takes one run's time beside the PRBS run
    decided, running = {}, {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name in ("early", "late"):
            progress(f"{name} run: {n_bits} bits, CK8 at {plan['delays'][name] * 1e12:.2f} ps")
            running[name] = pool.submit(one_phase, name, plan, work)
    for name in ("early", "late"):
        decided[name], r = running[name].result()
        progress(f"{name} run: {len(decided[name][1])} decisions read, {r['cpu_s']:.0f} CPU s")
        for k, v in r.items():
            if k != "cpu_s":
                fig[f"phase_{name}_{k}"] = v
        fig["phase_cpu_s"] += r["cpu_s"]
        if abs(r["input_lag_ps"]) > LAG_LIMIT_UI * UI * 1e12:
            raise PhaseError(f"{name}: the slicer input lags the model's waveform by "
                             f"{r['input_lag_ps']:.2f} ps")

    # both runs at one pair of latencies
    early, late, skew = paired(bits, t0, decided["early"], decided["late"], offset)
    for name, (errors, compared, latency) in (("early", early), ("late", late)):
        fig[f"phase_{name}_errors"] = errors
        fig[f"phase_{name}_bits"] = compared
        fig[f"phase_{name}_latency_bits"] = latency
        progress(f"{name} run: {errors} errors in {compared} bits at latency {latency}")
    fig["phase_read_skew_ui"] = skew
    fig["phase_bits_compared"] = min(early[1], late[1])
    return fig


def plot(lane_run, h1_mv, offset, fig, path, title):
    """The model's DFE-conditioned eye height against the sampling phase, with the placed
    phase and the two runs' phases and results."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pulse, t0 = lane_run["pulse"], lane_run["t0"]
    n_bits = run_bits(pulse.t_peak)
    bits = lane_run["bits"][:n_bits]
    t, v = waveform(pulse, bits, t0, t0 + (n_bits + TAIL_UI) * UI, 0.5e-12)
    from model import analysis
    _, _, centre = analysis.pattern_eye(pulse, h1_mv=h1_mv)
    grid = t0 + pulse.t_peak - UI / 2
    frac, height = measure.conditioned_eye(t, v, bits, grid, h1_mv * 1e-3, skip=SETTLE_UI,
                                        phases=128)
    x = ((grid - t0 - centre) / UI + frac + 0.5) % 1.0 - 0.5
    order = np.argsort(x)
    chart, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    ax.plot(x[order], height[order] * 1e3, color="tab:blue", label="model eye height")
    ax.axhline(0, color="grey", lw=0.6)
    ax.axvline(0, color="black", lw=0.8, ls="--", label="placed phase")
    for name, sign in (("early", -1), ("late", 1)):
        errors = int(fig[f"phase_{name}_errors"])
        ax.axvline(sign * offset, color="tab:green" if errors == 0 else "tab:red", lw=1.5,
                   label=f"{name}: {errors} errors in {int(fig[f'phase_{name}_bits'])} bits")
    ax.set_xlim(-0.5, 0.5)
    ax.set_xlabel("sampling phase against the model's eye centre (UI)")
    ax.set_ylabel("mV")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="lower center")
    chart.tight_layout()
    chart.savefig(path)
    plt.close(chart)


# from a finished lane run
def load_blocks(folder):
    blocks = json.loads((folder / "blocks.json").read_text())
    blocks.update(dict(np.load(folder / "blocks.npz")))
    return blocks


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("lane_work", help="work folder of a lane run that got past training")
    ap.add_argument("--channel", default="long", choices=["short", "long", "20db"])
    ap.add_argument("--bits", type=int, default=PRBS_BITS, help="the lane run's base length")
    ap.add_argument("--header", default=None, help="corner header (the lane folder's by default)")
    ap.add_argument("--netlist", default=None, help="cells (the lane folder's by default)")
    ap.add_argument("--out", default=None)
    ap.add_argument("--plot", default=None, help="PNG of the model eye and the two runs")
    ap.add_argument("--title", default="", help="the plot's title")
    a = ap.parse_args(argv)
    folder = Path(a.lane_work).resolve()
    blocks = load_blocks(folder / "characterise")
    codes = json.loads((folder / "codes.json").read_text())
    header = Path(a.header) if a.header else folder / "header.spice"
    netlist = Path(a.netlist) if a.netlist else folder / "cells.spice"
    vcc, vdd = float(blocks["vcc"]), float(blocks["vdd"])
    lane_run = lane_plan.plan(a.channel, a.bits, folder, blocks, codes, {}, progress)
    out = Path(a.out).resolve() if a.out else ROOT / "build/phase" / blocks["corner"]
    progress(f"corner {blocks['corner']}, lane run {folder}, folder {out}")
    fig = run(header, netlist, vcc, vdd, codes, blocks, lane_run, out)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}", flush=True)
    if a.plot:
        plot(lane_run, lane_run["h1_v"] * 1e3, fig["phase_offset_ui"], fig, a.plot, a.title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError) as e:
        print(f"phase deck failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
