import math
import re
import time

import numpy as np

import lock_range
import measure
import model_params
import model_run
import noise_bench
import spice
from corner import BENCHES, BANDS, CONTROL_RATIOS, F_REF, PUMP_CODES, TRACKING_BANDS, child_cpu, report, run_length

noise_model = model_run.load_model("noise")

# band sweep: each group of bands is one transient whose band code steps once a dwell
GROUP_SIZE = 8
FIRST_GROUP_SIZE = 2
STEPS_PER_CYCLE = 50
BAND_EDGE = 20e-12
DWELL_PERIODS = 4.0
SETTLE_PERIODS = 1.0
START_PERIODS = 3.0

# Periods are bounded before anything is measured only for the first group at the top of the
# control range, from the design: band 0 at 0.70 vdd runs at 113 ps at ff and 140 ps at ss.
PERIOD_FIRST_MIN = 100e-12
PERIOD_FIRST_MAX = 200e-12
PERIOD_PER_BAND_MAX = 13e-12

# a band runs at most this much slower at the next control level down, and an extrapolated
# period is taken this much long
LEVEL_MARGIN = 1.2
EXTRAPOLATION_MARGIN = 1.15

# The tracking deck times the divider to its eighth rising edge. The divider starts from its .ic state
# within half an oscillator period of its first rise, so that edge comes about 14.2 periods in.
TRACKING_ILFD_RISES = 8
TRACKING_MARGIN = 1.15

# Time the tracking runs at 200 steps a cycle. The row compares two rings whose frequencies differ by a
# few per cent, and at 50 steps a cycle band 0 at 0.70 vdd and ss read 0.12 points higher.
TRACKING_STEPS_PER_CYCLE = 200

BIAS_ENABLE = 10e-9
BIAS_STOP = 300e-9

# The enable edge starts every amplifier and the pump's reference together, and with a largest step of
# 100 ps the run stopped there with a time step too small at tt and ff.
BIAS_MAX_STEP = 20e-12

PUMP_SEEDS = range(1, 17)

# design draw of the ILFD phases' spacing that the model's fractional runs take
SPACING_SEED = 1

# The pump seed deck sweeps the trim code in twentieths, where Newton's method follows most steps from
# one code to the next at tt and ss. At ff most steps end in gmin stepping however fine they are, and
# whole codes took 25% fewer iterations over the sixteen seeds, against 1.8 and 3.0 times as many over
# seeds 1 to 4 at tt and ss.
PUMP_SEED_CODE_STEPS = {"ff": 1.0}
PUMP_SEED_CODE_STEP = 0.05

# codes that the trim chooses at any corner, ratio and band
TRIM_CODES = range(3, 12)

# The pump gives the loop filter about a quarter less charge than its held currents, by a share that
# differs between corners and falls by about 1% over every six codes (doc/failures/blocks-filter-charge.md).
# The charge deck runs at two codes of the trim's range, and the model's pump takes every code's held
# currents times the share on the line through them.
CHARGE_CODES = (5, 11)

# The ILFD's locking edges come from one ramp each way at one band and v_mid, after a hold at the
# operating point that leaves 2 ns of divider edges past the settling of lock_range.lock_edge. The
# lower edge lies beyond -30% at every corner, so its ramp goes twice as far in half the time and
# mostly gives a bound.
LOCK_BAND = 15
LOCK_RATIO = 0.50
LOCK_HOLD = 5e-9
LOCK_RAMPS = {"low": (-0.08, 8e-9), "high": (0.04, 16e-9)}

# fractional figures on the design spacing, under names that no row reads
DESIGN_SPACING_NAMES = {"frac_jitter_ps": "frac_jitter_design_ps", "frac_spur_dbc": "frac_spur_design_dbc"}


def oscillator(corner, band, ratio):
    log = corner.run("vco_band.sp", {"band": band, "vctrl_ratio": ratio, "tstop": run_length(band, 2.5, 0.1)},
                     f"vco_b{band}_v{round(ratio * 100)}")
    return measure.read_measures(log, ["f_osc"])["f_osc"]


