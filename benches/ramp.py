"""Temperature ramp bench"""
import argparse
import collections
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import spicelib  # noqa: E402

from model import analysis, budget, channel_s21, characterise, pda  # noqa: E402
from model.lane_words import LaneWords, idac_pins  # noqa: E402
from model.lms import ADAPT, THRESHOLD_LIMIT, Lms, clip  # noqa: E402
from model.pulse import UI, pulse  # noqa: E402

CHANNEL = "long"
TEMPERATURES = (0, 25, 50, 75, 100)
RAMP_S = 10e-3
WORD_S = 128 * UI
# LMS_CFG as it comes out of reset: an update every 16 words, the threshold's side swapped
# every 8
DECIMATION_LOG2, STRETCH_LOG2 = 4, 3
RTL_UPDATES = int(round(RAMP_S / (WORD_S * (1 << DECIMATION_LOG2))))
# The RTL moves h1 and dLev by at most one code an update, 78,125 updates over the ramp,
# while the channel and blocks move them by under ten codes in all, so the loop sits at its
# own dither round the codes each temperature asks for. The bench simulates one update in
# about 20 (4,000 over the ramp, 0.025 C apart), each on the 16 words of its own window:
# between two simulated updates the codes asked for move by under 0.003 code (typical and
# slow_cold), so the simulated loop follows the ramp as the RTL does.
SEGMENTS = 1000
UPDATES_PER_SEGMENT = 4
MARGIN_EVERY = 10
# A code reaches the slicers about two words after the LMS sets it (idac registers,
# deserialiser, fold). Every change is followed by DROP_WORDS words that the LMS leaves
# out, so the exact count moves no sample it keeps.
LATENCY_WORDS = 2
SEED = 1
PATTERN = "prbs31"
STARTED = time.monotonic()


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"[ramp {time.monotonic() - STARTED:7.1f} s] {text}", file=sys.stderr, flush=True)


class Step:
    """Start and end lines of one step on stderr, with elapsed seconds."""

    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.t = time.monotonic()
        progress(f"{self.name}: start")
        return self

    def __exit__(self, kind, value, trace):
        state = "done" if kind is None else f"failed ({kind.__name__})"
        progress(f"{self.name}: {state} in {time.monotonic() - self.t:.1f} s")
        return False


# setting
def setting(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    ap.add_argument("--work", default=None)
    ap.add_argument("--jobs", type=int, default=2,
                    help="ngspice or Icarus runs at once in characterisation and training")
    a = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work.mkdir(parents=True, exist_ok=True)
        return (a, work, float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]),
                Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    corner = spicelib.corners()[a.corner]
    work = Path(a.work) if a.work else ROOT / "build/ramp" / a.corner
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    cells = "".join(f.read_text() + "\n" for f in spicelib.cell_files())
    (work / "cells.spice").write_text(cells)
    (work / "header.spice").write_text(spicelib.header(a.corner))
    return (a, work, float(corner["params"]["vcc"]), float(corner["vdd"]),
            work / "header.spice", work / "cells.spice")


def header_at(text, temp):
    """The corner's header with its one temperature line set to temp."""
    lines = re.findall(r"^[ \t]*\.temp\b.*$", text, re.M | re.I)
    if len(lines) != 1:
        raise BenchError(f"the corner header has {len(lines)} temperature lines, not one")
    return re.sub(r"^[ \t]*\.temp\b.*$", f".temp {temp:g}", text, flags=re.M | re.I)


# measurements
def interpolate(temps, values, temp):
    """values (numbers or arrays, one a temperature) linearly between the two
    characterised temperatures round temp."""
    temps = np.asarray(temps, float)
    if len(temps) != len(values) or len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise BenchError(f"interpolation over temperatures {list(temps)}: "
                         f"{len(values)} values, or not increasing")
    if not temps[0] <= temp <= temps[-1]:
        raise BenchError(f"{temp} C lies outside the characterised {temps[0]:g} to "
                         f"{temps[-1]:g} C")
    i = min(int(np.searchsorted(temps, temp, side="right")) - 1, len(temps) - 2)
    w = (temp - temps[i]) / (temps[i + 1] - temps[i])
    return (1 - w) * np.asarray(values[i], float) + w * np.asarray(values[i + 1], float)


