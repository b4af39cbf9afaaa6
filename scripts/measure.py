import math
import re
from pathlib import Path

import numpy as np

ERROR_WORD = re.compile(r"\bError\b")
ERROR_PHRASE = re.compile(r"error:|\baborted\b|timestep too small|doAnalyses|"
                          r"unknown subckt|could not find", re.IGNORECASE)
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#()\[\]]*)\s*=\s*(\S+)")

BANDS = 32
BAND_VOLTAGES = 3
PUMP_CODES = 16

# a value printed by both .meas and print can differ in its last digit, so repeats match to 1 ppm
REPEAT_TOLERANCE = 1e-6


class MeasureError(ValueError):
    """An input that cannot give the figure asked for: missing, empty, non-finite, short or garbled."""


def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _increasing(name, values, minimum):
    array = _vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, value_name="v"):
    time = _increasing("t", t, 2)
    value = _vector(value_name, v, 2)
    if value.size != time.size:
        raise MeasureError(f"t has {time.size} samples but {value_name} has {value.size}")
    return time, value


def _window(t_start, t_stop):
    start = _scalar("t_start", t_start)
    stop = _scalar("t_stop", t_stop)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    return start, stop


def _window_inside(time, t_start, t_stop):
    start, stop = _window(t_start, t_stop)

    # allow for the rounding of the printed stop time
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the data "
                           f"({time[0]:g} to {time[-1]:g} s)")
    return max(start, time[0]), min(stop, time[-1])


def worst(values, key):
    """Pick the worst of values: key 'max' gives the largest, 'min' the least, and
    'magnitude' the value of largest absolute size with its sign kept (the first on a tie)."""
    array = _vector("values", values, 1)
    if key == "max":
        return float(array.max())
    if key == "min":
        return float(array.min())
    if key == "magnitude":
        return float(array[np.argmax(np.abs(array))])
    raise MeasureError(f"unknown key {key!r}, expected 'max', 'min' or 'magnitude'")


def _normalized_name(name):
    name = "".join(name.split()).lower()
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def read_wrdata(path, names):
    """Read an ngspice wrdata file of (scale, value) column pairs, one pair a vector in the
    order of names, and return {name: (time, value)}. A header line from wr_vecnames is
    checked against names."""
    names = list(names) if not isinstance(names, str) else [names]
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"names must be non-empty and distinct, got {names}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    width = 2 * len(names)

    # header from wr_vecnames
    first = lines[0][1][0]
    try:
        float(first)
    except ValueError:
        number, header = lines.pop(0)
        if len(header) != width:
            raise MeasureError(f"{path}:{number}: header has {len(header)} names, expected {width}")
        found = [_normalized_name(name) for name in header[1::2]]
        if found != [_normalized_name(name) for name in names]:
            raise MeasureError(f"{path}: header names {header[1::2]} do not match {names}")

    if len(lines) < 2:
        raise MeasureError(f"{path} holds {len(lines)} data rows, needs at least 2")
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {width} for {names}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a non-finite value")

    result = {}
    for index, name in enumerate(names):
        time = table[:, 2 * index]
        if np.any(np.diff(time) <= 0):
            raise MeasureError(f"{path}: time of {name} is not strictly increasing")
        result[name] = (time, table[:, 2 * index + 1])
    return result


def log_error(log_text):
    """The first error line of an ngspice log, or None. An aborted ngspice run still exits 0."""
    for line in log_text.splitlines():
        if ERROR_WORD.search(line) or ERROR_PHRASE.search(line):
            return line.strip()
    return None


