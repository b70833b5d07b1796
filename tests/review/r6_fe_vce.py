#!/usr/bin/env python3
"""R6 front-end Vce"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib  # noqa: E402

UI = 62.5e-12
EDGE = 30e-12
AMP = 0.4          # open-circuit volts per leg: +-0.4 V -> +-0.2 V at a matched pad
NBITS = 127
VCE_MAX = 1.6
VBC_SAT = 0.4

# (name, collector, base, emitter) inside the FE instance XFE of the deck below
HBTS = [
    ("Q1p", "xfe.c1", "corep", "xfe.e1p"), ("Q1n", "xfe.c1", "coren", "xfe.e1n"),
    ("Qt1p", "xfe.e1p", "vb", "xfe.et1p"), ("Qt1n", "xfe.e1n", "vb", "xfe.et1n"),
    ("Q2p", "xfe.c2p", "xfe.e1p", "xfe.e2p"), ("Q2n", "xfe.c2n", "xfe.e1n", "xfe.e2n"),
    ("Q3p", "fon", "xfe.vcas", "xfe.c2p"), ("Q3n", "fop", "xfe.vcas", "xfe.c2n"),
    ("Qda", "xfe.vcas", "xfe.vcas", "xfe.cda"), ("Qdb", "xfe.cda", "xfe.cda", "xfe.cdb"),
]


def prbs7(n, seed=0x7F):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def pwl(bits, sign):
    pts, t, v = ["0 0", f"{0.2e-9:.4e} 0"], 0.2e-9, 0.0
    for b in bits:
        nv = sign * (AMP if b else -AMP)
        if nv != v:
            pts.append(f"{t + EDGE:.4e} {nv}")
            v = nv
        t += UI
        pts.append(f"{t:.4e} {v}")
    pts.append(f"{t + 1e-9:.4e} {v}")
    return " ".join(pts), t


def trim_code(corner):
    deck = (ROOT / "benches/term.sp").read_text()
    title, _, body = deck.partition("\n")
    log = spicelib.run(title + "\n" + spicelib.header(corner) + spicelib.cell_includes() + body,
                       ROOT / "build/frontend/r6" / corner / "term", "term")
    m = spicelib.measures(log)
    if "trim_code" not in m:
        raise RuntimeError("term.sp printed no trim_code")
    return int(m["trim_code"])


def deck(code, corner):
    bits = prbs7(NBITS)
    wp, tend = pwl(bits, +1)
    wn, _ = pwl(bits, -1)
    b = [(code >> k) & 1 for k in range(4)]
    lines = [f"r6_fe_vce {corner}", spicelib.header(corner), spicelib.cell_includes(), f"""
