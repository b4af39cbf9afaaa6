import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import model_run  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"
CONTROL_RATIOS = (0.30, 0.50, 0.70)
COLD_START_RATIO = 4
COLD_START_COLUMNS = ("time_us", "vctrl_v", "f_osc_hz", "band", "icp", "locked")


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner):
    """The bench's run folder from the whole sign-off run, or else from 'make run'."""
    for name in ("hebilock", f"hebilock.sim.{bench}"):
        folder = Path(runs) / name / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise PlotError(f"no {bench} run at {corner} under {runs}; run 'make run' or the sign-off first")


def load_table(path, what, load=np.loadtxt, **options):
    """A comma-separated table, failing as a PlotError when it is missing or unreadable."""
    if not Path(path).is_file():
        raise PlotError(f"no {what} {path}")
    try:
        return load(path, delimiter=",", **options)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None


def read_tuning(path):
    """f_osc of 32 bands at 0.30, 0.50 and 0.70 of vdd, rising with vctrl and falling with the band code."""
    table = load_table(path, "tuning table", ndmin=2)
    if table.shape != (32, len(CONTROL_RATIOS)) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise PlotError(f"{path}: {table.shape} table where 32 bands of {len(CONTROL_RATIOS)} positive points are needed")
    if np.any(np.diff(table, axis=1) <= 0) or np.any(np.diff(table, axis=0) >= 0):
        raise PlotError(f"{path}: the bands do not rise with vctrl and fall with the band code")
    return table


def read_cold_start(path):
    """Columns of the cold start's trace, one row a reference edge, in time order."""
    trace = load_table(path, "cold start trace", np.genfromtxt, names=True, invalid_raise=True)
    if trace.dtype.names is None or tuple(trace.dtype.names) != COLD_START_COLUMNS or trace.size < 2:
        raise PlotError(f"{path}: columns {trace.dtype.names} and {trace.size} rows")
    if not all(np.all(np.isfinite(trace[name])) for name in COLD_START_COLUMNS):
        raise PlotError(f"{path}: a value is not a number")
    if np.any(np.diff(trace["time_us"]) <= 0):
        raise PlotError(f"{path}: time does not increase")
    return trace


def read_phase_trace(path):
    """Reference edge times and feedback minus reference of the loop bench, in s."""
    table = load_table(path, "phase trace", ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: {table.shape} table where two columns of edges are needed")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: edge times do not increase")
    return table[:, 0], table[:, 1]


def tuning(runs, corner):
    table = read_tuning(run_folder(runs, "blocks", corner) / "tuning.csv")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(table.shape[0]):
        axes.plot(CONTROL_RATIOS, table[band] / 1e9, color=plt.cm.viridis(band / 31), linewidth=0.9)
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl / VDD")
    axes.set_ylabel("f_osc (GHz)")
    axes.set_title(f"Oscillator bands 0 (top) to 31, schematic, {corner}")
    figure.tight_layout()
    figure.savefig(OUT / f"tuning_{corner}.png")
    plt.close(figure)


def lock_transient(runs, corner):
    """The model's cold start at N = 24 on the parameters that the blocks bench measured, above the
    transistor loop's phase after its 100 ps reference step."""
    parameters = run_folder(runs, "blocks", corner) / "model_params.txt"
    if not parameters.is_file():
        raise PlotError(f"no parameter file {parameters}")
    folder = ROOT / "build" / "plots" / f"cold_start_{corner}"
    try:
        rows = model_run.cold_start(parameters, folder, ratio_codes=[COLD_START_RATIO], full_run=True, trace=True)
    except model_run.ModelError as error:
        raise PlotError(f"cold start: {error}") from None
    trace = read_cold_start(folder / f"cold_start_ratio{COLD_START_RATIO}.csv")
    edges, phase = read_phase_trace(run_folder(runs, "loop", corner) / "phase_after_step.csv")

    figure, (frequency, control, step) = plt.subplots(3, 1, figsize=(5.5, 6.2), dpi=110)
    frequency.plot(trace["time_us"], trace["f_osc_hz"] / 1e9, linewidth=0.8)
    frequency.axhline(6.0, color="0.6", linewidth=0.6)
    frequency.set_ylabel("f_osc (GHz)")
    frequency.set_title(f"Cold start at N = 24, model, {corner} (lock within 100 ppm at "
                        f"{rows[0]['lock_time_us']:.2f} µs after reset release)", fontsize=9)
    control.plot(trace["time_us"], trace["vctrl_v"] * 1e3, linewidth=0.8)
    control.set_ylabel("vctrl (mV)")
    control.set_xlabel("time (µs)")
    step.plot(edges * 1e9, phase * 1e12, ".", markersize=2)
    step.set_ylabel("fdiv - ref (ps)")
    step.set_xlabel("time (ns)")
    step.set_title(f"Transistor loop at N = 24, schematic, {corner}, 100 ps reference step", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / f"lock_{corner}.png")
    plt.close(figure)


def phase_noise(runs, corner):
    """Locked phase noise at the highest ratio by source, from the blocks bench's noise budget."""
    path = run_folder(runs, "blocks", corner) / "phase_noise.csv"
    table = load_table(path, "phase noise table", np.genfromtxt, names=True, invalid_raise=True)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name in table.dtype.names[1:]:
        axes.semilogx(table["offset_hz"], table[name], linewidth=1.6 if name == "total_dbc" else 0.9,
                      color="black" if name == "total_dbc" else None, label=name.removesuffix("_dbc").replace("_", " "))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(-160, -60)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Locked output at 6.0 GHz by source, estimate, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / f"phase_noise_{corner}.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves and lock transient from a sign-off run's folders")
    parser.add_argument("--runs", default=str(RUNS), help="the signoff build folder that holds the run folders")
    parser.add_argument("--corners", default="tt,ss,ff", help="corners of the tuning curves")
    parser.add_argument("--lock-corner", default="tt")
    arguments = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for corner in arguments.corners.split(","):
            tuning(arguments.runs, corner)
        lock_transient(arguments.runs, arguments.lock_corner)
        phase_noise(arguments.runs, arguments.lock_corner)
    except PlotError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
