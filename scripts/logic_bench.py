import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import bringup
from bringup import Case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "tests" / "logic"
RTL = ["hebilock_registers_pkg.sv", "hebilock_reset_sync.sv", "hebilock_edge_counter.sv", "hebilock_counter.sv",
       "hebilock_trim.sv", "hebilock_sequencer.sv", "hebilock_registers.sv", "hebilock_modulator.sv",
       "hebilock_phase_calibration.sv", "hebilock_fraction.sv", "hebilock_ctrl.sv"]
MODEL = ROOT / "model"
BENCH_FILES = ["tb_hebilock.sv"]
STANDIN = "core_standin.sv"
CASE_SECONDS = 120
MODULATOR = MODEL / "modulator.py"

# The divider takes the modulator's first value a few fdiv cycles after a start or a fraction write,
# once the settings have crossed into the fdiv domain, and at least this many values must follow it.
RESTART_OFFSET_MAX = 16
COMPARED_VALUES_MIN = 100

# the design figure of the phase spacing error until the divider benches measure it
SPACING_SIGMA = 7.5e-12
SPACING_SEED = 1


class BenchError(Exception):
    pass


CASE_LIST = [Case(f"cold_{corner}_ratio{ratio}", f"model_params_{corner}.txt", "cold", ratio)
             for corner in ("tt", "ss", "ff") for ratio in range(5)]
CASE_LIST += [
    Case("unreachable", "model_params_unreachable.txt", "fail", 4),
    Case("ratio_change", "model_params_tt.txt", "ratio_change", 0, 4),
    Case("band_shift", "model_params_band_shift.txt", "cold", 4),
    Case("band0_between", "model_params_band0_between.txt", "cold", 4),
    Case("band0_beyond", "model_params_band0_beyond.txt", "fail", 4),
    Case("band31_between", "model_params_band31_between.txt", "cold", 0),
    Case("band31_beyond", "model_params_band31_beyond.txt", "fail", 0),
    Case("ilfd_outside", "model_params_ilfd_outside.txt", "no_lock", 4),
    Case("fractional_near_integer", "model_params_spacing_tt.txt", "cold", 0, fraction=131),
    Case("fractional_ordinary", "model_params_spacing_tt.txt", "cold", 2, fraction=16182),
    Case("fraction_kept", "model_params_spacing_tt.txt", "fraction_change", 2, fraction=6554,
         second_fraction=19661, change="kept"),
    Case("fraction_recalibrated", "model_params_spacing_tt.txt", "fraction_change", 2, fraction=6554,
         second_fraction=45875, change="recalibrated"),
    Case("value_out_of_range", "model_params_spacing_tt.txt", "out_of_range", 4, fraction=30000),
    Case("phase_trim", "model_params_spacing_tt.txt", "phase_trim", 2, fraction=16182, settle_us=80.0,
         standin=True),
]
FAILING_CASE = "unreachable"

# divide-value records that each kind prints in fractional mode
DIVIDE_RECORDS = {"cold": 1, "fraction_change": 2, "phase_trim": 1}


# parameter sets changed from the corner sets

def records(text):
    """Each line of a parameter file split into fields, comments and blank lines left out."""
    rows = []
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            rows.append(fields)
    return rows


def bands(rows):
    table = {int(row[1]): [float(value) for value in row[2:5]] for row in rows if row[0] == "band"}
    if sorted(table) != list(range(32)):
        raise BenchError("a parameter set lacks band records")
    return table


def rewrite(rows, table, ilfd=None):
    lines = []
    for row in rows:
        if row[0] == "band":
            lines.append("band {} {:.6e} {:.6e} {:.6e}".format(row[1], *table[int(row[1])]))
        elif row[0] == "ilfd" and ilfd is not None:
            lines.append("ilfd {} {} {}".format(*ilfd))
        else:
            lines.append(" ".join(row))
    return lines


def scaled(rows, factor):
    return rewrite(rows, {k: [f * factor for f in values] for k, values in bands(rows).items()})


