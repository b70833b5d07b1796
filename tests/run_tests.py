"""Test runner"""
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# make test runs beside the sign-off in CI, where the R1 deck from its ramp at slow_cold
# passed 30 minutes on a loaded machine (run CI10); the time-out only guards against a hang
TIMEOUT_S = 3600
GROUPS = {"unit": "tests/unit/test_*.py", "logic": "tests/logic/check_*.sh",
          "review": "tests/review/*.py", "run": "tests/run/*.py"}

# The run group reads the last whole signoff run, so it runs only when asked for.
DEFAULT_GROUPS = ("unit", "logic", "review")
REVIEWED_GROUPS = ("review", "run")
STARTED = time.monotonic()


def progress(text):
    print(f"[test {time.monotonic() - STARTED:7.1f} s] {text}", file=sys.stderr, flush=True)


def listed_misses():
    """NAME reason, one a line; a listed review test's miss is printed, never passed."""
    f = ROOT / "tests/listed_misses.txt"
    out = {}
    if f.exists():
        for line in f.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("#"):
                name, _, why = line.partition(" ")
                out[name] = why.strip()
    return out


def run(script):
    """(script, status, why, output); status pass, miss, fail or error."""
    progress(f"{script.stem}: start")
    command = ["sh", str(script)] if script.suffix == ".sh" else [sys.executable, str(script)]
    try:
        p = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        progress(f"{script.stem}: timed out")
        return script, "error", f"timed out after {TIMEOUT_S} s", ""
    out = p.stdout
    result = [l for l in out.splitlines() if l.startswith("result:")]
    if p.returncode != 0 and not (result and result[-1].startswith("result: fail")):
        status, why = "error", f"exit {p.returncode}: {(p.stderr.strip() or out.strip())[-600:]}"
    elif not result:
        status, why = "error", "no result line"
    else:
        r = result[-1][len("result:"):].strip()
        if r == "pass" and p.returncode == 0:
            status, why = "pass", ""
        elif r.startswith("miss"):
            status, why = "miss", r[4:].strip()
        elif r.startswith("fail"):
            status, why = "fail", r[4:].strip()
        else:
            status, why = "error", f"unparsed result line: {r}"
    progress(f"{script.stem}: {status}")
    return script, status, why, out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", choices=sorted(GROUPS), default=None)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("TEST_JOBS", os.cpu_count() or 1)))
    a = ap.parse_args()
    known = listed_misses()
    totals = {"passed": 0, "failed": 0, "misses": 0}
    for group, pattern in GROUPS.items():
        if (a.only and group != a.only) or (not a.only and group not in DEFAULT_GROUPS):
            continue
        scripts = sorted(ROOT.glob(pattern))
        if not scripts:
            print(f"{group}: no tests found")
            totals["failed"] += 1
            continue
        with ThreadPoolExecutor(max(1, min(len(scripts), a.jobs))) as ex:
            results = list(ex.map(run, scripts))
        passed = failed = 0
        misses = []
        for script, status, why, out in results:
            name = script.stem
            print(f"==== {group} {name}: {status}{(' - ' + why) if why else ''}")
            for line in out.splitlines():
                if line.startswith("figure ") or (status != "pass" and line.startswith("case ")):
                    print("   ", line[len("figure "):] if line.startswith("figure ") else line)
            if status == "pass":
                passed += 1
                if name in known:
                    print(f"   listed miss {name} passes now: take it off tests/listed_misses.txt")
                    failed += 1
            elif status == "miss" and group in REVIEWED_GROUPS and name in known:
                misses.append(f"{name}: {why} (listed: {known[name]})")
            else:
                failed += 1
        for m in misses:
            print(f"   listed miss {m}")
        if group in REVIEWED_GROUPS:
            print(f"{group}: {len(misses)} listed misses (printed, not passed)")
        print(f"{group}: {passed} passed, {failed} failed")
        totals["passed"] += passed
        totals["failed"] += failed
        totals["misses"] += len(misses)
    print(f"listed misses: {totals['misses']}")
    print(f"tests: {totals['passed']} passed, {totals['failed']} failed")
    return 1 if totals["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
