"""Runs the sequencer through the kit's stock OpenROAD flow and prints its violations and slack."""

import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "riblattice_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2

# each of these counts towards the violations figure
VIOLATIONS = {
    "5_2_route.json": ("detailedroute__route__drc_errors",
                       "detailedroute__antenna__violating__nets"),
    "6_report.json": ("finish__timing__drv__max_slew",
                      "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"),
}

# a slack this large means that no path was timed
UNTIMED_NS = 1000.0


class FlowError(RuntimeError):
    pass


def metrics(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return data


def number(data, key, where):
    if key not in data:
        raise FlowError(f"{where}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where}: {key} is {value!r}, not a number")
    return value


def count(data, key, where):
    value = number(data, key, where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where}: {key} is {value!r}, not a count")
    return int(value)


def slack(data, key, where):
    value = number(data, key, where)
    if abs(value) >= UNTIMED_NS:
        raise FlowError(f"{where}: {key} is {value}, so no path was timed")
    return value


def figures(log_dir):
    """The bench's figures from the metrics that the flow's steps wrote in log_dir."""
    log_dir = pathlib.Path(log_dir)
    found = {}
    parts = {}
    for name, keys in VIOLATIONS.items():
        data = metrics(log_dir / name)
        for key in keys:
            parts[key] = count(data, key, name)
    found["violations"] = sum(parts.values())

    final = metrics(log_dir / "6_report.json")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            key = f"finish__timing__{check}__ws__corner:{corner}"
            found[f"{check}_slack_{corner}_ns"] = slack(final, key, "6_report.json")
    return found, parts


def work_home():
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) / "flow" if folder else ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")

    # start clean, because the flow's make rules don't follow config.mk
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    # a parallel make above this one must not reach the flow, whose steps run in order
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    log = work / "make.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
    if result.returncode:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError("the flow stopped with exit code {}:\n{}".format(result.returncode, "\n".join(tail)))
    return work / "logs" / PLATFORM / DESIGN / "base"


def main():
    try:
        log_dir = run_flow(work_home())
        found, parts = figures(log_dir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for key, value in parts.items():
        print(f"{key}: {value}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
