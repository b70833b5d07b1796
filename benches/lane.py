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
import lane_plan  # noqa: E402
import sources  # noqa: E402
import spicelib  # noqa: E402
from lane_plan import PRBS_BITS, SETTLE_UI, T_CK, T_DATA, UI  # noqa: E402
from model import measure as meter  # noqa: E402

GBPS = 16e9
GROUPS = ["fe", "eq", "dfe", "clk", "dmx", "aux"]
# Largest time step: against 2 ps the typical eye is 0.6 mV lower at 3 ps and 1.3 mV at 4 ps,
# and a 5 ps step stopped on "timestep too small" in the CK2 converter.
MAX_STEP = 3e-12
MAXWARNS = 2000000
VDD_BAND = 0.03
# SE taken from these bits beside 8j+6 must show in the stretch: the retiming slips whole
# 4 and 2 GHz periods (2, 4 and 8 UI), and a neighbour UI is the unit tests' case
SE_NEIGHBOURS = (-8, -4, -2, -1, 1, 2, 4, 8)
# the phase pair runs on the long channel, where rows phase_early, phase_late and
# phase_bits hold it
PHASE_CHANNELS = ("long",)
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
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once in characterisation")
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
    cells = "".join(f.read_text() + "\n" for f in spicelib.cell_files())
    (work / "cells.spice").write_text(cells)
    (work / "header.spice").write_text(spicelib.header(a.corner))
    return (a, work, float(corner["params"]["vcc"]), float(corner["vdd"]),
            work / "header.spice", work / "cells.spice")


# measurement
def soa_warnings(log, t_signal):
    """(with signal, before it, cap reached) from ngspice's warn=1 lines. A warning of an
    operating point carries no time and stands at t = 0."""
    times = []
    for line in re.findall(r"^.*has exceeded.*$", log, re.M):
        m = re.search(r"(?:Time:\s*([-+0-9.eE]+)\s*)?\|V\w+\|=\S+\s+has exceeded\s+V\w*_max", line)
        if not m:
            raise BenchError(f"an SOA warning line could not be read: {line.strip()}")
        times.append(float(m.group(1)) if m.group(1) else 0.0)
    with_signal = sum(1 for x in times if x >= t_signal)
    capped = len(times) >= MAXWARNS
    if capped and with_signal == 0:
        raise BenchError(f"ngspice's warning cap ({MAXWARNS}) was reached during power-up")
    return with_signal, len(times) - with_signal, capped


# codes
def code_sources(phases, vdd, ramped=False):
    """The logic's drivers: each code net through 1 kohm from 0 or VDD. phases lists
    (instant, levels) from 0; a bit that changes takes a 40 ps edge at its instant. ramped
    brings each level up from 0 with the supplies (the power-up)."""
    s = "* code nets from the logic's drivers, 1 kohm\n"
    first = phases[0][1]
    for net, v in first.items():
        points = f"0 0 {lane_plan.T_RAMP:.4e} {v * vdd}" if ramped else f"0 {v * vdd}"
        for t, levels in phases[1:]:
            if levels[net] != v:
                points += f" {t:.4e} {v * vdd} {t + 40e-12:.4e} {levels[net] * vdd}"
                v = levels[net]
        s += f"Vc_{net} cd_{net} 0 PWL({points})\n"
        s += f"Rc_{net} cd_{net} {net} 1k\n"
    return s


# deck parts
def supplies(vcc, vdd, ramped=False):
    """The supplies by group, ramped from 0 over T_RAMP for the power-up."""
    level = lane_plan.ramp if ramped else str
    s = "* supplies by group\n"
    for g in GROUPS:
        s += f"Vcc_{g} vcc_{g} 0 {level(vcc)}\n"
    s += f"Vdd vdd_lane 0 {level(vdd)}\n"
    s += f"Vccload vcc_load 0 {level(vcc)}\nVddload vdd_load 0 {level(vdd)}\n"
    s += f"Vccref vcc_ref 0 {level(vcc)}\n"
    s += ("* reference, 100 uA Norton source of 1 Mohm\n"
          f"Iiref vcc_ref iref {level('100u')}\nRiref vcc_ref iref 1Meg\n")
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


