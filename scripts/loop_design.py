import sys

import numpy as np

from model_run import loop_model

REFERENCE_HZ = 250e6
KVCO_HZ_PER_V = 2.5e9
RATIO = 24
PUMP_A = 65.1e-6  # code 7 at tt, benches/pump.sp

FILTER = {"r1": 7.6e3, "c1": 20e-12, "c2": 0.35e-12, "r3": 5e3, "c3": 0.2e-12}


def main():
    unity_hz, margin = loop_model.margins(PUMP_A, KVCO_HZ_PER_V, RATIO, FILTER, REFERENCE_HZ)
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

    time, response = loop_model.phase_step(PUMP_A, KVCO_HZ_PER_V, RATIO, FILTER, REFERENCE_HZ, span_s=1e-6)
    peak = np.argmax(response)
    outside = np.nonzero(np.abs(response) > 1e-12)[0]
    print(f"step of 100 ps     overshoot {response[peak] * 1e12:.1f} ps at {time[peak] * 1e9:.0f} ns,"
          f" within 1 ps after {time[outside[-1]] * 1e9:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
