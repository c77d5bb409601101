#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py -- OpenROAD flow of revmac_ctrl and its figures
# ----------------------------------------------------------------------------
"""`run.py build` takes revmac_ctrl through the stock OpenROAD flow on
ihp-sg13g2 into build/flow. Without an argument it times that routed block at
the slow and the fast corner one at a time, and prints the routing violations
and the worst slack of each corner, so that the figures belong to the netlist
that the kit-cell benches simulate. A failed step, a missing report or an
unread figure fails the run."""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "revmac_ctrl"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SLACK = re.compile(r"^(setup|hold)_slack = (\S+)$", re.MULTILINE)
# metrics of detailed routing that count violations of the routed design
VIOLATION_METRICS = ("detailedroute__route__drc_errors",
                     "detailedroute__antenna__violating__nets")
# OpenSTA reports an unconstrained design with a slack of about 1e39
SLACK_LIMIT_NS = 1e3
DIRECTORIES = {"RESULTS_DIR": WORK / "results", "LOG_DIR": WORK / "logs",
               "OBJECTS_DIR": WORK / "objects", "REPORTS_DIR": WORK / "reports"}


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report parsing
def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics are not JSON: {error}") from error
    total = 0
    for name in VIOLATION_METRICS:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if type(value) is not int or value < 0:
            raise FlowError(f"routing metric {name} is {value!r}")
        total += value
    return total


def corner_slack(log_text):
    found = {}
    for kind, text in SLACK.findall(log_text):
        if kind in found:
            raise FlowError(f"{kind} slack is reported twice")
        try:
            value = float(text)
        except ValueError as error:
            raise FlowError(f"{kind} slack reads {text!r}") from error
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise FlowError(f"{kind} slack is {text}, so no path was timed")
        found[kind] = value
    if set(found) != {"setup", "hold"}:
        raise FlowError(f"slack report holds {sorted(found)}, not setup and hold")
    return min(found.values())


def figure_lines(metrics_text, slack_logs):
    if set(slack_logs) != set(LIBERTY):
        raise FlowError(f"slack reports of {sorted(slack_logs)}, not {sorted(LIBERTY)}")
    return [f"route_violations = {route_violations(metrics_text)}",
            f"slack_slow_ns = {corner_slack(slack_logs['slow']):.4f}",
            f"slack_fast_ns = {corner_slack(slack_logs['fast']):.4f}"]


# ---------------------------------------------------------------- steps
def run(command, log, timeout, **options):
    # The step runs in its own process group, so a time-out also ends the tools that make started.
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True, **options)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if status:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def flow_environment():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no flow at {FLOW_HOME}")
    return dict(os.environ, FLOW_HOME=str(FLOW_HOME), TMPDIR="/tmp")


def build(cores):
    # Every run starts clean, because the flow's targets do not follow changes to config.mk.
    environment = flow_environment()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={cores}",
         *(f"{name}={path}" for name, path in DIRECTORIES.items()), "finish"],
        WORK / "make.log", timeout=3600, cwd=WORK, env=environment)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (DIRECTORIES["RESULTS_DIR"] / name).is_file():
            raise FlowError(f"the flow wrote no {name}")


def figures(logs):
    environment = flow_environment()
    logs.mkdir(parents=True, exist_ok=True)
    read(DIRECTORIES["REPORTS_DIR"] / "5_route_drc.rpt")
    metrics = read(DIRECTORIES["LOG_DIR"] / "5_2_route.json")

    # Each corner alone: 6_final.odb and 6_final.spef under its Liberty, with the project's SDC.
    slack_logs = {}
    for corner, liberty in LIBERTY.items():
        log = logs / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "slack.tcl")], log,
            timeout=600, cwd=logs,
            env=dict(environment, FLOW_RESULTS=str(DIRECTORIES["RESULTS_DIR"]),
                     FLOW_LIBERTY=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / liberty),
                     REVMAC_SDC=str(FLOW / f"{DESIGN}.sdc")))
        slack_logs[corner] = read(log)

    for line in figure_lines(metrics, slack_logs):
        print(line)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=["build"],
                        help="run the flow; without it, print the figures of the last run")
    parser.add_argument("--cores", type=int, default=1, help="NUM_CORES of the flow")
    args = parser.parse_args(argv)
    if args.step == "build":
        build(args.cores)
    else:
        figures(pathlib.Path(os.environ.get("SIGNOFF_DIR", WORK)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
