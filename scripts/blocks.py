import re

import numpy as np

import measure
import model_run
import spice
from corner import BANDS, CONTROL_RATIOS, PUMP_CODES, TRACKING_BANDS, child_cpu, report, run_length


def oscillator(corner, band, ratio):
    log = corner.run("vco_band.sp", {"band": band, "vctrl_ratio": ratio, "tstop": run_length(band, 2.5, 0.1)},
                     f"vco_b{band}_v{round(ratio * 100)}")
    return measure.read_measures(log, ["f_osc"])["f_osc"]


def oscillator_table(corner, bands=range(BANDS)):
    table = np.full((BANDS, len(CONTROL_RATIOS)), np.nan)
    for band in bands:
        for column, ratio in enumerate(CONTROL_RATIOS):
            table[band, column] = oscillator(corner, band, ratio)
    return table


def tracking_table(corner):
    rows = []
    for band in TRACKING_BANDS:
        for ratio in CONTROL_RATIOS:
            log = corner.run("ilfd_tracking.sp", {"band": band, "vctrl_ratio": ratio,
                                                  "tstop": run_length(band, 6.0, 0.15)},
                             f"ilfd_b{band}_v{round(ratio * 100)}")
            values = measure.read_measures(log, ["f_osc", "f_ilfd"])
            rows.append((band, ratio, values["f_osc"], values["f_ilfd"]))
    return rows


def pump_currents(corner):
    currents = []
    for code in range(PUMP_CODES):
        log = corner.run("pump_code.sp", {"icp": code}, f"pump_{code}")
        values = measure.read_measures(log, ["i_up", "i_down"])
        currents.append((values["i_up"], values["i_down"]))
    return np.array(currents)


def filter_r1(corner):
    """R1 of the loop filter as simulated at this corner, read from the leaf netlist."""
    inside = False
    for line in corner.cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "loop_filter"
        elif inside and words[0].lower() == "r1":
            match = re.fullmatch(r"\{([0-9.eE+-]+)([kKmMgG]?)\*rscale\}", words[3])
            if not match:
                raise spice.SimulationError(f"cannot read R1 from '{line.strip()}'")
            scale = {"": 1, "k": 1e3, "m": 1e-3, "g": 1e9}[match.group(2).lower()]
            return float(match.group(1)) * scale * corner.rscale
    raise spice.SimulationError("loop_filter has no resistor r1 in the netlist")


def blocks(corner):
    started = child_cpu()
    table = oscillator_table(corner)
    low, high = measure.range_ghz(table)
    report("f_low_ghz", low)
    report("f_high_ghz", high)
    report("band_overlap_pct", measure.band_overlap_pct(table))
    np.savetxt(corner.folder / "tuning.csv", table, delimiter=",", header="f_osc at 0.30 0.50 0.70 vdd, rows bands 0 to 31")

    rows = tracking_table(corner)
    values = []
    for band, ratio, f_osc, f_ilfd in rows:
        value = measure.tracking(f_ilfd, f_osc)
        values.append(value)
        report(f"tracking_b{band}_v{round(ratio * 100)}_pct", 100 * value, 4)
    report("tracking_worst_pct", 100 * measure.worst(values, "magnitude"), 4)

    log = corner.run("bias_settling.sp", {}, "bias_settling")
    settling = measure.read_measures(log, ["settling_vbn_pct", "settling_vbp_pct", "ibias_ua"])
    report("bias_settling_pct", max(settling["settling_vbn_pct"], settling["settling_vbp_pct"]), 4)
    report("ibias_ua", settling["ibias_ua"], 5)

    currents = pump_currents(corner)
    span, step_min, step_max = measure.pump_steps(currents.mean(axis=1))
    report("pump_span", span)
    report("pump_step_min_pct", step_min)
    report("pump_step_max_pct", step_max)
    mismatch = (currents[:, 0] - currents[:, 1]) / currents.mean(axis=1)
    report("pump_mismatch_worst_pct", 100 * measure.worst(mismatch, "magnitude"), 4)
    np.savetxt(corner.folder / "pump.csv", currents, delimiter=",", header="i_up, i_down for codes 0 to 15")
    report("blocks_cpu_s", child_cpu() - started)

    # cold start with the logic and the loop figures, from the model parameters written above
    try:
        for name, value in model_run.model_figures(corner.folder / "model_params.txt", corner.folder / "model").items():
            report(name, value)
    except model_run.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None


