"""Sample position known answers"""
import sys

import numpy as np

from known import case, finish
import lane_plan
from model import measure

UI = lane_plan.UI


def main():
    # an 8 GHz clock at the pins, rising at 10 ps after each even bit's start
    t_bit0 = 2.0e-9
    t = np.arange(0, 12e-9, 0.25e-12)
    clock = np.sin(2 * np.pi * 8e9 * (t - t_bit0 - 10e-12))
    rises = measure.rising_crossings(t, clock, 3e-9)
    phase = np.mod((rises - t_bit0) / UI, 1.0)
    case("clock crossings", np.allclose(phase, 10e-12 / UI, atol=1e-3), f"{phase[:3]}")

    # decided 21.25 ps after the pins: 0.5 UI, on a centre of 0.5 UI
    base = measure.sample_offset_ui(rises, 21.25e-12, t_bit0, 0.5)
    case("on the centre", abs(base) < 1e-3, f"{base:.4f} UI")

    # a decision delay 10 ps longer moves the figure by 10 ps (F6)
    for shift in [10e-12, -25e-12, 20e-12]:
        moved = measure.sample_offset_ui(rises, 21.25e-12 + shift, t_bit0, 0.5)
        want = shift / UI
        case(f"decision delay {shift * 1e12:+.0f} ps", abs(moved - base - want) < 1e-3,
             f"{moved - base:.4f} UI, {want:.4f} expected")

    # the eye centre moves it the other way
    moved = measure.sample_offset_ui(rises, 21.25e-12, t_bit0, 0.3)
    case("eye centre 0.2 UI earlier", abs(moved - 0.2) < 1e-3, f"{moved:.4f} UI")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
