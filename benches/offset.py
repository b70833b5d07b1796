"""Offset bench"""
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
import spicelib  # noqa: E402

# timing
T_RAMP = 300e-12
T_CK = 1.5e-9
PER = 125e-12
T0 = T_CK + 12.5e-12            # first rising crossing of the bench clock (25 ps edges)
GATE_E = 100e-12                # sample pulse after an E clock edge (E+, E-, error)
GATE_O = GATE_E + PER / 2       # O slicers decide on the falling edge
EDGE_TO_INPUT = 15e-12          # source edge to the slicer's decision (clock path)
BOUND = 75e-12                  # window boundaries, clear of both sample pulses
MAXWARNS = 2000000

# injection: 10 kohm into a net of about 124 ohm gives about 1.2 % of the leg voltage
R_INJ = 10e3
X_UNTRIM = 2.6                  # leg amplitude for about +-64 mV at the slicer
X_RESID = 0.75                  # leg amplitude for about +-18 mV
N_RAMP_U = 16                   # clocks for each untrimmed ramp, about 8 mV a clock
N_RAMP_R = 36                   # clocks for each residual ramp, about 1 mV a clock
N_PLAT = 2                      # clocks of each plateau
N_SET = 2                       # clocks to move to a ramp's start level
N_LEAD_TRIM = 8                 # clocks before the untrimmed ramps
N_LEAD_HOLD = 16                # clocks before the residual ramps

# the calibration sequence
STEPS = [16, 8, 4, 2, 1]
N_DEC = 32                      # decisions of the logic's majority
N_DEC_SIM = 32                  # decisions simulated a step: 6 changed two codes of sample 1
N_CODE_SETTLE = 2

# h1 and error DACs' output collectors (QP, QN at code 0), from an ac run of the idac
C_DAC_OUT = "2.5f"

SLICERS = ["ep", "em", "op", "om", "er"]       # offset DAC o0..o4 in lane/rx_dfe.spice
PHASE = {"ep": "e", "em": "e", "op": "o", "om": "o", "er": "e"}
CTLE_CODE = 8                                   # mid code, both stages


class BenchError(RuntimeError):
    pass


def ramp(v, t=T_RAMP):
    return f"PWL(0 0 {t:.4e} {v})"


def tk(k):
    """Window boundary k clocks after the first clock edge."""
    return T0 + k * PER + BOUND


def wrap(line, width=92):
    out, cur = [], ""
    for t in line.split():
        if cur and len(cur) + len(t) + 1 > width:
            out.append(cur)
            cur = "+"
        cur += (" " if cur else "") + t
    out.append(cur)
    return "\n".join(out) + "\n"


def ramp_program(k0, x, n_ramp):
    """Injection level (leg volts) from boundary k0: plateau at 0, move to -x, plateau,
    ramp to +x, plateau, ramp to -x, plateau, back to 0. Returns the PWL points and the
    boundaries (in clocks) of each segment."""
    seg = {}
    k = k0
    seg["zero"] = (k, k + N_PLAT)
    k += N_PLAT
    pts = [(tk(k), 0.0), (tk(k + N_SET), -x)]
    k += N_SET
    seg["lo"] = (k, k + N_PLAT)
    k += N_PLAT
    seg["up"] = (k, k + n_ramp)
    pts.append((tk(k), -x))
    k += n_ramp
    pts.append((tk(k), x))
    seg["hi"] = (k, k + N_PLAT)
    k += N_PLAT
    seg["down"] = (k, k + n_ramp)
    pts.append((tk(k), x))
    k += n_ramp
    pts.append((tk(k), -x))
    seg["lo2"] = (k, k + N_PLAT)
    k += N_PLAT
    pts += [(tk(k), -x), (tk(k + N_SET), 0.0)]
    k += N_SET
    return pts, seg, k


