import argparse
import io
import os
import sys
import tomllib
from pathlib import Path

import corner
import loop
import measure
import run_deck
import spice

LONG_RUN = 1e-6

# figures that make loop-mismatch writes to its results file, each required once
MISMATCH_FIGURES = ("lock_error_ppm", "ref_spur_dbc", "static_phase_error_ps", "vctrl_offset_mv", "agreement_pct",
                    "logic_icp_code", "bench_icp_code", "preset_icp_code", "zero_charge_skew_ps",
                    "model_settled_offset_ps", "bench_cpu_s")


class MismatchCorner(corner.Corner):
    """The signoff corner with every device's offset drawn, in the loop deck and in every block deck
    that the loop bench runs. A deck without a mismatch parameter fails to render."""

    def run(self, template, params, name, raw=False):
        return super().run(template, dict(params, mismatch=1), name, raw)


class Tee(io.TextIOBase):
    """Standard output that is also kept, so that the figures printed by the bench can be written out."""

    def __init__(self, stream):
        self.stream = stream
        self.kept = []

    def write(self, text):
        self.kept.append(text)
        return self.stream.write(text)

    def flush(self):
        self.stream.flush()


def read_figures(text, names=MISMATCH_FIGURES):
    """The named figures of the bench's output, each once and finite."""
    return measure.read_figures(text, names, "the bench's output")


def write_results(path, corner_name, seed, figures):
    lines = [f"corner {corner_name}", f"seed {seed}", "mismatch 1"]
    lines += [f"{name} {figures[name]:.6g}" for name in MISMATCH_FIGURES]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop bench outside signoff, with its own run length")
    parser.add_argument("corner", choices=sorted(run_deck.MODELS))
    parser.add_argument("--step", type=float, default=corner.LOOP_STEP_AT, help="time of the reference step, s")
    parser.add_argument("--after", type=float,
                        help="run time after the step, s, by default to 1 us, or the sign-off bench's with --seed")
    parser.add_argument("--max-step", default=corner.LOOP_MAX_STEP, help="largest time step")
    parser.add_argument("--seed", type=int,
                        help="draw every device's offset at this seed, in build/loop_mismatch/CORNER, "
                             "and write the figures to results.txt there")
    arguments = parser.parse_args(argv)
    if arguments.after is None:
        arguments.after = LONG_RUN - arguments.step if arguments.seed is None else corner.LOOP_AFTER_STEP
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1

    # the same environment that signoff gives the loop bench
    name = "loop_long" if arguments.seed is None else "loop_mismatch"
    folder = spice.ROOT / "build" / name / arguments.corner
    spice.prepare(folder)
    header = run_deck.header(arguments.corner, pdk_root)
    if arguments.seed is not None:
        header = spice.set_seed(header, arguments.seed)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(run_deck.leaves())
    limits = {c["name"]: c for c in tomllib.loads(run_deck.LIMITS.read_text())["corner"]}[arguments.corner]
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(limits["vdd"]),
                       "SIGNOFF_RSCALE": str(limits["params"]["rscale"]),
                       "SIGNOFF_CSCALE": str(limits["params"].get("cscale", 1)), "SIGNOFF_CORNER": arguments.corner})
    output = Tee(sys.stdout)
    try:
        if arguments.seed is None:
            loop.loop(corner.Corner(), arguments.step, arguments.after, arguments.max_step)
            return 0
        stdout, sys.stdout = sys.stdout, output
        try:
            loop.loop(MismatchCorner(), arguments.step, arguments.after, arguments.max_step)
        finally:
            sys.stdout = stdout
        write_results(folder / "results.txt", arguments.corner, arguments.seed, read_figures("".join(output.kept)))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop run failed: {error}", file=sys.stderr)
        return 1
    print(f"figures written to {folder / 'results.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
