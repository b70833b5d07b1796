"""Pulse fit and window known answers"""
import sys

import numpy as np

from known import case, finish, raises
import lane_plan
from model import measure
import sources

UI = lane_plan.UI


def pulse(delay, lag):
    """A linear channel's pulse: 300 mV (x/tau)^2 exp(2 - x/tau), x = delay - lag."""
    x = np.maximum(delay - lag, 0.0) / 25e-12
    return 0.3 * x ** 2 * np.exp(2 - x) / 4


def line(bits, t_bit0, lag, offset):
    a = 2.0 * np.asarray(bits, float) - 1.0
    t = np.arange(0.0, t_bit0 + len(bits) * UI, 0.5e-12)
    v = np.full_like(t, offset)
    for k, ak in enumerate(a):
        v += ak * pulse(t - t_bit0 - k * UI, lag)
    return t, v


def fitted_cursors(bits, t_bit0, lag):
    t, v = line(bits, t_bit0, lag, 0.012)
    axis = np.arange(0, lag + 2e-9, UI / 32)
    truth = pulse(axis, lag)
    window = measure.pulse_window(axis, truth)
    measure.check_window(axis, truth, window, "model pulse")
    delay, fit = measure.fit_pulse(t, v, bits, t_bit0, window, skip=24)
    peak = measure.check_window(delay, fit, window, "fitted pulse")
    n, h = measure.cursors(delay, fit, lag + 50e-12)
    return delay, fit, truth, axis, peak - lag, h


def main():
    bits = sources.prbs7(200)
    t_bit0 = 1.0e-9

    delay, fit, truth, axis, peak, h = fitted_cursors(bits, t_bit0, 150e-12)
    error = np.max(np.abs(fit - np.interp(delay, axis, truth)))
    case("pulse fit", error < 0.5e-3, f"largest error {error * 1e3:.3f} mV, peak {peak * 1e12:.1f} ps after the lag")
    case("main cursor", abs(h[1] - 0.3) < 1e-3, f"h0 {h[1] * 1e3:.2f} mV, 300 expected")

    # 1.5 ns more channel delay: the same cursors
    _, _, _, _, peak2, h2 = fitted_cursors(bits, t_bit0, 1.65e-9)
    case("1.5 ns later, same cursors", np.allclose(h, h2, atol=1e-4) and abs(peak - peak2) < 1e-12,
         " ".join(f"{x * 1e3:.1f}" for x in h2))

    # a short channel: the window opens before the launch
    _, _, _, _, _, h3 = fitted_cursors(bits, t_bit0, 10e-12)
    case("window before the launch", np.allclose(h, h3, atol=1e-4), " ".join(f"{x * 1e3:.1f}" for x in h3))

    # a window that rests on the first channel's delay misses the later pulse
    t, v = line(bits, t_bit0, 1.65e-9, 0.0)
    axis = np.arange(0, 2e-9, UI / 32)
    window = measure.pulse_window(axis, pulse(axis, 150e-12))
    case("pulse outside its window raises",
         raises(lambda: measure.fit_pulse(t, v, bits, t_bit0, window, skip=40), measure.MeasureError))
    case("peak on the window's edge raises",
         raises(lambda: measure.check_window(axis, pulse(axis, 150e-12), (50e-12, 250e-12), "pulse"),
                measure.MeasureError))
    return finish()


if __name__ == "__main__":
    sys.exit(main())
