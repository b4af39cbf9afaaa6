import argparse
import sys

import numpy as np

import blocks
import measure
import registers
import spice
from corner import BANDS, CONTROL_RATIOS, PUMP_CODES, TRACKING_BANDS, Corner, child_cpu, report

REGISTERS = spice.ROOT / "rtl" / "registers.toml"

# pump_table holds each code's current over code 0's, unsigned with 12 fractional bits
TABLE_REGISTER = "pump_table"
TABLE_FIELD = "relative_current"
TABLE_ONE = 1 << 12


def committed_table(text):
    """Relative current of every code from the reset values of the register pump_table."""
    try:
        source = registers.load(text)
    except registers.RegisterError as error:
        raise measure.MeasureError(f"register source: {error}") from None
    found = [register for register in source["register"] if register.get("name") == TABLE_REGISTER]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} registers named {TABLE_REGISTER}, expected one")
    fields = [field for field in found[0]["field"] if field.get("name") == TABLE_FIELD]
    if len(fields) != 1 or len(fields[0]["resets"]) != PUMP_CODES:
        raise measure.MeasureError(f"{TABLE_REGISTER} has no field {TABLE_FIELD} of {PUMP_CODES} entries")
    table = np.array(fields[0]["resets"], dtype=float) / TABLE_ONE
    if table[0] != 1 or np.any(np.diff(table) <= 0):
        raise measure.MeasureError(f"{TABLE_REGISTER} does not start at 1 and rise with the code")
    return table


def table_errors(currents, table):
    """Each code's mean of up and down over code 0's, against its table entry, as a fraction."""
    try:
        currents = np.asarray(currents, dtype=float)
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError("pump currents or table entries are not numeric") from error
    if currents.shape != (PUMP_CODES, 2) or table.shape != (PUMP_CODES,):
        raise measure.MeasureError(f"pump currents of shape {currents.shape} and a table of shape {table.shape}, "
                                   f"expected {PUMP_CODES} codes")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(table))):
        raise measure.MeasureError("a pump current or table entry is not finite")
    if np.any(currents <= 0) or np.any(table <= 0):
        raise measure.MeasureError("a pump current or table entry is not positive")
    relative = currents.mean(axis=1) / currents[0].mean()
    return relative / table - 1


def worst_table_error(currents, table):
    """Table error of largest magnitude over codes 1 to 15, sign kept, as a fraction."""
    return measure.worst(table_errors(currents, table)[1:], "magnitude")


def pump_table(corner):
    started = child_cpu()
    table = committed_table(REGISTERS.read_text())
    currents, _ = blocks.read_pump_log(corner.run("pump_codes.sp", {}, "pump_codes"))
    errors = table_errors(currents, table)
    for code in range(1, PUMP_CODES):
        report(f"table_error_code{code}_pct", 100 * errors[code], 4)
    report("table_error_worst_pct", 100 * worst_table_error(currents, table), 4)
    np.savetxt(corner.folder / "pump.csv", currents, delimiter=",", header="i_up, i_down for codes 0 to 15")
    report("pump_table_cpu_s", child_cpu() - started)


def tracking_periods(corner):
    """f_osc at the tracking bands and control levels, from one band sweep a level, the top level first
    so that each level below takes its time step and dwell from the one above."""
    bands = list(TRACKING_BANDS)
    table = np.full((BANDS, len(CONTROL_RATIOS)), np.nan)
    for column in reversed(range(len(CONTROL_RATIOS))):
        shortest, longest = blocks.period_bounds(table, bands, column)
        table[bands, column] = blocks.band_sweep(corner, CONTROL_RATIOS[column], bands, shortest, longest)
    return table


def ilfd_tracking(corner):
    started = child_cpu()
    table = tracking_periods(corner)
    report("oscillator_cpu_s", child_cpu() - started)

    step = child_cpu()
    values = []
    for band, ratio, f_osc, f_ilfd in blocks.tracking_table(corner, table):
        value = measure.tracking(f_ilfd, f_osc)
        values.append(value)
        report(f"tracking_b{band}_v{round(ratio * 100)}_pct", 100 * value, 4)
    report("tracking_worst_pct", 100 * measure.worst(values, "magnitude"), 4)
    report("tracking_cpu_s", child_cpu() - step)
    report("ilfd_tracking_cpu_s", child_cpu() - started)


BENCHES_RUN = {"pump_table": pump_table, "ilfd_tracking": ilfd_tracking}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES_RUN))
    bench = parser.parse_args().bench
    try:
        corner = Corner()
        spice.prepare(corner.folder)
        BENCHES_RUN[bench](corner)
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"short bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
