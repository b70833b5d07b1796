"""R1 DFE loop"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib  # noqa: E402

UI = 62.5e-12
H1CODE = 40            # u0..u4 on: 40 LSB of the h1 idac (ilsb 3.7 uA)
H1_V = 0.115           # nominal h1 at the slicer input for that code (40 x 2.9 mV)
A_V = 0.060            # main cursor: in-band samples sit at +-(H1 - A) = +-55 mV
PREAMBLE = [1, 1, 1, 1, 0, 0, 0, 0]
N_ALT = 24
N_PRBS = 48
# Where ngspice finds no operating point, its transient operating point (optran, as the dfe
# bench starts the loop) takes the supplies on at 0 with every source held at its value at
# time 0, for 9 ns at 10 ps steps; the data then start as from an operating point. Where
# that fails too, the deck starts from a supply ramp. The clock then starts at 1 ns and the
# data at 9 ns, after the h1 idacs' unit gate line has settled.
OPTRAN = "optran 0 0 0 10p 9n 0\n"
T_RAMP = 0.37e-9
T_CK_RAMP = 1e-9
T_DATA_RAMP = 9e-9
SETTLED_MV = 1.0
# largest time step, as the dfe bench's loop (its DE and DO cross within 1.7 ps of a 2 ps
# run's at slow, with the same decisions)
MAX_STEP = "3p"


def prbs7(n, seed=0x5A):
    """x^7 + x^6 + 1, fixed seed."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def bits():
    """Preamble, then 24 alternating bits (every sample inside the band), then 48 PRBS7
    bits (every transition inside the band, so the slicers' outputs and both selects
    change and the loop's critical path runs)."""
    return list(PREAMBLE) + [(k + 1) % 2 for k in range(N_ALT)] + prbs7(N_PRBS)


def pwl(samples, t_first, sign):
    """PWL of half the differential input per leg: value k held around t_first + k UI,
    15 ps transitions centred half a UI before and after."""
    out = [f"0 {sign * samples[0] / 2:.5g}"]
    for k in range(1, len(samples)):
        tc = t_first + (k - 0.5) * UI
        out.append(f"{(tc - 7.5e-12) * 1e12:.2f}p {sign * samples[k - 1] / 2:.5g}")
        out.append(f"{(tc + 7.5e-12) * 1e12:.2f}p {sign * samples[k] / 2:.5g}")
    lines, line = [], ""
    for tok in out:
        if len(line) + len(tok) > 84:
            lines.append(line)
            line = ""
        line += (" " if line else "") + tok
    lines.append(line)
    return "\n+ ".join(lines)


def h1_bits(code):
    u = [1 if code >= 8 * (i + 1) else 0 for i in range(15)]
    r = code - 8 * sum(u)
    return u, [(r >> i) & 1 for i in range(3)]


def idac_line(name, p, n, sign, code, ilsb, nu=7):
    u, b = h1_bits(code)
    s = "vdd" if sign > 0 else "0"
    lv = lambda x: "vdd" if x else "0"  # noqa: E731
    return (f"{name} {p} {n} {s} " + " ".join(lv(x) for x in u) + " "
            + " ".join(lv(x) for x in b) + f" vb vcc vdd 0 idac ilsb={ilsb} nu={nu}")


def supplies(ramp):
    """Supplies, reference and clock sources at their values, or ramped from zero (the clock
    sources then ride on vcc and start toggling at T_CK_RAMP)."""
    if not ramp:
        return """Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
* bench clock CK8: H-level square wave, 15 ps edges, 50 ohm, npn followers (2 mA each) to L
Vckp ckhp 0 PULSE({vcc-0.3} {vcc} 20p 15p 15p 47.5p 125p)
Vckn ckhn 0 PULSE({vcc} {vcc-0.3} 20p 15p 15p 47.5p 125p)
Vcm cm 0 {vcc-0.25}
"""
    r = f"{T_RAMP * 1e12:.0f}p"
    d = f"{(T_CK_RAMP + 20e-12) * 1e12:.0f}p"
    return f"""* supplies ramped from zero: no operating point was found
Vcc vcc 0 PWL(0 0 {r} {{vcc}})
Vdd vdd 0 PWL(0 0 {r} {{vdd}})
Iref vcc iref PWL(0 0 {r} 100u)
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
* bench clock CK8: H-level square wave, 15 ps edges, 50 ohm, npn followers (2 mA each) to L
Vckp ckhp vcc PULSE(-0.3 0 {d} 15p 15p 47.5p 125p)
Vckn ckhn vcc PULSE(0 -0.3 {d} 15p 15p 47.5p 125p)
Vcm cm 0 PWL(0 0 {r} {{vcc-0.25}})
"""


