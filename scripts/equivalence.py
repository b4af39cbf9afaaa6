import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import bias_seeds
import measure
import run_deck
import spice
import tracking_seeds

ROOT = spice.ROOT
TRACKING_DECK = ROOT / "benches" / "ilfd_tracking.sp"
BIAS_DECK = ROOT / "benches" / "bias_mismatch.sp"
FOLDER = ROOT / "build" / "equivalence"
RECORD = ROOT / "doc" / "equivalence.md"

SEEDS = range(1, 17)
CORNERS = ("tt", "ff")
COPIES = ("expanded", "lumped")
NOMINAL = 0
BAND = 15
CONTROL_RATIOS = (0.30, 0.70)
WORKERS = 3

# One stop time and step serve both corners and ends. In the slowest case, tt at 0.30 vdd, the
# deck's last divider edge comes at 3.5 ns, so 4.5 ns leaves a quarter for mismatch. The fastest,
# ff at 0.70 vdd, runs at 5.98 GHz, and 0.8 ps gives it the sign-off's 200 steps a cycle.
TRACKING_STOP = "4.5n"
TRACKING_STEP = "0.8p"

QUARTER_SIGMA = 0.25
SIGMA_APART_LIMIT = 0.10

TRACKING_FIGURES = tuple(f"tracking_v{round(100 * ratio)}" for ratio in CONTROL_RATIOS)
FIGURES = TRACKING_FIGURES + bias_seeds.FIGURES

SINGLE_OFFSET = "{mismatch*agauss(0,sigvt,1)}"
GROUP_OFFSET = re.compile(r"\{mismatch\*agauss\(0,sigvt,1\)/sqrt\((\w+)\)\}")
OFFSET_WORD = re.compile(r"(?<=\s)delvtrand=(\S+)", re.IGNORECASE)
FINS_WORD = re.compile(r"(?<=\s)nfin=(\S+)", re.IGNORECASE)
PRODUCT = re.compile(r"[\w.]+(\*[\w.]+)*")
UNITS_SUFFIX = "_units"


class NetlistError(ValueError):
    """A netlist that the expander cannot read or that breaks the multiplier rule's form."""


@dataclass
class Subcircuit:
    name: str
    header: str
    params: dict
    body: list


@dataclass
class Device:
    path: str
    count: int
    unit_fins: str


