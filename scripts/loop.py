import math
import re

import numpy as np

import measure
import model_run
import spice
from blocks import cell_value, filter_r1, oscillator, pfd_pulse, read_pump_log
from corner import (BANDS, CONTROL_RATIOS, F_REF, FC_TARGET, FIGURE_WINDOW, FIGURE_WINDOW_CYCLES, LOOP_AFTER_STEP,
                    LOOP_MAX_STEP, LOOP_STEP_AT, RATIO_N, REFERENCE_STEP, child_cpu, loop_ratio,
                    ratio_code, reference_step, report)

loop_model = model_run.loop_model

REFERENCE_EDGE = 25e-12

# At the 3.3 ps largest step the detector and pump edges are under-resolved, and the charge of
# a cycle then depends on where the time points fall, by up to 0.2 fC. Corners every 5 ps
# on the reference from 30 ps before each rising edge to 150 ps after it force finer steps there.
REFINE_BEFORE = 30e-12
REFINE_AFTER = 150e-12
REFINE_SPACING = 5e-12

# At ff and an odd M the divider's first output edge from the preset state, 0.40 ns in, stopped the
# deck on a time step too small at a 3.3 ps largest step. Corners every 2 ps over the first 1 ns
# of the reference source force finer steps there (doc/failures/loop-ratio-timestep-ff.md).
START_REFINE = 1e-9
START_REFINE_SPACING = 2e-12

# The ring bias lines reach the rings through filters of about 1 us, and the switching rings draw
# another gate current from them than the still rings of the operating point. A line therefore drifts
# for microseconds, and the open-loop runs read its drift rate from DRIFT_START on, past the start's kick.
SETTLING_RUN = 32e-9
EDGE_RUN = 5e-9
FREQUENCY_WINDOW = 8e-9
START_REFERENCE_EDGE = 2e-9
DRIFT_START = 8e-9
DRIFT_MEAN = 2e-9
BIAS_NODES = ("vbn", "vbp")
LINE_START_WINDOW = 20e-9
LINE_FILTERS = {"vbn": ("rfilter_n", "cfilter_n"), "vbp": ("rfilter_p", "cfilter_p")}

# the local gain is taken over this span of vctrl above the bench's vctrl for 6.0 GHz
GAIN_SPAN = 12e-3

# The skew bench holds each feedback skew for two reference periods and takes the charge of the
# second, so that the dump node and the pump's bias have recovered from the step in skew.
SKEWS = (-15e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 15e-12)
SKEW_FIRST_EDGE = 1e-9
SKEW_START_PERIODS = 2
SKEW_PERIODS_EACH = 2
SKEW_MAX_STEP = "1p"
SKEW_WINDOW_BEFORE = 1e-9

# The skew deck runs a second time around the zero of its charges' line where the first run's
# charges all have one sign. Skews stay within a quarter period, so that the edges keep their order.
SKEW_RUNS = 2
SKEW_LIMIT = 1e-9

# The charge deck puts the pump on the loop filter and holds each feedback skew for two reference
# periods after one at zero skew, taking the second. The filter takes about a quarter less charge
# than a held output, so the model's pump currents at the lock point come from this deck.
CHARGE_SKEWS = (-100e-12, 0.0, 100e-12)
CHARGE_START_PERIODS = 1
# 4 ps stopped the ff run on a time step too small at a reference edge once the detector drove
# its steering switches in order, so the step is 3 ps (doc/failures/pump-charge-timestep-ff.md)
CHARGE_MAX_STEP = "3p"

PUMP_LOCK_LINE = re.compile(r"^pump_lock_(up|down)\s+(\S+)\s*$")


