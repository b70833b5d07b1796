"""Lane model at a corner"""
import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import sources    # noqa: E402
import spicelib   # noqa: E402

from model import budget, channel_s21, pda   # noqa: E402
from model.pulse import UI, Pulse, on_grid, pulse   # noqa: E402

MODE_CODES = {"short": range(0, 4), "long": range(8, 16), "20db": range(8, 16)}
EXPORT_CURSORS = range(-1, 9)         # h_-1 .. h_8
PDA_PRE, PDA_POST = 8, 48             # cursors summed as ISI: the pulse's whole tail
PHASE_STEP = UI / 256
EYE_TIE = 0.02                        # share of the largest eye
H1_FULL_CODE = 63                     # H1: sign + 6
ETH_FULL_CODE = 127                   # DLEV and ETH: sign + 7


def progress(text):
    print(f"# model: {text}", file=sys.stderr, flush=True)


# receiver's blocks on the model's grid
def receiver(blocks, f, codes=range(16)):
    """(zin_diff, {code: H_rx}) on f, H_rx = h_fe h_ctle[code] h_sb (slicer in / pad)."""
    fb = np.asarray(blocks["f"], float)
    zin = np.asarray(blocks["zin_diff"], complex)
    # zin holds its last value above the grid (the blocks pass nothing there anyway)
    z = np.exp(np.interp(f, fb, np.log(np.abs(zin))) + 1j * np.interp(f, fb, np.unwrap(np.angle(zin))))
    h_front = on_grid(fb, blocks["h_fe"], f) * on_grid(fb, blocks["h_sb"], f)
    h_rx = {c: h_front * on_grid(fb, blocks["h_ctle"][c], f) for c in codes}
    return z, h_rx


def noise_sigma_mv(blocks, code):
    """Front-end noise rms at the slicer input for a code: as characterised (per code where
    given), else the PSD's integral over the characterised band."""
    if "sigma_noise_mv_code" in blocks:
        return float(np.asarray(blocks["sigma_noise_mv_code"], float)[code])
    if "sigma_noise_mv" in blocks:
        s = np.atleast_1d(np.asarray(blocks["sigma_noise_mv"], float))
        return float(s[code] if len(s) == 16 else s[0])
    psd = np.asarray(blocks["noise_psd_v2_hz"], float)
    psd = psd[code] if psd.ndim == 2 else psd
    return float(np.sqrt(np.trapezoid(psd, blocks["f"]))) * 1e3


def dc_gain(blocks, code):
    """|h_ctle h_sb| at the lowest characterised frequency: FE output to slicer input."""
    return float(abs(np.asarray(blocks["h_ctle"])[code][0] * np.asarray(blocks["h_sb"])[0]))