def tagged_lines(log_text, tag, pattern):
    """The matches of pattern on every line of an ngspice log that starts with tag. A log with an
    error line, or a tagged line that the pattern does not read, fails."""
    error = log_error(log_text)
    if error:
        raise MeasureError(f"ngspice log holds an error line: {error}")
    matches = []
    for line in log_text.splitlines():
        line = line.strip()
        if not line.startswith(tag):
            continue
        match = pattern.match(line)
        if not match:
            raise MeasureError(f"cannot read line '{line}'")
        matches.append(match)
    return matches


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(text, names, source, every_line=False):
    """The 'name = value' lines of a script's output or results file, each named figure once and
    finite. With every_line, a line that is not one of the named figures fails too."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            if every_line and line.strip():
                raise MeasureError(f"{source}: cannot read '{line.strip()}'")
            continue
        if match.group(1) in figures:
            raise MeasureError(f"{source}: {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: cannot read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return figures


def read_measures(log_text, names):
    """Return {name: value} from the 'name = value' lines of an ngspice log. Names match
    without regard to case, because ngspice prints them in lower case."""
    if not isinstance(log_text, str) or not log_text.strip():
        raise MeasureError("the ngspice log is empty")
    names = list(names) if not isinstance(names, str) else [names]
    if not names:
        raise MeasureError("no measure names asked for")

    error = log_error(log_text)
    if error:
        raise MeasureError(f"ngspice log holds an error line: {error}")

    wanted = {name.lower(): name for name in names}
    found = {}
    for line in log_text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        token = match.group(2)
        try:
            value = float(token)
        except ValueError as error:
            raise MeasureError(f"measure {name} is not a number: {token!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"measure {name} is not finite: {token!r}")
        if name in found and not math.isclose(found[name], value, rel_tol=REPEAT_TOLERANCE):
            raise MeasureError(f"measure {name} printed with two values, {found[name]:g} and {value:g}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"measures missing from the log: {', '.join(missing)}")
    return found


def crossings(t, v, level, edge):
    """Times where v crosses level in the direction edge ('rise' or 'fall'), interpolated
    linearly between samples. A waveform that never crosses gives an empty array."""
    time, value = _waveform(t, v)
    level = _scalar("level", level)
    if edge == "rise":
        hits = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((value[:-1] > level) & (value[1:] <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - value[hits]) / (value[hits + 1] - value[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency from the rising crossings of level inside the window."""
    time, value = _waveform(t, v)
    start, stop = _window_inside(time, t_start, t_stop)
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level:g} V in the window, needs 3")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _lock_errors_ppm(out_edges, ref_edges, cycles, windows):
    cycles = _count("cycles", cycles)
    windows = _count("windows", windows)
    output = _increasing("out_edges", out_edges, cycles + 1)
    reference = _increasing("ref_edges", ref_edges, windows + 1)

    starts = list(range(reference.size - 1))
    final = np.searchsorted(output, reference[starts[-1]], side="left")
    if final + cycles >= output.size:
        starts.pop()
    starts = starts[-windows:]
    if len(starts) < windows:
        raise MeasureError(f"output edges cover {len(starts)} reference windows, needs {windows}")

    errors = []
    for index in starts:
        first = np.searchsorted(output, reference[index], side="left")
        if first + cycles >= output.size or output[first] >= reference[index + 1]:
            raise MeasureError(f"output edges do not cover the reference window at {reference[index]:g} s")
        ratio = (output[first + cycles] - output[first]) / (reference[index + 1] - reference[index])
        errors.append((ratio - 1) * 1e6)
    return np.array(errors)


def lock_error_ppm(out_edges, ref_edges, cycles=24, windows=20):
    """Largest magnitude over the last reference windows of the error of cycles output
    periods against one reference period, in ppm (never negative)."""
    return abs(worst(_lock_errors_ppm(out_edges, ref_edges, cycles, windows), "magnitude"))


def _phase_offsets(feedback, reference, period):
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    offsets = np.where(np.abs(late) < np.abs(early), late, early)
    gap = np.max(np.abs(offsets))
    if gap > period / 2:
        raise MeasureError(f"a reference edge has no feedback edge within half a period "
                           f"({gap:g} s against {period:g} s)")
    return offsets


def phase_offsets(fb_edges, ref_edges):
    """For each reference edge the nearest feedback edge minus the reference edge, in
    seconds. Positive means the feedback lags the reference."""
    feedback = _increasing("fb_edges", fb_edges, 1)
    reference = _increasing("ref_edges", ref_edges, 2)
    return _phase_offsets(feedback, reference, float(np.median(np.diff(reference))))