def logical_lines(text):
    """The lines of a netlist with every '+' continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] = lines[-1].rstrip() + " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_params(tokens):
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            name, _, value = token.partition("=")
            if not name or not value:
                raise NetlistError(f"cannot read parameter '{token}'")
            params[name.lower()] = value
        else:
            positional.append(token)
    return positional, params


def parse(text):
    """Subcircuits by lower-case name and the top-level lines of a deck, whose first line is its title."""
    lines = logical_lines(text)
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"cannot read '{line}'")
            _, params = split_params(words[2:])
            current = Subcircuit(words[1].lower(), line, params, [])
            if current.name in subcircuits:
                raise NetlistError(f"subcircuit {current.name} is defined twice")
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("'.ends' with no subcircuit open")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no '.ends'")
    return subcircuits, top


def unit_count(name, value):
    try:
        number = float(value)
    except ValueError:
        raise NetlistError(f"units parameter {name}={value} is not a number") from None
    if not math.isfinite(number) or number < 1 or not number.is_integer():
        raise NetlistError(f"units parameter {name}={value} is not a whole number of devices")
    return int(number)


def classify(line, params, path):
    """The Device of a line carrying delvtrand, single or a group under the multiplier rule,
    or None for a line without one."""
    offset = OFFSET_WORD.search(line)
    if offset is None:
        if "agauss" in line.lower():
            raise NetlistError(f"{path}: agauss outside delvtrand in '{line}'")
        return None
    fins = FINS_WORD.search(line)
    if fins is None:
        raise NetlistError(f"{path}: no nfin in '{line}'")
    expression = fins.group(1)
    if offset.group(1) == SINGLE_OFFSET:
        if UNITS_SUFFIX in expression.lower():
            raise NetlistError(f"{path}: fins {expression} of a group with the offset of one device")
        return Device(path, 1, expression)

    group = GROUP_OFFSET.fullmatch(offset.group(1))
    if group is None:
        raise NetlistError(f"{path}: cannot read delvtrand={offset.group(1)}")
    units = group.group(1).lower()
    if not units.endswith(UNITS_SUFFIX):
        raise NetlistError(f"{path}: the offset's sigma takes {units}, which is not a units parameter")
    lowered = expression.lower()
    if lowered == "{" + units + "}":
        unit_fins = "1"
    elif lowered.startswith("{") and lowered.endswith("*" + units + "}"):
        factor = expression[1:-len(units) - 2]
        if not PRODUCT.fullmatch(factor) or units in factor.lower().split("*"):
            raise NetlistError(f"{path}: fins {expression} are not a product with {units}")
        unit_fins = "{" + factor + "}"
    else:
        raise NetlistError(f"{path}: fins {expression} do not end in {units}, the units of the offset")
    if units not in params:
        raise NetlistError(f"{path}: units parameter {units} is not a parameter of the subcircuit")
    return Device(path, unit_count(units, params[units]), unit_fins)


def replace_word(line, pattern, value):
    match = pattern.search(line)
    name = match.group(0).split("=")[0]
    return line[:match.start()] + f"{name}={value}" + line[match.end():]


def number(value):
    return f"{value:.6e}"


class Design:
    """One deck elaborated down to its devices, every instance of a subcircuit a copy of its own,
    so that each device has one path and takes offsets that no other instance shares."""

    def __init__(self, text):
        self.subcircuits, top = parse(text)
        self.devices = {}
        self.blocks = []
        self.top = self._elaborate(top, {}, "", top_level=True)

    def _elaborate(self, lines, params, path, top_level=False):
        entries = []
        in_control = False
        for index, line in enumerate(lines):
            words = line.split()
            keyword = words[0].lower() if words else ""
            if top_level and index == 0:
                entries.append(("text", line))
                continue
            if keyword == ".control":
                in_control = True
            if in_control or not words or keyword.startswith(("*", ".")):
                entries.append(("text", line))
                if keyword == ".endc":
                    in_control = False
                continue
            if keyword.startswith("x"):
                entries.append(("text", self._instance(words, path)))
                continue
            device = classify(line, params, f"{path}{keyword}")
            if device is None:
                entries.append(("text", line))
                continue
            if device.path in self.devices:
                raise NetlistError(f"device {device.path} appears twice")
            self.devices[device.path] = device.count
            entries.append(("device", line, device))
        return entries

    def _instance(self, words, path):
        positional, overrides = split_params(words[1:])
        if not positional:
            raise NetlistError(f"cannot read instance '{' '.join(words)}'")
        name = positional[-1].lower()
        if name not in self.subcircuits:
            raise NetlistError(f"{path}{words[0].lower()}: no subcircuit {name}")
        subcircuit = self.subcircuits[name]
        unknown = set(overrides) - set(subcircuit.params)
        if unknown:
            raise NetlistError(f"{path}{words[0].lower()}: {name} has no parameter {', '.join(sorted(unknown))}")
        instance_path = f"{path}{words[0].lower()}."
        unique = f"{name}_{instance_path[:-1].replace('.', '_')}"
        if unique in self.subcircuits or any(block[0] == unique for block in self.blocks):
            raise NetlistError(f"the copy name {unique} is taken")
        params = dict(subcircuit.params, **overrides)
        self.blocks.append((unique, subcircuit, self._elaborate(subcircuit.body, params, instance_path)))
        return " ".join([words[0]] + positional[:-1] + [unique] + [f"{key}={value}" for key, value in overrides.items()])

    def write(self, copy, offsets):
        """The deck with every offset a number: 'expanded' writes a group as its n devices with their
        own offsets, 'lumped' as one device of the summed fins with their mean."""
        if copy not in COPIES:
            raise NetlistError(f"no copy {copy!r}")
        title, *top = self._lines(self.top, copy, offsets)

        # the copies go first, because ngspice reads nothing after the deck's .end
        lines = [title]
        for unique, subcircuit, entries in self.blocks:
            header = subcircuit.header.split()
            lines.append(" ".join([header[0], unique] + header[2:]))
            lines += self._lines(entries, copy, offsets)
            lines.append(".ends")
        lines += top
        text = "\n".join(lines) + "\n"
        if "agauss" in text.lower():
            raise NetlistError("agauss is left in the written deck")
        return text

    @staticmethod
    def _lines(entries, copy, offsets):
        lines = []
        for entry in entries:
            if entry[0] == "text":
                lines.append(entry[1])
                continue
            _, line, device = entry
            values = offsets[device.path]
            if len(values) != device.count:
                raise NetlistError(f"{device.path} takes {device.count} offsets, got {len(values)}")
            if copy == "lumped" or device.count == 1:
                lines.append(replace_word(line, OFFSET_WORD, number(float(np.mean(values)))))
                continue
            name, rest = line.split(None, 1)
            unit = replace_word(" " + rest, FINS_WORD, device.unit_fins)
            lines += [replace_word(f"{name}_{index}{unit}", OFFSET_WORD, number(value))
                      for index, value in enumerate(values, 1)]
        return lines


def draw_offsets(seed, devices, sigma):
    """Every device's offsets from one generator seeded with the seed, drawn in the order of the
    sorted device paths, so that a device keeps its offsets in every deck that holds it."""
    generator = np.random.default_rng(seed)
    return {path: generator.normal(0.0, sigma, devices[path]) for path in sorted(devices)}


def merge_devices(designs):
    devices = {}
    for design in designs:
        for path, count in design.devices.items():
            if devices.setdefault(path, count) != count:
                raise NetlistError(f"{path} has {devices[path]} units in one deck and {count} in another")
    return devices


def inline(text, keep):
    """The deck with every .include but the corner header replaced by the file it names."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] != str(keep):
            lines.append(Path(words[1]).read_text())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def sigvt(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(run_deck.LIMITS.read_text())["corner"]}
    try:
        return float(corners[corner]["params"]["sigvt"])
    except KeyError:
        raise NetlistError(f"no sigvt for corner {corner} in {run_deck.LIMITS}") from None


