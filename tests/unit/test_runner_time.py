"""Test runner time known answers"""
import sys

from known import ROOT, case, finish
sys.path.insert(0, str(ROOT / "tests"))
import run_tests  # noqa: E402

BURN = "import time\nt = time.process_time()\nwhile time.process_time() - t < {s}: pass\n"


def main():
    python = sys.executable

    # Burn 0.4 s of CPU, then sleep 0.4 s: CPU and wall apart, neither swapped nor doubled
    code, out, err, wall, cpu, expired = run_tests.execute(
        [python, "-c", BURN.format(s=0.4) + "time.sleep(0.4)\nprint('result: pass')"])
    case("CPU of a busy child", 0.35 < cpu < 0.6, f"{cpu:.2f} s")
    case("wall beyond CPU with a sleep", wall > cpu + 0.3, f"{wall:.2f} s wall")
    case("output and status kept", code == 0 and out.strip() == "result: pass" and not expired)

    # Count a grandchild that its parent waited for, as a test's ngspice
    inner = BURN.format(s=0.4)
    code, out, err, wall, cpu, expired = run_tests.execute(
        [python, "-c", f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {inner!r}])"])
    case("CPU of a waited grandchild counted", 0.35 < cpu < 0.8, f"{cpu:.2f} s")

    # Keep a failing status and stderr
    code, out, err, wall, cpu, expired = run_tests.execute(
        [python, "-c", "import sys\nsys.stderr.write('broken')\nsys.exit(3)"])
    case("exit status and stderr kept", code == 3 and err == "broken" and not expired)

    # Stop a test past its time-out, and say so
    saved = run_tests.TIMEOUT_S
    run_tests.TIMEOUT_S = 0.5
    try:
        code, out, err, wall, cpu, expired = run_tests.execute([python, "-c", "import time\ntime.sleep(30)"])
    finally:
        run_tests.TIMEOUT_S = saved
    case("time-out stops the test", expired and code != 0 and wall < 5, f"{wall:.2f} s")
    return finish()


if __name__ == "__main__":
    sys.exit(main())
