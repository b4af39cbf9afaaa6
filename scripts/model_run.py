import argparse
import importlib.util
import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_params

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
REFERENCE_PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"

MODEL_FILES = ["parameter_file.sv", "bias.sv", "vco.sv", "ilfd.sv", "count_div2.sv", "divider.sv", "pfd.sv",
               "pump.sv", "loop_filter.sv", "core_model.sv", "lock_monitor.sv", "frequency_monitor.sv"]
LOGIC_FILES = ["hebilock_registers_pkg.sv", "hebilock_reset_sync.sv", "hebilock_edge_counter.sv",
               "hebilock_counter.sv", "hebilock_trim.sv", "hebilock_sequencer.sv", "hebilock_registers.sv",
               "hebilock_modulator.sv", "hebilock_phase_calibration.sv", "hebilock_fraction.sv", "hebilock_ctrl.sv"]

RATIO_CODES = range(5)
RUN_SECONDS = 600

# the step bench starts its first reference edge this far in, so that a leading feedback edge fits
STEP_START = 1e-9

# The loop bench measures no ILFD, so the step bench's file takes the architecture's least locking
# range about zero offset. It only keeps the preset divider locked.
STEP_ILFD_LOCK = (-0.11, 0.11)

COLD_START_FIELDS = ["ratio_code", "divider_unlockable", "locked", "lock_lost", "calibration_failed", "held",
                     "lock_time_us", "logic_lock_us", "band", "icp", "lock_vctrl_v", "f_osc_hz",
                     "gain_curvature", "ilfd_locked", "limit_us"]
UNLOCKABLE_FIELDS = ["ratio_code", "divider_unlockable", "ilfd_detuning_pct", "lock_time_us", "limit_us"]
WARNING_LINE = re.compile(r"^WARNING: \S+:\d+: (\w+):", re.MULTILINE)


class ModelError(Exception):
    pass


