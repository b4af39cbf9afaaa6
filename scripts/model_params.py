import math
import sys
from pathlib import Path

import numpy as np

F_REF = 250e6
CORNERS = ("tt", "ss", "ff")

# record name: number of fields after the name; the first field of an indexed record is its index
FIELDS = {"corner": 1, "vdd": 1, "f_ref": 1, "band": 4, "pump": 3, "pump_table": 2, "pump_sigma": 1, "filter": 5,
          "ladder": 3, "ilfd": 3, "bias": 2, "pfd": 1, "count_div2": 1, "divider": 1, "phase_spacing": 6}
INDEXED = {"band": 32, "pump": 16, "pump_table": 16}

# Register table that bring-up writes: code k current over code 0 current, the mean of up and down,
# from benches/pump_codes.sp in the blocks bench at tt on the schematic. It is not re-measured at
# other corners, so that a pump whose steps move at a corner shows as a gap between the pump and
# pump_table records.
PUMP_TABLE = (1.0000, 1.1681, 1.3648, 1.5939, 1.8632, 2.1763, 2.5427, 2.9696,
              3.4734, 4.0569, 4.7395, 5.5346, 6.4604, 7.5446, 8.8122, 10.2868)

# highest inputs of count_div2 and the divider, from their benches in doc/dividers.md at every
# corner; the frequency lists of those benches stopped at these values, so they are lower bounds
COUNT_DIV2_F_MAX = 14e9
DIVIDER_F_MAX = 6e9

# largest spacing error of an ILFD phase that the model takes, as its divider does
PHASE_SPACING_MAX = 50e-12

# share of the settling error over which the bias fit is made
FIT_HIGH = 0.5
FIT_LOW = 0.02


class ModelParamsError(ValueError):
    """A parameter file or a fit input that cannot give what is asked of it."""


class ModelParams:
    def __init__(self, records, source):
        self._records = records
        self.source = source

    def fields(self, name):
        """Fields of a record that appears once, as floats (the corner record as its name)."""
        if name in INDEXED:
            raise ModelParamsError(f"{name} is an indexed record; use table()")
        if name not in self._records:
            raise ModelParamsError(f"{self.source}: no {name} record")
        return self._records[name]

    def value(self, name):
        fields = self.fields(name)
        if len(fields) != 1:
            raise ModelParamsError(f"{name} has {len(fields)} fields; use fields()")
        return fields[0]

    def table(self, name):
        """Rows of an indexed record in index order, without the index, as an array."""
        if name not in INDEXED:
            raise ModelParamsError(f"{name} is not an indexed record")
        rows = self._records.get(name, {})
        missing = [index for index in range(INDEXED[name]) if index not in rows]
        if missing:
            raise ModelParamsError(f"{self.source}: {name} lacks indices {missing}")
        return np.array([rows[index] for index in range(INDEXED[name])])

    def has(self, name):
        return name in self._records

    def row(self, name, index):
        """One row of an indexed record, for a file that holds only the rows a bench needs."""
        if name not in INDEXED:
            raise ModelParamsError(f"{name} is not an indexed record")
        if index not in self._records.get(name, {}):
            raise ModelParamsError(f"{self.source}: no {name} {index} record")
        return self._records[name][index]


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise ModelParamsError(f"{where}: '{token}' is not a number")
    if not math.isfinite(value):
        raise ModelParamsError(f"{where}: '{token}' is not finite")
    return value


def _check(name, values, where):
    if name == "ilfd":
        # The edges need not hold the free-running point. Under strong injection a ring that free-runs
        # far from half its input still divides, and its measured range then lies to one side.
        if not -1 < values[1] < values[2]:
            raise ModelParamsError(f"{where}: ilfd needs -1 < LOCK_LOW < LOCK_HIGH")
        # Leave the offset open above, so that a divider free-running at f_osc (offset 1) reaches the
        # model as the fault it is. Only a positive frequency bounds it.
        if values[0] <= -1:
            raise ModelParamsError(f"{where}: ilfd offset {values[0]} gives no positive free-running frequency")
    elif name == "phase_spacing":
        if any(abs(value) > PHASE_SPACING_MAX for value in values):
            raise ModelParamsError(f"{where}: a phase spacing error lies beyond {PHASE_SPACING_MAX * 1e12:g} ps")
    elif name == "bias":
        if values[0] <= 0 or values[1] < 0:
            raise ModelParamsError(f"{where}: bias needs TAU > 0 and DELAY >= 0")
    elif any(value <= 0 for value in values):
        raise ModelParamsError(f"{where}: {name} values must be positive")


def parse(text, source="model_params.txt"):
    """Read the records of a parameter file. Any line that is not a comment, a blank or a
    well-formed record fails, as does a record given twice."""
    records = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}:{number}"
        words = line.split()
        name, tokens = words[0], words[1:]
        if name not in FIELDS:
            raise ModelParamsError(f"{where}: unknown record '{name}'")
        if len(tokens) != FIELDS[name]:
            raise ModelParamsError(f"{where}: {name} takes {FIELDS[name]} fields, got {len(tokens)}")

        if name == "corner":
            if tokens[0] not in CORNERS:
                raise ModelParamsError(f"{where}: unknown corner '{tokens[0]}'")
            values = (tokens[0],)
        elif name in INDEXED:
            if not tokens[0].isdigit() or int(tokens[0]) >= INDEXED[name]:
                raise ModelParamsError(f"{where}: {name} index '{tokens[0]}' is not 0 to {INDEXED[name] - 1}")
            values = tuple(_number(token, where) for token in tokens[1:])
            _check(name, values, where)
            rows = records.setdefault(name, {})
            index = int(tokens[0])
            if index in rows:
                raise ModelParamsError(f"{where}: {name} {index} given twice")
            rows[index] = values
            continue
        else:
            values = tuple(_number(token, where) for token in tokens)
            _check(name, values, where)

        if name in records:
            raise ModelParamsError(f"{where}: {name} given twice")
        records[name] = values
    return ModelParams(records, source)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelParamsError(f"cannot read {path}: {error}")
    return parse(text, str(path))