def window_frequency(edges, start, stop):
    """Frequency from the rising edges inside the window, over an even number of periods where
    there are more than two, because the injected divider loads every second cycle of tap0."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} rising edges between {start:g} and {stop:g} s, needs 3")
    periods = inside.size - 1
    periods -= periods % 2
    return periods / (inside[periods] - inside[0])


def period_bounds(table, bands, column):
    """Shortest period the group can run at, and the longest each of its bands can run at,
    from what the table already holds."""
    bands = np.asarray(bands)
    with np.errstate(divide="ignore"):
        periods = 1 / table
    if column + 1 < table.shape[1] and np.all(np.isfinite(periods[bands, column + 1])):
        above = periods[bands, column + 1]
        return float(above.min()), LEVEL_MARGIN * above
    measured = [band for band in range(bands[0]) if np.isfinite(periods[band, column])]
    if len(measured) >= 2:
        first, last = measured[0], measured[-1]
        slope = (periods[last, column] - periods[first, column]) / (last - first)
        return float(periods[last, column]), EXTRAPOLATION_MARGIN * (periods[last, column] + slope * (bands - last))
    return PERIOD_FIRST_MIN, PERIOD_FIRST_MAX + PERIOD_PER_BAND_MAX * bands


def band_sources(bands, starts, vdd, edge=BAND_EDGE):
    """PWL sources bit0 to bit4 that hold band bands[i] from starts[i], with edges of the given length."""
    lines = []
    for bit in range(5):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        points = [(0.0, levels[0])]
        for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
            if after != before:
                points += [(start, before), (start + edge, after)]
        body = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
        lines.append(f"vbit{bit} bit{bit} 0 pwl({body})")
    return "\n".join(lines) + "\n"


def band_sweep(corner, ratio, bands, shortest, longest):
    """Oscillator frequency of each band in one transient at one control level."""
    longest = np.asarray(longest, dtype=float)
    dwell = DWELL_PERIODS * longest
    dwell[0] += START_PERIODS * longest[0]
    starts = np.concatenate([[0.0], np.cumsum(dwell)[:-1]])
    stop = float(starts[-1] + dwell[-1])
    t_max = shortest / STEPS_PER_CYCLE

    name = f"vco_bands_v{round(ratio * 100)}_b{bands[0]}"
    (corner.folder / "band_steps.spice").write_text(band_sources(bands, starts, corner.vdd))
    corner.run("vco_bands.sp", {"vctrl_ratio": ratio, "t_stop": f"{stop:.5e}", "t_max": f"{t_max:.4e}"}, name, raw=True)
    data = spice.read_raw(corner.folder / f"{name}.raw")
    edges = measure.crossings(data["time"], data["v(tap0)"], corner.vdd / 2, "rise")

    frequencies = []
    for start, length, period in zip(starts + dwell - DWELL_PERIODS * longest, starts + dwell, longest):
        frequency = window_frequency(edges, start + SETTLE_PERIODS * period, length)
        if 1 / frequency < 0.8 * shortest:
            raise measure.MeasureError(f"a band at {ratio} vdd ran at {frequency / 1e9:.3g} GHz, faster than "
                                       f"the time step of {t_max:.3g} s was set for")
        frequencies.append(frequency)
    return frequencies


def band_groups(first_size):
    starts = [0] + list(range(first_size, BANDS, GROUP_SIZE))
    return [list(range(start, stop)) for start, stop in zip(starts, starts[1:] + [BANDS])]


def oscillator_table(corner):
    """f_osc of every band at 0.30, 0.50 and 0.70 of vdd. The top level runs first, so that every
    lower level takes its time step and dwell from the band above it. Its first group is short,
    because only that group runs on the design's period bounds."""
    table = np.full((BANDS, len(CONTROL_RATIOS)), np.nan)
    top = len(CONTROL_RATIOS) - 1
    for column in reversed(range(len(CONTROL_RATIOS))):
        for bands in band_groups(FIRST_GROUP_SIZE if column == top else GROUP_SIZE):
            shortest, longest = period_bounds(table, bands, column)
            table[bands, column] = band_sweep(corner, CONTROL_RATIOS[column], bands, shortest, longest)
    return table


