import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN_PATH = Path("ihp-sg13g2") / "bosc_ctrl" / "base"

SLACK_LINE = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"\s*violation type:")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def read_slack(path):
    """Corner name and (setup, hold) worst slack in ns from one corner's report."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 3 or not lines[0].startswith("corner "):
        raise ReportError(f"{path}: expected a corner line and two slack lines")
    corner = lines[0].split(" ", 1)[1]
    slack = {}
    for line in lines[1:]:
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"{path}: unparsed line '{line}'")
        slack[match.group(1)] = float(match.group(2))
    if set(slack) != {"max", "min"}:
        raise ReportError(f"{path}: setup or hold slack missing")
    return corner, slack["max"], slack["min"]


def worst_slack(paths):
    """Worst setup and hold slack over the slow and fast corners."""
    by_corner = {}
    for path in paths:
        corner, setup, hold = read_slack(path)
        if corner in by_corner:
            raise ReportError(f"{path}: corner {corner} given twice")
        by_corner[corner] = (setup, hold)
    if sorted(by_corner) != sorted(CORNERS):
        raise ReportError(f"corners {sorted(by_corner)} instead of {sorted(CORNERS)}")
    setup = min(value[0] for value in by_corner.values())
    hold = min(value[1] for value in by_corner.values())
    return setup, hold


def route_violations(log_path, report_path):
    """Violations left by the detailed router, from its log and its marker report."""
    counts = ROUTE_COUNT.findall(read_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    violations = int(counts[-1])

    # The router leaves an empty report when it ends clean.
    markers = sum(1 for line in read_text(report_path).splitlines() if MARKER.match(line))
    if markers != violations:
        raise ReportError(
            f"{report_path}: {markers} markers against {violations} violations in {log_path}")
    return violations


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    setup, hold = worst_slack([reports / f"6_slack_{corner}.rpt" for corner in CORNERS])
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "drc_violations": violations}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.report WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
