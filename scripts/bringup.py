import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOFTWARE = ROOT / "sw"
CASES = ROOT / "tests" / "cases"
C_FLAGS = ["-std=c99", "-O2", "-Wall", "-Wextra", "-pedantic", "-Werror"]
# verilated.mk builds with -Os unless told otherwise
MAKE_FLAGS = "OPT_FAST=-O2 OPT_GLOBAL=-O2"
BUILD_JOBS = 2
CASE_SECONDS = 60


class BringupError(Exception):
    pass


@dataclass
class Case:
    name: str
    params: str
    kind: str
    ratio: int
    second_ratio: int = -1
    fraction: int = 0
    second_fraction: int = -1
    change: str = ""
    settle_us: float = 0.0
    standin: bool = False
    frequency: int = 0
    second_frequency: int = 0


CASE_LIST = [Case(f"cold_{corner}_ratio{ratio}", f"model_params_{corner}.txt", "cold", ratio)
             for corner in ("tt", "ss", "ff") for ratio in range(5)]
CASE_LIST += [
    Case("ratio_change", "model_params_tt.txt", "ratio_change", 0, 4),
    Case("unreachable", "model_params_unreachable.txt", "fail", 4),
    Case("band0_beyond", "model_params_band0_beyond.txt", "fail", 4),
    Case("band31_beyond", "model_params_band31_beyond.txt", "fail", 0),
    Case("lock_lost", "model_params_tt.txt", "lock_lost", 4),
    Case("ilfd_outside", "model_params_ilfd_outside.txt", "no_lock", 4),
    Case("bad_ratio", "model_params_tt.txt", "bad_ratio", 2),
    Case("wait_limit", "model_params_tt.txt", "timeout", 0),
    Case("frequency_near_integer", "model_params_spacing_tt.txt", "frequency", 0, frequency=4001000),
    Case("frequency_ordinary", "model_params_spacing_tt.txt", "frequency", 0, frequency=5123456),
    Case("bad_frequency", "model_params_spacing_tt.txt", "bad_frequency", 0, frequency=5050000),
    Case("frequency_kept", "model_params_spacing_tt.txt", "frequency_change", 0, frequency=5050000,
         second_frequency=5150000, change="kept"),
    Case("frequency_recalibrated", "model_params_spacing_tt.txt", "frequency_change", 0, frequency=5050000,
         second_frequency=5350000, change="recalibrated"),
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BringupError(f"{name} is not installed")
    return path


def build(folder, sources, software=SOFTWARE):
    """The harness with the bring-up code, the logic and the model, built once into folder."""
    compiler, verilator = tool("cc"), tool("verilator")
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)

    # the bring-up code as the chip team compiles it
    code = folder / "hebilock.o"
    result = subprocess.run([compiler, *C_FLAGS, "-I", str(software), "-c", str(software / "hebilock.c"),
                             "-o", str(code)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BringupError(f"cc failed on sw/hebilock.c:\n{result.stderr}")

    command = [verilator, "--cc", "--exe", "--timing", "--build", "-j", str(BUILD_JOBS),
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "--x-initial-edge", "--top-module", "bringup_top",
               "-Mdir", str(objects), "-o", "bringup", "-CFLAGS", f"-I{software}", "-MAKEFLAGS", MAKE_FLAGS,
               *map(str, sources), str(software / "harness" / "bringup_top.sv"),
               str(software / "harness" / "main.cpp"), str(code)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    binary = objects / "bringup"
    if result.returncode != 0 or not binary.exists():
        raise BringupError(f"verilator failed on the harness:\n{(result.stdout + result.stderr)[-4000:]}")
    return binary


def arguments(case, params_folder=CASES):
    params = params_folder / case.params
    if not params.exists():
        raise BringupError(f"no parameter set {params}")
    line = [f"+model_params={params}", f"+case={case.name}", f"+kind={case.kind}", f"+ratio={case.ratio}"]
    if case.second_ratio >= 0:
        line.append(f"+second_ratio={case.second_ratio}")
    if case.frequency:
        line.append(f"+frequency={case.frequency}")
    if case.second_frequency:
        line += [f"+second_frequency={case.second_frequency}", f"+change={case.change}"]
    return line


def case_verdict(name, output):
    """PASS or FAIL with its reasons from one case's output, which must hold exactly one verdict."""
    errors = re.findall(r"^(?:ERROR: |%Error|%Fatal).*$", output, re.MULTILINE)
    if errors:
        raise BringupError(f"case {name} stopped: {errors[0]}")
    lines = [line for line in output.splitlines() if re.fullmatch(rf"(PASS|FAIL) {re.escape(name)}(;.*)?", line)]
    if len(lines) != 1:
        raise BringupError(f"case {name} printed {len(lines)} verdicts:\n{output[-2000:]}")
    return lines[0].startswith("PASS"), lines[0]


def run_case(binary, case, folder):
    try:
        result = subprocess.run([str(binary), *arguments(case)], capture_output=True, text=True, cwd=folder,
                                timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise BringupError(f"case {case.name} timed out after {CASE_SECONDS} s") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BringupError(f"case {case.name} exited with {result.returncode}:\n{output[-2000:]}")
    return output


def tally(outputs):
    """Failed cases among the outputs by case name, printing each case's result and verdict lines."""
    if not outputs:
        raise BringupError("no case ran")
    failures = 0
    for name, output in outputs.items():
        passed, line = case_verdict(name, output)
        for result in re.findall(r"^result .*$", output, re.MULTILINE):
            print(result)
        print(line if passed else f"{line} (miss)")
        failures += not passed
    return failures


def run(folder, sources, cases=CASE_LIST, software=SOFTWARE):
    binary = build(folder, sources, software)
    return tally({case.name: run_case(binary, case, folder) for case in cases})


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def measured_run(folder, sources, cases=CASE_LIST):
    """Failed cases and the CPU seconds of the build and the runs."""
    started = children_cpu()
    failures = run(folder, sources, cases)
    return failures, children_cpu() - started


def main():
    import logic_bench

    parser = argparse.ArgumentParser(description="run the C bring-up code against the logic and its model in Verilator")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic to run")
    parser.add_argument("--case", action="append", help="run only these cases")
    parsed = parser.parse_args()
    cases = [case for case in CASE_LIST if not parsed.case or case.name in parsed.case]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "bringup"
    try:
        if not cases:
            raise BringupError("no case selected")
        sources = logic_bench.model_sources() + [parsed.rtl.resolve() / name for name in logic_bench.RTL]
        started = time.process_time()
        failures, cpu = measured_run(folder, sources, cases)
    except (OSError, BringupError, logic_bench.BenchError) as error:
        print(f"bringup: {error}", file=sys.stderr)
        return 1
    print(f"bringup_cases = {len(cases)}")
    print(f"bringup_failures = {failures}")
    print(f"bringup_cpu_s = {cpu + time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