# model steps
def characterise_and_model(header, netlist, work, corner, vcc, vdd, jobs=2):
    from model import analysis, characterise
    with Step("characterise"):
        blocks = characterise.run(header, netlist, work / "characterise", corner, vcc, vdd,
                                  jobs=jobs)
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
    levels and its other inputs held at the CML level through 1 kohm. Returns the sum and
    each cell's current. A joint operating point of all the cells is not found at fast."""
    cml = vcc - 0.25
    common = (f"Vcc vcc 0 {vcc}\nVdd vdd_lane 0 {vdd}\nVref vcc_ref 0 {vcc}\n"
              "Iiref vcc_ref iref 100u\nRiref vcc_ref iref 1Meg\nXbias iref vb vcc 0 bias\n"
              f"Vcml cml 0 {cml}\n")
    control = ".control\nop\nprint -i(vdd)\n.endc\n"
    total, seen, rows, cells = 0.0, {}, [], {}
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
        cells[name] = seen[key]
    (Path(work) / "cells.txt").write_text("".join(rows) + f"total {total:.6e}\n")
    progress(f"expected VDD current: {len(rows)} cells, {len(seen)} operating points, "
             f"{total * 1e3:.3f} mA")
    return total, cells


def listing_guard(work, text):
    """Runs the deck's `listing e` alone and stops on any `{` in the expanded nodes (F1)."""
    control = ".control\nlisting e\nquit\n.endc\n"
    log = spicelib.run(text + control + ".end\n", work, "listing")
    if not re.search(r"^\s*\d+ : ", log, re.M):
        raise BenchError("the expanded listing was not printed")
    bad = spicelib.braced_nodes(log)
    if bad:
        raise BenchError(f"{len(bad)} expanded lines carry a renamed node, first: {bad[0]}")


# the PRBS run
def prbs_deck(header, netlist, vcc, vdd, codes, blocks, channel, bits, ck_delay, phases,
              powerup=False):
    """The whole lane without an analysis. With powerup it powers up first: the supplies
    and the codes ramp from 0 with the coupling charged, and the clock and the data start
    T_POWERUP later."""
    start = lane_plan.T_POWERUP if powerup else 0.0
    t0 = start + T_DATA
    signs = {k: int(codes[k] >= 0) for k in ("h1", "eth")}
    levels = [(t0 + ui * UI, lane_plan.code_levels(dict(codes, h1=h1, eth=eth), signs))
              for ui, h1, eth in phases]
    path, sub = sources.channel_include(channel)
    # data and clock as B sources, without breakpoints
    tstop = t0 + len(bits) * UI
    drive = (sources.tx_netlist(bits, "txop", "txon", ui=UI, t0=t0, name="tx", smooth_until=tstop)
             + sources.clock_netlist("ck8p", "ck8n", delay=start + T_CK + ck_delay, name="ck",
                                     smooth_until=tstop))
    body = (supplies(vcc, vdd, powerup) + drive +
            f".include {path}\nXch txop txon rxp rxn 0 {sub}\n" +
            code_sources(levels, vdd, powerup) + lane_instances() + s_loads())
    if powerup:
        body += coupling_charge(blocks["input_cm_v"], blocks["cm_clock_in_v"])
    title = "* lane prbs\n" + f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    return title + hierarchy() + body


