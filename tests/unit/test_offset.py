"""Offset bench known answers"""
import sys

import numpy as np

from known import case, finish, raises
import offset

LOG = """Instance: q.xdac_oep.xcore.xqp.qnpn13g2 Model: x:npn13g2_nx_vbic Time: 2.1e-09 |Vce|=1.71 has exceeded Vce_max=1.6
Instance: q.xsl_ep.xqpt1.qnpn13g2 Model: x:npn13g2_nx_vbic Time: 1.0e-10 |Vce|=1.65 has exceeded Vce_max=1.6
"""


def latch_waves(seg_end, up_mv, down_mv, program, gain=2.0, dt=0.5e-12):
    """Waveforms of an ideal latch on a ramp program: decisions with a band from down_mv to
    up_mv, and a master differential linear in the input about the trip point of the ramp
    it is on (up or down)."""
    t = np.arange(0.0, offset.tk(seg_end) + 300e-12, dt)
    ck = np.sin(2 * np.pi * (t - offset.T0) / offset.PER)
    pts = [(0.0, 0.0)] + program["inj"]
    vd = 1e-3 * np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    edges = offset.T0 + offset.PER * np.arange(0, int(t[-1] / offset.PER))
    q, m = np.zeros_like(t), np.zeros_like(t)
    last = 0
    down_start = offset.tk(program["seg"]["down"][0])
    for th in edges:
        v = np.interp(th, t, vd)
        last = 1 if v >= 1e-3 * up_mv else 0 if v <= 1e-3 * down_mv else last
        after = t >= th
        q[after] = 0.3 if last else -0.3
        trip_mv = down_mv if th > down_start else up_mv
        m[after] = gain * (v - 1e-3 * trip_mv)
    w = {"time": t, "ck": ck, "vd": vd}
    for sl in offset.SLICERS:
        w[f"q_{sl}"], w[f"m_{sl}"] = q, m
    return w


