"""The project's own tests: one script a review finding in tests/review/ (make test).

Each script runs its bench (plain ngspice through benches/spicelib.py), prints
'figure NAME = VALUE' lines and ends with 'result: pass' or 'result: miss <why>'.
A miss listed in tests/listed_misses.txt (with its reason) is printed and does not fail;
an unlisted miss, a crash, a non-zero exit, a missing result line or a time-out fails.
Scripts run in parallel, one ngspice thread each, at most as many as there are cores.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 1800


def listed_misses():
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
    try:
        p = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True,
                           text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return script, "error", f"timed out after {TIMEOUT_S} s", ""
    out = p.stdout
    result = [l for l in out.splitlines() if l.startswith("result:")]
    if p.returncode != 0:
        return script, "error", f"exit {p.returncode}: {p.stderr.strip()[-600:]}", out
    if not result:
        return script, "error", "no result line", out
    r = result[-1][len("result:"):].strip()
    if r == "pass":
        return script, "pass", "", out
    if r.startswith("miss"):
        return script, "miss", r[4:].strip(), out
    return script, "error", f"unparsed result line: {r}", out


def main():
    scripts = sorted((ROOT / "tests/review").glob("*.py"))
    if not scripts:
        print("no review tests found")
        return 1
    known = listed_misses()
    jobs = max(1, min(len(scripts), os.cpu_count() or 1))
    with ThreadPoolExecutor(jobs) as ex:
        results = list(ex.map(run, scripts))
    passed = failed = 0
    misses = []
    for script, status, why, out in results:
        name = script.stem
        print(f"==== {name}: {status}{(' - ' + why) if why else ''}")
        for line in out.splitlines():
            if line.startswith("figure "):
                print("   ", line[len("figure "):])
        if status == "pass":
            passed += 1
        elif status == "miss" and name in known:
            passed += 1
            misses.append(f"{name}: {why} (listed: {known[name]})")
        else:
            failed += 1
    stale = [k for k in known if k not in {s.stem for s, st, _, _ in results if st == "miss"}]
    for k in stale:
        print(f"listed miss {k} no longer misses: take it off tests/listed_misses.txt")
        failed += 1
    if misses:
        print("listed misses (printed, not failing):")
        for m in misses:
            print("  ", m)
    print(f"review: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
