"""Timing estimate known answers"""
import os
import re
import subprocess
import sys

from known import ROOT, case, finish

CASES = ROOT / "tests" / "cases" / "timing"
LIBRARIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "lib")
SLOW = os.path.join(LIBRARIES, "sg13g2_stdcell_slow_1p08V_125C.lib")


def sta(script, period):
    """Runs OpenSTA on the register pairs; its output and exit code."""
    env = dict(os.environ, TIMING_CORNER="slow", TIMING_LIB=SLOW, TIMING_PERIOD=str(period),
               TIMING_NETLIST=str(CASES / "pairs.v"), TIMING_SDC=str(CASES / "pairs.sdc"))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=120)
    return p.stdout + p.stderr, p.returncode


def figures(text):
    return {m[0]: float(m[1]) for m in re.findall(r"^(\w+) = (-?[0-9.]+)$", text, re.M)}


def main():
    # The printed setup slack moves with the period, the hold slack does not
    short, short_code = sta(ROOT / "rtl" / "timing.tcl", 4)
    long, long_code = sta(ROOT / "rtl" / "timing.tcl", 8)
    a, b = figures(short), figures(long)
    ok = short_code == 0 and long_code == 0 and "setup_slack_slow_ns" in a
    ok = ok and "setup_slack_slow_ns" in b
    case("setup slack follows the period", ok and
         abs(b["setup_slack_slow_ns"] - a["setup_slack_slow_ns"] - 4.0) <= 0.001,
         f"{a.get('setup_slack_slow_ns')} ns at 4 ns, {b.get('setup_slack_slow_ns')} ns at 8 ns")
    case("hold slack ignores the period", ok and
         a.get("hold_slack_slow_ns") == b.get("hold_slack_slow_ns") is not None,
         f"{a.get('hold_slack_slow_ns')} ns and {b.get('hold_slack_slow_ns')} ns")

    # A word-rate pair has one period more for setup and the same hold as a plain pair
    text, code = sta(CASES / "pairs.tcl", 4)
    pairs = {(m[0], m[1]): float(m[2])
             for m in re.findall(r"^pair (\S+) (max|min) (-?[0-9.]+)$", text, re.M)}
    ok = code == 0 and len(pairs) == 4
    case("word-rate pair has two cycles", ok and
         abs(pairs[("lane.lms.second", "max")] - pairs[("lane.other[1]", "max")] - 4.0) <= 0.001,
         str(pairs))
    case("word-rate pair holds on its launching edge", ok and
         abs(pairs[("lane.lms.second", "min")] - pairs[("lane.other[1]", "min")]) <= 0.001)

    # A kit that is not there stops the estimate
    env = dict(os.environ, PDK_ROOT=str(ROOT / "build" / "nokit"))
    p = subprocess.run(["sh", str(ROOT / "rtl" / "timing.sh")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    case("missing Liberty fails", p.returncode != 0 and "no Liberty file" in p.stdout,
         p.stdout.strip().splitlines()[-1] if p.stdout.strip() else "no output")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