def schedule(n_dec):
    """Clock counts of the three transients."""
    trim = {}
    k = N_LEAD_TRIM
    pts_u, seg_u, k = ramp_program(k, X_UNTRIM, N_RAMP_U)
    trim["inj"], trim["seg"] = pts_u, seg_u
    sar = []
    for _ in STEPS:
        k += N_CODE_SETTLE
        sar.append((k, k + n_dec))
        k += n_dec
    trim["sar"], trim["end"] = sar, k + 2
    hold = {}
    k = N_LEAD_HOLD
    pts_r, seg_r, k = ramp_program(k, X_RESID, N_RAMP_R)
    hold["inj"], hold["seg"], hold["end"] = pts_r, seg_r, k + 2
    return trim, hold


def netlist(vcc, vdd):
    s = []
    s.append("* supplies and reference, ramped from 0 at power-up")
    s.append(f"Vcc vcc 0 {ramp(vcc)}")
    s.append(f"Vdd vdd 0 {ramp(vdd)}")
    s.append(f"Iref vcc iref {ramp('100u')}")
    s.append("Rref vcc iref 1Meg")
    s.append("Xbias iref vb vcc 0 bias")

    s.append("* logic drivers: 0 or VDD through 1 kohm (the gain is the bit)")
    code_nets = ["cal", "c0", "c1", "c2", "c3"]
    for i in range(5):
        code_nets += [f"o{i}{b}" for b in ["s", "u0", "u1", "u2", "b0", "b1", "b2"]]
    code_nets += ["fae", "fbe", "fao", "fbo"]
    init = {"cal": 1, "c3": (CTLE_CODE >> 3) & 1, "c2": (CTLE_CODE >> 2) & 1,
            "c1": (CTLE_CODE >> 1) & 1, "c0": CTLE_CODE & 1}
    for n in code_nets:
        s.append(f"Ec_{n} cd_{n} 0 vdd 0 {init.get(n, 0)}")
        s.append(f"Rc_{n} cd_{n} {n} 1k")

    s.append("* front-end stand-in at CTLE1's input: its output CM behind 150 ohm a leg")
    s.append(f"Vfe fecm 0 {ramp(1.95)}")
    s.append("Rfp fecm fep 150")
    s.append("Rfn fecm fen 150")
    s.append("Cw_fep fep 0 9f")
    s.append("Cw_fen fen 0 9f")

    s.append("* hv levels, one shifter a gate net as in rx_afe")
    for st in (1, 2):
        for b in range(4):
            s.append(f"Xls_c{b}_{st} c{b} c{b}h{st} vcc vdd 0 level_shift")
    s.append("Xls_cal cal calh vcc vdd 0 level_shift")

    s.append("* equaliser and slicer buffer")
    s.append("Xctle1 fep fen c1p c1n c0h1 c1h1 c2h1 c3h1 calh vb vcc 0 ctle_stage")
    s.append("Cw_c1p c1p 0 9f")
    s.append("Cw_c1n c1n 0 9f")
    s.append("Xctle2 c1p c1n c2p c2n c0h2 c1h2 c2h2 c3h2 0 vb vcc 0 ctle_stage")
    s.append("Cw_c2p c2p 0 9f")
    s.append("Cw_c2n c2n 0 9f")
    s.append("Xsbuf c2p c2n sbp sbn vb vcc 0 slicer_buffer")

    s.append("* bench injection at the slicer inputs: two sources through 10 kohm")
    s.append(f"Vinjcm injcm 0 {ramp(f'{vcc - 0.25:.4f}')}")
    s.append("Rinjp injp sbp 10k")
    s.append("Rinjn injn sbn 10k")

    s.append("* clock: bench source, 50 ohm a leg, DC at clk_rx's common mode")
    s.append(f"Vckcm ckcm 0 {ramp(f'{0.72 * vcc:.4f}')}")
    s.append(f"Vckp cksrcp ckcm PULSE(-0.3 0.3 {T_CK:.4e} 25p 25p 37.5p 125p)")
    s.append(f"Vckn cksrcn ckcm PULSE(0.3 -0.3 {T_CK:.4e} 25p 25p 37.5p 125p)")
    s.append("Rckp cksrcp ck8p 50")
    s.append("Rckn cksrcn ck8n 50")
    s.append("Xckrx ck8p ck8n ckhp ckhn vb vcc 0 clk_rx")
    s.append("Cw_ckhp ckhp 0 12f")
    s.append("Cw_ckhn ckhn 0 12f")
    s.append("Xbufa ckhp ckhn cksp cksn vb vcc 0 clk_buf")
    s.append("Xbufb ckhp ckhn ckmp ckmn vb vcc 0 clk_buf_m")
    s.append("Cw_cksp cksp 0 112.5f")
    s.append("Cw_cksn cksn 0 112.5f")
    s.append("Cw_ckmp ckmp 0 67.5f")
    s.append("Cw_ckmn ckmn 0 67.5f")
    s.append("Xdiv4 ckmp ckmn c4ip c4in c4qp c4qn vb vcc 0 div2")
    for n in ["c4ip", "c4in", "c4qp", "c4qn"]:
        s.append(f"Cw_{n} {n} 0 22.5f")

    s.append("* five slicers and their DACs, as rx_dfe")
    ck = {"e": "cksp cksn", "o": "cksn cksp"}
    for i, sl in enumerate(SLICERS):
        s.append(f"Xsl_{sl} sbp sbn {ck[PHASE[sl]]} q{sl}p q{sl}n ofp_{sl} ofn_{sl} vb vcc 0 slicer")
        s.append(f"Cw_ofp_{sl} ofp_{sl} 0 6f")
        s.append(f"Cw_ofn_{sl} ofn_{sl} 0 6f")
        s.append(f"Cw_q{sl}p q{sl}p 0 7.5f")
        s.append(f"Cw_q{sl}n q{sl}n 0 7.5f")
        cell, ilsb, _ = gen_lane.IDAC_USE["ofs"]
        s.append(wrap(f"Xdac_o{sl} ofp_{sl} ofn_{sl} o{i}s o{i}u0 o{i}u1 o{i}u2"
                      f" o{i}b0 o{i}b1 o{i}b2 vb vcc vdd 0 {cell} {ilsb}").rstrip("\n"))
    s.append("* h1 and error-threshold DACs at code 0 in calibration: their output collectors only")
    # At code 0 every unit goes to the dump node. Only the keep-alive sink reaches a
    # threshold node (ilsb/8, 0.55 uA in an op run, about 0.4 mV at the slicer input), a
    # constant that the trim takes out at 25 C. With the two DACs in, sample 1 at typical
    # gave the same trim codes and 0 C residuals within 0.55 mV (resolution 1.06 mV).
    for sl in SLICERS:
        s.append(f"Cw_dacp_{sl} ofp_{sl} 0 {C_DAC_OUT}")
        s.append(f"Cw_dacn_{sl} ofn_{sl} 0 {C_DAC_OUT}")

    s.append("* the slicers' loads: mux-latches (crossed selects) and the error retime")
    s.append("Xml_e qepp qepn qemp qemn dop don fae fbe ckmp ckmn dep den vb vcc vdd 0 mux_latch")
    s.append("Xml_o qopp qopn qomp qomn dep den fao fbo ckmn ckmp dop don vb vcc vdd 0 mux_latch")
    for n in ["dep", "den", "dop", "don"]:
        s.append(f"Cw_{n} {n} 0 30f")
    s.append("Cw_qerx qerp 0 1.5f")
    s.append("Xrt4 qerp qern c4ip c4in e4p e4n vb vcc 0 retime_ff")
    s.append("Cw_e4p e4p 0 9f")
    s.append("Cw_e4n e4n 0 9f")

    s.append("* bench probes: decisions and the slicer-input differential")
    for sl in SLICERS:
        s.append(f"Bq_{sl} q_{sl} 0 V=v(q{sl}p)-v(q{sl}n)")
    s.append("Bvd vd 0 V=v(sbp)-v(sbn)")
    s.append("* decision counters: a 1 mA gate pulse once a clock into 1 pF when the decision is 1")
    for ph, g in (("e", GATE_E), ("o", GATE_O)):
        s.append(f"Vg_{ph} g_{ph} 0 PULSE(0 1 {T0 + g - 10e-12:.5e} 5p 5p 10p 125p)")
        s.append(f"Bcr_{ph} 0 cr_{ph} I=1e-3*v(g_{ph})")
        s.append(f"Ccr_{ph} cr_{ph} 0 1p")
        s.append(f"Rcr_{ph} cr_{ph} 0 1e12")
    for sl in SLICERS:
        s.append(f"Bcn_{sl} 0 cn_{sl} I=1e-3*v(g_{PHASE[sl]})*(1+tanh(v(q_{sl})/0.02))/2")
        s.append(f"Ccn_{sl} cn_{sl} 0 1p")
        s.append(f"Rcn_{sl} cn_{sl} 0 1e12")
    return "\n".join(s) + "\n"


