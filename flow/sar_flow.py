#!/usr/bin/env python3
# ============================================================================
# sar_flow.py                   stock sky130hd flow of the trim search
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT      = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG    = os.path.join(ROOT, "flow", "config.mk")
CORNERS   = ("slow", "fast")
STAGE_DIR = os.path.join("sky130hd", "sar_cal", "base")

# A clean run takes under two minutes on two cores, so this only catches a hang.
RUN_LIMIT_S = 3600


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except FileNotFoundError:
        raise FlowError(f"missing route metrics {path}")
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled route metrics {path}: {error}")

    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"no {key} in {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} = {value!r} in {path} is not a count")
    return value


def read_slack(path):
    """Worst setup and hold slack in ns over the corners of the slack report."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise FlowError(f"missing slack report {path}")

    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    pattern = re.compile(rf"^(\w+)\s+setup\s+{number}\s+hold\s+{number}$")
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"unread line in {path}: {line!r}")
        corner = match.group(1)
        if corner in slacks:
            raise FlowError(f"corner {corner} twice in {path}")
        slacks[corner] = (float(match.group(2)), float(match.group(3)))

    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"corners {sorted(slacks)} in {path}, expected {sorted(CORNERS)}")
    for corner, values in slacks.items():
        if not all(math.isfinite(value) for value in values):
            raise FlowError(f"corner {corner} has no finite slack in {path}")

    setup = min(slacks[corner][0] for corner in CORNERS)
    hold  = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no ORFS Makefile under FLOW_HOME ({flow_home!r})")
    if not os.path.isdir(os.environ.get("PDK_ROOT", "")):
        raise FlowError("PDK_ROOT does not name a folder")

    # Old results would be read as new ones after a failed stage.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    environment = dict(os.environ, TMPDIR="/tmp")
    cores = environment.get("NUM_CORES") or str(os.cpu_count() or 1)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
               "finish"]

    log_path = os.path.join(work, "flow.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow ran past {RUN_LIMIT_S} s, see {log_path}")
    if result.returncode != 0:
        raise FlowError(f"flow failed with {result.returncode}, see {log_path}")


def main():
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.join(os.path.abspath(base), "flow")
    try:
        run_flow(work)
        violations = read_route_violations(
            os.path.join(work, "logs", STAGE_DIR, "5_2_route.json"))
        setup, hold = read_slack(
            os.path.join(work, "reports", STAGE_DIR, "sar_cal_slack.rpt"))
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 2

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