def preset_band(corner, ratio=RATIO_N):
    """The band whose curve holds N f_ref nearest its middle, the vctrl that the oscillator
    bench gives for N f_ref in it, the gain there, and the band record for the step model."""
    target = F_REF * ratio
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
    curve = np.array([oscillator(corner, band, ratio) if ratio != 0.50 else middle[band] for ratio in CONTROL_RATIOS])
    volts = np.array(CONTROL_RATIOS) * corner.vdd
    if not curve[0] <= target <= curve[-1]:
        raise spice.SimulationError(f"band {band} does not hold {target / 1e9} GHz: {curve}")
    vctrl = float(np.interp(target, curve, volts))

    # local gain from two runs, since the curve's three points are 0.2 vdd apart
    low = oscillator(corner, band, vctrl / corner.vdd)
    high = oscillator(corner, band, (vctrl + GAIN_SPAN) / corner.vdd)
    gain = (high - low) / GAIN_SPAN
    if gain <= 0:
        raise spice.SimulationError(f"band {band} does not rise with vctrl near {vctrl:.4f} V")

    # The step model gets the band as the line through the two local runs, written at CONTROL_RATIOS.
    # The quadratic through the curve's three points misses the slope at the lock point by 12 to 19%.
    line = low + gain * (np.array(CONTROL_RATIOS) * corner.vdd - vctrl)
    return band, vctrl, gain, line


def trim_code(corner, gain, pump, ratio=RATIO_N):
    """The pump code nearest the bandwidth target, from the up and down currents of every code."""
    currents = np.asarray(pump, dtype=float).mean(axis=1)
    wanted = FC_TARGET * 2 * math.pi * ratio / (filter_r1(corner) * gain)
    code = int(np.argmin(np.abs(np.log(currents / wanted))))
    return code, currents[code], wanted


def logic_code(corner, band, ladder, ratio=RATIO_N):
    """The pump code that the logic picks in this band: its two gain counts, taken here from oscillator runs
    with vctrl on the forcing taps v_lo and v_hi that the pump run measured, through the trim's arithmetic
    with the registers as the model's bring-up leaves them."""
    v_low, _, v_high = ladder
    counts = [loop_model.gain_count(oscillator(corner, band, volts / corner.vdd), F_REF) for volts in (v_low, v_high)]
    constant, curvature, table = loop_model.logic_registers()
    try:
        code, quotient = loop_model.logic_trim_code(*counts, ratio // 2, constant, curvature, table)
    except loop_model.ModelError as error:
        raise measure.MeasureError(f"trim: {error}") from None
    return code, counts, quotient / loop_model.TABLE_ONE


def read_pump_lock(log_text):
    """Up and down currents of the pump_lock deck's log, each printed once and positive."""
    currents = {}
    for match in measure.tagged_lines(log_text, "pump_lock", PUMP_LOCK_LINE):
        side = match.group(1)
        if side in currents:
            raise measure.MeasureError(f"pump {side} current printed twice")
        try:
            currents[side] = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"cannot read line '{match.group(0)}'") from None
    missing = [side for side in ("up", "down") if side not in currents]
    if missing:
        raise measure.MeasureError(f"no pump {' or '.join(missing)} current in the log")
    if not all(math.isfinite(value) and value > 0 for value in currents.values()):
        raise measure.MeasureError(f"pump currents {currents} are not positive")
    return currents["up"], currents["down"]


def pump_at_lock(corner, code, vctrl):
    """The pump's up and down currents at one code with its output held at vctrl."""
    log = corner.run("pump_lock.sp", {"icp": code, "vout": f"{vctrl:.6f}"}, "pump_lock")
    return read_pump_lock(log)


def skew_schedule(skews, start=SKEW_START_PERIODS, each=SKEW_PERIODS_EACH):
    """The feedback skew of every reference period of the skew bench, and the periods measured."""
    schedule = [0.0] * start
    measured = []
    for skew in skews:
        schedule += [float(skew)] * each
        measured.append(len(schedule) - 1)
    return schedule, measured


def feedback_source(path, vdd, schedule, edge=REFERENCE_EDGE):
    """PWL source of the feedback driver, the reference's waveform inverted, each period's edges
    moved by its skew."""
    period = 1 / F_REF
    points = [(0.0, vdd)]
    for k, skew in enumerate(schedule):
        start = SKEW_FIRST_EDGE + k * period + skew
        points += [(start, vdd), (start + edge, 0.0), (start + period / 2, 0.0), (start + period / 2 + edge, vdd)]
    body = "\n".join(f"+ {t:.10e} {v:.5f}" for t, v in points)
    path.write_text(f"vfb_source fb_source 0 pwl(\n{body} )\n")


