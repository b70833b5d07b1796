"""Bench sources without breakpoints"""
import sys
import tempfile
from pathlib import Path

import numpy as np

from known import case, finish, raises
import sources
import spicelib

TAU = 5e-12
# one step of 1 V at 100 ps, a 1 ps ramp about it
STEP = [(0.0, 0.0), (99.5e-12, 0.0), (100.5e-12, 1.0)]
# 1 V from 101 ps to 201 ps, repeated every 200 ps from 100 ps
SQUARE = [(0.0, 0.0), (1e-10, 0.0), (1.01e-10, 1.0), (2e-10, 1.0), (2.01e-10, 0.0), (3e-10, 0.0)]


def crossing(t, v, level, t_from):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level) & (t[:-1] >= t_from))[0][0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def simulate(text, folder, name, vectors, tstop, step):
    """(time, columns) of a transient of text, written by wrdata."""
    control = (f".control\ntran {step:g} {tstop:g} 0 {step:g}\nset wr_singlescale\n"
               f"wrdata {name}.dat {' '.join(vectors)}\n.endc\n.end\n")
    print(f"running {name}", flush=True)
    spicelib.run(f"* {name}\n.option reltol=1e-3\n{text}{control}", folder, name)
    d = np.loadtxt(Path(folder) / f"{name}.dat")
    return d[:, 0], d[:, 1:]


def main():
    # a step's closed-form edge, and its last value held past the end
    t, v = sources.two_pole_points(STEP, TAU, 300e-12)
    t50 = crossing(t, v, 0.5, 0.0) - 100e-12
    t2080 = crossing(t, v, 0.8, 0.0) - crossing(t, v, 0.2, 0.0)
    case("50 % point of a step", abs(t50 - sources.T50_PER_TAU * TAU) < 0.02e-12,
         f"{t50 * 1e12:.3f} ps against {sources.T50_PER_TAU * TAU * 1e12:.3f} ps")
    case("20-80 % time of a step", abs(t2080 - sources.T2080_PER_TAU * TAU) < 0.02e-12,
         f"{t2080 * 1e12:.3f} ps against {sources.T2080_PER_TAU * TAU * 1e12:.3f} ps")
    case("rest before the step", float(np.interp(99.5e-12, t, v)) == 0.0 and 99.5e-12 in t)
    case("last value held", t[-1] > 1e-9 and v[-1] == v[-2] and abs(v[-1] - 1.0) < 1e-6,
         f"last point {t[-1]:.3g} s, {v[-1]:.6f} V")

    # a repeated source written out to the end
    t, v = sources.two_pole_points(SQUARE, TAU, 1e-9, repeat=1e-10)
    late = [float(np.interp(x, t, v)) for x in (190e-12, 290e-12, 790e-12, 890e-12)]
    case("repeat settles high and low", abs(late[0] - 1) < 1e-3 and abs(late[1]) < 1e-3,
         f"{late[0]:.4f} V, {late[1]:.4f} V")
    case("repeat every 200 ps", abs(late[2] - late[0]) < 1e-4 and abs(late[3] - late[1]) < 1e-4,
         f"{late[2]:.4f} V, {late[3]:.4f} V")
    case("written out past the end", t[-2] >= 1e-9, f"last written {t[-2] * 1e12:.0f} ps")

    # the transmitter and the clock against their PWL and filter, at the lane's largest step
    with tempfile.TemporaryDirectory() as tmp:
        bits = sources.prbs7(24)
        tstop = 100e-12 + 26 * 62.5e-12
        loads = "Rlp op 0 50\nRln on 0 50\nRcp cp 0 50\nRcn cn 0 50\n"
        vectors = ["v(op)", "v(on)", "v(cp)", "v(cn)"]

        def drive(until):
            return (sources.tx_netlist(bits, "op", "on", t0=100e-12, smooth_until=until)
                    + sources.clock_netlist("cp", "cn", delay=37e-12, smooth_until=until))
        b_text = drive(tstop)
        case("no PWL source left", "PWL(" not in b_text and b_text.count("V=pwl(time,") == 2)
        t_ref, v_ref = simulate(drive(None) + loads, tmp, "reference", vectors, tstop, 0.05e-12)
        t_b, v_b = simulate(b_text + loads, tmp, "smooth", vectors, tstop, 3e-12)
        for name, k in (("data", 0), ("clock", 2)):
            ref = v_ref[:, k] - v_ref[:, k + 1]
            got = v_b[:, k] - v_b[:, k + 1]
            worst = float(np.max(np.abs(got - np.interp(t_b, t_ref, ref))))
            case(f"{name} within 5 mV of the filtered PWL", worst < 5e-3 and np.ptp(ref) > 0.5,
                 f"worst {worst * 1e3:.2f} mV of {np.ptp(ref) * 1e3:.0f} mVppd")
            shift = crossing(t_b, got, 0.0, 1e-9) - crossing(t_ref, ref, 0.0, 1e-9)
            case(f"{name} edge in place", abs(shift) < 0.3e-12, f"{shift * 1e12:+.2f} ps")

    # garbled points
    case("falling times raise",
         raises(lambda: sources.two_pole_points([(0, 0), (2e-10, 1), (1e-10, 0)], TAU, 1e-9), ValueError))
    case("a non-number raises",
         raises(lambda: sources.two_pole_points([(0, 0), (1e-10, float("nan"))], TAU, 1e-9), ValueError))
    case("one point raises", raises(lambda: sources.two_pole_points([(0, 0)], TAU, 1e-9), ValueError))
    case("a repeat from a time it does not hold raises",
         raises(lambda: sources.two_pole_points(SQUARE, TAU, 1e-9, repeat=1.5e-10), ValueError))
    return finish()


if __name__ == "__main__":
    sys.exit(main())