def held_margin(phases, ber, sample):
    """Timing margin with the sampling instant held at sample: twice its distance to the
    nearer edge of the span round it where BER <= 1e-12 (0 when it misses)."""
    span = budget.passing_span(phases, ber, sample)
    if span is None:
        return 0.0
    return max(0.0, 2 * min(sample - span[0], span[1] - sample))


def least(points):
    """(margin, temperature) of the least margin over (temperature, margin) points; the
    earliest of equal margins."""
    if not points:
        raise BenchError("no margin points on the ramp")
    for temp, value in points:
        if not np.isfinite(value):
            raise BenchError(f"the margin at {temp:g} C is not finite")
    temp, value = min(points, key=lambda p: p[1])
    return float(value), float(temp)


# characterisation
def temperature_headers(header, work):
    """One header a temperature in work/tNNN, the corner's own with its temperature line
    replaced."""
    text = Path(header).read_text()
    out = {}
    for temp in TEMPERATURES:
        folder = work / "characterise" / f"t{temp:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(header_at(text, temp))
        out[temp] = path
    return out


def rest_tasks(contexts, start, train):
    """The parts of characterisation that the ramp reads at every temperature after the
    first, and the training beside them. The termination is trimmed at 25 C whatever the
    header's temperature, so the first temperature's trim code holds. The fine decision
    scan repeats the first temperature's stimulus, placed by that temperature's coarse
    scan, and moves by itself if the boundary lies beyond it: a fine scan's boundary
    depends on the probes before it by about a picosecond, so the temperatures are
    compared on one set of probes. The AC runs wait for the trained CTLE code."""
    seed = {k: start[f"decision_seed_{k}_ps"] * 1e-12 for k in ("offset", "cross", "path")}
    trim = int(start["trim_code"])
    tasks = {"train": (lambda r: train(), [])}
    for temp, ctx in contexts.items():
        key = f"{temp:03d}"
        op = f"operating_{key}"
        tasks[op] = (lambda r, ctx=ctx: characterise.operating(ctx), [])
        tasks[f"decision_fine_{key}"] = (
            lambda r, ctx=ctx, op=op: characterise.decision_fine(ctx, r[op], seed), [op])
        tasks[f"thresholds_first_{key}"] = (
            lambda r, ctx=ctx, op=op: characterise.thresholds(ctx, r[op], "first"), [op])
        tasks[f"thresholds_error_{key}"] = (
            lambda r, ctx=ctx, op=op: characterise.thresholds(ctx, r[op], "error"), [op])
        tasks[f"slicer_noise_{key}"] = (
            lambda r, ctx=ctx, op=op: characterise.slicer_noise(ctx, r[op]), [op])
        tasks[f"ac_{key}"] = (
            lambda r, ctx=ctx: characterise.ac_codes(ctx, trim, sorted({0, r["train"]["ctle"]}),
                                                    "ramp"), ["train"])
    return tasks


