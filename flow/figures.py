#!/usr/bin/env python3
"""Figures of the controller's stock-flow run (flow/run.sh), read from its reports.

    python3 flow/figures.py --route-log LOG --drc-report RPT --sta DIR

prints `violations = N` (the detailed router's DRC count after its last iteration),
`setup_slack_ns = X` and `hold_slack_ns = Y` (the worst slack over the slow and fast corners'
reports that flow/sta.tcl writes in DIR). A missing, empty or garbled report exits non-zero.
"""
import argparse
import os
import re
import sys

CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path, encoding="utf-8", errors="replace") as f:
        return f.read()


def route_violations(log, drc):
    """The router's own count after its last iteration, which its DRC report must agree with."""
    counts = [(m.end(), int(m.group(1))) for m in VIOLATIONS.finditer(log)]
    if not counts:
        raise ReportError("the route log holds no violation count")
    done = log.rfind(ROUTE_DONE)
    if done < counts[-1][0]:
        raise ReportError("the route log does not end its last iteration with a completed route")
    n = counts[-1][1]

    # Each entry: a type line, then its sources and its box
    listed = 0
    expect = "violation type:"
    for line in drc.splitlines():
        text = line.strip()
        if not text:
            continue
        if not text.startswith(expect):
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
        if expect == "violation type:":
            listed += 1
            expect = "srcs:"
        elif expect == "srcs:":
            expect = "bbox ="
        else:
            if " on Layer " not in text:
                raise ReportError(f"a DRC box without its layer: {line!r}")
            expect = "violation type:"
    if expect != "violation type:":
        raise ReportError("the DRC report ends inside an entry")
    if listed != n:
        raise ReportError(f"the route log counts {n} violations, its DRC report lists {listed}")
    return n


def worst_slack(report, corner):
    """Least slack among the paths of one report_checks report of the given corner."""
    if "No paths found" in report:
        raise ReportError(f"no timed path at corner {corner}")
    corners = set(re.findall(r"^Corner: (\S+)\s*$", report, re.M))
    if corners != {corner}:
        raise ReportError(f"report of corner {corner} names corners {sorted(corners)}")
    slacks = []
    for line in report.splitlines():
        m = SLACK.match(line)
        if m is None:
            if "slack" in line:
                raise ReportError(f"unreadable slack line: {line!r}")
            continue
        value = float(m.group(1))
        if (m.group(2) == "MET") != (value >= 0):
            raise ReportError(f"slack and its verdict disagree: {line!r}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"no slack in the report of corner {corner}")
    if len(slacks) != report.count("Startpoint:"):
        raise ReportError(f"a path without its slack at corner {corner}")
    return min(slacks)


def sta_figures(sta_dir):
    units = read(os.path.join(sta_dir, "units.rpt"))
    if not re.search(r"^\s*time 1ns\s*$", units, re.M):
        raise ReportError("timing reports are not in ns")
    setup_text = read(os.path.join(sta_dir, "check_setup.rpt")).strip()
    if setup_text:
        raise ReportError("the timing set-up is incomplete:\n" + setup_text)
    log = read(os.path.join(sta_dir, "sta.log"))
    for line in log.splitlines():
        if re.search(r"error|warning", line, re.I):
            raise ReportError(f"timing log: {line.strip()}")
    setup = min(worst_slack(read(os.path.join(sta_dir, f"setup_{c}.rpt")), c) for c in CORNERS)
    hold = min(worst_slack(read(os.path.join(sta_dir, f"hold_{c}.rpt")), c) for c in CORNERS)
    return setup, hold


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route-log", required=True)
    ap.add_argument("--drc-report", required=True)
    ap.add_argument("--sta", required=True, help="folder of flow/sta.tcl's reports")
    args = ap.parse_args(argv)
    try:
        violations = route_violations(read(args.route_log), read(args.drc_report))
        setup, hold = sta_figures(args.sta)
    except ReportError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