def settling_fit(time, voltage, t_enable):
    """Time constant and dead time of a first-order step that starts t_enable + delay and
    settles to the last sample, fitted to the log of the settling error while that error
    falls from FIT_HIGH to FIT_LOW of the step."""
    try:
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError):
        raise ModelParamsError("settling data is not numeric")
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 10:
        raise ModelParamsError("settling data needs equal time and voltage vectors of at least 10 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) <= 0):
        raise ModelParamsError("settling data is not finite or its time does not increase")
    if not time[0] <= t_enable < time[-1]:
        raise ModelParamsError(f"enable time {t_enable:g} s is outside the data")

    start = float(np.interp(t_enable, time, voltage))
    final = voltage[-1]
    if abs(final - start) < 1e-6:
        raise ModelParamsError("the voltage does not move after enable")
    error = (final - voltage) / (final - start)
    after = time > t_enable
    chosen = after & (error <= FIT_HIGH) & (error >= FIT_LOW)
    if np.count_nonzero(chosen) < 5:
        raise ModelParamsError("too few samples between half and two percent of the step")
    slope, intercept = np.polyfit(time[chosen], np.log(error[chosen]), 1)
    if slope >= 0:
        raise ModelParamsError("the settling error does not fall")
    tau = -1 / slope
    delay = -intercept / slope - t_enable
    return float(tau), float(max(delay, 0.0))


def ilfd_record_edges(low, high, tracking):
    """Locking edges about the divider's natural input, 2 f_free = f_osc (1 + tracking), from edges
    measured about the operating point, where the input is f_osc."""
    if not low < 0 < high:
        raise ModelParamsError(f"locking edges {low:g} and {high:g} do not hold the operating point")
    if tracking <= -1:
        raise ModelParamsError(f"tracking {tracking:g} gives no positive free-running frequency")
    return (1 + low) / (1 + tracking) - 1, (1 + high) / (1 + tracking) - 1


def write(path, corner, vdd, bands, pump, filter_values, ladder, ilfd, bias, pfd_pulse, pump_sigma, spacing=None,
          spacing_seed=None):
    """Write the parameter file of one corner from what the blocks bench measured. ilfd is the
    offset and the two locking edges about the natural input, pump_sigma a fraction of the mean, and
    spacing the six phases' spacing errors in seconds, a design draw of spacing_seed."""
    bands = np.asarray(bands, dtype=float)
    pump = np.asarray(pump, dtype=float)
    if bands.shape != (INDEXED["band"], 3) or pump.shape != (INDEXED["pump"], 2):
        raise ModelParamsError(f"band table {bands.shape} or pump table {pump.shape} has the wrong shape")
    if len(ilfd) != 3:
        raise ModelParamsError(f"ilfd takes an offset and two edges, got {len(ilfd)} values")
    lines = [f"# written by scripts/model_params.py from the blocks bench at corner {corner}",
             "# ilfd: the offset is the mean free-running tracking measured at this corner, and the locking "
             "edges were measured at band 15 and v_mid and taken about the free-running point there",
             "# pump: held currents times the share of them that the pump gives the loop filter, measured at two codes",
             "# pump_sigma: worst code current sigma over sixteen mismatch seeds at the codes the trim chooses",
             "# pump_table: relative currents of the committed tt characterisation, not re-measured",
             "# count_div2, divider: lower bounds of the highest input from the divider benches, not measured here",
             f"corner {corner}",
             f"vdd {vdd:.6g}",
             f"f_ref {F_REF:.6g}"]
    lines += [f"band {k} {row[0]:.7g} {row[1]:.7g} {row[2]:.7g}" for k, row in enumerate(bands)]
    lines += [f"pump {k} {row[0]:.6g} {row[1]:.6g}" for k, row in enumerate(pump)]
    lines += [f"pump_table {k} {value:.5g}" for k, value in enumerate(PUMP_TABLE)]
    lines += [f"pump_sigma {pump_sigma:.5g}",
              "filter " + " ".join(f"{value:.6g}" for value in filter_values),
              "ladder " + " ".join(f"{value:.6g}" for value in ladder),
              "ilfd " + " ".join(f"{value:.5g}" for value in ilfd),
              f"bias {bias[0]:.5g} {bias[1]:.5g}",
              f"pfd {pfd_pulse:.5g}",
              f"count_div2 {COUNT_DIV2_F_MAX:.5g}",
              f"divider {DIVIDER_F_MAX:.5g}"]
    if spacing is not None:
        if len(spacing) != 6:
            raise ModelParamsError(f"phase_spacing takes six errors, got {len(spacing)}")
        lines += [f"# phase_spacing: a design draw of six errors with 7.5 ps sigma, seed {spacing_seed}, not measured here",
                  "phase_spacing " + " ".join(f"{value:.5g}" for value in spacing)]
    text = "\n".join(lines) + "\n"

    # the file must read back whole before it is written
    parse(text, str(path))
    Path(path).write_text(text)
    return text


def main():
    if len(sys.argv) != 2:
        print("usage: model_params.py FILE", file=sys.stderr)
        return 2
    try:
        params = read(sys.argv[1])
        params.table("band")
        params.table("pump")
        params.table("pump_table")
        params.value("pump_sigma")
    except ModelParamsError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(f"{sys.argv[1]}: corner {params.value('corner')}, every band, pump and pump_table row and "
          "the pump sigma present")
    return 0


if __name__ == "__main__":
    sys.exit(main())