def prbs_control(work, tstop, save):
    # the power-up before the clock is simulated but not written
    t_from = lane_plan.T_POWERUP + T_CK - 1e-9
    return (f".options warn=1 maxwarns={MAXWARNS}\n" + spicelib.TRANSIENT_SOLVER +
            f".tran 0.5p {tstop:.4e} {t_from:.4e} {MAX_STEP:.3g} uic\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"save {' '.join(save)}\nrun\nwrdata {work / 'prbs.dat'} {' '.join(save)}\n.endc\n")


def training_params(params, channel):
    """The model file the logic trains on: the 20 dB channel's cursors stand under the
    long mode's key, because the logic runs it in long mode (T13)."""
    if channel != "20db":
        return params
    model = json.loads(Path(params).read_text())
    model["channels"] = {"long": model["channels"]["20db"]}
    out = Path(params).with_name("model_params_20db.json")
    out.write_text(json.dumps(model, indent=1) + "\n")
    return out


def level_shifters():
    """(code net, output node in the run) of every level shifter of lane/rx_afe."""
    text = re.sub(r"\n\+", " ", (ROOT / "lane" / "rx_afe.spice").read_text())
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] == "level_shift":
            found.append((words[1], f"xlane.xafe.{words[2]}"))
    if not found:
        raise BenchError("no level shifter found in lane/rx_afe")
    return found


def start_phase(a, work, header, netlist):
    """The phase pair (benches/phase.py) on this run's folder, in a process of its own
    beside the PRBS run."""
    cmd = [sys.executable, str(HERE / "phase.py"), str(work), "--channel", a.channel,
           "--bits", str(a.bits), "--header", str(header), "--netlist", str(netlist),
           "--out", str(work / "phase")]
    return subprocess.Popen(cmd, cwd=ROOT, text=True, stdout=subprocess.PIPE)


def phase_figures(p):
    """The phase pair's printed figures; a pair that failed stops the bench."""
    out, _ = p.communicate()
    if p.returncode != 0:
        raise BenchError(f"the phase pair failed (exit {p.returncode}): {out[-400:]}")
    found = {m.group(1): float(m.group(2)) for m in
             re.finditer(r"^(phase_\w+) = ([-+0-9.eE]+|nan|inf)$", out, re.M)}
    if not found:
        raise BenchError("the phase pair printed no figure")
    return found


def run_lane(a, work, vcc, vdd, header, netlist, blocks, fig):
    mode = "long" if a.channel == "20db" else a.channel
    params = training_params(work / "model" / "model_params.json", a.channel)
    codes = train(work, params, mode, int(blocks["trim_code"]))
    run = lane_plan.plan(a.channel, a.bits, work, blocks, codes, fig, progress)
    run.update(vcc=vcc, vdd=vdd, shifters=level_shifters(), levels=lane_plan.code_levels(codes))
    # the PRBS run holds its own power-up: a held start from its end state stops in the
    # transient's operating point under KLU (design notes)
    for k in ("t0", "se_end", "trained"):
        run[k] += lane_plan.T_POWERUP
    run["t_clock"] = lane_plan.T_POWERUP + T_CK

    # decks and guards
    bits = run["bits"]
    text = prbs_deck(header, netlist, vcc, vdd, codes, blocks, a.channel, bits,
                     run["ck_delay"], run["phases"], powerup=True)
    with Step("listing guard"):
        listing_guard(work / "listing", text)
    with Step("expected VDD current"):
        run["i_expected"], run["i_cells"] = vdd_expected(header, netlist, work / "vdd", vcc, vdd,
                                                         run["levels"])

    # the whole lane
    streams = [f"v(s{k}{p})" for k in range(8) for p in "pn"]
    currents = [f"i(vcc_{g})" for g in GROUPS] + ["i(vdd)", "i(vccref)"]
    save = (["v(sbp)", "v(sbn)", "v(sep)", "v(sen)", "v(ck8p)", "v(ck8n)", "v(cksp)",
             "v(cksn)", "v(vb)"] + streams + currents +
            [f"v({node})" for _, node in run["shifters"]])
    tstop = run["t0"] + len(bits) * UI
    pair = start_phase(a, work, header, netlist) if a.channel in PHASE_CHANNELS else None
    try:
        with Step(f"PRBS run, {len(bits)} UI of the whole lane"):
            log, cpu = spicelib.run_timed(text + prbs_control(work, tstop, save) + ".end\n",
                                          work, "prbs", timeout=3 * 3600)
            fig["prbs_cpu_s"] = cpu
            progress(f"PRBS run: {cpu:.0f} CPU s")
    except BaseException:
        if pair is not None:
            pair.kill()
            pair.wait()
        raise

    # figures of both, then every stop
    stops = []
    try:
        with Step("comparison"):
            measure(run, spicelib.read_dat(work / "prbs.dat"), log, fig)
    except RuntimeError as e:
        stops.append(str(e))
    if pair is not None:
        try:
            with Step("phase pair beside the PRBS run (T7)"):
                fig.update(phase_figures(pair))
        except RuntimeError as e:
            stops.append(str(e))
    if stops:
        raise BenchError("; ".join(stops))


