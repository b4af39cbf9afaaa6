import argparse
import importlib
import math
import os
import resource
import sys
from pathlib import Path

import measure
import spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"

F_REF = 250e6
FC_TARGET = 7.75e6
CONTROL_RATIOS = (0.30, 0.50, 0.70)
TRACKING_BANDS = (0, 15, 31)
BANDS = 32
PUMP_CODES = 16

# The loop bench runs at N = 24 with a 100 ps reference step unless LOOP_RATIO or LOOP_STEP_PS says
# otherwise. The model takes the step from the bench's step_state.txt, so both run the same step.
RATIO_N = 24
LOOP_RATIOS = (16, 18, 20, 22, 24)
REFERENCE_STEP = 100e-12
REFERENCE_STEP_LIMIT = 1e-9

# The model starts from the loop's measured state at the step, so the loop runs only ten reference
# cycles before it. At ff the loop leaves its last plateau about 340 ns after the step, so the step
# has 100 cycles to settle before the figure window (doc/failures/loop-lock-ff-plateau.md). Every
# length is whole reference cycles, so that the figure window averages whole cycles and the run ends
# at the reference phase where it started.
LOOP_CYCLES_BEFORE_STEP = 10
STEP_SETTLING_CYCLES = 100
FIGURE_WINDOW_CYCLES = 25
LOOP_STEP_AT = LOOP_CYCLES_BEFORE_STEP / F_REF
STEP_SETTLING = STEP_SETTLING_CYCLES / F_REF
FIGURE_WINDOW = FIGURE_WINDOW_CYCLES / F_REF
LOOP_AFTER_STEP = STEP_SETTLING + FIGURE_WINDOW

# The loop deck's largest step is 3.3 ps at every ratio, 50 steps a clk_out cycle at N = 24 and more
# at lower N. At ff a step of period/50 at N = 16, 18 and 20 stopped the deck at an edge of the divider
# (doc/failures/loop-ratio-timestep-ff.md).
LOOP_MAX_STEP = "3.3p"
LOOP_STEPS_PER_CYCLE = 50


class Corner:
    """What signoff hands a command bench: the corner header, the leaf cells and a run folder."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise spice.SimulationError(f"not set: {', '.join(missing)}")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise spice.SimulationError(f"missing {path}")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(os.environ.get("SIGNOFF_CSCALE", "1"))
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.cells = self.netlist.read_text()

    def run(self, template, params, name, raw=False):
        text = spice.render(BENCHES / template, params, self.header, self.netlist)
        return spice.run(text, self.folder, name, raw=raw)


def report(name, value, digits=6):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def loop_ratio(environment=None):
    """N of the loop bench, from LOOP_RATIO where it is set."""
    text = (os.environ if environment is None else environment).get("LOOP_RATIO", "").strip()
    if not text:
        return RATIO_N
    try:
        ratio = int(text)
    except ValueError:
        raise spice.SimulationError(f"LOOP_RATIO '{text}' is not a whole number") from None
    if ratio not in LOOP_RATIOS:
        raise spice.SimulationError(f"LOOP_RATIO {ratio} is not one of {', '.join(map(str, LOOP_RATIOS))}")
    return ratio


def reference_step(environment=None):
    """The loop bench's reference step in seconds, from LOOP_STEP_PS where it is set."""
    text = (os.environ if environment is None else environment).get("LOOP_STEP_PS", "").strip()
    if not text:
        return REFERENCE_STEP
    try:
        step = float(text) * 1e-12
    except ValueError:
        raise spice.SimulationError(f"LOOP_STEP_PS '{text}' is not a number") from None
    if not 0 < step <= REFERENCE_STEP_LIMIT:
        raise spice.SimulationError(f"LOOP_STEP_PS {text} lies outside 0 to {REFERENCE_STEP_LIMIT * 1e12:g} ps")
    return step


def ratio_code(ratio):
    """The ratio register's code for N, M - 8."""
    if ratio not in LOOP_RATIOS:
        raise spice.SimulationError(f"N = {ratio} is not one of {', '.join(map(str, LOOP_RATIOS))}")
    return ratio // 2 - 8


def run_length(band, base, per_band):
    """Transient length in ns that holds enough cycles at the slowest corner for this band."""
    return f"{base + per_band * band:.2f}n"


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime



# bench name, module and function
BENCHES_RUN = {"blocks": ("blocks", "blocks"), "loop": ("loop", "loop"),
               "divider_low": ("divider", "divider_low"), "divider_high": ("divider", "divider_high")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES_RUN))
    bench = parser.parse_args().bench
    try:
        corner = Corner()
        spice.prepare(corner.folder)
        module, function = BENCHES_RUN[bench]
        getattr(importlib.import_module(module), function)(corner)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"corner script failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
