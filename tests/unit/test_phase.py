"""Sampling phase known answers"""
import sys

import numpy as np

from known import case, finish, raises
import lane_plan
import phase
import sources
from model import analysis
from model.pulse import Pulse

UI = lane_plan.UI
T_PEAK = 200e-12
DECISION = 7e-12
TCQ = 30e-12


def pulse():
    """A cos^2 pulse two UI wide: no ISI at its peak, worst eye height cos(pi x) at x UI
    from it, so the eye is 1 UI wide less one phase step of the model's 64."""
    t = np.arange(-1e-9, 2e-9, 0.5e-12)
    x = (t - T_PEAK) / UI
    p = np.where(np.abs(x) < 1, 0.1 * np.cos(np.pi * x / 2) ** 2, 0.0)
    return Pulse(t=t, p=p, channel="synthetic", code=0, delay=T_PEAK)


def decide(t_wave, v_wave, delay, t0, n_bits):
    """Ideal slicers behind the rx_clk pins: E decides on CK8's rising crossings, O on its
    falling ones, each DECISION after the crossing; DE and DO hold a decision for two UI
    from TCQ after it. Returns (t, de, do)."""
    first = sources.clock_first_rise(lane_plan.T_CK + delay)
    t = np.arange(t0 - 4 * UI, t0 + (n_bits + 6) * UI, 0.5e-12)
    streams = []
    for shift in (0.0, UI):
        edges = first + shift + 2 * UI * np.arange(-200, 200)
        edges = edges[(edges > t[0] - 2 * UI) & (edges < t[-1])]
        levels = np.where(np.interp(edges + DECISION, t_wave, v_wave) > 0, 0.3, -0.3)
        index = np.searchsorted(edges + DECISION + TCQ, t) - 1
        streams.append(np.where(index >= 0, levels[np.clip(index, 0, None)], -0.3))
    return t, streams[0], streams[1]


def phase_runs(shift):
    """Early and late runs of the ideal slicers when the characterised CK8-to-decision
    delay is off by shift: figures through lane_plan.clock_delay and phase's own plan."""
    pl = pulse()
    bits = sources.prbs7(phase.BITS)
    t0 = lane_plan.T_DATA
    width, offset = phase.offsets(pl, 0.0)
    _, _, centre = analysis.pattern_eye(pl)
    placed = lane_plan.clock_delay(t0, centre, DECISION + shift)
    delays = phase.clock_delays(placed, offset)
    t_wave, v_wave = phase.waveform(pl, bits, t0, t0 + (phase.BITS + 8) * UI)
    decided, where = {}, {}
    for name in ("early", "late"):
        t, de, do = decide(t_wave, v_wave, delays[name], t0, phase.BITS)
        times, got, _ = phase.reads(t, de, do, t0 + T_PEAK + phase.SETTLE_UI * UI)
        decided[name] = (times, got)
        # where the ideal slicer samples, against the eye centre, in UI
        sample = sources.clock_first_rise(lane_plan.T_CK + delays[name]) + DECISION
        where[name] = ((sample - t0 - centre) / UI + 0.5) % 1.0 - 0.5
    early, late, skew = phase.paired(bits, t0, decided["early"], decided["late"], offset)
    return dict(width=width, offset=offset, early=early, late=late, skew=skew, where=where)


def main():
    # the model eye and the offsets applied
    nominal = phase_runs(0.0)
    case("eye width of the cos^2 pulse", abs(nominal["width"] - 63 / 64) < 1e-9,
         f"{nominal['width']:.4f} UI")
    case("offset is half the width less 0.1 UI",
         nominal["offset"] == nominal["width"] / 2 - 0.1, f"{nominal['offset']:.4f} UI")
    case("runs sample at -+ offset",
         abs(nominal["where"]["early"] + nominal["offset"]) < 1e-3 and
         abs(nominal["where"]["late"] - nominal["offset"]) < 1e-3,
         f"{nominal['where']['early']:+.4f}, {nominal['where']['late']:+.4f} UI")
    case("right delay: both runs error-free",
         nominal["early"][0] == 0 and nominal["late"][0] == 0 and nominal["early"][1] >= 127,
         f"{nominal['early']}, {nominal['late']}")

    # a characterised delay 20 ps long puts the clock, and each sample, 0.32 UI early
    # (a sample a whole UI off reads its neighbour bit cleanly, so one run of the pair fails)
    for shift in [20e-12, -20e-12, 10e-12, -10e-12]:
        r = phase_runs(shift)
        moved = (r["where"]["late"] - nominal["where"]["late"] + 0.5) % 1.0 - 0.5
        case(f"delay {shift * 1e12:+.0f} ps moves the sample by {-shift / UI:+.2f} UI",
             abs(moved + shift / UI) < 1e-3, f"{moved:+.4f} UI")
        case(f"delay {shift * 1e12:+.0f} ps: a run fails",
             max(r["early"][0], r["late"][0]) > 10, f"early {r['early']}, late {r['late']}")

    # an error inside the guard band passes
    for shift in [5e-12, -5e-12]:
        r = phase_runs(shift)
        case(f"delay {shift * 1e12:+.0f} ps ({-shift / UI:+.2f} UI): both runs pass",
             r["early"][0] == 0 and r["late"][0] == 0, f"early {r['early']}, late {r['late']}")

    # reads: a stuck or inverted DE shows, missing decisions raise
    pl, bits, t0 = pulse(), sources.prbs7(phase.BITS), lane_plan.T_DATA
    t_wave, v_wave = phase.waveform(pl, bits, t0, t0 + (phase.BITS + 8) * UI)
    t, de, do = decide(t_wave, v_wave, 0.0, t0, phase.BITS)
    t_from = t0 + T_PEAK + phase.SETTLE_UI * UI
    times, got, _ = phase.reads(t, -de, do, t_from)
    table = phase.latencies(bits, got)
    least = min(e for e, _ in table.values())
    case("inverted DE gives errors", least > 30, f"{least} errors at best")
    case("a stuck DE raises", raises(lambda: phase.reads(t, 0 * de + 0.3, do, t_from),
                                     RuntimeError))
    case("too few decisions raise", raises(lambda: phase.latencies(bits, got[:100]),
                                           phase.PhaseError))

    # the slicer input against the model's waveform
    shifted = np.interp(t_wave - 1.3e-12, t_wave, v_wave)
    lag, residual = phase.input_fit(t_wave, shifted, v_wave, t_from)
    case("input lag of a copy 1.3 ps late", abs(lag - 1.3e-12) < 0.11e-12,
         f"{lag * 1e12:.2f} ps, {residual * 1e3:.3f} mV")
    case("input that is no copy raises", raises(
        lambda: phase.input_fit(t_wave, np.interp(t_wave - 40e-12, t_wave, v_wave), v_wave,
                                t_from), phase.PhaseError))

    # preemphasis through one pole gives the waveform back
    tau = 16e-12
    src = phase.preemphasis(t_wave, v_wave, tau, 0.99)
    fine = np.arange(t_wave[0], t_wave[-1], 0.05e-12)
    drive = np.interp(fine, t_wave, src)
    out = np.zeros_like(fine)
    for i in range(1, len(fine)):
        out[i] = out[i - 1] + 0.05e-12 / tau * (0.99 * drive[i] - out[i - 1])
    out = np.interp(t_wave, fine, out)
    w = t_wave > t_from
    error = float(np.max(np.abs(out[w] - v_wave[w])))
    case("preemphasis undoes the load's pole", error < 0.05 * np.max(np.abs(v_wave)),
         f"{error * 1e3:.2f} mV")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
