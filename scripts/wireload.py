import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import results

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/hebilock.toml")
PENDING = Path("signoff/pending")
OUT = Path("build/wireload")
DOCUMENT = Path("doc/wireload.md")

LOADS = (0.15e-15, 0.30e-15)
CORNERS = ("tt", "ss", "ff")
BENCHES = ("loop", "blocks", "divider_low", "divider_high")

# printed CPU figures summed to a bench's CPU at a corner
CPU_FIGURES = {"blocks": ("blocks_cpu_s", "model_cpu_s"), "loop": ("bench_cpu_s",),
               "divider_low": ("divider_cpu_s",), "divider_high": ("divider_cpu_s",)}

# architecture budgets that a printed figure shows, as (quantity, bench, figure, low, high, corners)
BUDGETS = (
    ("band 0 at 0.70·VDD", "blocks", "f_high_ghz", 6.3, None, CORNERS),
    ("band 31 at 0.30·VDD", "blocks", "f_low_ghz", None, 3.8, CORNERS),
    ("ILFD locking range above the input", "blocks", "ilfd_lock_high_pct", 11, None, CORNERS),
    ("ILFD locking range below the input", "blocks", "ilfd_lock_low_pct", None, -11, CORNERS),
    ("pump code current sigma", "blocks", "pump_sigma_pct", None, 1.4, CORNERS),
    ("phase margin", "blocks", "phase_margin_deg", 58, None, CORNERS),
    ("lock time", "blocks", "lock_time_us", None, 4.0, CORNERS),
    ("reference spur", "loop", "ref_spur_dbc", None, -45, CORNERS),
    ("power at 6 GHz", "loop", "power_mw", None, 4.15, ("tt",)),
    ("static phase error", "loop", "static_phase_error_ps", None, 10, CORNERS),
    ("model against transistors", "loop", "agreement_pct", None, 10, CORNERS),
    ("detector reset pulse", "blocks", "pfd_pulse_ps", 40, 100, CORNERS),
)

# share of a margin whose loss is listed below the tables
LOST_SHARE = 0.1

WHERE = re.compile(r"^([a-z]+)(?:$|[ _,])")


class WireLoadError(RuntimeError):
    pass


def load_name(load):
    return f"{load * 1e15:.2f} fF"


def load_folder(load, out=OUT):
    return out / f"cwire_{load * 1e15:.2f}"


def sim_command(load, jobs, out=OUT, config=CONFIG):
    return ["signoff", "sim", str(config), *BENCHES, "--corner", ",".join(CORNERS),
            "--at", f"cwire={load:.2e}", "-j", str(jobs), "--out", str(load_folder(load, out))]


