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
CODES = (0, 7, 15)
RING_LIMIT_PCT = 3.0
PUMP_LIMIT_PCT = 2.0

RING_FIGURES = ("ring_n_current", "ring_p_current")

# The reference that the bias block sinks from the pump is judged against the pump's limit too,
# because every code current takes its offset whole.
PUMP_FIGURES = ("pump_reference",) + tuple(f"pump_{side}_{code}" for code in CODES for side in ("up", "down"))
FIGURES = RING_FIGURES + PUMP_FIGURES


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


seeded_header = spice.set_seed


def judge(table):
    """Spread of every figure over the seeds and whether it is inside its limit, worst first."""
    rows = []
    for name in FIGURES:
        mean, sigma = spread([seed_values[name] for seed_values in table.values()])
        limit = RING_LIMIT_PCT if name in RING_FIGURES else PUMP_LIMIT_PCT
        rows.append((name, mean, sigma, limit, sigma <= limit))
    return rows


def run_seed(corner, seed, folder, pdk_root):
    seed_folder = spice.prepare(folder / f"seed_{seed}")
    header = seed_folder / "header.spice"
    cells = seed_folder / "cells.spice"
    header.write_text(seeded_header(run_deck.header(corner, pdk_root), seed))
    cells.write_text(run_deck.leaves())
    text = spice.render(DECK, {"mismatch": 1}, header, cells)
    log = spice.run(text, seed_folder, DECK.stem)
    return measure.read_measures(log, FIGURES)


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
    except (spice.SimulationError, measure.MeasureError, OSError, KeyError) as error:
        print(f"bias seeds failed: {error}", file=sys.stderr)
        return 1

    print(f"corner {arguments.corner}, currents in uA")
    print("seed " + " ".join(f"{name:>15}" for name in FIGURES))
    for seed, values in table.items():
        print(f"{seed:4d} " + " ".join(f"{1e6 * values[name]:15.3f}" for name in FIGURES))
    print()
    for name, mean, sigma, limit, inside in rows:
        print(f"{name} mean {1e6 * mean:.3f} uA sigma {sigma:.2f} % limit {limit:g} % "
              f"{'met' if inside else 'missed'}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu {cpu:.1f} s")
    return 0 if all(row[4] for row in rows) else 2


if __name__ == "__main__":
    sys.exit(main())
