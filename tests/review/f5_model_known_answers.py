#!/usr/bin/env python3
"""Model known answers"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel as channel_bench   # noqa: E402
import sources    # noqa: E402
import spicelib   # noqa: E402
from model import analysis, budget, channel_s21, pda, pulse   # noqa: E402

UI = pulse.UI
BUILD = ROOT / "build/model/review_f5"
misses = []


def figure(name, value):
    print(f"figure {name} = {value:.6g}", flush=True)


def check(ok, why):
    if not ok:
        misses.append(why)
        print(f"# miss: {why}", flush=True)


# synthetic pulse with known cursors
def synthetic_pulse():
    """Cursors h_-1 .. h_3 = 20, 200, 60, -30, 10 mV, straight lines between them."""
    known = {-1: 0.020, 0: 0.200, 1: 0.060, 2: -0.030, 3: 0.010}
    t_peak = 300e-12
    t = t_peak + np.array(sorted(known)) * UI
    t = np.concatenate([[t[0] - UI], t, [t[-1] + UI]])
    p = np.concatenate([[0.0], [known[k] for k in sorted(known)], [0.0]])
    fine = np.arange(0, 1e-9, pulse.DT)
    return pulse.Pulse(t=fine, p=np.interp(fine, t, p), channel="synthetic", code=0,
                       delay=t_peak), known


def case_pda():
    print("# peak distortion on a synthetic pulse", flush=True)
    pl, known = synthetic_pulse()
    t_pk = pl.t_peak
    # 2 (h0 - |h_-1| - |h2| - |h3| - |h1 - h1_dfe|) with h1_dfe = 50 mV
    want = 2 * (0.200 - 0.020 - 0.030 - 0.010 - 0.010)
    got = pda.worst_case_height(pl.t, pl.p, t_pk, UI, 0.050)
    n, h = pda.cursor_scan(pl.t, pl.p, [t_pk], UI, 2, 12)
    half = pda.dfe_half_eye(n, h, 0.050)[0]
    figure("pda_height_mv", got * 1e3)
    figure("pda_half_eye_mv", half * 1e3)
    check(abs(got - want) < 1e-6, f"PDA height {got * 1e3:.2f} mV, known {want * 1e3:.2f} mV")
    check(abs(2 * half - want) < 1e-6, f"half-eye {half * 1e3:.2f} mV, known {want / 2 * 1e3:.2f} mV")

    # pattern eye over PRBS7 at the trained h1: every worst pattern occurs, so it equals PDA
    height, _, centre = analysis.pattern_eye(pl, h1_mv=60.0, phases=2)
    want = 2 * (0.200 - 0.020 - 0.030 - 0.010)
    figure("pattern_eye_mv", height)
    check(abs(height - want * 1e3) < 1e-3, f"pattern eye {height:.2f} mV, known {want * 1e3:.2f} mV")
    check(abs(centre - t_pk) < 1e-15, "pattern eye centre is not the pulse's peak")
    height_flip, _, _ = analysis.pattern_eye(pl, h1_mv=-60.0, phases=2)
    check(height_flip < height - 200, "pattern eye blind to the sign of h1")


def case_bathtub():
    print("# bathtub of a pure Gaussian jitter case", flush=True)
    phases = np.arange(-UI, UI + UI / 512, UI / 256)
    slope = 0.2 / UI                      # V/s on each edge
    t_left, t_right = -0.3 * UI, 0.3 * UI
    v = np.minimum(np.minimum(slope * (phases - t_left), slope * (t_right - phases)), 0.1)
    for sigma_t in (0.3e-12, 1e-12, 2e-12):
        ber = budget.bathtub(phases, v, 0.0, sigma_t)
        got = budget.margin(phases, ber, 0.0) / UI
        want = (t_right - t_left - 2 * budget.Q_TARGET * sigma_t) / UI
        figure(f"bathtub_margin_{sigma_t * 1e15:.0f}fs_ui", got)
        check(abs(got - want) < 2e-3, f"bathtub margin {got:.4f} UI at {sigma_t * 1e12} ps rms, "
                                      f"closed form {want:.4f} UI")
    figure("q_1e12", budget.Q_TARGET)
    check(abs(budget.q_function(budget.Q_TARGET) - 1e-12) < 1e-15, "Q at 1e-12")


def plateau_pulse(known, t_peak=300e-12, flat=0.3):
    """Each cursor held for +-flat UI around its sample instant, straight lines between."""
    t, p = [], []
    for k in range(min(known) - 1, max(known) + 2):
        mid = t_peak + k * UI
        t += [mid - flat * UI, mid + flat * UI]
        p += [known.get(k, 0.0)] * 2
    fine = np.arange(0, 2e-9, pulse.DT)
    return pulse.Pulse(t=fine, p=np.interp(fine, t, p), channel="synthetic", code=3,
                       delay=t_peak)


def case_budget():
    print("# noise in quadrature and the voltage budget on a flat-topped pulse (T9)", flush=True)
    for parts, want in (((3.0, 4.0), 5.0), ((1.49, 0.0), 1.49), ((1.2, 0.5), 1.3),
                        ((2.0, 2.0, 2.0, 2.0), 4.0)):
        got = budget.noise_rms(*parts)
        check(abs(got - want) < 1e-9, f"noise_rms{parts} = {got:.6g}, known {want}")

    # h0 200, h1 60 (30 LSB of 2 mV), isi 20 + 30 + 10 mV; FE offset gain 2
    known = {-1: 0.020, 0: 0.200, 1: 0.060, 2: -0.030, 3: 0.010}
    pl = plateau_pulse(known)
    one = np.ones(4)
    blocks = {"lsb_h1_mv": 2.0, "lsb_eth_mv": 2.0, "slicer_sens_mv": 5.0,
              "sigma_noise_mv_code": np.full(16, 1.2), "slicer_noise_mv": 0.5,
              "h_ctle": np.array([2.0 * one] * 16), "h_sb": one}
    x = analysis.analyse_pulse(pl, blocks)
    off = (x["centre_s"] - 300e-12) / UI
    check(abs(off) < 0.3, f"eye centre {off:.3f} UI from the main cursor, off its plateau")
    terms = {"quantisation_mv": 0.0 + 2.0, "offset_mv": budget.RESIDUAL_OFFSET_MV,
             "fe_offset_mv": 3.0 * budget.FE_OFFSET_SIGMA_MV * 2.0, "sensitivity_mv": 5.0,
             "sigma_noise_mv": 1.3, "fe_noise_mv": 1.2, "slicer_noise_mv": 0.5,
             "noise_mv": budget.Q_TARGET * 1.3, "h1_mv": 60.0, "eye_isi_mv": 280.0}
    for key, want in terms.items():
        figure(f"budget_{key}", x[key])
        check(abs(x[key] - want) < 1e-6, f"budget {key} {x[key]:.6g}, known {want:.6g}")
    want = 280.0 - 2 * (2.0 + budget.RESIDUAL_OFFSET_MV + 6.0 + 5.0) - 2 * budget.Q_TARGET * 1.3
    figure("budget_voltage_margin_mv", x["voltage_margin_mv"])
    check(abs(x["voltage_margin_mv"] - want) < 1e-6,
          f"voltage margin {x['voltage_margin_mv']:.4f} mV, known {want:.4f} mV")

    # the slicer's noise doubled from 0.5 to 1.0 mV: sigma sqrt(1.44 + 1) = 1.562 mV
    blocks["slicer_noise_mv"] = 1.0
    y = analysis.analyse_pulse(pl, blocks)
    want = float(np.sqrt(1.2 ** 2 + 1.0 ** 2))
    figure("budget_sigma_doubled_mv", y["sigma_noise_mv"])
    check(abs(y["sigma_noise_mv"] - want) < 1e-9,
          f"sigma with the slicer's noise doubled {y['sigma_noise_mv']:.6g}, known {want:.6g}")
    drop = x["voltage_margin_mv"] - y["voltage_margin_mv"]
    want = 2 * budget.Q_TARGET * (want - 1.3)
    check(abs(drop - want) < 1e-6, f"margin drop {drop:.4f} mV, known {want:.4f} mV")
    check(y["margin_ui"] < x["margin_ui"], "timing margin blind to the slicer's noise")


def case_channel():
    print("# channel pulse through the two-port against benches/channel.py", flush=True)
    work = BUILD / "channel"
    work.mkdir(parents=True, exist_ok=True)
    f, abcd = channel_s21.channel("long", work)
    # benches/channel.py's set-up: ladder alone, 50 ohm per leg each end, 1 V a leg pulse
    (a, b), _ = channel_s21.cascade(channel_s21.series(np.full(len(f), 100.0 + 0j)), abcd)
    h = 1.0 / (a + b / 100.0)
    y = pulse.impulse_to_time(f, h, pulse.symbol_spectrum(f, amplitude=2 * channel_bench.A_PULSE))
    t_model = np.arange(pulse.N_FFT) * pulse.DT + channel_bench.T0
    fb, s21 = channel_bench.ac_sdd21("long", work)
    t, vs, vo = channel_bench.tran_pulse("long", work)
    _, tg, ytr, yfft = channel_bench.pulse_error(fb, s21, t, vs, vo)
    mine = np.interp(tg, t_model, y)
    err_fft = 100 * np.max(np.abs(mine - yfft)) / np.max(np.abs(yfft))
    err_tran = 100 * np.max(np.abs(mine - ytr)) / np.max(np.abs(ytr))
    figure("pulse_vs_channel_ifft_pct", err_fft)
    figure("pulse_vs_channel_tran_pct", err_tran)
    check(err_fft < 2, f"two-port pulse {err_fft:.2f} % from benches/channel.py's inverse FFT")
    check(err_tran < 2, f"two-port pulse {err_tran:.2f} % from the channel's transient")
    return f, abcd


def case_transmitter(f, abcd):
    print("# the bench transmitter's pulse through the channel into 50 ohm || 200 fF a leg", flush=True)
    work = BUILD / "transmitter"
    path, sub = sources.channel_include("long")
    load = (f".include {path}\nXch cip cin rp rn 0 {sub}\n"
            "Rlp rp 0 50\nRln rn 0 50\nClp rp 0 200f\nCln rn 0 200f\n")
    first, bits = 100e-12, [0] * 8 + [1] + [0] * 40
    t_end = first + len(bits) * UI

    def tran(pattern, name):
        deck = (f"* {name}\n" + sources.tx_netlist(pattern, "cip", "cin", t0=first, start_mid=False)
                + load + f".control\ntran 0.25p {t_end:g} 0 0.25p\nlinearize\n"
                f"wrdata {name}.dat v(rp)-v(rn)\n.endc\n.end\n")
        spicelib.run(deck, work, name)
        d = np.loadtxt(work / f"{name}.dat")
        return d[:, 0], d[:, 1]

    # one symbol: a lone one minus all zeros, halved (the circuit is linear)
    t, one = tran(bits, "one")
    _, zero = tran([0] * len(bits), "zero")
    bench = (one - zero) / 2
    zin = 1 / (1 / 100 + 2j * np.pi * f * 100e-15)
    y = pulse.impulse_to_time(f, channel_s21.pad_response(abcd, f, zin), pulse.symbol_spectrum(f))
    launch = first + 8 * UI
    mine = np.interp(t, launch + np.arange(pulse.N_FFT) * pulse.DT, y)
    err = 100 * np.max(np.abs(mine - bench)) / np.max(bench)
    figure("pulse_vs_transmitter_tran_pct", err)
    figure("pulse_peak_after_launch_ps", (t[int(np.argmax(bench))] - launch) * 1e12)
    check(err < 2, f"model pulse {err:.2f} % from the bench transmitter's transient")


def synthetic_blocks():
    """An analytic receiver: termination, one-pole stages, a CTLE zero per code."""
    f = np.geomspace(10e6, 64e9, 300)
    jf, w = 1j * f, 2 * np.pi * f
    zeros = np.concatenate([np.geomspace(6e9, 3e9, 8), np.geomspace(2.6e9, 0.7e9, 8)])
    stage = [1.7 * (z + jf) / (10e9 + jf) / (1 + jf / 30e9) * np.exp(-1j * w * 8e-12) for z in zeros]
    return {"f": f, "zin_diff": 1 / (1 / 100 + 1j * w * 140e-15),
            "h_fe": 0.85 / (1 + jf / 15e9) * np.exp(-1j * w * 12e-12),
            "h_ctle": np.array([s * s for s in stage]),
            "h_sb": 0.9 / (1 + jf / 22e9) * np.exp(-1j * w * 6e-12)}


def case_delay(f, abcd):
    print("# a channel delayed by 1 to 2 ns gives the same cursors (F13)", flush=True)
    zin, h_rx = analysis.receiver(synthetic_blocks(), f)
    h = channel_s21.pad_response(abcd, f, zin) * h_rx[12]
    base = pulse.pulse(f, h, "long", 12)
    n = np.arange(-1, 9)
    ref = np.interp(base.t_peak + n * UI, base.t, base.p)
    worst = 0.0
    for extra in (1.0e-9, 1.5e-9, 2.0e-9):
        pl = pulse.pulse(f, h, "long", 12, extra_delay=extra)
        got = np.interp(pl.t_peak + n * UI, pl.t, pl.p)
        worst = max(worst, float(np.max(np.abs(got - ref))))
        check(abs(pl.t_peak - base.t_peak - extra) < pulse.DT,
              f"peak moved by {(pl.t_peak - base.t_peak) * 1e12:.1f} ps for {extra * 1e12:.0f} ps")
    figure("delayed_cursor_change_mv", worst * 1e3)
    check(worst < 1e-5, f"cursors moved by {worst * 1e3:.3f} mV with the channel delayed")

    print("# a window that misses the peak raises", flush=True)
    y = pulse.impulse_to_time(f, h * np.exp(-2j * np.pi * f * 1.5e-9), pulse.symbol_spectrum(f))
    for wrong in (base.delay, base.delay + 3.5e-9):
        try:
            pulse.window(y, wrong)
            check(False, f"a window at {wrong * 1e12:.0f} ps missed the peak and did not raise")
        except pulse.WindowError as e:
            print(f"# raised as it should: {e}", flush=True)


def main():
    case_pda()
    case_bathtub()
    case_budget()
    f, abcd = case_channel()
    case_transmitter(f, abcd)
    case_delay(f, abcd)
    print("result: pass" if not misses else f"result: miss {'; '.join(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
