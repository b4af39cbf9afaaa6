import argparse
import csv
import math
import multiprocessing
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

import measure
import run_deck
import spice
from corner import BANDS, BENCHES, child_cpu, report

# A divider whose half locking range is HALF_RANGE of the input and whose free-running point lies
# OUTSIDE beyond that edge beats against f_osc/2 with a period of 1/sqrt((HALF_RANGE + OUTSIDE)^2
# - HALF_RANGE^2) divider cycles (Adler), and over that period its phase slips one divider cycle.
# HALF_RANGE is the locking range that the specification holds the divider to, and a divider of a
# narrower range beats more slowly but still slips by more than half a cycle in such a window.
HALF_RANGE = 0.11
OUTSIDE = 0.01
BEAT_CYCLES = math.ceil(1 / math.sqrt((HALF_RANGE + OUTSIDE) ** 2 - HALF_RANGE ** 2))
SETTLE_CYCLES = 2
DRIFT_LIMIT_UI = 0.1

# schedule
START = 1.5e-9
SCHEDULE_MARGIN = 0.02
BIT_EDGE = 20e-12

# The decks leave the step to ngspice's truncation error control with a tight trtol, so that
# each band takes the steps its own waveform needs, and MAX_STEP only bounds it.
MAX_STEP = 20e-12

# period run: band 0, then band 31
PERIOD_SWITCH = 2e-9
PERIOD_STOP = 5.5e-9

# fixed seeds of the benches, apart from the seeds 1 to 16 of the sweep
SEEDS = {("low", "tt"): 101, ("low", "ss"): 102, ("low", "ff"): 103,
         ("high", "tt"): 201, ("high", "ss"): 202, ("high", "ff"): 203}
CONTROL_ENDS = {"low": 0.30, "high": 0.70}

# free-running tracking in the sweep, and the locking range budget its margin is taken against
TRACKING_BANDS = (0, 15, 31)
TRACKING_CYCLES = 4
TRACKING_STEPS_PER_CYCLE = 50
LOCK_BUDGET = 0.11
SWEEP_FOLDER = spice.ROOT / "build" / "divider_seeds"

# known case of the rule
KNOWN_CORNER = "tt"
KNOWN_BAND = 15
KNOWN_RATIO = 0.30
KNOWN_STOP = 36e-9
KNOWN_OFFSET_LIMIT = 0.35
KNOWN_RESOLUTION = 0.0025
KNOWN_FINE_STEP = 3e-12


def band_periods(period_first, period_last, bands=BANDS):
    """Oscillator period of every band, linear in the code between the first and the last band,
    because the bank adds capacitance in proportion to the code."""
    first = measure._scalar("period_first", period_first, positive=True)
    last = measure._scalar("period_last", period_last, positive=True)
    return first + (last - first) * np.arange(bands) / (bands - 1)


def schedule(periods, start=START, margin=SCHEDULE_MARGIN):
    """Start, judging start and end time of each band's dwell, from the expected oscillator
    periods. Each band settles for SETTLE_CYCLES and is judged over BEAT_CYCLES of the divider."""
    periods = measure._vector("periods", periods)
    if np.any(periods <= 0):
        raise measure.MeasureError("periods must be positive")
    rows = []
    time = start
    for period in periods:
        divider_period = 2 * period * (1 + margin)
        judged = time + SETTLE_CYCLES * divider_period
        end = judged + BEAT_CYCLES * divider_period
        rows.append((time, judged, end))
        time = end
    return np.array(rows)


def bit_sources(bands, starts, vdd, edge=BIT_EDGE):
    """PWL sources of the five band bits, each switching at the start of a band's dwell."""
    lines = []
    for bit in range(5):
        levels = [(band >> bit) & 1 for band in bands]
        points = [(0.0, levels[0])]
        for previous, level, time in zip(levels, levels[1:], starts[1:]):
            if level != previous:
                points += [(time, previous), (time + edge, level)]
        body = " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points)
        lines.append(f"vsource_band{bit} source_band{bit} 0 pwl({body})")
    return "\n".join(lines) + "\n"


