"""F9: slicer memory after a long run of equal bits"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "lane"))
import gen_lane  # noqa: E402
import spicelib  # noqa: E402

# the hot slow corner: the lane is held there and the latch is slowest
CORNERS = ["slow"]
PERIOD = 125e-12
T_CLOCK = 1.0e-9
# probe amplitudes (mV), smallest first so that they follow the run most closely
PROBES = [0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 18, 20, 24, 28, 32, 40]
N_WARM = 16
# run of equal bits: the largest level at the slicer input under the gain plan
# (h0 + |h1| about 300 mV), for 24 ns, about five thermal time constants of an npn13G2
RUN_MV = 300.0
N_RUN = 192
LIMIT_MV = 3.0
# slow input ramps: 96 decisions from -30 to +30 mV and back, after 32 at the start level
RAMP_MV = 30.0
N_RAMP = 96
N_PRESET = 32
HYST_LIMIT_MV = 10.0


def pattern():
    """Decision values (mV): warm-up alternating at 100 mV, probes, the run, probes."""
    probes = [v for a in PROBES for v in (a, -a)]
    warm = [100.0 if k % 2 == 0 else -100.0 for k in range(N_WARM)]
    run = [-RUN_MV] * N_RUN
    vals = warm + probes + run + probes
    first = len(warm)
    second = len(warm) + len(probes) + len(run)
    return vals, first, second


def deck(corner, vals):
    c = spicelib.corners()[corner]
    vdd = c["vdd"]
    t_cross = [T_CLOCK + 27.5e-12 + k * PERIOD for k in range(len(vals))]
    pts = [(0.0, 0.0)]
    for k, v in enumerate(vals):
        tc = t_cross[k] - PERIOD / 2
        pts += [(tc - 7.5e-12, pts[-1][1]), (tc + 7.5e-12, v * 1e-3 / 2)]
    tstop = t_cross[-1] + PERIOD
    pwl = " ".join(f"{t:.5e} {v:.6g}" for t, v in pts)
    pwln = " ".join(f"{t:.5e} {-v:.6g}" for t, v in pts)
    dacs = {u: (" ".join(["0"] * len(gen_lane.idac_pins(u))), " ".join(gen_lane.IDAC_USE[u][:2]))
            for u in ["ofs", "h1"]}
    return (f"f9 slicer memory\n{spicelib.header(corner)}{spicelib.cell_includes()}"
            "* power-up ramp\n"
            "Vcc vcc 0 PWL(0 0 0.3n {vcc})\n"
            f"Vdd vdd 0 PWL(0 0 0.3n {vdd})\n"
            "Iref vcc iref PWL(0 0 0.3n 100u)\nRref vcc iref 1Meg\n"
            "Xbias iref vb vcc 0 bias\n"
            "* bench clock: H level through 50 ohm into npn followers to L level\n"
            f"Vckp ckhp vcc PULSE(-0.3 0 {T_CLOCK:.4e} 15p 15p 47.5p 125p)\n"
            f"Vckn ckhn vcc PULSE(0 -0.3 {T_CLOCK:.4e} 15p 15p 47.5p 125p)\n"
            "Rckp ckhp ckbp 50\nRckn ckhn ckbn 50\n"
            "XQce1 vcc ckbp ckp 0 npn13G2 Nx=2\nXQce2 vcc ckbn ckn 0 npn13G2 Nx=2\n"
            "XQct1 ckp vb cet1 0 npn13G2 Nx=8\nXRct1 cet1 0 0 rsil w=2u l=33.9u\n"
            "XQct2 ckn vb cet2 0 npn13G2 Nx=8\nXRct2 cet2 0 0 rsil w=2u l=33.9u\n"
            "* input at CM VCC-0.25 V through 150 ohm a leg\n"
            "Vcm cm 0 PWL(0 0 0.3n {vcc-0.25})\n"
            + gen_lane.wrap(f"Vdp dp cm PWL({pwl})") + gen_lane.wrap(f"Vdn dn cm PWL({pwln})") +
            "Rdp dp inp 150\nRdn dn inn 150\n"
            "X1 inp inn ckp ckn outp outn ofsp ofsn vb vcc 0 slicer\n"
            f"Xofs ofsp ofsn {dacs['ofs'][0]} vb vcc vdd 0 {dacs['ofs'][1]}\n"
            f"Xh1 ofsp ofsn {dacs['h1'][0]} vb vcc vdd 0 {dacs['h1'][1]}\n"
            "* load: a mux_latch's a input and 60 um of wire a leg\n"
            "Cw_outp outp 0 9f\nCw_outn outn 0 9f\n"
            "Vhi hi 0 PWL(0 0 0.3n {vcc})\nVlo lo 0 PWL(0 0 0.3n {vcc-0.3})\n"
            "XL outp outn hi lo hi lo 0 0 ckp ckn lq lqn vb vcc vdd 0 mux_latch\n"
            f".tran 0.5p {tstop:.5e} 0 2p uic\n"
            ".control\nrun\nwrdata memory.txt v(ckp)-v(ckn) v(outp)-v(outn)\n.endc\n.end\n"), t_cross


def decisions(folder, t_cross):
    d = np.loadtxt(folder / "memory.txt")
    t, ck, od = d[:, 0], d[:, 1], d[:, 3]
    # each decision read one UI after its clock's rising crossing at the slicer's pins
    up = np.nonzero((ck[:-1] < 0) & (ck[1:] >= 0))[0]
    tc = t[up] - ck[up] * (t[up + 1] - t[up]) / (ck[up + 1] - ck[up])
    out = []
    for tk in t_cross:
        near = tc[np.abs(tc - tk) < PERIOD / 2]
        if len(near) != 1:
            raise RuntimeError(f"no clock edge near {tk:.4e}")
        out.append(np.interp(near[0] + 62.5e-12, t, od))
    return np.array(out)


def ramps():
    """Decision values (mV): warm-up, -30 mV, up ramp, +30 mV, down ramp."""
    warm = [100.0 if k % 2 == 0 else -100.0 for k in range(N_WARM)]
    upward = list(np.linspace(-RAMP_MV, RAMP_MV, N_RAMP))
    downward = upward[::-1]
    vals = warm + [-RAMP_MV] * N_PRESET + upward + [RAMP_MV] * N_PRESET + downward
    return vals, len(warm) + N_PRESET, len(warm) + 2 * N_PRESET + N_RAMP


def hysteresis(od, vals, first, second):
    """Trip points (mV) of the up and the down ramp: the input at each ramp's first change."""
    up = np.nonzero(od[first:first + N_RAMP] > 0)[0]
    down = np.nonzero(od[second:second + N_RAMP] < 0)[0]
    if not len(up) or not len(down):
        raise RuntimeError("a ramp never changed the decision")
    return vals[first + up[0]], vals[second + down[0]]