def tracking_table(corner, table):
    rows = []
    for band in TRACKING_BANDS:
        for column, ratio in enumerate(CONTROL_RATIOS):
            period = 1 / table[band, column]
            stop = TRACKING_MARGIN * (2 * TRACKING_ILFD_RISES - 1) * period
            log = corner.run("ilfd_tracking.sp", {"band": band, "vctrl_ratio": ratio, "tstop": f"{stop:.4e}",
                                                  "t_max": f"{period / TRACKING_STEPS_PER_CYCLE:.4e}"},
                             f"ilfd_b{band}_v{round(ratio * 100)}")
            values = measure.read_measures(log, ["f_osc", "f_ilfd"])
            rows.append((band, ratio, values["f_osc"], values["f_ilfd"]))
    return rows


PUMP_LINE = re.compile(r"^pump_code\s+(\d+)\s+i_up\s+(\S+)\s+i_down\s+(\S+)\s*$")
LADDER_LINE = re.compile(r"^ladder\s+v_lo\s+(\S+)\s+v_mid\s+(\S+)\s+v_hi\s+(\S+)\s*$")


def read_pump_log(log_text):
    """Up and down currents of codes 0 to 15 and the forcing taps from the pump_codes deck's log."""
    error = measure.log_error(log_text)
    if error:
        raise measure.MeasureError(f"ngspice log holds an error line: {error}")
    currents = {}
    ladder = None
    for line in log_text.splitlines():
        line = line.strip()
        match = PUMP_LINE.match(line)
        if match:
            code = int(match.group(1))
            if code in currents:
                raise measure.MeasureError(f"pump code {code} printed twice")
            currents[code] = _numbers(match.group(2, 3), line)
        elif line.startswith("pump_code"):
            raise measure.MeasureError(f"cannot read pump line '{line}'")
        match = LADDER_LINE.match(line)
        if match:
            ladder = _numbers(match.group(1, 2, 3), line)
        elif line.startswith("ladder"):
            raise measure.MeasureError(f"cannot read ladder line '{line}'")
    if sorted(currents) != list(range(PUMP_CODES)):
        raise measure.MeasureError(f"pump codes {sorted(currents)} in the log, expected 0 to {PUMP_CODES - 1}")
    if ladder is None:
        raise measure.MeasureError("no ladder line in the log")
    values = np.array([currents[code] for code in range(PUMP_CODES)])
    if np.any(values <= 0):
        raise measure.MeasureError("a pump current is not positive")
    return values, ladder


def _numbers(tokens, line):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise measure.MeasureError(f"cannot read numbers in '{line}'")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"non-finite number in '{line}'")
    return values


def pump_currents(corner):
    currents, _ = read_pump_log(corner.run("pump_codes.sp", {}, "pump_codes"))
    return currents