# peak distortion with the DFE and the budget, one code
def analyse_pulse(pl, blocks):
    """Eye, cursors, trained h1 and dLev, budget and bathtub of one pulse."""
    lsb_h1 = float(blocks["lsb_h1_mv"]) * 1e-3
    phases = pl.t_peak + np.arange(-UI, UI + PHASE_STEP / 2, PHASE_STEP)
    n, h = pda.cursor_scan(pl.t, pl.p, phases, UI, PDA_PRE, PDA_POST)
    h1 = h[:, n == 1][:, 0]

    # eye centre: h1 trained at every phase, then held at the centre's code
    trained = np.array([pda.quantise_h1(x, lsb_h1, H1_FULL_CODE)[1] for x in h1])
    v = pda.dfe_half_eye(n, h, trained)
    centre = None
    for _ in range(4):
        start = int(np.argmax(v)) if centre is None else int(np.argmin(np.abs(phases - centre)))
        span = pda.open_span(phases, v, start)
        if span is None:
            break
        if centre is not None and abs(span[2] - centre) < PHASE_STEP / 2:
            break
        centre = span[2]
        h1_code, h1_dfe = pda.quantise_h1(np.interp(centre, phases, h1), lsb_h1, H1_FULL_CODE)
        v = pda.dfe_half_eye(n, h, h1_dfe)
    if centre is None:
        centre = float(phases[int(np.argmax(v))])
        h1_code, h1_dfe = pda.quantise_h1(np.interp(centre, phases, h1), lsb_h1, H1_FULL_CODE)
        v = pda.dfe_half_eye(n, h, h1_dfe)
    i_c = int(np.argmin(np.abs(phases - centre)))
    span = pda.open_span(phases, v, i_c)
    width = (span[1] - span[0]) if span else 0.0

    # cursors at the centre
    _, hc = pda.cursor_scan(pl.t, pl.p, [centre], UI, PDA_PRE, PDA_POST)
    hc = hc[0]
    cur = {int(k): float(hc[n == k][0]) for k in EXPORT_CURSORS}
    isi = float(np.sum(np.abs(hc[(n != 0) & (n != 1)])))

    # voltage budget: the chain's noise and the slicer preamp's own, both at the slicer input
    fe_noise = noise_sigma_mv(blocks, pl.code)
    slicer_noise = float(blocks["slicer_noise_mv"])
    sigma_v = budget.noise_rms(fe_noise, slicer_noise) * 1e-3
    fe_sigma = float(blocks.get("fe_offset_sigma_mv", budget.FE_OFFSET_SIGMA_MV))
    terms = budget.voltage_terms((cur[1] - h1_dfe) * 1e3, lsb_h1 * 1e3, fe_sigma,
                                 dc_gain(blocks, pl.code), float(blocks["slicer_sens_mv"]))
    deterministic = sum(terms.values()) * 1e-3
    eye_isi = 2 * (cur[0] - isi)
    voltage_margin = eye_isi - 2 * deterministic - 2 * budget.Q_TARGET * sigma_v

    # timing: bathtub of the budgeted half-eye (v holds the tap's error at every phase
    # already, so of the h1 term only the dither is taken)
    v_budget = v - (deterministic - abs(cur[1] - h1_dfe))
    ber = budget.bathtub(phases, v_budget, sigma_v)
    margin = budget.margin(phases, ber, centre)
    jit = budget.edge_jitter(phases, v_budget, centre, sigma_v)
    dlev_code = int(np.clip(np.round(cur[0] * 1e3 / float(blocks["lsb_eth_mv"])),
                            -ETH_FULL_CODE, ETH_FULL_CODE))
    return {
        "code": pl.code, "channel": pl.channel,
        "centre_s": float(centre), "t_peak_s": pl.t_peak, "delay_s": pl.delay,
        "eye_height_mv": 2 * float(np.interp(centre, phases, v)) * 1e3,
        "eye_width_ui": width / UI,
        "eye_isi_mv": eye_isi * 1e3,
        "cursors_mv": {k: x * 1e3 for k, x in cur.items()},
        "h1_code": h1_code, "h1_mv": h1_dfe * 1e3,
        "dlev_mv": cur[0] * 1e3, "dlev_code": dlev_code,
        "fe_noise_mv": fe_noise, "slicer_noise_mv": slicer_noise,
        "sigma_noise_mv": sigma_v * 1e3,
        "noise_mv": budget.Q_TARGET * sigma_v * 1e3,
        **terms,
        "voltage_margin_mv": voltage_margin * 1e3,
        "noise_jitter_ps": [x[0] * 1e12 for x in jit],
        "jitter_ps": [x[1] * 1e12 for x in jit],
        "margin_ui": margin / UI,
        "phases_s": phases, "ber": ber, "v_budget": v_budget,
    }


def trainable(x, blocks):
    """The logic can reach this code's taps: h1 within the H1 DAC, dLev + |h1| within ETH's."""
    return (abs(x["cursors_mv"][1]) <= float(blocks["h1_full_mv"]) and
            x["cursors_mv"][0] + abs(x["cursors_mv"][1]) <= float(blocks["eth_full_mv"]))


def best_code(per_code, codes, blocks):
    """The trainable code of the mode with the largest DFE-conditioned eye height, the
    figure the logic's error slicer measures when it scores a code; eyes within EYE_TIE of
    the largest count as equal, and the larger timing margin then decides. With no
    trainable code, every code of the mode competes."""
    pool = [c for c in codes if trainable(per_code[c], blocks)]
    if not pool:
        progress(f"no code of {list(codes)} keeps its taps within the DACs' range")
        pool = list(codes)
    top = max(per_code[c]["eye_height_mv"] for c in pool)
    return max((c for c in pool if per_code[c]["eye_height_mv"] >= top * (1 - EYE_TIE)),
               key=lambda c: per_code[c]["margin_ui"])