def reduced_blocks(ctx, done, temp, code, start):
    """The blocks at one temperature from the reduced runs, as model/characterise.py
    assembles them, for CTLE code 0 and the code in use."""
    key = f"{temp:03d}"
    f = characterise.frequency_grid()
    runs = done[f"ac_{key}"]["codes"]
    for c in (0, code):
        freq = runs[c][0]["frequency"]
        if len(freq) != len(f) or np.max(np.abs(freq - f) / f) > 1e-6:
            raise BenchError(f"{temp} C, code {c}: AC grid differs from the stated one")
    zero, (ac, noise) = runs[0][0], runs[code]
    h_fe = zero["fe"] / zero["pad"]
    h_sb = zero["sb"] / zero["c2"]
    slicer_bw = characterise.bandwidth(f, zero["pre"] / zero["sb"])
    fn, s = noise[:, 0], noise[:, 1]
    grid = characterise.noise_grid()
    if len(fn) != len(grid) or np.max(np.abs(fn - grid) / fn) > 1e-6:
        raise BenchError(f"{temp} C: noise grid differs from the stated one")
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise BenchError(f"{temp} C: noise spectrum not finite and positive")
    psd = np.interp(f, fn, s ** 2)
    slicer_psd = done[f"slicer_noise_{key}"]["psd_v2_hz"]
    blocks = {
        "corner": ctx.corner, "temp": ctx.temp, "f": f, "trim_code": int(start["trim_code"]),
        "zin_diff": zero["zin"], "h_fe": h_fe, "h_sb": h_sb,
        "h_ctle": {code: (ac["c2"] / ac["fe"]) * (ac["fe"] / ac["pad"]) / h_fe},
        "sigma_noise_mv": float(np.sqrt(characterise.integral(f, psd, slicer_bw))) * 1e3,
        "slicer_noise_mv": float(np.sqrt(characterise.integral(f, slicer_psd, slicer_bw))) * 1e3,
        "slicer_bw_ghz": slicer_bw / 1e9,
    }
    blocks.update(done[f"operating_{key}"])
    blocks.update(done[f"thresholds_first_{key}"])
    blocks.update(done[f"thresholds_error_{key}"])
    blocks.update(done[f"decision_fine_{key}"])
    for name, (lo, hi) in characterise.SANE.items():
        if name in blocks and not lo < blocks[name] < hi:
            raise BenchError(f"{temp} C: {name} = {blocks[name]:.4g} is outside {lo} .. {hi}")
    scalars = {k: v for k, v in blocks.items() if not isinstance(v, (np.ndarray, dict))}
    (ctx.work / "blocks.json").write_text(json.dumps(scalars, indent=1, default=float) + "\n")
    return blocks


def condition(blocks, code, f, abcd):
    """The long channel's pulse at the code and the budget's block figures at one
    temperature."""
    zin, h_rx = analysis.receiver(blocks, f, codes=[code])
    h_pad = channel_s21.pad_response(abcd, f, zin)
    pl = pulse(f, h_pad * h_rx[code], CHANNEL, code)
    gain = abs(np.asarray(blocks["h_ctle"][code])[0] * np.asarray(blocks["h_sb"])[0])
    return {
        "temp": float(blocks["temp"]), "t": pl.t, "p": pl.p,
        "lsb_h1_mv": float(blocks["lsb_h1_mv"]), "lsb_eth_mv": float(blocks["lsb_eth_mv"]),
        "lsb_ofs_mv": float(blocks["lsb_ofs_mv"]), "eth_full_mv": float(blocks["eth_full_mv"]),
        "fe_noise_mv": analysis.noise_sigma_mv(blocks, code),
        "slicer_noise_mv": float(blocks["slicer_noise_mv"]),
        "slicer_sens_mv": float(blocks["slicer_sens_mv"]), "gain": gain,
        "fe_offset_sigma_mv": float(blocks.get("fe_offset_sigma_mv", budget.FE_OFFSET_SIGMA_MV)),
        "ck8_to_decision_ps": float(blocks["ck8_to_decision_ps"]),
    }