def deck(corner, d, t_first, tstop, title="r1_dfe_loop", ramp=False, optran=False):
    x = [A_V * (2 * d[k] - 1) + H1_V * (2 * (d[k - 1] if k else 1) - 1) for k in range(len(d))]
    body = f"""{title}
{spicelib.header(corner)}{spicelib.cell_includes()}
.option warn=1
.options maxwarns=1000000
{supplies(ramp)}Rckp ckhp ckbp 50
Rckn ckhn ckbn 50
XQce1 vcc ckbp ckp 0 npn13G2 Nx=4
XQce2 vcc ckbn ckn 0 npn13G2 Nx=4
XQct1 ckp vb cet1 0 npn13G2 Nx=10 m=2
XRct1 cet1 0 0 rsil w=4u l=27.5u
XQct2 ckn vb cet2 0 npn13G2 Nx=10 m=2
XRct2 cet2 0 0 rsil w=4u l=27.5u
* clock wire to the DFE (150 um a leg)
Cw_ckp ckp 0 22.5f
Cw_ckn ckn 0 22.5f
* input: one-tap channel samples, CM VCC-0.25 V, 150 ohm a leg (slicer_buffer output)
Vdp dp cm PWL({pwl(x, t_first, 1)})
Vdn dn cm PWL({pwl(x, t_first, -1)})
Rdp dp inp 150
Rdn dn inn 150
* input wire to the five slicers (120 um a leg)
Cw_inp inp 0 18f
Cw_inn inn 0 18f
* the error slicer's input load (fifth slicer): its preamp input, about 12 fF a leg
* (stated equivalent; the speculative four are real)
Cx_inp inp 0 12f
Cx_inn inn 0 12f
* ---- speculative slicers: E on CK8 rising, O on its falling edge (ckp/ckn swapped)
XSEP inp inn ckp ckn ep en oep oen vb vcc 0 slicer
XSEM inp inn ckp ckn em emn oem oemn vb vcc 0 slicer
XSOP inp inn ckn ckp op on oop oon vb vcc 0 slicer
XSOM inp inn ckn ckp om omn oom oomn vb vcc 0 slicer
* offset trims at code 0: their output capacitance, 3 fF a side (stated equivalent,
* from an ac run of the idac on a slicer); the h1 idacs are real
Ct_oep oep 0 3f
Ct_oen oen 0 3f
Ct_oem oem 0 3f
Ct_oemn oemn 0 3f
Ct_oop oop 0 3f
Ct_oon oon 0 3f
Ct_oom oom 0 3f
Ct_oomn oomn 0 3f
{idac_line('XHEP', 'oep', 'oen', 1, H1CODE, '3.7u')}
{idac_line('XHEM', 'oem', 'oemn', -1, H1CODE, '3.7u')}
{idac_line('XHOP', 'oop', 'oon', 1, H1CODE, '3.7u')}
{idac_line('XHOM', 'oom', 'oomn', -1, H1CODE, '3.7u')}
* slicer outputs to the mux_latches: 60 um a leg
Cw_ep ep 0 9f
Cw_en en 0 9f
Cw_em em 0 9f
Cw_emn emn 0 9f
Cw_op op 0 9f
Cw_on on 0 9f
Cw_om om 0 9f
Cw_omn omn 0 9f
* ---- speculation mux_latches: E selects with DO on CK8, O with DE on CKB
XME ep en em emn dop don 0 0 ckp ckn dep den vb vcc vdd 0 mux_latch
XMO op on om omn dep den 0 0 ckn ckp dop don vb vcc vdd 0 mux_latch
* DE/DO loads: 200 um of wire and a demux12 input equivalent (CML pair Nx=2, 1.5 mA)
Cw_dep dep 0 30f
Cw_den den 0 30f
Cw_dop dop 0 30f
Cw_don don 0 30f
XQde1 dxa dep dxe 0 npn13G2 Nx=2
XQde2 dxb den dxe 0 npn13G2 Nx=2
XQdo1 dya dop dye 0 npn13G2 Nx=2
XQdo2 dyb don dye 0 npn13G2 Nx=2
XRdx1 vcc dxa 0 rppd w=1u l=0.5u
XRdx2 vcc dxb 0 rppd w=1u l=0.5u
XRdy1 vcc dya 0 rppd w=1u l=0.5u
XRdy2 vcc dyb 0 rppd w=1u l=0.5u
XQdxt dxe vb dxt 0 npn13G2 Nx=10 m=1
XQdxt2 dxe vb dxt 0 npn13G2 Nx=5 m=1
XRdxt dxt 0 0 rsil w=4u l=36.6u
XQdyt dye vb dyt 0 npn13G2 Nx=10 m=1
XQdyt2 dye vb dyt 0 npn13G2 Nx=5 m=1
XRdyt dyt 0 0 rsil w=4u l=36.6u
.control
{OPTRAN if optran else ''}tran 2p {tstop * 1e12:.0f}p 0 {MAX_STEP}{' uic' if ramp else ''}
let ckd = v(ckp) - v(ckn)
let de = v(dep) - v(den)
let do = v(dop) - v(don)
let epd = v(ep) - v(en)
let opd = v(op) - v(on)
let omd = v(om) - v(omn)
let mxo = v(xmo.mxp) - v(xmo.mxn)
let nd = v(xhep.nd)
wrdata r1.txt ckd de do epd opd omd mxo nd
.endc
.end
"""
    return body