def se_stretch(se_bits, received, stretch):
    """SE at ETH code 0 against the data (T6): (differences, neighbours). SE word j must
    equal received bit 8j+6 for every word j of the stretch; differences lists the words
    where it does not. neighbours counts, for each offset k of SE_NEIGHBOURS, the words
    where bit 8j+6+k differs from bit 8j+6, which are the words where SE taken from bit
    8j+6+k would show."""
    differences = [j for j in stretch if se_bits[j] != received[8 * j + 6]]
    neighbours = {k: sum(1 for j in stretch if 0 <= 8 * j + 6 + k < len(received)
                         and received[8 * j + 6 + k] != received[8 * j + 6])
                  for k in SE_NEIGHBOURS}
    return differences, neighbours


def vdd_fault(i_run, i_expected):
    """The VDD guard (F1, T10): a message when the run's VDD current lies outside
    VDD_BAND of the cells' expected sum, else None."""
    if not i_expected > 0:
        return f"no expected VDD current ({i_expected})"
    error = i_run / i_expected - 1.0
    if abs(error) > VDD_BAND:
        return (f"the lane draws {i_run * 1e3:.3f} mA from VDD against {i_expected * 1e3:.3f} "
                f"mA expected ({100 * error:+.1f} %, band +-{100 * VDD_BAND:.0f} %): a 1.2 V "
                "cell is unpowered or off its codes")
    return None


def least_dac(cells):
    """(name, current) of the idac that draws least from VDD. The guard sees that DAC
    unpowered only while its share of the sum exceeds VDD_BAND."""
    dacs = {n: i for n, i in cells.items() if "_dac_" in n.lower()}
    if not dacs:
        raise BenchError("no idac among the expected VDD currents")
    name = min(dacs, key=dacs.get)
    return name, dacs[name]


def shifter_faults(outputs, levels, vcc):
    """Level shifters whose output leaves the rail their code bit asks for (T10). outputs
    holds (code net, output node, lowest, highest) over the run; one message a fault."""
    bad = []
    for net, node, low, high in outputs:
        if levels[net] and low < 0.9 * vcc:
            bad.append(f"{node}: {net} is 1 but the shifter's output falls to {low:.3f} V")
        elif not levels[net] and high > 0.1 * vcc:
            bad.append(f"{node}: {net} is 0 but the shifter's output rises to {high:.3f} V")
    return bad


