# Sequencer flow figures

import argparse
import pathlib
import re
import sys

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
FINAL_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER_TYPE = re.compile(r"^violation type: \S")
MARKER_SOURCES = re.compile(r"^\s+srcs:")
MARKER_COMMENT = re.compile(r"^\s+comment:")
MARKER_BOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")

CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    pass


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report missing")
    return path.read_text(errors="replace")


def worst_slack(text, name="report"):
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowReportError(f"{name}:{number}: slack line not understood: {line.strip()}")
        value = float(match.group(1))
        if (match.group(2) == "MET" and value < 0) or (match.group(2) == "VIOLATED" and value > 0):
            raise FlowReportError(f"{name}:{number}: slack {value} contradicts its verdict {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowReportError(f"{name}: no timed path")
    return min(slacks)


def route_violations(report_text, log_text, name="report"):
    markers = 0
    boxes = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip():
            continue
        if MARKER_TYPE.match(line):
            markers += 1
        elif MARKER_BOX.match(line):
            boxes += 1
        elif not (MARKER_SOURCES.match(line) or MARKER_COMMENT.match(line)):
            raise FlowReportError(f"{name}:{number}: line not understood: {line.strip()}")
    if boxes != markers:
        raise FlowReportError(f"{name}: {markers} violations but {boxes} boxes")

    # An empty report is also what a failed write leaves, so the router's last count must agree
    counts = FINAL_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("route log: no violation count from the detailed router")
    if int(counts[-1]) != markers:
        raise FlowReportError(f"{name}: {markers} violations, but the router's last count is {counts[-1]}")
    return markers


def flow_figures(drc_report, route_log, timing_dir):
    timing_dir = pathlib.Path(timing_dir)
    figures = {"route_violations": route_violations(read_report(drc_report), read_report(route_log), str(drc_report))}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            path = timing_dir / f"{check}_{corner}.rpt"
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(read_report(path), str(path))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print route violations and worst slacks of the sequencer flow")
    parser.add_argument("--drc", required=True, help="detailed router's violation report (5_route_drc.rpt)")
    parser.add_argument("--route-log", required=True, help="log of the detailed route step (5_2_route.log)")
    parser.add_argument("--timing", required=True, help="folder with setup_CORNER.rpt and hold_CORNER.rpt")
    args = parser.parse_args(argv)

    try:
        figures = flow_figures(args.drc, args.route_log, args.timing)
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures.pop('route_violations')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
