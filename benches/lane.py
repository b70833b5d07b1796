"""Lane bench"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "lane"))
import gen_lane  # noqa: E402
import sources  # noqa: E402
import spicelib  # noqa: E402

UI = 62.5e-12
GBPS = 16e9
GROUPS = ["fe", "eq", "dfe", "clk", "dmx", "aux"]
T_RAMP = 300e-12
# clock start: the error DAC's current comes within 1 % of its final value 5.6 ns after the
# supply ramp at typical and 8.4 ns at slow (its unit-sink gate line and the bias line's
# ringing), so the clock starts at 10 ns and the eyes and bits are read from 12 ns
T_CK = 10.0e-9
T_DATA = T_CK + 0.5e-9
MAXWARNS = 2000000
SETTLE_UI = 24
PIPELINE_UI = 24
PRBS_BITS = 200
PULSE_PRE, PULSE_POST = 4, 12
STARTED = time.monotonic()


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"[lane {time.monotonic() - STARTED:7.1f} s] {text}", file=sys.stderr, flush=True)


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
    ap.add_argument("--part", default="lane", choices=["model", "lane"])
    ap.add_argument("--channel", default="long", choices=["short", "long", "20db"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    ap.add_argument("--bits", type=int, default=PRBS_BITS)
    ap.add_argument("--work", default=None)
    a = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work.mkdir(parents=True, exist_ok=True)
        return (a, work, float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]),
                Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    corner = spicelib.corners()[a.corner]
    work = Path(a.work) if a.work else ROOT / "build/lane" / f"{a.corner}_{a.channel}"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    cells = "".join(f.read_text() + "\n" for f in sorted((ROOT / "cells").glob("*.spice")))
    (work / "cells.spice").write_text(cells)
    (work / "header.spice").write_text(spicelib.header(a.corner))
    return (a, work, float(corner["params"]["vcc"]), float(corner["vdd"]),
            work / "header.spice", work / "cells.spice")


# measurement
def compare(sent, rx_words):
    """rx_words[j][k] is Sk at word j, received bit 8j+k. Returns (errors, compared, L) at
    the one latency L (received n is sent n - L) with fewest errors. Every received bit is
    compared at each latency tried; the order of S0..S7 is never searched."""
    received = np.array([b for w in rx_words for b in w], int)
    sent = np.asarray(sent, int)
    if len(received) < 127:
        raise BenchError(f"{len(received)} bits received, fewer than one PRBS7 period")
    best = None
    for latency in range(len(received) - len(sent), 1):
        errors = int(np.sum(received != sent[np.arange(len(received)) - latency]))
        if best is None or errors < best[0]:
            best = (errors, len(received), latency)
    if best is None:
        raise BenchError(f"{len(received)} bits received, more than the {len(sent)} sent")
    return best


def conditioned_eye(t, v, bits, t_bit0, h1, skip, phases=64):
    """Eye of v(t) carrying bits (bit k's UI starts at t_bit0 + kT), each sample less
    h1 a(k-1): (phase fractions, height at each phase); bits before skip are left out."""
    a = 2.0 * np.asarray(bits, float) - 1.0
    frac = np.arange(phases) / phases
    height = np.full(phases, -np.inf)
    ks = np.arange(max(skip, 1), len(bits))
    ks = ks[t_bit0 + (ks + 1) * UI <= t[-1]]
    for i, f in enumerate(frac):
        s = np.interp(t_bit0 + (ks + f) * UI, t, v) - h1 * a[ks - 1]
        ones, zeros = s[a[ks] > 0], s[a[ks] < 0]
        if len(ones) and len(zeros):
            height[i] = ones.min() - zeros.max()
    return frac, height


def eye_summary(frac, height):
    """(best height, centre as a UI fraction, open width in UI). The centre is the middle
    of the open span around the best phase, so a flat-topped eye's centre is its middle."""
    i = int(np.argmax(height))
    n = len(height)
    if height[i] <= 0:
        return float(height[i]), float(frac[i]), 0.0
    left = right = 0
    while left < n - 1 and height[(i - left - 1) % n] > 0:
        left += 1
    while right < n - 1 - left and height[(i + right + 1) % n] > 0:
        right += 1
    width = (left + right + 1) / n
    centre = (frac[i] + (right - left) / (2 * n)) % 1.0
    return float(height[i]), float(centre), float(width)


def fit_pulse(t, v, bits, t_bit0, window, skip, phases=32):
    """The pulse behind v(t) by least squares on the bits sent: at each phase,
    v(t_bit0 + kT + tau) = c + sum_n p(nT + tau) a(k-n), over the window (lo, hi) of
    delays after launch. Returns (delay axis, pulse)."""
    a = 2.0 * np.asarray(bits, float) - 1.0
    lo, hi = window
    n0, n1 = int(np.floor(lo / UI)), int(np.ceil(hi / UI))
    taps = np.arange(n0, n1 + 1)
    ks = np.arange(max(skip, n1), len(bits) + min(n0, 0))
    ks = ks[t_bit0 + (ks + 1) * UI <= t[-1]]
    if len(ks) < 2 * len(taps):
        raise BenchError(f"pulse fit: {len(ks)} samples for {len(taps)} taps")
    rows = np.column_stack([np.ones(len(ks))] + [a[ks - n] for n in taps])
    delay, pulse, residual, spread = [], [], 0.0, 0.0
    for f in np.arange(phases) / phases:
        y = np.interp(t_bit0 + (ks + f) * UI, t, v)
        coef = np.linalg.lstsq(rows, y, rcond=None)[0]
        delay.extend((taps + f) * UI)
        pulse.extend(coef[1:])
        residual += np.sum((y - rows @ coef) ** 2)
        spread += np.sum((y - y.mean()) ** 2)
    # a window that misses the pulse leaves the waveform unexplained
    if residual > 0.2 * spread:
        raise BenchError(f"pulse fit explains {100 * (1 - residual / spread):.0f} % of the "
                         f"waveform: the pulse lies outside its window {lo * 1e12:.0f}.."
                         f"{hi * 1e12:.0f} ps")
    order = np.argsort(delay)
    return np.asarray(delay)[order], np.asarray(pulse)[order]


def check_window(delay, pulse, window, what):
    """A pulse whose peak lies outside its window, or on its edge, stops the bench."""
    lo, hi = window
    inside = (delay >= lo) & (delay <= hi)
    if not inside.any():
        raise BenchError(f"{what}: no sample inside its window {lo * 1e12:.0f}..{hi * 1e12:.0f} ps")
    peak = float(delay[int(np.argmax(np.abs(pulse)))])
    if not lo + UI <= peak <= hi - UI:
        raise BenchError(f"{what}: peak at {peak * 1e12:.1f} ps lies outside its window "
                         f"{lo * 1e12:.0f}..{hi * 1e12:.0f} ps")
    return peak


def pulse_window(delay, pulse):
    """The window of a pulse, from its own peak: PULSE_PRE UI before, PULSE_POST after."""
    peak = float(delay[int(np.argmax(np.abs(pulse)))])
    return peak - PULSE_PRE * UI, peak + PULSE_POST * UI


def cursors(delay, pulse, t_centre, pre=1, post=8):
    """h_-pre .. h_post: the pulse at t_centre + nT."""
    n = np.arange(-pre, post + 1)
    return n, np.interp(t_centre + n * UI, delay, pulse, left=np.nan, right=np.nan)


def split_threshold(pairs):
    """(wrong decisions, threshold) of (level, decided above) pairs at the threshold that
    best splits them: the middle of the gap with fewest decisions on the wrong side."""
    pts = sorted(pairs)
    if len(pts) < 4:
        raise BenchError(f"{len(pts)} SE samples, too few to pair")
    best = None
    for i in range(len(pts) + 1):
        wrong = sum(1 for _, up in pts[:i] if up) + sum(1 for _, up in pts[i:] if not up)
        lo = pts[i - 1][0] if i > 0 else pts[0][0] - 0.01
        hi = pts[i][0] if i < len(pts) else pts[-1][0] + 0.01
        if best is None or wrong < best[0]:
            best = (wrong, 0.5 * (lo + hi))
    return best


def rising_crossings(t, v, t_from):
    """Instants where v crosses zero going up after t_from (linear interpolation)."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) & (t[:-1] >= t_from))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample_offset_ui(clock_rises, decision_delay, t_bit0, eye_centre):
    """Where the slicer decides against the transistor eye's centre, in UI (R2): the
    clock's rising crossings at the pins in the run, plus the characterised delay from
    those pins to the decision, as a phase of the bit grid, less the eye centre's phase."""
    phase = np.mod((np.asarray(clock_rises) + decision_delay - t_bit0) / UI, 1.0)
    mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) % 1.0
    return float((mean - eye_centre + 0.5) % 1.0 - 0.5)