# the ramp
class Ramp:
    """The characterised temperatures, interpolated: pulses on one time grid and the
    block figures. The CK8 phase is held, so the sampling instant moves with the
    CK8-to-decision delay alone (C2)."""

    SCALARS = ("lsb_h1_mv", "lsb_eth_mv", "lsb_ofs_mv", "eth_full_mv", "fe_noise_mv",
               "slicer_noise_mv", "slicer_sens_mv", "gain", "fe_offset_sigma_mv",
               "ck8_to_decision_ps")

    def __init__(self, conditions, ck8_phase):
        self.temps = [c["temp"] for c in conditions]
        step = conditions[0]["t"][1] - conditions[0]["t"][0]
        first = min(int(round(c["t"][0] / step)) for c in conditions)
        last = max(int(round(c["t"][-1] / step)) for c in conditions)
        self.t = np.arange(first, last + 1) * step
        self.pulses = [np.interp(self.t, c["t"], c["p"], left=0.0, right=0.0) for c in conditions]
        self.values = {k: [c[k] for c in conditions] for k in self.SCALARS}
        self.ck8_phase = ck8_phase

    def at(self, temp):
        out = {k: float(interpolate(self.temps, v, temp)) for k, v in self.values.items()}
        out["temp"] = temp
        out["p"] = interpolate(self.temps, self.pulses, temp)
        out["sample"] = self.ck8_phase + out["ck8_to_decision_ps"] * 1e-12
        n = np.arange(-1, 9)
        out["cursors_mv"] = np.interp(out["sample"] + n * UI, self.t, out["p"],
                                      left=0.0, right=0.0) * 1e3
        return out

    def margin(self, state, visits):
        """Timing margin (UI) at the held sampling instant, and where the instant sits in
        the span that meets 1e-12 (UI from its middle). visits maps each h1 code the loop
        took to its share of the time, and the BER is their mean, since the loop dithers
        round its code far faster than a bit error at 1e-12 can show. Each code's budget is
        the model's own (model/analysis.py): worst-case ISI with the DFE, the quantisation,
        offset and sensitivity terms, noise and clock jitter."""
        sample = state["sample"]
        phases = sample + np.arange(-UI, UI + analysis.PHASE_STEP / 2, analysis.PHASE_STEP)
        n, h = pda.cursor_scan(self.t, state["p"], phases, UI, analysis.PDA_PRE,
                               analysis.PDA_POST)
        here = int(np.argmin(np.abs(phases - sample)))
        h1 = float(h[here, n == 1][0])
        sigma_v = budget.noise_rms(state["fe_noise_mv"], state["slicer_noise_mv"]) * 1e-3
        ber = np.zeros(len(phases))
        for code, share in visits.items():
            h1_dfe = code * state["lsb_h1_mv"] * 1e-3
            v = pda.dfe_half_eye(n, h, h1_dfe)
            terms = budget.voltage_terms((h1 - h1_dfe) * 1e3, state["lsb_h1_mv"],
                                         state["fe_offset_sigma_mv"], state["gain"],
                                         state["slicer_sens_mv"])
            v_budget = v - (sum(terms.values()) * 1e-3 - abs(h1 - h1_dfe))
            ber += share * budget.bathtub(phases, v_budget, sigma_v)
        span = budget.passing_span(phases, ber, sample)
        offset = np.nan if span is None else (sample - 0.5 * (span[0] + span[1])) / UI
        return held_margin(phases, ber, sample) / UI, offset


def shares(codes):
    """Each code's share of a list of codes."""
    if not len(codes):
        raise BenchError("no LMS update in a margin window")
    values, counts = np.unique(np.asarray(codes, int), return_counts=True)
    return {int(v): c / len(codes) for v, c in zip(values, counts)}


def pack_offsets(offsets):
    """The five offset codes as the logic's packed pins (ofs_s, ofs_u, ofs_b)."""
    s = u = b = 0
    for i, code in enumerate(offsets):
        sign, unary, binary = idac_pins(code, 3)
        s |= sign << i
        u |= unary << (3 * i)
        b |= binary << (3 * i)
    return s, u, b


def pins_of(codes, lms):
    """The code pins the lane sees for the LMS's state: h1's sign pin from its held sign."""
    h1_s, h1_u, h1_b = idac_pins(lms.h1, 7)
    if lms.h1 == 0:
        h1_s = int(not lms.h1_negative)
    return (codes["ctle"], 0, 0, *pack_offsets(codes["offsets"]), h1_s, h1_u, h1_b,
            *idac_pins(lms.threshold, 15))


def set_lane(lane, code, state):
    """The lane model at one point of the ramp: cursors at the held instant, the DACs'
    LSBs and the noise. Noise already drawn is rescaled to the new rms."""
    lane.cursor_table[code] = state["cursors_mv"]
    lane.lsb = {"ofs": state["lsb_ofs_mv"], "h1": state["lsb_h1_mv"], "eth": state["lsb_eth_mv"]}
    sigma = budget.noise_rms(state["fe_noise_mv"], state["slicer_noise_mv"])
    lane.noise = lane.noise * (sigma / lane.sigma)
    lane.sigma = sigma
    lane.pins = None