def phase_drift(osc_edges, divider_edges, t_start, t_stop):
    """Spread, in divider cycles, of the divider's rising edges placed on the oscillator's
    cycle count inside the window, after the two oscillator cycles per divider cycle that
    lock asks for are taken out. A locked divider gives a spread near zero, and one that
    beats slips one divider cycle a beat. Also returns the oscillator period, the number of
    divider edges judged and the divider's frequency over the oscillator's."""
    oscillator = measure._increasing("osc_edges", osc_edges, 2)
    divider = measure._increasing("divider_edges", divider_edges, 1)
    start, stop = measure._window(t_start, t_stop)
    inside = oscillator[(oscillator >= start) & (oscillator <= stop)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} oscillator edges from {start:g} to {stop:g} s, needs 3")
    judged = divider[(divider >= inside[0]) & (divider < inside[-1])]
    if judged.size < 3:
        raise measure.MeasureError(f"{judged.size} divider edges from {start:g} to {stop:g} s, needs 3")
    index = np.searchsorted(inside, judged, side="right") - 1
    position = index + (judged - inside[index]) / (inside[index + 1] - inside[index])
    slip = (position - 2 * np.arange(judged.size)) / 2
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    ratio = 2 * (judged.size - 1) / (judged[-1] - judged[0]) * period - 1
    return float(np.ptp(slip)), float(period), int(judged.size), float(ratio)


def judge(osc_edges, divider_edges, rows, limit=DRIFT_LIMIT_UI, cycles=BEAT_CYCLES):
    """Drift of every band's judged window. Raises when a window is shorter than the beat it
    must show, measured in periods of f_osc/2, or holds too few edges to judge."""
    results = []
    for band, (_, judged, end) in enumerate(rows):
        drift, period, edges, ratio = phase_drift(osc_edges, divider_edges, judged, end)
        held = (end - judged) / (2 * period)
        if held < cycles:
            raise measure.MeasureError(f"band {band} is judged over {held:.1f} cycles of f_osc/2, "
                                       f"needs {cycles}")
        if edges < cycles // 2:
            raise measure.MeasureError(f"band {band} shows {edges} divider edges, too few to judge")
        results.append({"band": band, "drift_ui": drift, "f_osc": 1 / period, "ratio_error": ratio,
                        "edges": edges, "locked": drift < limit})
    return results


def unlocked_points(results):
    return sum(1 for row in results if not row["locked"])


def worst_drift(results):
    if not results:
        raise measure.MeasureError("no bands judged")
    return measure.worst([row["drift_ui"] for row in results], "max")


set_seed = spice.set_seed


def simulate(corner, name, seed, mismatch, ratio, bands, starts, t_stop, t_max, free_running=0):
    (corner.folder / "band_schedule.spice").write_text(bit_sources(bands, starts, corner.vdd))
    params = {"mismatch": mismatch, "vctrl_ratio": ratio, "t_stop": f"{t_stop:.6e}", "t_max": f"{t_max:.4e}",
              "free_running": free_running}
    text = spice.render(BENCHES / "divider_lock.sp", params, corner.header, corner.netlist)
    spice.run(set_seed(text, seed), corner.folder, name, raw=True)
    data = spice.read_raw(corner.folder / f"{name}.raw")
    return data


def rising(data, node, vdd):
    return measure.crossings(data["time"], data[f"v({node})"], vdd / 2, "rise")


def mean_current(data, source):
    time = data["time"]
    return float(np.trapezoid(data[f"i({source})"], time) / (time[-1] - time[0]))


def end_periods(corner, seed, mismatch, ratio):
    """Oscillator period at band 0 and at band 31 from a short run of the same deck and seed,
    which draws the same offsets because only the band sources and the run length differ."""
    data = simulate(corner, "periods", seed, mismatch, ratio, [0, BANDS - 1], [0.0, PERIOD_SWITCH],
                    PERIOD_STOP, MAX_STEP)
    edges = rising(data, "tap0", corner.vdd)
    first = edges[(edges > PERIOD_SWITCH / 2) & (edges < PERIOD_SWITCH)]
    last = edges[edges > (PERIOD_SWITCH + PERIOD_STOP) / 2]
    if first.size < 3 or last.size < 3:
        raise measure.MeasureError(f"the period run shows {first.size} and {last.size} oscillator edges "
                                   f"at bands 0 and {BANDS - 1}, needs 3 each")
    return float(np.mean(np.diff(first))), float(np.mean(np.diff(last)))