def charge_shares(codes, shares):
    """Share of the held currents that the pump gives the loop filter at every code, on the straight line
    in the code through the shares measured at two or more codes."""
    codes = np.asarray(codes, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if codes.ndim != 1 or codes.shape != shares.shape or codes.size < 2:
        raise measure.MeasureError(f"{codes.size} codes and {shares.size} shares, needs two or more of each")
    if not (np.all(np.isfinite(shares)) and np.all((shares > 0) & (shares < 2))):
        raise measure.MeasureError(f"filter charge shares {shares} are not between 0 and 2")
    if np.unique(codes).size != codes.size or codes.min() < 0 or codes.max() >= PUMP_CODES:
        raise measure.MeasureError(f"charge codes {codes} are not distinct codes of the pump")
    line = np.polyval(np.polyfit(codes, shares, 1), np.arange(PUMP_CODES))
    if np.any(line <= 0):
        raise measure.MeasureError("the filter charge share falls to zero within the codes")
    return line


def filter_currents(corner, held, vctrl, codes=CHARGE_CODES):
    """Up and down currents of every code as the loop filter takes them: the held currents of the
    pump_codes deck times the share of their mean that the charge deck gives the filter at vctrl."""
    # the loop bench imports this module, so its charge deck is imported here
    from loop import charge_currents, filter_charges

    held = np.asarray(held, dtype=float)
    shares = []
    for code in codes:
        up, down = charge_currents(*filter_charges(corner, code, vctrl))
        shares.append((up + down) / held[code].sum())
    return held * charge_shares(codes, shares)[:, None], shares


PUMP_SEED_LINE = re.compile(r"^pump_seed\s+(up|down)\s+(\d+)\s+(\S+)\s*$")


def read_pump_seed_log(log_text):
    """Up and down currents of codes 0 to 15 from one seed's run of the pump_seeds deck."""
    currents = {}
    for match in measure.tagged_lines(log_text, "pump_seed", PUMP_SEED_LINE):
        key = (int(match.group(2)), match.group(1))
        if key in currents:
            raise measure.MeasureError(f"pump code {key[0]} {key[1]} printed twice")
        currents[key] = _numbers([match.group(3)], match.group(0))[0]
    expected = {(code, side) for code in range(PUMP_CODES) for side in ("up", "down")}
    if set(currents) != expected:
        raise measure.MeasureError(f"{len(currents)} pump currents in the log, expected up and down at codes "
                                   f"0 to {PUMP_CODES - 1}")
    values = np.array([[currents[(code, "up")], currents[(code, "down")]] for code in range(PUMP_CODES)])
    if np.any(values <= 0):
        raise measure.MeasureError("a pump current is not positive")
    return values


def pump_seed_code_step(corner_name):
    """Step of the pump seed deck's code sweep at this corner, which must hold every whole code."""
    step = PUMP_SEED_CODE_STEPS.get(corner_name, PUMP_SEED_CODE_STEP)
    if not 0 < step <= 1 or not math.isclose(1 / step, round(1 / step), abs_tol=1e-9):
        raise measure.MeasureError(f"pump seed code step {step} does not land on every whole code")
    return step


def pump_seed_currents(corner, seeds=PUMP_SEEDS):
    """Up and down currents of every code at each seed, one ngspice run a seed."""
    params = {"mismatch": 1, "code_step": f"{pump_seed_code_step(corner.name):g}"}
    text = spice.render(BENCHES / "pump_seeds.sp", params, corner.header, corner.netlist)
    runs = []
    for seed in seeds:
        log = spice.run(spice.set_seed(text, seed), corner.folder, f"pump_seed{seed}")
        runs.append(read_pump_seed_log(log))
    return np.array(runs)


def code_sigma_pct(currents):
    """Sample sigma over the seeds of each code's up and down current, in percent of its mean."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 3 or currents.shape[1:] != (PUMP_CODES, 2) or currents.shape[0] < 2:
        raise measure.MeasureError(f"pump currents of shape {currents.shape}, expected seeds by "
                                   f"{PUMP_CODES} codes by up and down, at least two seeds")
    if not np.all(np.isfinite(currents)):
        raise measure.MeasureError("a pump current is not finite")
    mean = currents.mean(axis=0)
    if np.any(mean <= 0):
        raise measure.MeasureError("a pump current's mean over the seeds is not positive")
    return 100 * currents.std(axis=0, ddof=1) / mean


def worst_sigma(sigmas, chosen):
    """Worst sigma over up and down at the chosen codes, and at the other codes (None when no code is left)."""
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.shape != (PUMP_CODES, 2):
        raise measure.MeasureError(f"sigma table of shape {sigmas.shape}")
    chosen = sorted({int(code) for code in chosen})
    if not chosen or chosen[0] < 0 or chosen[-1] >= PUMP_CODES:
        raise measure.MeasureError(f"chosen codes {chosen} are not among 0 to {PUMP_CODES - 1}")
    other = [code for code in range(PUMP_CODES) if code not in chosen]
    return float(sigmas[chosen].max()), (float(sigmas[other].max()) if other else None)


def lock_edges(corner):
    """Lower and upper locking edges of the ILFD at LOCK_BAND and v_mid, as fractions of the input at
    the operating point, each with whether the divider held to the end of its ramp."""
    if corner.name not in lock_range.TIME_STEP:
        raise spice.SimulationError(f"no locking-run time step for corner {corner.name}")
    edges = {}
    for side, (shift, ramp) in LOCK_RAMPS.items():
        name = f"ilfd_edge_{side}"
        params = {"band": LOCK_BAND, "vctrl_ratio": LOCK_RATIO, "shift": shift, "mismatch": 0,
                  "t_hold": f"{LOCK_HOLD:g}", "t_ramp": f"{ramp:g}", "t_step": lock_range.TIME_STEP[corner.name]}
        corner.run("ilfd_edges.sp", params, name, raw=True)
        edges[side] = lock_range.ramp_edge(spice.read_raw(corner.folder / f"{name}.raw"), corner.vdd, LOCK_HOLD)
    return checked_edges(edges["low"], edges["high"])


def checked_edges(low, high):
    """The two ramps' edges, which must lie on either side of the operating point."""
    if not low[0] < 0 < high[0]:
        raise measure.MeasureError(f"locking edges {100 * low[0]:+.2f}% and {100 * high[0]:+.2f}% do not hold "
                                   "the operating point")
    return low, high


def tracking_at(rows, band, ratio):
    """Free-running tracking of the tracking table's row at this band and control level."""
    found = [measure.tracking(f_ilfd, f_osc) for row_band, row_ratio, f_osc, f_ilfd in rows
             if row_band == band and math.isclose(row_ratio, ratio)]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} tracking rows at band {band} and {ratio} vdd, expected one")
    return found[0]


