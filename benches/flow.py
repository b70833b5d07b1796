"""Logic flow bench"""
import json
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGES = "ihp-sg13g2/rx_logic/base"
CORNERS = ("slow", "fast")
POLL_S = 20
QUIET_S = 300

NUMBER = r"-?[0-9]+(?:\.[0-9]+)?"


class FlowError(Exception):
    pass


def progress(message):
    print(f"[flow] {message}", file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def drc_count(log_text, report_text):
    """Violations left by the detailed router: its last count in the log, which must agree
    with the violations listed in its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.?\s*$", log_text,
                        re.M)
    if not counts:
        raise FlowError("the route log holds no violation count (DRT-0199)")
    listed = len(re.findall(r"^violation type:", report_text, re.M))
    for line in report_text.splitlines():
        if line.strip() and not re.match(r"^(violation type:|\s+\S)", line):
            raise FlowError(f"unparsed line in the route report: {line!r}")
    count = int(counts[-1])
    if listed != count:
        raise FlowError(f"the route log counts {count} violations and its report lists {listed}")
    return count


def antenna_count(log_text):
    """Nets that break the antenna rule at the router's last check."""
    counts = re.findall(r"\[INFO ANT-0002\] Found ([0-9]+) net violations\.", log_text)
    if not counts:
        raise FlowError("the route log holds no antenna check (ANT-0002)")
    return int(counts[-1])


def corner_slacks(text):
    """{(side, corner): ns} from the corner slack report; every line must parse and every
    corner must have both sides."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack (max|min) (\w+) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"unparsed line in the corner slack report: {line!r}")
        side, corner, value = match.groups()
        if (side, corner) in slacks:
            raise FlowError(f"corner slack report repeats {side} {corner}")
        slacks[(side, corner)] = float(value)
    missing = [f"{side} {corner}" for corner in CORNERS for side in ("max", "min")
               if (side, corner) not in slacks]
    if missing:
        raise FlowError("corner slack report lacks " + ", ".join(missing))
    return slacks


def worst(slacks, side):
    """The corner with the least slack on one side, and that slack."""
    return min(((value, corner) for (kind, corner), value in slacks.items() if kind == side))[::-1]


def stock_metrics(text, names):
    """{name: value} of the named figures in one of the flow's metrics files."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"garbled metrics file: {error}")
    values = {}
    for name in names:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"the metrics file has no number for {name}")
        values[name] = value
    return values


def figures(work):
    """The bench's three figures from a finished flow's reports and logs."""
    reports, logs = work / "reports" / STAGES, work / "logs" / STAGES
    route_log = read(logs / "5_2_route.log")
    drc = drc_count(route_log, read(reports / "5_route_drc.rpt"))
    antennas = antenna_count(route_log)

    # Check the counts against the router's own metrics
    route = stock_metrics(read(logs / "5_2_route.json"),
                          ("detailedroute__route__drc_errors",
                           "detailedroute__antenna__violating__nets"))
    counted = (route["detailedroute__route__drc_errors"],
               route["detailedroute__antenna__violating__nets"])
    if counted != (drc, antennas):
        raise FlowError(f"the route log counts {drc} violations and {antennas} antenna nets, "
                        f"its metrics {route}")
    progress(f"detailed route: {drc} violations, {antennas} antenna nets")

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    for (side, corner), value in sorted(slacks.items()):
        progress(f"{'setup' if side == 'max' else 'hold'} slack at {corner}: {value:.4f} ns")
    setup_corner, setup = worst(slacks, "max")
    hold_corner, hold = worst(slacks, "min")

    # Check the corners against the final report's own worst slack
    names = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}
    stock = stock_metrics(read(logs / "6_report.json"), names)
    for name, value in names.items():
        if abs(stock[name] - value) > 0.0005:
            raise FlowError(f"{name} is {stock[name]} ns in the final metrics, "
                            f"{value} ns at the worst corner")
    progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    return {"route_violations": drc + antennas, "setup_slack_ns": setup, "hold_slack_ns": hold}


def stages(work):
    """Stages whose log the flow has opened."""
    folder = work / "logs" / STAGES
    if not folder.is_dir():
        return []
    return sorted({path.name.split(".")[0] for path in folder.glob("*.log")})


def children_cpu():
    """User and system seconds of the children that have ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(run=RUN, work=WORK):
    """Runs the flow script and prints each stage as it starts; wall and CPU seconds of this
    run alone."""
    started, cpu_before = time.monotonic(), children_cpu()
    process = subprocess.Popen(["sh", str(run)], cwd=ROOT)
    seen, last_news = set(), started
    while True:
        try:
            code = process.wait(timeout=POLL_S)
            break
        except subprocess.TimeoutExpired:
            pass
        for name in stages(work):
            if name not in seen:
                seen.add(name)
                last_news = time.monotonic()
                progress(f"{name} started after {last_news - started:.0f} s")
        if time.monotonic() - last_news > QUIET_S:
            last_news = time.monotonic()
            progress(f"still running after {last_news - started:.0f} s")
    wall, cpu = time.monotonic() - started, children_cpu() - cpu_before
    if code != 0:
        raise FlowError(f"{Path(run).name} exited {code} after {wall:.0f} s")
    return wall, cpu


def main():
    try:
        progress(f"flow/run.sh into {WORK}")
        wall, cpu = run_flow()
        progress(f"flow finished: {wall:.0f} s wall, {cpu:.0f} s CPU")
        values = figures(WORK)
    except FlowError as error:
        progress(f"error: {error}")
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
