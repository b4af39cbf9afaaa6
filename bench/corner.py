import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

import measure
import spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"

F_REF = 250e6
RATIO_N = 24
FC_TARGET = 7.75e6
CONTROL_RATIOS = (0.30, 0.50, 0.70)
TRACKING_BANDS = (0, 15, 31)
BANDS = 32
PUMP_CODES = 16

LOOP_SETTLE = 500e-9
LOOP_AFTER_STEP = 500e-9
REFERENCE_STEP = 100e-12
LOOP_MAX_STEP = "2p"
FIGURE_WINDOW = 100e-9


class Corner:
    """What signoff hands a command bench: the corner header, the leaf cells and a run folder."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise spice.SimulationError(f"not set: {', '.join(missing)}")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise spice.SimulationError(f"missing {path}")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.cells = self.netlist.read_text()

    def run(self, template, params, name, raw=False):
        text = spice.render(BENCHES / template, params, self.header, self.netlist)
        return spice.run(text, self.folder, name, raw=raw)


def report(name, value, digits=6):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def run_length(band, base, per_band):
    """Transient length in ns that holds enough cycles at the slowest corner for this band."""
    return f"{base + per_band * band:.2f}n"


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


def preset_band(corner):
    """The band whose curve holds 6.0 GHz nearest its middle, and the vctrl that gives it."""
    target = F_REF * RATIO_N
    low, high = 0, BANDS - 1
    middle = {}
    while low < high:
        band = (low + high) // 2
        middle[band] = oscillator(corner, band, 0.50)
        if middle[band] > target:
            low = band + 1
        else:
            high = band
    candidates = [b for b in (low - 1, low) if 0 <= b < BANDS]
    for band in candidates:
        middle.setdefault(band, oscillator(corner, band, 0.50))
    band = min(candidates, key=lambda b: abs(middle[b] - target))
    curve = [oscillator(corner, band, ratio) for ratio in CONTROL_RATIOS]
    volts = np.array(CONTROL_RATIOS) * corner.vdd
    if not curve[0] <= target <= curve[-1]:
        raise spice.SimulationError(f"band {band} does not hold {target / 1e9} GHz: {curve}")
    vctrl = float(np.interp(target, curve, volts))
    gain = float(np.interp(vctrl, (volts[:-1] + volts[1:]) / 2, np.diff(curve) / np.diff(volts)))
    return band, vctrl, gain, curve


def trim_code(corner, gain):
    currents = pump_currents(corner).mean(axis=1)
    wanted = FC_TARGET * 2 * math.pi * RATIO_N / (filter_r1(corner) * gain)
    code = int(np.argmin(np.abs(np.log(currents / wanted))))
    return code, currents[code], wanted


def reference_source(path, vdd, first_edge, t_step, t_stop, edge=25e-12):
    points = [(0.0, 0.0)]
    period = 1 / F_REF
    k = 0
    while True:
        start = first_edge + k * period + (REFERENCE_STEP if first_edge + k * period >= t_step else 0)
        if start + period / 2 > t_stop:
            break
        points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
        k += 1
    body = "\n".join(f"+ {t:.6e} {v:.4f}" for t, v in points)
    path.write_text(f"vref ref_source 0 pwl(\n{body} )\n")


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def loop(corner):
    started = child_cpu()
    band, vctrl, gain, curve = preset_band(corner)
    code, current, wanted = trim_code(corner, gain)
    report("preset_band", band)
    report("preset_vctrl_v", vctrl)
    report("preset_gain_ghz_per_v", gain / 1e9)
    report("preset_icp_code", code)
    report("preset_icp_ua", current * 1e6)
    report("blocks_cpu_s", child_cpu() - started)

    t_step = LOOP_SETTLE
    t_stop = LOOP_SETTLE + LOOP_AFTER_STEP
    first_edge = 1 / F_REF + 150e-12
    reference_source(corner.folder / "ref_source.spice", corner.vdd, first_edge, t_step, t_stop)
    (corner.folder / "preset.spice").write_text(preset_lines(vctrl, corner.vdd))

    child = child_cpu()
    corner.run("loop.sp", {"band": band, "icp": code, "vctrl_preset": f"{vctrl:.5f}",
                           "t_stop": f"{t_stop:.4e}", "t_max": LOOP_MAX_STEP}, "loop", raw=True)
    cpu = child_cpu() - child
    report("loop_cpu_s_per_100ns", cpu / (t_stop / 100e-9))

    data = spice.read_raw(corner.folder / "loop.raw")
    judge_loop(corner, data, t_step, t_stop)


def preset_lines(vctrl, vdd):
    """Initial conditions of the closed loop: filter at the preset vctrl, detector idle,
    dividers just past an output edge, ring taps broken out of their symmetric point."""
    high = f"{vdd:.4f}"
    mid = f"{vdd / 2:.4f}"
    volts = {"xcore.vctrl": f"{vctrl:.5f}", "xcore.cp": f"{vctrl:.5f}", "xcore.xfilter.c1_top": f"{vctrl:.5f}",
             "xcore.xvco.mean": mid, "xcore.xilfd.mean": mid, "xcore.tap0": "0", "xcore.half": "0"}

    # detector idle; the feedback latch starts disarmed because fdiv starts high,
    # and it arms when fdiv falls one input period later
    for node in ("ref_arm", "ref_latch", "fb_latch", "reset_delay_b"):
        volts[f"xcore.xpfd.{node}"] = high
    volts["xcore.xpfd.fb_arm"] = "0"
    for node in ("reset_early", "reset"):
        volts[f"xcore.xpfd.{node}"] = "0"
    volts.update({"xcore.up": "0", "xcore.dn": "0", "xcore.upb": high, "xcore.dnb": high})

    # divider in the state just after an output rising edge
    divider = "xcore.xdivider"
    volts.update({f"{divider}.clock": high, "fdiv": high, f"{divider}.modulus1": high, f"{divider}.modulus2": high})
    for k in range(3):
        volts[f"{divider}.prescaled{k}"] = "0"
        volts[f"{divider}.xcell{k}.modulus_bar"] = "0"
        volts[f"{divider}.xcell{k}.prescaled_precharge"] = high
        volts[f"{divider}.xcell{k}.modulus_precharge"] = high
        sample = "0" if k == 0 else high
        volts[f"{divider}.xcell{k}.prescaled_sample"] = sample
        volts[f"{divider}.xcell{k}.modulus_sample"] = sample

    return "".join(f".ic v({node})={value}\n" for node, value in volts.items())


def judge_loop(corner, data, t_step, t_stop):
    t = data["time"]
    level = corner.vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    fb = measure.crossings(t, data["v(fdiv)"], level, "rise")
    out = measure.crossings(t, data["v(clk_out)"], level, "rise")
    window = (t_stop - FIGURE_WINDOW, t_stop)

    # the first edges can lie more than half a period apart, so the first pair is taken on its own
    first = fb[fb > 1e-9]
    if first.size == 0 or ref.size == 0:
        raise measure.MeasureError("no feedback or reference edge")
    nearest = ref[np.argmin(np.abs(ref - first[0]))]
    report("first_feedback_phase_ps", (first[0] - nearest) * 1e12, 4)
    before = measure.static_phase_error_ps(fb, ref, t_step - 20e-9, t_step - 1e-12)
    report("phase_before_step_ps", before, 4)

    report("lock_error_ppm", measure.lock_error_ppm(out, ref, 24, 20), 4)
    report("ref_spur_dbc", measure.ref_spur_dbc(out, F_REF, *window), 4)
    report("power_mw", measure.power_mw(t, -data["i(vsupply)"], corner.vdd, *window), 4)
    report("static_phase_error_ps", abs(measure.static_phase_error_ps(fb, ref, *window)), 4)
    inside = (t >= window[0]) & (t <= window[1])
    report("settled_vctrl_v", float(np.trapezoid(data["v(xcore.vctrl)"][inside], t[inside]) / FIGURE_WINDOW), 5)

    steps = ref[ref > t_step - 20e-9]
    trace = np.column_stack([steps, measure.phase_offsets(fb[fb > t_step - 25e-9], steps)])
    np.savetxt(corner.folder / "phase_after_step.csv", trace, delimiter=",", header="reference edge s, feedback minus reference s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop"])
    bench = parser.parse_args().bench
    try:
        corner = Corner()
        spice.prepare(corner.folder)
        {"blocks": blocks, "loop": loop}[bench](corner)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"corner script failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