def lock_run(corner, seed, mismatch, ratio):
    """One transient through every band at one control voltage, judged band by band."""
    period_first, period_last = end_periods(corner, seed, mismatch, ratio)
    periods = band_periods(period_first, period_last)
    rows = schedule(periods)
    data = simulate(corner, "lock", seed, mismatch, ratio, list(range(BANDS)), rows[:, 0],
                    rows[-1, 2] + 20e-12, MAX_STEP)
    results = judge(rising(data, "tap0", corner.vdd), rising(data, "half", corner.vdd), rows)
    stepping = {"per_period": steps_per_period(data["time"], rows, [row["f_osc"] for row in results]),
                "points": int(data["time"].size)}
    currents = {"ibias_ua": -1e6 * mean_current(data, "vsense_ibias"),
                "ring_bias_n_ua": -1e6 * mean_current(data, "vprobe_n"),
                "ring_bias_p_ua": 1e6 * mean_current(data, "vprobe_p")}
    return results, currents, rows, stepping, periods


def steps_per_period(time, rows, frequencies):
    """Accepted time points in each band's judged window, per oscillator period measured there."""
    time = measure._increasing("time", time, 2)
    frequencies = measure._vector("frequencies", frequencies)
    if frequencies.size != len(rows):
        raise measure.MeasureError(f"{frequencies.size} frequencies for {len(rows)} bands")
    if np.any(frequencies <= 0):
        raise measure.MeasureError("frequencies must be positive")
    counts = []
    for (_, judged, end), frequency in zip(rows, frequencies):
        if end <= judged:
            raise measure.MeasureError(f"judged window from {judged:g} to {end:g} s is empty")
        counts.append(np.count_nonzero((time >= judged) & (time < end)) / ((end - judged) * frequency))
    return np.array(counts)


def write_bands(path, results, rows, steps):
    with open(path, "w") as table:
        table.write("band,start_s,judged_s,end_s,f_osc_hz,ratio_error,drift_ui,edges,locked,steps_per_period\n")
        for row, (start, judged, end), count in zip(results, rows, steps):
            table.write(f"{row['band']},{start:.6e},{judged:.6e},{end:.6e},{row['f_osc']:.6e},"
                        f"{row['ratio_error']:.5f},{row['drift_ui']:.4f},{row['edges']},{int(row['locked'])},"
                        f"{count:.2f}\n")


def lock_bench(corner, end):
    started = child_cpu()
    if (end, corner.name) not in SEEDS:
        raise spice.SimulationError(f"no seed for end {end} at corner {corner.name}")
    seed = SEEDS[(end, corner.name)]
    report("seed", seed)
    results, currents, rows, stepping, _ = lock_run(corner, seed, 1, CONTROL_ENDS[end])
    write_bands(corner.folder / "bands.csv", results, rows, stepping["per_period"])
    for row in results:
        if not row["locked"]:
            print(f"unlocked band {row['band']}: drift {row['drift_ui']:.3f} cycles, "
                  f"2*f_ilfd/f_osc - 1 = {row['ratio_error']:+.4f}", flush=True)
    report("unlocked_points", unlocked_points(results))
    report("worst_drift_ui", worst_drift(results), 4)
    for name, value in currents.items():
        report(name, value, 5)
    report("max_step_ps", MAX_STEP * 1e12, 3)
    report("fewest_steps_per_period", measure.worst(stepping["per_period"], "min"), 3)
    report("most_steps_per_period", measure.worst(stepping["per_period"], "max"), 3)
    report("time_points", stepping["points"])
    report("simulated_ns", rows[-1, 2] * 1e9, 4)
    report("divider_cpu_s", child_cpu() - started)


