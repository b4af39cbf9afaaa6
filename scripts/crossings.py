import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import run_deck
import spice
from corner import run_length

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "crossings"

PUMP_CODES = 16
CONTROL_ENDS = (0.30, 0.70)
TRACKING_BANDS = (0, 15, 31)
RANGE_BANDS = (0, 31)
RANGE_RATIOS = (0.30, 0.50, 0.70)
OUTBUF_FREQUENCY = 6e9

# each bias loop's sense drop against its ladder tap, which a loop whose forcing device runs out of
# headroom leaves by several per cent
REGULATION_WINDOW_PCT = 0.5
BIAS_LOOPS = ("vbn", "vbp", "pump")

# count_div2 clocked by the oscillator's own tap, at the slow bands where its held nodes wait longest
COUNT_TAP_BANDS = (16, 20, 24, 28, 31)
COUNT_TAP_WINDOW_PCT = 0.1
OUTBUF_WAVEFORM = "outbuf_out.txt"

# a second ngspice run is started only while the machine's one-minute load is below this
LOAD_LIMIT = 7.0
MOST_JOBS = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    rscale: float | None = None
    cscale: float | None = None


# passives not named take the locked corner of the same process
CROSSINGS = (
    Crossing("ss_cold", "ss", -40, 0.665),
    Crossing("ff_hot_low", "ff", 110, 0.665),
    Crossing("ff_hot", "ff", 110, 0.735),
    Crossing("ss_passives_low", "ss", 110, 0.665, rscale=0.85, cscale=0.90),
    Crossing("ff_passives_high", "ff", -40, 0.735, rscale=1.15, cscale=1.10),
)


@dataclass(frozen=True)
class Budget:
    low: float | None = None
    high: float | None = None
    strict: bool = False
    source: str = ""

    def holds(self, value):
        if self.low is not None and (value <= self.low if self.strict else value < self.low):
            return False
        if self.high is not None and (value >= self.high if self.strict else value > self.high):
            return False
        return True

    def text(self):
        word = ("above", "below") if self.strict else ("at least", "at most")
        if self.low is not None and self.low == self.high:
            return f"exactly {self.low:g}"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"{word[0]} {self.low:g}"
        return f"{word[1]} {self.high:g}"


@dataclass(frozen=True)
class Figure:
    block: str
    key: str
    label: str
    unit: str
    budget: Budget | None = None


@dataclass(frozen=True)
class Run:
    block: str
    name: str
    deck: str
    params: tuple = ()


@dataclass
class Outcome:
    deck: str
    log: str = ""
    cpu: float = 0.0
    error: str | None = None
    folder: Path | None = None


# tracking is about the designed free-running offset, zero while the range is symmetric
TRACKING_OFFSET_PCT = 0.0
TRACKING_WINDOW_PCT = 3.0