def pwl_inj(pts, sign):
    body = " ".join(f"{t:.5e} {sign * v:.4f}" for t, v in [(0.0, 0.0)] + pts)
    return body


def control(trim, hold, vdd):
    c = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
         "option numdgt=7"]
    save = "time vd " + " ".join(f"q_{sl}" for sl in SLICERS)

    def inj(prog):
        return [f"alter @Vinjp[pwl] = [ {pwl_inj(prog, 1)} ]",
                f"alter @Vinjn[pwl] = [ {pwl_inj(prog, -1)} ]"]

    # ---- 25 C: untrimmed ramps, then the calibration sequence
    c += ["echo phase trim", "option temp=25"]
    c += [f"let code_{sl} = 0" for sl in SLICERS]
    for a, b in trim["sar"]:
        c += [f"stop when time = {tk(k):.5e}" for k in (a, b - 1, b)]
    c.append(f"tran 0.5p {tk(trim['end']):.5e} 0 2p uic")
    for step, (a, b) in zip(STEPS, trim["sar"]):
        n_sim = b - a

        # counter readings at the window's start and before its last decision
        for tag in ("0", "1"):
            c.append("let nl = length(time) - 1")
            c.append(f"let r{tag}_e = v(cr_e)[nl]")
            c.append(f"let r{tag}_o = v(cr_o)[nl]")
            c += [f"let n{tag}_{sl} = v(cn_{sl})[nl]" for sl in SLICERS]
            c.append("resume")

        # the logic's majority: decisions not simulated repeat the last one
        c.append("let nl = length(time) - 1")
        for i, sl in enumerate(SLICERS):
            ph = PHASE[sl]
            c += [f"let f_{sl} = (v(cn_{sl})[nl] - n0_{sl}) / (v(cr_{ph})[nl] - r0_{ph})",
                  f"let l_{sl} = (v(cn_{sl})[nl] - n1_{sl}) / (v(cr_{ph})[nl] - r1_{ph})",
                  f"let ones_{sl} = {n_sim} * f_{sl} + {N_DEC - n_sim} * l_{sl}",
                  f"if ones_{sl} gt {N_DEC / 2}",
                  f"let code_{sl} = code_{sl} + {step}",
                  "else",
                  f"let code_{sl} = code_{sl} - {step}",
                  "end",
                  f"if code_{sl} gt 31", f"let code_{sl} = 31", "end",
                  f"if code_{sl} lt -31", f"let code_{sl} = -31", "end",
                  f"let dn = {n_sim} * f_{sl}",
                  f"echo sar {sl} step {step} simulated {n_sim} ones $&dn last $&l_{sl} "
                  f"majority $&ones_{sl} code $&code_{sl}",
                  f"let m = abs(code_{sl})",
                  "let u = floor(m / 8)",
                  "let b = m - 8 * u",
                  f"let g = code_{sl} gt 0", f"alter ec_o{i}s gain = $&g",
                  "let g = u gt 0", f"alter ec_o{i}u0 gain = $&g",
                  "let g = u gt 1", f"alter ec_o{i}u1 gain = $&g",
                  "let g = u gt 2", f"alter ec_o{i}u2 gain = $&g",
                  "let g = b - 2 * floor(b / 2)", f"alter ec_o{i}b0 gain = $&g",
                  "let g = floor(b / 2) - 2 * floor(b / 4)", f"alter ec_o{i}b1 gain = $&g",
                  "let g = floor(b / 4)", f"alter ec_o{i}b2 gain = $&g"]
        c.append("resume")
    c += [f"wrdata trim.dat {save}", "delete all"]
    c += [f"echo trim_code_{sl} = $&code_{sl}" for sl in SLICERS]

    # ---- 0 C and 100 C, codes held
    c += inj(hold["inj"])
    for name, temp in (("cold", 0), ("hot", 100)):
        c += [f"echo phase {name}", f"option temp={temp}",
              f"tran 0.5p {tk(hold['end']):.5e} 0 2p uic",
              f"wrdata {name}.dat {save}"]
    c += [".endc"]
    return "\n".join(c) + "\n"


