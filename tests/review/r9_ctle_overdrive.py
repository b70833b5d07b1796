#!/usr/bin/env python3
"""Review finding R9: CTLE switch overdrive and boost range (schematic, benches/ctle.sp).

R9: hv switches on the CTLE emitter nodes had 0.1 to 0.45 V of overdrive at slow_cold, so at
code 15 the switch capped the boost, and wide switches lifted code 0's boost. The fix puts the
CS legs on bottom plates grounded by hv nmos with Vgs = VCC and leaves RS unswitched.

This runs benches/ctle.sp (both CTLE stages in cascade into slicer_buffer and five slicers,
codes through level_shift) with plain ngspice at slow_cold and slow, and holds:
  - the least overdrive (Vgs - Vth, body effect included, from the operating point) of any
    switch that is on, at slow_cold: >= 0.5 V;
  - boost at 8 GHz over DC of both stages: least <= 3 dB and most >= 13 dB at slow and
    slow_cold (the rows ctle_boost_least, ctle_boost_most);
  - the boost rises with the code (codes 0..7 short channel, 8..15 long).
Exits non-zero only when ngspice fails or a figure is missing.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib  # noqa: E402

DECK = ROOT / "benches/ctle.sp"
BUILD = ROOT / "build/ctle/review_r9"


def run(corner):
    title, _, body = DECK.read_text().partition("\n")
    text = title + "\n" + spicelib.header(corner) + spicelib.cell_includes() + body
    m = spicelib.measures(spicelib.run(text, BUILD / corner, "ctle"))
    need = ["switch_overdrive_min_v", "cs_switch_overdrive_min_v", "cal_switch_overdrive_v",
            "boost_min_db", "boost_max_db"] + [f"boost_db_c{i}" for i in range(16)]
    missing = [k for k in need if k not in m]
    if missing:
        raise RuntimeError(f"{corner}: measures missing from {DECK.name}: {missing}")
    return m


def main():
    misses = []
    res = {}
    try:
        for corner in ("slow_cold", "slow"):
            res[corner] = run(corner)
    except Exception as e:  # ngspice failed or a measure is missing: the check can't run
        print(f"error: {e}")
        return 2
    sc = res["slow_cold"]
    od = sc["switch_overdrive_min_v"]
    print(f"figure ctle_switch_overdrive_min_v = {od:.3f}")
    print(f"figure ctle_cs_switch_overdrive_min_v = {sc['cs_switch_overdrive_min_v']:.3f}")
    print(f"figure ctle_cal_switch_overdrive_v = {sc['cal_switch_overdrive_v']:.3f}")
    if od < 0.5:
        misses.append(f"switch overdrive {od:.3f} V < 0.5 V at slow_cold")
    for corner, m in res.items():
        bmin, bmax = m["boost_min_db"], m["boost_max_db"]
        print(f"figure ctle_boost_min_db_{corner} = {bmin:.2f}")
        print(f"figure ctle_boost_max_db_{corner} = {bmax:.2f}")
        if bmin > 3:
            misses.append(f"boost_min {bmin:.2f} dB > 3 dB at {corner}")
        if bmax < 13:
            misses.append(f"boost_max {bmax:.2f} dB < 13 dB at {corner}")
        curve = [m[f"boost_db_c{i}"] for i in range(16)]
        steps = [b - a for a, b in zip(curve, curve[1:])]
        print(f"figure ctle_boost_least_step_db_{corner} = {min(steps):.3f}")
        if min(steps) <= 0:
            misses.append(f"boost does not rise with the code at {corner} "
                          f"(least step {min(steps):.3f} dB)")
    if misses:
        print("result: miss " + "; ".join(misses))
    else:
        print("result: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