def main():
    count = offset.soa_count(LOG, 1.5e-9)
    case("SOA warnings split at the end of power-up", count == (1, 1), f"{count}")
    case("unreadable SOA line raises",
         raises(lambda: offset.soa_count(LOG + "|Vce| has exceeded\n", 1.5e-9), offset.BenchError))

    trim, hold = offset.schedule()
    up, down = hold["seg"]["up"], hold["seg"]["down"]
    values = dict(hold["inj"])
    x = offset.X_HOLD
    case("residual ramp spans its amplitude",
         values[offset.tk(up[0])] == -x and values[offset.tk(up[1])] == x
         and values[offset.tk(down[1])] == -x, f"{x} mV")
    case("residual ramp at 8 mV a clock", 2 * x / (up[1] - up[0]) == 8.0)
    case("trim steps follow the untrimmed ramps",
         trim["steps"][0][0] > trim["seg"]["down"][1] and len(trim["steps"]) == len(offset.STEPS))
    case("residual ramps start with the untrimmed ones", trim["seg"]["up"][0] == up[0])
    case("hold program drives the injection",
         offset.program("hold") == ["alter einjp_t gain = 0", "alter einjp_h gain = 1",
                                    "alter einjn_t gain = 0", "alter einjn_h gain = -1"])

    # an ideal latch with a band from -1.1 to +3.3 mV: residual +1.1 mV, hysteresis 4.4 mV
    w = latch_waves(hold["end"], 3.3, -1.1, hold)
    outside = [0]
    u, d, width, side = offset.trip(w, hold["seg"], "ep", 0.0, "known", outside)
    case("up trip point", abs(u - 3.3e-3) < 1e-5, f"{1e3 * u:+.3f} mV")
    case("down trip point", abs(d - -1.1e-3) < 1e-5, f"{1e3 * d:+.3f} mV")
    case("bracket of one clock", abs(width - 8e-3) < 0.5e-3, f"{1e3 * width:.2f} mV")
    case("no trip beyond the ramp", side == 0 and outside == [0])

    w = latch_waves(hold["end"], 30.0, 26.0, hold)
    outside = [0]
    u, d, width, side = offset.trip(w, hold["seg"], "op", 0.0, "known", outside)
    case("trip beyond the ramp is a bound on its side", side == 1 and outside[0] >= 1,
         f"side {side}, {outside[0]} ramps out")

    # the clock's B-source trapezoid against the PULSE it stands for: crossings, period, end
    pts = offset.clock_points(2e-9)
    times = np.array([q[0] for q in pts])
    volts = np.array([q[1] for q in pts])
    grid = np.arange(0.0, 2.2e-9, 0.05e-12)
    ck = np.interp(grid, times, volts)
    rise = grid[1:][(ck[:-1] < 0) & (ck[1:] >= 0)]
    fall = grid[1:][(ck[:-1] >= 0) & (ck[1:] < 0)]
    case("clock's first rising crossing at T0", abs(rise[0] - offset.T0) < 0.1e-12,
         f"{1e12 * rise[0]:.2f} ps")
    case("clock falls half a period after it rises", abs(fall[0] - rise[0] - offset.PER / 2) < 0.1e-12,
         f"{1e12 * (fall[0] - rise[0]):.2f} ps")
    case("clock period", np.allclose(np.diff(rise), offset.PER, atol=0.1e-12),
         f"{1e12 * np.mean(np.diff(rise)):.2f} ps")
    case("clock held low past its end", volts[-1] == volts[-2] == -0.3 and times[-1] > 2e-9)
    phase = np.mod(grid - offset.T_CK, offset.PER)
    shape = np.interp(phase, [0, 25e-12, 62.5e-12, 87.5e-12, offset.PER], [-0.3, 0.3, 0.3, -0.3, -0.3])
    pulse = np.where(grid < offset.T_CK, -0.3, shape)
    keep = grid < 2e-9
    case("clock follows PULSE(-0.3 0.3 T_CK 25p 25p 37.5p 125p)",
         np.max(np.abs(ck[keep] - pulse[keep])) < 1e-9, f"{np.max(np.abs(ck[keep] - pulse[keep])):.2e} V")

    inj = offset.inj_points(hold["inj"])
    case("injection program in leg volts, held at zero after it",
         inj[0] == (0.0, 0.0) and inj[-1][1] == 0.0 and inj[-1][0] > inj[-2][0]
         and abs(min(v for _, v in inj) + offset.PRESET * x * offset.LEG_PER_MV) < 1e-12,
         f"{min(v for _, v in inj):.4f} V")
    line = offset.pwl_source("ckn", "cksrcn", "ckcm", [(0.0, -0.3), (1e-9, 0.3)], -1.0)
    case("B source names its nodes and negates the other leg",
         line.startswith("Bckn cksrcn ckcm V=pwl(time,") and "0,0.3" in line and "1e-09,-0.3" in line,
         line.replace("\n", " "))
    case("points out of order raise",
         raises(lambda: offset.pwl_source("x", "a", "0", [(1e-9, 0.0), (0.5e-9, 1.0)]), offset.BenchError))
    case("no points raise", raises(lambda: offset.pwl_source("x", "a", "0", []), offset.BenchError))
    case("a value that is not a number raises",
         raises(lambda: offset.pwl_source("x", "a", "0", [(0.0, 0.0), (1e-9, float("nan"))]),
                offset.BenchError))

    bits = offset.set_code(2, -21)
    case("offset code -21", "alter ec_o2s gain = 0" in bits and "alter ec_o2u1 gain = 1" in bits
         and "alter ec_o2u2 gain = 0" in bits and "alter ec_o2b0 gain = 1" in bits
         and "alter ec_o2b1 gain = 0" in bits and "alter ec_o2b2 gain = 1" in bits, f"{bits}")

    # a DAC of -2 mV a code and a band from -9.0 to -7.0 mV: the walk centres on code 4
    path = [(0, 0.0, 1), (16, -32e-3, 0), (8, -16e-3, 0), (4, -8e-3, 0), (2, -4e-3, 1)]
    code, visited = offset.walk(path, 3, -7.0e-3, -9.0e-3)
    case("walk takes the band's middle", code == 4, f"code {code}, walk {visited}")

    class Solver:
        def __init__(self):
            self.commands = []

        def do(self, commands):
            self.commands += commands

    tries = []

    def phase(step):
        tries.append(step)
        if step == "5p":
            raise offset.BenchError("ngspice failed: doAnalyses: TRAN:  Timestep too small")
        return step

    solver = Solver()
    result, step = offset.retried(solver, ["5p", "3p"], "known", phase)
    case("finer step after a time-step stop", (result, step, tries) == ("3p", "3p", ["5p", "3p"])
         and "destroy all" in solver.commands, f"{tries}")
    case("other failures raise at once",
         raises(lambda: offset.retried(solver, ["5p", "3p"], "known",
                                       lambda s: (_ for _ in ()).throw(offset.BenchError("Error: x"))),
                offset.BenchError))
    return finish()


if __name__ == "__main__":
    sys.exit(main())