def period_charges(t, current, ref, fb, measured):
    """Net charge into the pump output over each measured reference period, from 1 ns before its
    reference edge to 1 ns before the next, and the feedback minus reference crossing there."""
    period = 1 / F_REF
    charges, skews = [], []
    for k in measured:
        edge = SKEW_FIRST_EDGE + k * period
        start, stop = edge - SKEW_WINDOW_BEFORE, edge - SKEW_WINDOW_BEFORE + period
        if t[0] > start or t[-1] < stop:
            raise measure.MeasureError(f"the skew run does not cover {start:g} to {stop:g} s")
        inside = (t > start) & (t < stop)
        times = np.concatenate([[start], t[inside], [stop]])
        values = np.interp(times, t, current)
        charges.append(float(np.trapezoid(values, times)))
        ref_edge = ref[(ref > start) & (ref < stop)]
        fb_edge = fb[(fb > start) & (fb < stop)]
        if ref_edge.size != 1 or fb_edge.size != 1:
            raise measure.MeasureError(f"period {k}: {ref_edge.size} reference and {fb_edge.size} feedback edges")
        skews.append(float(fb_edge[0] - ref_edge[0]))
    return np.array(skews), np.array(charges)


def sorted_periods(skews, charges, wanted):
    """Skews and net charges as float arrays in order of skew, failing on a count other than wanted
    ("two or more" or three), a value that is not finite or two periods at one skew."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    counted = skews.size >= 2 if wanted == "two or more" else skews.size == 3
    if skews.ndim != 1 or skews.shape != charges.shape or not counted:
        raise measure.MeasureError(f"{skews.size} skews and {charges.size} charges, needs {wanted} of each")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a skew or a charge is not finite")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise measure.MeasureError("two periods have the same skew")
    return skews, charges


def zero_charge_skew(skews, charges):
    """The skew at which a reference period delivers no net charge, linear between the two
    measured skews that bracket it. The charge must rise with the feedback's lag and cross zero once."""
    skews, charges = sorted_periods(skews, charges, "two or more")
    signs = np.sign(charges)
    crossings = [k for k in range(skews.size - 1) if signs[k] <= 0 < signs[k + 1] or signs[k] >= 0 > signs[k + 1]]
    if len(crossings) != 1:
        raise measure.MeasureError(f"the net charge crosses zero {len(crossings)} times between "
                                   f"{skews[0] * 1e12:.1f} and {skews[-1] * 1e12:.1f} ps")
    k = crossings[0]
    if charges[k + 1] <= charges[k]:
        raise measure.MeasureError("the net charge falls as the feedback lags, so up and down are swapped")
    return float(skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k]))