FIGURES = [
    Figure("vco", "band0_v70", "band 0 at 0.70 VDD", "GHz", Budget(low=6.3, source="range budget")),
    Figure("vco", "band0_v50", "band 0 at 0.50 VDD", "GHz", Budget(low=6.1, source="range budget")),
    Figure("vco", "band0_v30", "band 0 at 0.30 VDD", "GHz"),
    Figure("vco", "band31_v30", "band 31 at 0.30 VDD", "GHz", Budget(high=3.8, source="range budget")),
    Figure("vco", "band31_v50", "band 31 at 0.50 VDD", "GHz", Budget(high=3.9, source="range budget")),
    Figure("vco", "band31_v70", "band 31 at 0.70 VDD", "GHz"),
]
FIGURES += [
    Figure("ilfd", f"tracking_b{band}_v{round(ratio * 100)}",
           f"tracking, band {band} at {ratio:.2f} VDD", "%",
           Budget(low=TRACKING_OFFSET_PCT - TRACKING_WINDOW_PCT, high=TRACKING_OFFSET_PCT + TRACKING_WINDOW_PCT,
                  source="row ilfd_tracking"))
    for band in TRACKING_BANDS for ratio in CONTROL_ENDS
]
FIGURES += [
    Figure("bias", "settling", "vbn and vbp error 100 ns after en", "%", Budget(high=0.1, source="row bias_settling")),
    Figure("bias", "ibias", "pump reference current", "µA"),
    Figure("bias", "regulation", "worst loop, sense drop against its ladder tap at the end", "%",
           Budget(low=-REGULATION_WINDOW_PCT, high=REGULATION_WINDOW_PCT, source="regulation check")),
    Figure("bias", "vbn_headroom", "vbn forcing device, source to drain at the end", "mV"),
    Figure("pump", "span", "code 15 over code 0", "ratio", Budget(low=8.5, high=12, source="row pump_span")),
    Figure("pump", "step_min", "least step", "%", Budget(low=12, source="row pump_step_low")),
    Figure("pump", "step_max", "largest step", "%", Budget(high=22, source="row pump_step_high")),
    Figure("pump", "table", "worst code against the tt table", "%", Budget(low=-3, high=3, source="pump budget")),
    Figure("pump", "mismatch", "worst up and down mismatch at 0.50 VDD", "%", Budget(low=-5, high=5, source="pump budget")),
    Figure("count_div2", "fmax", "highest input divided", "GHz"),
    Figure("count_div2", "margin", "highest input over highest f_osc", "ratio", Budget(low=1.2, source="divider budget")),
    Figure("count_div2", "pause", "fewest output edges after a pause", "edges", Budget(low=2, high=2, source="bench pass rule")),
    Figure("count_div2", "tap_division",
           "fcnt from the tap, worst 2·f_fcnt/f_osc − 1, five bands from 16 to 31 at 0.30 and 0.70 VDD", "%",
           Budget(low=-COUNT_TAP_WINDOW_PCT, high=COUNT_TAP_WINDOW_PCT, source="counter check")),
    Figure("divider", "fmax", "highest input divided, every ratio", "GHz"),
    Figure("divider", "margin", "highest input over highest f_osc/2", "ratio", Budget(low=1.2, source="divider budget")),
    Figure("divider", "first_edge", "first edge from .ic, ratio 4 at 3 GHz", "cycles", Budget(low=12, high=13, source="bench pass rule")),
    Figure("divider", "rise", "fdiv rise, 10% to 90%", "ps", Budget(high=20, source="dividers note")),
    Figure("divider", "fall", "fdiv fall, 90% to 10%", "ps", Budget(high=20, source="dividers note")),
    Figure("pfd", "up_pulse", "up reset pulse at zero skew", "ps", Budget(low=40, high=100, source="pfd budget")),
    Figure("pfd", "dn_pulse", "dn reset pulse at zero skew", "ps", Budget(low=40, high=100, source="pfd budget")),
    Figure("pfd", "charge_late", "charge, fb 100 ps late", "fC", Budget(low=0, strict=True, source="sign check")),
    Figure("pfd", "charge_early", "charge, fb 100 ps early", "fC", Budget(high=0, strict=True, source="sign check")),
    Figure("outbuf", "swing", "swing into 20 fF at 6 GHz", "% of VDD", Budget(low=90, source="crossing check")),
    Figure("outbuf", "duty", "duty cycle into 20 fF at 6 GHz", "%", Budget(low=45, high=55, source="crossing check")),
    Figure("outbuf", "rise", "rise, 10% to 90%", "ps"),
    Figure("outbuf", "fall", "fall, 90% to 10%", "ps"),
]
BUDGETS = {(figure.block, figure.key): figure.budget for figure in FIGURES}
BLOCKS = ("vco", "ilfd", "bias", "pump", "count_div2", "divider", "pfd", "outbuf")


