"""Stock OpenROAD flow on pll_ctrl: routing violations and worst slack at the slow and fast corners."""

import json
import math
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bench import measure

PROJECT = Path(__file__).resolve().parent.parent
FOLDER = PROJECT / "build" / "flow"
SCRIPT = PROJECT / "flow" / "run.sh"
STAGE = Path("sky130hd") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns")

# The stock report rounds to the picosecond, so a larger difference means the two reports
# did not come from one run.
AGREEMENT_NS = 0.002


class FlowError(RuntimeError):
    pass


# REPORT PARSING
def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} does not parse: {error}") from None


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {key}")
    return value


def read_violations(path):
    value = metric(read_json(path), "detailedroute__route__drc_errors", path)
    if value != int(value) or value < 0:
        raise FlowError(f"{path} gives {value} routing violations")
    return int(value)


def read_corners(path):
    """Worst setup and hold slack of each corner from the final report's corner table."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    slacks = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in FIGURES:
            raise FlowError(f"{path}: unparsed line '{line}'")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"{path}: unparsed line '{line}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: no finite slack in '{line}'")
        if (words[0], words[1]) in slacks:
            raise FlowError(f"{path}: {words[0]} {words[1]} is given twice")
        slacks[words[0], words[1]] = value
    for corner in CORNERS:
        for name in FIGURES:
            if (corner, name) not in slacks:
                raise FlowError(f"{path} has no {name} at the {corner} corner")
    return slacks


def check_worst(slacks, path):
    """The corner table must agree with the flow's own worst slack over both corners."""
    metrics = read_json(path)
    worst = {}
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                      ("hold_slack_ns", "finish__timing__hold__ws")):
        worst[name] = min(slacks[corner, name] for corner in CORNERS)
        reported = metric(metrics, key, path)
        if abs(reported - worst[name]) > AGREEMENT_NS:
            raise FlowError(f"{key} in {path} is {reported}, the corner table's worst is {worst[name]}")
    return worst


def results(folder):
    violations = read_violations(folder / "logs" / STAGE / "5_2_route.json")
    slacks = read_corners(folder / "reports" / STAGE / "6_corners.rpt")
    worst = check_worst(slacks, folder / "logs" / STAGE / "6_report.json")
    return violations, slacks, worst


# FLOW RUN
def run_flow(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    log = folder / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run([str(SCRIPT), str(folder)], stdout=output, stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with status {done.returncode}, see {log}")


def main():
    start = time.monotonic()
    run_flow(FOLDER)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    violations, slacks, worst = results(FOLDER)

    for corner in CORNERS:
        for name in FIGURES:
            measure.figure(f"{corner}_{name}", slacks[corner, name])
    measure.figure("flow_wall_min", wall / 60)
    measure.figure("flow_cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    measure.figure("route_violations", violations)
    measure.figure("setup_slack_ns", worst["setup_slack_ns"])
    measure.figure("hold_slack_ns", worst["hold_slack_ns"])


if __name__ == "__main__":
    try:
        main()
    except (FlowError, measure.MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