def braced_nodes(listing):
    """Lines of an expanded listing with a `{` (a node renamed after a parameter, F1)."""
    return [l.strip() for l in listing.splitlines()
            if re.match(r"\s*\d+ : ", l) and "{" in l]


def mean_current(t, i, t_from, period=8 * UI):
    """Mean of a source's delivered current over whole periods after t_from."""
    n = np.floor((t[-1] - t_from) / period)
    if n < 1:
        raise BenchError("less than one 2 GHz period to average the supply currents over")
    w = (t >= t_from) & (t <= t_from + n * period)
    return float(-np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]))


def s_sample(t, streams, t_from, period=8 * UI):
    """One instant a 2 GHz period, farthest from every stream's transitions after t_from,
    as the deserialiser's one clock takes S0..S7."""
    phases = []
    for v in streams:
        idx = np.nonzero(np.diff(np.sign(v)) != 0)[0]
        phases.extend(np.mod(t[idx[t[idx] > t_from]], period))
    if len(phases) < 8:
        raise BenchError("S0..S7 hardly switch: no data reached the demultiplexer outputs")
    grid = np.linspace(0, period, 200, endpoint=False)
    ph = np.array(phases)
    dist = np.array([np.min(np.abs((ph - g + period / 2) % period - period / 2)) for g in grid])
    return float(grid[int(np.argmax(dist))]), float(dist.max())


