"""Open-loop gain and phase margin of the N = 24 loop from the filter values."""

import sys

import numpy as np

REFERENCE_HZ = 250e6
KVCO_HZ_PER_V = 2.5e9
RATIO = 24
PUMP_A = 65.1e-6  # code 7 at tt, benches/pump.sp

FILTER = {"r1": 7.6e3, "c1": 20e-12, "c2": 0.35e-12, "r3": 5e3, "c3": 0.2e-12}


def open_loop(freq_hz, pump_a, kvco_hz_per_v, ratio, values):
    """Open-loop gain, filter to vctrl, PFD sampling delay of half a reference period."""
    s = 2j * np.pi * freq_hz
    zero_branch = values["r1"] + 1.0 / (s * values["c1"])
    pole_branch = values["r3"] + 1.0 / (s * values["c3"])
    admittance = 1.0 / zero_branch + s * values["c2"] + 1.0 / pole_branch
    cp_per_amp = 1.0 / admittance
    vctrl_per_amp = cp_per_amp / (1.0 + s * values["r3"] * values["c3"])
    detector = pump_a / (2 * np.pi)
    oscillator = 2 * np.pi * kvco_hz_per_v / (ratio * s)
    sampling = np.exp(-s / (2 * REFERENCE_HZ))
    return detector * vctrl_per_amp * oscillator * sampling


def margins(pump_a=PUMP_A, kvco_hz_per_v=KVCO_HZ_PER_V, ratio=RATIO, values=FILTER):
    """Unity-gain frequency and phase margin, found on a log grid then refined."""
    freq = np.logspace(5, 9, 40001)
    gain = open_loop(freq, pump_a, kvco_hz_per_v, ratio, values)
    crossings = np.nonzero(np.diff(np.sign(np.abs(gain) - 1.0)))[0]
    if crossings.size == 0:
        raise ValueError("open-loop gain never crosses unity")
    index = crossings[0]
    low, high = freq[index], freq[index + 1]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, pump_a, kvco_hz_per_v, ratio, values)) > 1.0:
            low = middle
        else:
            high = middle
    unity_hz = np.sqrt(low * high)
    phase = np.angle(open_loop(unity_hz, pump_a, kvco_hz_per_v, ratio, values), deg=True)
    margin = 180.0 + phase if phase < 0 else phase - 180.0
    return unity_hz, margin


def step_response(step_s=100e-12, span_s=3e-6, pump_a=PUMP_A, values=FILTER):
    """fb minus ref edge time after the reference is delayed by step_s, in seconds."""
    sample_s = 0.1e-9
    count = 1 << int(np.ceil(np.log2(2 * span_s / sample_s)))
    freq = np.fft.rfftfreq(count, sample_s)
    freq[0] = 1e-3
    error = 1.0 / (1.0 + open_loop(freq, pump_a, KVCO_HZ_PER_V, RATIO, values))
    response = -step_s * np.cumsum(np.fft.irfft(error, count))
    time = np.arange(count) * sample_s
    keep = time < span_s
    return time[keep], response[keep]


def main():
    unity_hz, margin = margins()
    zero_hz = 1.0 / (2 * np.pi * FILTER["r1"] * FILTER["c1"])
    series = FILTER["c1"] * FILTER["c2"] / (FILTER["c1"] + FILTER["c2"])
    pole_hz = 1.0 / (2 * np.pi * FILTER["r1"] * series)
    extra_hz = 1.0 / (2 * np.pi * FILTER["r3"] * FILTER["c3"])
    print(f"pump current       {PUMP_A * 1e6:.1f} uA")
    print(f"unity gain         {unity_hz / 1e6:.2f} MHz")
    print(f"phase margin       {margin:.1f} deg")
    print(f"zero               {zero_hz / 1e6:.3f} MHz (fc/{unity_hz / zero_hz:.2f})")
    print(f"c2 pole            {pole_hz / 1e6:.1f} MHz ({pole_hz / unity_hz:.2f} fc)")
    print(f"extra pole         {extra_hz / 1e6:.1f} MHz ({extra_hz / unity_hz:.1f} fc)")

    time, response = step_response()
    peak = np.argmax(response)
    outside = np.nonzero(np.abs(response) > 1e-12)[0]
    print(f"step of 100 ps     overshoot {response[peak] * 1e12:.1f} ps at {time[peak] * 1e9:.0f} ns,"
          f" within 1 ps after {time[outside[-1]] * 1e9:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
