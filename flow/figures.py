import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LEAKAGE_CORNER = "fast"


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


# DETAILED ROUTING
# The router's DRC report is empty when the layout is clean, so its count is only trusted when the
# route log's last iteration gives the same number.
def route_violations(drc_report, route_log):
    markers = 0
    boxes = 0
    for line in drc_report.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif re.fullmatch(r"bbox = \(.*\) - \(.*\) on Layer \S+", line):
            boxes += 1
        elif not line.startswith(("srcs:", "comment:", "cut:")):
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    if markers != boxes:
        raise ReportError(f"DRC report has {markers} violations but {boxes} boxes")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", route_log, re.M)
    if not counts:
        raise ReportError("route log has no violation count")
    logged = number(counts[-1], "violation count of the route log")
    if logged != markers:
        raise ReportError(f"route log counts {logged:g} violations, the DRC report {markers}")
    return markers


# STATIC TIMING
def corner_figures(sta_report):
    """Corner name, worst setup slack (ns), worst hold slack (ns) and leakage (W) of one STA run."""
    corner = None
    slack = {}
    leakage = None
    lines = sta_report.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].rstrip(":").lower() in ("warning", "error"):
            raise ReportError(f"STA run reported: {line.strip()}")
        if words[0] == "corner" and len(words) == 2:
            if corner is not None:
                raise ReportError("STA report names two corners")
            corner = words[1]
        elif words[:2] == ["worst", "slack"]:
            if len(words) != 4 or words[2] not in ("max", "min"):
                raise ReportError(f"unreadable slack line: {line.strip()}")
            if words[2] in slack:
                raise ReportError(f"STA report gives two {words[2]} slacks")
            slack[words[2]] = number(words[3], f"worst {words[2]} slack")
        elif words[0] == "Group" and "Leakage" in words:
            column = words.index("Leakage")
            if index + 1 >= len(lines) or "(Watts)" not in lines[index + 1]:
                raise ReportError("power table is not in watts")
            total = [row.split() for row in lines[index:] if row.split()[:1] == ["Total"]]
            if not total or len(total[0]) <= column:
                raise ReportError("power table has no total row")
            leakage = number(total[0][column], "total leakage")

    if corner is None:
        raise ReportError("STA report names no corner")
    for side in ("max", "min"):
        if side not in slack:
            raise ReportError(f"STA report of corner {corner} has no worst {side} slack")
    if leakage is None:
        raise ReportError(f"STA report of corner {corner} has no power table")
    return corner, slack["max"], slack["min"], leakage


def timing(sta_reports):
    by_corner = {}
    for text in sta_reports:
        corner, setup, hold, leakage = corner_figures(text)
        if corner in by_corner:
            raise ReportError(f"corner {corner} is reported twice")
        by_corner[corner] = (setup, hold, leakage)
    if sorted(by_corner) != sorted(CORNERS):
        raise ReportError(f"STA reports cover {sorted(by_corner)}, not {list(CORNERS)}")

    return {
        "setup_slack_ns": min(by_corner[corner][0] for corner in CORNERS),
        "hold_slack_ns": min(by_corner[corner][1] for corner in CORNERS),
        "leakage_nw": by_corner[LEAKAGE_CORNER][2] * 1e9,
    }


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(arguments):
    if len(arguments) < 3:
        print("usage: figures.py DRC_REPORT ROUTE_LOG STA_REPORT...", file=sys.stderr)
        return 2
    drc_report, route_log, *sta_reports = arguments
    try:
        results = {"route_violations": route_violations(read(drc_report), read(route_log))}
        results.update(timing([read(path) for path in sta_reports]))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