def soa_warnings(log, t_signal):
    """(with signal, at power-up, cap reached) from ngspice's warn=1 lines."""
    times = [float(m.group(1)) for m in
             re.finditer(r"Time:\s*([-+0-9.eE]+)\s*\|V\w+\|=\S+\s+has exceeded", log)]
    count = len(re.findall(r"has exceeded\s+V\w*_max", log))
    if count != len(times):
        raise BenchError("an SOA warning line could not be read")
    with_signal = sum(1 for x in times if x >= t_signal)
    capped = count >= MAXWARNS
    if capped and with_signal == 0:
        raise BenchError(f"ngspice's warning cap ({MAXWARNS}) was reached during power-up")
    return with_signal, count - with_signal, capped


# codes
def idac_bits(code, units):
    """Signed code to idac bit levels: sign, thermometer u, three binary b."""
    magnitude = abs(int(code))
    if magnitude > 8 * units + 7:
        raise BenchError(f"code {code} beyond the DAC's range")
    out = {"s": 0 if code < 0 else 1}
    for i in range(3):
        out[f"b{i}"] = (magnitude >> i) & 1
    for i in range(units):
        out[f"u{i}"] = 1 if (magnitude >> 3) > i else 0
    return out


def code_levels(codes):
    """Every code port of the lane to 0 or 1."""
    levels = {}
    for i in range(4):
        levels[f"t{i}"] = (codes["trim"] >> i) & 1
        levels[f"c{i}"] = (codes["ctle"] >> i) & 1
    levels["cal"] = 0
    for i, o in enumerate(codes["offsets"]):
        for b, v in idac_bits(o, 3).items():
            levels[f"o{i}{b}"] = v
    for b, v in idac_bits(codes["h1"], 7).items():
        levels[f"h1{b}"] = v
    for b, v in idac_bits(codes["eth"], 15).items():
        levels[f"et{b}"] = v
    for f in gen_lane.FORCE:
        levels[f] = 0
    return levels


def h1_step(h1):
    """(before, after) h1 codes for the mid-run step (R8): across the binary-to-unary carry
    nearest the trained code when it lies within three codes, ending on the code nearer
    the trained one; else from one code less in magnitude to the trained code."""
    sign = -1 if h1 < 0 else 1
    magnitude = abs(h1)
    carry = min(56, max(8, 8 * round(magnitude / 8)))
    if abs(carry - magnitude) > 3 and abs(carry - 1 - magnitude) > 3:
        return sign * max(magnitude - 1, 0), h1
    pair = (carry - 1, carry)
    after = min(pair, key=lambda m: abs(m - magnitude))
    before = pair[0] if after == pair[1] else pair[1]
    return sign * before, sign * after


