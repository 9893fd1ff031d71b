#!/usr/bin/env python3
# ============================================================================
# flow.py -- routed bertrim_ctrl: slack and router violations
# ============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
import time

CONFIG   = "flow/config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN   = "bertrim_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CORES    = 2

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION  = "finish report_checks -path_delay min"
POWER_SECTION = "finish report_power"
SETUP_METRIC  = "finish__timing__setup__ws"
HOLD_METRIC   = "finish__timing__hold__ws"
ROUTE_METRIC  = "detailedroute__route__drc_errors"

# report_checks prints two decimals, the metrics JSON full precision
ROUNDING_NS = 0.005 + 1e-9

RULE  = re.compile(r"^=+$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# reports
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number ({value!r})")
    return value


def split_sections(text):
    """Sections of a report_metrics file, by title: a rule of '=', the title, a rule of '-'."""
    lines = text.splitlines()
    sections = {}
    title = None
    for index, line in enumerate(lines):
        if RULE.match(line.strip()) and index + 1 < len(lines):
            title = lines[index + 1].strip()
            sections[title] = []
        elif title is not None:
            sections[title].append(line)
    return {name: body[2:] for name, body in sections.items()}


def section(text, title, path):
    sections = split_sections(text)
    if title not in sections:
        raise FlowError(f"{path} has no section '{title}'")
    return sections[title]


# ----------------------------------------------------------------------------
# slack
# ----------------------------------------------------------------------------

def read_paths(lines, path):
    """(corner, slack) of each path that report_checks printed."""
    paths = []
    current = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("Startpoint:"):
            if current is not None:
                raise FlowError(f"{path}: a path ends without a slack before '{text}'")
            current = {"corner": None}
        elif text.startswith("Corner:") and current is not None:
            current["corner"] = text.split(":", 1)[1].strip()
        elif "slack (" in text:
            match = SLACK.match(line)
            if current is None or not match:
                raise FlowError(f"{path}: cannot read the slack line '{text}'")
            slack, status = float(match.group(1)), match.group(2)
            # a slack just below zero prints as -0.00 or 0.00 and VIOLATED
            if (status == "MET" and slack < 0) or (status == "VIOLATED" and slack > 0):
                raise FlowError(f"{path}: slack {slack} is marked {status}")
            if current["corner"] not in CORNERS:
                raise FlowError(f"{path}: path with slack {slack} names no corner of {CORNERS}")
            paths.append((current["corner"], slack))
            current = None
    if current is not None:
        raise FlowError(f"{path}: the last path has no slack")
    if not paths:
        raise FlowError(f"{path}: no timed path")
    return paths


def worst_by_corner(paths):
    worst = {}
    for corner, slack in paths:
        worst[corner] = min(slack, worst.get(corner, slack))
    return worst


def report_corners(text, path):
    """Corners of the power report, which names every corner of the session."""
    found = []
    for line in section(text, POWER_SECTION, path):
        if line.startswith("Corner:"):
            found.append(line.split(":", 1)[1].strip())
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"{path}: the session did not time corner {', '.join(missing)}")
    return found


def worst_slack(report, metrics_path, title, key):
    """Worst slack over both corners: the corner from the report, the value from the metrics."""
    text = read_text(report)
    report_corners(text, report)
    worst = worst_by_corner(read_paths(section(text, title, report), report))
    corner = min(worst, key=worst.get)
    value = metric(read_metrics(metrics_path), key, metrics_path)
    if abs(value - worst[corner]) > ROUNDING_NS:
        raise FlowError(f"{key} = {value} in {metrics_path}, but {report} gives "
                        f"{worst[corner]} at {corner}")
    return value, corner


def setup_slack(report, metrics_path):
    return worst_slack(report, metrics_path, SETUP_SECTION, SETUP_METRIC)


def hold_slack(report, metrics_path):
    return worst_slack(report, metrics_path, HOLD_SECTION, HOLD_METRIC)


# ----------------------------------------------------------------------------
# router violations
# ----------------------------------------------------------------------------

def count_violations(report):
    """Entries of the detailed router's DRC report, which is empty when clean."""
    count = 0
    for line in read_text(report).splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"{report}: cannot read '{line.strip()}'")
        count += 1
    return count


def route_violations(report, metrics_path):
    count = count_violations(report)
    value = metric(read_metrics(metrics_path), ROUTE_METRIC, metrics_path)
    if value != count:
        raise FlowError(f"{report} lists {count} violations, {metrics_path} {value}")
    return count


# ----------------------------------------------------------------------------
# flow run
# ----------------------------------------------------------------------------

def folders(work):
    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    return (os.path.join(work, "logs", tail), os.path.join(work, "reports", tail))


def run_flow(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # a fresh tree, so that no report of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    logs, _ = folders(work)

    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={os.path.join(root, CONFIG)}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={CORES}", os.path.join(logs, "6_report.log")]
    log = os.path.join(work, "flow.log")
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    elapsed = time.monotonic() - start
    if status != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        raise FlowError(f"flow stopped with status {status} after {elapsed:.0f} s "
                        f"(log {log}):\n" + "".join(tail))
    return elapsed


def main():
    root = os.getcwd()
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build"), "flow")
    try:
        elapsed = run_flow(root, work)
        logs, reports = folders(work)
        final = os.path.join(reports, "6_finish.rpt")
        final_metrics = os.path.join(logs, "6_report.json")
        setup, setup_corner = setup_slack(final, final_metrics)
        hold, hold_corner = hold_slack(final, final_metrics)
        violations = route_violations(os.path.join(reports, "5_route_drc.rpt"),
                                      os.path.join(logs, "5_2_route.json"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {elapsed:.0f} s, worst setup at {setup_corner}, worst hold at {hold_corner}",
          file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
