"""Training entry for the lane bench"""
import argparse
import json
import os
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests/logic"
TIMEOUT_S = 900
KEYS = ("trim", "ctle", "h1", "dlev", "eth", "offsets", "training_words", "prbs_errors")


def progress(message):
    print(f"[train] {message}", file=sys.stderr, flush=True)


def simulate(work, environment):
    """Build rx_logic in Icarus and run the training case (in this process)."""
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
    runner.test(test_module="train_entry", hdl_toplevel="tb_rx_logic", build_dir=work / "build",
                test_dir=work, results_xml="results.xml", seed=1, extra_env=environment)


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
    parser = argparse.ArgumentParser(description="train rx_logic on the lane model")
    parser.add_argument("--params", type=Path, required=True)
    parser.add_argument("--channel", choices=("long", "short"), required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--offsets-mv", default="0,0,0,0,0",
                        help="slicer offsets E+, E-, O+, O-, error (the transistor lane has none)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trace", type=Path, help="write the codes on the pins during training")
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()

    if not 0 <= args.trim <= 15:
        parser.error("trim is a 4-bit code")
    offsets = [float(value) for value in args.offsets_mv.split(",")]
    if len(offsets) != 5:
        parser.error("five offsets: E+, E-, O+, O-, error")
    work = (args.work or Path(tempfile.mkdtemp(prefix="train-"))).resolve()
    work.mkdir(parents=True, exist_ok=True)
    raw = work / "training.json"
    environment = {"LOGIC_PARAMS": str(args.params.resolve()), "TRAIN_CHANNEL": args.channel,
                   "TRAIN_TRIM": str(args.trim), "TRAIN_OUT": str(raw),
                   "TRAIN_OFFSETS_MV": json.dumps(offsets), "TRAIN_SEED": str(args.seed)}
    if args.trace:
        environment["TRAIN_TRACE"] = str(args.trace.resolve())
    if args.simulate:
        simulate(work, environment)
        return 0

    # Train in a child, under a time limit
    raw.unlink(missing_ok=True)
    progress(f"rx_logic in Icarus on the model from {args.params}, {args.channel} channel")
    started = time.time()
    command = [sys.executable, __file__, "--simulate", "--work", str(work)] + [
        item for key, value in (("--params", args.params.resolve()), ("--channel", args.channel),
                                ("--trim", args.trim), ("--out", args.out.resolve()),
                                ("--offsets-mv", args.offsets_mv), ("--seed", args.seed))
        for item in (key, str(value))]
    if args.trace:
        command += ["--trace", str(args.trace.resolve())]
    returncode = run_child(command)
    if returncode is None:
        progress(f"timed out after {TIMEOUT_S} s")
        return 2
    progress(f"simulation exit {returncode} after {time.time() - started:.0f} s")
    if returncode != 0 or not raw.exists():
        progress("no training result")
        return 2

    # Codes for the lane bench
    result = json.loads(raw.read_text())
    codes = {key: result[key] for key in KEYS}
    args.out.write_text(json.dumps(codes, indent=1) + "\n")
    progress(f"codes {codes}")
    if not result["done"]:
        progress(f"training did not reach done (status 0x{result['status']:04x})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
