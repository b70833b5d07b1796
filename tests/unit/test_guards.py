"""Guard and code known answers"""
import sys

import numpy as np

from known import case, finish, raises
import lane
import spicelib

LISTING = """
Circuit: * t

     5 : v1 vdd 0 1.2
     7 : r.x1.r1 {vdd} 0   2.000000000000000e+03
     8 : r.x1.r2 n0 0 1k
"""

LOG = """Warning: Time: 2.10e-09 |Vce|=1.71 has exceeded Vce_max=1.6
Warning: Time: 1.00e-10 |Vce|=1.65 has exceeded Vce_max=1.6
Warning: Time: 3.50e-09 |Vbe|=1.2 has exceeded Vbe_max=1.1
"""


def main():
    bad = lane.braced_nodes(LISTING)
    case("renamed node found", len(bad) == 1 and "{vdd}" in bad[0], f"{bad}")
    case("clean listing passes", lane.braced_nodes(LISTING.replace("{vdd}", "vdd")) == [])

    signal, powerup, capped = lane.soa_warnings(LOG, 1.5e-9)
    case("SOA warnings split at the clock's start", (signal, powerup, capped) == (2, 1, False),
         f"{signal} with signal, {powerup} at power-up")
    case("unreadable SOA line raises",
         raises(lambda: lane.soa_warnings(LOG + "Vce has exceeded Vce_max\n", 1.5e-9), lane.BenchError))

    case("ngspice Error line found", spicelib.failed_line("x\nError: unknown subckt: xd\n") ==
         "Error: unknown subckt: xd")
    case("timestep too small found", spicelib.failed_line("doAnalyses: TRAN:  Timestep too small\n")
         is not None)
    case("a deck's errors vector is no Error line",
         spicelib.failed_line("errors = 0.000e+00\ncompared = 7.2e+01\n") is None)

    bits = lane.idac_bits(-21, 7)
    case("idac code -21", bits["s"] == 0 and [bits[f"u{i}"] for i in range(7)] == [1, 1, 0, 0, 0, 0, 0]
         and [bits[f"b{i}"] for i in range(3)] == [1, 0, 1], f"{bits}")
    case("idac code 0 is sign up", lane.idac_bits(0, 3)["s"] == 1)
    case("idac beyond range raises", raises(lambda: lane.idac_bits(32, 3), lane.BenchError))

    case("h1 step at 8", lane.h1_step(8) == (7, 8), f"{lane.h1_step(8)}")
    case("h1 step at -7", lane.h1_step(-7) == (-8, -7), f"{lane.h1_step(-7)}")
    case("h1 step at 21", lane.h1_step(21) == (24, 23), f"{lane.h1_step(21)}")
    case("h1 step at 5", lane.h1_step(5) == (8, 7), f"{lane.h1_step(5)}")
    case("h1 step at 2", lane.h1_step(2) == (1, 2), f"{lane.h1_step(2)}")

    # 2 mA for the first half, 4 mA after: delivered current is minus the branch current
    ui8 = 8 * lane.UI
    t = np.linspace(0, 20 * ui8, 20001)
    i = np.where(t < 10 * ui8, -2e-3, -4e-3)
    mean = lane.mean_current(t, i, 0.0)
    case("mean supply current", abs(mean - 3e-3) < 1e-6, f"{mean * 1e3:.4f} mA")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