def tracking_figure(log):
    values = measure.read_measures(log, ["f_osc", "f_ilfd"])
    return 100 * measure.tracking(values["f_ilfd"], values["f_osc"])


def bias_figures(log):
    return {name: 1e6 * value for name, value in measure.read_measures(log, bias_seeds.FIGURES).items()}


def sigmas_apart(first, second):
    """How far the larger of two sigmas lies above the smaller, as a fraction of the smaller."""
    low, high = sorted((measure._scalar("sigma", first, True), measure._scalar("sigma", second, True)))
    return high / low - 1


def within_quarter(difference, sigma):
    return abs(measure._scalar("difference", difference)) < QUARTER_SIGMA * measure._scalar("sigma", sigma, True)


@dataclass
class Comparison:
    sigma_expanded: float
    sigma_lumped: float
    apart: float
    differences: dict
    seed_passes: dict
    missing: list

    @property
    def worst_ratio(self):
        return max(abs(value) for value in self.differences.values()) / self.sigma_expanded

    @property
    def mean_ratio(self):
        return float(np.mean(list(self.differences.values()))) / self.sigma_expanded

    @property
    def passed(self):
        return not self.missing and all(self.seed_passes.values()) and self.apart <= SIGMA_APART_LIMIT


def compare(expanded, lumped, seeds=None):
    """One figure's two copies over the seeds that both hold: each seed's difference against a quarter
    of the expanded copy's sigma, and the two sigmas against each other. A seed of seeds (by default
    every seed of either copy) that one copy lacks fails the figure."""
    seeds = sorted(set(expanded) | set(lumped)) if seeds is None else sorted(seeds)
    common = [seed for seed in seeds if seed in expanded and seed in lumped]
    missing = [seed for seed in seeds if seed not in common]
    _, sigma_expanded, _, _ = tracking_seeds.spread([expanded[seed] for seed in common])
    _, sigma_lumped, _, _ = tracking_seeds.spread([lumped[seed] for seed in common])
    if sigma_expanded <= 0 or sigma_lumped <= 0:
        raise measure.MeasureError("a copy shows no spread over the seeds")
    differences = {seed: lumped[seed] - expanded[seed] for seed in common}
    passes = {seed: within_quarter(differences[seed], sigma_expanded) for seed in common}
    return Comparison(sigma_expanded, sigma_lumped, sigmas_apart(sigma_expanded, sigma_lumped), differences, passes,
                      missing)


