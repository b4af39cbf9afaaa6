import argparse
import os
import sys
import tomllib
from pathlib import Path

import corner
import crossings
import loop
import measure
import run_deck
import spice
from blocks import read_pump_log
from corner import F_REF, LOOP_MAX_STEP, RATIO_N, child_cpu

BUILD = spice.ROOT / "build" / "power_blocks"
CORNERS = ("tt", "ss", "ff")

# block, supply source in benches/power_blocks.sp, and the architecture's power budget at 6 GHz, typical, in mW
BLOCKS = (("vco", "vvco", 2.0), ("ilfd", "vilfd", 0.7), ("count_div2", "vcount", 0.2), ("divider", "vdivider", 0.4),
          ("pfd", "vpfd", None), ("pump", "vpump", None), ("bias", "vbias", 0.15), ("outbuf", "voutbuf", 0.5))
PFD_AND_PUMP_BUDGET = 0.2
TOTAL_BUDGET = 4.15

# Twelve reference cycles from the loop bench's preset, the last eight measured, so that the
# window holds whole cycles of the detector and the dividers.
RUN_CYCLES = 12
WINDOW_CYCLES = 8

# the output must be at 6.0 GHz within this fraction for the power to count as power at 6 GHz
FREQUENCY_TOLERANCE = 2e-3

FIGURES = tuple(f"{name}_mw" for name, _, _ in BLOCKS) + (
    "total_mw", "f_out_ghz", "duty_pct", "swing_pct", "swing_mv", "band", "icp_code", "vctrl_v", "cpu_s")


def block_power(t, data, vdd, t_start, t_stop):
    """Mean power of every block in mW over the window, from its own supply source's current.
    ngspice gives a source's current into its positive node, so a supplied block reads negative."""
    powers = {}
    for name, source, _ in BLOCKS:
        trace = f"i({source})"
        if trace not in data:
            raise measure.MeasureError(f"no {trace} in the run")
        powers[name] = measure.power_mw(t, -data[trace], vdd, t_start, t_stop)
    return powers


def output_figures(t, v, vdd, t_start, t_stop):
    """Frequency, duty cycle at half supply, and swing of clk_out over the window. The frequency must
    be 6.0 GHz within FREQUENCY_TOLERANCE."""
    frequency = measure.frequency(t, v, vdd / 2, t_start, t_stop)
    target = F_REF * RATIO_N
    if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
        raise measure.MeasureError(f"clk_out runs at {frequency / 1e9:.4f} GHz, not {target / 1e9:.1f} GHz")
    duty, swing = crossings.duty_and_swing(t, v, vdd, t_start, t_stop)
    return {"f_out_ghz": frequency / 1e9, "duty_pct": duty, "swing_pct": swing, "swing_mv": swing * vdd * 10}


def power_run(bench_corner):
    """Band, trim code and vctrl as the loop bench finds them, then the core with each block on its own supply."""
    started = child_cpu()
    vdd = bench_corner.vdd
    band, vctrl_bench, gain, _ = loop.preset_band(bench_corner)
    _, ladder = read_pump_log(bench_corner.run("pump_codes.sp", {}, "pump_codes"))
    code, _, _ = loop.logic_code(bench_corner, band, ladder)

    # open-loop runs of the loop deck give the settled frequency, the bias presets and the first feedback edge
    settling = loop.open_loop(bench_corner, "open_loop_settling", band, code, vctrl_bench, None, loop.SETTLING_RUN,
                              LOOP_MAX_STEP)
    vctrl = vctrl_bench + (F_REF * RATIO_N - settling["frequency"]) / gain
    start = loop.open_loop(bench_corner, "open_loop_edge", band, code, vctrl, settling["bias_preset"], loop.EDGE_RUN,
                           LOOP_MAX_STEP, settling=False)

    # closed loop with no reference step, the reference's first edge on the first feedback edge
    folder = bench_corner.folder
    t_stop = RUN_CYCLES / F_REF
    first_edge = start["first_feedback"] - start["reference_delay"]
    loop.reference_source(folder / "ref_source.spice", vdd, first_edge, 2 * t_stop, t_stop)
    (folder / "preset.spice").write_text(loop.preset_lines(vctrl, vdd, settling["bias_preset"]))
    bench_corner.run("power_blocks.sp", {"band": band, "icp": code, "t_stop": f"{t_stop:.4e}", "t_max": LOOP_MAX_STEP},
                     "power_blocks", raw=True)

    data = spice.read_raw(folder / "power_blocks.raw")
    t = data["time"]
    window = (t_stop - WINDOW_CYCLES / F_REF, t_stop)
    figures = {f"{name}_mw": value for name, value in block_power(t, data, vdd, *window).items()}
    figures["total_mw"] = sum(figures.values())
    figures.update(output_figures(t, data["v(clk_out)"], vdd, *window))
    figures.update(band=band, icp_code=code, vctrl_v=vctrl, cpu_s=child_cpu() - started)
    return figures