def derive(name, base_text):
    """One changed set, as text whose first line says from what and how."""
    rows = records(base_text)
    table = bands(rows)
    if name == "model_params_unreachable.txt":
        how, lines = "every band frequency times 0.6, so that no band reaches 6.0 GHz", scaled(rows, 0.6)
    elif name == "model_params_band_shift.txt":
        step = [a / b for a, b in zip(table[31], table[30])]
        shifted = {k: table[k + 1] for k in range(31)}
        shifted[31] = [f * s for f, s in zip(table[31], step)]
        how = "band k given the frequencies of band k+1, and band 31 slowed by the step from band 30 to 31"
        lines = rewrite(rows, shifted)
    elif name == "model_params_band0_between.txt":
        factor = 6.0e9 / (0.5 * (table[0][1] + table[0][2]))
        how = f"every band frequency times {factor:.4f}, so that 6.0 GHz lies midway between band 0 at 0.50 and 0.70 VDD"
        lines = scaled(rows, factor)
    elif name == "model_params_band0_beyond.txt":
        factor = 0.975 * 6.0e9 / table[0][2]
        how = f"every band frequency times {factor:.4f}, so that band 0 reaches only 5.85 GHz at 0.70 VDD"
        lines = scaled(rows, factor)
    elif name == "model_params_band31_between.txt":
        factor = 4.0e9 / (0.5 * (table[31][0] + table[31][1]))
        how = f"every band frequency times {factor:.4f}, so that 4.0 GHz lies midway between band 31 at 0.30 and 0.50 VDD"
        lines = scaled(rows, factor)
    elif name == "model_params_band31_beyond.txt":
        factor = 1.0375 * 4.0e9 / table[31][0]
        how = f"every band frequency times {factor:.4f}, so that band 31 runs at 4.15 GHz at 0.30 VDD"
        lines = scaled(rows, factor)
    elif name == "model_params_spacing_tt.txt":
        spacing = np.random.default_rng(SPACING_SEED).normal(0.0, SPACING_SIGMA, 6)
        how = (f"six phase spacing errors drawn with {SPACING_SIGMA * 1e12:.1f} ps sigma at seed {SPACING_SEED}, "
               "a design figure until the divider benches measure them")
        lines = [line for line in rewrite(rows, table) if not line.startswith("phase_spacing")]
        lines.append("phase_spacing " + " ".join(f"{value:.4e}" for value in spacing))
    elif name == "model_params_ilfd_outside.txt":
        how = "the ILFD's free-running offset set to -10%, so that its input lies 11% above twice its own frequency, outside the locking range of -15% to +3%"
        lines = rewrite(rows, table, ilfd=("-0.10", "-0.15", "0.03"))
    else:
        raise BenchError(f"no rule for {name}")
    return lines, how


DERIVED = {"model_params_unreachable.txt": "tt", "model_params_band_shift.txt": "tt",
           "model_params_band0_between.txt": "ss", "model_params_band0_beyond.txt": "ss",
           "model_params_band31_between.txt": "ff", "model_params_band31_beyond.txt": "ff",
           "model_params_ilfd_outside.txt": "tt", "model_params_spacing_tt.txt": "tt"}


def derived_text(name, folder=CASES):
    base = f"model_params_{DERIVED[name]}.txt"
    lines, how = derive(name, (folder / base).read_text())
    return "\n".join([f"# from {base}, {how}"] + lines) + "\n"