class Corner:
    """The decks of one corner, elaborated once, and their two copies for each seed."""

    def __init__(self, name, pdk_root):
        self.name = name
        self.folder = spice.prepare(FOLDER / name)
        self.header = self.folder / "header.spice"
        self.header.write_text(run_deck.header(name, pdk_root))
        if "agauss" in self.header.read_text().lower():
            raise NetlistError(f"{self.header} draws offsets of its own")
        cells = self.folder / "cells.spice"
        cells.write_text(run_deck.leaves())
        self.sigma = sigvt(name)
        self.decks = {}
        for ratio in CONTROL_RATIOS:
            params = {"band": BAND, "vctrl_ratio": ratio, "tstop": TRACKING_STOP, "t_max": TRACKING_STEP}
            self.decks[f"tracking_v{round(100 * ratio)}"] = spice.render(TRACKING_DECK, params, self.header, cells)
        self.decks["bias_mismatch"] = spice.render(BIAS_DECK, {"mismatch": 0}, self.header, cells)
        self.designs = {name: Design(inline(text, self.header)) for name, text in self.decks.items()}
        self.devices = merge_devices(self.designs.values())

    def write(self, seed):
        """Both copies of every deck for one seed from one draw, or with every offset zero for NOMINAL."""
        if seed == NOMINAL:
            offsets = {path: np.zeros(count) for path, count in self.devices.items()}
            folder = self.folder / "nominal"
        else:
            offsets = draw_offsets(seed, self.devices, self.sigma)
            folder = self.folder / f"seed_{seed}"
        folders = {}
        for copy in COPIES:
            folders[copy] = spice.prepare(folder / copy)
            for name, design in self.designs.items():
                (folders[copy] / f"{name}.sp").write_text(design.write(copy, offsets))
        return folders


# A tracking run whose transient stops at its initial time point is run again in both copies with
# noopiter, which starts the operating point in gmin stepping. On the expanded copy of seed 5 at tt and
# 0.30 vdd that run went through, while a first step of 0.1 ps, gear, KLU and itl4=100 each stopped
# at the same point.
INITIAL_POINT = "initial timepoint"
RETRY_SUFFIX = "_noopiter"


def with_noopiter(text):
    lines = text.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise NetlistError("the deck does not end in .end")
    return "\n".join(lines[:-1] + [".options noopiter", ".end"]) + "\n"


def failure_reason(folder, name, error):
    """The log's first error line, or the error itself where the log holds none."""
    try:
        line = measure.log_error((folder / f"{name}.log").read_text())
    except OSError:
        line = None
    return line or str(error).replace(f"{ROOT}/", "")


def run_written(folder, name, retry=False):
    """One written deck's figures and the CPU seconds of its ngspice process, the deck run with noopiter
    under a name of its own on a retry."""
    text = (folder / f"{name}.sp").read_text()
    run_name = name + RETRY_SUFFIX if retry else name
    if retry:
        text = with_noopiter(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        log = spice.run(text, folder, run_name)
    except spice.SimulationError as error:
        raise spice.SimulationError(failure_reason(folder, run_name, error)) from None
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = bias_figures(log) if name == "bias_mismatch" else {name: tracking_figure(log)}
    return figures, cpu


def run_jobs(jobs, workers, retry=False):
    """Figures, CPU and failure reasons of (corner, seed, copy, deck, folder) jobs. Each worker is a
    process of its own that runs one ngspice at a time, so that the CPU of its children is that run's."""
    results = {}
    cpu = {}
    failures = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(run_written, job[4], job[3], retry)) for job in jobs]
        for (corner, seed, copy, name, _), future in futures:
            try:
                figures, seconds = future.result()
            except (spice.SimulationError, measure.MeasureError, NetlistError, OSError) as error:
                failures[(corner, seed, copy, name)] = str(error)
                print(f"{corner} seed {seed} {copy} {name}: {error}", file=sys.stderr, flush=True)
                continue
            cpu[(corner, seed, copy, name + RETRY_SUFFIX if retry else name)] = seconds
            for figure, value in figures.items():
                results[(corner, figure, copy, seed)] = value
    return results, cpu, failures


