import argparse
import csv
import fnmatch
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
ROW = re.compile(r"^row ([a-z_][a-z0-9_]*), (.+)$")
CONFIG_NAME = "hebilock"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Where each printed figure comes from, first match wins. A figure that matches no pattern stops the
# table, so that a new figure can't be printed under a source that it does not have.
SCHEMATIC = "schematic"
MODEL = "model"
ESTIMATE = "estimate from simulated sensitivities and device noise"
MIXED = "schematic and model"
RUN = "run statistics"
SOURCES = [
    ("*_cpu_s", RUN), ("*_cpu_s_per_*", RUN), ("time_points", RUN), ("simulated_ns", RUN),
    ("max_step_ps", RUN), ("*_steps_per_period", RUN), ("seed", RUN), ("cases", RUN), ("bringup_cases", RUN),
    ("lock_time*_us", MODEL), ("logic_lock*", MODEL), ("unlocked_ratios", MODEL), ("model_warnings", MODEL),
    ("bandwidth_*", MODEL), ("phase_margin_*", MODEL), ("model_*", MODEL), ("phase_calibration_*", MODEL),
    ("frac_lock_time_us", MODEL), ("frac_error_ppm", MODEL), ("frac_spur_dbc", MODEL), ("ssc_*", MODEL),
    ("agreement_pct", MIXED),
    ("frac_jitter*", ESTIMATE), ("frac_quantisation*", ESTIMATE), ("jitter_*", ESTIMATE), ("vco_jitter_ps", ESTIMATE),
    ("pump_filter_jitter_ps", ESTIMATE), ("*phase_noise_*", ESTIMATE), ("flicker_corner_khz", ESTIMATE),
    ("isf_*", ESTIMATE), ("share_*_pct", ESTIMATE), ("frozen_points_dropped", ESTIMATE),
    ("frac_*", MODEL),
    ("f_low_ghz", SCHEMATIC), ("f_high_ghz", SCHEMATIC), ("band_overlap_pct", SCHEMATIC),
    ("tracking_*", SCHEMATIC), ("bias_*", SCHEMATIC), ("ibias_ua", SCHEMATIC), ("pump_*", SCHEMATIC),
    ("filter_*", SCHEMATIC), ("table_error_*", SCHEMATIC), ("pfd_*", SCHEMATIC), ("ilfd_*", SCHEMATIC), ("unlocked_points", SCHEMATIC),
    ("worst_drift_ui", SCHEMATIC), ("preset_*", SCHEMATIC), ("bench_*", SCHEMATIC), ("logic_icp_code", SCHEMATIC),
    ("gain_count_*", SCHEMATIC), ("lock_*", SCHEMATIC), ("open_loop_ghz", SCHEMATIC), ("settle_*", SCHEMATIC),
    ("overshoot_ps", SCHEMATIC), ("peak_after_step_ps", SCHEMATIC), ("phase_before_step_ps", SCHEMATIC),
    ("first_feedback_phase_ps", SCHEMATIC), ("power_mw", SCHEMATIC), ("ref_spur_dbc", SCHEMATIC),
    ("static_phase_error_ps", SCHEMATIC), ("settled_vctrl_v", SCHEMATIC), ("vctrl_offset_mv", SCHEMATIC),
    ("zero_charge_skew_ps", SCHEMATIC), ("trim_relative_current", SCHEMATIC), ("*_drift_*", SCHEMATIC),
    ("*_change_mv", SCHEMATIC), ("divider_*", SCHEMATIC), ("ring_*", SCHEMATIC),
    ("failures", MODEL), ("cal_fail_flagged", MODEL), ("bringup_failures", MODEL), ("reset_unknown_outputs", "logic in Icarus"),
]


def figures(log):
    """The 'name = value' lines that the corner script printed, in order."""
    found = []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def signoff_values(folder):
    """Each row's figure at each place from the spec/values.csv that signoff sim wrote, as
    {(row, where): (value, unit)}."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise ValueError(f"{path}: no values file") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise ValueError(f"{path}: header is {header}, not {VALUES_HEADER}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path} line {number}: {len(fields)} fields")
        row, where, value, unit = fields[:4]
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path} line {number}: cannot read the value '{value}'") from None
        if not math.isfinite(number_value):
            raise ValueError(f"{path} line {number}: {row} at {where} is {value}")
        if (row, where) in values:
            raise ValueError(f"{path} line {number}: {row} at {where} twice")
        values[(row, where)] = (number_value, unit)
    if not values:
        raise ValueError(f"{path}: no figure")
    return values


def row_verdicts(text):
    """Each row's verdict as signoff sim printed it, in order, as (row, verdict)."""
    return [(match.group(1), match.group(2)) for match in map(ROW.match, text.splitlines()) if match]


def pending_keys(text):
    """The keys of the pending list, one a line before the reason."""
    keys = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"pending line {number} has a key and no reason")
        keys.append(parts[0])
    return keys


def unmet_outside(verdicts, keys):
    """Rows that signoff did not find met and that no pending key covers."""
    outside = []
    for row, verdict in verdicts:
        if verdict.startswith("met"):
            continue
        key = f"{CONFIG_NAME}:spec:{row}"
        if not any(fnmatch.fnmatchcase(key, pattern) for pattern in keys):
            outside.append(row)
    return outside


def source(name):
    """The source of a printed figure, from SOURCES."""
    for pattern, where in SOURCES:
        if fnmatch.fnmatchcase(name, pattern):
            return where
    raise ValueError(f"no source is known for the figure {name}")


def print_figures(folders):
    logs = sorted(log for folder in folders for log in folder.glob("spec/*/*/command.log"))
    if not logs:
        raise ValueError("no bench runs found under " + ", ".join(map(str, folders)))
    print("| Bench | Corner | Figure | Value | Source |")
    print("|---|---|---|---|---|")
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        values = figures(log)
        if not values:
            raise ValueError(f"{log}: the run printed no figure")
        for name, value in values:
            print(f"| {bench} | {corner} | {name} | {value:.6g} | {source(name)} |")


def main():
    parser = argparse.ArgumentParser(description="the figures of signoff sim runs and their rows against the pending list")
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--rows", type=Path, help="what signoff sim printed")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args()
    try:
        print_figures(arguments.folders)
        if arguments.rows is None:
            return 0
        verdicts = row_verdicts(arguments.rows.read_text())
        if not verdicts:
            raise ValueError(f"{arguments.rows}: signoff sim printed no row")
        keys = pending_keys(arguments.pending.read_text())
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    outside = unmet_outside(verdicts, keys)
    print()
    print("| Row | Verdict |")
    print("|---|---|")
    for row, verdict in verdicts:
        note = "" if verdict.startswith("met") else (", outside signoff/pending" if row in outside else ", pending")
        print(f"| {row} | {verdict}{note} |")
    if outside:
        print(f"unmet outside signoff/pending: {', '.join(outside)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