# every channel and code
def analyse(blocks, work, channels=("short", "long", "20db"), extra_delay=0.0):
    """Pulses, eyes and budgets per channel and code; the best code per channel."""
    work = Path(work)
    f = channel_s21.grid()
    zin, h_rx = receiver(blocks, f)
    result = {"corner": str(blocks.get("corner", "")), "blocks": blocks,
              "channels": {}, "pulses": {}}
    for ch in channels:
        _, abcd = channel_s21.channel(ch, work / "channel")
        h_pad = channel_s21.pad_response(abcd, f, zin)
        per_code = {}
        for c in range(16):
            pl = pulse(f, h_pad * h_rx[c], ch, c, extra_delay)
            result["pulses"][(ch, c)] = pl
            per_code[c] = analyse_pulse(pl, blocks)
        best = best_code(per_code, MODE_CODES[ch], blocks)
        result["channels"][ch] = {"best_code": best, "codes": per_code}
        b = per_code[best]
        progress(f"{ch}: best code {best}, margin {b['margin_ui']:.3f} UI, "
                 f"eye {b['eye_height_mv']:.1f} mV x {b['eye_width_ui']:.3f} UI")
    return result


# pattern eye (row model_agreement)
def pattern_eye(pl, bits=None, h1_mv=0.0, phases=64):
    """(height_mv, width_ui, centre_s) of the DFE-conditioned eye of a periodic pattern.

    bits (0/1, default the 127 PRBS7 bits) repeat without end; the sample of bit k at phase
    x is y_k = sum_n a_(k-n) p(w0 + x T + n T), w0 half a UI before the pulse's peak, less
    h1 a_(k-1). centre_s is the eye's centre after its symbol's launch. pl is a Pulse or
    the pair (t, p) that model_pulse gives."""
    if not isinstance(pl, Pulse):
        t, p = pl
        pl = Pulse(t=np.asarray(t, float), p=np.asarray(p, float), channel="", code=-1,
                   delay=float(t[int(np.argmax(p))]))
    bits = sources.prbs7_period() if bits is None else list(bits)
    a = 2.0 * np.asarray(bits, float) - 1.0
    w0 = pl.t_peak - UI / 2
    n = np.arange(-PDA_PRE, PDA_POST + 1)
    frac = np.arange(phases) / phases
    k = np.arange(len(a))
    ak_n = a[(k[:, None] - n[None, :]) % len(a)]
    height = np.empty(phases)
    for i, x in enumerate(frac):
        hn = np.interp(w0 + x * UI + n * UI, pl.t, pl.p, left=0.0, right=0.0)
        s = ak_n @ hn - h1_mv * 1e-3 * np.roll(a, 1)
        height[i] = s[a > 0].min() - s[a < 0].max()
    best, centre, width = pda.eye_summary(frac, height)
    return best * 1e3, width, w0 + centre * UI


# exports
def export_params(result, path, generated_by=None):
    """JSON for the logic's lane model: cursors per channel and code, LSBs, noise."""
    b = result["blocks"]
    out = {"generated_by": generated_by} if generated_by else {}
    out.update({
        "corner": result["corner"],
        "lsb_mv": {"ofs": float(b["lsb_ofs_mv"]), "h1": float(b["lsb_h1_mv"]),
                   "eth": float(b["lsb_eth_mv"])},
        "sigma_noise_mv": budget.noise_rms(np.max(np.atleast_1d(b["sigma_noise_mv"])),
                                           b["slicer_noise_mv"]),
        "fe_noise_mv": float(np.max(np.atleast_1d(b["sigma_noise_mv"]))),
        "slicer_noise_mv": float(b["slicer_noise_mv"]),
        "residual_offset_mv": budget.RESIDUAL_OFFSET_MV,
        "slicer_sens_mv": float(b["slicer_sens_mv"]),
        "channels": {},
    })
    for ch, r in result["channels"].items():
        out["channels"][ch] = {
            "best_code": int(r["best_code"]),
            "cursors_mv": {str(c): [round(r["codes"][c]["cursors_mv"][k], 4) for k in EXPORT_CURSORS]
                           for c in range(16) if c in r["codes"]},
        }
    Path(path).write_text(one_line_lists(json.dumps(out, indent=1)) + "\n")
    return out


def one_line_lists(text):
    """JSON text with each innermost list on one line (a cursor list)."""
    return re.sub(r"\[\s+([^\[\]]+?)\s+\]", lambda m: "[" + ", ".join(
        x.strip() for x in m.group(1).split(",")) + "]", text)


def save_pulses(result, path):
    arrays = {}
    for (ch, c), pl in result["pulses"].items():
        arrays[f"{ch}_{c}_t"] = pl.t
        arrays[f"{ch}_{c}_p"] = pl.p
        arrays[f"{ch}_{c}_delay"] = np.array(pl.delay)
    np.savez(path, **arrays)


