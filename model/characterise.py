"""Block characterisation at a corner"""
import json
import os
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "lane"))
import gen_lane  # noqa: E402
import sources  # noqa: E402
import spicelib  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI                  # CK8
CODES = 16                       # CTLE codes
F_STEP = 125e6                   # frequency grid: F_STEP * k, k = 1 .. F_POINTS
F_POINTS = 512
# noise on every eighth point of the grid, its PSD interpolated between (the rms changes by
# under 0.02 %, and the noise runs take an eighth of the time)
NOISE_EVERY = 8
F_TRIM = 50e6                    # termination read at test, as the term bench does
RIN_TARGET = 50.0
# Every operating point of these decks fails its first Newton run at every corner and is
# found by gmin stepping, so the decks skip that run (the AC deck at slow takes a third less
# time, its responses within 1e-4 of before).
NO_FIRST_NEWTON = "option noopiter\n"
T_RAMP = 300e-12                 # power-up ramp of the timing decks
T_CK = 1.5e-9                    # clock start, once the bias line has settled
SETTLE_PERIODS = 8               # clock periods before the first probe
# largest step of the timing decks: against 2 ps, 4 ps moves the typical CK8-to-decision
# delay by 0.06 ps and the slicer's clock by 0.3 ps
MAX_STEP = 4e-12
# A timing deck that stops on its time step runs again at these largest steps in turn. At
# 4 ps the fine decision scan stopped at typical from 50 C up, and at fast from 25 C up, on a
# NaN in the self-heating of a mux-latch's tail npn, and at fast and 75 C also at 3 ps.
RETRY_STEPS = (3e-12, 2e-12)
DATA_EDGE = 20e-12               # 20-80 % of the bench data edges
DATA_SWING = 0.15                # volts differential peak at CTLE2's input
SOURCE_OHM = 100.0               # data source per leg, about CTLE1's output resistance
COARSE = [(-60 + 10 * k) * 1e-12 for k in range(13)]
FINE_HALF = 9                    # fine scan: +- 9 ps at 1 ps, 4 ps past the coarse gap
EXTENSIONS = 2                   # further scans a level when every probe agrees
SENS_AMPS_MV = [50, 20, 10, 5, 3, 1.5, 0.5]
SENS_GROUP = 3                   # decisions an amplitude
RAIL_VCC = "rail_vcc"
RAIL_VDD = "rail_vdd"


class CharacteriseError(RuntimeError):
    pass


def say(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- netlists read at run time

def cards(text):
    """Element and control cards with continuation lines joined and comments dropped."""
    out = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def subckts(text):
    """name -> {'ports': [...], 'cards': [...]}"""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"ports": [w.lower() for w in words[2:] if "=" not in w], "cards": []}
            found.setdefault(words[1].lower(), current)     # ngspice keeps the first
        elif key == ".ends":
            current = None
        elif current is not None:
            current["cards"].append(card)
    return found