.option warn=1
Vccfe vccfe 0 {{vcc}}
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
Iref vcc iref 100u
Rref vcc iref 1meg
XB iref vb vcc 0 bias
Va0 a0s 0 {{vdd*{b[0]}}}
Va1 a1s 0 {{vdd*{b[1]}}}
Va2 a2s 0 {{vdd*{b[2]}}}
Va3 a3s 0 {{vdd*{b[3]}}}
Ra0 a0s a0 1k
Ra1 a1s a1 1k
Ra2 a2s a2 1k
Ra3 a3s a3 1k
XL0 a0 t0 vcc vdd 0 level_shift
XL1 a1 t1 vcc vdd 0 level_shift
XL2 a2 t2 vcc vdd 0 level_shift
XL3 a3 t3 vcc vdd 0 level_shift
Vc3 c3s 0 {{vdd}}
Rc3 c3s ca3 1k
XLc3 ca3 c3 vcc vdd 0 level_shift
Vlo los 0 0
Rlo los alo 1k
XLlo alo lo vcc vdd 0 level_shift
Vsp sp 0 pwl({wp})
Vsn sn 0 pwl({wn})
Rsp sp spc 50
Rsn sn snc 50
Csp spc padp 100n
Csn snc padn 100n
XPp padp corep vcc 0 esd_pad
XPn padn coren vcc 0 esd_pad
XFE corep coren fop fon t0 t1 t2 t3 vb vccfe 0 fe_darlington
Cw_fop fop 0 15f
Cw_fon fon 0 15f
XC1 fop fon c1p c1n lo lo lo c3 lo vb vcc 0 ctle_stage
Cw_c1p c1p 0 15f
Cw_c1n c1n 0 15f
XC2 c1p c1n c2p c2n lo lo lo c3 lo vb vcc 0 ctle_stage
.tran 1p {tend + 0.2e-9:.4e} 0 2p
.control
run
let vpadd = v(padp)-v(padn)
meas tran pad_vppd_max max vpadd from=1n
meas tran pad_vppd_min min vpadd from=1n
"""]
    for name, c, bb, e in HBTS:
        lines.append(f"let vce_{name} = v({c})-v({e})")
        lines.append(f"let vbc_{name} = v({bb})-v({c})")
        lines.append(f"meas tran vcemax_{name} max vce_{name} from=1n")
        lines.append(f"meas tran vcemin_{name} min vce_{name} from=1n")
        lines.append(f"meas tran vbcmax_{name} max vbc_{name} from=1n")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def run(corner):
    code = trim_code(corner)
    log = spicelib.run(deck(code, corner), ROOT / "build/frontend/r6" / corner / "tran", "r6")
    m = spicelib.measures(log)
    soa = [ln for ln in log.splitlines() if "exceeded" in ln and "xfe." in ln.lower()]
    out = {}
    for name, *_ in HBTS:
        for k in ("vcemax", "vcemin", "vbcmax"):
            key = f"{k}_{name}".lower()
            if key not in m:
                raise RuntimeError(f"measure {key} missing at {corner}")
            out[(k, name)] = m[key]
    for k in ("pad_vppd_max", "pad_vppd_min"):
        if k not in m:
            raise RuntimeError(f"measure {k} missing at {corner}")
    return code, out, len(soa), m["pad_vppd_max"] - m["pad_vppd_min"]


def main():
    code_f, fast, soa_f, vpp_f = run("fast")
    code_s, cold, soa_s, vpp_s = run("slow_cold")
    vmax, dmax = max((fast[("vcemax", n)], n) for n, *_ in HBTS)
    vmin, dmin = min((cold[("vcemin", n)], n) for n, *_ in HBTS)
    bmax, dbc = max((cold[("vbcmax", n)], n) for n, *_ in HBTS)
    print("deck: tests/review/r6_fe_vce.py (schematic, transistors), PRBS7 16 Gb/s, "
          f"{NBITS} bits, 800 mVppd at matched pads")
    print(f"figure fe_trim_code_fast = {code_f}")
    print(f"figure fe_trim_code_slow_cold = {code_s}")
    print(f"figure fe_pad_vppd_fast = {vpp_f:.4f}")
    print(f"figure fe_pad_vppd_slow_cold = {vpp_s:.4f}")
    for n, *_ in HBTS:
        print(f"figure fe_vce_max_fast_{n}_v = {fast[('vcemax', n)]:.4f}")
    for n, *_ in HBTS:
        print(f"figure fe_vce_min_slow_cold_{n}_v = {cold[('vcemin', n)]:.4f}")
        print(f"figure fe_vbc_max_slow_cold_{n}_v = {cold[('vbcmax', n)]:.4f}")
    print(f"figure fe_vce_max_fast_v = {vmax:.4f}")
    print(f"device fe_vce_max_fast_v: {dmax}")
    print(f"figure fe_vce_min_slow_cold_v = {vmin:.4f}")
    print(f"device fe_vce_min_slow_cold_v: {dmin}")
    print(f"figure fe_vbc_max_slow_cold_v = {bmax:.4f}")
    print(f"device fe_vbc_max_slow_cold_v: {dbc}")
    print(f"figure fe_soa_warnings_fast = {soa_f}")
    print(f"figure fe_soa_warnings_slow_cold = {soa_s}")
    miss = []
    if vmax > VCE_MAX:
        miss.append(f"Vce {vmax:.3f} V on {dmax} at fast > {VCE_MAX} V")
    if bmax >= VBC_SAT:
        miss.append(f"Vbc {bmax:.3f} V on {dbc} at slow_cold >= {VBC_SAT} V (saturation)")
    if soa_f or soa_s:
        miss.append(f"{soa_f + soa_s} SOA warnings on FE devices")
    print("result: pass" if not miss else "result: miss " + "; ".join(miss))


if __name__ == "__main__":
    main()
