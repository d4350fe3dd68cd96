#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py
# Violations and corner slack from the flow's reports
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

STAGE_DIR = Path("sky130hd/core_load/base")
CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
DERATE    = {"early": 0.95, "late": 1.05}


class ReportError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

def read_violations(route_log, drc_report):
    """Violations left by the last pass of the detailed router."""
    end = route_log.find("Complete detail routing.")
    if end < 0:
        raise ReportError("the route log does not reach the end of detailed routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log[:end])
    if not counts:
        raise ReportError("the route log gives no violation count")
    violations = int(counts[-1])

    # The router writes its DRC report empty exactly when nothing is left.
    if (violations == 0) != (drc_report.strip() == ""):
        raise ReportError(f"the route log counts {violations} violations "
                          f"but the DRC report disagrees")
    return violations


# ----------------------------------------------------------------------------
# Derate and slack
# ----------------------------------------------------------------------------

def check_derate(sdc):
    """Early and late derates on cells and nets, as the flow wrote its SDC."""
    covered = {}
    for line in sdc.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "set_timing_derate":
            continue
        options = set(tokens[1:-1])
        if options & {"-rise", "-fall", "-clock", "-data", "-cell_check"}:
            continue
        kinds = options & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        for edge in DERATE:
            if f"-{edge}" in options:
                for kind in kinds:
                    covered[edge, kind] = float(tokens[-1])

    for edge, bound in DERATE.items():
        for kind in ("-cell_delay", "-net_delay"):
            if (edge, kind) not in covered:
                raise ReportError(f"the final SDC sets no {edge} derate on {kind[1:]}")
            value = covered[edge, kind]
            if (value > bound) if edge == "early" else (value < bound):
                raise ReportError(f"the final SDC's {edge} derate on {kind[1:]} "
                                  f"is {value}, weaker than {bound}")


def read_slack(report):
    """Worst setup and hold slack, in ns, for each corner."""
    lines = [line.split() for line in report.splitlines() if line.strip()]
    if not lines or lines[0][:3] != ["corner", "check", "slack_ns"]:
        raise ReportError("the corner slack report has no header")

    slack = {}
    for fields in lines[1:]:
        if len(fields) != 4:
            raise ReportError(f"unread line in the corner slack report: {' '.join(fields)}")
        corner, check, value, _endpoint = fields
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"unknown corner or check: {corner} {check}")
        if (corner, check) in slack:
            raise ReportError(f"{corner} {check} is reported twice")
        try:
            slack[corner, check] = float(value)
        except ValueError:
            raise ReportError(f"{corner} {check} slack reads {value!r}") from None
        if not math.isfinite(slack[corner, check]):
            raise ReportError(f"{corner} {check} slack is {value}")

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"the corner slack report lacks {', '.join(missing)}")
    return slack


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_file(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def figures(work):
    logs    = work / "logs" / STAGE_DIR
    reports = work / "reports" / STAGE_DIR
    results = work / "results" / STAGE_DIR

    violations = read_violations(read_file(logs / "5_2_route.log"),
                                 read_file(reports / "5_route_drc.rpt"))
    check_derate(read_file(results / "6_final.sdc"))
    slack = read_slack(read_file(reports / "6_corner_slack.rpt"))

    result = {"violations": violations}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(slack[corner, check] for check in CHECKS)
    return result, slack


def main():
    if len(sys.argv) != 2:
        print("usage: flow_report.py WORK_DIR", file=sys.stderr)
        return 1
    try:
        result, slack = figures(Path(sys.argv[1]))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in slack.items():
        print(f"{corner} {check}: {value:.4f} ns")
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