def load_model(name):
    """model/NAME.py under the name NAME_model, since scripts/loop.py is the transistor loop bench."""
    spec = importlib.util.spec_from_file_location(f"{name}_model", MODEL / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_model = load_model("loop")


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def sources(testbench):
    files = [MODEL / name for name in MODEL_FILES]
    if testbench == "tb_divider":
        files = [MODEL / "parameter_file.sv", MODEL / "divider.sv"]
    if testbench == "tb_cold_start":
        files = [RTL / name for name in LOGIC_FILES] + files
    return files + [MODEL / f"{testbench}.sv"]


def compile_icarus(testbench, folder):
    """Build one testbench with iverilog into folder and return the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    missing = [str(path) for path in sources(testbench) if not path.is_file()]
    if missing:
        raise ModelError(f"missing model sources: {', '.join(missing)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{testbench}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(p) for p in sources(testbench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {testbench}:\n{result.stderr}")
    return output


def simulate(vvp, plusargs, folder, name):
    """Run a compiled testbench in folder, keep its output there, and fail on any fatal or error line."""
    arguments = [f"+{key}" if value is None else f"+{key}={value}" for key, value in plusargs.items()]
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                                timeout=RUN_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: no result within {RUN_SECONDS} s") from None
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.out").write_text(text)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", text, re.MULTILINE):
        raise ModelError(f"{name} failed:\n{text[-2000:]}")
    return text


def read_figures(text, names, source):
    """name = value lines of a testbench, each name required once."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise ModelError(f"{source}: {match.group(1)} printed twice")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return figures


def read_cold_start(text, source):
    """Figures of one cold start. A ratio whose divider cannot lock ends at its start and prints
    only its steady detuning and the limit."""
    unlockable = read_figures(text, ["divider_unlockable"], source)["divider_unlockable"]
    if unlockable not in (0, 1):
        raise ModelError(f"{source}: divider_unlockable is {unlockable:g}")
    row = read_figures(text, UNLOCKABLE_FIELDS if unlockable else COLD_START_FIELDS, source)
    if unlockable:
        if row["lock_time_us"] != row["limit_us"]:
            raise ModelError(f"{source}: an unlockable ratio must take the limit as its lock time")
    return row


def cold_start(parameters, folder, ratio_codes=RATIO_CODES, full_run=False, trace=False):
    """Cold start of the logic and the model at each ratio code, one row a ratio. full_run keeps a
    ratio whose divider cannot lock running to the testbench's limit, and trace writes vctrl, f_osc
    and the codes at every reference edge to cold_start_ratioK.csv in folder."""
    parameters = Path(parameters).resolve()
    vvp = compile_icarus("tb_cold_start", folder)
    rows = []
    for code in ratio_codes:
        name = f"cold_start_ratio{code}"
        plusargs = {"model_params": parameters, "ratio": code}
        if full_run:
            plusargs["full_run"] = None
        if trace:
            plusargs["trace"] = f"{name}.csv"
        text = simulate(vvp, plusargs, folder, name)
        row = read_cold_start(text, name)
        if int(row["ratio_code"]) != code:
            raise ModelError(f"{name}: ran ratio code {row['ratio_code']}")
        row["warnings"] = warnings(text)
        rows.append(row)
    return rows


def warnings(text):
    """The module named by each assertion warning of a run, in order."""
    lines = re.findall(r"^WARNING:.*$", text, re.MULTILINE)
    modules = WARNING_LINE.findall(text)
    if len(modules) != len(lines):
        raise ModelError("cannot read the module of every warning in:\n" + "\n".join(lines))
    return modules


def locked_and_held(row):
    if row["divider_unlockable"]:
        return False
    return row["locked"] == 1 and row["held"] == 1 and row["calibration_failed"] == 0


def ratio_lock_time_us(row):
    """Lock time of one ratio. A ratio that does not lock and hold is given the testbench's limit, or its
    last output edge outside 100 ppm where that is later, as a lower bound, because the logic claims no
    lock after its calibration flag or a lost lock until software starts it again."""
    if locked_and_held(row):
        return row["lock_time_us"]
    return max(row["lock_time_us"], row["limit_us"])


def lock_time_us(rows):
    """Worst cold-start time over the ratios."""
    if not rows:
        raise ModelError("no cold-start rows")
    return max(ratio_lock_time_us(row) for row in rows)


def loop_rows(parameters, rows, reference=REFERENCE_PARAMETERS):
    """The linear loop at each ratio, at the band, lock voltage and trim code of its cold start."""
    try:
        values = loop_model.read_parameters(parameters)
        typical = loop_model.read_parameters(reference)
        states = [loop_model.LockState(int(row["ratio_code"]), int(row["band"]), row["lock_vctrl_v"], int(row["icp"]),
                                       row["gain_curvature"]) for row in rows]
        return [loop_model.loop_at(values, state, typical) for state in states]
    except loop_model.ModelError as error:
        raise ModelError(str(error)) from None


def trim_codes(rows):
    """Pump codes that the trim chose in the cold starts, leaving out ratios whose divider cannot lock."""
    return sorted({int(row["icp"]) for row in rows if not row["divider_unlockable"]})


def model_figures(parameters, folder, reference=REFERENCE_PARAMETERS, echo=print, after_cold_start=None,
                  after_loops=None):
    """Cold start at every ratio, then the loop figures; echo prints the detail lines. after_cold_start
    takes the cold-start rows before the loop model reads the parameter file, so that it may rewrite it.
    after_loops takes the linear loop of every ratio, which the noise budget needs."""
    started = child_cpu()
    rows = cold_start(parameters, folder)
    if after_cold_start is not None:
        after_cold_start(rows)
    figures = {"lock_time_us": lock_time_us(rows)}
    figures.update({f"lock_time_ratio{int(row['ratio_code'])}_us": ratio_lock_time_us(row) for row in rows})
    unlocked = [row for row in rows if not locked_and_held(row)]
    figures["unlocked_ratios"] = len(unlocked)
    figures["model_warnings"] = sum(len(row["warnings"]) for row in rows)
    for row in rows:
        if row["warnings"]:
            counts = {module: row["warnings"].count(module) for module in dict.fromkeys(row["warnings"])}
            echo(f"ratio {int(row['ratio_code'])}: warnings " + ", ".join(f"{module} {count}"
                                                                         for module, count in counts.items()))
    for row in unlocked:
        if row["divider_unlockable"]:
            echo(f"ratio {int(row['ratio_code'])}: the divider cannot lock at a steady detuning of "
                 f"{row['ilfd_detuning_pct']:.2f}%, so the run ended at its start and the lock time is taken as "
                 f"{ratio_lock_time_us(row):.3f} us")
            continue
        echo(f"ratio {int(row['ratio_code'])}: no lock held (locked {int(row['locked'])}, held {int(row['held'])}, "
             f"lock_lost {int(row['lock_lost'])}, calibration_failed {int(row['calibration_failed'])}, "
             f"ilfd_locked {int(row['ilfd_locked'])}), f_osc {row['f_osc_hz'] / 1e9:.4f} GHz at vctrl "
             f"{row['lock_vctrl_v']:.4f} V, lock time taken as {ratio_lock_time_us(row):.3f} us")

    # the loop figures hold at every ratio, so one unlocked ratio leaves them out and their rows unmet
    if unlocked:
        echo("no bandwidth or phase margin figures, since a ratio did not lock and hold")
        figures["model_cpu_s"] = child_cpu() - started
        return figures

    loops = loop_rows(parameters, rows, reference)
    if after_loops is not None:
        after_loops(loops)
    for row, state in zip(rows, loops):
        terms = ", ".join(f"{key} {100 * value:.1f}%" for key, value in state["terms"].items())
        echo(f"ratio {state['ratio']}: band {state['band']}, icp {state['code']}, lock at {state['vctrl']:.4f} V, "
             f"Kvco {state['kvco'] / 1e9:.3f} GHz/V, Icp {state['pump_a'] * 1e6:.1f} uA, "
             f"fc {state['fc'] / 1e6:.3f} MHz, margin {state['margin']:.1f} deg, "
             f"lock {row['lock_time_us']:.3f} us")
        echo(f"ratio {state['ratio']}: stack {100 * state['stack']:.1f}% ({terms}), "
             f"fc {state['fc_low'] / 1e6:.3f} to {state['fc_high'] / 1e6:.3f} MHz, "
             f"worst margin {state['margin_worst']:.1f} deg")
        if not state["inside_stack"]:
            echo(f"ratio {state['ratio']}: the trimmed fc lies outside its stack, which is widened to it")
    try:
        figures.update(loop_model.summary(loops))
    except loop_model.ModelError as error:
        raise ModelError(str(error)) from None
    figures["model_cpu_s"] = child_cpu() - started
    return figures


def divider_edges(parameters, values, period_s, folder, trims=None):
    """Rising output edges of the model's divider in seconds, clocked by a clean ILFD phase 0 of
    period_s, with the divide values in sixths given one a cycle as the logic gives them."""
    values = [int(value) for value in values]
    if not values or not period_s > 0:
        raise ModelError("the divider run needs divide values and a positive period")
    folder = Path(folder)
    vvp = compile_icarus("tb_divider", folder)
    (folder / "divide_values.txt").write_text("\n".join(str(value) for value in values) + "\n")
    plusargs = {"model_params": Path(parameters).resolve(), "period": f"{period_s * 1e12:.6f}",
                "values": "divide_values.txt"}
    for phase, code in enumerate(trims or []):
        plusargs[f"trim{phase}"] = int(code)
    text = simulate(vvp, plusargs, folder, "divider")
    edges = np.array([float(m) for m in re.findall(r"^edge (\S+)$", text, re.MULTILINE)]) * 1e-12
    cycles = read_figures(text, ["cycles"], "divider")["cycles"]
    if edges.size != cycles or edges.size < len(values):
        raise ModelError(f"divider: {edges.size} edges for {len(values)} values")
    return edges


FRACTIONAL_FIELDS = ["phase_trim0", "phase_trim1", "phase_trim2", "phase_trim3", "phase_trim4", "phase_trim5",
                     "fraction", "target_ratio", "long_edges", "long_period_ps", "lock_lost_events",
                     "value_out_of_range", "end_us"]
TRIM_LINE = re.compile(r"^trim (\S+) (\d) (\d+)$", re.MULTILINE)
TRIM_STEP = 0.5e-12


def read_fractional(text, source):
    """Figures of one fractional cold start and its long run, with every change of the phase trims as
    (time in seconds, phase, code)."""
    row = read_cold_start(text, source)
    if row["divider_unlockable"]:
        return row
    row.update(read_figures(text, FRACTIONAL_FIELDS, source))
    if not row["long_edges"] >= 1000 or not row["long_period_ps"] > 0:
        raise ModelError(f"{source}: the long run has {row['long_edges']:g} edges and a period of "
                         f"{row['long_period_ps']:g} ps")
    row["trim_changes"] = [(float(m.group(1)) * 1e-12, int(m.group(2)), int(m.group(3)))
                           for m in TRIM_LINE.finditer(text)]
    if len(row["trim_changes"]) != len(re.findall(r"^trim ", text, re.MULTILINE)):
        raise ModelError(f"{source}: cannot read every trim line")
    return row


def frequency_error_ppm(row, f_ref):
    """Mean output frequency of the long run against 2 (M + F/65536) f_ref, in ppm."""
    expected = 2 * (8 + int(row["ratio_code"]) + int(row["fraction"]) / 65536)
    if abs(row["target_ratio"] - expected) > 1e-8:
        raise ModelError(f"the run took a ratio of {row['target_ratio']:.9f}, expected {expected:.9f}")
    return 1e6 * (1e12 / row["long_period_ps"] / (expected * f_ref) - 1)


def trims_of(row):
    return np.array([int(row[f"phase_trim{phase}"]) for phase in range(6)])


def calibration_settling_s(row, start_s):
    """Time from start_s after which every phase trim stays within one code of its last value, and
    whether that came before the last quarter of the run, so that it is a settling and not the run's end."""
    final = trims_of(row)
    current = np.full(6, 64)
    last_away = start_s
    for time, phase, code in row["trim_changes"]:
        current[phase] = code
        if np.any(np.abs(current - final) > 1):
            last_away = time
    if not np.array_equal(current, final):
        raise ModelError("the trim changes do not end at the trims read back")
    end = row["end_us"] * 1e-6
    settled = last_away <= end - 0.25 * (end - start_s)
    return max(last_away - start_s, 0.0), settled


def spacing_sigma_s(spacing, trims):
    """Spread of the six phases' delays about their mean, each its spacing error and its trim."""
    spacing = np.asarray(spacing, dtype=float)
    trims = np.asarray(trims, dtype=float)
    if spacing.shape != (6,) or trims.shape != (6,) or not np.all(np.isfinite(spacing)):
        raise ModelError("six spacing errors and six trims are needed")
    return float(np.std(spacing + TRIM_STEP * trims))


# Fractional cold starts of the blocks bench, (ratio code, F, long run in us): near-integer 4.001 and
# 5.999 GHz, an ordinary 5.15 GHz and a neighbour of a sixth at 4.083 GHz. The first runs long enough
# for the phase calibration to settle, about 120 us at tt.
FRACTIONAL_SETTINGS = ((0, 131, 200.0), (3, 65405, 6.0), (2, 19661, 6.0), (0, 10923, 6.0))

# The long run starts this long after the lock is held. Straight after it, the loop's settling tail
# moved a 2 us mean by 1.3 ppm at 5.999 GHz, and 2 us later it had gone.
SETTLE_US = 2.0


def fractional_cold_start(parameters, folder, settings=FRACTIONAL_SETTINGS):
    """Cold start of the logic and the model in fractional mode at each (ratio code, F, long_us), then
    long_us of locked running, one row a setting."""
    parameters = Path(parameters).resolve()
    vvp = compile_icarus("tb_cold_start", folder)
    rows = []
    for code, fraction, long_us in settings:
        name = f"cold_start_ratio{code}_fraction{fraction}"
        plusargs = {"model_params": parameters, "ratio": code, "fraction": fraction, "long_us": f"{long_us:g}",
                    "settle_us": f"{SETTLE_US:g}"}
        row = read_fractional(simulate(vvp, plusargs, folder, name), name)
        if int(row["ratio_code"]) != code or (not row["divider_unlockable"] and int(row["fraction"]) != fraction):
            raise ModelError(f"{name}: ran another setting")
        row["fraction_setting"] = fraction
        row["long_us"] = long_us
        rows.append(row)
    return rows


def calibration_row(rows):
    """The longest run, the first of them on a tie, in which the phase calibration has run furthest."""
    if not rows:
        raise ModelError("no fractional rows")
    return max(rows, key=lambda row: (row["long_us"], -rows.index(row)))


def fractional_figures(parameters, folder, settings=FRACTIONAL_SETTINGS, echo=print):
    """frac_lock_time_us and frac_error_ppm, worst over the settings, the lost locks, and the phase
    calibration's settling and residual spacing in the longest run."""
    started = child_cpu()
    rows = fractional_cold_start(parameters, folder, settings)
    try:
        records = model_params.read(parameters)
        spacing = np.array(records.fields("phase_spacing"))
        f_ref = records.value("f_ref")
    except model_params.ModelParamsError as error:
        raise ModelError(str(error)) from None
    figures = {"frac_lock_time_us": lock_time_us(rows)}
    held = [row for row in rows if locked_and_held(row)]
    for row in rows:
        if row not in held:
            echo(f"ratio {int(row['ratio_code'])} F {row['fraction_setting']}: no lock held, lock time taken as "
                 f"{ratio_lock_time_us(row):.3f} us")
    if len(held) < len(rows):
        figures["frac_unlocked"] = len(rows) - len(held)
        figures["frac_model_cpu_s"] = child_cpu() - started
        return figures, rows
    errors = [frequency_error_ppm(row, f_ref) for row in rows]
    figures["frac_error_ppm"] = max(abs(error) for error in errors)
    figures["frac_lock_lost_events"] = sum(int(row["lock_lost_events"]) for row in rows)
    figures["frac_value_out_of_range"] = sum(int(row["value_out_of_range"]) for row in rows)
    for row, error in zip(rows, errors):
        echo(f"ratio {int(row['ratio_code'])} F {row['fraction_setting']}: lock {row['lock_time_us']:.3f} us, "
             f"band {int(row['band'])}, icp {int(row['icp'])}, mean frequency {error:+.4f} ppm over "
             f"{row['long_us']:g} us, lock_lost {int(row['lock_lost_events'])}, "
             f"trims {[int(code) for code in trims_of(row)]}")
    calibrated = calibration_row(rows)
    settling, settled = calibration_settling_s(calibrated, calibrated["logic_lock_us"] * 1e-6)
    figures["frac_calibration_settling_us"] = settling * 1e6
    figures["frac_calibration_settled"] = int(settled)
    figures["frac_spacing_before_ps"] = 1e12 * spacing_sigma_s(spacing, np.full(6, 64))
    figures["frac_spacing_after_ps"] = 1e12 * spacing_sigma_s(spacing, trims_of(calibrated))
    echo(f"phase calibration at ratio {int(calibrated['ratio_code'])} F {calibrated['fraction_setting']}: "
         f"{len(calibrated['trim_changes'])} trim changes, "
         + ("settled" if settled else "not settled within the run, so the time is a lower bound")
         + f" {settling * 1e6:.2f} us after the logic's lock")
    figures["frac_model_cpu_s"] = child_cpu() - started
    return figures, rows


def read_step_state(path):
    """step_state.txt of the loop bench, every record required once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no step state {path}")
    names = {"t_step", "phase", "period", "vctrl", "c1", "cp", "icp_code", "band", "ratio_code", "step"}
    state = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in names or words[0] in state:
            raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            state[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not math.isfinite(state[words[0]]):
            raise ModelError(f"{path}:{number}: {words[0]} is not finite")
    missing = sorted(names - set(state))
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    if not state["period"] > 0:
        raise ModelError(f"{path}: period must be positive")
    if state["ratio_code"] not in RATIO_CODES:
        raise ModelError(f"{path}: ratio_code {state['ratio_code']:g} is not one of {list(RATIO_CODES)}")
    if not 0 < state["step"] < 1 / model_params.F_REF / 2:
        raise ModelError(f"{path}: step {state['step']:g} s lies outside half a reference period")
    return state


def read_phase_trace(path):
    """phase_after_step.csv: reference edge time and feedback minus reference, seconds."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no phase trace {path}")
    try:
        trace = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if trace.shape[1] != 2 or trace.shape[0] < 2:
        raise ModelError(f"{path}: expected two columns and at least two rows")
    if not np.all(np.isfinite(trace)) or np.any(np.diff(trace[:, 0]) <= 0):
        raise ModelError(f"{path}: times must be finite and increasing")
    return trace