def load_pulse(path, channel, code):
    """The model's pulse at a channel and code, from save_pulses' file."""
    d = np.load(path)
    return Pulse(t=d[f"{channel}_{code}_t"], p=d[f"{channel}_{code}_p"], channel=channel,
                 code=code, delay=float(d[f"{channel}_{code}_delay"]))


def plot_bathtub(result, channel, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = result["channels"][channel]
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    for c in MODE_CODES[channel]:
        x = r["codes"][c]
        ph = (x["phases_s"] - x["centre_s"]) / UI
        lw, alpha = (1.8, 1.0) if c == r["best_code"] else (0.8, 0.45)
        ax.semilogy(ph, np.maximum(x["ber"], 1e-24), lw=lw, alpha=alpha,
                    label=f"code {c}: {x['margin_ui']:.3f} UI")
    ax.axhline(budget.BER_TARGET, color="k", lw=0.7, ls="--")
    ax.set_ylim(1e-24, 1)
    ax.set_xlim(-1, 1)
    ax.set_xlabel("sampling phase from the eye centre (UI)")
    ax.set_ylabel("BER (estimate)")
    best = r["codes"][r["best_code"]]
    ax.set_title(f"{title}\nworst-case ISI, noise {best['sigma_noise_mv']:.2f} mV rms, offset "
                 f"{budget.RESIDUAL_OFFSET_MV:.0f} mV, clock jitter "
                 f"{budget.CLOCK_JITTER_RMS * 1e12:.1f} ps rms", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2, loc="lower left", title="margin at 1e-12", title_fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# bench `model`
def figures(result):
    """The bench's figures: margins, codes, gain plan, budget terms, clock phase."""
    b = result["blocks"]
    fig = {}
    for ch in ("short", "long", "20db"):
        if ch not in result["channels"]:
            continue
        r = result["channels"][ch]
        x = r["codes"][r["best_code"]]
        fig[f"margin_{ch}_ui"] = x["margin_ui"]
        fig[f"code_{ch}"] = r["best_code"]
        fig[f"eye_{ch}_mv"] = x["eye_height_mv"]
        fig[f"eye_width_{ch}_ui"] = x["eye_width_ui"]
        fig[f"h0_{ch}_mv"] = x["cursors_mv"][0]
        fig[f"h1_{ch}_mv"] = x["cursors_mv"][1]
        fig[f"h1_code_{ch}"] = x["h1_code"]
        fig[f"h1_trained_{ch}_mv"] = x["h1_mv"]
        fig[f"dlev_{ch}_mv"] = x["dlev_mv"]
        fig[f"dlev_code_{ch}"] = x["dlev_code"]
        fig[f"voltage_margin_{ch}_mv"] = x["voltage_margin_mv"]
        # F3: the error threshold dLev + |h1| against the ETH DAC's full scale
        fig[f"eth_headroom_{ch}_mv"] = (float(b["eth_full_mv"]) - x["cursors_mv"][0]
                                        - abs(x["h1_mv"]))
        fig[f"sampling_phase_{ch}_ps"] = x["centre_s"] * 1e12
        fig[f"ck8_phase_{ch}_ps"] = x["centre_s"] * 1e12 - float(b["ck8_to_decision_ps"])
        fig[f"pattern_eye_{ch}_mv"] = pattern_eye(result["pulses"][(ch, r["best_code"])],
                                                  h1_mv=x["h1_mv"])[0]
        # budget terms at the best code: noise rms of each source and in all, the rails'
        # deterministic terms, and the timing terms at the eye's edges
        fig[f"fe_noise_{ch}_mv"] = x["fe_noise_mv"]
        fig[f"slicer_noise_{ch}_mv"] = x["slicer_noise_mv"]
        fig[f"sigma_noise_{ch}_mv"] = x["sigma_noise_mv"]
        fig[f"noise_{ch}_mv"] = x["noise_mv"]
        for term in ("offset_mv", "fe_offset_mv", "sensitivity_mv", "quantisation_mv"):
            fig[f"{term[:-3]}_{ch}_mv"] = x[term]
        # a closed eye has no edges: its channel then prints no timing terms
        if np.any(np.isfinite(x["jitter_ps"])):
            fig[f"noise_jitter_{ch}_ps"] = float(np.nanmax(x["noise_jitter_ps"]))
            fig[f"jitter_{ch}_ps"] = float(np.nanmax(x["jitter_ps"]))
    x = result["channels"]["long"]["codes"][result["channels"]["long"]["best_code"]]
    fig["fe_noise_mv"] = x["fe_noise_mv"]
    fig["slicer_noise_mv"] = x["slicer_noise_mv"]
    fig["sigma_noise_mv"] = x["sigma_noise_mv"]
    fig["noise_mv"] = x["noise_mv"]
    fig["offset_mv"] = x["offset_mv"]
    fig["fe_offset_mv"] = x["fe_offset_mv"]
    fig["sensitivity_mv"] = x["sensitivity_mv"]
    fig["quantisation_mv"] = x["quantisation_mv"]
    fig["clock_jitter_ps"] = budget.CLOCK_JITTER_RMS * 1e12
    fig["noise_jitter_ps"] = float(np.nanmax(x["noise_jitter_ps"]))
    fig["jitter_ps"] = float(np.nanmax(x["jitter_ps"]))
    fig["ck8_to_decision_ps"] = float(b["ck8_to_decision_ps"])
    fig["ck8_phase_ps"] = fig["ck8_phase_long_ps"]
    return fig


def run_model(header, netlist, work, corner, vcc, vdd, blocks=None, jobs=2):
    """Bench `model`: characterise (unless blocks are given), analyse, export, plot.

    Writes work/model_params.json (export_params), work/model_pulses.npz (every pulse) and
    work/bathtub_long.png. Returns the figures, and under "result" the whole analysis
    (model_pulse reads it)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    if blocks is None:
        from model import characterise
        blocks = characterise.run(header, netlist, work / "characterise", corner, vcc, vdd, jobs=jobs)
    blocks = dict(blocks, corner=corner)
    result = analyse(blocks, work)
    export_params(result, work / "model_params.json")
    save_pulses(result, work / "model_pulses.npz")
    plot_bathtub(result, "long", work / "bathtub_long.png",
                 f"long channel, model at {corner}: bench model (benches/lane.py --part model)")
    fig = figures(result)
    for k, v in fig.items():
        if not np.isfinite(v):
            raise RuntimeError(f"model figure {k} is not finite")
    progress(f"done in {time.time() - t_start:.0f} s")
    return dict(fig, result=result)


def model_pulse(model, channel, code):
    """(t, p) of the model's pulse at a channel and CTLE code, from run_model's return:
    t in s after the symbol's launch at the transmitter's source, p in V at the slicer."""
    pl = model["result"]["pulses"][(channel, int(code))]
    return pl.t, pl.p


def setting(corner, work=None):
    """Header and cells' netlist outside signoff, as benches/lane.py builds them."""
    c = spicelib.corners()[corner]
    work = Path(work).resolve() if work else ROOT / "build/model" / corner
    work.mkdir(parents=True, exist_ok=True)
    cells = "".join((ROOT / "cells" / f).read_text() + "\n"
                    for f in sorted(os.listdir(ROOT / "cells")) if f.endswith(".spice"))
    (work / "cells.spice").write_text(cells)
    (work / "header.spice").write_text(spicelib.header(corner))
    return work, work / "header.spice", work / "cells.spice", float(c["params"]["vcc"]), float(c["vdd"])


def main():
    ap = argparse.ArgumentParser(prog="python3 -m model.analysis")
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--work", default=None)
    ap.add_argument("--plot", action="store_true", help="write doc/img/bathtub_long_CORNER.png")
    ap.add_argument("--export", default=None, help="also write the parameter export here")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once in characterisation")
    a = ap.parse_args()
    work, header, netlist, vcc, vdd = setting(a.corner, a.work)
    model = run_model(header, netlist, work, a.corner, vcc, vdd, jobs=a.jobs)
    for k, v in model.items():
        if k != "result":
            print(f"{k} = {v:.6g}")
    if a.plot:
        out = ROOT / f"doc/img/bathtub_long_{a.corner}.png"
        plot_bathtub(model["result"], "long", out,
                     f"long channel, model at {a.corner}: python3 -m model.analysis "
                     f"--corner {a.corner} --plot")
        progress(f"wrote {out}")
    if a.export:
        export_params(model["result"], a.export,
                      generated_by=f"python3 -m model.analysis --corner {a.corner} --export "
                                   f"{a.export} (model/analysis.py export_params)")
        progress(f"wrote {a.export}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as e:   # a failed run or a missing figure: no figures, non-zero exit
        print(f"model failed: {e}", file=sys.stderr)
        sys.exit(1)