def static_phase_error_ps(fb_edges, ref_edges, t_start, t_stop):
    """Mean phase offset over the reference edges inside the window, in ps, signed as
    phase_offsets (positive when the feedback lags)."""
    feedback = _increasing("fb_edges", fb_edges, 1)
    reference = _increasing("ref_edges", ref_edges, 2)
    start, stop = _window(t_start, t_stop)
    period = float(np.median(np.diff(reference)))
    inside = reference[(reference >= start) & (reference <= stop)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} reference edges in the window, needs 2")
    return float(np.mean(_phase_offsets(feedback, inside, period)) * 1e12)


def ref_spur_dbc(out_edges, f_ref, t_start, t_stop):
    """Reference spur of the output in dBc, one sideband of narrow-band phase modulation,
    from the component at f_ref of the edge time error over the whole reference cycles
    that fit in the window from t_start."""
    edges = _increasing("out_edges", out_edges, 8)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    start, stop = _window(t_start, t_stop)
    cycles = math.floor((stop - start) * f_ref * (1 + 1e-9))
    if cycles < 4:
        raise MeasureError(f"the window holds {cycles} reference cycles, needs 4")
    stop = start + cycles / f_ref

    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 8:
        raise MeasureError(f"{inside.size} output edges in the window, needs 8")
    periods = np.diff(inside)
    typical = float(np.median(periods))
    if np.any(periods > 1.5 * typical) or np.any(periods < 0.5 * typical):
        raise MeasureError("output edges are missing or doubled inside the window")
    if inside[0] - start > 1.5 * typical or stop - inside[-1] > 1.5 * typical:
        raise MeasureError("output edges do not cover the window")
    if typical * f_ref > 0.25:
        raise MeasureError(f"output period {typical:g} s is too long to sample a spur at {f_ref:g} Hz")

    # the line and the sinusoid are fitted together, because over a finite record a
    # sinusoid is not orthogonal to a ramp and a line fitted first would absorb part of it
    index = np.arange(inside.size, dtype=float)
    phase = 2 * math.pi * f_ref * inside
    basis = np.column_stack([np.ones_like(index), index / index[-1], np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, inside - inside[0], rcond=None)
    period = coefficients[1] / index[-1]
    amplitude = math.hypot(coefficients[2], coefficients[3])
    if period <= 0 or amplitude <= 0:
        raise MeasureError("the edge times give no measurable spur")

    beta = 2 * math.pi * amplitude / period
    return 20 * math.log10(beta / 2)


def power_mw(t, i_supply, vdd, t_start, t_stop):
    """Mean supply power in mW over the window. i_supply is the current delivered by the
    supply, positive for a consuming circuit."""
    vdd = _scalar("vdd", vdd, positive=True)
    power = vdd * mean_level(t, i_supply, t_start, t_stop) * 1e3
    if power <= 0:
        raise MeasureError(f"mean supply power {power:g} mW is not positive; check the current's sign")
    return power


def mean_level(t, v, t_start, t_stop):
    """Time average of v over the window, by the trapezoid rule on the samples and the
    interpolated window ends."""
    time, value = _waveform(t, v)
    start, stop = _window_inside(time, t_start, t_stop)
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    samples = np.interp(points, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


def settling_time(times, values, band, final):
    """The first of times after which every value stays within band of final, or None when
    the last value is outside it."""
    time = _increasing("times", times, 1)
    value = _vector("values", values, 1)
    if value.size != time.size:
        raise MeasureError(f"times has {time.size} values but values has {value.size}")
    band = _scalar("band", band, positive=True)
    final = _scalar("final", final)
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1])


