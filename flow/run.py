import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
PLATFORM = "asap7"
DESIGN = "hebilock_ctrl"
CORNERS = ("slow", "fast")
STAGES = ("logs", "objects", "reports", "results")
TIMING_LINE = re.compile(
    r"^hebilock_timing corner (?P<corner>\S+) setup_ns (?P<setup>\S+) hold_ns (?P<hold>\S+) "
    r"cells (?P<cells>\d+) flops (?P<flops>\d+) cell_area_um2 (?P<cell_area>\S+) "
    r"core_area_um2 (?P<core_area>\S+)$", re.MULTILINE)
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
STEP_TIME = re.compile(r"Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+)")
VIOLATIONS_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# reading the reports

def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is out of range: {text}")
    return value


def parse_timing(text, corner):
    """Setup and hold slack in ns, cells and areas, from one corner's timing log."""
    lines = list(TIMING_LINE.finditer(text))
    if len(lines) != 1:
        raise FlowError(f"the {corner} timing log holds {len(lines)} result lines")
    line = lines[0]
    if line["corner"] != corner:
        raise FlowError(f"the {corner} timing log reports corner {line['corner']}")
    setup = number(line["setup"], f"{corner} setup slack")
    hold = number(line["hold"], f"{corner} hold slack")

    # the timer's own report, in ps, must agree with the figures read from its seconds
    reported = {kind: number(value, f"{corner} reported {kind} slack") for kind, value in WORST_LINE.findall(text)}
    if sorted(reported) != ["max", "min"] or len(WORST_LINE.findall(text)) != 2:
        raise FlowError(f"the {corner} timing log lacks the timer's worst slack report")
    for kind, value in (("max", setup), ("min", hold)):
        if abs(reported[kind] - value * 1000) > 0.1:
            raise FlowError(f"the {corner} {kind} slack of {value} ns disagrees with the report's {reported[kind]} ps")
    return {
        "setup_ns": setup,
        "hold_ns": hold,
        "cells": int(line["cells"]),
        "flops": int(line["flops"]),
        "cell_area_um2": number(line["cell_area"], f"{corner} cell area"),
        "core_area_um2": number(line["core_area"], f"{corner} core area"),
    }


def worst(results):
    """The worst setup and hold slack over every corner, which must all be there."""
    missing = [corner for corner in CORNERS if corner not in results]
    if missing:
        raise FlowError(f"no timing at corner {', '.join(missing)}")
    setup = min(results[corner]["setup_ns"] for corner in CORNERS)
    hold = min(results[corner]["hold_ns"] for corner in CORNERS)
    return setup, hold


def parse_violations(text):
    """Violations left after detailed routing, from the step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from error
    value = metrics.get(VIOLATIONS_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the routing metrics give no count {VIOLATIONS_KEY}")
    return value


def step_times(log_folder):
    """CPU seconds of each step, from the line that each step's log ends with."""
    times = {}
    for log in sorted(log_folder.glob("*.log")):
        match = None
        for match in STEP_TIME.finditer(log.read_text(errors="replace")):
            pass
        if match is not None:
            times[log.stem] = float(match[2]) + float(match[3])
    return times


# running

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def make(work, target, log, cores, *settings):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = [tool("make"), "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *settings, target]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                env=dict(os.environ, **dict(setting.split("=", 1) for setting in settings)))
    if result.returncode != 0:
        raise FlowError(f"make {target} failed, see {log}")


def run(work, cores, resume, settings=()):
    if not resume:
        for stage in STAGES:
            shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make(work, "route", work / "flow.log", cores, *settings)

    results = {}
    for corner in CORNERS:
        log = work / f"timing_{corner}.log"
        extract = "1" if corner == CORNERS[0] else "0"
        make(work, "run", log, cores, *settings, f"RUN_SCRIPT={FLOW / 'timing.tcl'}", f"RUN_LOG_NAME_STEM=7_timing_{corner}",
             f"HEBILOCK_CORNER={corner}", f"HEBILOCK_EXTRACT={extract}")
        results[corner] = parse_timing(log.read_text(errors="replace"), corner)

    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not metrics.exists():
        raise FlowError(f"no routing metrics {metrics}")
    violations = parse_violations(metrics.read_text())
    return results, violations


def image(work, path):
    """A picture of the routed block, drawn by KLayout from the routed DEF and the kit's LEFs."""
    python = os.environ.get("PYTHON_EXE") or tool("python3")
    result = subprocess.run([python, str(FLOW / "image.py"), str(work), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"the picture failed:\n{result.stdout}{result.stderr}")


def main():
    parser = argparse.ArgumentParser(description="take hebilock_ctrl through the kit's OpenROAD flow and time it")
    parser.add_argument("--cores", type=int, default=1, help="threads of each tool")
    parser.add_argument("--resume", action="store_true", help="keep steps already made")
    parser.add_argument("--image", type=Path, help="write a picture of the routed block here")
    parser.add_argument("--work", type=Path, help="the flow's folder, by default $SIGNOFF_DIR or build/flow")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a flow variable to try in place of the configuration's")
    arguments = parser.parse_args()
    work = (arguments.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))).resolve()
    try:
        results, violations = run(work, arguments.cores, arguments.resume, arguments.set)
        setup, hold = worst(results)
        if arguments.image:
            image(work, arguments.image.resolve())
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for step, seconds in step_times(work / "logs" / PLATFORM / DESIGN / "base").items():
        print(f"step {step} cpu_s {seconds:.1f}")
    for corner in CORNERS:
        print(f"corner {corner} setup_ns {results[corner]['setup_ns']:.4f} hold_ns {results[corner]['hold_ns']:.4f}")
    slow = results[CORNERS[0]]
    print(f"cells {slow['cells']} flops {slow['flops']} cell_area_um2 {slow['cell_area_um2']:.1f} "
          f"core_area_um2 {slow['core_area_um2']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