def divider_low(corner):
    lock_bench(corner, "low")


def divider_high(corner):
    lock_bench(corner, "high")


class DeckCorner:
    """A corner outside signoff: the header and leaf cells that scripts/run_deck.py writes."""

    def __init__(self, name, folder):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise spice.SimulationError("PDK_ROOT is not set")
        self.name = name
        self.folder = spice.prepare(folder)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(run_deck.header(name, pdk_root))
        self.netlist.write_text(run_deck.leaves())
        corners = {row["name"]: row for row in tomllib.loads(run_deck.LIMITS.read_text())["corner"]}
        self.vdd = float(corners[name]["vdd"])


def deck_options(path):
    """The one .options line of a deck, which sets its integration and step control."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    found = [line.strip() for line in lines if line.strip().lower().startswith(".options")]
    if len(found) != 1:
        raise measure.MeasureError(f"{path} has {len(found)} .options lines where one is needed")
    return " ".join(found[0].split())


def known_run(corner, name, osc_offset, free_running, t_stop, t_max):
    params = {"vctrl_ratio": KNOWN_RATIO, "osc_offset": f"{osc_offset:.5f}", "free_running": int(free_running),
              "t_stop": f"{t_stop:.4e}", "t_max": f"{t_max:.4e}"}
    (corner.folder / "band_schedule.spice").write_text(bit_sources([KNOWN_BAND], [0.0], corner.vdd))
    text = spice.render(BENCHES / "divider_known.sp", params, corner.header, corner.netlist)
    spice.run(text, corner.folder, name, raw=True)
    data = spice.read_raw(corner.folder / f"{name}.raw")
    return rising(data, "tap0", corner.vdd), rising(data, "half", corner.vdd)


def known_case(folder, cases):
    """Find the upper edge of the divider's locking range at one band, then run the divider
    1% of the input outside and 1% inside that edge and write both edge trains as cases. Every
    run after the first takes the lock run's step control, and the first, at a fine step, gives
    the free-running divider that the step control is compared with."""
    corner = DeckCorner(KNOWN_CORNER, folder)
    _, fine = known_run(corner, "free_fine", 0.0, True, 12e-9, KNOWN_FINE_STEP)
    _, free = known_run(corner, "free", 0.0, True, 12e-9, MAX_STEP)
    f_fine = 1 / float(np.mean(np.diff(fine[fine > 4e-9])))
    f_free = 1 / float(np.mean(np.diff(free[free > 4e-9])))
    t_max = MAX_STEP
    print(f"free-running divider {f_free / 1e9:.5f} GHz, {f_fine / 1e9:.5f} GHz at a "
          f"{KNOWN_FINE_STEP * 1e12:.0f} ps step", flush=True)

    def trial(offset):
        oscillator, divider = known_run(corner, f"offset_{offset * 1e3:.1f}mv", offset, False, KNOWN_STOP, t_max)
        drift, period, _, _ = phase_drift(oscillator, divider, KNOWN_STOP / 3, KNOWN_STOP)
        detuning = 1 - 2 * f_free * period
        print(f"offset {offset * 1e3:6.1f} mV: input {detuning * 100:+.3f}% from 2*f_free, drift {drift:.3f}",
              flush=True)
        return detuning, drift < DRIFT_LIMIT_UI

    # bisect the oscillator's control offset between a held and a lost point
    low, high = 0.0, KNOWN_OFFSET_LIMIT
    points = [(low,) + trial(low), (high,) + trial(high)]
    if not points[0][2] or points[1][2]:
        raise measure.MeasureError("the edge is not bracketed by the offsets tried")
    while high - low > KNOWN_RESOLUTION:
        middle = (low + high) / 2
        points.append((middle,) + trial(middle))
        if points[-1][2]:
            low = middle
        else:
            high = middle
    # An unlocked divider pulls the oscillator, so the offset for a given input comes from the
    # line through the two highest held points and not from the lost ones.
    held = sorted(p for p in points if p[2])
    if len(held) < 2:
        raise measure.MeasureError("fewer than two held points below the edge")
    (below_offset, below, _), (top_offset, top, _) = held[-2:]
    slope = (top - below) / (top_offset - below_offset)
    if slope <= 0:
        raise measure.MeasureError("the input does not rise with the oscillator's offset")
    lost_offset = min(p[0] for p in points if not p[2])
    edge = top + slope * ((top_offset + lost_offset) / 2 - top_offset)
    print(f"edge at {edge * 100:+.3f}% of the input (held at {top_offset * 1e3:.1f} mV, "
          f"lost at {lost_offset * 1e3:.1f} mV)", flush=True)

    for label, detuning in (("outside", edge + OUTSIDE), ("inside", edge - OUTSIDE)):
        offset = top_offset + (detuning - top) / slope
        settle = SETTLE_CYCLES / f_free
        oscillator, divider = known_run(corner, label, offset, False, KNOWN_STOP, t_max)
        judged = KNOWN_STOP - (BEAT_CYCLES + 1) / f_free
        drift, period, _, _ = phase_drift(oscillator, divider, judged, KNOWN_STOP)
        measured = 1 - 2 * f_free * period
        lines = [f"# divider {label} its locking range, made by benches/divider_known.sp at {KNOWN_CORNER}, "
                 f"band {KNOWN_BAND}, vctrl_ratio {KNOWN_RATIO}, mismatch 0, osc_offset {offset:.5f} V, "
                 f"t_max {t_max:.4g} s, t_stop {KNOWN_STOP:.3g} s, '{deck_options(BENCHES / 'divider_known.sp')}'",
                 f"# free-running divider {f_free:.6e} Hz, edge of the range {edge:+.5f}, input {measured:+.5f} "
                 f"of the input from 2*f_free, drift {drift:.4f} divider cycles from {judged:.6e} s",
                 f"window {judged:.6e} {KNOWN_STOP:.6e}"]
        lines += [f"oscillator {t:.6e}" for t in oscillator[oscillator >= judged - settle]]
        lines += [f"divider {t:.6e}" for t in divider[divider >= judged - settle]]
        (cases / f"divider_{label}.txt").write_text("\n".join(lines) + "\n")
        print(f"{label}: input {measured * 100:+.3f}%, drift {drift:.4f}", flush=True)


def tracking_run(corner, seed, mismatch, ratio, periods):
    """Free-running 2*f_ilfd/f_osc - 1 at the tracking bands, and the bias currents, from one
    transient of the same deck with the divider's injection held at its mean level."""
    rows = []
    time = START
    for band in TRACKING_BANDS:
        length = 2 * TRACKING_CYCLES * 2 * periods[band] * (1 + SCHEDULE_MARGIN)
        rows.append((time, time + length / 2, time + length))
        time += length
    rows = np.array(rows)
    data = simulate(corner, "tracking", seed, mismatch, ratio, list(TRACKING_BANDS), rows[:, 0],
                    rows[-1, 2] + 20e-12, float(np.min(periods)) / TRACKING_STEPS_PER_CYCLE,
                    free_running=1)
    values = []
    for _, start, stop in rows:
        f_osc = measure.frequency(data["time"], data["v(tap0)"], corner.vdd / 2, start, stop)
        f_ilfd = measure.frequency(data["time"], data["v(half)"], corner.vdd / 2, start, stop)
        values.append(measure.tracking(f_ilfd, f_osc))
    currents = {"ibias_ua": -1e6 * mean_current(data, "vsense_ibias"),
                "ring_bias_n_ua": -1e6 * mean_current(data, "vprobe_n"),
                "ring_bias_p_ua": 1e6 * mean_current(data, "vprobe_p")}
    return values, currents