def line_zero(skews, charges):
    """The skew where the straight line through the charges crosses zero, for a run whose charges
    all have one sign. It must rise with the feedback's lag."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    slope, offset = np.polyfit(skews, charges, 1)
    if not slope > 0:
        raise measure.MeasureError("the net charge falls as the feedback lags, so up and down are swapped")
    zero = -offset / slope
    if abs(zero) > SKEW_LIMIT:
        raise measure.MeasureError(f"the net charge's line crosses zero at {zero * 1e12:.0f} ps, "
                                   f"beyond {SKEW_LIMIT * 1e12:.0f} ps")
    return float(zero)


def skew_run(corner, code, vctrl, shift, max_step):
    """Skews at the detector inputs and net charges of one run of the skew deck, its sources moved by shift."""
    schedule, measured = skew_schedule([skew + shift for skew in SKEWS])
    feedback_source(corner.folder / "fb_source.spice", corner.vdd, schedule)
    t_stop = SKEW_FIRST_EDGE + len(schedule) / F_REF
    corner.run("pfd_skew.sp", {"icp": code, "vout": f"{vctrl:.6f}", "t_stop": f"{t_stop:.4e}", "t_max": max_step},
               "pfd_skew", raw=True)
    data = spice.read_raw(corner.folder / "pfd_skew.raw")
    t = data["time"]
    level = corner.vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    fb = measure.crossings(t, data["v(fb)"], level, "rise")
    return period_charges(t, data["i(vout)"], ref, fb, measured)


def detector_skew(corner, code, vctrl, max_step=SKEW_MAX_STEP):
    """Feedback minus reference at the detector inputs at which the detector and the pump at this
    code and vctrl deliver no net charge in a reference period. Where the charges of a run all have
    one sign, as under offsets, the skews move onto the zero of their line and the deck runs again."""
    shift = 0.0
    for _ in range(SKEW_RUNS):
        skews, charges = skew_run(corner, code, vctrl, shift, max_step)
        if np.any(charges <= 0) and np.any(charges >= 0):
            return zero_charge_skew(skews, charges)
        shift += line_zero(skews, charges) - float(np.mean(skews))
    raise measure.MeasureError(f"the net charge has one sign from {skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} ps "
                               f"after {SKEW_RUNS} runs")


def filter_charges(corner, code, vctrl, max_step=CHARGE_MAX_STEP):
    """Skews at the detector inputs and the net charge that the pump at this code gives the loop
    filter in each measured period, the filter starting at vctrl."""
    schedule, measured = skew_schedule(CHARGE_SKEWS, CHARGE_START_PERIODS)
    feedback_source(corner.folder / "fb_source.spice", corner.vdd, schedule)
    t_stop = SKEW_FIRST_EDGE + len(schedule) / F_REF
    corner.run("pump_charge.sp", {"icp": code, "vstart": f"{vctrl:.6f}", "t_stop": f"{t_stop:.4e}",
                                  "t_max": max_step}, "pump_charge", raw=True)
    data = spice.read_raw(corner.folder / "pump_charge.raw")
    missing = [name for name in ("time", "v(ref)", "v(fb)", "i(vprobe)") if name not in data]
    if missing:
        raise measure.MeasureError(f"the charge run has no {', '.join(missing)}")
    t = data["time"]
    level = corner.vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    fb = measure.crossings(t, data["v(fb)"], level, "rise")
    return period_charges(t, data["i(vprobe)"], ref, fb, measured)


def charge_currents(skews, charges):
    """Up and down currents of the pump on the filter, as the slopes of the net charge against the
    feedback's lag from the middle skew to the lagging one and from the leading one to the middle."""
    skews, charges = sorted_periods(skews, charges, "three")
    if not skews[0] < 0 < skews[2]:
        raise measure.MeasureError(f"skews from {skews[0] * 1e12:.1f} to {skews[2] * 1e12:.1f} ps hold no "
                                   "lead and lag of the feedback")
    slopes = np.diff(charges) / np.diff(skews)
    if np.any(slopes <= 0):
        raise measure.MeasureError("the net charge falls as the feedback lags, so up and down are swapped")
    return float(slopes[1]), float(slopes[0])