FILTER_VALUE = re.compile(r"\{([0-9.eE+-]+)([a-zA-Z]*)\*(rscale|cscale)\}")
SUFFIX = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def cell_value(corner, cell, element):
    """One resistor or capacitor of a leaf cell as simulated at this corner, read from the leaf netlist."""
    inside = False
    for line in corner.cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif inside and words[0].lower() == element:
            match = FILTER_VALUE.fullmatch(words[3]) if len(words) > 3 else None
            if not match or match.group(2).lower() not in SUFFIX:
                raise spice.SimulationError(f"cannot read {element} from '{line.strip()}'")
            scale = corner.rscale if match.group(3) == "rscale" else corner.cscale
            return float(match.group(1)) * SUFFIX[match.group(2).lower()] * scale
    raise spice.SimulationError(f"{cell} has no element {element} in the netlist")


def filter_value(corner, element):
    return cell_value(corner, "loop_filter", element)


def filter_r1(corner):
    return filter_value(corner, "r1")


def bias_settling(corner):
    text = spice.render(BENCHES / "bias_settling.sp", {"t_enable": f"{BIAS_ENABLE:g}", "t_stop": f"{BIAS_STOP:g}",
                                                     "t_max": f"{BIAS_MAX_STEP:g}"},
                        corner.header, corner.netlist)

    # ngspice drops every .meas in batch mode with a raw file, so vbn is written by a control block,
    # which quits at once because the netlist would otherwise measure a second time and fail
    if not text.rstrip().lower().endswith("\n.end"):
        raise spice.SimulationError("bias_settling.sp does not end in .end")
    text = text.rstrip()[:-len(".end")] + ".control\nrun\nwrdata bias_vbn.txt v(vbn)\nquit\n.endc\n.end\n"
    log = spice.run(text, corner.folder, "bias_settling")
    values = measure.read_measures(log, ["settling_vbn_pct", "settling_vbp_pct", "ibias_ua"])
    time, vbn = measure.read_wrdata(corner.folder / "bias_vbn.txt", ["v(vbn)"])["v(vbn)"]
    tau, delay = model_params.settling_fit(time, vbn, BIAS_ENABLE)
    return values, tau, delay


def pfd_pulse(corner):
    values = measure.read_measures(corner.run("pfd_pulse.sp", {}, "pfd_pulse"), ["up_width", "dn_width"])
    return min(values["up_width"], values["dn_width"])


