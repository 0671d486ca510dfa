import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
UNCONSTRAINED_NS = 1e6      # OpenSTA reports about 1e30 where no path is timed
TAIL_LINES = 30

ROUTE_METRIC = "detailedroute__route__drc_errors"
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK_LINE = re.compile(r"slack (\w+) (\w+) (-?\d+\.\d+)")


class FlowError(Exception):
    pass


# REPORTS

def read_violations(metrics_path, log_path):
    """Router violations of the final route: the flow's metric, which must agree with its log."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{metrics_path}: cannot be read as JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{metrics_path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if type(count) is not int or count < 0:
        raise FlowError(f"{metrics_path}: {ROUTE_METRIC} is {count!r}, not a count")

    try:
        lines = Path(log_path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{log_path}: cannot be read ({error})") from None
    if ROUTE_DONE not in lines:
        raise FlowError(f"{log_path}: detailed routing did not complete")
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, lines) if match]
    if not counts:
        raise FlowError(f"{log_path}: no violation count")
    if counts[-1] != count:
        raise FlowError(f"{log_path}: last violation count {counts[-1]} differs from the metric {count}")
    return count


def read_slacks(text):
    """Return {(corner, check): ns} from the slack script's output, one line for each pair."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"garbled slack line '{line}'")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"unknown corner or check in '{line}'")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack at {corner} given twice")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{check} slack at {corner} is {value}: no constrained path")
        slacks[corner, check] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


# FLOW

def _tail(path):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-TAIL_LINES:])
    except OSError:
        return ""


def _flow_variables(make, work, names):
    result = subprocess.run(make + [f"print-{name}" for name in names], cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make could not read the flow's variables:\n{result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return found


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts' Makefile")
    work = Path(work).resolve()
    if work.is_relative_to(Path(flow_home).resolve()):
        raise FlowError(f"{work} lies inside FLOW_HOME")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise FlowError(f"{work} lies in the source tree outside build/")

    # Earlier results would pass for this run's, so the folder starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    variables = _flow_variables(make, work, ["LOG_DIR", "RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    logs = Path(variables["LOG_DIR"])
    results = Path(variables["RESULTS_DIR"])

    # Yosys's abc can hang under a long TMPDIR when TERM is unset, as it may be in CI.
    log = work / "flow.log"
    with open(log, "w") as handle:
        status = subprocess.run(make + [str(logs / "6_report.log")], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, TMPDIR="/tmp")).returncode
    if status:
        raise FlowError(f"the flow stopped with status {status}; the end of {log}:\n{_tail(log)}")

    violations = read_violations(logs / "5_2_route.json", logs / "5_2_route.log")

    environment = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                       MARCH_SDC_FILE=str(SDC), SLOW_LIB=variables["SLOW_LIB_FILES"],
                       FAST_LIB=variables["FAST_LIB_FILES"])
    sta = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SLACK_SCRIPT)], cwd=work,
                         env=environment, capture_output=True, text=True)
    (work / "slack.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode:
        raise FlowError(f"the slack script stopped with status {sta.returncode}:\n{sta.stderr.strip()}")
    return violations, read_slacks(sta.stdout)


# COMMAND LINE

def _cores(text):
    if not text.isdigit() or int(text) < 1:
        raise FlowError(f"NUM_CORES '{text}' is not a positive whole number")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sram_meas.flow", description="Route the march engine with the stock OpenROAD flow and print its figures.")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="run folder, emptied first")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        cores = _cores(os.environ.get("NUM_CORES", "2"))
        violations, slacks = run_flow(args.work, cores)
    except FlowError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"{parser.prog}: {corner}: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns",
              file=sys.stderr)
    print(f"{parser.prog}: {time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU, "
          f"NUM_CORES {cores}", file=sys.stderr)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
