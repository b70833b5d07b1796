"""R11 and R12: the lane's supply currents against the architecture's energy table, and
its eye at typical against the design target (90 mV, 0.5 UI at the slicer input).

The figures come from the lane bench at typical (benches/lane.py, transistors). CI runs that
bench inside `signoff run` just before `make test`; this test reads the figures it printed
there (build/signoff/lane/spec/lane/typical/command.log) and runs the bench itself only when
no such run is present. It prints where the figures came from.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "build/signoff/lane/spec/lane/typical/command.log",
           ROOT / "build/lane/typical_long/figures.txt"]

# Architecture, "Budgets", energy table (typical), by the lane's supply groups (mA)
BUDGET_MA = {"fe": 14.0, "eq": 12.0, "dfe": 12.5 + 2.0 + 4.0 + 0.8, "clk": 7.0 + 4.0,
             "dmx": 6.2, "aux": 1.0}
LANE_BUDGET_PJ = 9.93
EYE_MV, EYE_UI = 90.0, 0.5


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def main():
    fig, src = None, None
    for f in SOURCES:
        if f.exists():
            g = figures(f.read_text())
            if "energy_pj_per_bit" in g and "eye_height_mv" in g:
                fig, src = g, f
                break
    if fig is None:
        p = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--corner", "typical"],
                           cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            print(p.stderr[-2000:])
            sys.exit(1)
        fig, src = figures(p.stdout), "benches/lane.py --corner typical (run here)"
    print(f"figures from: {src}")
    need = [f"i_vcc_{g}_ma" for g in BUDGET_MA] + ["i_vdd_ma", "energy_pj_per_bit",
                                                   "eye_height_mv", "eye_width_ui"]
    missing = [n for n in need if n not in fig]
    if missing:
        print(f"missing figures: {missing}")
        sys.exit(1)
    over = []
    for g, b in BUDGET_MA.items():
        v = fig[f"i_vcc_{g}_ma"]
        print(f"figure i_vcc_{g}_ma = {v:.3f}  (budget {b:.1f})")
        if v > b * 1.05:
            over.append(f"{g} {v:.2f} mA > {b:.1f}")
    print(f"figure i_vdd_ma = {fig['i_vdd_ma']:.3f}")
    e = fig["energy_pj_per_bit"]
    print(f"figure energy_lane_pj_per_bit = {e:.3f}  (lane subtotal budget {LANE_BUDGET_PJ})")
    h, w = fig["eye_height_mv"], fig["eye_width_ui"]
    print(f"figure eye_height_typical_mv = {h:.1f}  (design target {EYE_MV})")
    print(f"figure eye_width_typical_ui = {w:.3f}  (design target {EYE_UI})")
    miss = []
    if e > LANE_BUDGET_PJ:
        miss.append(f"R11 lane energy {e:.2f} pJ/bit over the {LANE_BUDGET_PJ} subtotal")
    if over:
        miss.append("R11 groups over budget: " + "; ".join(over))
    if h < EYE_MV or w < EYE_UI:
        miss.append(f"R12 eye {h:.1f} mV / {w:.2f} UI under the {EYE_MV} mV / {EYE_UI} UI target")
    print("result: pass" if not miss else "result: miss " + " | ".join(miss))


if __name__ == "__main__":
    main()
