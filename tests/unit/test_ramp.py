"""Temperature ramp known answers"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from known import ROOT, case, finish, raises
import ramp
from model import budget
from model.lane_words import offset_codes
from model.lms import Lms

UI = ramp.UI
HEADER = ("* typical\n.lib models.lib mos_tt\n.option seed=1 reltol=1e-3\n.temp 25\n"
          ".param vdd=1.2\n.param vcc=2.5\n")


def bathtub(phases, half_width):
    """log10 BER falling linearly from 0 at +-half_width to -20 at the centre, so that
    1e-12 is met exactly within +-0.4 half_width."""
    return 10.0 ** np.minimum(0.0, -20.0 + 20.0 * np.abs(phases) / half_width)


def condition(temp, amplitude, decision_ps):
    """A cos^2 pulse two UI wide peaking at 200 ps, and block figures."""
    t = np.arange(-1e-9, 2e-9, 0.5e-12)
    x = (t - 200e-12) / UI
    p = np.where(np.abs(x) < 1, amplitude * np.cos(np.pi * x / 2) ** 2, 0.0)
    out = {k: 1.0 for k in ramp.Ramp.SCALARS}
    out.update(temp=float(temp), t=t, p=p, ck8_to_decision_ps=decision_ps,
               lsb_h1_mv=2.0 + temp / 100)
    return out


def bench(env, folder):
    """The bench under signoff's variables; (exit code, stdout)."""
    full = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VCC="2.5", SIGNOFF_VDD="1.2",
                SIGNOFF_CORNER="typical", SIGNOFF_NETLIST=str(folder / "cells.spice"), **env)
    p = subprocess.run([sys.executable, str(ROOT / "benches/ramp.py")], cwd=ROOT, env=full,
                       capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout


def main():
    # the corner's temperature line replaced, nothing else
    text = ramp.header_at(HEADER, 75)
    case("temperature line replaced", text == HEADER.replace(".temp 25", ".temp 75"),
         " / ".join(line for line in text.splitlines() if "temp" in line))
    case("header without a temperature line raises",
         raises(lambda: ramp.header_at(HEADER.replace(".temp 25\n", ""), 0), ramp.BenchError))
    case("header with two temperature lines raises",
         raises(lambda: ramp.header_at(HEADER + ".temp 0\n", 0), ramp.BenchError))

    # linear interpolation between the characterised temperatures
    temps = (0, 25, 50, 75, 100)
    values = [1.0, 3.0, 4.0, 4.0, 0.0]
    got = [float(ramp.interpolate(temps, values, t)) for t in (0, 10, 25, 60, 87.5, 100)]
    case("interpolated numbers", np.allclose(got, [1.0, 1.8, 3.0, 4.0, 2.0, 0.0]), f"{got}")
    arrays = [np.array([0.0, 1.0]), np.array([2.0, -1.0])]
    got = ramp.interpolate((0, 100), arrays, 25)
    case("interpolated arrays", np.allclose(got, [0.5, 0.5]), f"{got}")
    case("a temperature beyond the characterised raises",
         raises(lambda: ramp.interpolate(temps, values, 100.5), ramp.BenchError))
    case("a missing temperature's values raise",
         raises(lambda: ramp.interpolate(temps, values[:4], 50), ramp.BenchError))
    case("temperatures out of order raise",
         raises(lambda: ramp.interpolate((0, 50, 25), [0, 1, 2], 10), ramp.BenchError))

    # the ramp's pulses and sampling instant, halfway
    r = ramp.Ramp([condition(0, 0.1, 0.0), condition(100, 0.2, 10.0)], ck8_phase=190e-12)
    state = r.at(50)
    peak = float(np.max(state["p"]))
    case("pulse halfway", abs(peak - 0.15) < 1e-12, f"{peak}")
    case("sampling instant follows the decision delay", abs(state["sample"] - 195e-12) < 1e-18,
         f"{state['sample'] * 1e12:.3f} ps")
    want = 150 * np.cos(np.pi * (-5e-12 / UI) / 2) ** 2
    case("main cursor at the held instant", abs(state["cursors_mv"][1] - want) < 1e-6,
         f"{state['cursors_mv'][1]:.4f} against {want:.4f} mV")
    case("LSB halfway", abs(state["lsb_h1_mv"] - 2.5) < 1e-12)

    # margin with the sampling instant held
    phases = np.linspace(-UI, UI, 513)
    ber = bathtub(phases, 0.5 * UI)
    for sample, want in ((0.0, 0.4), (0.1 * UI, 0.2), (-0.05 * UI, 0.3), (0.25 * UI, 0.0)):
        got = ramp.held_margin(phases, ber, sample) / UI
        case(f"held margin at {sample / UI:+.2f} UI", abs(got - want) < 2e-3,
             f"{got:.4f} against {want} UI")
    width = budget.margin(phases, ber, 0.1 * UI) / UI
    case("model's margin unchanged around the instant", abs(width - 0.4) < 2e-3, f"{width:.4f}")

    # a dithering tap: the mean BER of two codes lies between the codes' own margins
    r = ramp.Ramp([condition(0, 0.1, 0.0), condition(100, 0.1, 0.0)], ck8_phase=200e-12)
    state = r.at(20)
    state.update(fe_noise_mv=1.0, slicer_noise_mv=1.0, slicer_sens_mv=2.0, gain=1.0)
    alone = [r.margin(state, {code: 1.0})[0] for code in (0, 10)]
    mixed = r.margin(state, {0: 0.5, 10: 0.5})[0]
    case("a wrong tap costs margin", alone[0] > alone[1] > 0, f"{alone[0]:.4f}, {alone[1]:.4f} UI")
    case("dither between the codes' margins", alone[1] <= mixed <= alone[0],
         f"{mixed:.4f} between {alone[1]:.4f} and {alone[0]:.4f} UI")
    centre = r.margin(state, {0: 1.0})[1]
    case("instant at the eye's middle", abs(centre) < 0.01, f"{centre:.4f} UI")

    # the least margin, whatever the order, the earliest of equals
    points = [(0.0, 0.52), (40.0, 0.31), (100.0, 0.44)]
    case("least margin", ramp.least(points) == (0.31, 40.0), f"{ramp.least(points)}")
    case("least margin, reversed", ramp.least(points[::-1]) == (0.31, 40.0))
    points = [(0.0, 0.25), (50.0, 0.5), (100.0, 0.75)]
    case("least at the start", ramp.least(points) == (0.25, 0.0))
    case("least at the start, reversed", ramp.least(points[::-1]) == (0.25, 0.0))
    case("earliest of equal margins", ramp.least([(10.0, 0.3), (20.0, 0.3)]) == (0.3, 10.0))
    case("no points raise", raises(lambda: ramp.least([]), ramp.BenchError))
    case("a margin that is not a number raises",
         raises(lambda: ramp.least([(0.0, 0.4), (50.0, float("nan"))]), ramp.BenchError))

    # code shares and pins
    case("code shares", ramp.shares([1, 1, 2, 3]) == {1: 0.5, 2: 0.25, 3: 0.25})
    case("no updates raise", raises(lambda: ramp.shares([]), ramp.BenchError))
    offsets = [0, -1, 5, -31, 17]
    case("offset pins", offset_codes(*ramp.pack_offsets(offsets)) == offsets)
    lms = Lms()
    lms.h1, lms.h1_negative, lms.threshold = 0, True, 48
    pins = ramp.pins_of({"ctle": 12, "offsets": [0] * 5}, lms)
    case("h1 at zero keeps its negative sign", pins[6:9] == (0, 0, 0) and pins[0] == 12, f"{pins}")

    # a missing input stops the bench before any figure
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        code, out = bench({"SIGNOFF_HEADER": str(folder / "absent.spice")}, folder)
        case("missing header fails", code != 0 and "margin_tracking_ui" not in out, f"exit {code}")
        (folder / "header.spice").write_text(HEADER.replace(".temp 25\n", ""))
        code, out = bench({"SIGNOFF_HEADER": str(folder / "header.spice")}, folder)
        case("header without a temperature fails", code != 0 and "margin" not in out,
             f"exit {code}")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
