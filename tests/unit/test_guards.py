"""Guard and code known answers"""
import json
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from known import case, finish, raises
import lane
import lane_plan
from model import measure
import sources
import spicelib

LISTING = """
Circuit: * t

     5 : v1 vdd 0 1.2
     7 : r.x1.r1 {vdd} 0   2.000000000000000e+03
     8 : r.x1.r2 n0 0 1k
"""

RAW = """Title: * phase deck
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	vb	voltage
	2	xq1.t	voltage
	3	vcc#branch	current
Values:
 0	6.99e-09
	0.88
	0.12
	-0.003
 1	7.00e-09
	0.89
	0.13
	-0.003
"""

LOG = """Warning: Time: 2.10e-09 |Vce|=1.71 has exceeded Vce_max=1.6
Warning: Time: 1.00e-10 |Vce|=1.65 has exceeded Vce_max=1.6
Warning: Time: 3.50e-09 |Vbe|=1.2 has exceeded Vbe_max=1.1
"""


def main():
    bad = spicelib.braced_nodes(LISTING)
    case("renamed node found", len(bad) == 1 and "{vdd}" in bad[0], f"{bad}")
    case("clean listing passes", spicelib.braced_nodes(LISTING.replace("{vdd}", "vdd")) == [])

    signal, powerup, capped = lane.soa_warnings(LOG, 1.5e-9)
    case("SOA warnings split at the clock's start", (signal, powerup, capped) == (2, 1, False),
         f"{signal} with signal, {powerup} at power-up")
    case("unreadable SOA line raises",
         raises(lambda: lane.soa_warnings(LOG + "Vce has exceeded Vce_max\n", 1.5e-9), lane.BenchError))

    # an operating point's warning has no time and stands at t = 0
    op_log = ("Instance: q.x1.qnpn13g2 Model: x1:npn13g2_nx_vbic |Vce|=1.66 has exceeded "
              "Vce_max=1.6\n")
    case("an untimed SOA warning counts at t = 0", lane.soa_warnings(op_log, 0.0)[0] == 1
         and lane.soa_warnings(op_log + LOG, 1.5e-9)[:2] == (2, 2))

    # the power-up's end state and the runs' start from it
    state = spicelib.raw_voltages(RAW)
    case("end state from the raw file's last point", state == {"vb": 0.89, "xq1.t": 0.13},
         f"{state}")
    case("a raw file without values raises",
         raises(lambda: spicelib.raw_voltages(RAW.split("Values:")[0]), RuntimeError))
    case("a short raw file raises",
         raises(lambda: spicelib.raw_voltages(RAW.rsplit("-0.003", 1)[0]), RuntimeError))
    lines = spicelib.initial_conditions({"vb": 0.89, "xq1.t": 0.13, "0": 0.0})
    case("each .ic node gets its value and a matrix element",
         "v(vb)=0.89" in lines and "v(xq1.t)=0.13" in lines and "v(0)" not in lines
         and lines.count(" 0 1e-21") == 2, lines)

    case("ngspice Error line found", spicelib.failed_line("x\nError: unknown subckt: xd\n") ==
         "Error: unknown subckt: xd")
    case("timestep too small found", spicelib.failed_line("doAnalyses: TRAN:  Timestep too small\n")
         is not None)
    case("a deck's errors vector is no Error line",
         spicelib.failed_line("errors = 0.000e+00\ncompared = 7.2e+01\n") is None)

    bits = lane_plan.idac_bits(-21, 7)
    case("idac code -21", bits["s"] == 0 and [bits[f"u{i}"] for i in range(7)] == [1, 1, 0, 0, 0, 0, 0]
         and [bits[f"b{i}"] for i in range(3)] == [1, 0, 1], f"{bits}")
    case("idac code 0 is sign up", lane_plan.idac_bits(0, 3)["s"] == 1)
    case("idac beyond range raises", raises(lambda: lane_plan.idac_bits(32, 3), ValueError))

    # carry steps and the run's code phases (R8, T3)
    case("carry pair at -8", lane_plan.carry_pair(-8, 7) == (-7, -8), f"{lane_plan.carry_pair(-8, 7)}")
    case("carry pair at 21", lane_plan.carry_pair(21, 7) == (24, 23), f"{lane_plan.carry_pair(21, 7)}")
    case("carry pair at 63 stops at 56", lane_plan.carry_pair(63, 7) == (55, 56))
    case("h1 steps at -6", lane_plan.step_plan(-6, 51) == ("h1", -8, -7), f"{lane_plan.step_plan(-6, 51)}")
    case("h1 steps at 4", lane_plan.step_plan(4, 51) == ("h1", 8, 7), f"{lane_plan.step_plan(4, 51)}")
    for h1 in (-1, 0, 3, 63):
        plan = lane_plan.step_plan(h1, 51)
        case(f"eth steps where h1 is {h1}", plan == ("eth", 47, 48), f"{plan}")
    case("eth keeps its sign", lane_plan.step_plan(0, -45) == ("eth", -48, -47),
         f"{lane_plan.step_plan(0, -45)}")
    phases = lane_plan.code_phases({"h1": -6, "eth": 51}, lane_plan.PRBS_BITS)
    case("h1 phases", phases == [(0, -8, 0), (50, -7, 0), (90, -7, 51), (100, -6, 51)], f"{phases}")
    phases = lane_plan.code_phases({"h1": -1, "eth": 51}, lane_plan.PRBS_BITS)
    case("eth phases", phases == [(0, -1, 0), (90, -1, 47), (95, -1, 48), (100, -1, 51)],
         f"{phases}")
    for h1, eth in [(-8, 51), (-1, 54), (0, 45), (-49, 60), (5, 83)]:
        phases = lane_plan.code_phases({"h1": h1, "eth": eth}, lane_plan.PRBS_BITS)
        signs = {h1 >= 0} == {p[1] >= 0 for p in phases}
        first = [p for p in phases if p[0] < 100]
        carry = any(abs(a) // 8 != abs(b) // 8 and abs(abs(a) - abs(b)) == 1
                    for x, y in zip(first, first[1:]) for a, b in [(x[1], y[1]), (x[2], y[2])]
                    if (a, b) != (0, 0) and 0 not in (a, b))
        case(f"h1 {h1}, eth {eth}: one carry in the first half, trained codes after, no sign change",
             carry and phases[-1] == (100, h1, eth) and signs and phases[0][2] == 0, f"{phases}")
    levels = lane_plan.code_levels({"trim": 6, "ctle": 15, "h1": -1, "eth": 0, "offsets": [0] * 5},
                              {"eth": 0})
    case("eth code 0 takes the sign it is given", levels["ets"] == 0 and levels["h1s"] == 0)

    # the SE stretch (T6): SE on bit 8j+6 passes, on 8j+5 or 8j+7 it shows
    received = sources.prbs7(96)
    se6 = [received[8 * j + 6] for j in range(12)]
    stretch = list(range(1, 11))
    differences, neighbours = lane.se_stretch(se6, received, stretch)
    case("SE on 8j+6 passes", differences == [] and min(neighbours.values()) > 0,
         f"{differences} {neighbours}")
    for k in (-1, 1):
        se = [received[8 * j + 6 + k] for j in range(12)]
        differences, neighbours = lane.se_stretch(se, received, stretch)
        case(f"SE on 8j+{6 + k} fails", len(differences) == neighbours[k] > 0,
             f"{len(differences)} of {len(stretch)}")
    differences, neighbours = lane.se_stretch(se6, [0] * 96, stretch)
    case("a stretch of equal bits is blind", set(neighbours.values()) == {0}, f"{neighbours}")

    # VDD guard, +-3 % (T10): every idac of a typical run, alone unpowered, stops the bench
    cells = {}
    for line in (lane.ROOT / "tests/cases/vdd_cells_typical.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            cells[name] = float(value)
    total = cells.pop("total")
    dacs = [n for n in cells if "_dac_" in n]
    case("cells file read", len(cells) == 25 and len(dacs) == 10 and
         abs(sum(cells.values()) - total) < 1e-5 * total, f"{len(cells)} cells, {len(dacs)} DACs")
    caught = [n for n in dacs if lane.vdd_fault(total - cells[n], total)]
    case("one DAC unpowered stops the bench", len(caught) == len(dacs), f"{len(caught)} of {len(dacs)}")
    name, least = lane.least_dac(cells)
    case("least DAC found", name == "Xrx_dfe_dac_oop" and least > lane.VDD_BAND * total,
         f"{name} {100 * least / total:.1f} %")
    case("2.9 % low passes", lane.vdd_fault(0.971 * total, total) is None)
    case("3.1 % low stops", lane.vdd_fault(0.969 * total, total) is not None)
    case("3.1 % high stops", lane.vdd_fault(1.031 * total, total) is not None)
    case("no expected current stops", lane.vdd_fault(total, 0.0) is not None)

    # level shifters follow their bits (T10)
    levels = {"t0": 1, "t1": 0}
    good = [("t0", "xlane.xafe.t0h", 2.49, 2.50), ("t1", "xlane.xafe.t1h", 0.0, 0.01)]
    case("shifters at their rails pass", lane.shifter_faults(good, levels, 2.5) == [])
    for bad in ([("t0", "xlane.xafe.t0h", 1.1, 2.5)], [("t1", "xlane.xafe.t1h", 0.0, 2.4)],
                [("t0", "xlane.xafe.t0h", 1e-9, 1e-9)]):
        case(f"shifter {bad[0][1]} off its bit stops", len(lane.shifter_faults(bad, levels, 2.5)) == 1)
    shifters = lane.level_shifters()
    case("13 level shifters in rx_afe", len(shifters) == 13 and
         ("c3", "xlane.xafe.c3h2") in shifters, f"{len(shifters)}")

    # the 20 dB channel trains on its own model, in long mode (T13)
    with tempfile.TemporaryDirectory() as folder:
        params = Path(folder) / "model_params.json"
        shutil.copy(lane.ROOT / "tests/cases/model_params_typical.json", params)
        model = json.loads(params.read_text())
        trained = json.loads(lane.training_params(params, "20db").read_text())
        case("20 dB cursors under the long mode", trained["channels"] ==
             {"long": model["channels"]["20db"]} and trained["lsb_mv"] == model["lsb_mv"])
        case("long channel trains on the model as it is", lane.training_params(params, "long") == params)

    # 2 mA for the first half, 4 mA after: delivered current is minus the branch current
    ui8 = 8 * lane_plan.UI
    t = np.linspace(0, 20 * ui8, 20001)
    i = np.where(t < 10 * ui8, -2e-3, -4e-3)
    mean = measure.mean_current(t, i, 0.0)
    case("mean supply current", abs(mean - 3e-3) < 1e-6, f"{mean * 1e3:.4f} mA")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