def measure(run, d, log, fig):
    """Figures of one PRBS run: bits, eyes, SE, sample position, pulse, currents. A guard
    that trips is raised after every figure is in."""
    work, vcc, vdd, blocks, codes, bits, t0, h1_v, window, pulse, m_height, i_expected = (
        run[k] for k in ["work", "vcc", "vdd", "blocks", "codes", "bits", "t0", "h1_v",
                         "window", "pulse", "m_height", "i_expected"])
    t = d["time"]
    t_settle = t0 + SETTLE_UI * UI
    trained = int(round((run["trained"] - t0) / UI))
    stops = []

    # SOA with signal
    # SOA with signal
    fig["soa_violations"], fig["soa_powerup_warnings"], capped = soa_warnings(
        log, run.get("t_clock", 0.0))
    fig["soa_warnings_capped"] = int(capped)

    # bits at S0..S7, from the first word the data can have reached through the model's
    # delay and the demultiplexer, so that every latency compares the same words
    streams = [d[f"v(s{k}p)"] - d[f"v(s{k}n)"] for k in range(8)]
    instant, distance = meter.s_sample(t, streams, t_settle)
    fig["s_sample_distance_ps"] = distance * 1e12
    times = meter.word_times(instant, lane_plan.first_word_time(t0, pulse.t_peak), t[-1])
    words = [[1 if np.interp(tj, t, s) > 0 else 0 for s in streams] for tj in times]
    errors, compared, latency = meter.compare(bits, words)
    fig["bit_errors"], fig["bits_compared"], fig["latency_bits"] = errors, compared, latency

    # transistor pulse, fitted in the model's window (F5, F13)
    v_sb = d["v(sbp)"] - d["v(sbn)"]
    delay_t, pulse_t = meter.fit_pulse(t, v_sb, bits, t0, window, skip=SETTLE_UI)
    peak = meter.check_window(delay_t, pulse_t, window, "transistor pulse")
    fig["pulse_peak_ps"] = peak * 1e12
    fig["pulse_peak_error_ps"] = (peak - pulse.t_peak) * 1e12

    # eyes at the slicer input over the trained codes, on the bit grid of this run's pulse
    grid = t0 + peak - UI / 2
    skip = trained + 2
    e_h, e_centre, e_w = meter.eye_summary(
        *meter.conditioned_eye(t, v_sb, bits, grid, h1_v, skip=skip))
    fig["eye_height_mv"], fig["eye_width_ui"] = e_h * 1e3, e_w
    fig["eye_height_no_dfe_mv"] = meter.eye_summary(
        *meter.conditioned_eye(t, v_sb, bits, grid, 0.0, skip=skip))[0] * 1e3
    fig["dfe_decides"] = int(fig["eye_height_no_dfe_mv"] < 2 * abs(fig["h1_mv"]))

    # SE stretch at ETH code 0: SE word j equals data bit 8j+6 (T6)
    se = d["v(sep)"] - d["v(sen)"]
    se_bits = [int(np.interp(tj, t, se) > 0) for tj in times]
    received = [b for w in words for b in w]
    sent_index = [8 * j + 6 - latency for j in range(len(times))]
    stretch = [j for j, n in enumerate(sent_index)
               if n >= SETTLE_UI and grid + (n + 1) * UI <= run["se_end"]]
    differences, neighbours = se_stretch(se_bits, received, stretch)
    fig["se_stretch_compared"], fig["se_stretch_errors"] = len(stretch), len(differences)
    fig["se_stretch_least_shown"] = min(neighbours.values())
    if differences:
        j = differences[0]
        level = np.interp(grid + (sent_index[j] + e_centre) * UI, t, v_sb)
        stops.append(f"SE differs from data bit 8j+6 in {len(differences)} of {len(stretch)} "
                     f"words at ETH code 0, first word {j} (slicer input {level * 1e3:.0f} mV "
                     "on that bit): the error stream is paired with the wrong bit")
    blind = [k for k, count in neighbours.items() if count == 0]
    if blind:
        stops.append(f"the SE stretch's {len(stretch)} words cannot tell bit 8j+6 from "
                     f"8j+6{blind[0]:+d}")

    # error slicer's level at the trained code, paired on bit 8j+6 over the second half,
    # at the threshold that best splits them
    pairs = [(np.interp(grid + (n + e_centre) * UI, t, v_sb), se_bits[j] > 0)
             for j, n in enumerate(sent_index)
             if trained + 2 <= n < len(bits) and grid + n * UI >= run["trained"] + 2 * UI]
    se_errors, se_threshold = meter.split_threshold(pairs)
    fig["se_pairing_errors"], fig["se_pairing_compared"] = se_errors, len(pairs)
    fig["se_threshold_mv"] = se_threshold * 1e3
    fig["se_threshold_expected_mv"] = codes["eth"] * blocks["lsb_eth_mv"]

    # sample position against the transistor eye (R2, F6)
    # the slicers' own clock pins in this run, plus the slicer's characterised delay from
    # its pins to its decision (CK8 to decision less CK8 to the slicer's clock)
    pin_delay = (blocks["ck8_to_decision_ps"] - blocks["slicer_clock_ps"]) * 1e-12
    rises = meter.rising_crossings(t, d["v(cksp)"] - d["v(cksn)"], t_settle)
    fig["slicer_pin_to_decision_ps"] = pin_delay * 1e12
    fig["sample_offset_ui"] = meter.sample_offset_ui(rises, pin_delay, grid, e_centre)

    # supplies and energy at the trained codes
    t_codes = run["trained"] + 4 * UI
    power = 0.0
    for g in GROUPS:
        fig[f"i_vcc_{g}_ma"] = meter.mean_current(t, d[f"i(vcc_{g})"], t_codes) * 1e3
        power += fig[f"i_vcc_{g}_ma"] * 1e-3 * vcc
    fig["i_vcc_ref_ma"] = meter.mean_current(t, d["i(vccref)"], t_codes) * 1e3
    fig["i_vdd_ma"] = meter.mean_current(t, d["i(vdd)"], t_codes) * 1e3
    fig["i_vdd_expected_ma"] = i_expected * 1e3
    fig["vb_drift_mv"] = (d["v(vb)"][-1] - np.interp(t_settle, t, d["v(vb)"])) * 1e3
    power += fig["i_vcc_ref_ma"] * 1e-3 * vcc + fig["i_vdd_ma"] * 1e-3 * vdd
    fig["i_vcc_total_ma"] = sum(fig[f"i_vcc_{g}_ma"] for g in GROUPS) + fig["i_vcc_ref_ma"]
    fig["energy_pj_per_bit"] = power / GBPS * 1e12

    # VDD guard and level shifters (F1, T10)
    fig["i_vdd_error_pct"] = (fig["i_vdd_ma"] / fig["i_vdd_expected_ma"] - 1.0) * 100.0
    fault = vdd_fault(fig["i_vdd_ma"] * 1e-3, i_expected)
    if fault:
        stops.append(fault)
    name, least = least_dac(run["i_cells"])
    fig["i_vdd_least_dac_pct"] = least / i_expected * 100.0
    if least < VDD_BAND * i_expected:
        stops.append(f"{name} draws {least * 1e6:.1f} uA, {fig['i_vdd_least_dac_pct']:.1f} % "
                     f"of the expected VDD current: the guard cannot see it unpowered")
    w = t >= t_settle
    outputs = [(net, node, float(d[f"v({node})"][w].min()), float(d[f"v({node})"][w].max()))
               for net, node in run["shifters"]]
    fig["level_shifters_checked"] = len(outputs)
    bad = shifter_faults(outputs, run["levels"], vcc)
    fig["level_shifter_faults"] = len(bad)
    stops.extend(bad)

    np.savez(work / "lane_result.npz", t=t[t >= t_settle], vsb=v_sb[t >= t_settle],
             bits=np.array(bits), t0=grid, h1=h1_v, delay_model=pulse.t,
             pulse_model=pulse.p, delay_fit=delay_t, pulse_fit=pulse_t)

    # F13: a negative eye where bits pass
    if errors == 0 and (e_h <= 0 or m_height <= 0):
        stops.append(f"bits pass but an eye is closed (transistors {e_h * 1e3:.1f} mV, "
                     f"model {m_height:.1f} mV): a window or a pulse is wrong")
    if e_h > 0:
        fig["eye_height_error_pct"] = abs(m_height - e_h * 1e3) / (e_h * 1e3) * 100.0
    if stops:
        raise BenchError("; ".join(stops))


def report(fig, work):
    text = "".join(f"{k} = {v:.6g}\n" for k, v in fig.items() if np.isfinite(v))
    (work / "figures.txt").write_text(text)
    print(text, end="", flush=True)


def main(argv=None):
    a, work, vcc, vdd, header, netlist = setting(argv)
    progress(f"corner {a.corner}, channel {a.channel}, part {a.part}, folder {work}")
    blocks, model = characterise_and_model(header, netlist, work, a.corner, vcc, vdd, a.jobs)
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
