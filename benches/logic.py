"""Logic bench"""
import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests/logic"
PARAMS = ROOT / "tests/cases/model_params_typical.json"
TIMEOUT_S = 1800


def progress(message):
    print(f"[logic] {message}", file=sys.stderr, flush=True)


def simulate(work, test_module, params, testcase=None):
    """Build rx_logic in Icarus and run one cocotb module (in this process)."""
    from cocotb_tools.runner import get_runner

    for path in (ROOT, TESTS):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SystemExit("no RTL in rtl/")
    sources.append(TESTS / "tb_rx_logic.sv")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="tb_rx_logic", build_dir=work / "build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    runner.test(test_module=test_module, hdl_toplevel="tb_rx_logic", build_dir=work / "build",
                test_dir=work, results_xml="results.xml", testcase=testcase, seed=1,
                extra_env={"LOGIC_PARAMS": str(params)})


def results(work):
    """(cases, failures) from cocotb's results file; a missing or empty file raises."""
    path = work / "results.xml"
    if not path.exists():
        raise RuntimeError("no results file: the simulation did not finish")
    cases = ElementTree.parse(path).getroot().iter("testcase")
    names, failed = [], []
    for case in cases:
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not names:
        raise RuntimeError("results file lists no case")
    return names, failed


def known_answers():
    """(checks, failed) of the lane model's known-answer script; (None, None) if it broke."""
    script = TESTS / "lane_words_known_answers.py"
    child = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True,
                           text=True, timeout=120)
    sys.stderr.write(child.stderr)
    summary = re.search(r"known answers: (\d+) cases, (\d+) failed", child.stderr)
    if summary is None:
        progress("the lane model's known answers printed no summary")
        return None, None
    return int(summary.group(1)), int(summary.group(2))


def run_child(command):
    """Exit code of a child run in its own process group; None when it timed out.

    The simulator is a grandchild, so a time-out ends the whole group."""
    child = subprocess.Popen(command, cwd=ROOT, start_new_session=True)
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(3))
    try:
        return child.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None
    finally:
        if child.poll() is None:
            os.killpg(child.pid, signal.SIGKILL)
            child.wait()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--case", help="run one case only")
    parser.add_argument("--work", type=Path)
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()

    if args.work:
        work = args.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    else:
        work = Path(tempfile.mkdtemp(prefix="logic-"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    if args.simulate:
        simulate(work, "test_lane_loop", args.params.resolve(), args.case)
        return 0

    # Known answers of the lane model
    checks, failed_checks = known_answers()
    if checks is None:
        return 2

    # Run the cases in a child, under a time limit
    for stale in ("results.xml", "unknown_outputs.json"):
        (work / stale).unlink(missing_ok=True)
    progress(f"cocotb on Icarus in {work}, parameters {args.params}")
    command = [sys.executable, __file__, "--simulate", "--work", str(work),
               "--params", str(args.params.resolve())]
    if args.case:
        command += ["--case", args.case]
    started = time.time()
    returncode = run_child(command)
    if returncode is None:
        progress(f"timed out after {TIMEOUT_S} s")
        return 2
    progress(f"simulation exit {returncode} after {time.time() - started:.0f} s")
    if returncode != 0:
        return 2

    # Cases and failures
    try:
        names, failed = results(work)
    except (RuntimeError, ElementTree.ParseError) as error:
        progress(str(error))
        return 2
    for name in names:
        progress(f"{'FAIL' if name in failed else 'pass'}  {name}")

    # Unknown outputs from the reset case
    unknown_file = work / "unknown_outputs.json"
    if not args.case and not unknown_file.exists():
        progress("the reset case wrote no count of unknown outputs")
        return 2

    print(f"failures = {len(failed) + failed_checks}")
    print(f"cases = {len(names)}")
    print(f"model_checks = {checks}")
    if unknown_file.exists():
        print(f"unknown_outputs = {json.loads(unknown_file.read_text())['unknown_outputs']}")
    if not args.work and not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
