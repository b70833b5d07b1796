"""ctle code map steps"""
import os
import re
import sys
from pathlib import Path

CODES = 16
BOOST_LINE = re.compile(r"^\s*boost_db_c(\d+)\s*=\s*(\S+)\s*$", re.M)


def boosts(log):
    """Boost (dB) at every code, in code order, from the deck's boost_db_cN lines. A code
    missing, given twice or beyond the map, or a value that is not a finite number, raises."""
    found = {}
    for m in BOOST_LINE.finditer(log):
        code = int(m.group(1))
        if code >= CODES:
            raise RuntimeError(f"boost_db_c{code}: no such code")
        if code in found:
            raise RuntimeError(f"boost_db_c{code} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise RuntimeError(f"boost_db_c{code} = {m.group(2)}: not a number") from None
        if value != value or abs(value) == float("inf"):
            raise RuntimeError(f"boost_db_c{code} = {m.group(2)}: not finite")
        found[code] = value
    missing = [c for c in range(CODES) if c not in found]
    if missing:
        raise RuntimeError(f"no boost printed for codes {missing}")
    return [found[c] for c in range(CODES)]


def steps(curve):
    """(least, largest) rise of the boost from each code to the next, in dB."""
    rise = [b - a for a, b in zip(curve, curve[1:])]
    return min(rise), max(rise)


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    least, most = steps(boosts(log))
    print(f"boost_step_least_db = {least:.4f}")
    print(f"boost_step_most_db = {most:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError) as e:
        print(f"ctle post failed: {e}", file=sys.stderr)
        sys.exit(1)
