import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NEEDED = (
    "logs/5_2_route.json",
    "logs/6_report.json",
    "logs/6_report.log",
    "reports/5_route_drc.rpt",
    "results/6_final.odb",
    "results/6_final.spef",
)


class FigureError(Exception):
    pass


def metric(path, key):
    try:
        value = json.loads(path.read_text()).get(key)
    except json.JSONDecodeError as error:
        raise FigureError(f"{path.name} is not JSON: {error}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{key} in {path.name} is {value!r}")
    if math.isnan(value) or abs(value) > 1e20:
        raise FigureError(f"{key} in {path.name} is {value!r}")
    return value


def read_figures(work):
    work = Path(work)
    for name in NEEDED:
        if not (work / name).is_file():
            raise FigureError(f"{name} missing")

    # the final report must have timed both corners, and then keeps the worst
    report_log = (work / "logs/6_report.log").read_text()
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} ", report_log, re.MULTILINE):
            raise FigureError(f"the final report did not load the {corner} corner")

    setup = metric(work / "logs/6_report.json", "finish__timing__setup__ws")
    hold = metric(work / "logs/6_report.json", "finish__timing__hold__ws")
    violations = metric(work / "logs/5_2_route.json", "detailedroute__route__drc_errors")

    drc_report = (work / "reports/5_route_drc.rpt").read_text()
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if violations != int(violations) or listed != violations:
        raise FigureError(f"the router counted {violations} violations and listed {listed}")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": int(violations),
    }


def main():
    if len(sys.argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        figures = read_figures(sys.argv[1])
    except (FigureError, OSError, UnicodeDecodeError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
