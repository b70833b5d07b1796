"""Comparison known answers on a synthetic run"""
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from known import case, finish, raises
import lane
import lane_plan
from model import measure
import sources

UI = lane_plan.UI
T0 = lane_plan.T_DATA
LAG = 300e-12                 # channel and blocks, the pulse peaks at LAG + 50 ps
LATENCY = 20                  # S0..S7 word j carries sent bits 8j - LATENCY ..
DECIDE = 12e-12               # slicer clock pin to decision
SE_THRESHOLD = 0.15           # the error slicer's threshold, 150 mV
SE_END = T0 + 90 * UI         # ETH at code 0 up to here
TRAINED = T0 + 100 * UI
CODES = {"trim": 6, "ctle": 15, "h1": -6, "dlev": 57, "eth": 75, "offsets": [1, -2, 3, 0, -1]}
LEVELS = lane_plan.code_levels(CODES)
CELLS = {"Xrx_dfe_dac_oop": 0.2e-3, "Xrx_dfe_dac_eth": 0.6e-3, "Xrx_afe_ls_t0": 2e-11}


def pulse(delay):
    x = np.maximum(delay - LAG, 0.0) / 25e-12
    return 0.2 * x ** 2 * np.exp(2 - x) / 4


def synthetic_run(bits, flips=(), decide=DECIDE, se_bit=6):
    """Node waveforms of a lane that is the linear pulse above, with S0..S7, SE, the
    slicers' clock sampling at the eye centre, level shifters at their bits and constant
    supply currents. SE word j decides bit 8j+se_bit, at 0 V up to SE_END and at
    SE_THRESHOLD after."""
    t = np.arange(0.0, T0 + len(bits) * UI, 0.5e-12)
    a = 2.0 * np.asarray(bits, float) - 1.0
    v = np.zeros_like(t)
    for k, ak in enumerate(a):
        v += ak * pulse(t - T0 - k * UI)
    d = {"time": t, "v(sbp)": v / 2, "v(sbn)": -v / 2}

    # S0..S7 and SE, one word every 2 GHz period from 4 UI into the word
    received = {}
    for k in range(8):
        s = np.zeros_like(t)
        for j in range(len(bits) // 8 + 1):
            n = 8 * j + k - LATENCY
            level = bits[n] if 0 <= n < len(bits) else 0
            if n in flips:
                level = 1 - level
            w = (t >= T0 + (8 * j + 4) * UI) & (t < T0 + (8 * j + 12) * UI)
            s[w] = 0.3 if level else -0.3
        received[k] = s
        d[f"v(s{k}p)"], d[f"v(s{k}n)"] = s / 2, -s / 2
    centre = T0 + LAG + 50e-12
    se = np.zeros_like(t)
    for j in range(len(bits) // 8 + 1):
        n = 8 * j + se_bit - LATENCY
        y = np.interp(centre + n * UI, t, v) if 0 <= n < len(bits) else -1
        threshold = 0.0 if centre + n * UI < SE_END else SE_THRESHOLD
        w = (t >= T0 + (8 * j + 4) * UI) & (t < T0 + (8 * j + 12) * UI)
        se[w] = 0.3 if y > threshold else -0.3
    d["v(sep)"], d["v(sen)"] = se / 2, -se / 2

    # slicer clock: decisions DECIDE after its rising pins land on the eye centre
    clock = np.sin(2 * np.pi * 8e9 * (t - (centre - decide)))
    d["v(cksp)"], d["v(cksn)"] = clock / 2, -clock / 2
    for g in lane.GROUPS:
        d[f"i(vcc_{g})"] = np.full_like(t, -2e-3)
    d["i(vccref)"] = np.full_like(t, -0.1e-3)
    d["i(vdd)"] = np.full_like(t, -3e-3)
    d["v(vb)"] = np.full_like(t, 0.88)
    for net, node in lane.level_shifters():
        d[f"v({node})"] = np.full_like(t, 2.5 * LEVELS[net])
    return d


def plan(bits, work):
    axis = np.arange(0.0, LAG + 2e-9, 0.5e-12)
    model = SimpleNamespace(t=axis, p=pulse(axis), t_peak=float(axis[np.argmax(pulse(axis))]))
    blocks = {"lsb_eth_mv": 2.0, "ck8_to_decision_ps": 40.0, "slicer_clock_ps": 40.0 - DECIDE * 1e12}
    return dict(work=Path(work), vcc=2.5, vdd=1.2, blocks=blocks, bits=bits, t0=T0,
                codes=CODES, h1_v=0.0, window=measure.pulse_window(model.t, model.p),
                pulse=model, m_height=300.0, i_expected=3e-3, i_cells=CELLS,
                se_end=SE_END, trained=TRAINED, shifters=lane.level_shifters(), levels=LEVELS)


def main():
    bits = sources.prbs7(200)
    with tempfile.TemporaryDirectory() as work:
        fig = {"h1_mv": 0.0}
        lane.measure(plan(bits, work), synthetic_run(bits), "", fig)
        case("no errors", fig["bit_errors"] == 0 and fig["bits_compared"] >= 127,
             f"{fig['bit_errors']} in {fig['bits_compared']}")
        # word j is sampled 8j + 8 UI after the first bit, the first after the pipeline
        first = int(np.floor((lane_plan.PIPELINE_UI * UI + LAG + 50e-12 - 8 * UI) / (8 * UI))) + 1
        want = LATENCY - 8 * first
        case("latency found", fig["latency_bits"] == want, f"{fig['latency_bits']}, {want} expected")
        case("SE stretch at ETH code 0", fig["se_stretch_errors"] == 0 and
             fig["se_stretch_compared"] >= 6 and fig["se_stretch_least_shown"] > 0,
             f"{fig['se_stretch_errors']} in {fig['se_stretch_compared']}, "
             f"least shown {fig['se_stretch_least_shown']}")
        case("SE pairing at the trained code", fig["se_pairing_errors"] == 0 and
             fig["se_pairing_compared"] >= 8,
             f"{fig['se_pairing_errors']} in {fig['se_pairing_compared']}")
        case("SE threshold", abs(fig["se_threshold_mv"] - 150) < 60, f"{fig['se_threshold_mv']:.1f} mV")
        case("pulse peak found", abs(fig["pulse_peak_error_ps"]) < 2.0, f"{fig['pulse_peak_error_ps']:.2f} ps")
        base = fig["sample_offset_ui"]
        case("sample near the eye centre", abs(base) < 0.1, f"{base:.3f} UI")
        power = (6 * 2e-3 + 0.1e-3) * 2.5 + 3e-3 * 1.2
        case("energy", abs(fig["energy_pj_per_bit"] - power / 16e9 * 1e12) < 1e-3,
             f"{fig['energy_pj_per_bit']:.4f} pJ/bit")
        case("VDD current", abs(fig["i_vdd_ma"] - 3.0) < 1e-6, f"{fig['i_vdd_ma']:.4f} mA")

        fig = {"h1_mv": 0.0}
        flips = [60, 61, 150]
        lane.measure(plan(bits, work), synthetic_run(bits, flips), "", fig)
        case("three wrong bits", fig["bit_errors"] == 3, f"{fig['bit_errors']} errors")

        # SE on a neighbour bit or a word late stops the bench (T6)
        for se_bit in (5, 7):
            fig = {"h1_mv": 0.0}
            stopped = raises(lambda: lane.measure(plan(bits, work),
                                                  synthetic_run(bits, se_bit=se_bit), "", fig),
                             lane.BenchError)
            case(f"SE on bit 8j+{se_bit} stops the bench", stopped and fig["se_stretch_errors"] > 0,
                 f"{fig.get('se_stretch_errors')} in {fig.get('se_stretch_compared')}")
        d = synthetic_run(bits)
        shift = int(round(UI / 0.5e-12))
        d["v(sep)"], d["v(sen)"] = np.roll(d["v(sep)"], 8 * shift), np.roll(d["v(sen)"], 8 * shift)
        fig = {"h1_mv": 0.0}
        case("SE from the wrong word stops the bench",
             raises(lambda: lane.measure(plan(bits, work), d, "", fig), lane.BenchError) and
             fig["se_stretch_errors"] >= 3, f"{fig.get('se_stretch_errors')} in "
             f"{fig.get('se_stretch_compared')}")

        # slicer pins 10 ps earlier in the run: the sample 10 ps earlier (F6)
        fig = {"h1_mv": 0.0}
        lane.measure(plan(bits, work), synthetic_run(bits, decide=DECIDE + 10e-12), "", fig)
        moved = fig["sample_offset_ui"] - base
        case("sample moves with the clock", abs(moved + 10e-12 / UI) < 0.01, f"{moved:.3f} UI")

        # a lane drawing a tenth of its VDD current stops the bench
        d = synthetic_run(bits)
        d["i(vdd)"] = d["i(vdd)"] / 10
        case("unpowered 1.2 V cells stop the bench",
             raises(lambda: lane.measure(plan(bits, work), d, "", {"h1_mv": 0.0}), lane.BenchError))

        # one DAC unpowered, 0.2 of 3 mA, stops the bench (T10)
        d = synthetic_run(bits)
        d["i(vdd)"] = d["i(vdd)"] + CELLS["Xrx_dfe_dac_oop"]
        fig = {"h1_mv": 0.0}
        case("one DAC unpowered stops the bench",
             raises(lambda: lane.measure(plan(bits, work), d, "", fig), lane.BenchError)
             and abs(fig["i_vdd_error_pct"] + 6.67) < 0.01, f"{fig.get('i_vdd_error_pct'):.2f} %")

        # a level shifter off its bit stops the bench (T10)
        d = synthetic_run(bits)
        d["v(xlane.xafe.c3h2)"] = np.zeros_like(d["time"])
        fig = {"h1_mv": 0.0}
        case("a level shifter off its bit stops the bench",
             raises(lambda: lane.measure(plan(bits, work), d, "", fig), lane.BenchError)
             and fig["level_shifter_faults"] == 1 and fig["level_shifters_checked"] == 13,
             f"{fig.get('level_shifter_faults')} of {fig.get('level_shifters_checked')}")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
