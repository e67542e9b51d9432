# ----------------------------------------------------------------------------
# flow.py   Routed control logic, its violations and slack
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure.runs import report
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "csa_ctrl.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/csa_ctrl/base"
RESULTS = WORK / "results" / DESIGN
REPORTS = WORK / "reports" / DESIGN
LOGS = WORK / "logs" / DESIGN

TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
ROUTER_MARKER = re.compile(r"^\s*violation type:")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
TROUBLE = re.compile(r"^\[(ERROR|WARNING) ")


# ============================================================================
# Reports
# ============================================================================

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: report missing")
    return path.read_text()


def count(text, pattern):
    """The number in the last line that pattern matches."""
    values = [match.group(1) for line in text.splitlines()
              if (match := pattern.search(line.strip()))]
    if not values:
        raise MeasureError(f"no line matches {pattern.pattern}")
    if not values[-1].isdigit():
        raise MeasureError(f"unreadable count {values[-1]!r}")
    return int(values[-1])


def router_violations(drc_report, route_log):
    """Markers in the router's last DRC report, checked against its log."""
    markers = sum(1 for line in drc_report.splitlines() if ROUTER_MARKER.match(line))
    logged = count(route_log, ROUTER_COUNT)
    if markers != logged:
        raise MeasureError(f"router report holds {markers} violations, its log {logged}")
    return markers


def antenna_violations(route_log):
    return count(route_log, ANTENNA_COUNT)


def klayout_violations(database):
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise MeasureError(f"KLayout report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError("KLayout report has no items section")
    return len(items.findall("item"))


def worst_slack(sta_log):
    """Worst setup and hold slack in ns from report_worst_slack."""
    slack = {}
    for line in sta_log.splitlines():
        line = line.strip()
        if TROUBLE.match(line):
            raise MeasureError(f"openroad: {line[:100]}")
        match = WORST_SLACK.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable slack {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"no constrained path for {match.group(1)} slack")
        slack[match.group(1)] = value
    for check in ("max", "min"):
        if check not in slack:
            raise MeasureError(f"no worst {check} slack")
    return slack["max"], slack["min"]


# ============================================================================
# Runs
# ============================================================================

def run_logged(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with code {result.returncode}, see {log}")
    return read_report(log)


def orfs(*targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not name the OpenROAD flow")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]


def corner_liberty(corner):
    """The Liberty files of a corner, as config.mk gives them to the flow."""
    name = f"{corner.upper()}_LIB_FILES"
    output = subprocess.run(orfs("-s", f"print-{name}"), capture_output=True, text=True)
    for line in output.stdout.splitlines():
        if line.startswith(f"{name}: "):
            files = line.split(": ", 1)[1].split()
            if len(files) == 1 and Path(files[0]).is_file():
                return files[0]
    raise MeasureError(f"{name} does not name one Liberty file")


def corner_slack(corner):
    environment = dict(os.environ, CORNER_LIBERTY=corner_liberty(corner),
                       FLOW_RESULTS=str(RESULTS), FLOW_SDC=str(SDC))
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(CORNER_SCRIPT)]
    return worst_slack(run_logged(command, WORK / f"sta_{corner}.log", environment))


def run():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"missing tool: {tool}")

    # Flow and the flow's own DRC
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run_logged(orfs("finish"), WORK / "flow.log")
    run_logged(orfs("drc"), WORK / "drc.log")

    # Violations
    route_log = read_report(LOGS / "5_2_route.log")
    violations = (router_violations(read_report(REPORTS / "5_route_drc.rpt"), route_log)
                  + antenna_violations(route_log)
                  + klayout_violations(read_report(REPORTS / "6_drc.lyrdb")))

    # Slack, one corner loaded at a time
    figures = {"violations": violations}
    for corner in CORNERS:
        setup, hold = corner_slack(corner)
        figures[f"slack_{corner}_ns"] = min(setup, hold)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
    return figures


def main():
    return report("measure.flow", run)


if __name__ == "__main__":
    sys.exit(main())
