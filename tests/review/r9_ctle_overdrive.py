#!/usr/bin/env python3
"""R9 CTLE overdrive"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib  # noqa: E402

DECK = ROOT / "benches/ctle.sp"
CAL_DECK = ROOT / "benches/ctle_cal.sp"
BUILD = ROOT / "build/ctle/review_r9"
STEP_MAX_DB = 1.6
VBC_SAT = 0.4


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


def run_cal(corner):
    """ctle_cal.sp at one corner: its figures and the SOA warnings after each state's marker."""
    title, _, body = CAL_DECK.read_text().partition("\n")
    text = title + "\n" + spicelib.header(corner) + spicelib.cell_includes() + body
    log = spicelib.run(text, BUILD / f"cal_{corner}", "ctle_cal")
    m = spicelib.measures(log)
    need = [f"{k}_cal{n}" + u for n in (0, 1)
            for k, u in (("vce_max", "_v"), ("vbc_max", "_v"), ("soa_devices", ""))]
    missing = [k for k in need if k not in m]
    if missing:
        raise RuntimeError(f"{corner}: measures missing from {CAL_DECK.name}: {missing}")
    warnings, state = {}, None
    for line in log.splitlines():
        if line.startswith("soa_phase "):
            state = line.split()[1]
            warnings[state] = 0
        elif "exceeded" in line and state is not None:
            warnings[state] += 1
    if set(warnings) != {"cal0", "cal1"}:
        raise RuntimeError(f"{corner}: {CAL_DECK.name} printed no soa_phase markers")
    return m, warnings


def main():
    misses = []
    res = {}
    try:
        for corner in ("slow_cold", "slow"):
            res[corner] = run(corner)
        cal = {c: run_cal(c) for c in ("fast", "slow_cold")}
    except Exception as e:  # ngspice failed or a measure is missing: the check can't run
        print(f"error: {e}")
        return 2
    for corner, (m, warnings) in cal.items():
        for n in (0, 1):
            vce, vbc = m[f"vce_max_cal{n}_v"], m[f"vbc_max_cal{n}_v"]
            print(f"figure ctle_cal{n}_vce_max_{corner}_v = {vce:.3f}")
            print(f"figure ctle_cal{n}_vbc_max_{corner}_v = {vbc:.3f}")
            print(f"figure ctle_cal{n}_soa_warnings_{corner} = {warnings[f'cal{n}']}")
            if corner == "fast" and (vce > 1.6 or warnings[f"cal{n}"] or m[f"soa_devices_cal{n}"]):
                misses.append(f"cal = {n} at fast: Vce {vce:.3f} V, "
                              f"{warnings[f'cal{n}']} SOA warnings")
            if corner == "slow_cold" and vbc >= VBC_SAT:
                misses.append(f"cal = {n} at slow_cold: Vbc {vbc:.3f} V (saturation)")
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
        print(f"figure ctle_boost_largest_step_db_{corner} = {max(steps):.3f}")
        if min(steps) <= 0:
            misses.append(f"boost does not rise with the code at {corner} "
                          f"(least step {min(steps):.3f} dB)")
        if max(steps) > STEP_MAX_DB:
            misses.append(f"hole in the code map at {corner} "
                          f"(largest step {max(steps):.3f} dB)")
    if misses:
        print("result: miss " + "; ".join(misses))
    else:
        print("result: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
