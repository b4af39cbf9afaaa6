import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import run_deck
import spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "bias_mismatch.sp"
SEEDS = range(1, 17)
WORKERS = 2
CODES = range(16)
CHOSEN_CODES = range(3, 12)
SIDES = ("up", "down")
RING_LIMIT_PCT = 3.0
CHOSEN_LIMIT_PCT = 1.4
OTHER_LIMIT_PCT = 3.0
IBIAS_FLOOR = 0.42

RING_FIGURES = ("ring_n_current", "ring_p_current")
CODE_FIGURES = tuple(f"pump_{side}_{code}" for code in CODES for side in SIDES)

# The reference that the bias block sinks from the pump is judged against the codes' tighter limit,
# because every code current takes its offset whole.
PUMP_FIGURES = ("pump_reference",) + CODE_FIGURES
FIGURES = RING_FIGURES + PUMP_FIGURES
LEVEL_FIGURES = tuple(f"ibias_level_{code}" for code in CODES)


def spread(values):
    """Mean and sample sigma of one figure over seeds, the sigma in percent of the mean."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise measure.MeasureError(f"a spread needs at least two seeds, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise measure.MeasureError("a seed gave a non-finite value")
    mean = float(array.mean())
    if mean <= 0:
        raise measure.MeasureError(f"mean {mean:g} is not positive, so no relative sigma")
    return mean, 100 * float(array.std(ddof=1)) / mean


def difference_spread(values):
    """Mean and sample sigma over seeds of a relative difference, both in percent."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise measure.MeasureError(f"a spread needs at least two seeds, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise measure.MeasureError("a seed gave a non-finite value")
    return 100 * float(array.mean()), 100 * float(array.std(ddof=1))


seeded_header = spice.set_seed


def limit_of(name):
    if name in RING_FIGURES:
        return RING_LIMIT_PCT
    if name == "pump_reference":
        return CHOSEN_LIMIT_PCT
    code = int(name.rsplit("_", 1)[1])
    return CHOSEN_LIMIT_PCT if code in CHOSEN_CODES else OTHER_LIMIT_PCT


def judge(table):
    """Spread of every figure over the seeds and whether it is inside its limit."""
    rows = []
    for name in FIGURES:
        mean, sigma = spread([seed_values[name] for seed_values in table.values()])
        limit = limit_of(name)
        rows.append((name, mean, sigma, limit, sigma <= limit))
    return rows


def own_ratios(table):
    """Sigma of each code current over the reference it was drawn from, the pump's own share."""
    rows = {}
    for code in CODES:
        for side in SIDES:
            name = f"pump_{side}_{code}"
            rows[name] = spread([values[name] / values["pump_reference"] for values in table.values()])[1]
    return rows


def up_down(table):
    """Mean and sigma of (up - down) over their mean, in percent, for every code."""
    rows = {}
    for code in CODES:
        pairs = [(values[f"pump_up_{code}"], values[f"pump_down_{code}"]) for values in table.values()]
        rows[code] = difference_spread([2 * (up - down) / (up + down) for up, down in pairs])
    return rows


def lowest_level(levels):
    """The lowest ibias over vdd of any seed and code, with that seed and code."""
    worst = None
    for seed, values in levels.items():
        for code in CODES:
            level = values[f"ibias_level_{code}"]
            if not np.isfinite(level):
                raise measure.MeasureError(f"seed {seed} code {code} gave a non-finite ibias level")
            if worst is None or level < worst[0]:
                worst = (level, seed, code)
    if worst is None:
        raise measure.MeasureError("no ibias levels")
    return worst


def run_seed(corner, seed, folder, pdk_root):
    seed_folder = spice.prepare(folder / f"seed_{seed}")
    header = seed_folder / "header.spice"
    cells = seed_folder / "cells.spice"
    header.write_text(seeded_header(run_deck.header(corner, pdk_root), seed))
    cells.write_text(run_deck.leaves())
    text = spice.render(DECK, {"mismatch": 1}, header, cells)
    log = spice.run(text, seed_folder, DECK.stem)
    return measure.read_measures(log, FIGURES + LEVEL_FIGURES)


def main():
    parser = argparse.ArgumentParser(description="bias and pump currents over mismatch seeds at one corner")
    parser.add_argument("corner")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to this number")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    seeds = range(1, arguments.seeds + 1)
    folder = ROOT / "build" / "bias_seeds" / arguments.corner

    # seeds in two ngspice processes at a time
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda seed: run_seed(arguments.corner, seed, folder, pdk_root), seeds))
        table = dict(zip(seeds, results))
        rows = judge(table)
        own = own_ratios(table)
        differences = up_down(table)
        level, level_seed, level_code = lowest_level(table)
    except (spice.SimulationError, measure.MeasureError, OSError, KeyError) as error:
        print(f"bias seeds failed: {error}", file=sys.stderr)
        return 1

    print(f"corner {arguments.corner}, currents in uA")
    shown = RING_FIGURES + ("pump_reference",) + tuple(f"pump_{side}_{code}" for code in (0, 7, 15) for side in SIDES)
    print("seed " + " ".join(f"{name:>15}" for name in shown))
    for seed, values in table.items():
        print(f"{seed:4d} " + " ".join(f"{1e6 * values[name]:15.3f}" for name in shown))
    print()
    by_name = {row[0]: row for row in rows}
    for name in RING_FIGURES + ("pump_reference",):
        _, mean, sigma, limit, inside = by_name[name]
        print(f"{name} mean {1e6 * mean:.3f} uA sigma {sigma:.2f} % limit {limit:g} % "
              f"{'met' if inside else 'missed'}")
    print()
    print("code  up mean  up sigma  down mean  down sigma  own up  own down  up-down mean  up-down sigma  limit  result")
    for code in CODES:
        up, down = by_name[f"pump_up_{code}"], by_name[f"pump_down_{code}"]
        inside = up[4] and down[4]
        print(f"{code:4d} {1e6 * up[1]:8.2f} {up[2]:9.2f} {1e6 * down[1]:10.2f} {down[2]:11.2f} "
              f"{own[up[0]]:7.2f} {own[down[0]]:9.2f} {differences[code][0]:13.2f} {differences[code][1]:14.2f} "
              f"{up[3]:6g} {'met' if inside else 'missed'}")
    level_inside = level >= IBIAS_FLOOR
    print()
    print(f"lowest ibias {level:.3f} vdd at seed {level_seed} code {level_code}, floor {IBIAS_FLOOR:g} vdd "
          f"{'met' if level_inside else 'missed'}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu {cpu:.1f} s")
    return 0 if all(row[4] for row in rows) and level_inside else 2


if __name__ == "__main__":
    sys.exit(main())