def band_frequency(vdd, points, vctrl):
    curve = loop_model.Parameters(vdd=vdd, f_ref=0.0, bands=np.array([points]), pump=None, pump_table=None,
                                  filter=None, ladder=None)
    return loop_model.band_frequency(curve, 0, vctrl)


def control_voltage(vdd, points, frequency):
    """vctrl at which a band with these three points runs at frequency, by bisection."""
    low, high = 0.1 * vdd, 0.9 * vdd
    if not band_frequency(vdd, points, low) <= frequency <= band_frequency(vdd, points, high):
        raise ModelError(f"the band does not reach {frequency / 1e9:.4f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if band_frequency(vdd, points, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def step_plusargs(parameters, state, edges):
    """Start of the step bench: the transistor loop's ratio, reference step and edge phase, and a filter
    that gives its period."""
    band = int(state["band"])
    try:
        records = model_params.read(parameters)
        vdd = records.value("vdd")
        points = records.row("band", band)
    except model_params.ModelParamsError as error:
        raise ModelError(str(error)) from None

    code = int(state["ratio_code"])
    vctrl = control_voltage(vdd, points, 2 * (8 + code) / state["period"])
    first_reference = STEP_START + max(0.0, -state["phase"])
    first_feedback = first_reference + state["phase"]
    return {"model_params": Path(parameters).resolve(), "band": band, "icp": int(state["icp_code"]),
            "ratio": code, "edges": edges, "step": f"{state['step'] * 1e12:.6f}",
            "reference_first_edge": f"{first_reference * 1e12:.6f}",
            "vco_first_edge": f"{first_feedback * 1e12:.6f}",
            "filter_start_time": f"{min(first_reference, first_feedback) * 1e12:.6f}",
            "vctrl_start": f"{vctrl:.7f}", "c1_start": f"{vctrl + state['c1'] - state['vctrl']:.7f}",
            "cp_start": f"{vctrl + state['cp'] - state['vctrl']:.7f}",
            "bias_settled": None, "ilfd_start_high": None, "ilfd_start_locked": None, "divider_preset": None}


def step_parameters(corner_name, vdd, band, curve, pump, filter_values, pfd_pulse):
    """model_params.txt for the step bench, from the loop bench's own block runs: its band, every pump
    code, the filter and the detector's pulse. The ILFD is not measured there, so its record is the
    design locking range about zero offset, which only decides that the preset divider stays locked."""
    pump = np.asarray(pump, dtype=float)
    lines = ["# written by scripts/model_run.py from the loop bench's block runs at corner " + corner_name,
             "# ilfd, count_div2, divider: design figures, not measured by the loop bench",
             f"corner {corner_name}", f"vdd {vdd:.6g}", f"f_ref {model_params.F_REF:.6g}",
             f"band {band} " + " ".join(f"{value:.7g}" for value in curve)]
    lines += [f"pump {k} {row[0]:.6g} {row[1]:.6g}" for k, row in enumerate(pump)]
    lines += ["filter " + " ".join(f"{value:.6g}" for value in filter_values),
              f"ilfd 0 {STEP_ILFD_LOCK[0]:g} {STEP_ILFD_LOCK[1]:g}",
              f"pfd {pfd_pulse:.5g}",
              f"count_div2 {model_params.COUNT_DIV2_F_MAX:.5g}",
              f"divider {model_params.DIVIDER_F_MAX:.5g}"]
    text = "\n".join(lines) + "\n"
    try:
        model_params.parse(text, "step parameters")
    except model_params.ModelParamsError as error:
        raise ModelError(str(error)) from None
    return text


def write_step_parameters(corner, band, curve, pump, pulse=None):
    """Write what the step bench needs to the loop bench's folder, from the band record at 0.30, 0.50 and
    0.70 of vdd and the pump currents that the loop bench has measured, with the filter and the
    detector's pulse at its corner, measured here unless given."""
    import blocks

    filter_values = [blocks.filter_value(corner, element) for element in ("r1", "c1", "c2", "r3", "c3")]
    if pulse is None:
        pulse = blocks.pfd_pulse(corner)
    text = step_parameters(corner.name, corner.vdd, band, curve, pump, filter_values, pulse)
    (corner.folder / "model_params.txt").write_text(text)


def model_step(parameters, state, edges, folder, skew=0.0):
    """Feedback minus reference of the model after the step, one value a reference edge after it. skew is
    the detector's path skew in seconds, positive where the reference path is the slower."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import measure

    if not math.isfinite(skew):
        raise ModelError("the detector's path skew is not finite")
    vvp = compile_icarus("tb_step", folder)
    plusargs = step_plusargs(parameters, state, edges)
    plusargs["pfd_skew"] = f"{skew * 1e12:.6f}"
    text = simulate(vvp, plusargs, folder, "model_step")
    reference = np.array([float(m) for m in re.findall(r"^reference (\S+)$", text, re.MULTILINE)]) * 1e-12
    feedback = np.array([float(m) for m in re.findall(r"^feedback (\S+)$", text, re.MULTILINE)]) * 1e-12
    if reference.size != edges + 1 or feedback.size < edges:
        raise ModelError(f"model step: {reference.size} reference and {feedback.size} feedback edges "
                         f"for {edges} after the step")
    return measure.phase_offsets(feedback, reference)[1:]


def agreement(model_after, transistor_after, step):
    """Largest difference of the two phase traces after the step, in percent of the step."""
    if not (math.isfinite(step) and step > 0):
        raise ModelError(f"a reference step of {step:g} s")
    model_after = np.asarray(model_after, dtype=float)
    transistor_after = np.asarray(transistor_after, dtype=float)
    if model_after.shape != transistor_after.shape or model_after.size == 0:
        raise ModelError(f"traces of {model_after.size} and {transistor_after.size} edges")
    if not (np.all(np.isfinite(model_after)) and np.all(np.isfinite(transistor_after))):
        raise ModelError("a phase trace is not finite")
    return float(np.max(np.abs(model_after - transistor_after)) / step * 100)


def step_traces(folder, parameters=None, skew=0.0):
    """The model's trace after the step, started from the loop bench's step_state.txt, and the
    transistors' trace from its phase_after_step.csv."""
    folder = Path(folder)
    parameters = Path(parameters) if parameters else folder / "model_params.txt"
    state = read_step_state(folder / "step_state.txt")
    trace = read_phase_trace(folder / "phase_after_step.csv")
    after = trace[trace[:, 0] > state["t_step"], 1]
    if after.size < 10:
        raise ModelError(f"only {after.size} reference edges after the step")
    return model_step(parameters, state, after.size, folder / "model", skew), after


def agreement_pct(folder, parameters=None, skew=0.0):
    """The model started from the loop bench's step_state.txt against its phase_after_step.csv, in percent
    of the step that both ran."""
    step = read_step_state(Path(folder) / "step_state.txt")["step"]
    return agreement(*step_traces(folder, parameters, skew), step)


def main():
    parser = argparse.ArgumentParser(description="cold start and loop figures of the model")
    parser.add_argument("parameters", help="model_params.txt")
    parser.add_argument("--folder", default="build/model", help="run folder")
    parser.add_argument("--reference", default=str(REFERENCE_PARAMETERS),
                        help="typical characterisation behind the trim constant and the pump table")
    arguments = parser.parse_args()
    try:
        figures = model_figures(arguments.parameters, arguments.folder, arguments.reference)
    except ModelError as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