def header(crossing, pdk_root, limits=run_deck.LIMITS):
    """The corner header of one crossing: the locked corner of its process with temperature,
    supply and passives replaced, wire load and mismatch sigma kept."""
    corners = [corner for corner in tomllib.loads(Path(limits).read_text())["corner"]
               if corner["process"] == crossing.process]
    if len(corners) != 1 or crossing.process not in run_deck.MODELS:
        raise spice.SimulationError(f"no single locked corner of process {crossing.process} in {limits}")
    params = dict(corners[0]["params"])
    for name in ("cwire", "sigvt", "rscale", "cscale"):
        if name not in params:
            raise spice.SimulationError(f"the locked corner {corners[0]['name']} has no {name}")
    if crossing.rscale is not None:
        params["rscale"] = crossing.rscale
    if crossing.cscale is not None:
        params["cscale"] = crossing.cscale
    lines = [f"* {crossing.name}",
             f".include {pdk_root}/asap7/models/ngspice/{run_deck.MODELS[crossing.process]}",
             ".option seed=1", f".temp {crossing.temp}", f".param vdd={crossing.vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def ratio_name(ratio):
    return f"v{round(ratio * 100)}"


def runs(blocks):
    """The deck runs that the chosen blocks need, each once."""
    chosen = []
    if "vco" in blocks:
        for band in RANGE_BANDS:
            for ratio in RANGE_RATIOS:
                chosen.append(Run("vco", f"vco_b{band}_{ratio_name(ratio)}", "vco_band.sp",
                                  (("band", band), ("vctrl_ratio", ratio), ("tstop", run_length(band, 2.5, 0.1)))))
    elif "count_div2" in blocks or "divider" in blocks:
        chosen.append(Run("vco", "vco_b0_v70", "vco_band.sp",
                          (("band", 0), ("vctrl_ratio", 0.70), ("tstop", run_length(0, 2.5, 0.1)))))
    if "ilfd" in blocks:
        for band in TRACKING_BANDS:
            for ratio in CONTROL_ENDS:
                chosen.append(Run("ilfd", f"ilfd_b{band}_{ratio_name(ratio)}", "ilfd_tracking.sp",
                                  (("band", band), ("vctrl_ratio", ratio), ("tstop", run_length(band, 6.0, 0.15)))))
    if "bias" in blocks:
        chosen.append(Run("bias", "bias_settling", "bias_settling.sp"))
    if "pump" in blocks:
        chosen += [Run("pump", f"pump_{code}", "pump_code.sp", (("icp", code),)) for code in range(PUMP_CODES)]
    if "count_div2" in blocks:
        chosen.append(Run("count_div2", "count_div2", "count_div2.sp"))
        for band in COUNT_TAP_BANDS:
            for ratio in CONTROL_ENDS:
                chosen.append(Run("count_div2", f"count_tap_b{band}_{ratio_name(ratio)}", "count_tap.sp",
                                  (("band", band), ("vctrl_ratio", ratio))))
    if "divider" in blocks:
        chosen.append(Run("divider", "divider", "divider.sp"))
    if "pfd" in blocks:
        chosen.append(Run("pfd", "pfd", "pfd.sp"))
    if "outbuf" in blocks:
        chosen.append(Run("outbuf", "outbuf", "outbuf.sp", (("fin", OUTBUF_FREQUENCY),)))
    return chosen


def deck_text(run, folder):
    text = spice.render(BENCHES / run.deck, dict(run.params), folder / "header.spice", folder / "cells.spice")

    # the outbuf deck measures edges only, so its output is also written for the swing and duty cycle
    if run.block == "outbuf":
        if text.count("\n.endc") != 1:
            raise spice.SimulationError(f"{run.deck} has no single .endc to add the waveform before")
        text = text.replace("\n.endc", f"\nwrdata {OUTBUF_WAVEFORM} v(out)\n.endc")
    return text


class Sweep:
    """Runs ngspice decks, one folder a run, at most jobs at a time, and keeps each run's CPU time."""

    def __init__(self, jobs=1, load=os.getloadavg):
        if not 1 <= jobs <= MOST_JOBS:
            raise ValueError(f"jobs must be 1 to {MOST_JOBS}, got {jobs}")
        self.jobs = jobs
        self.load = load

    def start(self, crossing, run, pdk_root, cells):
        folder = BUILD / crossing.name / run.name
        spice.prepare(folder)
        (folder / OUTBUF_WAVEFORM).unlink(missing_ok=True)
        (folder / "header.spice").write_text(header(crossing, pdk_root))
        (folder / "cells.spice").write_text(cells)
        deck = folder / f"{Path(run.deck).stem}.sp"
        deck.write_text(deck_text(run, folder))
        log = (folder / f"{deck.stem}.log").open("w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        return process, log, folder

    def run(self, tasks, pdk_root, cells, progress=print):
        """tasks holds (crossing, run) pairs; returns {(crossing name, run name): Outcome}."""
        if not shutil.which("ngspice"):
            raise spice.SimulationError("ngspice is not on PATH")
        pending = list(tasks)
        running = {}
        results = {}
        while pending or running:
            room = not running or (len(running) < self.jobs and self.load()[0] < LOAD_LIMIT)
            if pending and room:
                crossing, run = pending.pop(0)
                try:
                    process, log, folder = self.start(crossing, run, pdk_root, cells)
                except (spice.SimulationError, OSError, ValueError) as error:
                    results[(crossing.name, run.name)] = Outcome(run.deck, error=str(error))
                    continue
                running[process.pid] = (crossing, run, process, log, folder)
                continue

            # wait4 rather than Popen.wait, because it also gives the run's own CPU time
            for pid in list(running):
                done, status, usage = os.wait4(pid, os.WNOHANG)
                if done == 0:
                    continue
                crossing, run, process, log, folder = running.pop(pid)
                process.returncode = os.waitstatus_to_exitcode(status)
                log.close()
                outcome = Outcome(run.deck, log=Path(log.name).read_text(errors="replace"),
                                  cpu=usage.ru_utime + usage.ru_stime, folder=folder)
                line = measure.log_error(outcome.log)
                if process.returncode != 0:
                    outcome.error = f"ngspice exited {process.returncode}"
                elif line:
                    outcome.error = f"ngspice reported '{line}'"
                results[(crossing.name, run.name)] = outcome
                state = f"failed, {outcome.error}" if outcome.error else "done"
                progress(f"{crossing.name} {run.name}: {state}, {outcome.cpu:.1f} s CPU", flush=True)
            time.sleep(0.5)
        return results


def skew_measures(log, names, skews):
    """Measures of a deck that runs once for each skew and echoes 'skew S' after each run.
    The lines of each run come before its echo; a run after the last echo is ignored."""
    segments = {}
    start = 0
    lines = log.splitlines()
    for index, line in enumerate(lines):
        match = re.fullmatch(r"skew\s+(\S+)", line.strip())
        if match:
            if match.group(1) in segments:
                raise measure.MeasureError(f"skew {match.group(1)} echoed twice")
            segments[match.group(1)] = "\n".join(lines[start:index])
            start = index + 1
    missing = [skew for skew in skews if skew not in segments]
    if missing:
        raise measure.MeasureError(f"no run for skew {', '.join(missing)}")
    return {skew: measure.read_measures(segments[skew], names) for skew in skews}


def duty_and_swing(t, v, vdd, t_start, t_stop):
    """Duty cycle at half supply and swing over the window, both in percent, from whole periods."""
    time_points, value = measure._waveform(t, v)
    vdd = measure._scalar("vdd", vdd, positive=True)
    start, stop = measure._window_inside(time_points, t_start, t_stop)
    rises = measure.crossings(time_points, value, 0.5 * vdd, "rise")
    falls = measure.crossings(time_points, value, 0.5 * vdd, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising crossings in the window, needs 3")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < last)]
        if between.size != 1:
            raise measure.MeasureError(f"{between.size} falling crossings in the period from {first:g} s")
        high += between[0] - first
    inside = value[(time_points >= rises[0]) & (time_points <= rises[-1])]
    duty = 100 * high / (rises[-1] - rises[0])
    swing = 100 * (inside.max() - inside.min()) / vdd
    return duty, swing


def pump_figures(currents, table):
    """Span, steps, table error and mismatch from (up, down) pairs of codes 0 to 15. table holds
    the tt currents of the same codes, whose ratios to code 0 bring-up writes."""
    current = np.asarray(currents, dtype=float)
    reference = np.asarray(table, dtype=float)
    if current.shape != (PUMP_CODES, 2) or reference.shape != (PUMP_CODES,):
        raise measure.MeasureError(f"pump currents {current.shape} and table {reference.shape} "
                                   f"are not {PUMP_CODES} codes")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(reference))):
        raise measure.MeasureError("pump currents must be finite")
    if np.any(current <= 0) or np.any(reference <= 0):
        raise measure.MeasureError("pump currents must be positive")
    mean = current.mean(axis=1)
    span, step_min, step_max = measure.pump_steps(mean)
    relative = mean / mean[0]
    entry = reference / reference[0]
    table_error = measure.worst(100 * (relative / entry - 1), "magnitude")
    mismatch = measure.worst(100 * (current[:, 0] - current[:, 1]) / mean, "magnitude")
    return {"span": span, "step_min": step_min, "step_max": step_max, "table": table_error,
            "mismatch": mismatch}


def highest_oscillator(values):
    """Highest f_osc in Hz over the oscillator figures of a crossing, given in GHz. Band 0 at
    0.70 VDD must be among them, because it is the fastest point of a working ring."""
    if "band0_v70" not in values:
        raise measure.MeasureError("no f_osc of band 0 at 0.70 VDD at this crossing")
    return measure.worst(list(values.values()), "max") * 1e9


def read_block(block, logs, crossing, pump_table=None, oscillator=None):
    """Figures of one block at one crossing, from the logs of its runs keyed by run name.
    oscillator is the crossing's highest f_osc in Hz, which the dividers need."""
    if block == "vco":
        return {f"band{band}_{ratio_name(ratio)}":
                measure.read_measures(logs[f"vco_b{band}_{ratio_name(ratio)}"], ["f_osc"])["f_osc"] / 1e9
                for band in RANGE_BANDS for ratio in RANGE_RATIOS
                if f"vco_b{band}_{ratio_name(ratio)}" in logs}
    if block == "ilfd":
        values = {}
        for band in TRACKING_BANDS:
            for ratio in CONTROL_ENDS:
                found = measure.read_measures(logs[f"ilfd_b{band}_{ratio_name(ratio)}"], ["f_osc", "f_ilfd"])
                values[f"tracking_b{band}_v{round(ratio * 100)}"] = \
                    100 * measure.tracking(found["f_ilfd"], found["f_osc"])
        return values
    if block == "bias":
        names = ["settling_vbn_pct", "settling_vbp_pct", "ibias_ua", "vbn_headroom_mv"]
        names += [f"{loop}_regulation_pct" for loop in BIAS_LOOPS]
        found = measure.read_measures(logs["bias_settling"], names)
        return {"settling": max(found["settling_vbn_pct"], found["settling_vbp_pct"]), "ibias": found["ibias_ua"],
                "regulation": measure.worst([found[f"{loop}_regulation_pct"] for loop in BIAS_LOOPS], "magnitude"),
                "vbn_headroom": found["vbn_headroom_mv"]}
    if block == "pump":
        if pump_table is None:
            raise measure.MeasureError("no tt pump table to compare with")
        currents = [[measure.read_measures(logs[f"pump_{code}"], ["i_up", "i_down"])[name]
                     for name in ("i_up", "i_down")] for code in range(PUMP_CODES)]
        return pump_figures(currents, pump_table)
    if block == "count_div2":
        found = measure.read_measures(logs["count_div2"], ["fmax", "rises_after_high", "rises_after_low"])
        pairs = []
        for band in COUNT_TAP_BANDS:
            for ratio in CONTROL_ENDS:
                tap = measure.read_measures(logs[f"count_tap_b{band}_{ratio_name(ratio)}"], ["f_count", "f_osc"])
                pairs.append((tap["f_count"], tap["f_osc"]))
        return {"fmax": found["fmax"] / 1e9, "margin": found["fmax"] / oscillator,
                "pause": min(found["rises_after_high"], found["rises_after_low"]),
                "tap_division": 100 * measure.worst_tracking(pairs)}
    if block == "divider":
        found = measure.read_measures(logs["divider"], ["fmax", "first_edge_cycles", "fdiv_rise", "fdiv_fall"])
        return {"fmax": found["fmax"] / 1e9, "margin": found["fmax"] / (oscillator / 2),
                "first_edge": found["first_edge_cycles"], "rise": found["fdiv_rise"] * 1e12,
                "fall": found["fdiv_fall"] * 1e12}
    if block == "pfd":
        found = skew_measures(logs["pfd"], ["up_width", "dn_width", "charge"], ["0", "100p", "-100p"])
        return {"up_pulse": found["0"]["up_width"] * 1e12, "dn_pulse": found["0"]["dn_width"] * 1e12,
                "charge_late": found["100p"]["charge"] * 1e15, "charge_early": found["-100p"]["charge"] * 1e15}
    if block == "outbuf":
        found = measure.read_measures(logs["outbuf"], ["rise_time", "fall_time"])
        values = {"rise": found["rise_time"] * 1e12, "fall": found["fall_time"] * 1e12}
        waveform = logs.get("outbuf_waveform")
        if waveform is None:
            raise measure.MeasureError("no outbuf waveform")
        t, v = measure.read_wrdata(waveform, ["v(out)"])["v(out)"]
        duty, swing = duty_and_swing(t, v, crossing.vdd, 10 / OUTBUF_FREQUENCY, 16 / OUTBUF_FREQUENCY)
        values.update(duty=duty, swing=swing)
        return values
    raise measure.MeasureError(f"unknown block {block}")


@dataclass
class Cell:
    value: float | None = None
    problem: str | None = None

    def met(self, budget):
        return self.value is not None and (budget is None or budget.holds(self.value))


def evaluate(blocks, crossings, outcomes, pump_table):
    """{(crossing name, block, figure key): Cell} for every figure of the chosen blocks."""
    order = [block for block in BLOCKS if block in blocks]
    if "vco" not in order and ("count_div2" in order or "divider" in order):
        order.insert(0, "vco")
    cells = {}
    for crossing in crossings:
        logs = {block: {} for block in order}
        failed = {block: [] for block in order}
        for run in runs(blocks):
            outcome = outcomes.get((crossing.name, run.name))
            if outcome is None or outcome.error:
                failed[run.block].append(f"{run.name} {outcome.error if outcome else 'not run'}")
                continue
            logs[run.block][run.name] = outcome.log
            if run.block == "outbuf":
                logs[run.block]["outbuf_waveform"] = outcome.folder / OUTBUF_WAVEFORM

        values = {}
        for block in order:
            try:
                if failed[block] and block != "vco":
                    raise measure.MeasureError("; ".join(failed[block]))
                oscillator = None
                if block in ("count_div2", "divider"):
                    if isinstance(values.get("vco"), Exception):
                        raise measure.MeasureError(f"no f_osc to set the need, {values['vco']}")
                    oscillator = highest_oscillator(values["vco"])
                values[block] = read_block(block, logs[block], crossing, pump_table, oscillator)
            except (measure.MeasureError, KeyError, OSError) as error:
                values[block] = error

        for figure in FIGURES:
            if figure.block not in blocks:
                continue
            found = values[figure.block]
            if isinstance(found, Exception):
                cell = Cell(problem=str(found) or type(found).__name__)
            elif figure.key not in found:
                cell = Cell(problem="; ".join(failed[figure.block]) or f"no {figure.key}")
            else:
                cell = Cell(value=float(found[figure.key]))
            cells[(crossing.name, figure.block, figure.key)] = cell
    return cells


def number(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.3g}" if abs(value) >= 1 else f"{value:.3f}" if abs(value) >= 0.001 else f"{value:.2g}"


def table(blocks, crossings, cells):
    """Markdown table of every figure against its budget at each crossing, and the problems."""
    head = "| Block | Figure | Unit | Budget | Source | " + " | ".join(c.name for c in crossings) + " |"
    lines = [head, "|" + "---|" * (5 + len(crossings))]
    problems = []
    for figure in FIGURES:
        if figure.block not in blocks:
            continue
        budget = figure.budget.text() if figure.budget else "none"
        source = figure.budget.source if figure.budget else "printed"
        row = [figure.block, figure.label, figure.unit, budget, source]
        for crossing in crossings:
            cell = cells[(crossing.name, figure.block, figure.key)]
            if cell.value is None:
                row.append("failed")
                problems.append(f"{crossing.name}, {figure.block} {figure.label}: {cell.problem}")
            elif cell.met(figure.budget):
                row.append(number(cell.value))
            else:
                row.append(f"**{number(cell.value)} miss**")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n", problems


def cpu_table(crossings, outcomes):
    """CPU seconds of ngspice for each deck at each crossing, summed over its runs."""
    decks = sorted({outcome.deck for outcome in outcomes.values()})
    lines = ["| Deck | " + " | ".join(c.name for c in crossings) + " |", "|" + "---|" * (1 + len(crossings))]
    for deck in decks:
        spent = [sum(outcome.cpu for (name, _), outcome in outcomes.items()
                     if name == crossing.name and outcome.deck == deck) for crossing in crossings]
        lines.append(f"| {deck} | " + " | ".join(f"{value:.0f}" for value in spent) + " |")
    return "\n".join(lines) + "\n"


def circuit_version():
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--abbrev=10", "--", "circuits", "benches"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuits", "benches"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise spice.SimulationError(f"cannot read the git commit: {error}")
    return commit + (" with uncommitted circuit or bench changes" if changed else "")


def tt_pump_table(sweep, pdk_root, cells):
    nominal = Crossing("tt_reference", "tt", 25, 0.7)
    tasks = [(nominal, run) for run in runs(("pump",))]
    outcomes = sweep.run(tasks, pdk_root, cells)
    currents = []
    for code in range(PUMP_CODES):
        outcome = outcomes[(nominal.name, f"pump_{code}")]
        if outcome.error:
            raise measure.MeasureError(f"tt pump code {code}: {outcome.error}")
        found = measure.read_measures(outcome.log, ["i_up", "i_down"])
        currents.append((found["i_up"] + found["i_down"]) / 2)
    return np.array(currents), sum(outcome.cpu for outcome in outcomes.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="run each block's shortest deck at the crossings of the ranges")
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="comma-separated, from " + ", ".join(BLOCKS))
    parser.add_argument("--crossings", default=",".join(c.name for c in CROSSINGS))
    parser.add_argument("--jobs", type=int, default=1, help=f"ngspice runs at once, at most {MOST_JOBS}")
    parser.add_argument("--markdown", default=str(BUILD / "crossings.md"))
    arguments = parser.parse_args(argv)

    blocks = [name for name in arguments.blocks.split(",") if name]
    unknown = [name for name in blocks if name not in BLOCKS]
    known = {crossing.name: crossing for crossing in CROSSINGS}
    chosen = [known.get(name) for name in arguments.crossings.split(",") if name]
    if unknown or not blocks or None in chosen or not chosen:
        print(f"unknown or empty blocks or crossings: {arguments.blocks}; {arguments.crossings}", file=sys.stderr)
        return 1
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1

    try:
        sweep = Sweep(arguments.jobs)
        version = circuit_version()
        cells_text = run_deck.leaves()
        pump_table, reference_cpu = (tt_pump_table(sweep, pdk_root, cells_text) if "pump" in blocks
                                     else (None, 0.0))
        tasks = [(crossing, run) for crossing in chosen for run in runs(blocks)]
        outcomes = sweep.run(tasks, pdk_root, cells_text)
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1

    cells = evaluate(blocks, chosen, outcomes, pump_table)
    text, problems = table(blocks, chosen, cells)
    total = sum(outcome.cpu for outcome in outcomes.values()) + reference_cpu
    report = [f"Circuits and benches as last changed in commit {version}.", "", text]
    if problems:
        report += ["Figures that could not be read:", ""] + [f"- {problem}" for problem in problems] + [""]
    report += ["CPU seconds of ngspice by deck:", "", cpu_table(chosen, outcomes),
               f"The tt pump table took {reference_cpu:.0f} s and the whole sweep {total:.0f} s of CPU.", ""]
    output = "\n".join(report)
    print(output)
    Path(arguments.markdown).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.markdown).write_text(output)

    if problems:
        return 1
    return 0 if all(cell.met(BUDGETS[key[1:]]) for key, cell in cells.items()) else 2


if __name__ == "__main__":
    sys.exit(main())
