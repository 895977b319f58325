#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGES = "ihp-sg13g2/sequencer/base"
CORNERS = ("slow", "fast")
DERATE = {"-early": 0.95, "-late": 1.05}

# Largest gap between the worst of the corners and the flow's own worst slack
AGREEMENT_NS = 0.001


class FlowError(Exception):
    """A flow that failed, or a report that cannot be read."""


# REPORT READERS

def read_metrics(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: cannot read the flow's metrics ({error.strerror})") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: metric {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FlowError(f"{source}: metric {key} is {value}")
    return value


def route_violations(metrics, source):
    count = metric(metrics, "detailedroute__route__drc_errors", source)
    if count < 0 or count != int(count):
        raise FlowError(f"{source}: {count} is not a count of violations")
    return int(count)


def worst_slack(metrics, check, source):
    """Worst slack of the slow and fast corners, checked against the flow's own worst."""
    slacks = [metric(metrics, f"finish__timing__{check}__ws__scene:{corner}", source) for corner in CORNERS]

    # OpenSTA gives 1e30 where a corner has no constrained path
    for corner, slack in zip(CORNERS, slacks):
        if abs(slack) >= 1e29:
            raise FlowError(f"{source}: no {check} path is timed at the {corner} corner")

    worst = min(slacks)
    overall = metric(metrics, f"finish__timing__{check}__ws", source)
    if abs(worst - overall) > AGREEMENT_NS:
        raise FlowError(f"{source}: worst {check} slack of the corners, {worst}, differs from the flow's, {overall}")
    return worst


def check_derate(path):
    """The final session's SDC carries the 5% derate on cells and nets, early and late."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: cannot read the final constraints ({error.strerror})") from None

    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) != 3 or words[1] not in DERATE:
            raise FlowError(f"{path}: unexpected derate {line.strip()!r}")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise FlowError(f"{path}: unparsed derate {line.strip()!r}") from None

    for flag, factor in DERATE.items():
        if flag not in found:
            raise FlowError(f"{path}: no set_timing_derate {flag}")
        if abs(found[flag] - factor) > 1e-6:
            raise FlowError(f"{path}: set_timing_derate {flag} is {found[flag]}, not {factor}")


def figures(logs, results):
    # Detailed router's count after its last iteration: logs/.../5_2_route.json,
    # detailedroute__route__drc_errors
    route = Path(logs) / "5_2_route.json"
    violations = route_violations(read_metrics(route), route)

    # Final report's slack at each corner: logs/.../6_report.json,
    # finish__timing__{setup,hold}__ws__scene:{slow,fast}, which flow/corner_slack.tcl
    # adds beside the flow's finish__timing__{setup,hold}__ws
    report = Path(logs) / "6_report.json"
    metrics = read_metrics(report)
    setup = worst_slack(metrics, "setup", report)
    hold = worst_slack(metrics, "hold", report)

    # Constraints that the final report read
    check_derate(Path(results) / "6_1_fill.sdc")

    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


# FLOW RUN

def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home}: no OpenROAD flow Makefile")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs on a long TMPDIR where TERM is unset or dumb
    env = dict(os.environ, TMPDIR="/tmp")
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"

    # A calling make's flags, jobs and overrides stay out of the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)

    log = work / "flow.log"
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow failed with status {status}, see {log}:\n" + "\n".join(tail))
    return log


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = base / "orfs"
    try:
        log = run_flow(work)
        values = figures(work / "logs" / STAGES, work / "results" / STAGES)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: log in {log}", file=sys.stderr)
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
