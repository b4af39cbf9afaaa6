import argparse
import os
import sys
import tomllib

import corner
import loop
import measure
import run_deck
import spice

LONG_RUN = 1e-6


def main():
    parser = argparse.ArgumentParser(description="the loop bench outside signoff, with its own run length")
    parser.add_argument("corner", choices=sorted(run_deck.MODELS))
    parser.add_argument("--step", type=float, default=corner.LOOP_STEP_AT, help="time of the reference step, s")
    parser.add_argument("--after", type=float, default=LONG_RUN - corner.LOOP_STEP_AT, help="run time after the step, s")
    parser.add_argument("--max-step", default=corner.LOOP_MAX_STEP, help="largest time step")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1

    # the same environment that signoff gives the loop bench
    folder = spice.ROOT / "build" / "loop_long" / arguments.corner
    spice.prepare(folder)
    (folder / "header.spice").write_text(run_deck.header(arguments.corner, pdk_root))
    (folder / "cells.spice").write_text(run_deck.leaves())
    limits = {c["name"]: c for c in tomllib.loads(run_deck.LIMITS.read_text())["corner"]}[arguments.corner]
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(limits["vdd"]),
                       "SIGNOFF_RSCALE": str(limits["params"]["rscale"]), "SIGNOFF_CORNER": arguments.corner})
    try:
        loop.loop(corner.Corner(), arguments.step, arguments.after, arguments.max_step)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
