"""Flow bench known answers"""
import sys
import tempfile
from pathlib import Path

from known import ROOT, case, finish, raises
import flow

CASES = ROOT / "tests" / "cases" / "flow"
CORNERS = (CASES / "corner_slack.rpt").read_text()


def work_folder(base, corner_text=CORNERS, drop=(), extra=None):
    """A flow work folder holding the case reports, less those named in drop, and the log
    files in extra."""
    reports, logs = base / "reports" / flow.STAGES, base / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {reports / "5_route_drc.rpt": (CASES / "route_drc.rpt").read_text(),
             logs / "5_2_route.log": (CASES / "route.log").read_text(),
             logs / "5_2_route.json": (CASES / "route.json").read_text(),
             logs / "6_report.json": (CASES / "report.json").read_text(),
             reports / "6_corner_slack.rpt": corner_text}
    for path, text in files.items():
        if path.name not in drop:
            path.write_text(text)
    for name, text in (extra or {}).items():
        (logs / name).write_text(text)
    return base


def main():
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)

        # Read the case reports
        values = flow.figures(work_folder(scratch / "known"))
        case("route violations add DRC and antenna nets", values["route_violations"] == 3,
             str(values["route_violations"]))
        case("setup slack is the slow corner's", values["setup_slack_ns"] == 0.0831,
             str(values["setup_slack_ns"]))
        case("hold slack is the fast corner's", values["hold_slack_ns"] == 0.0517,
             str(values["hold_slack_ns"]))

        # Pick the worst corner whatever the order
        lines = CORNERS.splitlines()
        for order, text in (("slow first", lines), ("fast first", lines[2:] + lines[:2])):
            slacks = flow.corner_slacks("\n".join(text))
            case(f"worst setup, {order}", flow.worst(slacks, "max") == ("slow", 0.0831))
            case(f"worst hold, {order}", flow.worst(slacks, "min") == ("fast", 0.0517))
        swapped = CORNERS.replace("max slow 0.0831", "max slow 2.5000").replace(
            "max fast 2.1190", "max fast 0.0900")
        case("worst setup at fast when fast is less",
             flow.worst(flow.corner_slacks(swapped), "max") == ("fast", 0.09))

        # Keep a negative slack
        negative = CORNERS.replace("min fast 0.0517", "min fast -0.1234")
        slacks = flow.corner_slacks(negative)
        case("negative hold slack is the worst", flow.worst(slacks, "min") == ("fast", -0.1234))
        stock = (CASES / "report.json").read_text().replace("0.0517", "-0.1234")
        values = flow.figures(work_folder(scratch / "negative_agreed", negative,
                                          drop=("6_report.json",), extra={"6_report.json": stock}))
        case("negative hold slack is printed", values["hold_slack_ns"] == -0.1234,
             str(values["hold_slack_ns"]))
        case("final metrics that disagree with the worst corner fail",
             raises(lambda: flow.figures(work_folder(scratch / "negative", negative)),
                    flow.FlowError))

        # Fail on missing or garbled reports
        for name in ("6_corner_slack.rpt", "6_report.json", "5_2_route.log", "5_2_route.json",
                     "5_route_drc.rpt"):
            case(f"missing {name} fails",
                 raises(lambda: flow.figures(work_folder(scratch / name, drop=(name,))),
                        flow.FlowError))
        case("unparsed slack fails",
             raises(lambda: flow.corner_slacks(CORNERS.replace("0.0642", "INF")), flow.FlowError))
        case("missing corner fails",
             raises(lambda: flow.corner_slacks("\n".join(lines[:2])), flow.FlowError))
        case("empty corner report fails", raises(lambda: flow.corner_slacks(""), flow.FlowError))
        case("route log without a count fails",
             raises(lambda: flow.drc_count("[INFO DRT-0198] Complete detail routing.\n", ""),
                    flow.FlowError))
        report = (CASES / "route_drc.rpt").read_text()
        log = (CASES / "route.log").read_text()
        case("route report that disagrees with the log fails",
             raises(lambda: flow.drc_count(log, report.split("violation type: Metal3")[0]),
                    flow.FlowError))
        case("garbled route report fails",
             raises(lambda: flow.drc_count(log, report + "garbage\n"), flow.FlowError))
        case("route log without an antenna check fails",
             raises(lambda: flow.antenna_count(log.replace("ANT-0002", "ANT-0000")),
                    flow.FlowError))
        metrics = (CASES / "report.json").read_text()
        names = ("finish__timing__setup__ws", "finish__timing__hold__ws")
        case("final metrics read",
             flow.stock_metrics(metrics, names) == {names[0]: 0.0831, names[1]: 0.0517})
        case("final metrics without the hold slack fail",
             raises(lambda: flow.stock_metrics(metrics.replace("hold__ws", "hold__x"), names),
                    flow.FlowError))
        case("final metrics with a string slack fail",
             raises(lambda: flow.stock_metrics(metrics.replace("0.0517", '"N/A"'), names),
                    flow.FlowError))
        case("truncated final metrics fail",
             raises(lambda: flow.stock_metrics(metrics[:60], names), flow.FlowError))
        route = (CASES / "route.json").read_text()
        case("route metrics that disagree with the log fail",
             raises(lambda: flow.figures(work_folder(scratch / "route", drop=("5_2_route.json",),
                                                     extra={"5_2_route.json": route.replace(
                                                         '"detailedroute__route__drc_errors": 2',
                                                         '"detailedroute__route__drc_errors": 0')})),
                    flow.FlowError))

        # Time a run of known load, twice so that the first run's CPU can't count again
        for attempt in ("first", "second"):
            wall, cpu = flow.run_flow(CASES / "busy.sh", scratch / "busy")
            case(f"CPU seconds of a known load, {attempt} run", 0.55 < cpu < 0.9, f"{cpu:.2f} s")
            case(f"wall seconds of a known load, {attempt} run",
                 1.15 < wall < 10 and wall - cpu > 0.45, f"{wall:.2f} s")
        case("failing flow script fails",
             raises(lambda: flow.run_flow(CASES / "fails.sh", scratch / "fails"), flow.FlowError))
    return finish()


if __name__ == "__main__":
    sys.exit(main())
