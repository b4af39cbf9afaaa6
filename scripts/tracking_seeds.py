import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import lock_range
import measure
import run_deck
import spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "ilfd_tracking.sp"
SEEDS = range(1, 17)
CONTROL_RATIOS = (0.30, 0.70)
BAND = 15
WORKERS = 3
TSTOP = "8n"


def spread(values):
    """Mean, sample standard deviation, least and largest of at least two finite values."""
    array = measure._vector("values", values, 2)
    return float(array.mean()), float(array.std(ddof=1)), float(array.min()), float(array.max())


def tracking_run(corner, band, ratio, seed):
    folder = ROOT / "build" / "tracking" / corner / f"b{band}_v{round(100 * ratio)}_s{seed}"
    spice.prepare(folder)
    (folder / "header.spice").write_text(lock_range.header_text(corner, seed))
    (folder / "cells.spice").write_text(run_deck.leaves())
    params = {"band": band, "vctrl_ratio": ratio, "mismatch": 1, "tstop": TSTOP}
    text = spice.render(DECK, params, folder / "header.spice", folder / "cells.spice")
    log = spice.run(text, folder, "tracking")
    values = measure.read_measures(log, ["f_osc", "f_ilfd"])
    return values["f_osc"], measure.tracking(values["f_ilfd"], values["f_osc"])


def main():
    parser = argparse.ArgumentParser(description="free-running ILFD tracking over mismatch seeds")
    parser.add_argument("corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--ratios", type=float, nargs="+", default=list(CONTROL_RATIOS))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1

    cases = [(ratio, seed) for ratio in arguments.ratios for seed in arguments.seeds]
    results = {}
    failed = False
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(tracking_run, arguments.corner, arguments.band, *case) for case in cases}
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except (spice.SimulationError, measure.MeasureError, OSError) as error:
                print(f"{case[0]:.2f} vdd, seed {case[1]}: {error}", file=sys.stderr)
                failed = True

    print(f"corner {arguments.corner}, band {arguments.band}, mismatch 1")
    print("vctrl/vdd  seed  f_osc_ghz  tracking_pct")
    for ratio, seed in cases:
        if (ratio, seed) in results:
            f_osc, value = results[(ratio, seed)]
            print(f"{ratio:9.2f}  {seed:4d}  {f_osc / 1e9:9.4f}  {100 * value:12.3f}")
    for ratio in arguments.ratios:
        values = [results[(ratio, seed)][1] for seed in arguments.seeds if (ratio, seed) in results]
        if len(values) != len(arguments.seeds):
            print(f"{ratio:.2f} vdd: {len(arguments.seeds) - len(values)} runs failed, no sigma", file=sys.stderr)
            failed = True
            continue
        try:
            mean, sigma, low, high = spread(values)
        except measure.MeasureError as error:
            print(f"{ratio:.2f} vdd: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"tracking at {ratio:.2f} vdd over {len(values)} seeds: mean {100 * mean:+.2f}%, "
              f"sigma {100 * sigma:.2f}%, from {100 * low:+.2f}% to {100 * high:+.2f}%")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