def ramp(v, t=T_RAMP):
    return f"PWL(0 0 {t:.4e} {v})"


def code_sources(levels, vdd, steps=None):
    """The logic's drivers: each code net through 1 kohm from 0 or VDD; steps maps a net
    to (instant, new level) for bits that change mid-run, with 40 ps edges."""
    s = "* code nets from the logic's drivers, 1 kohm\n"
    for net, v in levels.items():
        if steps and net in steps and steps[net][1] != v:
            t, new = steps[net]
            a, b = v * vdd, new * vdd
            s += f"Vc_{net} cd_{net} 0 PWL(0 0 {T_RAMP:.4e} {a} {t:.4e} {a} {t + 40e-12:.4e} {b})\n"
        else:
            s += f"Vc_{net} cd_{net} 0 {ramp(v * vdd)}\n"
        s += f"Rc_{net} cd_{net} {net} 1k\n"
    return s


# deck parts
def supplies(vcc, vdd):
    s = "* supplies by group, ramped from 0\n"
    for g in GROUPS:
        s += f"Vcc_{g} vcc_{g} 0 {ramp(vcc)}\n"
    s += f"Vdd vdd_lane 0 {ramp(vdd)}\n"
    s += f"Vccload vcc_load 0 {ramp(vcc)}\nVddload vdd_load 0 {ramp(vdd)}\n"
    s += f"Vccref vcc_ref 0 {ramp(vcc)}\n"
    s += ("* reference, 100 uA Norton source of 1 Mohm\n"
          f"Iiref vcc_ref iref {ramp('100u')}\nRiref vcc_ref iref 1Meg\n")
    return s


def coupling_charge(data_cm, clock_cm):
    """Coupling capacitors charged to the common mode they hold (their time constants are
    far beyond a run): the data's to the front end's input CM, the clock's to clk_rx's,
    both from the operating point at characterisation (F7)."""
    return (f".ic v(ck_padp)={-clock_cm:.4f} v(ck_padn)={-clock_cm:.4f}\n"
            f".ic v(tx_padp)={-data_cm:.4f} v(tx_padn)={-data_cm:.4f}\n")


def lane_instances():
    return gen_lane.top_instances({"vdd12": "vdd_lane", "vss": "0"})


def s_loads():
    """S0..S7, SE and CK2 on the deserialiser's converters, on their own supplies."""
    s = "* loads, the deserialiser's converters\n"
    for k in list(range(8)) + ["e"]:
        s += f"Xcv_{k} s{k}p s{k}n cvo_{k} vcc_load vdd_load 0 cml2cmos\n"
    s += "Xcv_ck ck2p ck2n cvo_ck vcc_load vdd_load 0 cml2cmos_l\n"
    return s


def hierarchy():
    return "".join(f".include {ROOT / 'lane' / f}\n" for f in
                   ["rx_afe.spice", "rx_dfe.spice", "rx_clk.spice", "rx_demux.spice",
                    "rx_lane.spice"])


def deck(title, header, netlist, body, control):
    return (f"* {title}\n.include {Path(header).resolve()}\n"
            f".include {Path(netlist).resolve()}\n" + hierarchy() + body + control + ".end\n")


