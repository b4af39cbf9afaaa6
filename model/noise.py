import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

BOLTZMANN = 1.380649e-23
F_LOW = 1e4
F_HIGH = 1e8
OFFSETS = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 161)
SOURCES = ("ring_thermal", "ring_flicker", "bias", "pump", "filter")
LABEL = "estimate from simulated sensitivities and device noise"


class NoiseError(ValueError):
    pass


def _array(name, values, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numeric") from None
    if shape is not None and array.shape[1:] != shape[1:]:
        raise NoiseError(f"{name} of shape {array.shape}, expected (n,) + {shape[1:]}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} is empty or holds a non-finite value")
    return array


def periodic(positions, values, grid):
    """Values known at positions in [0, 1) of a cycle, interpolated linearly onto grid round the cycle."""
    positions = _array("positions", positions)
    values = _array("values", values)
    if positions.shape != values.shape or positions.size < 2:
        raise NoiseError("positions and values must pair up, at least two of them")
    if np.any(positions < 0) or np.any(positions >= 1):
        raise NoiseError("positions must lie in [0, 1)")
    order = np.argsort(positions)
    return np.interp(grid, positions[order], values[order], period=1.0)


def ring_terms(isf, frozen, points=720):
    """Per tap, the cycle averages that set the ring's phase noise and its line sensitivities.

    isf[tap] holds (position, dphi/dq in rad/C); frozen[tap] holds (position, white A^2/Hz,
    flicker A^2, and dI/dV of vctrl, vbn and vbp in A/V). The white term is the mean of h^2 S_w,
    Gamma_rms^2 i_n^2 / q_max^2 in Hajimiri and Lee's form. The flicker term is the square of
    the mean of h sqrt(S_f), Gamma_dc^2 in theirs, taken apart for the parts of the cycle where h
    is positive and negative, since those are the tap's pull-up and pull-down devices, whose
    noise is uncorrelated. A line's gain is the mean of h dI/dV, in rad/s per volt."""
    grid = (np.arange(points) + 0.5) / points
    white = flicker = 0.0
    gains = np.zeros(3)
    if sorted(isf) != sorted(frozen) or not isf:
        raise NoiseError(f"ISF taps {sorted(isf)} and frozen taps {sorted(frozen)} differ")
    for tap in isf:
        samples = _array(f"isf of tap {tap}", isf[tap], (0, 2))
        points_frozen = _array(f"frozen points of tap {tap}", frozen[tap], (0, 6))
        if np.any(points_frozen[:, 1] < 0) or np.any(points_frozen[:, 2] < 0):
            raise NoiseError(f"a noise density of tap {tap} is negative")
        h = periodic(samples[:, 0], samples[:, 1], grid)
        s_white = periodic(points_frozen[:, 0], points_frozen[:, 1], grid)
        s_flicker = periodic(points_frozen[:, 0], points_frozen[:, 2], grid)
        white += np.mean(h ** 2 * s_white)
        weighted = h * np.sqrt(s_flicker)
        flicker += np.mean(np.where(h > 0, weighted, 0.0)) ** 2 + np.mean(np.where(h < 0, weighted, 0.0)) ** 2
        for line in range(3):
            gains[line] += np.mean(h * periodic(points_frozen[:, 0], points_frozen[:, 3 + line], grid))
    return white, flicker, gains


def ring_phase_noise(offsets, white, flicker):
    """L(f) of the free-running ring, 1/f^2 and 1/f^3 parts: S_phi = term / (2 pi f)^2 and L = S_phi / 2."""
    omega = 2 * math.pi * offsets
    return white / (2 * omega ** 2), flicker / offsets / (2 * omega ** 2)


def line_phase_noise(offsets, frequency_density):
    """L(f) from the oscillator's frequency noise in Hz^2/Hz: S_phi = S_f / f^2 and L = S_phi / 2."""
    return frequency_density / (2 * offsets ** 2)


def filter_impedance(s, values):
    """vctrl over the pump current: R1 and C1, C2 at cp, then R3 and C3."""
    r1, c1, c2, r3, c3 = (values[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    y_zero = 1 / (r1 + 1 / (s * c1))
    y_cp = y_zero + s * c2 + s * c3 / (1 + s * r3 * c3)
    return 1 / (y_cp * (1 + s * r3 * c3))


def resistor_transfers(s, values):
    """vctrl over the noise voltage in series with R1 and with R3, with the pump an open circuit."""
    r1, c1, c2, r3, c3 = (values[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    y_zero = 1 / (r1 + 1 / (s * c1))
    y_cp = y_zero + s * c2
    r1_to_vctrl = y_zero / ((1 + s * r3 * c3) * y_cp + s * c3)
    r3_to_vctrl = 1 / (1 + s * r3 * c3 + s * c3 / y_cp)
    return r1_to_vctrl, r3_to_vctrl


def open_loop(s, pump_a, kvco_hz_per_v, ratio, values, f_ref):
    """Icp/2pi, the filter, 2pi Kvco/s and 1/N, with the detector's half period of sampling delay."""
    delay = np.exp(-s * 0.5 / f_ref)
    return pump_a / (2 * math.pi) * filter_impedance(s, values) * 2 * math.pi * kvco_hz_per_v / s / ratio * delay


def locked_phase_noise(offsets, free, state, pump_density, temperature):
    """L(f) at the output by source: the free-running ring and bias noise through 1/(1+G), and the
    pump's current and the filter resistors' voltages through the oscillator's gain and 1/(1+G)."""
    s = 2j * math.pi * offsets
    values = state["filter"]
    gain = open_loop(s, state["pump_a"], state["kvco"], state["ratio"], values, state["f_ref"])
    error = 1 / (1 + gain)
    oscillator = 2 * math.pi * state["kvco"] / s
    r1_to_vctrl, r3_to_vctrl = resistor_transfers(s, values)
    thermal = 4 * BOLTZMANN * temperature
    resistor = (np.abs(r1_to_vctrl) ** 2 * thermal * values["r1"] + np.abs(r3_to_vctrl) ** 2 * thermal * values["r3"])
    locked = {name: free[name] * np.abs(error) ** 2 for name in ("ring_thermal", "ring_flicker", "bias")}
    locked["pump"] = pump_density * np.abs(filter_impedance(s, values) * oscillator * error) ** 2 / 2
    locked["filter"] = resistor * np.abs(oscillator * error) ** 2 / 2
    return locked


def jitter_s(offsets, ssb, f_out):
    """rms jitter from L(f) in 1/Hz over the offsets, both sidebands: sigma_phi^2 = 2 int L df."""
    offsets = _array("offsets", offsets)
    ssb = _array("phase noise", ssb)
    if offsets.shape != ssb.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must increase and pair with the phase noise")
    if np.any(ssb < 0) or not f_out > 0:
        raise NoiseError("phase noise must not be negative and the output frequency must be positive")
    variance = 2 * np.sum(0.5 * (ssb[1:] + ssb[:-1]) * np.diff(offsets))
    return math.sqrt(variance) / (2 * math.pi * f_out)


def worst_ratio(jitters):
    """The ratio of largest jitter, from {ratio: seconds}; the lower ratio on a tie."""
    if not jitters:
        raise NoiseError("no ratio to judge")
    values = {int(ratio): float(value) for ratio, value in jitters.items()}
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise NoiseError("a jitter is not a finite, non-negative number")
    return max(sorted(values), key=lambda ratio: values[ratio])


def dbc(ssb, offsets, frequency):
    return 10 * math.log10(float(np.interp(math.log10(frequency), np.log10(offsets), ssb)))


def _modulator():
    import importlib.util

    spec = importlib.util.spec_from_file_location("modulator", Path(__file__).resolve().parent / "modulator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


modulator = _modulator()

# The phases' spacing is a design figure until the divider benches measure it: six errors drawn
# with this sigma for each of sixteen fixed seeds.
DESIGN_SPACING_SIGMA = 7.5e-12
SPACING_SEEDS = range(1, 17)
SPACING_LABEL = "rests on the design spacing, six errors with 7.5 ps sigma over sixteen fixed seeds"
FRACTION_CYCLES = 1 << 16


def design_spacing(seed, sigma=DESIGN_SPACING_SIGMA):
    """Six spacing errors in seconds, phase a in element a."""
    return np.random.default_rng(seed).normal(0.0, sigma, modulator.SIXTHS)


def edge_errors(values, ratio, fraction, f_out, spacing):
    """Lateness of each feedback edge in seconds: the modulator's phase error in sixths of an ILFD
    period, and the spacing error of the phase that ends the cycle, the running sum of the divide
    values modulo six."""
    spacing = _array("spacing", spacing)
    if spacing.shape != (modulator.SIXTHS,) or not f_out > 0:
        raise NoiseError("six spacing errors and a positive output frequency are needed")
    sixth = 1 / (3 * f_out)
    error = modulator.phase_error(values, ratio, fraction)
    selected = np.cumsum(np.asarray(values, dtype=np.int64)) % modulator.SIXTHS
    return error * sixth + spacing[selected]


def closed_loop(frequencies, state):
    """Output time error over feedback edge time error, G / (1 + G), at fractional or whole N."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    gain = open_loop(s, state["pump_a"], state["kvco"], state["ratio"], state["filter"], state["f_ref"])
    return gain / (1 + gain)


def unity_frequency(state):
    """Unity-gain frequency of the open loop, by bisection on its magnitude."""
    def excess(frequency):
        s = 2j * math.pi * frequency
        return abs(open_loop(s, state["pump_a"], state["kvco"], state["ratio"], state["filter"], state["f_ref"])) - 1

    try:
        return optimize.brentq(excess, 1e4, 1e9, xtol=1.0)
    except ValueError:
        raise NoiseError("no unity-gain frequency between 10 kHz and 1 GHz") from None


def with_unity(state, target):
    """The same loop with its pump current set for a unity-gain frequency of target."""
    def excess(scale):
        return unity_frequency(dict(state, pump_a=state["pump_a"] * scale)) - target

    try:
        scale = optimize.brentq(excess, 0.05, 20, xtol=1e-6)
    except ValueError:
        raise NoiseError(f"no pump current gives {target / 1e6:.3f} MHz") from None
    return dict(state, pump_a=state["pump_a"] * scale)


def edge_jitter_s(errors, state, low=F_LOW, high=F_HIGH):
    """rms output jitter in seconds, low to high, from edge errors at f_ref through the closed loop,
    one-sided density of the sequence with a Hann window so that tones keep their power."""
    errors = _array("edge errors", errors)
    if errors.ndim != 1 or errors.size < 1024:
        raise NoiseError("at least 1024 edge errors are needed")
    frequencies, density = signal.periodogram(errors, fs=state["f_ref"], window="hann", scaling="density")
    band = (frequencies >= low) & (frequencies <= high)
    if band.sum() < 16:
        raise NoiseError("the sequence is too short to resolve the band")
    step = frequencies[1] - frequencies[0]
    transfer = np.abs(closed_loop(frequencies[band], state)) ** 2
    return math.sqrt(float(np.sum(transfer * density[band]) * step))


def largest_spur(errors, state, f_out, low=F_LOW):
    """Largest sideband of the output in dBc and its offset, from the edge errors' spectrum with a flat
    top window through the closed loop. A bin of noise counts as a spur, so the figure is an upper bound."""
    errors = _array("edge errors", errors)
    if errors.ndim != 1 or errors.size < 1024 or not f_out > 0:
        raise NoiseError("at least 1024 edge errors and a positive output frequency are needed")
    frequencies, power = signal.periodogram(errors, fs=state["f_ref"], window="flattop", scaling="spectrum")
    band = (frequencies >= low) & (frequencies < state["f_ref"] / 2)
    phase = (2 * math.pi * f_out * np.abs(closed_loop(frequencies[band], state))) ** 2 * power[band] / 2
    worst = int(np.argmax(phase))
    return 10 * math.log10(max(float(phase[worst]), 1e-30)), float(frequencies[band][worst])


def fractional_terms(state, ratio, fraction, spacings, cycles=FRACTION_CYCLES):
    """Quantisation jitter alone, and for each spacing pattern the jitter of quantisation and spacing
    together and the largest spur, at one setting of M and F through one loop."""
    values = modulator.sequence(ratio, fraction, cycles)
    f_out = 2 * (ratio + fraction / modulator.FRACTION_STEPS) * state["f_ref"]
    alone = edge_jitter_s(edge_errors(values, ratio, fraction, f_out, np.zeros(modulator.SIXTHS)), state)
    rows = []
    for spacing in spacings:
        errors = edge_errors(values, ratio, fraction, f_out, spacing)
        spur, offset = largest_spur(errors, state, f_out)
        rows.append({"jitter": edge_jitter_s(errors, state), "spur_dbc": spur, "spur_offset": offset})
    return {"f_out": f_out, "quantisation": alone, "patterns": rows}


def worst_setting(values):
    """Key of the largest value of {key: number}, the first key on a tie."""
    if not values:
        raise NoiseError("no setting to judge")
    numbers = {key: float(value) for key, value in values.items()}
    if not all(math.isfinite(value) for value in numbers.values()):
        raise NoiseError("a figure is not finite")
    return max(numbers, key=lambda key: (numbers[key], -list(numbers).index(key)))


def budget(inputs, offsets=OFFSETS):
    """Every figure of the noise budget from the blocks bench's inputs, and the locked phase noise by
    source at each ratio."""
    try:
        isf = {int(tap): rows for tap, rows in inputs["isf"].items()}
        frozen = {int(tap): rows for tap, rows in inputs["frozen"].items()}
        f_vco = float(inputs["f_vco"])
        temperature = float(inputs["temperature_c"]) + 273.15
        bias = _array("bias noise", inputs["bias_noise"], (0, 4))
        duty = float(inputs["pump_duty"])
        states = inputs["states"]
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise NoiseError(f"noise inputs: {error}") from None
    if not (f_vco > 0 and 0 < duty <= 1 and temperature > 0) or not states:
        raise NoiseError("f_vco, pump duty, temperature or ratio states out of range")

    white, flicker, gains = ring_terms(isf, frozen)
    if white <= 0:
        raise NoiseError("the ring shows no white noise")
    log_f = np.log10(offsets)
    thermal_free, flicker_free = ring_phase_noise(offsets, white, flicker)
    frequency_noise = np.interp(log_f, np.log10(bias[:, 0]), bias[:, 3])
    free_6g = {"ring_thermal": thermal_free, "ring_flicker": flicker_free,
               "bias": line_phase_noise(offsets, frequency_noise)}

    results = {}
    for state in states:
        ratio = int(state["ratio"])
        f_out = ratio * float(state["f_ref"])

        # the ring's sensitivities and noise are taken at f_vco and scaled as f_out^2
        scale = (f_out / f_vco) ** 2
        free = {name: value * scale for name, value in free_6g.items()}

        # the pump's noise while both sources are on, for the detector's reset pulse of each period
        try:
            pump = _array(f"pump noise at ratio {ratio}", state["pump_noise"], (0, 2))
        except KeyError:
            raise NoiseError(f"no pump noise at ratio {ratio}") from None
        pump_density = duty * np.interp(log_f, np.log10(pump[:, 0]), pump[:, 1])
        locked = locked_phase_noise(offsets, free, state, pump_density, temperature)
        total = sum(locked.values())
        variances = {name: jitter_s(offsets, value, f_out) ** 2 for name, value in locked.items()}
        results[ratio] = {"f_out": f_out, "locked": locked, "total": total,
                          "jitter": jitter_s(offsets, total, f_out), "variances": variances,
                          "free": sum(free.values())}

    worst = worst_ratio({ratio: row["jitter"] for ratio, row in results.items()})
    top = results[max(results)]
    row = results[worst]
    share = {name: 100 * value / sum(row["variances"].values()) for name, value in row["variances"].items()}
    vco = math.sqrt(sum(row["variances"][name] for name in ("ring_thermal", "ring_flicker", "bias")))
    loop = math.sqrt(row["variances"]["pump"] + row["variances"]["filter"])
    figures = {"jitter_ps": row["jitter"] * 1e12, "jitter_ratio": worst,
               "vco_jitter_ps": vco * 1e12, "pump_filter_jitter_ps": loop * 1e12,
               "phase_noise_1mhz_dbc": dbc(top["total"], offsets, 1e6),
               "phase_noise_10mhz_dbc": dbc(top["total"], offsets, 1e7),
               "vco_phase_noise_1mhz_dbc": dbc(sum(free_6g.values()), offsets, 1e6),
               "flicker_corner_khz": flicker / white / 1e3,
               "isf_kvco_ghz_per_v": gains[0] / (2 * math.pi) / 1e9}
    figures.update({f"share_{name}_pct": share[name] for name in SOURCES})
    return figures, results


def write_csv(path, offsets, result):
    """Locked phase noise by source at one ratio, dBc/Hz against offset in Hz."""
    columns = [offsets] + [10 * np.log10(result["locked"][name]) for name in SOURCES] + [10 * np.log10(result["total"])]
    header = "offset_hz," + ",".join(f"{name}_dbc" for name in SOURCES) + ",total_dbc"
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.6g")


def read_inputs(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="noise budget from the blocks bench's noise inputs")
    parser.add_argument("inputs", help="noise_inputs.json of a blocks run")
    parser.add_argument("--csv", help="phase noise by source at the highest ratio")
    arguments = parser.parse_args()
    try:
        figures, results = budget(read_inputs(arguments.inputs))
    except NoiseError as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    if arguments.csv:
        write_csv(arguments.csv, OFFSETS, results[max(results)])
    print(f"# {LABEL}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
