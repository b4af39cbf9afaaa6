import math

import numpy as np

import measure
import spice
from blocks import oscillator, pump_currents, filter_r1
from corner import (BANDS, CONTROL_RATIOS, F_REF, FC_TARGET, FIGURE_WINDOW, LOOP_AFTER_STEP, LOOP_MAX_STEP,
                    LOOP_SETTLE, RATIO_N, REFERENCE_STEP, child_cpu, report)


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
             "xcore.xvco.mean": mid, "xcore.tap0": "0", "xcore.half": "0"}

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


