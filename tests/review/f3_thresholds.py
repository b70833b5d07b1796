"""F3: threshold DAC ranges and linearity at the slicer input"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import dfe  # noqa: E402
import spicelib  # noqa: E402

CORNERS = ["typical", "slow", "slow_cold", "fast"]
JOBS = 2

# h1 and the error threshold share ilsb (R7), so the error DAC's codes up to 63 are h1's
CODES = {"ofs": [0, 8, -8, 16, -16, 31, -31],
         "eth": [0, 8, -8, 32, -32, 63, -63, 96, -96, 127, -127]}
GUESS = {"ofs": 1.9e-3, "eth": 2.9e-3}

# ranges at the slicer input (F3): h1, and dLev + abs(h1) with 25 % margin; the preamp's
# slope at every code, 95 % or more of its slope at zero
NEED_MV = {"h1": 120.0, "eth": 325.0}
SLOPE_RATIO_MIN = 0.95

# Sweep each trip point over +-0.1 V in 2.67 ns, at the 75 mV/ns of the threshold deck's
# default sweep over a third of its span, once the code has held 1.5 ns (about three times
# the DAC's 0.48 ns sign settling).
T_SET = 1.5e-9
T_SWEEP = 8e-9 / 3
SPAN_V = 0.1


def corner_figures(corner):
    """Trip points of the offset and error-threshold DACs at one corner (schematic)."""
    work = ROOT / "build/review/f3" / corner
    c = spicelib.corners()[corner]
    header, cells = spicelib.header(corner), spicelib.cell_includes()
    fig = {}
    for use, codes in CODES.items():
        print(f"{corner}: {use} DAC at codes {codes}", flush=True)
        trip, slope, soa = dfe.trip_points(work, header, cells, float(c["vdd"]), use, codes,
                                           GUESS[use], T_SET, T_SWEEP, SPAN_V)
        cs = np.array(sorted(trip))
        tr = np.array([trip[k] for k in cs])
        step = (trip[8] - trip[-8]) / 16
        line = np.polyfit(cs, tr, 1)
        top = max(cs)
        fig[f"lsb_mv_{use}"] = abs(step)
        fig[f"full_scale_mv_{use}"] = min(abs(trip[top]), abs(trip[-top]))
        fig[f"inl_lsb_{use}"] = float(np.max(np.abs(tr - np.polyval(line, cs))) / abs(step))
        fig[f"monotonic_{use}"] = int(np.all(np.diff(tr) * np.sign(step) > 0))
        fig[f"preamp_slope_ratio_{use}"] = float(min(slope.values()) / slope[0])
        fig[f"idac_vce_max_v_{use}"] = soa["vce"]
        fig[f"idac_vbc_max_v_{use}"] = soa["vbc"]
        if use == "eth":
            fig["full_scale_mv_h1"] = min(abs(trip[63]), abs(trip[-63]))
    return corner, fig


def main():
    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(pool.map(corner_figures, CORNERS))
    misses = []
    for corner in CORNERS:
        fig = results[corner]
        for name, value in fig.items():
            print(f"figure {name}_{corner} = {value:.4g}")
        for use, need in NEED_MV.items():
            if fig[f"full_scale_mv_{use}"] < need:
                misses.append(f"{use} full scale {fig[f'full_scale_mv_{use}']:.0f} mV "
                              f"under {need:.0f} at {corner}")
        for use in CODES:
            if not fig[f"monotonic_{use}"]:
                misses.append(f"{use} DAC not monotonic at {corner}")
            if fig[f"preamp_slope_ratio_{use}"] < SLOPE_RATIO_MIN:
                misses.append(f"{use} preamp slope {fig[f'preamp_slope_ratio_{use}']:.2f} "
                              f"of its slope at zero at {corner}")
    print("result: pass" if not misses else "result: miss " + "; ".join(misses))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except dfe.BenchError as e:
        print(f"f3_thresholds failed: {e}", file=sys.stderr)
        sys.exit(1)
