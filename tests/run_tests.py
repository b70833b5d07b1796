"""Test runner"""
import argparse
import os
import subprocess
import sys
import threading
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
CPU_S = {}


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


def execute(command):
    """(exit status, stdout, stderr, wall s, CPU s, timed out) of one test; the CPU time is
    the test's own with every process it waited for (user plus system)."""
    started = time.monotonic()
    p = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True)
    streams = {}

    # Read both pipes while the test runs, so that neither fills
    def drain(name, pipe):
        streams[name] = pipe.read()

    readers = [threading.Thread(target=drain, args=(n, f)) for n, f in
               (("out", p.stdout), ("err", p.stderr))]
    for r in readers:
        r.start()
    expired = threading.Event()

    def expire():
        expired.set()
        p.kill()

    timer = threading.Timer(TIMEOUT_S, expire)
    timer.start()
    _, status, usage = os.wait4(p.pid, 0)
    timer.cancel()
    p.returncode = os.waitstatus_to_exitcode(status)
    for r in readers:
        r.join()
    return (p.returncode, streams.get("out", ""), streams.get("err", ""),
            time.monotonic() - started, usage.ru_utime + usage.ru_stime, expired.is_set())


def run(script):
    """(script, status, why, output); status pass, miss, fail or error."""
    progress(f"{script.stem}: start")
    command = ["sh", str(script)] if script.suffix == ".sh" else [sys.executable, str(script)]
    code, out, err, wall, cpu, expired = execute(command)
    CPU_S[script.stem] = cpu
    if expired:
        progress(f"{script.stem}: timed out")
        return script, "error", f"timed out after {TIMEOUT_S} s", ""
    result = [l for l in out.splitlines() if l.startswith("result:")]
    if code != 0 and not (result and result[-1].startswith("result: fail")):
        status, why = "error", f"exit {code}: {(err.strip() or out.strip())[-600:]}"
    elif not result:
        status, why = "error", "no result line"
    else:
        r = result[-1][len("result:"):].strip()
        if r == "pass" and code == 0:
            status, why = "pass", ""
        elif r.startswith("miss"):
            status, why = "miss", r[4:].strip()
        elif r.startswith("fail"):
            status, why = "fail", r[4:].strip()
        else:
            status, why = "error", f"unparsed result line: {r}"
    progress(f"{script.stem}: {status} ({wall:.1f} s wall, {cpu:.1f} s CPU)")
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
    print(f"CPU: {sum(CPU_S.values()) / 60:.1f} minutes in {len(CPU_S)} tests; the most: "
          + ", ".join(f"{n} {c:.0f} s" for n, c in sorted(CPU_S.items(), key=lambda x: -x[1])[:8]))
    print(f"listed misses: {totals['misses']}")
    print(f"tests: {totals['passed']} passed, {totals['failed']} failed")
    return 1 if totals["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