def reference_source(path, vdd, first_edge, t_step, t_stop, step=REFERENCE_STEP, edge=REFERENCE_EDGE):
    """PWL reference from first_edge at F_REF, every edge from t_step on delayed by step.
    Each rising edge carries extra collinear corners, which change nothing in the waveform but
    make ngspice take time points where the detector and the pump switch."""
    points = [(0.0, 0.0)]
    period = 1 / F_REF
    k = 0
    while True:
        start = first_edge + k * period + (step if first_edge + k * period >= t_step else 0)

        # Every rising edge before t_stop is written, even where its falling edge lies past the end,
        # because a feedback edge without its reference edge drives the pump down to the end of the run.
        if start > t_stop:
            break
        offsets = np.arange(-REFINE_BEFORE, REFINE_AFTER + REFINE_SPACING / 2, REFINE_SPACING)
        offsets = np.unique(np.round(np.append(offsets, [0.0, edge]), 16))
        points += [(start + offset, vdd * min(max(offset / edge, 0.0), 1.0)) for offset in offsets]
        points += [(start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
        k += 1
    write_source(path, points)


def write_source(path, points):
    """PWL reference source, with collinear corners at zero over the start's refinement ahead of its points."""
    start = [(float(t), 0.0) for t in np.arange(0.0, START_REFINE + START_REFINE_SPACING / 2, START_REFINE_SPACING)]
    times, volts = np.array(points, dtype=float).T
    if times[0] != 0.0 or np.any(volts[times <= START_REFINE] != 0.0) or np.interp(START_REFINE, times, volts) != 0.0:
        raise measure.MeasureError("a reference source must start at zero and stay there over the first "
                                   f"{START_REFINE * 1e9:g} ns")
    points = start + [point for point in points if point[0] > START_REFINE]
    body = "\n".join(f"+ {t:.10e} {v:.5f}" for t, v in points)
    path.write_text(f"vref ref_source 0 pwl(\n{body} )\n")


def open_loop(corner, name, band, code, vctrl, bias, t_stop, max_step, settling=True, ratio=RATIO_N):
    """The core with its detector off and the filter preset at vctrl: the settled output
    frequency over the last FREQUENCY_WINDOW, the bias presets and drift rates, the first feedback
    rising edge, and the delay from the start of a reference source edge to its crossing at
    the detector input."""
    edge = START_REFERENCE_EDGE
    write_source(corner.folder / "ref_source.spice", [(0.0, 0.0), (edge, 0.0), (edge + REFERENCE_EDGE, corner.vdd)])
    (corner.folder / "preset.spice").write_text(preset_lines(vctrl, corner.vdd, bias))
    corner.run("loop.sp", {"band": band, "icp": code, "ratio": ratio_code(ratio), "pfd_enable": 0,
                           "t_stop": f"{t_stop:.4e}", "t_max": max_step}, name, raw=True)
    data = spice.read_raw(corner.folder / f"{name}.raw")
    t = data["time"]
    level = corner.vdd / 2
    feedback = measure.crossings(t, data["v(fdiv)"], level, "rise")
    reference = measure.crossings(t, data["v(ref)"], level, "rise")
    feedback = feedback[feedback > 1e-9]
    if feedback.size == 0 or reference.size != 1:
        raise measure.MeasureError(f"{name}: {feedback.size} feedback edges after 1 ns, {reference.size} reference edges")
    result = {"first_feedback": float(feedback[0]), "reference_delay": float(reference[0] - edge)}
    if settling:
        window = (t_stop - FREQUENCY_WINDOW, t_stop)
        result["frequency"] = measure.frequency(t, data["v(clk_out)"], level, *window)
        result["bias_preset"], result["bias_drift"] = bias_preset(t, data, t_stop, line_time_constants(corner))
    return result


def line_time_constants(corner):
    """Time constant of each ring bias line's filter at this corner."""
    return {node: cell_value(corner, "bias", resistor) * cell_value(corner, "bias", capacitor)
            for node, (resistor, capacitor) in LINE_FILTERS.items()}


def bias_preset(t, data, t_stop, time_constants):
    """vbn and vbp to preset so that each line starts where the switching rings hold it, and each
    line's drift rate over the run. After the start's kick a line relaxes towards that level with its
    filter's time constant, so the level lies the time constant times the drift rate away, and the
    preset is the run's starting point moved by as much. Both come from DRIFT_MEAN means from
    DRIFT_START on."""
    starts = np.arange(DRIFT_START, t_stop - DRIFT_MEAN + 1e-12, DRIFT_MEAN)
    if starts.size < 4:
        raise measure.MeasureError(f"a run of {t_stop * 1e9:g} ns holds too few means to read the bias drift")
    preset, drift = {}, {}
    for node in BIAS_NODES:
        name = f"v(xcore.{node})"
        if name not in data:
            raise measure.MeasureError(f"the run wrote no {name}")
        trace = np.asarray(data[name], dtype=float)
        means = [measure.mean_level(t, trace, start, start + DRIFT_MEAN) for start in starts]
        centres = starts + DRIFT_MEAN / 2
        rate = float(np.polyfit(centres, means, 1)[0])
        tau = time_constants[node]
        if not (math.isfinite(rate) and math.isfinite(trace[0]) and tau > 0):
            raise measure.MeasureError(f"{node}: drift {rate:g} V/s from {trace[0]:g} V with a filter of {tau:g} s")

        # the rate is read about the window's middle, where the decay has already shrunk it a little
        preset[node] = float(trace[0]) + tau * rate * math.exp(float(np.mean(centres)) / tau)
        drift[node] = rate
    return preset, drift


def loop(corner, t_step=LOOP_STEP_AT, after_step=LOOP_AFTER_STEP, max_step=LOOP_MAX_STEP, ratio=None, step=None):
    """The closed loop at N = ratio with a reference step of step seconds, each taken from the
    environment where not given."""
    started = child_cpu()
    ratio = loop_ratio() if ratio is None else ratio
    step = reference_step() if step is None else step
    code_of_ratio = ratio_code(ratio)
    report("ratio_n", ratio)
    report("reference_step_ps", step * 1e12)
    print(f"largest time step {max_step}", flush=True)
    band, vctrl_bench, gain, line = preset_band(corner, ratio)
    pump, ladder = read_pump_log(corner.run("pump_codes.sp", {}, "pump_codes"))
    bench_code, _, _ = trim_code(corner, gain, pump, ratio)

    # the loop runs the code that the logic's rule takes from the gain counts, as the chip does
    code, counts, wanted = logic_code(corner, band, ladder, ratio)
    current = pump[code].mean()
    report("preset_band", band)
    report("bench_vctrl_v", vctrl_bench)
    report("preset_gain_ghz_per_v", gain / 1e9)
    report("gain_count_low", counts[0])
    report("gain_count_high", counts[1])
    report("trim_relative_current", wanted, 5)
    report("logic_icp_code", code)
    report("bench_icp_code", bench_code)
    report("preset_icp_code", code)
    report("preset_icp_ua", current * 1e6)

    # The model's pump and detector at the lock point, from block runs of the same corner. Its pump
    # takes the currents that give the filter's charge, and the held currents are printed beside them.
    up, down = pump_at_lock(corner, code, vctrl_bench)
    filter_up, filter_down = charge_currents(*filter_charges(corner, code, vctrl_bench))
    zero_skew = detector_skew(corner, code, vctrl_bench)
    pulse = pfd_pulse(corner)
    try:
        pump_offset = loop_model.pump_offset(filter_up, filter_down, pulse)
    except loop_model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None
    path_skew = zero_skew - pump_offset
    report("lock_up_ua", up * 1e6, 5)
    report("lock_down_ua", down * 1e6, 5)
    report("filter_up_ua", filter_up * 1e6, 5)
    report("filter_down_ua", filter_down * 1e6, 5)
    report("zero_charge_skew_ps", zero_skew * 1e12, 4)
    report("pfd_pulse_ps", pulse * 1e12, 4)
    report("model_pump_offset_ps", pump_offset * 1e12, 4)
    report("model_path_skew_ps", path_skew * 1e12, 4)
    report("blocks_cpu_s", child_cpu() - started)

    # Open-loop runs of the deck itself give the bias presets, the settled frequency and the first feedback
    # edge. The first finds where the switching rings hold the bias lines, and the second times the output
    # with the lines started there, which should leave them still.
    child = child_cpu()
    lines = open_loop(corner, "open_loop_lines", band, code, vctrl_bench, None, SETTLING_RUN, max_step, ratio=ratio)
    settling = open_loop(corner, "open_loop_settling", band, code, vctrl_bench, lines["bias_preset"], SETTLING_RUN,
                         max_step, ratio=ratio)
    vctrl = vctrl_bench + (F_REF * ratio - settling["frequency"]) / gain
    start = open_loop(corner, "open_loop_edge", band, code, vctrl, settling["bias_preset"], EDGE_RUN, max_step,
                      settling=False, ratio=ratio)
    for node in BIAS_NODES:
        report(f"{node}_drift_from_op_mv_per_us", lines["bias_drift"][node] * 1e-3, 4)
        report(f"{node}_drift_preset_mv_per_us", settling["bias_drift"][node] * 1e-3, 4)
        report(f"preset_{node}_v", settling["bias_preset"][node], 6)
    report("open_loop_ghz", settling["frequency"] / 1e9, 7)
    report("preset_vctrl_v", vctrl, 5)
    report("open_loop_cpu_s", child_cpu() - child)

    # the reference's first edge is placed on the first feedback edge of the open-loop run
    first_edge = start["first_feedback"] - start["reference_delay"]
    t_stop = t_step + after_step
    reference_source(corner.folder / "ref_source.spice", corner.vdd, first_edge, t_step, t_stop, step)
    (corner.folder / "preset.spice").write_text(preset_lines(vctrl, corner.vdd, settling["bias_preset"]))
    child = child_cpu()
    corner.run("loop.sp", {"band": band, "icp": code, "ratio": code_of_ratio, "pfd_enable": 1,
                           "t_stop": f"{t_stop:.4e}", "t_max": max_step}, "loop", raw=True)
    cpu = child_cpu() - child
    report("loop_cpu_s", cpu)
    report("loop_cpu_s_per_100ns", cpu / (t_stop / 100e-9))

    data = spice.read_raw(corner.folder / "loop.raw")
    state = judge_loop(corner, data, t_step, t_stop, vctrl, ratio)
    state.update({"icp_code": code, "band": band, "ratio_code": code_of_ratio, "step": step})
    write_records(corner.folder / "step_state.txt", state)

    # model_agreement: the model started from step_state.txt, against phase_after_step.csv
    lock_pump = np.array(pump, dtype=float)
    lock_pump[code] = (filter_up, filter_down)
    try:
        model_run.write_step_parameters(corner, band, line, lock_pump, pulse)
        model_after, transistor_after = model_run.step_traces(corner.folder, skew=path_skew)
        report("model_settled_offset_ps", settled_offset(model_after), 4)
        report("agreement_pct", model_run.agreement(model_after, transistor_after, step), 4)
    except model_run.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None

    report("bench_cpu_s", child_cpu() - started)


def settled_offset(trace, window=FIGURE_WINDOW_CYCLES):
    """Mean feedback minus reference of a step trace over its last reference edges, in ps."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 1 or trace.size < window or not np.all(np.isfinite(trace)):
        raise model_run.ModelError(f"a trace of {trace.size} edges has no settled window of {window}")
    return float(np.mean(trace[-window:]) * 1e12)


def preset_lines(vctrl, vdd, bias=None):
    """Initial conditions of the closed loop: filter at the preset vctrl, ring bias at its
    oscillating levels where given, detector idle, dividers just past an output edge, ring taps
    broken out of their symmetric point."""
    high = f"{vdd:.4f}"
    mid = f"{vdd / 2:.4f}"
    volts = {"xcore.vctrl": f"{vctrl:.6f}", "xcore.cp": f"{vctrl:.6f}", "xcore.xfilter.c1_top": f"{vctrl:.6f}",
             "xcore.xvco.mean": mid, "xcore.tap0": "0", "xcore.half": "0"}
    for node, level in (bias or {}).items():
        volts[f"xcore.{node}"] = f"{level:.6f}"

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


def lock_errors(out, ref, ratio):
    """Start of every reference period whose N clk_out periods the edges cover, and the error of
    those N periods against it in ppm, as the lock row takes it."""
    out = np.asarray(out, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if ref.size < 2 or out.size <= ratio or np.any(np.diff(out) <= 0) or np.any(np.diff(ref) <= 0):
        raise measure.MeasureError(f"{out.size} clk_out and {ref.size} reference edges cannot give a lock trace")
    starts, errors = [], []
    for k in range(ref.size - 1):
        first = int(np.searchsorted(out, ref[k]))
        if first + ratio >= out.size:
            break
        if out[first] >= ref[k + 1]:
            raise measure.MeasureError(f"no clk_out edge in the reference period at {ref[k]:g} s")
        starts.append(ref[k])
        errors.append(((out[first + ratio] - out[first]) / (ref[k + 1] - ref[k]) - 1) * 1e6)
    if not starts:
        raise measure.MeasureError("the clk_out edges cover no reference period")
    return np.array(starts), np.array(errors)


def lock_trace(path, out, ref, ratio):
    """lock_after_step.csv, the lock row's error in every reference period after the step."""
    starts, errors = lock_errors(out, ref, ratio)
    np.savetxt(path, np.column_stack([starts, errors]), delimiter=",",
               header=f"reference edge s, error of {ratio} clk_out periods against the reference period ppm")


def step_state(t, traces, ref, fb, t_step):
    """Loop state at the last reference edge before the step: edge phase, feedback period and the
    filter voltages there. t_step is where the first delayed reference edge would have come."""
    before = ref[ref < t_step]
    if before.size < 2:
        raise measure.MeasureError("fewer than two reference edges before the step")
    edge = before[-1]
    offset = measure.phase_offsets(fb, before[-2:])[-1]
    nearest = edge + offset
    index = int(np.argmin(np.abs(fb - nearest)))
    if index == 0:
        raise measure.MeasureError("no feedback edge before the one at the step")
    state = {"t_step": edge + 1 / F_REF, "phase": offset, "period": fb[index] - fb[index - 1]}
    for name, trace in traces.items():
        state[name] = float(np.interp(edge, t, trace))
    return state


def write_records(path, records):
    lines = []
    for name, value in records.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} {int(value)}")
        else:
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
            lines.append(f"{name} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def judge_loop(corner, data, t_step, t_stop, vctrl_bench, ratio=RATIO_N):
    t = data["time"]
    level = corner.vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    fb = measure.crossings(t, data["v(fdiv)"], level, "rise")
    out = measure.crossings(t, data["v(clk_out)"], level, "rise")
    window = (t_stop - FIGURE_WINDOW, t_stop)

    # the first pair is taken on its own, since a preset far off could put it more than half a period apart
    first = fb[fb > 1e-9]
    if first.size == 0 or ref.size == 0:
        raise measure.MeasureError("no feedback or reference edge")
    nearest = ref[np.argmin(np.abs(ref - first[0]))]
    report("first_feedback_phase_ps", (first[0] - nearest) * 1e12, 4)

    # the later half of the run before the step, clear of the preset's first cycles
    quiet = t_step / 2
    before = measure.static_phase_error_ps(fb, ref, quiet, t_step - 1e-12)
    report("phase_before_step_ps", before, 4)

    report("lock_error_ppm", measure.lock_error_ppm(out, ref, ratio, 20), 4)
    lock_trace(corner.folder / "lock_after_step.csv", out, ref[ref > t_step], ratio)
    report("ref_spur_dbc", measure.ref_spur_dbc(out, F_REF, *window), 4)
    report("power_mw", measure.power_mw(t, -data["i(vsupply)"], corner.vdd, *window), 4)
    report("static_phase_error_ps", abs(measure.static_phase_error_ps(fb, ref, *window)), 4)
    settled = measure.mean_level(t, data["v(xcore.vctrl)"], *window)
    report("settled_vctrl_v", settled, 5)
    report("vctrl_offset_mv", (settled - vctrl_bench) * 1e3, 4)

    # a bias line preset off its level under the switching rings drifts through the whole run
    for node in BIAS_NODES:
        trace = data[f"v(xcore.{node})"]
        change = measure.mean_level(t, trace, *window) - measure.mean_level(t, trace, 0.0, LINE_START_WINDOW)
        report(f"{node}_change_mv", change * 1e3, 4)

    steps = ref[ref > quiet]
    offsets = measure.phase_offsets(fb[fb > quiet - 1 / F_REF], steps)
    np.savetxt(corner.folder / "phase_after_step.csv", np.column_stack([steps, offsets]), delimiter=",",
               header="reference edge s, feedback minus reference s")
    after = steps > t_step
    report("peak_after_step_ps", measure.worst(offsets[after], "magnitude") * 1e12, 4)
    report("overshoot_ps", measure.worst(offsets[after], "max") * 1e12, 4)
    final = measure.static_phase_error_ps(fb, ref, *window) * 1e-12
    settled = measure.settling_time(steps[after], offsets[after], 1e-12, final)
    if settled is None:
        print("the phase is not within 1 ps of its final value at the end of the run")
    else:
        report("settle_1ps_ns", (settled - t_step) * 1e9, 4)
        if settled > window[0]:
            print(f"the phase settles {(settled - window[0]) * 1e9:.1f} ns into the figure window")

    traces = {"vctrl": data["v(xcore.vctrl)"], "c1": data["v(xcore.xfilter.c1_top)"], "cp": data["v(xcore.cp)"]}
    return step_state(t, traces, ref, fb, t_step)
