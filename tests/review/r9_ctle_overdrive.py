#!/usr/bin/env python3
"""R9 CTLE overdrive"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import ctle_post  # noqa: E402
import spicelib  # noqa: E402

CAL_DECK = ROOT / "benches/ctle_cal.sp"
BUILD = ROOT / "build/ctle/review_r9"
VBC_SAT = 0.4

# F4's hole: code 7 at 8.0 dB and code 8 at 15.7 dB (typical, first lane)
HOLE = [8.0 * c / 7 for c in range(8)] + [15.7 + 0.25 * (c - 8) for c in range(8, 16)]


def boost_log(curve, order=None, extra=""):
    """A ctle.sp log: one boost_db_cN line a code, in the given order of codes."""
    order = range(len(curve)) if order is None else order
    return ("ctle: CTLE boost per code\nboost_min_db = 0\n"
            + "".join(f"boost_db_c{c} = {curve[c]:.4f}\n" for c in order) + extra)


def known_answers():
    """The step figures of the bench's post script on logs with known answers; each
    case prints as it runs. Returns the failed cases' names."""
    failed = []

    def case(name, ok, detail=""):
        print(f"case {name}: {'pass' if ok else 'FAIL'}{('  ' + detail) if detail else ''}",
              flush=True)
        if not ok:
            failed.append(name)

    def raises(text):
        try:
            ctle_post.boosts(text)
        except RuntimeError:
            return True
        return False

    # Read an even map and F4's hole, in code order and shuffled
    even = [1.0 * c for c in range(16)]
    least, most = ctle_post.steps(ctle_post.boosts(boost_log(even)))
    case("even map steps 1 dB", abs(least - 1) < 1e-6 and abs(most - 1) < 1e-6,
         f"{least:.3f} / {most:.3f}")
    least, most = ctle_post.steps(ctle_post.boosts(boost_log(HOLE)))
    case("F4 hole read as 7.7 dB", abs(most - 7.7) < 1e-3 and abs(least - 0.25) < 1e-3,
         f"{least:.3f} / {most:.3f}")
    shuffled = [8, 3, 15, 0, 7, 12, 1, 9, 4, 14, 2, 11, 6, 13, 5, 10]
    again = ctle_post.steps(ctle_post.boosts(boost_log(HOLE, shuffled)))
    case("codes read by number, not line order", again == (least, most))

    # Read a map that falls at one code, and one that falls all the way
    dip = list(even)
    dip[5] = 3.5
    least, most = ctle_post.steps(ctle_post.boosts(boost_log(dip)))
    case("a dip gives a negative least step", abs(least + 0.5) < 1e-6 and abs(most - 2.5) < 1e-6,
         f"{least:.3f} / {most:.3f}")
    least, most = ctle_post.steps(ctle_post.boosts(boost_log(even[::-1])))
    case("a falling map has both steps at -1 dB", abs(least + 1) < 1e-6 and abs(most + 1) < 1e-6)

    # Refuse a missing, repeated, extra or garbled code
    case("a missing code raises", raises(boost_log(even, [c for c in range(16) if c != 9])))
    case("a repeated code raises", raises(boost_log(even, list(range(16)) + [4])))
    case("a code beyond the map raises", raises(boost_log(even, extra="boost_db_c16 = 17\n")))
    case("a garbled value raises", raises(boost_log(even).replace("c3 = 3.0000", "c3 = 3.0.0")))
    case("nan raises", raises(boost_log(even).replace("c3 = 3.0000", "c3 = nan")))
    case("an empty log raises", raises(""))

    # Run the script as the bench runs it, and without its log
    with tempfile.TemporaryDirectory() as tmp:
        env = dict(os.environ, SIGNOFF_DIR=tmp)
        script = [sys.executable, str(ROOT / "benches/ctle_post.py")]
        Path(tmp, "run.log").write_text(boost_log(HOLE))
        p = subprocess.run(script, env=env, capture_output=True, text=True)
        case("the script prints both steps", p.returncode == 0
             and "boost_step_most_db = 7.7000" in p.stdout and "boost_step_least_db = " in p.stdout,
             p.stdout.strip().replace("\n", ", "))
        Path(tmp, "run.log").unlink()
        p = subprocess.run(script, env=env, capture_output=True, text=True)
        case("the script fails without its log", p.returncode != 0 and not p.stdout.strip())
    return failed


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
    failed = known_answers()
    try:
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
    if failed:
        print(f"result: fail {len(failed)} known-answer cases: {', '.join(failed)}")
        return 1
    if misses:
        print("result: miss " + "; ".join(misses))
    else:
        print("result: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