def exponential_fit(times, values, tau_min, tau_max):
    """Fit values = final + amplitude * exp(-times / tau) by least squares over a log grid of tau
    between tau_min and tau_max, and return (final, amplitude, tau). A best tau at either end of
    the grid means the data hold no such decay, and fails."""
    time = _increasing("times", times, 4)
    value = _vector("values", values, 4)
    if value.size != time.size:
        raise MeasureError(f"times has {time.size} values but values has {value.size}")
    tau_min = _scalar("tau_min", tau_min, positive=True)
    tau_max = _scalar("tau_max", tau_max, positive=True)
    if tau_max <= tau_min:
        raise MeasureError("tau_max must exceed tau_min")
    best = None
    taus = np.geomspace(tau_min, tau_max, 400)
    for index, tau in enumerate(taus):
        basis = np.column_stack([np.ones(time.size), np.exp(-time / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual = float(np.sum((basis @ coefficients - value) ** 2))
        if best is None or residual < best[0]:
            best = (residual, index, coefficients)
    _, index, (final, amplitude) = best
    if index in (0, taus.size - 1):
        raise MeasureError(f"no decay between {tau_min:g} and {tau_max:g} s fits the values")
    return float(final), float(amplitude), float(taus[index])


def _band_table(freq):
    try:
        table = np.asarray(freq, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("band frequencies are not numeric") from error
    if table.shape != (BANDS, BAND_VOLTAGES):
        raise MeasureError(f"band frequencies must be {BANDS} x {BAND_VOLTAGES}, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("band frequencies must be finite and positive")
    return table


def band_overlap_pct(freq):
    """Least overlap of adjacent bands in percent of the narrower span (negative for a gap).
    freq holds bands 0 to 31 in rows and 0.30, 0.50 and 0.70 of vdd in columns."""
    table = _band_table(freq)
    low = table.min(axis=1)
    high = table.max(axis=1)
    span = high - low
    if np.any(span <= 0):
        raise MeasureError(f"band {int(np.argmin(span))} does not tune")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return worst(shared / np.minimum(span[:-1], span[1:]) * 100, "min")


def range_ghz(freq):
    """Lowest and highest frequency over every band and control voltage, in GHz."""
    table = _band_table(freq)
    return float(table.min()) / 1e9, float(table.max()) / 1e9


def pump_steps(currents):
    """Span I15/I0, least step and largest step in percent, for pump codes 0 to 15."""
    current = _vector("currents", currents, PUMP_CODES)
    if current.size != PUMP_CODES:
        raise MeasureError(f"expected {PUMP_CODES} pump currents, got {current.size}")
    if np.any(current <= 0):
        raise MeasureError("pump currents must be positive")
    steps = (current[1:] / current[:-1] - 1) * 100
    return float(current[-1] / current[0]), worst(steps, "min"), worst(steps, "max")


def tracking(f_ilfd, f_osc):
    """Free-running tracking error of the divider, 2*f_ilfd/f_osc - 1, as a fraction.
    Accepts scalars or arrays of equal shape."""
    try:
        divider = np.asarray(f_ilfd, dtype=float)
        oscillator = np.asarray(f_osc, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("tracking frequencies are not numeric") from error
    if divider.shape != oscillator.shape or divider.size == 0:
        raise MeasureError(f"f_ilfd {divider.shape} and f_osc {oscillator.shape} do not pair up")
    if not (np.all(np.isfinite(divider)) and np.all(np.isfinite(oscillator))):
        raise MeasureError("tracking frequencies must be finite")
    if np.any(divider <= 0) or np.any(oscillator <= 0):
        raise MeasureError("tracking frequencies must be positive")
    error = 2 * divider / oscillator - 1
    return float(error) if error.ndim == 0 else error


def worst_tracking(pairs):
    """Tracking error of largest magnitude over (f_ilfd, f_osc) pairs, sign kept."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no tracking pairs")
    values = []
    for pair in pairs:
        try:
            f_ilfd, f_osc = pair
        except (TypeError, ValueError) as error:
            raise MeasureError(f"tracking pair {pair!r} is not (f_ilfd, f_osc)") from error
        values.append(tracking(f_ilfd, f_osc))
    return worst(values, "magnitude")
