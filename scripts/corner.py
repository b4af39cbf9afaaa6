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
RATIO_N = 24
FC_TARGET = 7.75e6
CONTROL_RATIOS = (0.30, 0.50, 0.70)
TRACKING_BANDS = (0, 15, 31)
BANDS = 32
PUMP_CODES = 16

REFERENCE_STEP = 100e-12

# The model starts from the loop's measured state at the step, so the loop runs only ten reference
# cycles before it. Every length is whole reference cycles, so that the figure window averages whole
# cycles and the run ends at the reference phase where it started.
LOOP_CYCLES_BEFORE_STEP = 10
STEP_SETTLING_CYCLES = 75
FIGURE_WINDOW_CYCLES = 25
LOOP_STEP_AT = LOOP_CYCLES_BEFORE_STEP / F_REF
STEP_SETTLING = STEP_SETTLING_CYCLES / F_REF
FIGURE_WINDOW = FIGURE_WINDOW_CYCLES / F_REF
LOOP_AFTER_STEP = STEP_SETTLING + FIGURE_WINDOW

# 50 time steps a cycle at 6 GHz
LOOP_MAX_STEP = "3.3p"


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
