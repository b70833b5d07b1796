"""Eye known answers"""
import sys

import numpy as np

from known import case, finish
import lane_plan
from model import measure
import sources

UI = lane_plan.UI


def waveform(bits, t_bit0, amplitude, floor, h1):
    """Bit k's UI carries a_k (A sin(pi f) - B) + h1 a_(k-1): conditioned height
    2 (A sin(pi f) - B), open where sin(pi f) > B / A."""
    a = 2.0 * np.asarray(bits, float) - 1.0
    t = np.arange(t_bit0, t_bit0 + len(bits) * UI, UI / 256)
    k = np.minimum(((t - t_bit0) / UI).astype(int), len(bits) - 1)
    f = (t - t_bit0) / UI - k
    previous = np.where(k > 0, a[np.maximum(k - 1, 0)], 0.0)
    return t, a[k] * (amplitude * np.sin(np.pi * f) - floor) + h1 * previous


def main():
    bits = sources.prbs7(160)
    amplitude, floor, h1, t_bit0 = 0.2, 0.1, 0.06, 1.3e-9
    t, v = waveform(bits, t_bit0, amplitude, floor, h1)

    height, centre, width = measure.eye_summary(*measure.conditioned_eye(t, v, bits, t_bit0, h1, skip=8, phases=256))
    want_width = 1 - 2 * np.arcsin(floor / amplitude) / np.pi
    case("conditioned height", abs(height - 2 * (amplitude - floor)) < 1e-3,
         f"{height * 1e3:.2f} mV, {2 * (amplitude - floor) * 1e3:.0f} expected")
    case("conditioned width", abs(width - want_width) < 2 / 256,
         f"{width:.4f} UI, {want_width:.4f} expected")
    case("centre", abs(centre - 0.5) < 2 / 256, f"{centre:.4f} UI")

    # without the DFE the tap closes the eye by 2 h1
    height, _, _ = measure.eye_summary(*measure.conditioned_eye(t, v, bits, t_bit0, 0.0, skip=8, phases=256))
    want = 2 * (amplitude - floor) - 2 * h1
    case("no-DFE height", abs(height - want) < 1e-3, f"{height * 1e3:.2f} mV, {want * 1e3:.0f} expected")

    # the wrong sign of h1 closes it by 4 h1
    height, _, _ = measure.eye_summary(*measure.conditioned_eye(t, v, bits, t_bit0, -h1, skip=8, phases=256))
    want = 2 * (amplitude - floor) - 4 * h1
    case("h1 sign flipped", abs(height - want) < 1e-3, f"{height * 1e3:.2f} mV, {want * 1e3:.0f} expected")

    # a grid started 0.1 UI early moves the centre by 0.1 UI, not the width
    height, centre, width = measure.eye_summary(*measure.conditioned_eye(t, v, bits, t_bit0 - 0.1 * UI, h1, skip=8, phases=256))
    case("centre follows the grid", abs(centre - 0.6) < 2 / 256 and abs(width - want_width) < 2 / 256,
         f"centre {centre:.4f}, width {width:.4f}")

    # a closed eye has no width
    t, v = waveform(bits, t_bit0, amplitude, 0.25, h1)
    height, _, width = measure.eye_summary(*measure.conditioned_eye(t, v, bits, t_bit0, h1, skip=8))
    case("closed eye", height < 0 and width == 0.0, f"{height * 1e3:.1f} mV, {width} UI")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