def seed_label(seed):
    return "nominal" if seed is None else f"seed{seed}"


def sweep_task(task):
    """One run of the sweep, the tracking part or the lock part, as one row of the results file."""
    corner_name, end, seed, part = task
    label = seed_label(seed)
    started = child_cpu()
    row = {"corner": corner_name, "end": end, "seed": label, "part": part}
    folder = SWEEP_FOLDER / f"{corner_name}_{end}_{label}_{part}"
    try:
        corner = DeckCorner(corner_name, folder)
        mismatch = 0 if seed is None else 1
        ratio = CONTROL_ENDS[end]
        if part == "tracking":
            # Every seed takes its windows and its step from the nominal circuit's period run, so
            # that the step's own pull on the tracking is the same for all of them.
            periods = band_periods(*end_periods(corner, 1, 0, ratio))
            tracking, currents = tracking_run(corner, seed or 1, mismatch, ratio, periods)
            row.update({f"tracking_b{band}": value for band, value in zip(TRACKING_BANDS, tracking)})
        else:
            results, currents, _, _, _ = lock_run(corner, seed or 1, mismatch, ratio)
            row["unlocked_points"] = unlocked_points(results)
            row["unlocked_bands"] = " ".join(str(r["band"]) for r in results if not r["locked"])
            row["worst_drift_ui"] = worst_drift(results)
        row.update(currents)
        row["status"] = "ok"
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        row["status"] = f"failed: {error}"
    for raw in folder.glob("*.raw"):
        raw.unlink()
    row["cpu_s"] = child_cpu() - started
    return row


