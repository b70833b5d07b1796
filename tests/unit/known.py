"""Known-answer harness"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

RESULTS = []


def case(name, ok, detail=""):
    """One case: printed as it runs, counted at the end."""
    RESULTS.append(bool(ok))
    print(f"case {name}: {'pass' if ok else 'FAIL'}{('  ' + detail) if detail else ''}", flush=True)


def raises(fn, kind):
    try:
        fn()
    except kind:
        return True
    return False


def finish():
    failed = RESULTS.count(False)
    print("result: pass" if failed == 0 and RESULTS else f"result: fail {failed} of {len(RESULTS)} cases")
    return 1 if failed or not RESULTS else 0