def crossings(t, y, rising=None):
    s = np.sign(y)
    idx = np.where(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        if rising is True and not (y[i] < 0 < y[i + 1]):
            continue
        if rising is False and not (y[i] > 0 > y[i + 1]):
            continue
        out.append(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
    return np.array(out)


def run_corner(corner, folder, t_samp_ps=0.0):
    """t_samp_ps: the slicer's sampling instant against the clock crossing; the bench
    puts each UI's centre there (the lane does the same with its clock delay, R2)."""
    d = bits()
    failed = {"op": "operating point could not be simulated", "optran": "Transient op failed"}
    for start in ("op", "optran", "ramp"):
        ramp = start == "ramp"
        shift = T_DATA_RAMP if ramp else 0.0
        t_first = shift + 30e-12 + t_samp_ps * 1e-12
        tstop = t_first + len(d) * UI + 150e-12
        f = folder / "r1.txt"
        f.unlink(missing_ok=True)
        try:
            log = spicelib.run(deck(corner, d, t_first, tstop, ramp=ramp,
                                    optran=start == "optran"), folder, "r1")
            if start == "optran" and "Transient op finished successfully" not in log:
                raise RuntimeError("ngspice did not report the transient operating point")
            break
        except RuntimeError as e:
            log = folder / "r1.log"
            text = str(e) + (log.read_text(errors="replace") if log.exists() else "")
            if ramp or failed[start] not in text:
                raise
            then = "its transient operating point" if start == "op" else "a supply ramp"
            print(f"{corner}: no {start} found; the deck starts from {then}", flush=True)
    print(f"figure r1_from_optran_{corner} = {int(start == 'optran')}")
    print(f"figure r1_from_ramp_{corner} = {int(ramp)}")
    if not f.exists():
        raise RuntimeError(f"no waveform from {corner}")
    w = np.loadtxt(f)
    t = w[:, 0]
    ckd, de, do = w[:, 1], w[:, 3], w[:, 5]
    epd, opd, omd, mxo, nd = w[:, 7], w[:, 9], w[:, 11], w[:, 13], w[:, 15]
    # after a ramp or a transient operating point, the h1 idac's unit gate line must have
    # settled before the data start
    drift = abs(np.interp(t_first, t, nd) - nd[-1]) * 1e3
    print(f"figure h1_gate_drift_mv_{corner} = {drift:.2f}")
    if start != "op" and drift > SETTLED_MV:
        raise RuntimeError(f"h1 idac not settled at the data start ({drift:.2f} mV)")
    ck_up = crossings(t, ckd, True)
    ck_dn = crossings(t, ckd, False)
    ck_up, ck_dn = ck_up[ck_up > shift], ck_dn[ck_dn > shift]
    if len(ck_up) < len(d) // 2 or len(ck_dn) < len(d) // 2:
        raise RuntimeError("clock edges missing")
    # UI k is decided at ck_up[k/2] (even) or ck_dn[(k-1)/2] (odd)
    wrong = 0
    counted = 0
    for k in range(len(PREAMBLE), len(d)):
        te = ck_up[k // 2] if k % 2 == 0 else ck_dn[k // 2]
        ts = te + 100e-12
        if ts > t[-1]:
            raise RuntimeError("run too short for the last decision")
        v = np.interp(ts, t, de if k % 2 == 0 else do)
        counted += 1
        if (v > 0) != bool(d[k]):
            wrong += 1
    # loop timing on the O path (CKB edge -> O slicer out -> O mux out), measured on the
    # in-band section: slicer clk-to-q and mux delay from the waveforms; latch setup from
    # the mux_latch's own characterisation (setup_ps below, passed in)
    tcq, tmux = [], []
    sl_cross = np.sort(np.concatenate([crossings(t, opd), crossings(t, omd)]))
    mx_cross = crossings(t, mxo)
    for tc in ck_dn[len(PREAMBLE) // 2:]:
        a = sl_cross[(sl_cross > tc) & (sl_cross < tc + 60e-12)]
        if len(a) == 0:
            continue
        b = mx_cross[(mx_cross > a[0]) & (mx_cross < a[0] + 60e-12)]
        tcq.append(a[0] - tc)
        if len(b):
            tmux.append(b[0] - a[0])
    if not tcq or not tmux:
        raise RuntimeError("loop timing not measured")
    return wrong, counted, max(tcq) * 1e12, max(tmux) * 1e12


def sampling_offset(corner, folder):
    """The slicer's sampling instant against its clock crossing (R2): an input step of
    -50 -> +50 mV at time ts; bisection (7 runs) for the ts at which the decision taken
    at the second rising clock edge flips. Negative: the slicer samples the input that
    many ps before the clock crosses at its pins."""
    def decides_new(ts):
        body = f"""sampling
{spicelib.header(corner)}{spicelib.cell_includes()}
Vcc vcc 0 {{vcc}}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
Vckp ckhp 0 PULSE({{vcc-0.3}} {{vcc}} 20p 15p 15p 47.5p 125p)
Vckn ckhn 0 PULSE({{vcc}} {{vcc-0.3}} 20p 15p 15p 47.5p 125p)
Rckp ckhp ckbp 50
Rckn ckhn ckbn 50
XQce1 vcc ckbp ckp 0 npn13G2 Nx=2
XQce2 vcc ckbn ckn 0 npn13G2 Nx=2
XQct1 ckp vb cet1 0 npn13G2 Nx=8
XRct1 cet1 0 0 rsil w=2u l=33.9u
XQct2 ckn vb cet2 0 npn13G2 Nx=8
XRct2 cet2 0 0 rsil w=2u l=33.9u
Vcm cm 0 {{vcc-0.25}}
Vdp dp cm PWL(0 -0.025 {(ts - 7.5e-12) * 1e12:.3f}p -0.025 {(ts + 7.5e-12) * 1e12:.3f}p 0.025)
Vdn dn cm PWL(0 0.025 {(ts - 7.5e-12) * 1e12:.3f}p 0.025 {(ts + 7.5e-12) * 1e12:.3f}p -0.025)
Rdp dp inp 150
Rdn dn inn 150
Cw_inp inp 0 48f
Cw_inn inn 0 48f
X1 inp inn ckp ckn outp outn ofsp ofsn vb vcc 0 slicer
Ct_p ofsp 0 6f
Ct_n ofsn 0 6f
Cw_outp outp 0 20f
Cw_outn outn 0 20f
.control
tran 1p 260p
let cd = v(ckp) - v(ckn)
meas tran tc when cd=0 rise=2
let od = v(outp) - v(outn)
meas tran oend find od at=250p
print tc oend
.endc
.end
"""
        log = spicelib.run(body, folder / "sampling", "sampling")
        m = spicelib.measures(log)
        if "oend" not in m or "tc" not in m:
            raise RuntimeError("sampling run: measure missing")
        return m["oend"] > 0, m["tc"]
    _, tc = decides_new(100e-12)
    lo, hi = tc - 45e-12, tc + 15e-12      # step at lo: new value taken; at hi: old
    if not decides_new(lo)[0] or decides_new(hi)[0]:
        raise RuntimeError("sampling instant outside -45..+15 ps")
    for _ in range(7):
        mid = (lo + hi) / 2
        if decides_new(mid)[0]:
            lo = mid
        else:
            hi = mid
    return ((lo + hi) / 2 - tc) * 1e12


def setup_time(corner, folder):
    """Least data-before-closing-edge time at which the mux_latch still keeps the new
    value: bisection over 8 runs between 0 and 40 ps (data into a, select fixed)."""
    def holds(dt):
        body = f"""setup
{spicelib.header(corner)}{spicelib.cell_includes()}
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
Iref vcc iref 100u
Rref vcc iref 1Meg
Xbias iref vb vcc 0 bias
Vckp ckhp 0 PULSE({{vcc}} {{vcc-0.3}} 80p 15p 15p 47.5p 125p)
Vckn ckhn 0 PULSE({{vcc-0.3}} {{vcc}} 80p 15p 15p 47.5p 125p)
Rckp ckhp ckbp 50
Rckn ckhn ckbn 50
XQce1 vcc ckbp ckp 0 npn13G2 Nx=2
XQce2 vcc ckbn ckn 0 npn13G2 Nx=2
XQct1 ckp vb cet1 0 npn13G2 Nx=8
XRct1 cet1 0 0 rsil w=2u l=33.9u
XQct2 ckn vb cet2 0 npn13G2 Nx=8
XRct2 cet2 0 0 rsil w=2u l=33.9u
* data edge from a slicer-like 333 ohm source, H level, 15 ps, arriving dt before closing
Vap ap0 0 PULSE({{vcc-0.3}} {{vcc}} {87.5e-12 - dt - 7.5e-12:.4g} 15p 15p 1n 2n)
Van an0 0 PULSE({{vcc}} {{vcc-0.3}} {87.5e-12 - dt - 7.5e-12:.4g} 15p 15p 1n 2n)
Rap ap0 ap 333
Ran an0 an 333
Cw_ap ap 0 9f
Cw_an an 0 9f
Vhi hi 0 {{vcc}}
Vlo lo 0 {{vcc-0.3}}
XM ap an lo hi hi lo 0 0 ckp ckn q qn vb vcc vdd 0 mux_latch
Cw_q q 0 40f
Cw_qn qn 0 40f
.control
tran 0.5p 200p
let cd = v(ckp) - v(ckn)
meas tran tclose when cd=0 fall=1
let qd = v(q) - v(qn)
meas tran qend find qd at=190p
print tclose qend
.endc
.end
"""
        log = spicelib.run(body, folder / "setup", "setup")
        m = spicelib.measures(log)
        if "qend" not in m or "tclose" not in m:
            raise RuntimeError("setup run: measure missing")
        return m["qend"] > 0.1, m["tclose"]
    lo, hi = 0e-12, 40e-12
    ok_hi, tclose = holds(hi)
    if not ok_hi:
        raise RuntimeError("latch does not take data 40 ps before closing")
    for _ in range(6):
        mid = (lo + hi) / 2
        if holds(mid)[0]:
            hi = mid
        else:
            lo = mid
    # dt is referred to the data edge centre at 87.5 ps; the clock crosses at tclose
    return (hi - (87.5e-12 - tclose)) * 1e12


def main():
    out = ROOT / "build/dfe/r1"
    total_wrong = 0
    worst_loop = 0.0
    for corner in ("slow", "slow_cold"):
        t_samp = sampling_offset(corner, out / corner)
        print(f"figure slicer_sampling_offset_ps_{corner} = {t_samp:.1f}")
        wrong, counted, tcq, tmux = run_corner(corner, out / corner, t_samp)
        setup = setup_time(corner, out / corner)
        loop = tcq + tmux + setup
        print(f"figure dfe_wrong_decisions_{corner} = {wrong}")
        print(f"figure dfe_decisions_compared_{corner} = {counted}")
        print(f"figure slicer_tcq_ps_{corner} = {tcq:.1f}")
        print(f"figure mux_delay_ps_{corner} = {tmux:.1f}")
        print(f"figure latch_setup_ps_{corner} = {setup:.1f}")
        print(f"figure loop_timing_ps_{corner} = {loop:.1f}")
        total_wrong += wrong
        worst_loop = max(worst_loop, loop)
    print(f"figure dfe_wrong_decisions = {total_wrong}")
    print(f"figure loop_timing_ps = {worst_loop:.1f}")
    if total_wrong == 0 and worst_loop <= 62.5:
        print("result: pass")
    elif total_wrong:
        print(f"result: miss {total_wrong} wrong decisions at DE/DO (slow, slow_cold)")
    else:
        print(f"result: miss loop timing {worst_loop:.1f} ps > 62.5 ps")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as e:
        print(f"could not run: {e}", file=sys.stderr)
        sys.exit(2)