def retry_stopped(jobs, results, cpu, failures, workers):
    """Run both copies of every deck that stopped at its initial time point again with noopiter, and
    put their figures and failures in place of the first run's. Returns each retried pair with the
    first run's values."""
    pairs = sorted({(corner, seed, name) for (corner, seed, _, name), reason in failures.items()
                    if INITIAL_POINT in reason})
    retried = []
    for corner, seed, name in pairs:
        first = {copy: results.pop((corner, name, copy, seed), None) for copy in COPIES}
        for copy in COPIES:
            failures.pop((corner, seed, copy, name), None)
        retried.append({"corner": corner, "seed": seed, "deck": name, "first": first})
    again, seconds, failed = run_jobs([job for job in jobs if (job[0], job[1], job[3]) in pairs], workers, retry=True)
    results.update(again)
    cpu.update(seconds)
    failures.update(failed)
    return retried


def run_all(corners, seeds, workers):
    """Every deck of both copies at every seed and corner, then the retries. A run that fails leaves
    its figures out and is listed with its reason."""
    jobs = []
    for corner in corners:
        for seed in seeds:
            folders = corner.write(seed)
            jobs += [(corner.name, seed, copy, name, folders[copy]) for copy in COPIES for name in corner.decks]
    results, cpu, failures = run_jobs(jobs, workers)
    retried = retry_stopped(jobs, results, cpu, failures, workers)
    return results, cpu, failures, retried


def judge(results, corner_names, seeds):
    """A Comparison or the reason there is none, for every corner and figure."""
    verdicts = {}
    for corner in corner_names:
        for figure in FIGURES:
            copies = {copy: {seed: results[(corner, figure, copy, seed)] for seed in seeds
                             if (corner, figure, copy, seed) in results} for copy in COPIES}
            try:
                verdicts[(corner, figure)] = compare(copies["expanded"], copies["lumped"], seeds)
            except measure.MeasureError as error:
                verdicts[(corner, figure)] = str(error)
    return verdicts


UNITS = {figure: "%" if figure in TRACKING_FIGURES else "µA" for figure in FIGURES}
SUMMARY_HEADER = ["Corner", "Figure", "Unit", "Sigma expanded", "Sigma lumped", "Sigmas apart (%)",
                  "Mean difference (sigma)", "Largest difference (sigma)", "Result"]


def seed_list(seeds):
    return ("seed " if len(seeds) == 1 else "seeds ") + " ".join(map(str, seeds))


def summary_rows(verdicts, corner_names):
    rows = []
    for corner in corner_names:
        for figure in FIGURES:
            verdict = verdicts[(corner, figure)]
            if isinstance(verdict, str):
                rows.append([corner, figure, UNITS[figure], "", "", "", "", "", "fail, " + verdict])
                continue
            status = "pass" if verdict.passed else "fail"
            if verdict.missing:
                status += f", {seed_list(verdict.missing)} not run"
            failed = [seed for seed, passed in verdict.seed_passes.items() if not passed]
            if failed:
                status += f", {seed_list(failed)} beyond a quarter sigma"
            if verdict.apart > SIGMA_APART_LIMIT:
                status += ", sigmas apart"
            rows.append([corner, figure, UNITS[figure], f"{verdict.sigma_expanded:.4g}", f"{verdict.sigma_lumped:.4g}",
                         f"{100 * verdict.apart:.1f}", f"{verdict.mean_ratio:+.3f}", f"{verdict.worst_ratio:.3f}", status])
    return rows


def seed_rows(results, verdicts, corner, seeds):
    rows = []
    for seed in seeds:
        row = ["nominal" if seed == NOMINAL else str(seed)]
        failed = []
        for figure in FIGURES:
            pair = [results.get((corner, figure, copy, seed)) for copy in COPIES]
            row.append(" / ".join("none" if value is None else f"{value:.4g}" for value in pair))
            verdict = verdicts[(corner, figure)]
            if seed != NOMINAL and (isinstance(verdict, str) or not verdict.seed_passes.get(seed, False)):
                failed.append(figure)
        row.append("not judged" if seed == NOMINAL else "pass" if not failed else "fail, " + ", ".join(failed))
        rows.append(row)
    return rows


