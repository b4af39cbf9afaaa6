import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import run_deck
import spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "ilfd_lock.sp"
BANDS = (0, 15, 31)
CONTROL_RATIOS = (0.30, 0.70)
WORKERS = 3

# bias shift of the driving oscillator at the end of the ramp, volts, signed for the upper edge
SHIFT = 0.04
T_HOLD = 6e-9
T_RAMP = 32e-9

# At ff, -40 C, ngspice stops on a time step too small with a 2 ps limit, so that corner runs at 1 ps.
TIME_STEP = {"tt": "2p", "ss": "2p", "ff": "1p"}

# the divider settles from its initial condition within this time
SETTLE = 3e-9

# a slip moves the divider edge by one input cycle, so half a cycle marks it
SLIP = 0.5

# input frequency at an instant, from this many input cycles before it
AVERAGE_CYCLES = 4


def edge_phases(input_edges, output_edges):
    """For each output edge, its position in input cycles counted from the first input edge,
    minus two cycles for every output edge before it. Steady while the divider holds lock."""
    inputs = measure._increasing("input_edges", input_edges, 3)
    outputs = measure._increasing("output_edges", output_edges, 2)
    inside = (outputs >= inputs[0]) & (outputs < inputs[-1])
    outputs = outputs[inside]
    if outputs.size < 2:
        raise measure.MeasureError("fewer than two output edges inside the input edges")
    index = np.searchsorted(inputs, outputs, side="right") - 1
    fraction = (outputs - inputs[index]) / (inputs[index + 1] - inputs[index])
    return outputs, index + fraction - 2 * np.arange(outputs.size)


def input_frequency(input_edges, time, cycles=AVERAGE_CYCLES):
    """Mean input frequency over the cycles centred on time, or ending at the last input edge
    when time is too close to it."""
    inputs = measure._increasing("input_edges", input_edges, cycles + 1)
    centre = np.searchsorted(inputs, time, side="right")
    last = min(max(centre + cycles // 2, cycles), inputs.size - 1)
    return cycles / (inputs[last] - inputs[last - cycles])


def lock_edge(input_edges, output_edges, t_hold, settle=SETTLE, slip=SLIP):
    """Follow a divider while its input is held and then ramped away from the operating point.
    Returns (f_start, f_lost, f_end): the input frequency over the hold, the input frequency at
    the first slip after the hold (None when the divider held lock to the end) and the input
    frequency at the end. A slip during the hold means that the divider does not lock at the
    operating point, which raises."""
    t_hold = measure._scalar("t_hold", t_hold, positive=True)
    times, phases = edge_phases(input_edges, output_edges)
    held = (times >= settle) & (times <= t_hold)
    if np.count_nonzero(held) < 3:
        raise measure.MeasureError("fewer than three divider edges in the hold to judge lock")
    inputs = np.asarray(input_edges, dtype=float)
    hold_inputs = inputs[(inputs >= settle) & (inputs <= t_hold)]
    if hold_inputs.size < 2:
        raise measure.MeasureError("fewer than two input edges in the hold")
    f_start = (hold_inputs.size - 1) / (hold_inputs[-1] - hold_inputs[0])
    reference = np.median(phases[held])
    if np.any(np.abs(phases[held] - reference) > slip):
        raise measure.MeasureError("the divider slips during the hold, so it is not locked at the operating point")
    after = times > t_hold
    slipped = np.flatnonzero(after & (np.abs(phases - reference) > slip))
    f_end = input_frequency(inputs, inputs[-1])
    if slipped.size == 0:
        return f_start, None, f_end
    return f_start, input_frequency(inputs, times[slipped[0] - 1]), f_end


def ramp_edge(data, vdd, t_hold):
    """Lock edge of one ramped run of benches/ilfd_lock.sp or benches/ilfd_edges.sp as a fraction of
    the input at the operating point, and whether the divider held to the end of the ramp, which
    makes the edge a bound."""
    for trace in ("v(tap0)", "v(half)"):
        if trace not in data:
            raise measure.MeasureError(f"no {trace} in the run")
    inputs = measure.crossings(data["time"], data["v(tap0)"], vdd / 2, "rise")
    outputs = measure.crossings(data["time"], data["v(half)"], vdd / 2, "rise")
    f_start, f_lost, f_end = lock_edge(inputs, outputs, t_hold)
    if f_lost is None:
        return f_end / f_start - 1, True
    return f_lost / f_start - 1, False


def header_text(corner, seed):
    """The corner header with the mismatch seed set."""
    text = run_deck.header(corner, os.environ["PDK_ROOT"])
    if ".option seed=1\n" not in text:
        raise spice.SimulationError("the corner header sets no seed to replace")
    return text.replace(".option seed=1\n", f".option seed={seed}\n")


def sweep(corner, band, ratio, direction, mismatch=0, seed=1):
    """One ramped run away from the operating point; returns the lock edge as a fraction of the
    input at the operating point, or the fraction reached at the end, and whether it is a bound."""
    name = f"b{band}_v{round(100 * ratio)}_{'up' if direction > 0 else 'down'}_m{mismatch}_s{seed}"
    folder = ROOT / "build" / "lock" / corner / name
    spice.prepare(folder)
    (folder / "header.spice").write_text(header_text(corner, seed))
    (folder / "cells.spice").write_text(run_deck.leaves())
    params = {"band": band, "vctrl_ratio": ratio, "shift": direction * SHIFT, "mismatch": mismatch,
              "t_hold": f"{T_HOLD:g}", "t_ramp": f"{T_RAMP:g}", "t_step": TIME_STEP[corner]}
    text = spice.render(DECK, params, folder / "header.spice", folder / "cells.spice")
    spice.run(text, folder, "lock", raw=True)
    data = spice.read_raw(folder / "lock.raw")
    vdd = float(run_deck.header(corner, os.environ["PDK_ROOT"]).split(".param vdd=")[1].split()[0])
    return ramp_edge(data, vdd, T_HOLD)


def bound_text(value, bound):
    return f"{'beyond ' if bound else ''}{100 * value:+.1f}%"


def main():
    parser = argparse.ArgumentParser(description="locking range of the ILFD about its operating point")
    parser.add_argument("corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--bands", type=int, nargs="+", default=list(BANDS))
    parser.add_argument("--ratios", type=float, nargs="+", default=list(CONTROL_RATIOS))
    parser.add_argument("--mismatch", type=int, default=0, choices=(0, 1))
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1

    cases = [(band, ratio, direction) for band in arguments.bands for ratio in arguments.ratios
             for direction in (-1, 1)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(sweep, arguments.corner, *case, arguments.mismatch, arguments.seed)
                   for case in cases}
        failed = False
        results = {}
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except (spice.SimulationError, measure.MeasureError, OSError) as error:
                print(f"band {case[0]} at {case[1]:.2f} vdd, {'up' if case[2] > 0 else 'down'}: {error}",
                      file=sys.stderr)
                failed = True

    print(f"corner {arguments.corner}, mismatch {arguments.mismatch}, seed {arguments.seed}")
    print("band  vctrl/vdd  lock_low  lock_high")
    for band in arguments.bands:
        for ratio in arguments.ratios:
            low = results.get((band, ratio, -1))
            high = results.get((band, ratio, 1))
            print(f"{band:4d}  {ratio:9.2f}  {bound_text(*low) if low else 'failed':>8s}  "
                  f"{bound_text(*high) if high else 'failed':>9s}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