def blocks(corner):
    started = child_cpu()
    table = oscillator_table(corner)
    low, high = measure.range_ghz(table)
    report("f_low_ghz", low)
    report("f_high_ghz", high)
    report("band_overlap_pct", measure.band_overlap_pct(table))
    np.savetxt(corner.folder / "tuning.csv", table, delimiter=",", header="f_osc at 0.30 0.50 0.70 vdd, rows bands 0 to 31")
    report("oscillator_cpu_s", child_cpu() - started)

    step = child_cpu()
    rows = tracking_table(corner, table)
    values = []
    for band, ratio, f_osc, f_ilfd in rows:
        value = measure.tracking(f_ilfd, f_osc)
        values.append(value)
        report(f"tracking_b{band}_v{round(ratio * 100)}_pct", 100 * value, 4)
    report("tracking_worst_pct", 100 * measure.worst(values, "magnitude"), 4)
    report("tracking_cpu_s", child_cpu() - step)

    step = child_cpu()
    settling, tau, delay = bias_settling(corner)
    report("bias_settling_pct", max(settling["settling_vbn_pct"], settling["settling_vbp_pct"]), 4)
    report("ibias_ua", settling["ibias_ua"], 5)
    report("bias_tau_ns", tau * 1e9, 4)
    report("bias_delay_ns", delay * 1e9, 4)
    report("bias_cpu_s", child_cpu() - step)

    step = child_cpu()
    currents, ladder = read_pump_log(corner.run("pump_codes.sp", {}, "pump_codes"))
    span, step_min, step_max = measure.pump_steps(currents.mean(axis=1))
    report("pump_span", span)
    report("pump_step_min_pct", step_min)
    report("pump_step_max_pct", step_max)
    mismatch = (currents[:, 0] - currents[:, 1]) / currents.mean(axis=1)
    report("pump_mismatch_worst_pct", 100 * measure.worst(mismatch, "magnitude"), 4)
    np.savetxt(corner.folder / "pump.csv", currents, delimiter=",", header="i_up, i_down for codes 0 to 15")
    report("pump_cpu_s", child_cpu() - step)

    # the model's pump delivers what the filter takes, not what a held output draws
    step = child_cpu()
    charge, shares = filter_currents(corner, currents, ladder[1])
    for code, share in zip(CHARGE_CODES, shares):
        report(f"filter_share_code{code}", share, 4)
    np.savetxt(corner.folder / "pump_filter.csv", charge, delimiter=",",
               header="i_up, i_down on the loop filter for codes 0 to 15")
    report("filter_charge_cpu_s", child_cpu() - step)

    step = child_cpu()
    pulse = pfd_pulse(corner)
    report("pfd_pulse_ps", pulse * 1e12, 4)
    report("pfd_cpu_s", child_cpu() - step)

    step = child_cpu()
    sigmas = code_sigma_pct(pump_seed_currents(corner))
    np.savetxt(corner.folder / "pump_sigma.csv", sigmas, delimiter=",",
               header=f"sigma of i_up, i_down over seeds {PUMP_SEEDS[0]} to {PUMP_SEEDS[-1]} in percent of the mean, "
                      "codes 0 to 15")
    report("pump_seed_cpu_s", child_cpu() - step)

    step = child_cpu()
    (lock_low, low_beyond), (lock_high, high_beyond) = lock_edges(corner)
    report("ilfd_lock_low_pct", 100 * lock_low, 4)
    report("ilfd_lock_high_pct", 100 * lock_high, 4)
    report("ilfd_lock_low_beyond", int(low_beyond))
    report("ilfd_lock_high_beyond", int(high_beyond))
    report("lock_edge_cpu_s", child_cpu() - step)

    filter_values = [filter_value(corner, element) for element in ("r1", "c1", "c2", "r3", "c3")]
    try:
        edges = model_params.ilfd_record_edges(lock_low, lock_high, tracking_at(rows, LOCK_BAND, LOCK_RATIO))
    except model_params.ModelParamsError as error:
        raise measure.MeasureError(str(error)) from None
    ilfd = (float(np.mean(values)),) + edges
    path = corner.folder / "model_params.txt"

    def write_parameters(codes):
        worst, other = worst_sigma(sigmas, codes)
        try:
            model_params.write(path, corner.name, corner.vdd, table, charge, filter_values, ladder, ilfd,
                               (tau, delay), pulse, worst / 100, noise_model.design_spacing(SPACING_SEED), SPACING_SEED)
        except model_params.ModelParamsError as error:
            raise measure.MeasureError(f"model parameters: {error}") from None
        return worst, other

    write_parameters(TRIM_CODES)
    report("blocks_cpu_s", child_cpu() - started)

    # The sigma is taken again over any code that the model's own trim picks outside TRIM_CODES, and
    # the parameter file rewritten, before the loop model reads it.
    def take_trim_codes(cold_start_rows):
        codes = set(TRIM_CODES) | set(model_run.trim_codes(cold_start_rows))
        worst, other = write_parameters(codes)
        report("pump_sigma_pct", worst, 4)
        if other is not None:
            report("pump_sigma_other_pct", other, 4)
        print(f"pump sigma codes: {', '.join(str(code) for code in sorted(codes))}", flush=True)

    # cold start with the logic and the loop figures, from the model parameters written above
    loops = []
    try:
        for name, value in model_run.model_figures(path, corner.folder / "model", after_cold_start=take_trim_codes,
                                                   after_loops=loops.extend).items():
            report(name, value)
    except (model_run.ModelError, model_params.ModelParamsError) as error:
        raise measure.MeasureError(f"model: {error}") from None

    # fractional cold starts and long runs with the logic, on the design spacing of one seed
    seed_label = f"rests on the design spacing, six errors drawn with 7.5 ps sigma at seed {SPACING_SEED}"
    print(f"fractional model: the calibration's settling and spacing figures {seed_label.replace('rests', 'rest')}",
          flush=True)
    calibrated = None
    try:
        fractional, rows = model_run.fractional_figures(path, corner.folder / "model")
    except (model_run.ModelError, model_params.ModelParamsError) as error:
        print(f"fractional model failed: {error}", flush=True)
    else:
        for name, value in fractional.items():
            report(name, value)
            if name.startswith(("frac_calibration", "frac_spacing")):
                print(f"{name} {seed_label}", flush=True)
        if "frac_calibration_settling_us" in fractional:
            trimmed = model_run.calibration_row(rows)
            calibrated = (noise_model.design_spacing(SPACING_SEED), model_run.trims_of(trimmed))

    # The noise budget runs at the lock states of the cold starts, after the model because it needs
    # them. A noise budget that can't run leaves jitter_ps unprinted, so that its row fails and the
    # bench's other rows keep their figures.
    step = child_cpu()
    print(f"noise budget: {noise_model.LABEL}", flush=True)
    try:
        figures = noise_bench.noise_budget(corner, loops, filter_values, pulse, F_REF, noise_model)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"noise budget failed: {error}", flush=True)
        return
    for name, value in figures.items():
        report(name, value, 4)
    report("noise_cpu_s", child_cpu() - step)

    # fractional budget from the modulator's sequence through the trimmed loops, in this process
    step = time.process_time()
    print(f"fractional budget: {noise_model.LABEL}, and it {noise_model.SPACING_LABEL}", flush=True)
    if calibrated is None:
        print("fractional budget: no calibrated trims from the model, so frac_jitter_design_ps and frac_spur_design_dbc take "
              "the spacing at reset trims", flush=True)
    else:
        print(f"fractional budget: frac_jitter_design_ps and frac_spur_design_dbc take the trims that the logic's calibration "
              f"left in the model, {[int(code) for code in calibrated[1]]}", flush=True)
    try:
        fractional = noise_bench.fractional_budget(loops, filter_values, F_REF, figures["jitter_ps"] * 1e-12,
                                                   noise_model, calibrated)
    except measure.MeasureError as error:
        print(f"fractional budget failed: {error}", flush=True)
        return
    # The rows frac_jitter and frac_spur take the phases' spacing that the divider benches measure on
    # transistors, so until then their figures on the design spacing are printed under other names and
    # the rows stay unmeasured.
    for name, value in fractional.items():
        name = DESIGN_SPACING_NAMES.get(name, name)
        report(name, value, 4)
        if name.startswith(("frac_jitter", "frac_spur")):
            seeded = name.startswith(("frac_jitter_calibrated", "frac_spur_calibrated")) or (
                calibrated is not None and name in DESIGN_SPACING_NAMES.values())
            print(f"{name} {seed_label if seeded else noise_model.SPACING_LABEL}", flush=True)
    report("frac_noise_cpu_s", time.process_time() - step)