def run_ramp(ramp, params, codes):
    """The SS-LMS tracking over the ramp: the lane model at each segment's temperature, the
    codes after every update. Then the margins every MARGIN_EVERY segments, tracking (the
    codes of the updates within half a window either side) and frozen (the trained codes)."""
    code = int(codes["ctle"])
    lane = LaneWords(params, CHANNEL, PATTERN, noise_seed=SEED, pattern_seed=SEED)
    lms = Lms()
    lms.h1, lms.dlev = int(codes["h1"]), int(codes["dlev"])
    lms.h1_negative = lms.h1 < 0
    lms.threshold = clip(lms.dlev + lms.h1, THRESHOLD_LIMIT)[0]
    lms.last_mode = ADAPT
    queue = collections.deque([pins_of(codes, lms)] * LATENCY_WORDS)
    states, trace, updates = [], [], []
    for segment in range(SEGMENTS + 1):
        temp = TEMPERATURES[0] + (TEMPERATURES[-1] - TEMPERATURES[0]) * segment / SEGMENTS
        state = ramp.at(temp)
        states.append(state)
        trace.append((temp, state["lsb_h1_mv"], state["lsb_eth_mv"], state["cursors_mv"][2],
                      state["cursors_mv"][1], state["eth_full_mv"]))
        if segment % (10 * MARGIN_EVERY) == 0:
            progress(f"{temp:5.1f} C: h1 {lms.h1}, dLev {lms.dlev}, {len(updates)} updates")
        if segment == SEGMENTS:
            break
        set_lane(lane, code, state)
        for _ in range(UPDATES_PER_SEGMENT << DECIMATION_LOG2):
            pins = queue.popleft()
            d0, e0 = lane.word(*pins)
            d1, e1 = lane.word(*pins)
            lms.step(d0 | d1 << 64, e0 | e1 << 8, ADAPT, DECIMATION_LOG2, STRETCH_LOG2,
                     track=True)
            if lms.update:
                updates.append((segment, lms.h1, lms.dlev))
            queue.append(pins_of(codes, lms))
    updates = np.array(updates, float)

    # margins
    tracking, frozen, spread = [], [], []
    half = MARGIN_EVERY // 2
    for segment in range(0, SEGMENTS + 1, MARGIN_EVERY):
        inside = updates[(updates[:, 0] >= segment - half) & (updates[:, 0] < segment + half)]
        state = states[segment]
        tracking.append((state["temp"], *ramp.margin(state, shares(inside[:, 1]))))
        frozen.append((state["temp"], *ramp.margin(state, {int(codes["h1"]): 1.0})))
        spread.append((np.ptp(inside[:, 1]), np.ptp(inside[:, 2])))
    progress(f"margins at {len(tracking)} points: least tracking "
             f"{min(m for _, m, _ in tracking):.3f} UI, frozen {min(m for _, m, _ in frozen):.3f} UI")
    return {"trace": np.array(trace), "updates": updates, "tracking": np.array(tracking),
            "frozen": np.array(frozen), "spread": np.array(spread), "stopped": lms.stopped,
            "saturated": lms.saturated}