def margin(value, low=None, high=None):
    """Distance from the value to the nearer limit, positive inside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        raise WireLoadError("a row with no limit")
    return min(sides)


def move(light, heavy):
    """Margin at the heavier load minus that at the lighter, negative where margin is lost."""
    return heavy - light


def notable(light, heavy):
    """A heavier load that leaves the limit or takes more than a tenth of the margin."""
    return heavy < 0 <= light or move(light, heavy) < -LOST_SHARE * abs(light)


def spec_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the file it includes, with the benches that have
    no corners and the corner names."""
    try:
        project = tomllib.loads(config.read_text())
        limits = tomllib.loads((config.parent.parent / project["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise WireLoadError(f"cannot read {config}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise WireLoadError(f"{config}: no corner")
    rows = limits.get("spec", []) + project.get("spec", [])
    for row in rows:
        if "min" not in row and "max" not in row:
            raise WireLoadError(f"row {row.get('name')} has no limit")
        if "." not in row.get("figure", ""):
            raise WireLoadError(f"row {row.get('name')} has no BENCH.NAME figure")
    without_corners = {bench["name"] for bench in project.get("bench", []) if "no_corners" in bench}
    benches = {bench["name"] for bench in project.get("bench", [])}
    return rows, corners, without_corners, benches


def corner_of(where):
    match = WHERE.match(where)
    if not match:
        raise WireLoadError(f"cannot read the corner of '{where}'")
    return match.group(1)


def figures_by_corner(values):
    """{(row, corner): value} from signoff's {(row, where): (value, unit)}."""
    found = {}
    for (row, where), (value, _unit) in values.items():
        key = (row, corner_of(where))
        if key in found:
            raise WireLoadError(f"{row} twice at {key[1]}")
        found[key] = value
    return found


def verdicts(log):
    """Signoff's verdict of each row, as printed, {row: verdict}."""
    try:
        printed = results.row_verdicts(log.read_text())
    except OSError:
        raise WireLoadError(f"{log}: no output of signoff sim") from None
    if not printed:
        raise WireLoadError(f"{log}: signoff sim printed no row")
    return dict(printed)


def short_verdict(verdict):
    return verdict.split(":", 1)[0]


def bench_cpu(folder, bench, corner):
    """CPU-seconds that the bench printed at a corner, None where it printed none."""
    logs = sorted((folder / "spec" / bench).glob(f"{corner}*/command.log"))
    logs = [log for log in logs if corner_of(log.parent.name) == corner]
    if len(logs) != 1:
        return None
    printed = dict(results.figures(logs[0]))
    names = CPU_FIGURES[bench]
    if not all(name in printed for name in names):
        return None
    return sum(printed[name] for name in names)


def bench_figures(folder):
    """{(bench, corner, name): value} of every figure printed by the runs in the folder."""
    found = {}
    for log in sorted(folder.glob("spec/*/*/command.log")):
        bench, corner = log.parent.parent.name, corner_of(log.parent.name)
        for name, value in results.figures(log):
            found[(bench, corner, name)] = value
    return found


def number(value):
    return "" if value is None else f"{value:.4g}"


def signed(value):
    return "" if value is None else f"{value:+.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def row_table(rows, corners, without_corners, benches, figures, loads):
    """Lines of the rows table and the rows, as (row, corner, move), whose margin shrank."""
    lines = ["| Row | Corner | Limit | Unit | " + " | ".join(f"{load_name(load)} | Margin" for load in loads)
             + " | Move |",
             "|---|---|---|---|" + "---|---|" * len(loads) + "---|"]
    lost = []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench in without_corners or bench not in benches:
            continue
        for corner in row.get("corners", corners):
            margins = []
            cells = []
            for load in loads:
                value = figures[load].get((row["name"], corner))
                if value is None:
                    margins.append(None)
                    cells.append("not measured | ")
                    continue
                margins.append(margin(value, row.get("min"), row.get("max")))
                cells.append(f"{number(value)} | {number(margins[-1])}")
            shift = None
            if len(margins) == 2 and None not in margins:
                shift = move(*margins)
                if notable(*margins):
                    lost.append((row["name"], corner, shift))
            label = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
            lines.append(f"| {label} | {corner} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells) + f" | {signed(shift)} |")
    return lines, lost


def verdict_table(rows, without_corners, benches, printed, loads):
    lines = ["| Row | " + " | ".join(load_name(load) for load in loads) + " |",
             "|---|" + "---|" * len(loads)]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench in without_corners or bench not in benches:
            continue
        cells = [short_verdict(printed[load].get(row["name"], "no verdict printed")) for load in loads]
        lines.append(f"| {row['name']} | " + " | ".join(cells) + " |")
    return lines


def untouched_table(rows, without_corners, benches):
    lines = ["| Row | Bench | Why the wire load does not reach it |", "|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench in without_corners:
            lines.append(f"| {row['name']} | {bench} | simulated with the model alone, at no corner and no wire load |")
        elif bench not in benches:
            lines.append(f"| {row['name']} | {bench} | no bench of this name yet, so not measured at either load |")
    return lines


def cpu_table(folders, loads):
    lines = ["| Bench | Corner | " + " | ".join(load_name(load) for load in loads) + " |",
             "|---|---|" + "---|" * len(loads)]
    for bench in BENCHES:
        for corner in CORNERS:
            cells = []
            for load in loads:
                seconds = bench_cpu(folders[load], bench, corner)
                cells.append("not printed" if seconds is None else f"{seconds / 60:.1f}")
            lines.append(f"| {bench} | {corner} | " + " | ".join(cells) + " |")
    return lines


def figure_table(figures, loads):
    names = sorted(set().union(*(figures[load] for load in loads)),
                   key=lambda key: (BENCHES.index(key[0]) if key[0] in BENCHES else len(BENCHES),
                                    CORNERS.index(key[1]) if key[1] in CORNERS else len(CORNERS), key[2]))
    lines = ["| Bench | Corner | Figure | " + " | ".join(load_name(load) for load in loads) + " | Change |",
             "|---|---|---|" + "---|" * len(loads) + "---|"]
    for key in names:
        values = [figures[load].get(key) for load in loads]
        change = values[1] - values[0] if len(values) == 2 and None not in values else None
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | " + " | ".join(number(value) for value in values)
                     + f" | {signed(change)} |")
    return lines


def budget_table(figures, loads, budgets=BUDGETS):
    """Lines of the budgets table and the budgets, as (quantity, corner, move), whose margin shrank."""
    lines = ["| Quantity | Figure | Budget | Corner | " + " | ".join(f"{load_name(load)} | Margin" for load in loads)
             + " | Move |",
             "|---|---|---|---|" + "---|---|" * len(loads) + "---|"]
    lost = []
    for quantity, bench, name, low, high, corners in budgets:
        limit = limit_text({key: value for key, value in (("min", low), ("max", high)) if value is not None})
        for corner in corners:
            margins, cells = [], []
            for load in loads:
                value = figures[load].get((bench, corner, name))
                if value is None:
                    margins.append(None)
                    cells.append("not printed | ")
                    continue
                margins.append(margin(value, low, high))
                cells.append(f"{number(value)} | {number(margins[-1])}")
            shift = None
            if len(margins) == 2 and None not in margins:
                shift = move(*margins)
                if notable(*margins):
                    lost.append((quantity, corner, shift))
            lines.append(f"| {quantity} | {bench}.{name} | {limit} | {corner} | " + " | ".join(cells)
                         + f" | {signed(shift)} |")
    return lines, lost


def document(rows, corners, without_corners, benches, folders, printed, figures, printed_figures, commands,
             cpu, states=None, loads=LOADS):
    states = states or {}
    row_lines, lost = row_table(rows, corners, without_corners, benches, figures, loads)
    run_lines = ["| Load | Command | Circuits | CPU-minutes of signoff sim |", "|---|---|---|---|"]
    for load in loads:
        minutes = "not recorded" if cpu.get(load) is None else f"{cpu[load] / 60:.0f}"
        run_lines.append(f"| {load_name(load)} | `{' '.join(commands[load])}` | {states.get(load, 'not recorded')} "
                         f"| {minutes} |")
    budget_lines, budget_lost = budget_table(printed_figures, loads)
    budget_lost_text = ", ".join(f"{quantity} at {corner} ({signed(shift)})"
                                 for quantity, corner, shift in budget_lost) or "none"
    lost_text = ", ".join(f"{name} at {corner} ({signed(shift)})" for name, corner, shift in lost) or "none"
    parts = [
        "<!-- written by scripts/wireload.py -->",
        "# Doubled wire load",
        "",
        "No analog block of Hebilock is drawn on ASAP7, so every local net carries an estimated wire "
        "capacitance cwire in place of an extracted one. The locked corners set it to 0.15 fF. The "
        "layout's uncertainty is carried by doubling it to 0.30 fF at every corner, and this page gives "
        "how each row of the specification moves between the two loads.",
        "",
        "Every figure comes from the schematic with estimated wire loads, that is the hand-written netlists "
        "with {cwire} on every local net, simulated in ngspice 45 on the ASAP7 BSIM-CMG models. Rows marked "
        "(model) in the specification come from the loop model fitted to those schematic runs at the same "
        "corner and load. `make wireload` runs the four benches that simulate a corner (blocks, loop, "
        "divider_low and divider_high) at tt, ss and ff at each load. Every figure is taken from "
        "spec/values.csv in the load's run folder and every verdict from the lines that signoff sim printed, "
        "so no row is judged again here.",
        "",
        "| Load | Folder |",
        "|---|---|",
        *(f"| {load_name(load)} | {folders[load]} |" for load in loads),
        "",
        "## Rows",
        "",
        "Margin is the distance from the figure to the nearer limit, in the row's unit, positive inside the "
        "limit. Move is the margin at 0.30 fF less the margin at 0.15 fF, so a negative move is margin "
        "lost to the heavier load.",
        "",
        *row_lines,
        "",
        f"Rows that leave their limit or lose more than a tenth of their margin at 0.30 fF: {lost_text}.",
        "",
        "## Budgets",
        "",
        "The architecture's budgets that a bench prints a figure for, with margin and move as above. The "
        "detector's reset pulse of 40 to 100 ps is its sizing rule in the table of analog blocks. The other "
        "budgets of the architecture are not printed by these benches. Misses under the doubled load and the "
        "attempts on them are kept as notes in doc/failures/.",
        "",
        *budget_lines,
        "",
        f"Budgets that are left or lose more than a tenth of their margin at 0.30 fF: {budget_lost_text}.",
        "",
        "## Verdicts",
        "",
        "Signoff's verdict of each row over the three corners, as signoff sim printed it. Because --corner "
        "puts tt, ss and ff in place of each row's own corners, the verdicts of lock_typical and power "
        "cover ss and ff too, while the rows table above lists them at tt alone.",
        "",
        *verdict_table(rows, without_corners, benches, printed, loads),
        "",
        "## Rows outside the wire load",
        "",
        *untouched_table(rows, without_corners, benches),
        "",
        "The bring-up row and the rows of the flow are not measured at any load yet, because their code is "
        "not built (signoff/pending).",
        "",
        "## Runs",
        "",
        *run_lines,
        "",
        "CPU-minutes of each bench at each corner, from the CPU figures that the bench prints (blocks_cpu_s "
        "with model_cpu_s, bench_cpu_s, divider_cpu_s).",
        "",
        *cpu_table(folders, loads),
        "",
        "## Bench figures",
        "",
        "Every figure that the benches printed, rows and budgets alike, with its change from 0.15 fF to "
        "0.30 fF.",
        "",
        *figure_table(printed_figures, loads),
        "",
    ]
    return "\n".join(parts), lost


def run_sim(load, jobs, out):
    command = sim_command(load, jobs, out)
    log = out / f"{load_folder(load, out).name}.log"
    out.mkdir(parents=True, exist_ok=True)
    state_file(load, out).write_text(circuits_state() + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        # signoff sim exits non-zero on any unmeasured row, and jitter is one, so the exit code is not
        # read here: the rows and figures are checked below
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    cpu_file(load, out).write_text(f"{seconds:.0f}\n")


def circuits_state():
    """The commit of the tree and whether its circuits differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    changed = subprocess.run(["git", "status", "--porcelain", "circuits"], capture_output=True, text=True, cwd=ROOT)
    if commit.returncode != 0 or changed.returncode != 0:
        return "a tree outside git"
    state = f"commit {commit.stdout.strip()}"
    return state + (" with changed circuits" if changed.stdout.strip() else "")


def state_file(load, out):
    return out / f"{load_folder(load, out).name}.circuits"


def read_state(load, out):
    try:
        return state_file(load, out).read_text().strip() or "not recorded"
    except OSError:
        return "not recorded"


def cpu_file(load, out):
    return out / f"{load_folder(load, out).name}.cpu_s"


def sim_cpu(load, out):
    """CPU-seconds of a load's signoff sim as its run recorded them, None where none was recorded."""
    try:
        return float(cpu_file(load, out).read_text())
    except OSError:
        return None
    except ValueError:
        raise WireLoadError(f"{cpu_file(load, out)}: cannot read the CPU time") from None


def collect(out, loads, config=CONFIG):
    rows, corners, without_corners, benches = spec_rows(config)
    folders = {load: load_folder(load, out) for load in loads}
    printed, figures, printed_figures = {}, {}, {}
    for load in loads:
        try:
            values = results.signoff_values(folders[load])
        except ValueError as error:
            raise WireLoadError(str(error)) from None
        figures[load] = figures_by_corner(values)
        printed[load] = verdicts(out / f"{folders[load].name}.log")
        printed_figures[load] = bench_figures(folders[load])
        missing = [bench for bench in BENCHES for corner in CORNERS
                   if not any((folders[load] / "spec" / bench).glob(f"{corner}*/command.log"))]
        if missing:
            raise WireLoadError(f"{folders[load]}: no run of {', '.join(sorted(set(missing)))}")
    return rows, corners, without_corners, benches, folders, printed, figures, printed_figures


def unmet(printed, loads, pending):
    """Rows that signoff did not find met at some load and that signoff/pending does not hold."""
    try:
        keys = results.pending_keys(pending.read_text())
    except (OSError, ValueError) as error:
        raise WireLoadError(f"{pending}: {error}") from None
    return sorted({row for load in loads for row in results.unmet_outside(list(printed[load].items()), keys)})


def main():
    parser = argparse.ArgumentParser(description="the specification's rows at 0.15 and 0.30 fF of wire load")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--loads", type=float, nargs="*", default=[load * 1e15 for load in LOADS],
                        help="the loads in fF to simulate before the page is written from both")
    arguments = parser.parse_args()
    unknown = [chosen for chosen in arguments.loads if not any(math.isclose(load * 1e15, chosen) for load in LOADS)]
    if unknown:
        parser.error(f"no load of {unknown[0]:g} fF, only {' and '.join(load_name(load) for load in LOADS)}")

    os.chdir(ROOT)
    commands = {load: sim_command(load, arguments.jobs, arguments.out) for load in LOADS}
    try:
        for load in LOADS:
            if any(math.isclose(load * 1e15, chosen) for chosen in arguments.loads):
                print(" ".join(commands[load]), flush=True)
                run_sim(load, arguments.jobs, arguments.out)
        cpu = {load: sim_cpu(load, arguments.out) for load in LOADS}
        collected = collect(arguments.out, LOADS)
        states = {load: read_state(load, arguments.out) for load in LOADS}
        text, lost = document(*collected, commands, cpu, states)
        arguments.document.write_text(text)
        outside = unmet(collected[5], LOADS, PENDING)
    except WireLoadError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"wrote {arguments.document}")
    for name, corner, shift in lost:
        print(f"{name} at {corner} loses {-shift:.3g}")
    if outside:
        print(f"unmet outside signoff/pending: {', '.join(outside)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
