import math
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from nitstay.bench import ROOT, BenchError, main, setting

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "trim_loader"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DERATE = 0.05

VIOLATION = re.compile(r"^violation type:", re.MULTILINE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SECTION = re.compile(r"^corner (\S+) (setup|hold)$", re.MULTILINE)
SLACK_ROW = re.compile(r"^(\S.*?)\s+(\S+)$")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise BenchError(f"cannot read {path}: {problem.strerror}") from None


def drc_markers(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as problem:
        raise BenchError(f"DRC report is not a report database: {problem}") from None
    rules = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or rules is None or not len(rules) or items is None:
        raise BenchError("DRC report names no rule or has no list of markers")
    return len(items.findall("item"))


def last_count(pattern, log, what):
    found = pattern.findall(log)
    if not found:
        raise BenchError(f"the route log gives no count of {what}")
    return int(found[-1])


def route_violations(report, log):
    """Detailed router's markers, which must agree with the count in its log.

    A clean route leaves the report empty, so only the log's count tells it from a truncated one.
    """
    markers = len(VIOLATION.findall(report))
    if report.strip() and not markers:
        raise BenchError("routing report holds no violation entries")
    logged = last_count(ROUTER_COUNT, log, "routing violations")
    if logged != markers:
        raise BenchError(f"routing report lists {markers} violations and the log {logged}")
    return markers


def antenna_violations(report, log):
    """Nets that break an antenna rule, which must agree with the count in the route log."""
    nets = re.split(r"^(?=Net: )", report, flags=re.MULTILINE)
    if nets[0].strip():
        raise BenchError("antenna report does not start with a net")
    violated = sum("(VIOLATED)" in net for net in nets[1:])
    logged = last_count(ANTENNA_COUNT, log, "antenna violations")
    if logged != violated:
        raise BenchError(f"antenna report lists {violated} nets and the log {logged}")
    return violated


def group_slacks(lines, where):
    """Slack of each path group in a slack_only table of report_checks."""
    rule = "-" * 44
    if rule not in lines:
        raise BenchError(f"{where} times no path")
    values = []
    for line in lines[lines.index(rule) + 1:]:
        if not line.strip():
            continue
        found = SLACK_ROW.match(line)
        try:
            value = float(found.group(2)) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{where}: {line.strip()!r} is not a group's slack")
        values.append(value)
    if not values:
        raise BenchError(f"{where} times no path")
    return values


def corner_slacks(text):
    """Worst slack (ns) for each corner and check, from the final session's per-corner report."""
    marks = list(SECTION.finditer(text))
    if not marks:
        raise BenchError("slack report has no corner")
    slacks = {}
    for mark, after in zip(marks, marks[1:] + [None]):
        key = (mark.group(1), mark.group(2))
        if key in slacks:
            raise BenchError(f"corner {key[0]} {key[1]} is reported twice")
        body = text[mark.end():after.start() if after else len(text)]
        slacks[key] = min(group_slacks(body.splitlines(), f"corner {key[0]} {key[1]}"))
    wanted = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slacks) != wanted:
        raise BenchError(f"slack report covers {sorted(slacks)}, not {sorted(wanted)}")
    return slacks


def derates(text):
    """Early and late factors on cell and net delays that apply to every path, from an SDC."""
    kinds = {"-cell_delay": "cell", "-net_delay": "net", "-cell_check": "check"}
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "set_timing_derate":
            continue
        flags = set(words[1:-1])
        # a derate limited to clock or data paths, one edge or some objects does not cover the design
        if not flags <= {"-early", "-late"} | set(kinds):
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise BenchError(f"SDC line {line.strip()!r} has no factor") from None
        # OpenSTA applies a derate with no type to cells and nets, and one with no edge to both
        edges = {flag.lstrip("-") for flag in flags & {"-early", "-late"}} or {"early", "late"}
        named = {kinds[flag] for flag in flags & set(kinds)} or {"cell", "net"}
        for edge in edges:
            for kind in named:
                factors[edge, kind] = value
    return factors


def check_derate(text):
    factors = derates(text)
    for kind in ("cell", "net"):
        early, late = factors.get(("early", kind)), factors.get(("late", kind))
        if early is None or late is None or early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
            raise BenchError(f"final SDC derates {kind} delays by {early} early and {late} late, "
                             f"not {DERATE:.0%} each way")


def run_make(work, target, env):
    log = work / f"{target}.log"
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", target]
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"make {target} exited {result.returncode}, see {log}")


def figures():
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    # a fresh tree, so that no report of an earlier run is read
    work = Path(setting("DIR")) / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # yosys-abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")

    run_make(work, "finish", env)
    run_make(work, "drc", env)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route_log = read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    drc = drc_markers(read(reports / "6_drc.lyrdb"))
    routing = route_violations(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(read(reports / "drt_antennas.log"), route_log)

    check_derate(read(work / "results" / PLATFORM / DESIGN / "base" / "6_1_fill.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))

    result = {
        "violations": drc + routing + antenna,
        "drc_violations": drc,
        "route_violations": routing,
        "antenna_violations": antenna,
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner, "setup"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner, "hold"]
    return result


if __name__ == "__main__":
    main(figures)
