#!/usr/bin/env python3
# ------------------------------------------------------------------
# flow_report.py  slack and DRC figures from the SAR's flow
# ------------------------------------------------------------------
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

REPORTS = "reports/sky130hd/sar/base"
CORNERS = {"slow", "fast"}
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def sections(text):
    """{title: body} of an OpenROAD metrics report, each section ruled by '=' and '-' lines."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines[:-2]):
        if line.startswith("=====") and lines[index + 2].startswith("-----"):
            body = []
            for rest in lines[index + 3:]:
                if rest.startswith("====="):
                    break
                body.append(rest)
            found[lines[index + 1].strip()] = "\n".join(body)
    return found


def worst_path_slack(body, title):
    """The least slack over the paths of one report_checks section, each from the slow or fast corner."""
    starts = len(re.findall(r"(?m)^Startpoint: ", body))
    corners = re.findall(r"(?m)^Corner: (\S+)", body)
    slacks = [float(line[1]) for line in map(SLACK.match, body.splitlines()) if line]
    if not slacks or starts != len(slacks) or len(corners) != len(slacks):
        raise ReportError(f"{title}: {starts} paths, {len(corners)} corners and {len(slacks)} slacks")
    if set(corners) - CORNERS:
        raise ReportError(f"{title}: paths of corners {sorted(set(corners))}, not only {sorted(CORNERS)}")
    return min(slacks), set(corners)


def timing(text):
    """(setup, hold) worst slack in ns from the finish report."""
    found = sections(text)
    worst, seen = {}, set()
    for side, check in (("max", "setup"), ("min", "hold")):
        title = f"finish report_checks -path_delay {side}"
        if title not in found:
            raise ReportError(f"no section '{title}'")
        worst[check], corners = worst_path_slack(found[title], title)
        seen |= corners

    # a flow run with one corner reports its hold paths at the slow corner too
    if seen != CORNERS:
        raise ReportError(f"paths of corners {sorted(seen)} only, where {sorted(CORNERS)} are expected")

    # cross-check of the setup figure
    title = "finish report_worst_slack"
    match = re.search(r"(?m)^worst slack max (-?\d+(?:\.\d+)?)\s*$", found.get(title, ""))
    if not match:
        raise ReportError(f"no 'worst slack max' in section '{title}'")
    if abs(float(match[1]) - worst["setup"]) > 0.011:
        raise ReportError(f"worst slack max {match[1]} against {worst['setup']} over the setup paths")
    return worst["setup"], worst["hold"]


def route_violations(text):
    """Violations that the detailed router left, three lines each; an empty report has none."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3 or any(not re.match(r"\s*violation type: ", line) for line in lines[::3]):
        raise ReportError("the detailed router's DRC report is not in its three-line format")
    return len(lines) // 3


def klayout_violations(text, top):
    """Markers of KLayout's DRC report database for the top cell."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout's DRC report can't be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.findtext("top-cell") != top:
        raise ReportError(f"KLayout's DRC report has no items for the top cell {top}")
    return len(items.findall("item"))


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: flow_report.py FLOW_WORK")
    reports = Path(argv[1]) / REPORTS
    try:
        setup, hold = timing(read(reports / "6_finish.rpt"))
        drc = route_violations(read(reports / "5_route_drc.rpt")) + klayout_violations(read(reports / "6_drc.lyrdb"), "sar")
    except ReportError as error:
        raise SystemExit(f"flow_report: {error}") from None
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_errors = {drc}")


if __name__ == "__main__":
    main(sys.argv)