def write_results(path, figures):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} to write")
    lines = [f"{name} = {figures[name]:.6g}" for name in FIGURES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_results(path):
    """The figures of one corner's results file, each once and finite, and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no results file {path}")
    return measure.read_figures(path.read_text(), FIGURES, str(path), every_line=True)


def table(results):
    """Markdown table of the corners' figures, budgets beside the blocks."""
    names = list(results)
    rows = ["| Block | Budget (mW) | " + " | ".join(f"{name} (mW)" for name in names) + " |",
            "|---|---|" + "---|" * len(names)]

    def row(label, budget, values):
        text = "" if budget is None else f"{budget:g}"
        rows.append(f"| {label} | {text} | " + " | ".join(f"{value:.3f}" for value in values) + " |")

    for name, _, budget in BLOCKS:
        row(name, budget, [results[corner_name][f"{name}_mw"] for corner_name in names])
    row("pfd and pump", PFD_AND_PUMP_BUDGET,
        [results[corner_name]["pfd_mw"] + results[corner_name]["pump_mw"] for corner_name in names])
    row("sum", TOTAL_BUDGET, [results[corner_name]["total_mw"] for corner_name in names])

    output = ["| clk_out into 20 fF | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, key, digits in (("frequency (GHz)", "f_out_ghz", 4), ("duty cycle at VDD/2 (%)", "duty_pct", 1),
                               ("swing (mV)", "swing_mv", 0), ("swing (% of VDD)", "swing_pct", 1),
                               ("band", "band", 0), ("pump code", "icp_code", 0), ("vctrl (V)", "vctrl_v", 4),
                               ("CPU (s)", "cpu_s", 0)):
        output.append(f"| {label} | " + " | ".join(f"{results[c][key]:.{digits}f}" for c in names) + " |")
    return "\n".join(rows) + "\n\n" + "\n".join(output) + "\n"


def prepare_corner(corner_name, pdk_root):
    """A run folder with the corner header and leaf cells, in the environment that signoff gives a bench."""
    folder = BUILD / corner_name
    spice.prepare(folder)
    (folder / "header.spice").write_text(run_deck.header(corner_name, pdk_root))
    (folder / "cells.spice").write_text(run_deck.leaves())
    limits = {c["name"]: c for c in tomllib.loads(run_deck.LIMITS.read_text())["corner"]}[corner_name]
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(limits["vdd"]),
                       "SIGNOFF_RSCALE": str(limits["params"]["rscale"]),
                       "SIGNOFF_CSCALE": str(limits["params"].get("cscale", 1)), "SIGNOFF_CORNER": corner_name})
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="power of every block at 6.0 GHz and clk_out into 20 fF")
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="from " + ", ".join(CORNERS))
    parser.add_argument("--table-only", action="store_true", help="write the table from the results already made")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.corners if name not in CORNERS]
    if unknown or not arguments.corners:
        print(f"unknown or no corners: {' '.join(arguments.corners)}", file=sys.stderr)
        return 1
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root and not arguments.table_only:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1

    results = {}
    try:
        for corner_name in arguments.corners:
            if not arguments.table_only:
                folder = prepare_corner(corner_name, pdk_root)
                write_results(folder / "results.txt", power_run(corner.Corner()))
            results[corner_name] = read_results(BUILD / corner_name / "results.txt")
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"power run failed: {error}", file=sys.stderr)
        return 1

    text = f"Circuits and benches as last changed in commit {crossings.circuit_version()}.\n\n" + table(results)
    print(text)
    (BUILD / "power_blocks.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