SWEEP_PARTS = ("tracking", "lock")
SWEEP_CORNERS = ("tt", "ss", "ff")
TRACKING_FIELDS = [f"tracking_b{band}" for band in TRACKING_BANDS]
CURRENT_FIELDS = ["ibias_ua", "ring_bias_n_ua", "ring_bias_p_ua"]
SWEEP_FIELDS = (["corner", "end", "seed", "part", "status", "unlocked_points", "unlocked_bands", "worst_drift_ui"]
                + CURRENT_FIELDS + TRACKING_FIELDS + ["cpu_s"])


def sweep_tasks(corners, seeds, parts, nominal=True):
    """Runs in the order they start: every tracking run before any lock run, corner by corner,
    both ends of one seed together."""
    for corner in corners:
        if corner not in SWEEP_CORNERS:
            raise measure.MeasureError(f"no corner {corner} in the sweep")
    for part in parts:
        if part not in SWEEP_PARTS:
            raise measure.MeasureError(f"no part {part} in the sweep")
    chosen = ([None] if nominal else []) + list(range(1, seeds + 1))
    return [(corner, end, seed, part) for part in SWEEP_PARTS if part in parts for corner in corners
            for seed in chosen for end in CONTROL_ENDS]


def read_results(table):
    """Rows of the results file, the numbers of every finished run as floats. Fails on a file of
    another layout, an unknown corner, end or part, a number that does not read, or a run that
    stands twice."""
    try:
        with open(table, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != SWEEP_FIELDS:
                raise measure.MeasureError(f"{table} has the columns {reader.fieldnames}, not {SWEEP_FIELDS}")
            rows = list(reader)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {table}: {error}") from error
    seen = set()
    for number, row in enumerate(rows, 2):
        label = row["seed"] or ""
        if None in row or row["corner"] not in SWEEP_CORNERS or row["end"] not in CONTROL_ENDS \
                or row["part"] not in SWEEP_PARTS or not row["status"] \
                or not (label == "nominal" or label.removeprefix("seed").isdigit()):
            raise measure.MeasureError(f"{table}:{number}: garbled row")
        if row["status"] != "ok":
            continue
        key = (row["corner"], row["end"], row["seed"], row["part"])
        if key in seen:
            raise measure.MeasureError(f"{table}:{number}: {' '.join(key)} stands twice")
        seen.add(key)
        names = CURRENT_FIELDS + ["cpu_s"]
        names += TRACKING_FIELDS if row["part"] == "tracking" else ["unlocked_points", "worst_drift_ui"]
        for name in names:
            try:
                row[name] = float(row[name])
            except ValueError:
                raise measure.MeasureError(f"{table}:{number}: {name} '{row[name]}' is not a number") from None
            if not math.isfinite(row[name]):
                raise measure.MeasureError(f"{table}:{number}: {name} is not finite")
    return rows


def finished(table):
    """Runs that stand in the results file with status ok."""
    if not Path(table).is_file():
        return set()
    return {(row["corner"], row["end"], row["seed"], row["part"]) for row in read_results(table)
            if row["status"] == "ok"}


def sweep(corners, seeds, jobs, parts=SWEEP_PARTS, nominal=True):
    """Runs of the sweep that have not finished yet, jobs at a time, each row appended to the
    results file as it finishes."""
    SWEEP_FOLDER.mkdir(parents=True, exist_ok=True)
    table = SWEEP_FOLDER / "results.csv"
    done = finished(table)
    tasks = [task for task in sweep_tasks(corners, seeds, parts, nominal)
             if (task[0], task[1], seed_label(task[2]), task[3]) not in done]
    print(f"{len(tasks)} runs to make, {len(done)} finished before", flush=True)
    failed = 0
    with open(table, "a", newline="") as handle, multiprocessing.Pool(jobs) as pool:
        writer = csv.DictWriter(handle, fieldnames=SWEEP_FIELDS, extrasaction="ignore")
        if handle.tell() == 0:
            writer.writeheader()
        for row in pool.imap_unordered(sweep_task, tasks):
            writer.writerow(row)
            handle.flush()
            print(", ".join(f"{key} {row.get(key, '')}" for key in SWEEP_FIELDS), flush=True)
            failed += row["status"] != "ok"
    print(summary(table))
    return failed


def sample_sigma(values):
    return float(np.std(values, ddof=1)) if len(values) >= 2 else None


def summary(table):
    """Markdown tables of the sweep: spread at each corner and end, then every seed's figures."""
    rows = read_results(table)
    finished_rows = {(row["corner"], row["end"], row["seed"], row["part"]): row for row in rows
                     if row["status"] == "ok"}
    heads = (["Corner", "End", "Seeds tracked"]
             + [f"Tracking band {band} mean, sigma (%)" for band in TRACKING_BANDS]
             + ["Margin to the ±11% range (sigmas)", "ibias sigma (%)", "Ring bias sigma n, p (%)",
                "Seeds locked", "Seeds unlocked", "Unlocked points", "Nominal unlocked",
                "CPU a tracking run, a lock run (s)"])
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for corner in SWEEP_CORNERS:
        for end in CONTROL_ENDS:
            group = {part: [row for key, row in sorted(finished_rows.items())
                            if key[:2] == (corner, end) and key[3] == part and key[2] != "nominal"]
                     for part in SWEEP_PARTS}
            nominal = {part: finished_rows.get((corner, end, "nominal", part)) for part in SWEEP_PARTS}
            if not any(group.values()) and not any(nominal.values()):
                continue
            tracked, locked = group["tracking"], group["lock"]
            cells = [corner, end, str(len(tracked))]
            margins = []
            for name in TRACKING_FIELDS:
                values = [100 * row[name] for row in tracked]
                sigma = sample_sigma(values)
                if sigma is None:
                    cells.append("")
                    continue
                centre = 100 * nominal["tracking"][name] if nominal["tracking"] else float(np.mean(values))
                cells.append(f"{np.mean(values):+.2f}, {sigma:.2f}")
                margins.append((LOCK_BUDGET * 100 - abs(centre)) / sigma)
            cells.append(f"{min(margins):.1f}" if margins else "")
            for names in (["ibias_ua"], ["ring_bias_n_ua", "ring_bias_p_ua"]):
                spreads = []
                for name in names:
                    values = [row[name] for row in tracked]
                    sigma = sample_sigma(values)
                    spreads.append(f"{100 * sigma / np.mean(values):.2f}" if sigma is not None else "")
                cells.append(", ".join(spreads) if any(spreads) else "")
            cells.append(str(len(locked)))
            cells += [str(sum(row["unlocked_points"] > 0 for row in locked)),
                      f"{sum(row['unlocked_points'] for row in locked):.0f}"] if locked else ["", ""]
            cells.append(f"{nominal['lock']['unlocked_points']:.0f}" if nominal["lock"] else "not run")
            times = []
            for part in SWEEP_PARTS:
                runs = [row["cpu_s"] for row in group[part] + [nominal[part]] if row]
                times.append(f"{np.mean(runs):.0f}" if runs else "")
            cells.append(", ".join(times))
            lines.append("| " + " | ".join(cells) + " |")
    failures = [row for row in rows if row["status"] != "ok"
                and (row["corner"], row["end"], row["seed"], row["part"]) not in finished_rows]
    failed = {(row["corner"], row["end"], row["seed"], row["part"]) for row in failures}
    lines += ["", seed_table(finished_rows, failed)]
    for row in failures:
        lines.append(f"\n{row['corner']} {row['end']} {row['seed']} {row['part']} {row['status']}")
    return "\n".join(lines)


def seed_table(finished_rows, failed=()):
    """One line a corner, end and seed: tracking, its margin to the ±11% range in points of the
    input, the bias currents of the tracking run, and the lock run's unlocked points where it ran."""
    heads = ["Corner", "End", "Seed", "Tracking at bands 0, 15, 31 (%)", "Margin (%)", "ibias (µA)",
             "Ring bias n, p (µA)", "Unlocked points", "Unlocked bands"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    keys = {key[:3] for key in finished_rows} | {key[:3] for key in failed}
    order = {corner: i for i, corner in enumerate(SWEEP_CORNERS)}
    sides = {end: i for i, end in enumerate(CONTROL_ENDS)}

    def place(key):
        corner, end, seed = key
        return order[corner], -1 if seed == "nominal" else int(seed.removeprefix("seed")), sides[end]

    for key in sorted(keys, key=place):
        tracking = finished_rows.get(key + ("tracking",))
        lock = finished_rows.get(key + ("lock",))
        cells = list(key)
        if tracking:
            values = [100 * tracking[name] for name in TRACKING_FIELDS]
            cells += [", ".join(f"{value:+.2f}" for value in values),
                      f"{100 * LOCK_BUDGET - max(abs(value) for value in values):.2f}",
                      f"{tracking['ibias_ua']:.2f}",
                      f"{tracking['ring_bias_n_ua']:.0f}, {tracking['ring_bias_p_ua']:.0f}"]
        else:
            cells += ["failed" if key + ("tracking",) in failed else "not run", "", "", ""]
        if lock:
            cells += [f"{lock['unlocked_points']:.0f}", lock["unlocked_bands"] or "none"]
        else:
            cells += ["failed" if key + ("lock",) in failed else "not run", ""]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def read_case(path):
    """Window and edge trains of a case file: 'window START STOP', 'oscillator T' and 'divider T'
    lines, with '#' comments."""
    window = None
    edges = {"oscillator": [], "divider": []}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "window" and len(words) == 3 and window is None:
                window = (float(words[1]), float(words[2]))
                continue
            if words[0] in edges and len(words) == 2:
                edges[words[0]].append(float(words[1]))
                continue
        except ValueError:
            pass
        raise measure.MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
    if window is None:
        raise measure.MeasureError(f"{path} has no window line")
    return window, np.array(edges["oscillator"]), np.array(edges["divider"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["known-case", "seeds", "summary"])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--parts", nargs="+", default=list(SWEEP_PARTS), help="seeds: tracking, lock or both")
    parser.add_argument("--without-nominal", action="store_true", help="seeds: leave out the nominal circuit")
    parser.add_argument("--cases", type=Path, default=spice.ROOT / "tests" / "cases", help="known case: folder of the case files")
    arguments = parser.parse_args()
    try:
        if arguments.command == "known-case":
            known_case(spice.ROOT / "build" / "known_case", arguments.cases)
        elif arguments.command == "seeds":
            failed = sweep(arguments.corners, arguments.seeds, arguments.jobs, arguments.parts,
                           not arguments.without_nominal)
            if failed:
                print(f"{failed} sweep runs failed", file=sys.stderr)
                return 1
        else:
            print(summary(SWEEP_FOLDER / "results.csv"))
    except (spice.SimulationError, measure.MeasureError, OSError, KeyError) as error:
        print(f"divider script failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
