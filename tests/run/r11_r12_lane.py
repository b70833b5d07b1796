"""R11 and R12 on the lane run"""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/lane"

# energy table of the architecture's budgets, typical, by supply group (mA)
BUDGET_MA = {"fe": 14.0, "eq": 12.0, "dfe": 12.5 + 2.0 + 4.0 + 0.8, "clk": 7.0 + 4.0,
             "dmx": 6.2, "aux": 1.0}
LANE_BUDGET_PJ = 9.93
EYE_MV, EYE_UI = 90.0, 0.5
EYE_CORNERS = ["slow", "slow_cold"]


def lane_figures(corner):
    """The lane bench's printed figures at a corner, from the last whole signoff run only.

    signoff empties build/signoff/lane at the start of every run, so what lies there with
    its report.json is that run's output; a working tree's own runs are never read."""
    log = RUN / "spec/lane" / corner / "command.log"
    if not log.exists():
        raise SystemExit(f"no lane output at {corner} in the last signoff run ({log})")
    text = log.read_text(errors="replace")
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text, re.M)}


def main():
    report = RUN / "report.json"
    if not report.exists():
        print(f"no signoff run report ({report}): run `make signoff` first")
        sys.exit(1)
    verdict = json.loads(report.read_text()).get("verdict")
    print(f"figures from the signoff run of {report} (verdict {verdict})")
    miss = []

    # R11 at typical
    fig = lane_figures("typical")
    need = [f"i_vcc_{g}_ma" for g in BUDGET_MA] + ["i_vdd_ma", "i_vdd_expected_ma",
                                                   "energy_pj_per_bit"]
    missing = [n for n in need if n not in fig]
    if missing:
        print(f"missing figures at typical: {missing}")
        sys.exit(1)
    over = []
    for g, b in BUDGET_MA.items():
        v = fig[f"i_vcc_{g}_ma"]
        print(f"figure i_vcc_{g}_ma = {v:.3f}  (budget {b:.1f})")
        if v > b * 1.05:
            over.append(f"{g} {v:.2f} mA > {b:.1f}")
    print(f"figure i_vdd_ma = {fig['i_vdd_ma']:.3f}  (cells' sum {fig['i_vdd_expected_ma']:.3f})")
    e = fig["energy_pj_per_bit"]
    print(f"figure energy_lane_pj_per_bit = {e:.3f}  (lane subtotal {LANE_BUDGET_PJ})")
    if e > LANE_BUDGET_PJ:
        miss.append(f"R11 lane energy {e:.2f} pJ/bit over the {LANE_BUDGET_PJ} subtotal")
    if over:
        miss.append("R11 groups over budget: " + "; ".join(over))

    # R12 at both slow corners
    for corner in EYE_CORNERS:
        fig = lane_figures(corner)
        if "eye_height_mv" not in fig or "eye_width_ui" not in fig:
            print(f"missing eye figures at {corner}")
            sys.exit(1)
        h, w = fig["eye_height_mv"], fig["eye_width_ui"]
        print(f"figure eye_height_{corner}_mv = {h:.1f}  (design target {EYE_MV})")
        print(f"figure eye_width_{corner}_ui = {w:.3f}  (design target {EYE_UI})")
        if h < EYE_MV or w < EYE_UI:
            miss.append(f"R12 eye at {corner} {h:.1f} mV, {w:.2f} UI under the "
                        f"{EYE_MV:.0f} mV, {EYE_UI} UI target")
    print("result: pass" if not miss else "result: miss " + " | ".join(miss))


if __name__ == "__main__":
    main()
