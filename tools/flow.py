"""test_ctrl through the stock OpenROAD flow, timed at its slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_DIR = ROOT / "flow" / "test_ctrl"
DESIGN_CONFIG = DESIGN_DIR / "config.mk"
STA_SCRIPT = DESIGN_DIR / "sta.tcl"
WORK_HOME = ROOT / "build" / "flow"

TOOLS = ("make", "nproc", "yosys", "openroad")
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300

FAILED_VIOLATIONS = 999999
FAILED_SLACK_NS = -999.0

# Slack beyond this is OpenSTA's INF, a check with no constrained path
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


# Route violations

DRC_ENTRY = re.compile(r"violation type: \S")
DRC_BOX = re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+\s*$")
DRC_DETAIL = re.compile(r"\s+\w[\w ]*:")


def count_drc_report(text):
    """Violations in the detailed router's DRC report. An empty report has none."""
    boxes = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            boxes.append(0)
        elif boxes and DRC_BOX.match(line):
            boxes[-1] += 1
        elif boxes and DRC_DETAIL.match(line):
            continue
        else:
            raise FlowError(f"DRC report line {number} is not understood: {line.strip()!r}")
    if any(count != 1 for count in boxes):
        raise FlowError("DRC report has a violation without exactly one bbox")
    return len(boxes)


def metric_count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics have no count {key} (found {value!r})")
    return value


def route_violations(report_text, metrics):
    """DRC and antenna violations after detailed routing.

    The DRC count from the report must agree with the router's metric, so a
    report cut short or from another run fails.
    """
    drc = count_drc_report(report_text)
    reported = metric_count(metrics, "detailedroute__route__drc_errors")
    if drc != reported:
        raise FlowError(f"DRC report lists {drc} violations, the router's metrics {reported}")
    antenna = metric_count(metrics, "detailedroute__antenna__violating__nets")
    return drc, antenna


# Slack

def parse_sta_log(text):
    """Worst setup and hold slack in ns from the log of flow/test_ctrl/sta.tcl."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("STA log does not report its time unit as 1ns")

    errors = re.findall(r"^(?:Error|\[ERROR).*$", text, re.M)
    if errors:
        raise FlowError(f"STA log has an error: {errors[0]}")

    for kind in ("", "partially "):
        found = re.findall(rf"^Found (\d+) {kind}unannotated drivers\.$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"STA log has {len(found)} counts of {kind}unannotated drivers, not one")
        if int(found[0]) != 0:
            raise FlowError(f"{found[0]} drivers are {kind}without parasitics")

    checks = re.findall(r"^check_setup (\S+)$", text, re.M)
    if checks != ["clean"]:
        raise FlowError(f"check_setup is not clean: {checks or 'missing'}")

    slacks = {}
    for name, side in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"STA log has {len(found)} worst {side} slacks, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {side} slack is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"worst {side} slack {found[0]} means no path was timed")
        slacks[name] = value
    return slacks


def worst_of_corners(by_corner):
    """Least setup and least hold slack over the corners, each with its corner."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no slack at corner {', '.join(missing)}")
    worst = {}
    for name in ("setup", "hold"):
        corner = min(CORNERS, key=lambda c: by_corner[c][name])
        worst[name] = (by_corner[corner][name], corner)
    return worst


# Runs

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    # The flow's recipes pass paths to the shell unquoted
    if re.search(r"\s", str(ROOT)):
        raise FlowError(f"the flow cannot run in a path with a space: {ROOT}")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    return makefile


def make_command(makefile):
    return ["make", "-f", str(makefile), f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={WORK_HOME}"]


def flow_variables(makefile, names):
    """Values of the flow's variables, as the flow itself sets them."""
    command = make_command(makefile) + ["-s"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=WORK_HOME, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow cannot print its variables: {result.stderr.strip()[-300:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(makefile):
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    command = make_command(makefile) + [f"NUM_CORES={cores}"]
    log = WORK_HOME / "flow.log"
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, cwd=WORK_HOME, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took over {FLOW_TIMEOUT_S} s (log {log})") from None
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode} (log {log})")
    return cores


def time_corner(corner, variables):
    folder = WORK_HOME / "sta"
    folder.mkdir(exist_ok=True)
    odb = Path(variables["RESULTS_DIR"][0]) / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")
    environment = dict(os.environ,
                       STA_ODB=str(odb),
                       STA_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
                       STA_RCX_RULES=variables[f"{corner.upper()}_RCX_RULES"][0],
                       STA_SDC=variables["TEST_CTRL_SDC"][0],
                       STA_SPEF=str(folder / f"{corner}.spef"))
    log = folder / f"{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=STA_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"timing at {corner} took over {STA_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {result.returncode} (log {log})")
    return parse_sta_log(read_text(log))


def measure():
    makefile = check_tools()

    # A stale result must never be read, so every run starts empty
    shutil.rmtree(WORK_HOME, ignore_errors=True)
    WORK_HOME.mkdir(parents=True)

    start = time.monotonic()
    cores = run_flow(makefile)
    elapsed = time.monotonic() - start
    print(f"flow on {cores} cores in {elapsed:.0f} s")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "TEST_CTRL_SDC"]
    names += [f"{corner.upper()}_{kind}" for corner in CORNERS for kind in ("LIB_FILES", "RCX_RULES")]
    variables = flow_variables(makefile, names)

    drc, antenna = route_violations(
        read_text(Path(variables["REPORTS_DIR"][0]) / "5_route_drc.rpt"),
        read_metrics(Path(variables["LOG_DIR"][0]) / "5_2_route.json"))
    print(f"route_drc_errors = {drc}")
    print(f"route_antenna_nets = {antenna}")

    by_corner = {corner: time_corner(corner, variables) for corner in CORNERS}
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {by_corner[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {by_corner[corner]['hold']:.4f}")
    worst = worst_of_corners(by_corner)
    for name in ("setup", "hold"):
        print(f"worst {name} slack at {worst[name][1]}")
    return drc + antenna, worst["setup"][0], worst["hold"][0]


def main():
    try:
        violations, setup, hold = measure()
        status = 0
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow failed: {error}")
        violations, setup, hold = FAILED_VIOLATIONS, FAILED_SLACK_NS, FAILED_SLACK_NS
        status = 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