# simulation

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(iverilog, sources, output, folder):
    result = subprocess.run([iverilog, "-g2012", "-o", str(output), *map(str, sources)],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {output.name}:\n{result.stderr}")


def simulate(vvp, image, arguments, folder):
    try:
        result = subprocess.run([vvp, "-n", str(image), *arguments], capture_output=True, text=True,
                                cwd=folder, timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp timed out after {CASE_SECONDS} s on {' '.join(arguments)}") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "VVP ERROR" in output:
        raise BenchError(f"vvp failed on {' '.join(arguments)}:\n{output}")
    return output


def verdict(name, output):
    """PASS or FAIL with its reasons, from the one verdict line that a case must print."""
    lines = [line for line in output.splitlines() if re.match(rf"(PASS|FAIL) {re.escape(name)}(;|$)", line)]
    if len(lines) != 1:
        raise BenchError(f"case {name} printed {len(lines)} verdicts:\n{output}")
    return lines[0].startswith("PASS"), lines[0]


def failure_flagged(output):
    match = re.search(r"^calibration_failure_flag (\d) locked (\d)", output, re.MULTILINE)
    if match is None:
        raise BenchError(f"the failing case printed no flag:\n{output}")
    return int(match.group(1) == "1" and match.group(2) == "0")


def reference_modulator(path=MODULATOR):
    """model/modulator.py, the bit-exact reference of the logic's modulator."""
    if not path.exists():
        raise BenchError(f"no reference modulator {path}")
    spec = importlib.util.spec_from_file_location("reference_modulator", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def divide_records(name, output):
    """(M, F, divide values) of each divide_values line of a case."""
    records = []
    for line in re.findall(rf"^divide_values {re.escape(name)}(?: .*)?$", output, re.MULTILINE):
        fields = line.split()[2:]
        if len(fields) < 3 or not all(re.fullmatch(r"\d+", field) for field in fields):
            raise BenchError(f"case {name} printed an unreadable divide_values line: {line[:200]}")
        ratio, fraction, count, *values = map(int, fields)
        if count != len(values):
            raise BenchError(f"case {name} printed {len(values)} divide values for a count of {count}")
        records.append((ratio, fraction, values))
    return records


def modulator_mismatch(ratio, fraction, values, reference):
    """None when the values hold the reference sequence from its restart, else the reason."""
    expected = [int(value) for value in reference.sequence(ratio, fraction, len(values))]
    for offset in range(min(RESTART_OFFSET_MAX, len(values) - COMPARED_VALUES_MIN) + 1):
        if values[offset:] == expected[:len(values) - offset]:
            return None
    if len(values) < COMPARED_VALUES_MIN:
        return f"only {len(values)} divide values at M = {ratio}, F = {fraction}"
    return (f"divide values at M = {ratio}, F = {fraction} differ from the reference modulator "
            f"restarted at any of the first {RESTART_OFFSET_MAX + 1} values")


def phase_trims(name, output):
    """The six trims and the spacing sigma before and after, from a phase_trim case."""
    match = re.search(rf"^phase_trims {re.escape(name)} ((?:\d+ ){{6}})before_ps ([\d.]+) after_ps ([\d.]+)$",
                      output, re.MULTILINE)
    if match is None:
        raise BenchError(f"case {name} printed no phase trims:\n{output[-2000:]}")
    return [int(code) for code in match.group(1).split()], float(match.group(2)), float(match.group(3))


def case_outcome(case, output, reference):
    """Pass and verdict line of a case, with its divide values held to the reference."""
    passed, line = verdict(case.name, output)
    errors = re.findall(r"^ERROR: .*$", output, re.MULTILINE)
    if errors:
        return False, f"FAIL {case.name}; the model reported {errors[0]}"
    if case.fraction and case.kind in DIVIDE_RECORDS:
        records = divide_records(case.name, output)
        if len(records) != DIVIDE_RECORDS[case.kind]:
            raise BenchError(f"case {case.name} printed {len(records)} divide_values lines, "
                             f"not {DIVIDE_RECORDS[case.kind]}")
        reasons = [reason for reason in (modulator_mismatch(*record, reference) for record in records) if reason]
        if reasons:
            prefix = line if not passed else f"FAIL {case.name}"
            return False, "; ".join([prefix, *reasons])
    if case.kind == "phase_trim":
        phase_trims(case.name, output)
    return passed, line


def unknown_outputs(output):
    match = re.search(r"^reset_unknown_outputs (\d+)$", output, re.MULTILINE)
    if match is None:
        raise BenchError(f"the reset test printed no count:\n{output}")
    return int(match.group(1))


def model_sources():
    """The model's files, packages first, without its own testbenches."""
    files = sorted(path for path in MODEL.glob("*.sv") if not path.name.startswith("tb_"))
    if not any(path.name == "core_model.sv" for path in files):
        raise BenchError(f"no core_model.sv in {MODEL}")
    return sorted(files, key=lambda path: not re.search(r"^package ", path.read_text(), re.MULTILINE))


def case_arguments(case, params_folder=CASES):
    params = params_folder / case.params
    if not params.exists():
        raise BenchError(f"no parameter set {params}")
    arguments = [f"+model_params={params}", f"+case={case.name}", f"+kind={case.kind}", f"+ratio={case.ratio}"]
    if case.second_ratio >= 0:
        arguments.append(f"+second_ratio={case.second_ratio}")
    if case.fraction:
        arguments.append(f"+fraction={case.fraction}")
    if case.second_fraction >= 0:
        arguments += [f"+second_fraction={case.second_fraction}", f"+change={case.change}"]
    if case.settle_us:
        arguments.append(f"+settle_us={case.settle_us}")
    return arguments


def run(folder, rtl_folder, cases, standin=False):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    rtl = [rtl_folder / name for name in RTL]
    reference = reference_modulator()

    # the model's image, and the stand-in's for the cases that run on it
    images = {}
    for on_standin in sorted({standin or case.standin for case in cases}):
        image = folder / ("standin.vvp" if on_standin else "bench.vvp")
        if on_standin:
            core = ["-DHEBILOCK_CORE=core_standin", MODEL / "parameter_file.sv", BENCH / STANDIN]
        else:
            core = model_sources()
        compile_bench(iverilog, ["-s", "tb_hebilock", *core, *rtl, *[BENCH / name for name in BENCH_FILES]],
                      image, folder)
        images[on_standin] = image

    failures = 0
    flagged = None
    for case in cases:
        output = simulate(vvp, images[standin or case.standin], case_arguments(case), folder)
        passed, line = case_outcome(case, output, reference)
        failures += not passed
        for result in re.findall(r"^(?:result|calibration_failure_flag|phase_trims) .*$", output, re.MULTILINE):
            print(result)
        print(line if passed else f"{line} (miss)")
        if case.name == FAILING_CASE:
            flagged = failure_flagged(output)

    return failures, flagged, reset_check(rtl, folder)


def reset_check(rtl, folder):
    """Outputs of the logic seen unknown in or after reset."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    reset = folder / "reset.vvp"
    compile_bench(iverilog, ["-s", "tb_reset", *rtl, BENCH / "tb_reset.sv"], reset, folder)
    output = simulate(vvp, reset, [], folder)
    for line in re.findall(r"^unknown output .*$", output, re.MULTILINE):
        print(line)
    return unknown_outputs(output)


def main():
    parser = argparse.ArgumentParser(description="run the self-checking logic bench in Icarus")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic to test")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--write-cases", action="store_true", help="rewrite the changed parameter sets")
    parser.add_argument("--standin", action="store_true", help="close the loops around the bench's small stand-in")
    parser.add_argument("--skip-bringup", action="store_true",
                        help="leave out the bring-up code's Verilator run, whose figures are then not printed")
    arguments = parser.parse_args()
    try:
        if arguments.write_cases:
            for name in DERIVED:
                (CASES / name).write_text(derived_text(name))
            return 0
        cases = [case for case in CASE_LIST if not arguments.case or case.name in arguments.case]
        if not cases:
            raise BenchError("no case selected")
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
        started = time.process_time()
        failures, flagged, unknown = run(folder, arguments.rtl.resolve(), cases, arguments.standin)
        if not arguments.skip_bringup:
            sources = model_sources() + [arguments.rtl.resolve() / name for name in RTL]
            bringup_failures, bringup_cpu = bringup.measured_run(folder / "bringup", sources)
    except (OSError, BenchError, bringup.BringupError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    if flagged is not None:
        print(f"cal_fail_flagged = {flagged}")
    print(f"reset_unknown_outputs = {unknown}")
    if not arguments.skip_bringup:
        print(f"bringup_cases = {len(bringup.CASE_LIST)}")
        print(f"bringup_failures = {bringup_failures}")
        print(f"bringup_cpu_s = {bringup_cpu:.1f}")
        cpu -= bringup_cpu
    print(f"logic_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