def deck(hdr, vcc, vdd, n_dec):
    trim, hold = schedule(n_dec)
    text = ["offset bench: slicer trim at 25 C, residual at 0 and 100 C", hdr,
            netlist(vcc, vdd),
            "* injection program of the first transient (the later ones are altered in)",
            wrap(f"Vinjp injp injcm PWL({pwl_inj(trim['inj'], 1)})").rstrip("\n"),
            wrap(f"Vinjn injn injcm PWL({pwl_inj(trim['inj'], -1)})").rstrip("\n"),
            f".options warn=1 maxwarns={MAXWARNS}",
            control(trim, hold, vdd), ".end"]
    return "\n".join(text) + "\n", trim, hold


def read(path):
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    with open(path) as f:
        names = f.readline().split()
    w = np.loadtxt(path, skiprows=1)
    return {n.lower(): w[:, i] for i, n in enumerate(names)}


def plateau(d, seg):
    a, b = tk(seg[0]), tk(seg[1])
    m = (d["time"] >= a) & (d["time"] <= b)
    return np.trapezoid(d["vd"][m], d["time"][m]) / (d["time"][m][-1] - d["time"][m][0])


def thresholds(d, seg, sl, label, outside):
    """Input-referred threshold of one slicer from the up and down ramps of a program:
    (mean, spread, resolution), all in volts at the slicer input. A ramp with no change of
    decision counts in outside[0] and gives its end as the threshold (a bound)."""
    t, q = d["time"], d[f"q_{sl}"]
    off = GATE_E if PHASE[sl] == "e" else GATE_O
    dec_off = EDGE_TO_INPUT + (0.0 if PHASE[sl] == "e" else PER / 2)
    vd0 = plateau(d, seg["zero"])
    lo, hi, lo2 = plateau(d, seg["lo"]), plateau(d, seg["hi"]), plateau(d, seg["lo2"])
    out = []
    for ramp_name, a_lv, b_lv in (("up", lo, hi), ("down", hi, lo2)):
        k0, k1 = seg[ramp_name]
        ks = np.arange(k0, k1 + 1)
        ts = T0 + ks * PER + off + 10e-12
        dec = np.interp(ts, t, q) > 0
        want = ramp_name == "up"
        idx = np.nonzero(dec == want)[0]
        if dec[0] == want or len(idx) == 0:
            # threshold outside the ramp: its end is a bound, printed as such
            print(f"{label} {sl}: no change of decision on the {ramp_name} ramp; "
                  f"the threshold is beyond its {'start' if dec[0] == want else 'end'}")
            out.append(a_lv if dec[0] == want else b_lv)
            outside[0] += 1
            continue
        # sample k holds the decision of edge k; the threshold lies between the inputs of
        # the last decision before the change and the first after it
        kd = ks[idx[0]] - 0.5
        td = T0 + kd * PER + dec_off
        frac = (td - tk(k0)) / (tk(k1) - tk(k0))
        out.append(a_lv + (b_lv - a_lv) * frac)
    step = abs(hi - lo) / (seg["up"][1] - seg["up"][0])
    return (out[0] + out[1]) / 2 - vd0, out[0] - out[1], step


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    ap.add_argument("--decisions", type=int, default=N_DEC_SIM,
                    help=f"decisions simulated a step ({N_DEC} simulates all of the logic's)")
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        hdr = Path(os.environ["SIGNOFF_HEADER"]).read_text() + "\n" + \
            Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        hdr = spicelib.header(a.corner) + spicelib.cell_includes()
        work = ROOT / "build/offset" / a.corner
    c = spicelib.corners()[a.corner]
    vcc = float(os.environ.get("SIGNOFF_VCC", c["params"]["vcc"]))
    vdd = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
    if not re.search(r"\.param\s+vcc\s*=", hdr):
        hdr += f"\n.param vcc={vcc}\n"
    work.mkdir(parents=True, exist_ok=True)

    print(f"offset bench at {a.corner}: trim at 25 C, residual at 0 and 100 C", flush=True)
    text, trim, hold = deck(hdr, vcc, vdd, a.decisions)
    # ngspice 45 detaches a node named like a parameter on an instance of over 100 nodes
    for line in text.replace("\n+", " ").splitlines():
        if line[:1] in "Xx" and len(line.split()) > 102:
            raise BenchError(f"an instance has more than 100 nodes: {line[:40]}")
    try:
        log = spicelib.run(text, work, "offset", timeout=3 * 3600)
    except RuntimeError as e:
        raise BenchError(str(e))

    fig = {}
    codes = {m.group(1): int(round(float(m.group(2)))) for m in
             re.finditer(r"^trim_code_(\w+) = ([-0-9.eE+]+)", log, re.M)}
    if sorted(codes) != sorted(SLICERS):
        raise BenchError("the calibration sequence did not finish for every slicer")
    for line in re.findall(r"^sar .*$", log, re.M):
        print(line)

    d = read(work / "trim.dat")
    untrim, hyst, res_step, outside = {}, [], [], [0]
    for sl in SLICERS:
        v, h, st = thresholds(d, trim["seg"], sl, "untrimmed", outside)
        untrim[sl] = v
    resid = {}
    for name in ("cold", "hot"):
        d = read(work / f"{name}.dat")
        resid[name] = {}
        for sl in SLICERS:
            v, h, st = thresholds(d, hold["seg"], sl, name, outside)
            resid[name][sl] = v
            hyst.append(abs(h))
            res_step.append(st)

    # SOA warnings with the clock running (every transient), and during power-up
    warn_t = [float(m.group(1)) for m in
              re.finditer(r"Time:\s*([-+0-9.eE]+)\s*\|V\w+\|=\S+\s+has exceeded", log)]
    n_warn = len(re.findall(r"has exceeded", log))
    if n_warn != len(warn_t):
        raise BenchError("an SOA warning line could not be read")
    if n_warn >= MAXWARNS:
        raise BenchError("ngspice's warning cap was reached")
    devices = sorted(set(re.findall(r"Instance:\s*(\S+)\s+Model:\s*\S+\s+Time:\s*[-+0-9.eE]+\s*"
                                    r"\|V\w+\|=\S+\s+has exceeded", log)))

    fig["residual_cold_mv"] = 1e3 * max(abs(v) for v in resid["cold"].values())
    fig["residual_hot_mv"] = 1e3 * max(abs(v) for v in resid["hot"].values())
    fig["untrimmed_offset_mv"] = 1e3 * max(abs(v) for v in untrim.values())
    for sl in SLICERS:
        fig[f"trim_code_{sl}"] = codes[sl]
        fig[f"untrimmed_{sl}_mv"] = 1e3 * untrim[sl]
        fig[f"residual_cold_{sl}_mv"] = 1e3 * resid["cold"][sl]
        fig[f"residual_hot_{sl}_mv"] = 1e3 * resid["hot"][sl]
    fig["hysteresis_mv"] = 1e3 * max(hyst)
    fig["resolution_mv"] = 1e3 * max(res_step)
    fig["searches_out_of_range"] = outside[0]
    fig["soa_warnings"] = sum(1 for x in warn_t if x >= T_CK)
    fig["soa_powerup_warnings"] = sum(1 for x in warn_t if x < T_CK)
    for k, v in fig.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    if devices:
        print("SOA warnings from: " + " ".join(devices[:20]))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"offset bench failed: {e}", file=sys.stderr)
        sys.exit(1)
