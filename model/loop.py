import math
import sys
from dataclasses import dataclass
from pathlib import Path

import control
import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_params  # noqa: E402
import registers  # noqa: E402

FC_TARGET = 7.75e6
BANDS = 32
PUMP_CODES = 16
COUNT_CYCLES = 128

# register formats of hebilock_trim
TABLE_ONE = 4096
COUNT_LIMIT = 1 << 15
DIVISOR_LIMIT = (1 << 17) - 1
GAIN_COUNT_MIN = 24
GAIN_COUNT_MAX = 480

# The gain counts are each within one count, and the logic rounds its curvature correction to a
# quarter count.
COUNT_ERROR = 2.125

CAPACITOR_SPREAD = 0.10
PUMP_SIGMA_FACTOR = 3


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    vdd: float
    f_ref: float
    bands: np.ndarray
    pump: np.ndarray
    pump_table: np.ndarray
    filter: dict
    ladder: tuple
    pump_sigma: float = None


def read_parameters(path):
    """The records that the loop model needs, each one required, through the blocks bench's reader."""
    try:
        records = model_params.read(path)
        r1, c1, c2, r3, c3 = records.fields("filter")
        return Parameters(vdd=records.value("vdd"), f_ref=records.value("f_ref"), bands=records.table("band"),
                          pump=records.table("pump"), pump_table=records.table("pump_table")[:, 0],
                          filter={"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3},
                          ladder=tuple(records.fields("ladder")), pump_sigma=records.value("pump_sigma"))
    except model_params.ModelParamsError as error:
        raise ModelError(str(error)) from None


def band_frequency(parameters, band, vctrl):
    """The oscillator's quadratic through its three points, as model/parameter_file.sv has it."""
    low, mid, high = parameters.bands[band]
    u = (vctrl / parameters.vdd - 0.5) / 0.2
    slope = (high - low) / 2
    curve = (high + low - 2 * mid) / 2
    if u > 1:
        return high + (u - 1) * (slope + 2 * curve)
    if u < -1:
        return low + (u + 1) * (slope - 2 * curve)
    return mid + u * slope + u * u * curve


def band_gain(parameters, band, vctrl):
    """Kvco in Hz/V, the slope of band_frequency."""
    low, mid, high = parameters.bands[band]
    u = min(max((vctrl / parameters.vdd - 0.5) / 0.2, -1.0), 1.0)
    return ((high - low) / 2 + u * (high + low - 2 * mid)) / (0.2 * parameters.vdd)


def pump_current(parameters, code):
    return float(parameters.pump[code].mean())


def filter_impedance(values, unit=1.0):
    """vctrl over the pump current: R1 and C1, C2 at cp, then R3 and C3.

    Y(cp) = sC1/(1 + sR1C1) + sC2 + sC3/(1 + sR3C3), and vctrl = v(cp)/(1 + sR3C3), so
    vctrl/I = (1 + sR1C1) / (s [C1 (1 + sR3C3) + C2 (1 + sR1C1)(1 + sR3C3) + C3 (1 + sR1C1)]).
    The variable is in radians per unit seconds.
    """
    s = control.tf("s") / unit
    r1, c1, c2, r3, c3 = (values[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    zero = 1 + s * r1 * c1
    extra = 1 + s * r3 * c3
    return zero / (s * (c1 * extra + c2 * zero * extra + c3 * zero))


def open_loop(pump_a, kvco_hz_per_v, ratio, values, unit=1.0):
    """Rational part of the open-loop gain: Icp/2pi, the filter, 2pi Kvco/s and 1/N."""
    s = control.tf("s") / unit
    detector = pump_a / (2 * math.pi)
    oscillator = 2 * math.pi * kvco_hz_per_v / s
    return detector * filter_impedance(values, unit) * oscillator / ratio


def sampling_delay(f_ref):
    """The detector samples once a reference period, about half a period of delay."""
    return 0.5 / f_ref


def margins(pump_a, kvco_hz_per_v, ratio, values, f_ref):
    """Unity-gain frequency in Hz and phase margin in degrees, the delay taken at crossover."""
    gain = open_loop(pump_a, kvco_hz_per_v, ratio, values)
    _, rational_margin, _, crossover = control.margin(gain)
    if not (math.isfinite(crossover) and crossover > 0):
        raise ModelError("open-loop gain never crosses unity")
    margin = rational_margin - math.degrees(crossover * sampling_delay(f_ref))
    return crossover / (2 * math.pi), margin


def phase_step(pump_a, kvco_hz_per_v, ratio, values, f_ref, step_s=100e-12, span_s=500e-9, order=6):
    """Feedback minus reference edge time after the reference edges are delayed by step_s."""
    # time in ns, because poles near 1e9 rad/s overflow the step response's matrix exponential in seconds
    unit = 1e-9
    numerator, denominator = control.pade(sampling_delay(f_ref) / unit, order)
    delay = control.tf(numerator, denominator)
    error = control.feedback(1, open_loop(pump_a, kvco_hz_per_v, ratio, values, unit) * delay)
    time = np.linspace(0, span_s, 2001)
    response = control.step_response(error, time / unit)
    return time, -step_s * np.asarray(response.outputs).ravel()


def pump_offset(up_a, down_a, pulse_s):
    """Feedback minus reference at which the model's detector and pump deliver no net charge. Both
    sources stay on for the reset pulse, and the weaker one stays on longer by this offset."""
    if not (up_a > 0 and down_a > 0 and pulse_s > 0):
        raise ModelError(f"pump currents {up_a:g} and {down_a:g} A and pulse {pulse_s:g} s must be positive")
    return pulse_s * (down_a - up_a) / min(up_a, down_a)


def settled_offset(up_a, down_a, pulse_s, path_skew_s):
    """Feedback minus reference at which the model's loop settles, its detector's reference path
    path_skew_s slower than its feedback path."""
    return pump_offset(up_a, down_a, pulse_s) + path_skew_s


@dataclass
class LockState:
    ratio: int
    band: int
    vctrl: float
    code: int
    curvature: float


def gain_curvature(parameters):
    """Rise of the gain from the middle tap to the high tap over the gain at the middle tap, mean of all bands."""
    _, v_mid, v_hi = parameters.ladder
    return float(np.mean([band_gain(parameters, band, v_hi) / band_gain(parameters, band, v_mid) - 1
                          for band in range(BANDS)]))


def trim_gain(parameters, state):
    """The gain that the trim takes for the lock point, in Hz/V, and its count over the tap step.

    The logic places the lock point between the taps linearly in the counts, at
    x = (2 f_N - f_lo - f_hi) / (f_hi - f_lo) half tap steps above the middle tap, and scales the
    chord by 1 + curvature x.
    """
    v_lo, _, v_hi = parameters.ladder
    f_lo = band_frequency(parameters, state.band, v_lo)
    f_hi = band_frequency(parameters, state.band, v_hi)
    if f_hi <= f_lo:
        raise ModelError(f"band {state.band} shows no gain between the forcing taps")
    target = 2 * (8 + state.ratio) * parameters.f_ref
    place = (2 * target - f_lo - f_hi) / (f_hi - f_lo)
    scale = 1 + state.curvature * place
    if scale <= 0:
        raise ModelError(f"band {state.band} leaves no gain at the lock point for curvature {state.curvature}")
    return scale * (f_hi - f_lo) / (v_hi - v_lo), scale * COUNT_CYCLES * (f_hi - f_lo) / parameters.f_ref


def gain_count(f_osc, f_ref):
    """The logic's gain count, both edges of fcnt (f_osc/2) over COUNT_CYCLES reference cycles, to the
    nearest whole count, which is the likelier of the two counts a gate can catch."""
    return int(round(COUNT_CYCLES * f_osc / f_ref))


def logic_registers():
    """What the trim reads after the model's bring-up: trim_constant and gain_curvature at their resets,
    which bring-up leaves alone, and the pump table as bring-up writes it from the pump_table records."""
    try:
        source = registers.load(registers.SOURCE.read_text())
    except registers.RegisterError as error:
        raise ModelError(str(error)) from None
    resets = {register["name"]: register["resets"] for register in source["register"]}
    table = [int(value * TABLE_ONE + 0.5) for value in model_params.PUMP_TABLE]
    return resets["trim_constant"][0], resets["gain_curvature"][0], table


def logic_trim_code(count_low, count_high, modulus, constant, curvature, table):
    """The pump code that hebilock_trim picks, in its own integer arithmetic, and the quotient c M / delta_lock
    in the table's format that it matches. A gain count outside the logic's plausible range fails, as the
    calibration does."""
    if not (0 <= count_low < COUNT_LIMIT and 0 <= count_high < COUNT_LIMIT):
        raise ModelError(f"gain counts {count_low} and {count_high} do not fit 15 bits")
    if not (8 <= modulus <= 12 and 0 <= constant < 1 << 16 and 0 <= curvature < 1 << 8):
        raise ModelError(f"modulus {modulus}, constant {constant} or curvature {curvature} out of range")
    if len(table) != PUMP_CODES or not all(0 <= entry < 1 << 16 for entry in table):
        raise ModelError("the pump table needs 16 entries of 16 bits")
    delta = count_high - count_low
    if not GAIN_COUNT_MIN <= delta <= GAIN_COUNT_MAX:
        raise ModelError(f"gain count {delta} outside {GAIN_COUNT_MIN} to {GAIN_COUNT_MAX}, the calibration fails")

    # delta_lock in quarter counts, the curvature's product rounded and shifted down arithmetically
    offset = 512 * modulus - count_low - count_high
    quarters = 4 * delta + ((offset * curvature + 32) >> 6)
    divisor = min(max(quarters, 1), DIVISOR_LIMIT)
    quotient = ((constant * modulus) << 6) // divisor

    # nearest entry, the lower code on a tie
    errors = [abs(entry - quotient) for entry in table]
    return errors.index(min(errors)), quotient


def stack_terms(parameters, state, reference):
    """The bandwidth stack at one lock state, each term a fraction of the bandwidth.

    reference is the committed typical characterisation on which the trim constant and the pump
    table rest.
    """
    if parameters.pump_sigma is None:
        raise ModelError("no pump sigma measured by the blocks bench")
    table = parameters.pump_table
    code = state.code
    steps = [table[k + 1] / table[k] - 1 for k in (code - 1, code) if 0 <= k < PUMP_CODES - 1]
    measured = parameters.pump.mean(axis=1)
    gain, count = trim_gain(parameters, state)

    def icp_r1(p):
        return p.pump[0].mean() * p.filter["r1"] / p.vdd

    return {
        "half_trim_step": 0.5 * max(steps),
        "pump_table": abs(measured[code] / measured[0] / table[code] - 1),
        "icp_r1": abs(icp_r1(parameters) / icp_r1(reference) - 1),
        "gain_measurement": abs(gain / band_gain(parameters, state.band, state.vctrl) - 1) + COUNT_ERROR / count,
        "capacitor_spread": capacitor_spread(parameters, state, trim_target(reference)),
        "pump_mismatch": PUMP_SIGMA_FACTOR * parameters.pump_sigma,
    }


def trim_target(reference):
    """The Icp R1 Kvco / (2 pi N) at which the unity gain is FC_TARGET with the reference's filter.

    C2 and C3 take part of the pump current near the crossover, so the unity gain lies below
    Icp R1 Kvco / (2 pi N). The open-loop gain rests on Icp Kvco / N alone, so one gain and ratio serve.
    """
    r1 = reference.filter["r1"]

    def unity(target):
        return margins(2 * math.pi * target / r1, 1.0, 1, reference.filter, reference.f_ref)[0]

    try:
        return optimize.brentq(lambda target: unity(target) - FC_TARGET, FC_TARGET / 2, 2 * FC_TARGET, xtol=1.0)
    except ValueError:
        raise ModelError(f"no trim target within a factor of 2 of {FC_TARGET / 1e6} MHz") from None


def trim_constant(reference):
    """The constant c of the trim, for which the code of relative current c M / delta meets the trim target.

    delta is the gain count over the forced step, COUNT_CYCLES Kvco (v_hi - v_lo) / f_ref, and the code's
    current is that relative current times the code 0 current.
    """
    v_lo, _, v_hi = reference.ladder
    current_r1 = reference.pump[0].mean() * reference.filter["r1"]
    return 4 * math.pi * COUNT_CYCLES * (v_hi - v_lo) * trim_target(reference) / (current_r1 * reference.f_ref)


def ideal_current(parameters, state, target):
    """The pump current that puts Icp R1 Kvco / (2 pi N) at target, at the lock state."""
    kvco = band_gain(parameters, state.band, state.vctrl)
    return 2 * math.pi * 2 * (8 + state.ratio) * target / (parameters.filter["r1"] * kvco)


def capacitor_spread(parameters, state, target):
    """Largest move of the unity gain when every capacitor moves by the spread, Icp R1 held."""
    kvco = band_gain(parameters, state.band, state.vctrl)
    ratio = 2 * (8 + state.ratio)
    pump_a = ideal_current(parameters, state, target)
    centre, _ = margins(pump_a, kvco, ratio, parameters.filter, parameters.f_ref)
    moves = []
    for scale in (1 - CAPACITOR_SPREAD, 1 + CAPACITOR_SPREAD):
        values = dict(parameters.filter)
        for key in ("c1", "c2", "c3"):
            values[key] *= scale
        moved, _ = margins(pump_a, kvco, ratio, values, parameters.f_ref)
        moves.append(abs(moved / centre - 1))
    return max(moves)


def loop_at(parameters, state, reference):
    """Unity gain and margin as trimmed, and at both ends of the stack."""
    kvco = band_gain(parameters, state.band, state.vctrl)
    ratio = 2 * (8 + state.ratio)
    values = parameters.filter
    trimmed = pump_current(parameters, state.code)
    fc, margin = margins(trimmed, kvco, ratio, values, parameters.f_ref)

    terms = stack_terms(parameters, state, reference)
    stack = sum(terms.values())
    ideal = ideal_current(parameters, state, trim_target(reference))

    # A stack of 100% or more leaves the low end no pump current, so that loop has no bandwidth and no margin.
    if stack < 1:
        fc_low, margin_low = margins(ideal * (1 - stack), kvco, ratio, values, parameters.f_ref)
    else:
        fc_low, margin_low = 0.0, 0.0
    fc_high, margin_high = margins(ideal * (1 + stack), kvco, ratio, values, parameters.f_ref)
    return {"ratio": ratio, "band": state.band, "vctrl": state.vctrl, "code": state.code,
            "kvco": kvco, "pump_a": trimmed, "fc": fc, "margin": margin, "terms": terms, "stack": stack,
            "fc_low": min(fc_low, fc), "fc_high": max(fc_high, fc),
            "margin_worst": min(margin, margin_low, margin_high),
            "inside_stack": fc_low <= fc <= fc_high}


def summary(rows):
    """The three figures that the specification holds, worst over the ratios."""
    if not rows:
        raise ModelError("no lock state to judge")
    return {"bandwidth_min_mhz": min(row["fc_low"] for row in rows) / 1e6,
            "bandwidth_max_mhz": max(row["fc_high"] for row in rows) / 1e6,
            "phase_margin_deg": min(row["margin_worst"] for row in rows)}
