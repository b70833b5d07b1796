"""Known answers of the block characterisation (F5, F6)"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from model import characterise as ch  # noqa: E402

CORNER = "typical"
SKEW = 10e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def step_chain_gain(ctx, result, delta=0.01):
    """Pads to slicer input by a small step from the operating point: the pads are driven
    at the front end's own input CM through 50 ohm a leg, a +-delta/2 step follows, and the
    gain is read 0.3 ns later: the chain has settled, and self-heating (whose operating-point
    gain is 7 % higher at typical) has hardly begun to move it."""
    cm = result["input_cm_v"]
    levels = ch.afe_levels(result["trim_code"], 0)
    t0, t1 = 1e-9, 1.3e-9

    def leg(sign):
        return f"PWL(0 {cm:.6f} {t0:.4e} {cm:.6f} {t0 + 20e-12:.4e} {cm + sign * delta / 2:.6f})"

    deck = ("* chain gain by a small step from the operating point\n"
            + ch.include(ctx.header, ctx.netlist, ["rx_afe"]) + ch.rails_dc()
            + f"Vsp sp 0 {leg(1)}\nVsn sn 0 {leg(-1)}\nRsp sp rxp 50\nRsn sn rxn 50\n"
            + ch.afe_instance(ctx.nl) + ch.code_sources(levels)
            + ch.slicer_load(ctx.nl) + ch.static_clock()
            + f".tran 0.5p {t1 + 10e-12:.4e}\n.control\nrun\n"
            + "let pad = v(rxp) - v(rxn)\nlet out = v(sbp) - v(sbn)\n")
    path = ch.values_path(ctx, "step_gain")
    for name, t in (("before", t0 - 10e-12), ("after", t1)):
        deck += (f"meas tran pad_{name} find pad at={t:.4e}\n"
                 f"meas tran out_{name} find out at={t:.4e}\n"
                 f"print pad_{name} out_{name} >> {path}\n")
    deck += ".endc\n.end\n"
    ch.run_deck(deck, ctx.work / "step_gain", "step_gain")
    f = ch.values(ctx, "step_gain", ["pad_before", "out_before", "pad_after", "out_after"])
    return (f["out_after"] - f["out_before"]) / (f["pad_after"] - f["pad_before"])


def main():
    work = ROOT / "build/review/f5_characterise" / CORNER
    header, netlist, vcc, vdd = ch.local_inputs(CORNER, work)
    log("characterisation at typical")
    r = ch.run(header, netlist, work, CORNER, vcc, vdd, jobs=2)
    ctx = ch.Context(header, netlist, work / "checks", CORNER, vcc, vdd)
    misses = []

    # chain gain at the lowest frequency against two operating points
    f = r["f"]
    h = r["h_fe"][0] * r["h_ctle"][0][0] * r["h_sb"][0]
    log("chain gain by a small step from the operating point")
    g = step_chain_gain(ctx, r)
    err = abs(h.real - g) / abs(g) * 100
    print(f"figure chain_gain_ac = {h.real:.4f}  (real part at {f[0] / 1e6:.0f} MHz, code 0)")
    print(f"figure chain_gain_step = {g:.4f}  (0.3 ns after a 10 mV step from the operating point)")
    print(f"figure chain_gain_error_pct = {err:.2f}")
    if g <= 0 or err > 5:
        misses.append(f"chain gain {h.real:.4f} by AC against {g:.4f} by a step")

    # boost at 8 GHz rises with the code
    k8 = int(np.argmin(np.abs(f - 8e9)))
    boost = 20 * np.log10(np.abs(r["h_ctle"][:, k8]) / np.abs(r["h_ctle"][:, 0]))
    print("figure boost_8ghz_db = " + " ".join(f"{b:.2f}" for b in boost))
    steps = np.diff(boost)
    if np.any(steps < -0.05) or boost[-1] - boost[0] < 3:
        misses.append(f"the boost at 8 GHz does not rise with the code: {np.round(boost, 2)}")

    # input impedance against the termination
    z = r["zin_diff"][0]
    print(f"figure zin_diff_ohm = {z.real:.2f}{z.imag:+.2f}j  (at {f[0] / 1e6:.0f} MHz)")
    print(f"figure rin_ohm = {r['rin_ohm']:.2f}  (trim code {r['trim_code']})")
    if abs(abs(z) - 2 * r["rin_ohm"]) > 0.1 * 2 * r["rin_ohm"]:
        misses.append(f"|zin_diff| {abs(z):.1f} ohm is not 2 x rin_ohm ({2 * r['rin_ohm']:.1f})")

    # the h1 and error DACs share one LSB current (R7)
    ratio = r["lsb_eth_mv"] / r["lsb_h1_mv"]
    print(f"figure lsb_eth_over_h1 = {ratio:.4f}")
    if abs(ratio - 1) > 0.02:
        misses.append(f"the error and h1 LSBs differ by {abs(ratio - 1) * 100:.1f} %")

    # a bench clock delayed by a known amount moves the decision instant by as much (F6)
    # Seed the late fine scan from the coarse scan of the characterisation, moved by the
    # skew, in place of a coarse scan of its own. A decision that did not move lies 10 ps
    # off the seed, past the scan's 9 ps half width: the scan then moves by its own width
    # and finds it there, so the shift reads about 0 and misses.
    log(f"fine decision scan with the clock source {SKEW * 1e12:.0f} ps late")
    op = {k: r[k] for k in ("cm_clock_in_v", "cm_ctle1_out_v")}
    seed = {"offset": r["decision_seed_offset_ps"] * 1e-12 + SKEW,
            "cross": r["decision_seed_cross_ps"] * 1e-12 + SKEW,
            "path": r["decision_seed_path_ps"] * 1e-12}
    late = ch.decision_fine(ctx, op, seed, skew=SKEW)
    shift = late["ck8_to_decision_ps"] - r["ck8_to_decision_ps"]
    pin = late["ck8_pin_offset_ps"] - r["ck8_pin_offset_ps"]
    print(f"figure ck8_to_decision_ps = {r['ck8_to_decision_ps']:.2f}")
    print(f"figure ck8_to_decision_late_ps = {late['ck8_to_decision_ps']:.2f}")
    print(f"figure decision_shift_ps = {shift:.2f}  (clock source {SKEW * 1e12:.0f} ps late)")
    print(f"figure pin_shift_ps = {pin:.2f}")
    if abs(shift - SKEW * 1e12) > 1.5 or abs(pin - SKEW * 1e12) > 0.5:
        misses.append(f"a {SKEW * 1e12:.0f} ps clock delay moved the decision by {shift:.2f} ps")

    print("result: pass" if not misses else "result: miss " + "; ".join(misses))


if __name__ == "__main__":
    main()