def read_dat(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


# model steps
def characterise_and_model(header, netlist, work, corner, vcc, vdd):
    from model import analysis, characterise
    with Step("characterise"):
        blocks = characterise.run(header, netlist, work / "characterise", corner, vcc, vdd, jobs=2)
    with Step("model analysis"):
        model = analysis.run_model(header, netlist, work / "model", corner, vcc, vdd, blocks=blocks)
    return blocks, model


def train(work, params, channel, trim):
    out = work / "codes.json"
    cmd = [sys.executable, str(HERE / "train.py"), "--params", str(params), "--channel",
           channel, "--trim", str(trim), "--out", str(out), "--work", str(work / "train")]
    with Step("train"):
        p = subprocess.run(cmd, cwd=ROOT, text=True, stdout=subprocess.PIPE)
        if p.returncode != 0:
            raise BenchError(f"training failed (exit {p.returncode}): {p.stdout[-600:]}")
    codes = json.loads(out.read_text())
    need = ["trim", "ctle", "h1", "dlev", "eth", "offsets"]
    missing = [k for k in need if k not in codes]
    if missing or len(codes["offsets"]) != 5:
        raise BenchError(f"training wrote no {missing or 'five offsets'}")
    return codes


# guards and references
def vdd_cells(netlist, levels):
    """Every cell of lane/rx_afe and lane/rx_dfe that draws from 1.2 V, as (instance line,
    code nets, held nets): its supplies and vb on the bench's nets, its code ports on the
    code nets and its other inputs on nets of their own, to be held at the CML level."""
    cells_text = Path(netlist).read_text()
    ports = {m.group(1).lower(): m.group(2).split() for m in re.finditer(
        r"^\.subckt[ \t]+(\S+)((?:[ \t]+(?!\S*=)\S+)*)", re.sub(r"\n\+", " ", cells_text), re.M | re.I)}
    rename = {"vdd12": "vdd_lane", "vcc25": "vcc", "vss": "0", "vb": "vb"}
    found = []
    for block in ["rx_afe", "rx_dfe"]:
        text = re.sub(r"\n\+", " ", (ROOT / "lane" / f"{block}.spice").read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            plain = [w for w in words[1:] if "=" not in w]
            cell, nets = plain[-1].lower(), plain[:-1]
            if "vdd" not in ports.get(cell, []):
                continue
            mapped, codes, held = [], set(), set()
            for formal, net in zip(ports[cell], nets):
                if net in rename:
                    mapped.append(rename[net])
                elif net in levels:
                    mapped.append(net)
                    codes.add(net)
                else:
                    mapped.append(f"{block}_{net}")
                    if formal != "y" and not formal.startswith("out"):
                        held.add(f"{block}_{net}")
            params = [w for w in words[1:] if "=" in w]
            found.append((f"X{block}_{words[0][1:]} {' '.join(mapped)} {cell} {' '.join(params)}",
                          codes, held))
    if not found:
        raise BenchError("no 1.2 V cell found in lane/rx_afe and lane/rx_dfe")
    return found


def vdd_expected(header, netlist, work, vcc, vdd, levels):
    """Static VDD current of every cell that the lane feeds from 1.2 V, at its codes: each
    cell alone at its own operating point, with its own bias line, its code nets at their
    levels and its other inputs held at the CML level through 1 kohm; the sum of the cells.
    A joint operating point of all the cells is not found at fast."""
    cml = vcc - 0.25
    common = (f"Vcc vcc 0 {vcc}\nVdd vdd_lane 0 {vdd}\nVref vcc_ref 0 {vcc}\n"
              "Iiref vcc_ref iref 100u\nRiref vcc_ref iref 1Meg\nXbias iref vb vcc 0 bias\n"
              f"Vcml cml 0 {cml}\n")
    control = ".control\nop\nprint -i(vdd)\n.endc\n"
    total, seen, rows = 0.0, {}, []
    for line, codes, held in vdd_cells(netlist, levels):
        name, rest = line.split(" ", 1)
        # cells at the same levels are solved once
        key = rest
        for n in sorted(held, key=len, reverse=True):
            key = re.sub(rf"(?<!\S){re.escape(n)}(?!\S)", "held", key)
        for n in sorted(codes, key=len, reverse=True):
            key = re.sub(rf"(?<!\S){re.escape(n)}(?!\S)", f"level{levels[n]}", key)
        if key not in seen:
            text = (common + "".join(f"Rh_{n} {n} cml 1k\n" for n in sorted(held)) +
                    "".join(f"Vc_{n} {n} 0 {levels[n] * vdd}\n" for n in sorted(codes)) +
                    line + "\n")
            log = spicelib.run(deck(f"vdd_expected {name}", header, netlist, text, control),
                               work, name.lower())
            m = re.search(r"^-i\(vdd\)\s*=\s*([-+0-9.eE]+)", log, re.M)
            if not m:
                raise BenchError(f"the expected VDD current of {name} was not printed")
            seen[key] = float(m.group(1))
        total += seen[key]
        rows.append(f"{name} {seen[key]:.6e}\n")
    (Path(work) / "cells.txt").write_text("".join(rows) + f"total {total:.6e}\n")
    progress(f"expected VDD current: {len(rows)} cells, {len(seen)} operating points, "
             f"{total * 1e3:.3f} mA")
    return total


def listing_guard(work, text):
    """Runs the deck's `listing e` alone and stops on any `{` in the expanded nodes (F1)."""
    control = ".control\nlisting e\nquit\n.endc\n"
    log = spicelib.run(text + control + ".end\n", work, "listing")
    if not re.search(r"^\s*\d+ : ", log, re.M):
        raise BenchError("the expanded listing was not printed")
    bad = braced_nodes(log)
    if bad:
        raise BenchError(f"{len(bad)} expanded lines carry a renamed node, first: {bad[0]}")


# the PRBS run
def prbs_deck(header, netlist, vcc, vdd, codes, blocks, channel, bits, ck_delay, h1_pair):
    t0 = T_DATA
    before, after = h1_pair
    levels = code_levels(dict(codes, h1=after))
    start = dict(levels, **{n: v for n, v in code_levels(dict(codes, h1=before)).items()
                            if n.startswith("h1")})
    t_step = t0 + (len(bits) // 2) * UI
    steps = {n: (t_step, levels[n]) for n in levels if n.startswith("h1")}
    path, sub = sources.channel_include(channel)
    body = (supplies(vcc, vdd) +
            sources.tx_netlist(bits, "txop", "txon", ui=UI, t0=t0, name="tx") +
            f".include {path}\nXch txop txon rxp rxn 0 {sub}\n" +
            sources.clock_netlist("ck8p", "ck8n", delay=T_CK + ck_delay, name="ck") +
            code_sources(start, vdd, steps) + lane_instances() + s_loads() +
            coupling_charge(blocks["input_cm_v"], blocks["cm_clock_in_v"]))
    title = "* lane prbs\n" + f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    return title + hierarchy() + body


def prbs_control(work, tstop, save):
    # the power-up before the clock is simulated but not written
    return (f".options warn=1 maxwarns={MAXWARNS}\n"
            f".tran 0.5p {tstop:.4e} {T_CK - 1e-9:.4e} 2p uic\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"save {' '.join(save)}\nrun\nwrdata {work / 'prbs.dat'} {' '.join(save)}\n.endc\n")


def clock_delay(t0, eye_centre_delay, decision_delay):
    """Bench clock delay that puts a CK8 pin's rising crossing at a bit's eye centre less
    the CK8-to-decision delay (R2)."""
    first = sources.clock_first_rise(T_CK)
    return (t0 + eye_centre_delay - decision_delay - first) % UI


def plan(a, work, blocks, codes, fig):
    """The run's plan at the trained codes: the model's pulse and eye (F5), the H1 step
    (R8), the bits and the clock's place (R2)."""
    from model import analysis
    for k in ["trim", "ctle", "h1", "dlev", "eth"]:
        fig[f"code_{k}"] = codes[k]
    for i, o in enumerate(codes["offsets"]):
        fig[f"code_offset_{i}"] = o
    fig["training_words"] = codes.get("training_words", float("nan"))
    fig["input_cm_v"] = blocks["input_cm_v"]
    fig["clock_cm_v"] = blocks["cm_clock_in_v"]

    # model pulse and eye
    pulse = analysis.load_pulse(work / "model" / "model_pulses.npz", a.channel, codes["ctle"])
    h1_pair = h1_step(codes["h1"])
    fig["h1_before_code"], fig["h1_after_code"] = h1_pair
    h1_v = h1_pair[1] * blocks["lsb_h1_mv"] * 1e-3
    fig["h1_mv"] = h1_v * 1e3
    m_height, _, m_centre = analysis.pattern_eye(pulse, h1_mv=h1_v * 1e3)
    fig["model_pattern_eye_mv"] = m_height

    # clock place
    t0 = T_DATA
    ck_delay = clock_delay(t0, m_centre, blocks["ck8_to_decision_ps"] * 1e-12)
    fig["ck_delay_ps"] = ck_delay * 1e12
    return dict(work=work, blocks=blocks, codes=codes, bits=sources.prbs7(a.bits), t0=t0,
                h1_pair=h1_pair, h1_v=h1_v, pulse=pulse,
                window=pulse_window(pulse.t, pulse.p), m_height=m_height, ck_delay=ck_delay)


def run_lane(a, work, vcc, vdd, header, netlist, blocks, fig):
    channel = "long" if a.channel == "20db" else a.channel
    codes = train(work, work / "model" / "model_params.json", channel, int(blocks["trim_code"]))
    run = plan(a, work, blocks, codes, fig)
    run.update(vcc=vcc, vdd=vdd)

    # decks and guards
    bits = run["bits"]
    text = prbs_deck(header, netlist, vcc, vdd, codes, blocks, a.channel, bits,
                     run["ck_delay"], run["h1_pair"])
    with Step("listing guard"):
        listing_guard(work / "listing", text)
    with Step("expected VDD current"):
        run["i_expected"] = vdd_expected(header, netlist, work / "vdd", vcc, vdd,
                                         code_levels(dict(codes, h1=run["h1_pair"][1])))

    # the whole lane
    streams = [f"v(s{k}{p})" for k in range(8) for p in "pn"]
    currents = [f"i(vcc_{g})" for g in GROUPS] + ["i(vdd)", "i(vccref)"]
    save = (["v(sbp)", "v(sbn)", "v(sep)", "v(sen)", "v(ck8p)", "v(ck8n)", "v(cksp)",
             "v(cksn)", "v(vb)"] + streams + currents)
    tstop = run["t0"] + len(bits) * UI
    with Step(f"PRBS run, {len(bits)} UI of the whole lane (20 to 35 CPU minutes)"):
        log = spicelib.run(text + prbs_control(work, tstop, save) + ".end\n", work, "prbs",
                           timeout=3 * 3600)
    with Step("comparison"):
        measure(run, read_dat(work / "prbs.dat"), log, fig)


def measure(run, d, log, fig):
    """Figures of one PRBS run: bits, eyes, SE pairing, sample position, pulse, currents."""
    work, vcc, vdd, blocks, codes, bits, t0, h1_v, window, pulse, m_height, i_expected = (
        run[k] for k in ["work", "vcc", "vdd", "blocks", "codes", "bits", "t0", "h1_v",
                         "window", "pulse", "m_height", "i_expected"])
    t = d["time"]
    t_settle = t0 + SETTLE_UI * UI

    # SOA with signal
    fig["soa_violations"], fig["soa_powerup_warnings"], capped = soa_warnings(log, T_CK)
    fig["soa_warnings_capped"] = int(capped)

    # bits at S0..S7, from the first word the data can have reached through the model's
    # delay and the demultiplexer, so that every latency compares the same words
    streams = [d[f"v(s{k}p)"] - d[f"v(s{k}n)"] for k in range(8)]
    instant, distance = s_sample(t, streams, t_settle)
    fig["s_sample_distance_ps"] = distance * 1e12
    t_words = max(t_settle, t0 + pulse.t_peak + PIPELINE_UI * UI)
    times = np.arange(instant, t[-1] - 10e-12, 8 * UI)
    times = times[times > t_words]
    words = [[1 if np.interp(tj, t, s) > 0 else 0 for s in streams] for tj in times]
    errors, compared, latency = compare(bits, words)
    fig["bit_errors"], fig["bits_compared"], fig["latency_bits"] = errors, compared, latency

    # transistor pulse, fitted in the model's window (F5, F13)
    v_sb = d["v(sbp)"] - d["v(sbn)"]
    delay_t, pulse_t = fit_pulse(t, v_sb, bits, t0, window, skip=SETTLE_UI)
    peak = check_window(delay_t, pulse_t, window, "transistor pulse")
    fig["pulse_peak_ps"] = peak * 1e12
    fig["pulse_peak_error_ps"] = (peak - pulse.t_peak) * 1e12

    # eyes at the slicer input, on the bit grid of this run's own pulse
    grid = t0 + peak - UI / 2
    half = len(bits) // 2 + 2
    e_h, e_centre, e_w = eye_summary(*conditioned_eye(t, v_sb, bits, grid, h1_v, skip=half))
    fig["eye_height_mv"], fig["eye_width_ui"] = e_h * 1e3, e_w
    fig["eye_height_no_dfe_mv"] = eye_summary(
        *conditioned_eye(t, v_sb, bits, grid, 0.0, skip=half))[0] * 1e3
    fig["dfe_decides"] = int(fig["eye_height_no_dfe_mv"] < 2 * abs(fig["h1_mv"]))

    # SE pairing, word j's SE against the slicer input on the UI of S6 (bit 8j+6), at the
    # threshold that best splits them, so that pairing and threshold are read apart
    se = d["v(sep)"] - d["v(sen)"]
    pairs = [(np.interp(grid + (8 * j + 6 - latency + e_centre) * UI, t, v_sb),
              np.interp(tj, t, se) > 0)
             for j, tj in enumerate(times) if SETTLE_UI <= 8 * j + 6 - latency < len(bits)]
    se_errors, se_threshold = split_threshold(pairs)
    fig["se_pairing_errors"], fig["se_pairing_compared"] = se_errors, len(pairs)
    fig["se_threshold_mv"] = se_threshold * 1e3
    fig["se_threshold_expected_mv"] = codes["eth"] * blocks["lsb_eth_mv"]

    # sample position against the transistor eye (R2, F6)
    # the slicers' own clock pins in this run, plus the slicer's characterised delay from
    # its pins to its decision (CK8 to decision less CK8 to the slicer's clock)
    pin_delay = (blocks["ck8_to_decision_ps"] - blocks["slicer_clock_ps"]) * 1e-12
    rises = rising_crossings(t, d["v(cksp)"] - d["v(cksn)"], t_settle)
    fig["slicer_pin_to_decision_ps"] = pin_delay * 1e12
    fig["sample_offset_ui"] = sample_offset_ui(rises, pin_delay, grid, e_centre)

    # supplies and energy
    power = 0.0
    for g in GROUPS:
        fig[f"i_vcc_{g}_ma"] = mean_current(t, d[f"i(vcc_{g})"], t_settle) * 1e3
        power += fig[f"i_vcc_{g}_ma"] * 1e-3 * vcc
    fig["i_vcc_ref_ma"] = mean_current(t, d["i(vccref)"], t_settle) * 1e3
    fig["i_vdd_ma"] = mean_current(t, d["i(vdd)"], t_settle) * 1e3
    fig["i_vdd_expected_ma"] = i_expected * 1e3
    fig["vb_drift_mv"] = (d["v(vb)"][-1] - np.interp(t_settle, t, d["v(vb)"])) * 1e3
    power += fig["i_vcc_ref_ma"] * 1e-3 * vcc + fig["i_vdd_ma"] * 1e-3 * vdd
    fig["i_vcc_total_ma"] = sum(fig[f"i_vcc_{g}_ma"] for g in GROUPS) + fig["i_vcc_ref_ma"]
    fig["energy_pj_per_bit"] = power / GBPS * 1e12

    np.savez(work / "lane_result.npz", t=t[t >= t_settle], vsb=v_sb[t >= t_settle],
             bits=np.array(bits), t0=grid, h1=h1_v, delay_model=pulse.t,
             pulse_model=pulse.p, delay_fit=delay_t, pulse_fit=pulse_t)

    # F13: a negative eye where bits pass
    if errors == 0 and (e_h <= 0 or m_height <= 0):
        raise BenchError(f"bits pass but an eye is closed (transistors {e_h * 1e3:.1f} mV, "
                         f"model {m_height:.1f} mV): a window or a pulse is wrong")
    if e_h > 0:
        fig["eye_height_error_pct"] = abs(m_height - e_h * 1e3) / (e_h * 1e3) * 100.0
    if i_expected > 0 and fig["i_vdd_ma"] < 0.5 * fig["i_vdd_expected_ma"]:
        raise BenchError(f"the lane draws {fig['i_vdd_ma']:.3f} mA from VDD against "
                         f"{fig['i_vdd_expected_ma']:.3f} mA expected: 1.2 V cells unpowered")


def report(fig, work):
    text = "".join(f"{k} = {v:.6g}\n" for k, v in fig.items() if np.isfinite(v))
    (work / "figures.txt").write_text(text)
    print(text, end="", flush=True)


def main(argv=None):
    a, work, vcc, vdd, header, netlist = setting(argv)
    progress(f"corner {a.corner}, channel {a.channel}, part {a.part}, folder {work}")
    blocks, model = characterise_and_model(header, netlist, work, a.corner, vcc, vdd)
    fig = {k: float(v) for k, v in model.items() if isinstance(v, (int, float))}
    for k in ["trim_code", "rin_ohm", "input_cm_v", "ck8_to_decision_ps", "lsb_h1_mv"]:
        fig[k] = float(blocks[k])
    if a.part == "model":
        report(fig, work)
        return 0
    try:
        run_lane(a, work, vcc, vdd, header, netlist, blocks, fig)
    finally:
        report(fig, work)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RuntimeError, OSError, KeyError, ValueError, ImportError,
            subprocess.SubprocessError) as e:
        print(f"lane bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