def window_codes(run, column):
    """(middle segment, mean, least, most) of the codes of the updates in each
    MARGIN_EVERY segments."""
    updates = run["updates"]
    windows = (updates[:, 0] // MARGIN_EVERY).astype(int)
    out = []
    for w in np.unique(windows):
        codes = updates[windows == w, column]
        out.append((w * MARGIN_EVERY + MARGIN_EVERY // 2, codes.mean(), codes.min(), codes.max()))
    return np.array(out)


def plot(run, codes, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trace, updates, tracking, frozen = run["trace"], run["updates"], run["tracking"], run["frozen"]
    temp = trace[:, 0]
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.4), dpi=90, sharex=True,
                                              gridspec_kw={"height_ratios": [2, 2, 1.6]})
    for ax, column, lsb, channel, name, trained in ((top, 1, 1, 3, "h1", codes["h1"]),
                                                     (middle, 2, 2, 4, "dLev", codes["dlev"])):
        windows = window_codes(run, column)
        rows = windows[:, 0].astype(int)
        ax.fill_between(temp[rows], windows[:, 2] * trace[rows, lsb],
                        windows[:, 3] * trace[rows, lsb], color="C0", alpha=0.2, lw=0,
                        label=f"{name}, tracking, range over 1 C")
        ax.plot(temp[rows], windows[:, 1] * trace[rows, lsb], lw=1.2, color="C0",
                label=f"{name}, tracking, mean over 1 C")
        ax.plot(temp, trained * trace[:, lsb], lw=1.0, color="C1", label=f"{name}, frozen")
        ax.plot(temp, trace[:, channel], lw=0.8, ls="--", color="0.3",
                label="channel's " + ("h1" if name == "h1" else "h0"))
        ax.set_ylabel(f"{name} (mV)")
        ax.legend(fontsize=6, loc="best", ncol=2)
    top.set_title(f"long channel, model at {corner}: 0 to 100 C over 10 ms, CTLE code "
                  f"{codes['ctle']} and CK8 phase held\n(bench ramp, benches/ramp.py; "
                  f"RTL-equal SS-LMS, {len(updates)} of {RTL_UPDATES} updates simulated)",
                  fontsize=8)
    bottom.plot(tracking[:, 0], tracking[:, 1], lw=1.0, label="tracking")
    bottom.plot(frozen[:, 0], frozen[:, 1], lw=1.0, label="frozen")
    bottom.axhline(0.2, color="k", lw=0.7, ls="--")
    bottom.set_ylim(0, max(0.3, 1.1 * float(np.nanmax(np.r_[tracking[:, 1], frozen[:, 1]]))))
    bottom.set_ylabel("margin at 1e-12 (UI)")
    bottom.set_xlabel("temperature (C), 1 C every 0.1 ms")
    bottom.legend(fontsize=7, loc="lower left")
    for ax in (top, middle, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# steps
def train(work, params, trim):
    out = work / "codes.json"
    cmd = [sys.executable, str(HERE / "train.py"), "--params", str(params), "--channel",
           CHANNEL, "--trim", str(trim), "--out", str(out), "--work", str(work / "train"),
           "--seed", str(SEED)]
    p = subprocess.run(cmd, cwd=ROOT, text=True, stdout=subprocess.PIPE)
    if p.returncode != 0:
        raise BenchError(f"training failed (exit {p.returncode}): {p.stdout[-600:]}")
    codes = json.loads(out.read_text())
    missing = [k for k in ("ctle", "h1", "dlev", "eth", "offsets") if k not in codes]
    if missing or len(codes["offsets"]) != 5:
        raise BenchError(f"training wrote no {missing or 'five offsets'}")
    progress(f"trained at {TEMPERATURES[0]} C: CTLE {codes['ctle']}, h1 {codes['h1']}, "
             f"dLev {codes['dlev']}")
    return codes


def figures(run, ramp, codes, start_model):
    trace, updates = run["trace"], run["updates"]
    fig = {}
    fig["margin_tracking_ui"], fig["margin_tracking_temp_c"] = least(
        [(t, m) for t, m, _ in run["tracking"]])
    fig["margin_frozen_ui"], fig["margin_frozen_temp_c"] = least(
        [(t, m) for t, m, _ in run["frozen"]])
    fig["margin_start_ui"] = run["frozen"][0, 1]
    fig["margin_model_start_ui"] = start_model["margin_ui"]
    fig["margin_end_tracking_ui"] = run["tracking"][-1, 1]
    fig["margin_end_frozen_ui"] = run["frozen"][-1, 1]
    fig["sample_offset_start_ui"] = run["frozen"][0, 2]
    fig["sample_offset_end_ui"] = run["tracking"][-1, 2]

    # codes at the start (trained) and the mean of the last window's updates
    last = updates[updates[:, 0] >= updates[-1, 0] - MARGIN_EVERY + 1]
    for name, column, lsb, trained in (("h1", 1, 1, codes["h1"]), ("dlev", 2, 2, codes["dlev"])):
        fig[f"{name}_start_code"] = trained
        fig[f"{name}_start_mv"] = trained * trace[0, lsb]
        fig[f"{name}_end_code"] = last[:, column].mean()
        fig[f"{name}_end_mv"] = last[:, column].mean() * trace[-1, lsb]
    fig["h1_channel_start_mv"], fig["h1_channel_end_mv"] = trace[0, 3], trace[-1, 3]
    fig["h0_start_mv"], fig["h0_end_mv"] = trace[0, 4], trace[-1, 4]
    fig["h1_spread_codes"] = float(np.max(run["spread"][:, 0]))
    fig["dlev_spread_codes"] = float(np.max(run["spread"][:, 1]))
    fig["h1_stopped"] = int(run["stopped"])
    fig["lms_saturated"] = int(run["saturated"])

    # the error threshold's reach, dLev + abs(h1), against the error DAC's (F3)
    rows = updates[:, 0].astype(int)
    fig["eth_headroom_least_mv"] = float(np.min(
        trace[rows, 5] - np.abs(updates[:, 2] * trace[rows, 2])
        - np.abs(updates[:, 1] * trace[rows, 1])))
    fig["code_ctle"] = codes["ctle"]
    fig["ck8_phase_ps"] = ramp.ck8_phase * 1e12
    peaks = [ramp.t[int(np.argmax(p))] for p in (ramp.pulses[0], ramp.pulses[-1])]
    fig["pulse_peak_shift_ps"] = (peaks[1] - peaks[0]) * 1e12
    for temp in TEMPERATURES:
        fig[f"ck8_to_decision_{temp}c_ps"] = ramp.at(temp)["ck8_to_decision_ps"]
    fig["rtl_updates"] = RTL_UPDATES
    fig["simulated_updates"] = len(updates)
    return fig


def report(fig, work):
    text = "".join(f"{k} = {v:.6g}\n" for k, v in fig.items() if np.isfinite(v))
    (work / "figures.txt").write_text(text)
    print(text, end="", flush=True)


def main(argv=None):
    a, work, vcc, vdd, header, netlist = setting(argv)
    corner = a.corner
    progress(f"corner {corner}, {TEMPERATURES[0]} to {TEMPERATURES[-1]} C over "
             f"{RAMP_S * 1e3:g} ms, folder {work}")
    headers = temperature_headers(header, work)

    # first temperature: the whole characterisation, the model and the training
    first = TEMPERATURES[0]
    with Step(f"characterise at {first} C"):
        start = characterise.run(headers[first], netlist, headers[first].parent, corner, vcc,
                                 vdd, jobs=a.jobs)
    with Step(f"model at {first} C"):
        result = analysis.analyse(dict(start, corner=corner), work / "model", channels=(CHANNEL,))
        params_path = work / "model" / "model_params.json"
        params = analysis.export_params(result, params_path)

    # other temperatures, with the training beside them
    contexts = {temp: characterise.Context(headers[temp], netlist, headers[temp].parent, corner,
                                           vcc, vdd) for temp in TEMPERATURES[1:]}
    with Step(f"train at {first} C, characterise at {', '.join(map(str, TEMPERATURES[1:]))} C"):
        done, _ = characterise.schedule(
            rest_tasks(contexts, start, lambda: train(work, params_path, start["trim_code"])),
            a.jobs)
    codes = done["train"]
    code = int(codes["ctle"])

    # pulses and block figures at each temperature, the CK8 phase from the first
    with Step("pulses"):
        f = channel_s21.grid()
        _, abcd = channel_s21.channel(CHANNEL, work / "channel")
        conditions = [condition(start, code, f, abcd)]
        for temp in TEMPERATURES[1:]:
            blocks = reduced_blocks(contexts[temp], done, temp, code, start)
            conditions.append(condition(blocks, code, f, abcd))
        start_model = result["channels"][CHANNEL]["codes"][code]
        ck8_phase = start_model["centre_s"] - start["ck8_to_decision_ps"] * 1e-12
        ramp = Ramp(conditions, ck8_phase)
        for c in conditions:
            progress(f"{c['temp']:5.1f} C: CK8 to decision {c['ck8_to_decision_ps']:.2f} ps, "
                     f"h1 LSB {c['lsb_h1_mv']:.3f} mV, noise {c['fe_noise_mv']:.2f} mV")

    # LMS over the ramp, margins
    with Step(f"SS-LMS over the ramp, {SEGMENTS * UPDATES_PER_SEGMENT} updates"):
        run = run_ramp(ramp, params, codes)
    np.savez(work / "ramp.npz", trace=run["trace"], updates=run["updates"],
             tracking=run["tracking"], frozen=run["frozen"])
    plot(run, codes, corner, work / "ramp.png")
    fig = figures(run, ramp, codes, start_model)
    usage = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    fig["cpu_s"] = sum(u.ru_utime + u.ru_stime for u in usage)
    report(fig, work)
    missing = [k for k in ("margin_tracking_ui", "margin_frozen_ui") if not np.isfinite(fig[k])]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RuntimeError, OSError, KeyError, ValueError, ImportError,
            subprocess.SubprocessError) as e:
        print(f"ramp bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