def expand(path, depth=0):
    """The text of a netlist with its .include files written in place."""
    if depth > 8:
        raise CharacteriseError(f"{path}: .include nested too deep")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+[\"']?([^\"'\s]+)", line, re.I)
        if m:
            inner = Path(m.group(1))
            out.append(expand(inner if inner.is_absolute() else path.parent / inner, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def element(card):
    """(name, nodes, cell or None, parameter words) of an X, C, R or L card."""
    words = card.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        return words[0], [n.lower() for n in plain[:-1]], plain[-1].lower(), params
    if kind in "crl":
        return words[0], [n.lower() for n in words[1:3]], None, words[3:]
    raise CharacteriseError(f"unexpected card in a lane netlist: {card}")


class Netlists:
    """The cells (from the corner's netlist) and the lane hierarchy (lane/), parsed."""

    def __init__(self, netlist):
        self.cells = subckts(expand(Path(netlist)))
        self.lane = {}
        for name in ("rx_afe", "rx_dfe", "rx_clk"):
            self.lane.update(subckts((ROOT / "lane" / f"{name}.spice").read_text()))
        for need in ("rx_afe", "rx_dfe", "rx_clk"):
            if need not in self.lane:
                raise CharacteriseError(f"lane/{need}.spice defines no subckt {need}")

    def ports(self, cell):
        if cell in self.cells:
            return self.cells[cell]["ports"]
        if cell in self.lane:
            return self.lane[cell]["ports"]
        raise CharacteriseError(f"no subckt {cell} in the netlist or lane/")

    def pins(self, card):
        """port name -> net of an X card."""
        name, nodes, cell, _ = element(card)
        ports = self.ports(cell)
        if len(ports) != len(nodes):
            raise CharacteriseError(f"{name}: {len(nodes)} nodes for {cell}'s {len(ports)} ports")
        return dict(zip(ports, nodes))

    def instances(self, sub, cell=None, name=None):
        out = []
        for card in self.lane[sub]["cards"]:
            n, _, c, _ = element(card)
            if c is None:
                continue
            if (cell is None or c == cell) and (name is None or n.lower() == name.lower()):
                out.append(card)
        return out

    def one(self, sub, cell=None, name=None):
        found = self.instances(sub, cell, name)
        if len(found) != 1:
            raise CharacteriseError(f"{sub}: {len(found)} instances of {cell or name}, not one")
        return found[0]


def supply_net(port):
    if port == "vss":
        return "0"
    if port.startswith("vcc"):
        return RAIL_VCC
    if port.startswith("vdd"):
        return RAIL_VDD
    if port == "vb":
        return "vb"
    return None


def extract(nl, sub, keep, nets, prefix):
    """Cards of lane subckt `sub` (instances in `keep`, by name, and every capacitor or
    resistor on one of their nets), renamed to top-level nets: `nets` maps the subckt's
    names, supplies go to the rails, other internal nets get `prefix`."""
    body = nl.lane[sub]
    ports = set(body["ports"])
    chosen = [c for c in body["cards"] if element(c)[0].lower() in {k.lower() for k in keep}]
    if len(chosen) != len(keep):
        raise CharacteriseError(f"{sub}: instances {keep} not all found")
    touched = {n for c in chosen for n in element(c)[1]}
    for c in body["cards"]:
        name, nodes, cell, _ = element(c)
        if cell is None and any(n in touched for n in nodes if supply_net(n) is None):
            chosen.append(c)

    def rename(n):
        if n in nets:
            return nets[n]
        if supply_net(n) is not None:
            return supply_net(n)
        if n in ports:
            raise CharacteriseError(f"{sub}: port {n} reached but not driven by the deck")
        return prefix + n

    out = []
    for c in chosen:
        name, nodes, cell, params = element(c)
        words = [f"{name}_{prefix.rstrip('_')}"] + [rename(n) for n in nodes]
        words += [cell] + params if cell else params
        out.append(gen_lane.wrap(" ".join(words)))
    return "".join(out)


# ---------------------------------------------------------------- deck pieces

def include(header, netlist, lane=()):
    text = f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
    return text + "".join(f".include {ROOT / 'lane' / f'{n}.spice'}\n" for n in lane)


def header_value(header, pattern, what):
    found = re.findall(pattern, Path(header).read_text(), re.M | re.I)
    if not found:
        raise CharacteriseError(f"the corner header {header} sets no {what}")
    return float(found[-1])           # the last .param wins


def rails_dc():
    return (f"Vrail_vcc {RAIL_VCC} 0 {{vcc}}\nVrail_vdd {RAIL_VDD} 0 {{vdd}}\n"
            "* reference: 100 uA through its 1 Mohm source\n"
            f"Iref {RAIL_VCC} iref 100u\nRref {RAIL_VCC} iref 1meg\n"
            f"Xbias iref vb {RAIL_VCC} 0 bias\n")


def ramp(value):
    return f"PWL(0 0 {T_RAMP:.4e} {value})"


def rails_ramped():
    return (f"Vrail_vcc {RAIL_VCC} 0 {ramp('{vcc}')}\nVrail_vdd {RAIL_VDD} 0 {ramp('{vdd}')}\n"
            "Vrail_ref rail_ref 0 " + ramp("{vcc}") + "\n"
            "* reference: 100 uA through its 1 Mohm source, ramped with the supplies\n"
            f"Iref rail_ref iref {ramp('100u')}\nRref rail_ref iref 1meg\n"
            f"Xbias iref vb {RAIL_VCC} 0 bias\n")


def code_sources(levels, supply="{vdd}"):
    """Code nets from the logic's drivers: 0 or `supply` through 1 kohm."""
    text = ""
    for net, bit in levels.items():
        text += f"Vc_{net} cd_{net} 0 {supply if bit else 0}\nRc_{net} cd_{net} {net} 1k\n"
    return text


def idac_levels(prefix, bits, code):
    """Bit levels of a signed idac code (cells/idac.spice: sign, unary eights, three binary)."""
    unary = [b for b in bits if b.startswith("u")]
    mag = abs(int(code))
    if mag > 8 * len(unary) + 7:
        raise CharacteriseError(f"code {code} beyond the DAC's range")
    out = {f"{prefix}s": 0 if code < 0 else 1}
    for i in range(3):
        out[f"{prefix}b{i}"] = (mag >> i) & 1
    for i, u in enumerate(unary):
        out[f"{prefix}{u}"] = 1 if (mag >> 3) > i else 0
    return out


class Chain:
    """Net names of the receive chain inside rx_afe, found by connectivity."""

    def __init__(self, nl):
        fe = nl.pins(nl.one("rx_afe", cell="fe_darlington"))
        buffer = nl.pins(nl.one("rx_afe", cell="slicer_buffer"))
        ctles = [nl.pins(c) for c in nl.instances("rx_afe", cell="ctle_stage")]
        second = [c for c in ctles if c["outp"] == buffer["inp"]]
        first = [c for c in ctles if c["inp"] == fe["outp"]]
        if len(ctles) != 2 or len(first) != 1 or len(second) != 1:
            raise CharacteriseError("rx_afe: FE -> CTLE1 -> CTLE2 -> buffer not found")
        self.fe_out = (fe["outp"], fe["outn"])
        self.ctle1_out = (first[0]["outp"], first[0]["outn"])
        self.ctle2_out = (second[0]["outp"], second[0]["outn"])
        self.sb_out = (buffer["outp"], buffer["outn"])
        self.ctle2_name = [element(c)[0] for c in nl.instances("rx_afe", cell="ctle_stage")
                           if nl.pins(c)["outp"] == buffer["inp"]][0]
        self.sb_name = element(nl.one("rx_afe", cell="slicer_buffer"))[0]
        self.ctle2_codes = [second[0][f"c{i}"] for i in range(4)]


def afe_instance(nl):
    """rx_afe with its ports on top-level nets of the same name (supplies to the rails)."""
    ports = nl.ports("rx_afe")
    signals = {"rxp", "rxn", "sbp", "sbn", *gen_lane.AFE_CODES}
    stray = [p for p in ports if supply_net(p) is None and p not in signals]
    if stray:
        raise CharacteriseError(f"rx_afe ports not driven by the deck: {stray}")
    nets = [supply_net(p) or p for p in ports]
    return gen_lane.wrap("Xafe " + " ".join(nets) + " rx_afe")


def slicer_load(nl, with_mux=False):
    """The five slicers on sbp/sbn (and with_mux: both mux-latches) with their wires."""
    keep = [element(c)[0] for c in nl.instances("rx_dfe", cell="slicer")]
    if len(keep) != len(gen_lane.SLICERS):
        raise CharacteriseError(f"rx_dfe has {len(keep)} slicers")
    if with_mux:
        keep += [element(c)[0] for c in nl.instances("rx_dfe", cell="mux_latch")]
    nets = {p: p for p in nl.ports("rx_dfe") if supply_net(p) is None}
    return extract(nl, "rx_dfe", keep, nets, "d_")


def slicer_nets(nl, which):
    """Top-level nets of one slicer's pins in slicer_load (which: 'ep', 'er', ...)."""
    pins = nl.pins(nl.one("rx_dfe", name=f"Xsl_{which}"))
    ports = set(nl.ports("rx_dfe"))
    return {k: (v if v in ports else "d_" + v) for k, v in pins.items()}


def static_clock():
    """Slicer clocks held at L level (CM about VCC - 1 V), master transparent."""
    return ("* slicer clocks held at L level through 50 ohm (bench)\n"
            "Vck_p ck_sp 0 {vcc-1.15}\nVck_n ck_sn 0 {vcc-0.85}\n"
            "Rck_p ck_sp cksp 50\nRck_n ck_sn cksn 50\n")


def listing_guard(log, deck):
    """F1: a node named like a parameter becomes '{name}' with no warning."""
    lines = [ln for ln in log.splitlines() if re.match(r"^\s*\d+\s*:", ln) and "{" in ln]
    if lines:
        raise CharacteriseError(f"{deck}: expanded listing holds '{{': {lines[0].strip()[:120]}")


def run_deck(text, folder, name):
    """Runs a deck in its own folder; data files of an earlier run there go first, so that
    a vector ngspice failed to write is never read from an old file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    try:
        return spicelib.run(text, folder, name)
    except RuntimeError as e:
        raise CharacteriseError(str(e)) from None


def values_path(ctx, part):
    """Each deck prints its scalars into its own file (the log interleaves ngspice's
    stderr notes with its printed lines); the file is cleared before the deck runs."""
    path = ctx.work / part / "values.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.exists() and part not in ctx.cleared:
        path.unlink()
    ctx.cleared.add(part)
    return path


def values(ctx, part, names):
    path = ctx.work / part / "values.txt"
    found = spicelib.measures(path.read_text()) if path.exists() else {}
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise CharacteriseError(f"{part}: missing values {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


# ---------------------------------------------------------------- 1. operating point

def operating(ctx):
    nl, chain = ctx.nl, ctx.chain
    clk_rx = nl.one("rx_clk", cell="clk_rx")
    rx_nets = {p: p for p in nl.ports("rx_clk") if supply_net(p) is None}
    deck = ("* operating point of the front end, CTLEs, buffer and clock receiver\n"
            + include(ctx.header, ctx.netlist, ["rx_afe"]) + rails_dc()
            + afe_instance(nl) + code_sources({c: 0 for c in gen_lane.AFE_CODES})
            + slicer_load(nl) + static_clock()
            + "* clock receiver alone: its pins are AC coupled, so it sets their CM\n"
            + extract(nl, "rx_clk", [element(clk_rx)[0]], rx_nets, "k_")
            + f".control\nlisting e\n{NO_FIRST_NEWTON}op\n")
    probes = {"input_cm_v": ("rxp", "rxn"),
              "cm_fe_out_v": tuple("xafe." + n for n in chain.fe_out),
              "cm_ctle1_out_v": tuple("xafe." + n for n in chain.ctle1_out),
              "cm_ctle2_out_v": tuple("xafe." + n for n in chain.ctle2_out),
              "cm_slicer_in_v": ("sbp", "sbn"),
              "cm_clock_in_v": ("ck8p", "ck8n")}
    path = values_path(ctx, "operating")
    for name, (p, n) in probes.items():
        deck += f"let {name} = (v({p}) + v({n})) / 2\nprint {name} >> {path}\n"
    deck += ".endc\n.end\n"
    log = run_deck(deck, ctx.work / "operating", "operating")
    listing_guard(log, "operating")
    out = values(ctx, "operating", list(probes))
    for k, v in out.items():
        if not 0.3 < v < ctx.vcc:
            raise CharacteriseError(f"{k} = {v:.3f} V is outside 0.3 V .. VCC")
    return out


# ---------------------------------------------------------------- 2. termination trim at 25 C

def pad_source():
    return ("* channel side: 1 V differential AC behind 50 ohm a leg, 100 nF coupling (bench)\n"
            "Vsp sp 0 dc 0 ac 0.5\nVsn sn 0 dc 0 ac -0.5\n"
            "Rsp sp spc 50\nRsn sn snc 50\nCsp spc rxp 100n\nCsn snc rxn 100n\n")


def afe_deck(ctx, title, levels):
    nl = ctx.nl
    return (f"* {title}\n" + include(ctx.header, ctx.netlist, ["rx_afe"]) + rails_dc()
            + pad_source() + afe_instance(nl) + code_sources(levels)
            + slicer_load(nl) + static_clock())


def afe_levels(trim, code):
    lv = {f"t{i}": (trim >> i) & 1 for i in range(4)}
    lv.update({f"c{i}": (code >> i) & 1 for i in range(4)})
    lv["cal"] = 0
    return lv


def alter_levels(old, new):
    """Control lines that set the changed code sources (0 or the corner's VDD)."""
    text = ""
    for net, bit in new.items():
        if old.get(net) != bit:
            text += f"alter vc_{net} dc = " + ("$&vdd_value\n" if bit else "0\n")
    return text


ZIN = "((v(rxp) - v(rxn)) / ((v(sp) - v(spc)) / 50))"


def trim(ctx):
    deck = afe_deck(ctx, "termination trim at 25 C", afe_levels(0, 0))
    deck += f".csparam vdd_value={{vdd}}\n.control\noption temp=25\n{NO_FIRST_NEWTON}"
    old = afe_levels(0, 0)
    for k in range(16):
        new = afe_levels(k, 0)
        deck += alter_levels(old, new)
        old = new
        deck += (f"ac lin 1 {F_TRIM:g} {F_TRIM:g}\nlet rin_code{k} = real({ZIN}) / 2\n"
                 f"print rin_code{k} >> {values_path(ctx, 'trim')}\ndestroy all\n")
    deck += ".endc\n.end\n"
    run_deck(deck, ctx.work / "trim", "trim")
    rin = values(ctx, "trim", [f"rin_code{k}" for k in range(16)])
    rin = np.array([rin[f"rin_code{k}"] for k in range(16)])
    if not np.all((rin > 10) & (rin < 500)):
        raise CharacteriseError(f"termination at 25 C out of range: {rin}")
    code = int(np.argmin(np.abs(rin - RIN_TARGET)))
    return {"trim_code": code, "rin_25c_ohm": rin}


# ---------------------------------------------------------------- 3. AC and noise per CTLE code

def frequency_grid():
    return F_STEP * np.arange(1, F_POINTS + 1)


def noise_grid():
    return frequency_grid()[::NOISE_EVERY]


def ac_codes(ctx, trim_code, codes, tag, with_rin=False):
    nl, chain = ctx.nl, ctx.chain
    ep = slicer_nets(nl, gen_lane.SLICERS[0])
    first = afe_levels(trim_code, codes[0])
    deck = afe_deck(ctx, f"AC and noise, CTLE codes {codes[0]} to {codes[-1]}", first)
    folder = ctx.work / f"ac_{tag}"
    fe = [f"xafe.{n}" for n in chain.fe_out]
    c2 = [f"xafe.{n}" for n in chain.ctle2_out]
    # ngspice 45 aborts a noise analysis under KLU
    deck += (".csparam vdd_value={vdd}\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"option numdgt=9\noption sparse\n{NO_FIRST_NEWTON}")
    if with_rin:
        deck += (f"ac lin 1 {F_TRIM:g} {F_TRIM:g}\nlet rin_ohm = real({ZIN}) / 2\n"
                 f"print rin_ohm >> {values_path(ctx, f'ac_{tag}')}\ndestroy all\n")
    old = first
    lin = f"lin {F_POINTS} {F_STEP:g} {F_STEP * F_POINTS:g}"
    noise_lin = f"lin {len(noise_grid())} {noise_grid()[0]:g} {noise_grid()[-1]:g}"
    for code in codes:
        new = afe_levels(trim_code, code)
        deck += alter_levels(old, new)
        old = new
        deck += (f"ac {lin}\n"
                 f"let zin = {ZIN}\n"
                 "let pad = v(rxp) - v(rxn)\n"
                 f"let fe = v({fe[0]}) - v({fe[1]})\n"
                 f"let c2 = v({c2[0]}) - v({c2[1]})\n"
                 "let sb = v(sbp) - v(sbn)\n"
                 f"let pre = v({ep['ofsp']}) - v({ep['ofsn']})\n"
                 f"wrdata {folder / f'ac{code}.dat'} zin pad fe c2 sb pre\n"
                 f"noise v(sbp, sbn) vsp {noise_lin}\n"
                 "setplot noise1\n"
                 f"wrdata {folder / f'noise{code}.dat'} onoise_spectrum\n"
                 "destroy all\n")
    deck += ".endc\n.end\n"
    run_deck(deck, folder, f"ac_{tag}")
    out = {"codes": {}}
    if with_rin:
        out["rin_ohm"] = values(ctx, f"ac_{tag}", ["rin_ohm"])["rin_ohm"]
    for code in codes:
        out["codes"][code] = (read_complex(folder / f"ac{code}.dat"),
                              read_real(folder / f"noise{code}.dat"))
    return out


def read_complex(path):
    """wrdata of complex vectors (one scale): frequency, then real and imaginary of each
    vector, its name written over both columns."""
    with open(path) as f:
        names = f.readline().split()[1::2]
    d = np.atleast_2d(np.loadtxt(path, skiprows=1))
    if d.shape[1] != 1 + 2 * len(names):
        raise CharacteriseError(f"{path}: {d.shape[1]} columns for {len(names)} complex vectors")
    out = {n: d[:, 1 + 2 * i] + 1j * d[:, 2 + 2 * i] for i, n in enumerate(names)}
    out["frequency"] = d[:, 0]
    return out


def read_real(path):
    return np.atleast_2d(np.loadtxt(path, skiprows=1))


# ---------------------------------------------------------------- 4. slicer thresholds (idacs)

THRESHOLD_GROUPS = {"first": ("ofs", "h1"), "error": ("eth",)}
HOLD_OHM = 1e-3                  # threshold nodes held through this once the CM is known
SWEEP_V = 0.5                    # slicer input swept this far either side of zero
SWEEP_STEP = 1e-3
BIAS_NODES = {"line": "vb", "reference": "iref", "collector": "xbias.cref",
              "follower": "xbias.cf"}


def threshold_circuit(ctx, group):
    """The slicer of the group and the DACs on its threshold nodes (one use or another),
    as extracted cards; returns (slicer cards, DAC cards, slicer pins, code nets, uses)."""
    nl = ctx.nl
    which = {"first": gen_lane.SLICERS[0], "error": gen_lane.SLICERS[4]}[group]
    prefix_of = {"ofs": (f"o{gen_lane.SLICERS.index(which)}", gen_lane.OFS_BITS),
                 "h1": ("h1", gen_lane.H1_BITS), "eth": ("et", gen_lane.ETH_BITS)}
    uses = {u: prefix_of[u] for u in THRESHOLD_GROUPS[group]}
    pins = slicer_nets(nl, which)
    nets = {pins["ofsp"].removeprefix("d_"), pins["ofsn"].removeprefix("d_")}
    slicer, dacs = [], []
    for card in nl.lane["rx_dfe"]["cards"]:
        name, nodes, cell, _ = element(card)
        if cell == "slicer" and nets & set(nodes):
            slicer.append(name)
        if (cell or "").startswith("idac") and nets & set(nodes) and any(
                n.startswith(u[0]) for n in nodes for u in uses.values()
                if n in gen_lane.DFE_CODES):
            dacs.append(name)
    if len(slicer) != 1 or len(dacs) != len(uses):
        raise CharacteriseError(f"thresholds_{group}: slicer {slicer}, DACs {dacs}")
    ports = {p: p for p in nl.ports("rx_dfe") if supply_net(p) is None}
    slicer_cards = extract(nl, "rx_dfe", slicer, ports, "d_")
    dac_cards = extract(nl, "rx_dfe", dacs, ports, "d_")
    code_nets = sorted({n for n in re.findall(r"\S+", dac_cards) if n in set(gen_lane.DFE_CODES)})
    return slicer_cards, dac_cards, pins, code_nets, uses


def threshold_plan(uses, code_nets):
    """Codes per use: +-full scale, +-8 and 0, every other DAC's bits low."""
    plan = []
    for use, (prefix, bits) in uses.items():
        full = 8 * len([b for b in bits if b.startswith("u")]) + 7
        for code in (-full, -8, 0, 8, full):
            levels = {n: 0 for n in code_nets}
            levels.update(idac_levels(prefix, bits, code))
            plan.append((use, code, levels))
    return plan


def slicer_input(cm):
    return ("* slicer input: vin differential about the buffer's CM, 100 ohm a leg (bench)\n"
            f"Vcm in_cm 0 {cm:.5f}\nEip in_p in_cm vin 0 0.5\nEin in_n in_cm vin 0 -0.5\n"
            "Rip in_p sbp 100\nRin in_n sbn 100\n")


def preamp_currents(ctx, op, group, slicer_cards, pins):
    """The slicer alone at the corner: its threshold nodes' CM with the input at zero, then
    the differential current its preamp (and latch inputs) delivers into those nodes held at
    that CM, over the input sweep."""
    folder = ctx.work / f"thresholds_{group}"
    path = values_path(ctx, f"thresholds_{group}")
    p, n = pins["ofsp"], pins["ofsn"]
    deck = (f"* preamp current into held threshold nodes ({group} slicer)\n"
            + include(ctx.header, ctx.netlist) + rails_dc() + slicer_cards + static_clock()
            + slicer_input(op["cm_slicer_in_v"]) + "Vvin vin 0 0\n"
            + "* threshold nodes held at their own CM once it is known (bench)\n"
            + f"Rhold_p {p} hold_p 1e12\nVhold_p hold_p 0 0\n"
            + f"Rhold_n {n} hold_n 1e12\nVhold_n hold_n 0 0\n"
            + f".control\nlisting e\nset wr_singlescale\nset wr_vecnames\n{NO_FIRST_NEWTON}op\n"
            + f"let threshold_cm_v = (v({p}) + v({n})) / 2\nprint threshold_cm_v >> {path}\n"
            + "".join(f"let bias_{k} = v({v})\nprint bias_{k} >> {path}\n"
                      for k, v in BIAS_NODES.items())
            + "alter vhold_p dc = $&threshold_cm_v\nalter vhold_n dc = $&threshold_cm_v\n"
            + f"alter rhold_p = {HOLD_OHM:g}\nalter rhold_n = {HOLD_OHM:g}\n"
            + f"dc vvin {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP:g}\n"
            + "let delivered = i(vhold_p) - i(vhold_n)\n"
            + f"wrdata {folder / 'preamp.dat'} delivered\n.endc\n.end\n")
    log = run_deck(deck, folder, "preamp")
    listing_guard(log, f"thresholds_{group} preamp")
    found = values(ctx, f"thresholds_{group}",
                   ["threshold_cm_v"] + [f"bias_{k}" for k in BIAS_NODES])
    cm = found["threshold_cm_v"]
    bias = {v: found[f"bias_{k}"] for k, v in BIAS_NODES.items()}
    d = read_real(folder / "preamp.dat")
    vin, delivered = d[:, 0], d[:, 1]
    if len(vin) < 2 * SWEEP_V / SWEEP_STEP or not np.all(np.diff(delivered) > 0):
        raise CharacteriseError(f"thresholds_{group}: the preamp's current does not rise "
                                "monotonically with its input")
    return cm, bias, vin, delivered


def dac_currents(ctx, group, dac_cards, pins, code_nets, plan, cm, bias):
    """The DACs alone, their outputs held at the threshold nodes' CM: the differential
    current each code draws, one operating point a code."""
    part = f"thresholds_{group}"
    path = values_path(ctx, part)
    rest = {n: 0 for n in code_nets}
    deck = (f"* DAC currents into held threshold nodes ({group} slicer's DACs)\n"
            + include(ctx.header, ctx.netlist) + rails_dc() + dac_cards + code_sources(rest)
            + "* threshold nodes held at the slicer's CM (bench)\n"
            + f"Vdac_p {pins['ofsp']} 0 {cm:.5f}\nVdac_n {pins['ofsn']} 0 {cm:.5f}\n"
            + "* the bias line's nodes start where the slicer's deck found them: from other\n"
            + "* starting points ngspice can drive the reference into saturation and stop\n"
            + ".nodeset " + " ".join(f"v({k})={v:.5f}" for k, v in bias.items()) + "\n"
            + f".csparam vdd_value={{vdd}}\n.control\nlisting e\n{NO_FIRST_NEWTON}")
    old = rest
    for k, (*_, levels) in enumerate(plan):
        deck += alter_levels(old, levels)
        old = levels
        deck += f"op\nlet drawn{k} = i(vdac_n) - i(vdac_p)\nprint drawn{k} >> {path}\ndestroy all\n"
    deck += ".endc\n.end\n"
    log = run_deck(deck, ctx.work / part, "dac")
    listing_guard(log, f"{part} DAC")
    found = values(ctx, part, [f"drawn{k}" for k in range(len(plan))])
    return [found[f"drawn{k}"] for k in range(len(plan))]


def thresholds(ctx, op, group):
    """Trip points of one slicer with the DACs it carries: group 'first', the E+ slicer
    (offset and h1 DACs); group 'error', the error slicer (error threshold DAC). The trip
    point at a code is the slicer input at which the preamp delivers into its threshold
    nodes, held at their CM, the differential current the DACs draw from them at that code
    (slicer and DACs each solved alone: their joint operating point is not found at fast).
    The other DACs on a node stay out: at rest one adds only its keep-alive current."""
    slicer_cards, dac_cards, pins, code_nets, uses = threshold_circuit(ctx, group)
    plan = threshold_plan(uses, code_nets)
    cm, bias, vin, delivered = preamp_currents(ctx, op, group, slicer_cards, pins)
    drawn = dac_currents(ctx, group, dac_cards, pins, code_nets, plan, cm, bias)
    trips = {}
    for (use, code, _), current in zip(plan, drawn):
        if not delivered[0] < current < delivered[-1]:
            raise CharacteriseError(f"{use} code {code}: {current * 1e6:.1f} uA is beyond the "
                                    f"preamp's range at +-{SWEEP_V * 1e3:.0f} mV")
        trips.setdefault(use, {})[code] = float(np.interp(current, delivered, vin)) * 1e3
    out = {}
    for use, t in trips.items():
        full = max(t)
        lsb = np.polyfit([-8, 0, 8], [t[-8], t[0], t[8]], 1)[0]
        out[f"lsb_{use}_mv"] = float(lsb)
        out[f"{use}_full_mv"] = float((t[full] - t[-full]) / 2)
        out[f"{use}_zero_mv"] = float(t[0])
        if not 0.05 < lsb < 20:
            raise CharacteriseError(f"lsb_{use}_mv = {lsb:.3g}: out of range or of the wrong sign")
        if abs(t[full] - t[-full]) < 8 * lsb:
            raise CharacteriseError(f"{use}: the full-scale trip points do not separate: {t}")

    return out


# ---------------------------------------------------------------- slicer preamp noise

def slicer_noise(ctx, op):
    """Input-referred noise spectrum (V/sqrt(Hz)) of the E+ slicer's preamp, from a .noise
    run of the slicer alone at the corner, its output at the threshold nodes. The source
    legs are G elements across their own nodes (100 ohm without thermal noise): the
    buffer's noise is in the front end's spectrum already."""
    slicer_cards, _, pins, _, _ = threshold_circuit(ctx, "first")
    folder = ctx.work / "slicer_noise"
    lin = f"lin {F_POINTS} {F_STEP:g} {F_STEP * F_POINTS:g}"
    cm = op["cm_slicer_in_v"]
    deck = ("* slicer preamp noise (E+ slicer alone)\n"
            + include(ctx.header, ctx.netlist) + rails_dc() + slicer_cards + static_clock()
            + "* slicer input: vin differential about the buffer's CM, 100 ohm noiseless a leg\n"
            + f"Vcm in_cm 0 {cm:.5f}\nEip in_p in_cm vin 0 0.5\nEin in_n in_cm vin 0 -0.5\n"
            + "Gip in_p sbp in_p sbp 0.01\nGin in_n sbn in_n sbn 0.01\n"
            + "Vvin vin 0 dc 0 ac 1\n"
            + ".control\nlisting e\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            + f"option sparse\n{NO_FIRST_NEWTON}"
            + f"noise v({pins['ofsp']}, {pins['ofsn']}) vvin {lin}\nsetplot noise1\n"
            + f"wrdata {folder / 'noise.dat'} inoise_spectrum onoise_spectrum\n.endc\n.end\n")
    log = run_deck(deck, folder, "slicer_noise")
    listing_guard(log, "slicer_noise")
    d = read_real(folder / "noise.dat")
    f, s_in, s_out = d[:, 0], d[:, 1], d[:, 2]
    if len(f) != F_POINTS or np.max(np.abs(f - frequency_grid()) / frequency_grid()) > 1e-6:
        raise CharacteriseError("slicer_noise: the noise grid differs from the stated one")
    if not np.all(np.isfinite(s_in) & (s_in > 0) & (s_out > 0)):
        raise CharacteriseError("slicer_noise: spectrum not finite and positive")
    return {"psd_v2_hz": s_in ** 2, "gain": s_out[0] / s_in[0]}


# ---------------------------------------------------------------- 5. timing

def timing_deck(ctx, op, title, points, tstop, skew, max_step=MAX_STEP):
    """Power-up from zero; the bench clock into the clock receiver and both CK8 buffers with
    their wires (rx_clk without its dividers, which load only the mux-latch branch's far
    end); a data waveform (points: time, volts differential) behind SOURCE_OHM a leg into
    the real CTLE2, which drives the real slicer buffer, the five slicers and both
    mux-latches."""
    nl, chain = ctx.nl, ctx.chain
    clock_path = [element(c)[0] for c in nl.instances("rx_clk")
                  if not element(c)[2].startswith("div2")]
    clk_nets = {p: p for p in nl.ports("rx_clk") if supply_net(p) is None}
    afe_keep = [chain.ctle2_name, chain.sb_name]
    afe_nets = {chain.sb_out[0]: "sbp", chain.sb_out[1]: "sbn"}
    text = (f"* {title}\n" + include(ctx.header, ctx.netlist) + rails_ramped()
            + sources.clock_netlist("ck8p", "ck8n", delay=T_CK + skew, name="ck")
            + f".ic v(ck_padp)={-op['cm_clock_in_v']:.4f} v(ck_padn)={-op['cm_clock_in_v']:.4f}\n"
            + extract(nl, "rx_clk", clock_path, clk_nets, "k_")
            + extract(nl, "rx_afe", afe_keep, afe_nets, "a_")
            + slicer_load(nl, with_mux=True)
            + code_sources({f: 0 for f in gen_lane.FORCE})
            + code_sources({f"a_{n}": 0 for n in chain.ctle2_codes}, supply="{vcc}")
            + sources.edge_filter("dat", points, "dat_v", DATA_EDGE)
            + f"Vdat_cm dat_cm 0 {ramp(format(op['cm_ctle1_out_v'], '.5f'))}\n"
            + "Edat_p dat_p dat_cm dat_v 0 0.5\nEdat_n dat_n dat_cm dat_v 0 -0.5\n"
            + f"Rdat_p dat_p a_{chain.ctle2_in[0]} {SOURCE_OHM:g}\n"
            + f"Rdat_n dat_n a_{chain.ctle2_in[1]} {SOURCE_OHM:g}\n")
    ep = slicer_nets(nl, gen_lane.SLICERS[0])
    save = ["v(ck8p)", "v(ck8n)", f"v({ep['ckp']})", f"v({ep['ckn']})", "v(sbp)", "v(sbn)",
            f"v({ep['outp']})", f"v({ep['outn']})"]
    text += (f".tran 0.5p {tstop:.5e} 0 {max_step:.3g} uic\n.control\nset wr_singlescale\n"
             f"set wr_vecnames\noption numdgt=7\nsave {' '.join(save)}\nrun\n"
             "wrdata {dat} " + " ".join(save) + "\n.endc\n.end\n")
    return text, save


def steps(levels, times):
    """PWL points: levels[0] from 0, levels[k+1] from times[k], 1 ps ramps."""
    pts = [(0.0, levels[0])]
    for t, a, b in zip(times, levels[:-1], levels[1:]):
        if a != b:
            pts += [(t - 0.5e-12, a), (t + 0.5e-12, b)]
    return pts


def crossings(t, v, rising=True):
    s = v > 0 if rising else v < 0
    i = np.nonzero(~s[:-1] & s[1:])[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def timing_run(ctx, op, tag, points, tstop, skew):
    folder = ctx.work / tag
    folder.mkdir(parents=True, exist_ok=True)
    steps = (MAX_STEP,) + RETRY_STEPS
    for step, retry in zip(steps, steps[1:] + (None,)):
        text, save = timing_deck(ctx, op, tag, points, tstop, skew, step)
        text = text.replace("{dat}", str(folder / f"{tag}.dat"))
        try:
            run_deck(text, folder, tag)
            break
        except CharacteriseError as e:
            if retry is None or "timestep too small" not in str(e).lower():
                raise
            say(f"{tag}: stopped on its time step at {step * 1e12:g} ps, again at "
                f"{retry * 1e12:g} ps")
    d = read_real(folder / f"{tag}.dat")
    cols = {name: d[:, i + 1] for i, name in enumerate(save)}
    t = d[:, 0]
    return (t, cols["v(ck8p)"] - cols["v(ck8n)"], cols[save[2]] - cols[save[3]],
            cols["v(sbp)"] - cols["v(sbn)"], cols[save[6]] - cols[save[7]])


def edges_nominal(n):
    first = sources.clock_first_rise(T_CK)
    return [first + (SETTLE_PERIODS + 2 * k) * PERIOD for k in range(n)]


def probe_pattern(edges, offsets):
    """Each probe: data low, up at its pin edge + offset, down at edge + 3/4 period; the E+
    slicer decides 1 at that edge only if its input crossed zero before its decision."""
    levels, times = [-DATA_SWING], []
    for te, off in zip(edges, offsets):
        times += [te + off, te + 0.75 * PERIOD]
        levels += [DATA_SWING, -DATA_SWING]
    return levels, times


def read_probes(wave, edges, offsets, tag):
    t, pin, cks, vin, q = wave
    pin_up, cks_up, vin_up = crossings(t, pin), crossings(t, cks), crossings(t, vin)
    out = []
    for te, off in zip(edges, offsets):
        after = vin_up[vin_up > te + off - 20e-12]
        slicer_edge = cks_up[cks_up > te]
        pins = pin_up[np.abs(pin_up - te) < PERIOD / 2]
        if not len(after) or not len(slicer_edge) or not len(pins):
            raise CharacteriseError(f"{tag}: a probe at {off * 1e12:.0f} ps found no crossing")
        decided = np.interp(slicer_edge[0] + 0.6 * PERIOD, t, q) > 0
        out.append({"offset": off, "cross": after[0] - te, "pin": pins[0] - te,
                    "slicer_clock": slicer_edge[0] - te, "decided": bool(decided)})
    return out


def scan_text(probes):
    pts = sorted(probes, key=lambda p: p["cross"])
    return ", ".join(f"{p['cross'] * 1e12:.1f}:{int(p['decided'])}" for p in pts)


def agreed(probes):
    """+1 when every probe decided 1 (the boundary lies later), -1 when every probe decided 0
    (it lies earlier), 0 when the scan holds both decisions."""
    if all(p["decided"] for p in probes):
        return 1
    if not any(p["decided"] for p in probes):
        return -1
    return 0


def boundary(probes):
    """(wrong-side probes, crossing instant that best splits ones from zeros, source offset)."""
    pts = sorted(probes, key=lambda p: p["cross"])
    if agreed(pts):
        raise CharacteriseError(f"decision scan found no boundary: {scan_text(pts)}")
    best = None
    for i in range(1, len(pts)):
        wrong = sum(not p["decided"] for p in pts[:i]) + sum(p["decided"] for p in pts[i:])
        if best is None or wrong < best[0]:
            best = (wrong, 0.5 * (pts[i - 1]["cross"] + pts[i]["cross"]),
                    0.5 * (pts[i - 1]["offset"] + pts[i]["offset"]))
    return best


def probe_run(ctx, op, tag, offsets, skew):
    edges = edges_nominal(len(offsets))
    levels, times = probe_pattern(edges, offsets)
    wave = timing_run(ctx, op, tag, steps(levels, times), edges[-1] + 1.5 * PERIOD, skew)
    return read_probes(wave, edges, offsets, tag)


def extend(ctx, op, tag, probes, next_offsets, skew):
    """Further probe runs while every probe so far agrees, each placed by next_offsets(side,
    probes) beyond the probes on the side where the boundary must lie. After EXTENSIONS runs,
    or with no room left, the scan fails as before: a slicer that never decides 1 (or 0)
    still stops the characterisation."""
    for k in range(1, EXTENSIONS + 1):
        side = agreed(probes)
        if not side:
            break
        offsets = next_offsets(side, probes)
        if len(offsets) < 3:
            break
        say(f"{tag}: every probe decided {int(side > 0)}, scan {k} moved "
            f"{'later' if side > 0 else 'earlier'} "
            f"({offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps)")
        probes = probes + probe_run(ctx, op, f"{tag}_{k}", offsets, skew)
    return probes


def decision_coarse(ctx, op, skew=0.0):
    """Probes 10 ps apart: where the E+ slicer's decision lies, and the data path's delay."""
    probes = probe_run(ctx, op, "decision_coarse", COARSE, skew)

    # data must rise three edges after the previous probe's fall and stay up for two
    low, high = -1.25 * PERIOD + 3 * DATA_EDGE, 0.75 * PERIOD - 2 * DATA_EDGE
    step = COARSE[1] - COARSE[0]

    def moved(side, probes):
        edge = (max if side > 0 else min)(p["offset"] for p in probes)
        offsets = [edge + side * (j + 1) * step for j in range(len(COARSE))]
        return sorted(o for o in offsets if low <= o <= high)

    probes = extend(ctx, op, "decision_coarse", probes, moved, skew)
    wrong, cross, offset = boundary(probes)
    delay = float(np.median([p["cross"] - p["offset"] for p in probes]))
    return {"probes": probes, "cross": cross, "offset": offset, "path": delay, "wrong": wrong}


def sensitivity_pattern(edges, lead):
    """Alternating data, each level held from half a period before an E decision to half a
    period after it, SENS_GROUP decisions an amplitude, amplitudes falling."""
    levels, times, signs = [0.0], [], []
    for k, te in enumerate(edges):
        amp = SENS_AMPS_MV[k // SENS_GROUP] * 1e-3
        signs.append(1 if k % 2 == 0 else -1)
        levels.append(signs[-1] * amp)
        times.append(te + lead)
    return levels, times, signs


def read_sensitivity(wave, edges, signs, cross):
    """A group resolves when every decision but its first (which follows a larger input)
    reaches half the full swing with the right sign one UI after the slicer's clock edge."""
    t, pin, cks, vin, q = wave
    cks_up = crossings(t, cks)
    q_cross = np.sort(np.concatenate([crossings(t, q), crossings(t, q, rising=False)]))
    results = []
    for te, sign in zip(edges, signs):
        if not np.any(cks_up > te):
            raise CharacteriseError("sensitivity run: the slicer clock stopped")
        slicer_edge = cks_up[cks_up > te][0]
        after = q_cross[(q_cross > slicer_edge) & (q_cross < slicer_edge + PERIOD)]
        results.append({"v": np.interp(te + cross, t, vin), "sign": sign,
                        "out": np.interp(slicer_edge + UI, t, q),
                        "tcq": (after[0] - slicer_edge) if len(after) else None})
    largest = results[1:SENS_GROUP]
    swing = float(np.median([abs(r["out"]) for r in largest]))
    if swing < 0.05 or any(r["tcq"] is None for r in largest):
        raise CharacteriseError(f"the slicer missed the largest inputs (swing {swing:.3f} V)")
    sens = None
    for g in range(len(SENS_AMPS_MV)):
        group = results[g * SENS_GROUP + 1:(g + 1) * SENS_GROUP]
        if not all(r["out"] * r["sign"] >= 0.5 * swing and r["v"] * r["sign"] > 0 for r in group):
            break
        sens = float(np.mean([abs(r["v"]) for r in group])) * 1e3
    if sens is None:
        raise CharacteriseError("the slicer missed even the largest input group")
    return {"slicer_sens_mv": sens, "slicer_sens_floor": int(sens < SENS_AMPS_MV[-1] * 1.5),
            "clk_to_q_ps": float(np.mean([r["tcq"] for r in largest])) * 1e12,
            "slicer_swing_v": swing}


def decision_fine(ctx, op, coarse, skew=0.0):
    """One run: probes 1 ps apart around the coarse boundary (the CK8 pin to decision delay,
    R2), then the sensitivity sequence, placed by the coarse result. The boundary can sit a
    few ps off the coarse one (a decision depends on the probes before it), so a fine scan
    with one decision throughout moves by its own width, probes alone."""
    width = 2 * FINE_HALF + 1
    offsets = [coarse["offset"] + k * 1e-12 for k in range(-FINE_HALF, FINE_HALF + 1)]
    probe_edges = edges_nominal(len(offsets))
    first = probe_edges[-1] + 2 * PERIOD
    sens_edges = [first + k * PERIOD for k in range(SENS_GROUP * len(SENS_AMPS_MV))]
    levels, times = probe_pattern(probe_edges, offsets)
    lead = coarse["cross"] - coarse["path"] - PERIOD / 2
    s_levels, s_times, signs = sensitivity_pattern(sens_edges, lead)
    levels += s_levels[1:]
    times += s_times
    wave = timing_run(ctx, op, "decision_fine", steps(levels, times),
                      sens_edges[-1] + 1.5 * PERIOD, skew)
    probes = read_probes(wave, probe_edges, offsets, "decision_fine")

    def moved(side, probes):
        edge = (max if side > 0 else min)(p["offset"] for p in probes)
        return sorted(edge + side * (j + 1) * 1e-12 for j in range(width))

    probes = extend(ctx, op, "decision_fine", probes, moved, skew)
    wrong, cross, _ = boundary(probes)
    out = {"ck8_to_decision_ps": cross * 1e12, "decision_scan_wrong": wrong,
           **{f"decision_seed_{k}_ps": coarse[k] * 1e12 for k in ("offset", "cross", "path")},
           "ck8_pin_offset_ps": float(np.mean([p["pin"] for p in probes])) * 1e12,
           "slicer_clock_ps": float(np.mean([p["slicer_clock"] for p in probes])) * 1e12}
    out.update(read_sensitivity(wave, sens_edges, signs, cross))
    return out


# ---------------------------------------------------------------- the whole characterisation

class Context:
    def __init__(self, header, netlist, work, corner, vcc, vdd):
        self.header, self.netlist = Path(header), Path(netlist)
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.corner, self.vcc, self.vdd = corner, float(vcc), float(vdd)
        self.cleared = set()
        self.temp = header_value(header, r"^\s*\.temp\s+([-+0-9.eE]+)", "temperature")
        for name, given in (("vcc", self.vcc), ("vdd", self.vdd)):
            value = header_value(header, rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", name)
            if abs(value - given) > 1e-3:
                raise CharacteriseError(f"{name} = {given} given, the header sets {value}")
        self.nl = Netlists(netlist)
        self.chain = Chain(self.nl)
        ctle2 = self.nl.pins(self.nl.one("rx_afe", name=self.chain.ctle2_name))
        self.chain.ctle2_in = (ctle2["inp"], ctle2["inn"])


def schedule(tasks, jobs):
    """tasks: name -> (function(results), [names it needs]); runs each once its needs are
    done, at most `jobs` at a time. Returns name -> result and name -> seconds."""
    done, seconds, running = {}, {}, {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        while len(done) < len(tasks):
            for name, (fn, needs) in tasks.items():
                if name in done or name in running.values():
                    continue
                if all(n in done for n in needs) and len(running) < jobs:
                    say(f"{name} started")
                    start = time.time()
                    fut = pool.submit(fn, done)
                    fut.start = start
                    running[fut] = name
            if not running:
                raise CharacteriseError("characterisation tasks wait on each other")
            finished, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for fut in finished:
                name = running.pop(fut)
                done[name] = fut.result()
                seconds[name] = time.time() - fut.start
                say(f"{name} done in {seconds[name]:.1f} s")
    return done, seconds


def run(header, netlist, work, corner, vcc, vdd, jobs=2):
    """Characterise the blocks at the corner; every figure from ngspice through the
    corner's header and the cells' netlist. Returns the dict, also saved as
    work/blocks.npz (arrays) and work/blocks.json (scalars).

    f is 125 MHz to 64 GHz in 125 MHz steps (no DC point: the chain is DC coupled from the
    pad, so its first point stands for DC). zin_diff and h_fe are taken at CTLE code 0;
    h_ctle[code] also carries the front end's change with CTLE1's load, so that
    h_fe * h_ctle[code] * h_sb is the pad-to-slicer response at that code. sigma_noise_mv is
    the slicer-input noise integrated from 0 to the slicer preamp's -3 dB frequency
    (slicer_bw_ghz), the largest over the codes (per code in sigma_noise_mv_code); it
    leaves out the slicer's own preamp, whose input-referred noise over the same band is
    slicer_noise_mv (the model adds the two in quadrature).
    ck8_to_decision_ps runs from the CK8 pin's rising zero crossing as
    sources.clock_first_rise() states it (ck8_pin_offset_ps is the measured pin's
    difference from it) to the last instant at which the E slicer's input may cross zero
    and still be decided at that edge."""
    start = time.time()
    ctx = Context(header, netlist, work, corner, vcc, vdd)
    half = CODES // 2
    tasks = {
        "operating": (lambda r: operating(ctx), []),
        "trim": (lambda r: trim(ctx), []),
        "decision_coarse": (lambda r: decision_coarse(ctx, r["operating"]), ["operating"]),
        "thresholds_first": (lambda r: thresholds(ctx, r["operating"], "first"), ["operating"]),
        "thresholds_error": (lambda r: thresholds(ctx, r["operating"], "error"), ["operating"]),
        "slicer_noise": (lambda r: slicer_noise(ctx, r["operating"]), ["operating"]),
        "decision_fine": (lambda r: decision_fine(ctx, r["operating"], r["decision_coarse"]),
                          ["decision_coarse"]),
        "ac_low": (lambda r: ac_codes(ctx, r["trim"]["trim_code"], list(range(half)), "low",
                                      with_rin=True), ["trim"]),
        "ac_high": (lambda r: ac_codes(ctx, r["trim"]["trim_code"], list(range(half, CODES)),
                                       "high"), ["trim"]),
    }
    done, seconds = schedule(tasks, jobs)
    result = assemble(ctx, done)
    seconds["total"] = time.time() - start
    result["seconds"] = seconds
    save(ctx, result)
    say(f"all parts in {seconds['total']:.1f} s wall")
    return result


def assemble(ctx, done):
    f = frequency_grid()
    per_code = {}
    per_code.update(done["ac_low"]["codes"])
    per_code.update(done["ac_high"]["codes"])
    h_ctle = np.zeros((CODES, len(f)), complex)
    psd = np.zeros((CODES, len(f)))
    sigma = np.zeros(CODES)
    zin_code = np.zeros((CODES, len(f)), complex)
    zin = h_fe = h_sb = h_pre = None
    slicer_bw = None
    for code in range(CODES):
        ac, noise = per_code[code]
        freq = ac["frequency"]
        if len(freq) != len(f) or np.max(np.abs(freq - f) / f) > 1e-6:
            raise CharacteriseError(f"code {code}: AC grid differs from the stated one")
        z, pad, fe, c2, sb, pre = (ac[n] for n in ("zin", "pad", "fe", "c2", "sb", "pre"))
        if code == 0:
            zin, h_fe, h_sb, h_pre = z, fe / pad, sb / c2, pre / sb
            slicer_bw = bandwidth(f, h_pre)
        # CTLE1's code also moves the front end's response through its load (4 % at 16 GHz):
        # that part goes into h_ctle, so h_fe * h_ctle[code] * h_sb is the chain at the code
        h_ctle[code] = (c2 / fe) * (fe / pad) / h_fe
        zin_code[code] = z
        fn, s = noise[:, 0], noise[:, 1]
        if len(fn) != len(noise_grid()) or np.max(np.abs(fn - noise_grid()) / fn) > 1e-6:
            raise CharacteriseError(f"code {code}: noise grid differs from the stated one")
        if not np.all(np.isfinite(s)) or np.any(s <= 0):
            raise CharacteriseError(f"code {code}: noise spectrum not finite and positive")
        psd[code] = np.interp(f, fn, s ** 2)           # onoise_spectrum is in V/sqrt(Hz)
        sigma[code] = np.sqrt(integral(f, psd[code], slicer_bw)) * 1e3
    slicer_psd = done["slicer_noise"]["psd_v2_hz"]
    trim_code = done["trim"]["trim_code"]
    result = {
        "corner": ctx.corner, "vcc": ctx.vcc, "vdd": ctx.vdd, "temp": ctx.temp,
        "f": f, "trim_code": trim_code, "rin_ohm": float(done["ac_low"]["rin_ohm"]),
        "rin_25c_ohm": done["trim"]["rin_25c_ohm"],
        "zin_diff": zin, "zin_diff_code": zin_code, "h_fe": h_fe, "h_ctle": h_ctle,
        "h_sb": h_sb, "h_preamp": h_pre,
        "noise_psd_v2_hz": psd, "sigma_noise_mv_code": sigma,
        "sigma_noise_mv": float(sigma.max()), "slicer_bw_ghz": slicer_bw / 1e9,
        "slicer_noise_psd_v2_hz": slicer_psd,
        "slicer_noise_mv": float(np.sqrt(integral(f, slicer_psd, slicer_bw))) * 1e3,
        "slicer_noise_gain": float(done["slicer_noise"]["gain"]),
        "input_cm_v": done["operating"]["input_cm_v"],
    }
    result.update({k: v for k, v in done["operating"].items() if k != "input_cm_v"})
    result.update(done["thresholds_first"])
    result.update(done["thresholds_error"])
    result.update(done["decision_fine"])
    check_ranges(result)
    return result


def bandwidth(f, h):
    """-3 dB frequency of h against its value at the lowest frequency."""
    g = np.abs(h) / abs(h[0])
    below = np.nonzero(g < 1 / np.sqrt(2))[0]
    if not len(below):
        raise CharacteriseError("the slicer preamp has no -3 dB point below 64 GHz")
    k = below[0]
    return float(np.interp(1 / np.sqrt(2), [g[k], g[k - 1]], [f[k], f[k - 1]]))


def integral(f, psd, f_top):
    """Integral of psd from 0 (its lowest value held down to 0 Hz) to f_top."""
    inside = f <= f_top
    x = np.concatenate([[0.0], f[inside], [f_top]])
    y = np.concatenate([[psd[0]], psd[inside], [np.interp(f_top, f, psd)]])
    return float(np.trapezoid(y, x))


SANE = {"rin_ohm": (20, 200), "input_cm_v": (0.5, 3.0), "sigma_noise_mv": (0.01, 50),
        "slicer_noise_mv": (0.01, 50), "slicer_noise_gain": (0.1, 10),
        "slicer_sens_mv": (0.01, 60), "clk_to_q_ps": (1, 120),
        "ck8_to_decision_ps": (-PERIOD * 1e12, 200), "lsb_ofs_mv": (0.05, 20),
        "lsb_h1_mv": (0.05, 20), "lsb_eth_mv": (0.05, 20)}


def check_ranges(result):
    for key, (lo, hi) in SANE.items():
        if not lo < result[key] < hi:
            raise CharacteriseError(f"{key} = {result[key]:.4g} is outside {lo} .. {hi}")
    for key in ("h_fe", "h_sb"):
        g = abs(result[key][0])
        if not 0.1 < g < 10:
            raise CharacteriseError(f"|{key}| at {result['f'][0] / 1e6:.0f} MHz = {g:.3g}")
    g = np.abs(result["h_ctle"][:, 0])
    if not np.all((g > 0.05) & (g < 20)):
        raise CharacteriseError(f"|h_ctle| at the lowest frequency out of range: {g}")


def save(ctx, result):
    arrays = {k: v for k, v in result.items() if isinstance(v, np.ndarray)}
    scalars = {k: v for k, v in result.items() if not isinstance(v, np.ndarray)}
    np.savez(ctx.work / "blocks.npz", **arrays)
    with open(ctx.work / "blocks.json", "w") as f:
        json.dump(scalars, f, indent=1, default=float)


# ---------------------------------------------------------------- by hand, outside signoff

def local_inputs(corner, work):
    """The corner's header and the cells' netlist written into work (as benches/lane.py
    does outside signoff); returns (header, netlist, vcc, vdd)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    c = spicelib.corners()[corner]
    cells = "".join((ROOT / "cells" / f).read_text() + "\n"
                    for f in sorted(os.listdir(ROOT / "cells")) if f.endswith(".spice"))
    (work / "header.spice").write_text(spicelib.header(corner))
    (work / "cells.spice").write_text(cells)
    return work / "header.spice", work / "cells.spice", float(c["params"]["vcc"]), float(c["vdd"])


def main():
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    work = Path(a.work).resolve() if a.work else ROOT / "build/characterise" / a.corner
    header, netlist, vcc, vdd = local_inputs(a.corner, work)
    r = run(header, netlist, work, a.corner, vcc, vdd, a.jobs)
    for k, v in r.items():
        if not isinstance(v, (np.ndarray, dict)):
            print(f"{k} = {v}")


if __name__ == "__main__":
    try:
        main()
    except CharacteriseError as e:
        print(f"characterise failed: {e}", file=sys.stderr)
        sys.exit(1)
