import json
import math
import re

import numpy as np

import measure
import spice
from corner import child_cpu

RING_NODES = 3

# kicks: each tap takes KICKS_PER_NODE kicks in one transient, in turn, every KICK_SPACING periods
KICKS_PER_NODE = 20
KICK_SPACING = 4
KICK_START_PERIODS = 5
KICK_EDGE = 2e-12
KICK_SETTLE_PERIODS = 1

# The kicked run takes 100 steps a cycle. At 200 it gave the same white term within 0.4% and the same
# line gains within 2%, at 1.8 times the CPU.
ISF_STEPS_PER_CYCLE = 100

# the ring has settled from its initial state after FIRST_USABLE periods, and one cycle from there
# gives the frozen points
FIRST_USABLE = 2

# A run without kicks measures the period first, over PERIOD_RUN periods. The kicks must leave no
# stretch of the cycle longer than ISF_GAP without a sample.
PERIOD_RUN = 12
ISF_GAP = 0.15

# frozen points along one cycle for .noise
NOISE_POINTS = 36


class NoiseBenchError(measure.MeasureError):
    pass


def kick_plan(period, kicks_per_node=KICKS_PER_NODE, spacing=KICK_SPACING, start=KICK_START_PERIODS):
    """Time, tap and charge sign of every kick. Kick m falls on tap m mod 3, and each tap's kicks step
    through the cycle in equal fractions. The period must be the measured one, because an error of e
    adds 3 spacing e of a cycle to every step, and at -0.4% the steps of twentieths shrink to nothing."""
    plan = []
    for m in range(RING_NODES * kicks_per_node):
        node = m % RING_NODES
        fraction = (m // RING_NODES) / kicks_per_node
        time = (start + m * spacing + fraction) * period
        plan.append((time, node, 1 if (m // RING_NODES) % 2 == 0 else -1))
    return plan


def kick_sources(plan, step_v, edge=KICK_EDGE):
    """PWL sources kick0 to kick2: each tap's source steps up for a positive kick and back down for a
    negative one, so that its level stays between 0 and step_v."""
    lines = []
    for node in range(RING_NODES):
        if not any(tap == node for _, tap, _ in plan):
            lines.append(f"vkick{node} kick{node} 0 0")
            continue
        level = 0.0
        points = [(0.0, 0.0)]
        for time, tap, sign in plan:
            if tap != node:
                continue
            after = level + sign * step_v
            if not -1e-9 <= after <= step_v + 1e-9:
                raise NoiseBenchError(f"kick on tap {node} at {time:g} s leaves its staircase")
            points += [(time - edge / 2, level), (time + edge / 2, after)]
            level = after
        body = " ".join(f"{time:.6e} {value:.5f}" for time, value in points)
        lines.append(f"vkick{node} kick{node} 0 pwl({body})")
    return "\n".join(lines) + "\n"


def phase_steps(edges, kick_times, settle, first_usable):
    """Time shift of the rising edges across each kick and the kick's position in the cycle, from a
    least-squares fit of one period, two intercepts and an alternation to the edges on either side of
    it. The alternation is the divider's load on every second cycle. Positive shifts are late edges."""
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise NoiseBenchError(f"{edges.size} rising edges, not enough or not increasing")
    if np.any(np.diff(kick_times) <= 0):
        raise NoiseBenchError("kick times do not increase")
    bounds = np.concatenate([[first_usable], kick_times, [edges[-1] + 1e-15]])
    shifts, positions, spreads = [], [], []
    for k, kick in enumerate(kick_times):
        index = np.arange(edges.size)
        before = (edges > bounds[k] + (settle if k else 0.0)) & (edges < kick)
        after = (edges > kick + settle) & (edges < bounds[k + 2])
        if before.sum() < 2 or after.sum() < 2 or before.sum() + after.sum() < 5:
            raise NoiseBenchError(f"kick {k} at {kick:g} s has {before.sum()} edges before and {after.sum()} "
                                  "after it, needs two on each side and five in all")
        used = before | after
        design = np.column_stack([np.ones(used.sum()), index[used], (-1.0) ** index[used],
                                  after[used].astype(float)])
        solution, *_ = np.linalg.lstsq(design, edges[used], rcond=None)
        start, period, _, shift = solution
        residual = edges[used] - design @ solution
        last = index[before][-1]
        positions.append(((kick - (start + period * last)) / period) % 1.0)
        shifts.append(shift)
        spreads.append(float(np.max(np.abs(residual))))
    return np.array(shifts), np.array(positions), np.array(spreads), period


def isf_samples(edges, plan, charge, settle, first_usable):
    """Phase change per coulomb, dphi/dq in rad/C, of every kick, by tap, with its position in the
    cycle from tap0's rising edge. A late edge is a phase lag."""
    if not charge > 0:
        raise NoiseBenchError(f"kick charge {charge:g} C must be positive")
    times = [time for time, _, _ in plan]
    shifts, positions, spreads, period = phase_steps(edges, times, settle, first_usable)
    samples = {node: [] for node in range(RING_NODES)}
    for (time, node, sign), shift, position in zip(plan, shifts, positions):
        samples[node].append((position, -2 * math.pi * shift / period / (sign * charge)))
    samples = {node: np.array(sorted(rows)) for node, rows in samples.items()}
    for node, rows in samples.items():
        gap = largest_gap(rows[:, 0])
        if gap > ISF_GAP:
            raise NoiseBenchError(f"the kicks on tap {node} leave {gap:.2f} of the cycle without a sample")
    return samples, period, spreads


def largest_gap(positions):
    """Largest stretch of the cycle between neighbouring positions, round the cycle."""
    positions = np.sort(np.asarray(positions, dtype=float))
    return float(np.max(np.diff(np.concatenate([positions, [positions[0] + 1.0]]))))


# .noise sweep of the frozen points and the bias lines, and the step for the line sensitivities
NOISE_SWEEP = "dec 4 1e4 1e9"
CURRENTS_FILE = "frozen_currents.txt"
LINE_STEP = 1e-3
LINES = ("vctrl", "vbn", "vbp")

# The white noise of a tap varies about twofold over the cycle and its current stays below 3 mA at
# every corner, so these limits only catch a frozen point without a defined operating point.
WHITE_SPREAD = 100
CURRENT_LIMIT = 0.02
KEPT_LEAST = 0.75


def frozen_points(time, taps, period, start, level, points=NOISE_POINTS):
    """Tap voltages at equally spaced positions of one cycle, the first where tap0 rises through level
    at or after start, as the ISF's positions are taken. taps holds the three tap waveforms on the time
    axis."""
    edges = measure.crossings(time, taps[0], level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise NoiseBenchError(f"no full cycle of tap0 after {start:g} s")
    positions = np.arange(points) / points
    times = edges[0] + positions * period
    return positions, np.array([[np.interp(t, time, tap) for tap in taps] for t in times])


def with_control(text, control):
    """The deck with a control block before its .end. An included control block has its vectors
    substituted as it is read, before any analysis has made them."""
    body = text.rstrip()
    if not body.lower().endswith("\n.end"):
        raise NoiseBenchError("the deck does not end in .end")
    return body[:-len(".end")] + control + ".end\n"


def currents_echo(point, case):
    """The tap currents appended to their own file, because ngspice's notes on stderr can land inside
    a line that echo writes to the log."""
    lines = [f"let tap{node}_current = i(vhold{node})" for node in range(RING_NODES)]
    values = " ".join(f"$&tap{node}_current" for node in range(RING_NODES))
    return lines + [f"echo frozen {point} {case} {values} >> {CURRENTS_FILE}"]


def noise_control(held, levels):
    """The control block of the vco_noise deck: at each frozen point the tap currents, their change
    for a step of each line, and the noise current spectrum of each tap. A noise run leaves its
    integrated plot current, so the spectrum is written from the plot before it."""
    lines = [".control"]
    if sorted(levels) != sorted(LINES):
        raise NoiseBenchError(f"line levels {sorted(levels)}, expected {sorted(LINES)}")
    for point, volts in enumerate(held):
        for node, value in enumerate(volts):
            lines.append(f"alter vhold{node} dc = {value:.6f}")
        lines += ["op"] + currents_echo(point, "base")
        for line in LINES:
            lines += [f"alter vhold_{line} dc = {levels[line] + LINE_STEP:.6f}", "op"]
            lines += currents_echo(point, line) + [f"alter vhold_{line} dc = {levels[line]:.6f}"]
        for node in range(RING_NODES):
            lines += [f"noise v(sense{node}) vhold_vctrl {NOISE_SWEEP}",
                      "setplot previous", f"wrdata noise_p{point}_n{node}.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


FROZEN_LINE = re.compile(r"^frozen\s+(\d+)\s+(base|vctrl|vbn|vbp)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_frozen_log(log_text, points):
    """Tap currents at each frozen point, base and with each line stepped, as {(point, case): array}."""
    currents = {}
    for match in measure.tagged_lines(log_text, "frozen", FROZEN_LINE):
        key = (int(match.group(1)), match.group(2))
        if key in currents:
            raise NoiseBenchError(f"frozen point {key[0]} {key[1]} printed twice")
        try:
            currents[key] = np.array([float(value) for value in match.group(3, 4, 5)])
        except ValueError:
            raise NoiseBenchError(f"cannot read '{match.group(0)}'") from None
        if not np.all(np.isfinite(currents[key])):
            raise NoiseBenchError(f"non-finite current in '{match.group(0)}'")
    expected = {(point, case) for point in range(points) for case in ("base",) + LINES}
    if set(currents) != expected:
        raise NoiseBenchError(f"{len(currents)} frozen current lines, expected {len(expected)}")
    return currents


def noise_density(path):
    """Frequencies and noise density in V^2/Hz (A^2/Hz through the 1 ohm sense) of one wrdata file."""
    frequency, density = measure.read_wrdata(path, ["onoise_spectrum"])["onoise_spectrum"]
    if np.any(frequency <= 0) or np.any(density < 0):
        raise NoiseBenchError(f"{path}: frequencies must be positive and densities not negative")
    return frequency, density ** 2


def white_and_flicker(frequency, density):
    """S(f) = white + flicker / f, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or np.any(density <= 0):
        raise NoiseBenchError("a noise spectrum needs three positive points")
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def frozen_rows(folder, currents_text, positions):
    """Per tap, rows of position, white A^2/Hz, flicker A^2 and the tap current's slope against
    vctrl, vbn and vbp in A/V, and the number of points dropped by kept_points."""
    currents = read_frozen_log(currents_text, len(positions))
    rows = {node: [] for node in range(RING_NODES)}
    for point, position in enumerate(positions):
        slopes = [(currents[(point, line)] - currents[(point, "base")]) / LINE_STEP for line in LINES]
        for node in range(RING_NODES):
            white, flicker = white_and_flicker(*noise_density(folder / f"noise_p{point}_n{node}.txt"))
            rows[node].append([float(position), white, flicker] + [float(slope[node]) for slope in slopes])
    kept = kept_points(currents, rows)
    return {node: [points[k] for k in kept] for node, points in rows.items()}, len(positions) - len(kept)


def kept_points(currents, rows, current_limit=CURRENT_LIMIT, spread=WHITE_SPREAD, least=KEPT_LEAST):
    """The frozen points whose operating points are the ring's. At a few points ngspice ends its
    operating point, or the one of a noise run, on a state with a floating virtual rail, which shows as
    a tap current far beyond the ring's or as a white noise far above the tap's median over the
    cycle. Those points are dropped, and fewer than least of the points kept fails."""
    points = len(next(iter(rows.values())))
    good = [all(np.all(np.abs(currents[(point, case)]) < current_limit) for case in ("base",) + LINES)
            for point in range(points)]
    for node_rows in rows.values():
        white = np.array([row[1] for row in node_rows])
        median = np.median(white[good]) if any(good) else 0.0
        if not median > 0:
            raise NoiseBenchError("no frozen point with a positive white noise")
        good = [keep and value <= spread * median for keep, value in zip(good, white)]
    kept = [point for point in range(points) if good[point]]
    if len(kept) < least * points:
        raise NoiseBenchError(f"{points - len(kept)} of {points} frozen points without a defined operating point")
    return kept


# kick capacitor, 0.14 fC a kick with a full-swing edge at tt
KICK_CAP = 0.2e-15


def temperature_c(header_text):
    """The corner's temperature from its .temp line."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise NoiseBenchError(f"{len(found)} .temp lines in the corner header, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise NoiseBenchError(f"cannot read .temp {found[0]}") from None


def oscillator_isf(corner, band, vctrl_v, period, kick_cap=KICK_CAP, name="vco_isf"):
    """The kicked transient at band and vctrl_v: the ISF samples of each tap, the measured period, the
    largest fit residual, and the waveforms for the frozen points."""
    params = {"band": band, "vctrl_v": f"{vctrl_v:.6f}", "t_max": f"{period / ISF_STEPS_PER_CYCLE:.4e}",
              "kick_cap": f"{kick_cap:.4e}"}

    # the period without kicks, with the kick capacitors in place
    (corner.folder / "isf_kicks.spice").write_text(kick_sources([], corner.vdd))
    corner.run("vco_isf.sp", dict(params, tstop=f"{PERIOD_RUN * period:.5e}"), f"{name}_period", raw=True)
    data = spice.read_raw(corner.folder / f"{name}_period.raw")
    edges = measure.crossings(data["time"], data["v(tap0)"], corner.vdd / 2, "rise")
    edges = edges[edges > FIRST_USABLE * period]
    if edges.size < 4:
        raise NoiseBenchError(f"{edges.size} rising edges of tap0 in the run without kicks")
    period = float(np.polyfit(np.arange(edges.size), edges, 1)[0])

    plan = kick_plan(period)
    (corner.folder / "isf_kicks.spice").write_text(kick_sources(plan, corner.vdd))
    stop = plan[-1][0] + KICK_SPACING * period
    corner.run("vco_isf.sp", dict(params, tstop=f"{stop:.5e}"), name, raw=True)
    data = spice.read_raw(corner.folder / f"{name}.raw")
    edges = measure.crossings(data["time"], data["v(tap0)"], corner.vdd / 2, "rise")
    charge = kick_cap * corner.cscale * corner.vdd
    isf, measured, spreads = isf_samples(edges, plan, charge, KICK_SETTLE_PERIODS * period, FIRST_USABLE * period)
    return isf, measured, float(spreads.max()), data


def frozen_noise(corner, band, vctrl_v, data, period, start):
    """.noise of every tap at NOISE_POINTS frozen points of the cycle after start, with the lines
    held at their mean over that cycle."""
    taps = [data[f"v(tap{node})"] for node in range(RING_NODES)]
    positions, held = frozen_points(data["time"], taps, period, start, corner.vdd / 2)
    cycle = (data["time"] >= start) & (data["time"] <= start + 2 * period)
    levels = {name: float(np.mean(data[f"v({name})"][cycle])) for name in ("vbn", "vbp")}
    levels["vctrl"] = vctrl_v
    text = spice.render(spice.ROOT / "benches" / "vco_noise.sp",
                        {"band": band, "vctrl_v": f"{vctrl_v:.6f}", "vbn_v": f"{levels['vbn']:.6f}",
                         "vbp_v": f"{levels['vbp']:.6f}"}, corner.header, corner.netlist)
    currents = corner.folder / CURRENTS_FILE
    currents.unlink(missing_ok=True)
    spice.run(with_control(text, noise_control(held, levels)), corner.folder, "vco_noise")
    if not currents.is_file():
        raise NoiseBenchError(f"the vco_noise deck wrote no {CURRENTS_FILE}")
    rows, dropped = frozen_rows(corner.folder, currents.read_text(), positions)
    return rows, held[0], dropped


def bias_line_noise(corner, band, vctrl_v, taps, gains):
    """Noise of the bias lines, rows of frequency, vbn and vbp in V^2/Hz, and the oscillator's frequency
    noise in Hz^2/Hz through its gains to vbn and vbp in Hz/V."""
    corner.run("bias_noise.sp", {"band": band, "vctrl_v": f"{vctrl_v:.6f}", "tap0_v": f"{taps[0]:.6f}",
                                 "tap1_v": f"{taps[1]:.6f}", "tap2_v": f"{taps[2]:.6f}",
                                 "gain_vbn": f"{gains[0] / 1e9:.6g}", "gain_vbp": f"{gains[1] / 1e9:.6g}"}, "bias_noise")
    columns = []
    for name in ("vbn", "vbp", "frequency"):
        frequency, density = noise_density(corner.folder / f"bias_{name}_noise.txt")
        if columns and (frequency.shape != columns[0].shape or not np.allclose(frequency, columns[0])):
            raise NoiseBenchError("the bias noise runs swept different frequencies")
        columns += [frequency] if not columns else []
        columns.append(density * (1e18 if name == "frequency" else 1.0))
    return np.column_stack(columns).tolist()


def pump_noise(corner, code, vctrl_v):
    """Output noise current density of the pump with up and down both on, at one code with its output
    held at vctrl_v, rows of frequency and A^2/Hz."""
    corner.run("pump_noise.sp", {"icp": code, "vout": f"{vctrl_v:.6f}"}, f"pump_noise_{code}")
    frequency, density = noise_density(corner.folder / "pump_noise.txt")
    return np.column_stack([frequency, density]).tolist()


def noise_budget(corner, loops, filter_values, pulse, f_ref, noise_model):
    """Runs every noise deck for the lock states of the model's cold starts, writes noise_inputs.json and
    phase_noise.csv (the highest ratio) to the run folder, and returns the budget's figures."""
    if not loops:
        raise NoiseBenchError("no lock state to take the noise budget at")
    top = max(loops, key=lambda row: row["ratio"])
    period = 1 / (top["ratio"] * f_ref)
    cpu = {}
    started = child_cpu()
    isf, measured, spread, data = oscillator_isf(corner, top["band"], top["vctrl"], period)
    cpu["isf_cpu_s"] = child_cpu() - started
    frozen, taps, dropped = frozen_noise(corner, top["band"], top["vctrl"], data, measured, FIRST_USABLE * period)
    cpu["frozen_cpu_s"] = child_cpu() - started - sum(cpu.values())
    try:
        _, _, gains = noise_model.ring_terms(isf, frozen)
    except noise_model.NoiseError as error:
        raise NoiseBenchError(f"noise budget: {error}") from None
    bias = bias_line_noise(corner, top["band"], top["vctrl"], taps, gains[1:] / (2 * math.pi))
    cpu["bias_noise_cpu_s"] = child_cpu() - started - sum(cpu.values())

    # one pump run a code, at the lock voltage of the first ratio that uses it
    pumps = {}
    for row in sorted(loops, key=lambda row: row["ratio"]):
        if row["code"] not in pumps:
            pumps[row["code"]] = pump_noise(corner, row["code"], row["vctrl"])
    cpu["pump_noise_cpu_s"] = child_cpu() - started - sum(cpu.values())
    names = ("r1", "c1", "c2", "r3", "c3")
    states = [{"ratio": row["ratio"], "f_ref": f_ref, "pump_a": row["pump_a"], "kvco": row["kvco"],
               "filter": dict(zip(names, filter_values)), "pump_noise": pumps[row["code"]]} for row in loops]
    inputs = {"isf": {str(node): rows.tolist() for node, rows in isf.items()},
              "frozen": {str(node): rows for node, rows in frozen.items()},
              "f_vco": 1 / measured, "temperature_c": temperature_c(corner.header.read_text()),
              "bias_noise": bias, "pump_duty": pulse * f_ref, "states": states}
    (corner.folder / "noise_inputs.json").write_text(json.dumps(inputs))
    try:
        figures, results = noise_model.budget(inputs)
        noise_model.write_csv(corner.folder / "phase_noise.csv", noise_model.OFFSETS, results[top["ratio"]])
    except noise_model.NoiseError as error:
        raise NoiseBenchError(f"noise budget: {error}") from None
    figures["isf_fit_residual_ps"] = spread * 1e12
    figures["frozen_points_dropped"] = dropped
    figures.update(cpu)
    return figures


# Fractional settings (M, F) of the budget: near-integer ones at 4.001 and 5.999 GHz, ordinary ones, and
# neighbours of sixths, where the whole sixths I change and the modulator's fraction is nearly 0 or 1.
FRACTIONS = ((8, 131), (11, 65405), (9, 32768), (10, 19661), (8, 10923), (9, 21845), (10, 43691), (11, 54613))
TRIM_STEP = 0.5e-12


def fractional_state(loops, ratio, filter_values, f_ref):
    """The loop at a fractional N from the trimmed loop of the nearest whole N, its pump current scaled
    with N so that Icp Kvco / N keeps its trimmed value, as the logic's recomputed code aims to."""
    if not loops:
        raise NoiseBenchError("no trimmed loop to take the fractional loop from")
    row = min(loops, key=lambda row: (abs(row["ratio"] - ratio), row["ratio"]))
    names = ("r1", "c1", "c2", "r3", "c3")
    state = {"ratio": ratio, "pump_a": row["pump_a"] * ratio / row["ratio"], "kvco": row["kvco"],
             "filter": dict(zip(names, filter_values)), "f_ref": f_ref}
    return state, row


def trim_step_residue(spacing, step=TRIM_STEP):
    """Spacing errors against phase 0 left by trims at their nearest codes, the least a calibration can leave."""
    relative = np.asarray(spacing, dtype=float) - spacing[0]
    return relative - step * np.round(relative / step)


def fractional_budget(loops, filter_values, f_ref, base_jitter_s, noise_model, calibrated=None, fractions=FRACTIONS,
                      seeds=None, echo=print):
    """Figures of the fractional mode from the bit-exact modulator through the trimmed loops, worst over
    the fractions: the quantisation alone, and with the phases' spacing pattern. frac_jitter_ps and
    frac_spur_dbc take the pattern of calibrated, six spacing errors and the six trims that the logic's
    calibration left in the model; without it they take the design spacing at reset trims, worst over
    the seeds. The pattern at reset trims and at the nearest trim codes over the seeds are printed
    beside them. The integer mode's jitter is added in power."""
    if not math.isfinite(base_jitter_s) or base_jitter_s < 0:
        raise NoiseBenchError("the integer mode's jitter is not a finite, non-negative number")
    seeds = noise_model.SPACING_SEEDS if seeds is None else seeds
    patterns = {"reset_trims": [noise_model.design_spacing(seed) for seed in seeds]}
    patterns["trim_step"] = [trim_step_residue(spacing) for spacing in patterns["reset_trims"]]
    if calibrated is not None:
        spacing, trims = (np.asarray(values, dtype=float) for values in calibrated)
        if spacing.shape != (6,) or trims.shape != (6,) or not np.all(np.isfinite(spacing)):
            raise NoiseBenchError("the calibrated pattern needs six spacing errors and six trims")
        patterns["calibrated"] = [spacing + TRIM_STEP * trims]
    jitter = {name: {} for name in patterns}
    spur = {name: {} for name in patterns}
    quantisation, top = {}, {}
    try:
        for ratio, fraction in fractions:
            n = 2 * (ratio + fraction / noise_model.modulator.FRACTION_STEPS)
            state, row = fractional_state(loops, n, filter_values, f_ref)
            flat = [pattern for group in patterns.values() for pattern in group]
            terms = noise_model.fractional_terms(state, ratio, fraction, flat)
            key = (ratio, fraction)
            quantisation[key] = terms["quantisation"]
            top[key] = noise_model.fractional_terms(noise_model.with_unity(state, row["fc_high"]), ratio, fraction,
                                                    [])["quantisation"]
            first = 0
            parts = []
            for name, group in patterns.items():
                results = terms["patterns"][first:first + len(group)]
                first += len(group)
                jitter[name][key] = max(math.hypot(base_jitter_s, p["jitter"]) for p in results)
                worst = max(results, key=lambda p: p["spur_dbc"])
                spur[name][key] = worst["spur_dbc"]
                parts.append(f"{name.replace('_', ' ')} {1e12 * jitter[name][key]:.3f} ps and "
                             f"{spur[name][key]:.1f} dBc at {worst['spur_offset'] / 1e3:.1f} kHz")
            echo(f"fraction M {ratio} F {fraction} ({terms['f_out'] / 1e9:.6f} GHz, loop of N {row['ratio']}): "
                 f"quantisation {1e12 * terms['quantisation']:.3f} ps, {1e12 * top[key]:.3f} ps at the stack top "
                 f"{row['fc_high'] / 1e6:.2f} MHz; in all with the spacing at " + ", ".join(parts))
    except (noise_model.NoiseError, noise_model.modulator.ModulatorError) as error:
        raise NoiseBenchError(f"fractional budget: {error}") from None
    chosen = "calibrated" if calibrated is not None else "reset_trims"
    tables = [("frac_jitter_ps", jitter[chosen]), ("frac_spur_dbc", spur[chosen]),
              ("frac_quantisation_ps", quantisation), ("frac_quantisation_top_ps", top)]
    for name in patterns:
        tables += [(f"frac_jitter_{name}_ps", jitter[name]), (f"frac_spur_{name}_dbc", spur[name])]
    figures = {}
    for name, values in tables:
        worst = noise_model.worst_setting(values)
        figures[name] = values[worst] * (1 if name.endswith("dbc") else 1e12)
        echo(f"{name}: worst at M {worst[0]} F {worst[1]}")
    return figures