def cpu_rows(cpu, corner_names, decks):
    rows = []
    for corner in corner_names:
        for name in decks:
            cells = [corner, name]
            for copy in COPIES:
                runs = [seconds for key, seconds in cpu.items() if key[0] == corner and key[2] == copy and key[3] == name]
                cells += [str(len(runs)), f"{np.mean(runs):.1f}" if runs else "none"]
            rows.append(cells)
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def record(run):
    """doc/equivalence.md from one run's saved results: what ran, the summary per figure and every seed's row."""
    results = {tuple(entry[:4]): entry[4] for entry in run["results"]}
    cpu = {tuple(entry[:4]): entry[4] for entry in run["cpu"]}
    names, seeds, failures = run["corners"], run["seeds"], run["failures"]
    verdicts = judge(results, names, seeds)
    sigmas = sorted(set(run["sigvt"].values()))
    failed = sum(1 for verdict in verdicts.values() if isinstance(verdict, str) or not verdict.passed)
    lines = [
        "# Equivalence of the multiplier rule",
        "",
        "Every group of n identical parallel devices in circuits/ is one instance of the summed fins whose threshold "
        "offset has the sigma of their mean, sigvt/√n (architecture, Mismatch by the multiplier rule). The "
        "equivalence run holds the spread that this gives against the same circuit with every device of each group "
        "a separate instance. It is `make equivalence`, which runs scripts/equivalence.py outside signoff.",
        "",
        "## Design of the run",
        "",
        f"For each seed the script draws every device's offset once, from numpy's default generator seeded with the "
        f"seed, normal with sigma sigvt ({' and '.join(f'{1000 * sigma:g}' for sigma in sigmas)} mV), in the order "
        f"of the sorted device paths. Every instance of a subcircuit is written as a copy of its own, so each of the "
        f"six ring_stage and six band_bank instances takes offsets of its own, and a device that two decks share "
        f"keeps its offsets in both. The expanded copy writes each group as its n devices with the per-unit fins and "
        f"their own offsets. The lumped copy writes it as one device of the summed fins with the mean of the same "
        f"offsets. Single devices carry their own offset in both. Both copies of a seed are written under "
        f"build/equivalence/CORNER/seed_N/, with mismatch = 0 and every offset a number, and the script fails on "
        f"any agauss left in a written deck or its corner header. The bias bench's two ring stand-ins carry no "
        f"delvtrand and keep no offset in either copy. The nominal row runs both copies with every offset zero, "
        f"which shows the difference that the expansion alone makes, and its tracking stands beside the band "
        f"{BAND} rows of doc/rings.md, which the blocks bench ran at its own stop time and step. The ss corner, the divider benches' lock runs "
        f"and the loop are not part of the run.",
        "",
        "| Figure | Deck | Conditions |",
        "|---|---|---|",
        f"| tracking_v30, tracking_v70 | benches/ilfd_tracking.sp | free-running 2·f_ILFD/f_osc − 1 in %, band "
        f"{BAND}, vctrl at 0.30 and 0.70 of vdd, stop {TRACKING_STOP}s, largest step {TRACKING_STEP}s |",
        "| ring_n_current, ring_p_current, pump_reference, pump_up_C and pump_down_C at codes 0, 7 and 15 | "
        "benches/bias_mismatch.sp | DC currents in µA |",
        "",
        f"A figure passes at a corner when at every seed the lumped copy's value lies within a quarter of the "
        f"expanded copy's sigma of the expanded copy's value, and the larger of the two copies' sigmas lies within "
        f"{100 * SIGMA_APART_LIMIT:.0f}% of the smaller. Sigmas are sample sigmas over the seeds. A failed run or "
        f"a missing measure fails its figure, which is then compared over the seeds that both copies ran. The summary gives each difference as the lumped copy's value less the "
        f"expanded copy's, in the expanded copy's sigma, as the mean over the seeds and as the largest magnitude. A "
        f"mean near the largest marks a shift of the same sign at every seed.",
        "",
        "## Results",
        "",
        f"Every figure below comes from ngspice on the schematic (hand-written netlists with {{cwire}} on every local "
        f"net, no extracted layout) of the circuits and benches of {run['schematic']}, in the run of "
        f"`{run['command']}` at {' and '.join(names)} with seeds {seeds[0]} to "
        f"{seeds[-1]}. {failed} of {len(verdicts)} figures fail.",
        "",
        table(SUMMARY_HEADER, summary_rows(verdicts, names)),
        "",
    ]
    if failures:
        lines += ["These runs failed, and their figures count as failed.", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    if run.get("retried"):
        lines += ["These tracking pairs stopped at their initial time point in the first run and were run again in "
                  "both copies with noopiter. The table gives the first run's values beside the retry's, in %.", "",
                  table(["Corner", "Seed", "Deck", "First expanded", "First lumped", "Retry expanded", "Retry lumped"],
                        [[entry["corner"], str(entry["seed"]), entry["deck"]]
                         + ["none" if entry["first"][copy] is None else f"{entry['first'][copy]:.4g}" for copy in COPIES]
                         + [f"{results[key]:.4g}" if key in results else "none"
                            for key in [(entry["corner"], entry["deck"], copy, entry["seed"]) for copy in COPIES]]
                         for entry in run["retried"]]), ""]
    lines += [
        "### CPU",
        "",
        f"The run took {sum(cpu.values()) / 60:.1f} CPU-minutes of ngspice in {run['wall_s'] / 60:.1f} minutes of wall time, "
        f"{WORKERS} runs at a time beside other work on the machine. The table gives the runs of each deck and their "
        f"mean user CPU in seconds, the nominal runs included and the retries left out.",
        "",
        table(["Corner", "Deck", "Expanded runs", "Expanded CPU (s)", "Lumped runs", "Lumped CPU (s)"],
              cpu_rows(cpu, names, run["decks"])),
        "",
    ]
    for corner in names:
        lines += [f"### Seeds at {corner}", "",
                  "Each cell gives the expanded copy's value and then the lumped copy's, in the unit of the summary.",
                  "", table(["Seed"] + list(FIGURES) + ["Result"], seed_rows(results, verdicts, corner, [NOMINAL] + seeds)),
                  ""]
    return "\n".join(lines)


def schematic_revision():
    """The last commit that changed circuits/ or benches/, marked where the tree holds changes to them."""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True, check=True).stdout.strip()

    try:
        commit = git("log", "-1", "--format=%h", "--", "circuits", "benches")
        changed = git("status", "--porcelain", "--", "circuits", "benches")
    except (OSError, subprocess.CalledProcessError) as error:
        raise spice.SimulationError(f"cannot read the revision of circuits/ and benches/: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def main():
    parser = argparse.ArgumentParser(description="the multiplier rule against expanded groups, over seeds")
    parser.add_argument("--corners", nargs="+", choices=("tt", "ss", "ff"), default=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to this number")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--from-results", type=Path, help="write the record from a saved run instead of running")
    arguments = parser.parse_args()
    if arguments.from_results:
        run = json.loads(arguments.from_results.read_text())
    else:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("PDK_ROOT is not set", file=sys.stderr)
            return 1
        seeds = list(range(1, arguments.seeds + 1))
        started = time.monotonic()
        try:
            schematic = schematic_revision()
            corners = [Corner(name, pdk_root) for name in arguments.corners]
            results, cpu, failures, retried = run_all(corners, [NOMINAL] + seeds, WORKERS)
        except (NetlistError, spice.SimulationError, OSError) as error:
            print(f"equivalence failed: {error}", file=sys.stderr)
            return 1
        command = "make equivalence"
        if arguments.corners != list(CORNERS) or len(seeds) != len(SEEDS):
            command = f"python3 scripts/equivalence.py --corners {' '.join(arguments.corners)} --seeds {arguments.seeds}"
        run = {"command": command, "schematic": schematic, "corners": arguments.corners, "seeds": seeds,
               "sigvt": {corner.name: corner.sigma for corner in corners}, "decks": list(corners[0].decks),
               "wall_s": time.monotonic() - started, "retried": retried,
               "failures": [f"{key[0]} seed {key[1]} {key[2]} {key[3]}: {reason}" for key, reason in failures.items()],
               "results": [list(key) + [value] for key, value in results.items()],
               "cpu": [list(key) + [value] for key, value in cpu.items()]}
        (FOLDER / f"results_{'_'.join(arguments.corners)}.json").write_text(json.dumps(run, indent=1))

    verdicts = judge({tuple(entry[:4]): entry[4] for entry in run["results"]}, run["corners"], run["seeds"])
    print(table(SUMMARY_HEADER, summary_rows(verdicts, run["corners"])))
    print(f"cpu {sum(entry[4] for entry in run['cpu']) / 60:.1f} min, wall {run['wall_s'] / 60:.1f} min")
    arguments.record.write_text(record(run))
    passed = not run["failures"] and all(not isinstance(verdict, str) and verdict.passed for verdict in verdicts.values())
    return 0 if passed else 2


if __name__ == "__main__":
    sys.exit(main())