def sensitivity(od, start):
    """Smallest probe amplitude whose pair, and every larger pair, decides right."""
    ok = []
    for i in range(len(PROBES)):
        a, b = od[start + 2 * i], od[start + 2 * i + 1]
        ok.append(a > 0.15 and b < -0.15)
    sens = None
    for i in reversed(range(len(PROBES))):
        if not ok[i]:
            break
        sens = PROBES[i]
    return sens


def main():
    misses = []
    for corner in CORNERS:
        vals, first, second = pattern()
        text, t_cross = deck(corner, vals)
        folder = ROOT / "build/dfe/f9" / corner
        print(f"{corner}: power-up, probes, {N_RUN * PERIOD * 1e9:.0f} ns of {-RUN_MV:g} mV, probes",
              flush=True)
        spicelib.run(text, folder, "memory")
        od = decisions(folder, t_cross)
        fresh, after = sensitivity(od, first), sensitivity(od, second)
        if fresh is None or after is None:
            misses.append(f"{corner}: a probe set never decides right up to {PROBES[-1]} mV")
            print(f"figure sens_fresh_mv_{corner} = {fresh if fresh is not None else 'none'}")
            print(f"figure sens_after_run_mv_{corner} = {after if after is not None else 'none'}")
            continue
        memory = after - fresh
        print(f"figure sens_fresh_mv_{corner} = {fresh:g}")
        print(f"figure sens_after_run_mv_{corner} = {after:g}")
        print(f"figure memory_mv_{corner} = {memory:g}")
        if memory >= LIMIT_MV:
            misses.append(f"{corner}: memory {memory:g} mV, {LIMIT_MV:g} mV or more")

        # hysteresis on slow ramps
        vals, first, second = ramps()
        text, t_cross = deck(corner, vals)
        folder = ROOT / "build/dfe/f9" / f"{corner}_ramps"
        print(f"{corner}: ramps of +-{RAMP_MV:g} mV over {N_RAMP} decisions", flush=True)
        spicelib.run(text, folder, "memory")
        od = decisions(folder, t_cross)
        up, down = hysteresis(od, vals, first, second)
        print(f"figure trip_up_mv_{corner} = {up:.1f}")
        print(f"figure trip_down_mv_{corner} = {down:.1f}")
        print(f"figure hysteresis_mv_{corner} = {up - down:.1f}")
        if up - down >= HYST_LIMIT_MV:
            misses.append(f"{corner}: hysteresis {up - down:.1f} mV, {HYST_LIMIT_MV:g} mV or more")
    print("result: pass" if not misses else "result: miss " + "; ".join(misses))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        print(f"could not run: {e}", file=sys.stderr)
        sys.exit(2)
