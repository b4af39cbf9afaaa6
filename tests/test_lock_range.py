import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import lock_range  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = 4e9
T_HOLD = 6e-9
T_END = 40e-9


def input_edges(slope):
    """Input edges at F0 through the hold, then with a frequency ramp of slope Hz/s."""
    time = np.linspace(0, T_END, 400001)
    ramp = np.clip(time - T_HOLD, 0, None)
    phase = F0 * time + 0.5 * slope * ramp ** 2
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time), time, phase


def divider_edges(time, phase, t_slip, natural):
    """Divider edges locked at 0.3 input cycles after every second input edge until t_slip,
    then free-running at the natural frequency."""
    locked = np.arange(0, np.interp(t_slip, time, phase) - 0.3, 2) + 0.3
    edges = list(np.interp(locked, phase, time))
    while edges[-1] + 1 / natural < T_END:
        edges.append(edges[-1] + 1 / natural)
    return np.array(edges)


def frequency_at(time, phase, t):
    return np.interp(t, time, np.gradient(phase, time))


@pytest.mark.parametrize("slope, t_slip", [(3e16, 20e-9), (-3e16, 30e-9)])
def test_edge_found_in_both_directions(slope, t_slip):
    inputs, time, phase = input_edges(slope)
    f_slip = frequency_at(time, phase, t_slip)
    natural = F0 / 2 * (1 - 0.1 * np.sign(slope))
    outputs = divider_edges(time, phase, t_slip, natural)
    f_start, f_lost, f_end = lock_range.lock_edge(inputs, outputs, T_HOLD)
    assert f_start == pytest.approx(F0, rel=1e-3)
    assert f_lost / F0 - 1 == pytest.approx(f_slip / F0 - 1, abs=0.01)
    assert np.sign(f_lost - F0) == np.sign(slope)
    assert f_end == pytest.approx(frequency_at(time, phase, inputs[-3]), rel=0.005)


def test_held_to_the_end_gives_no_edge():
    inputs, time, phase = input_edges(3e16)
    outputs = divider_edges(time, phase, T_END, F0 / 2)
    f_start, f_lost, f_end = lock_range.lock_edge(inputs, outputs, T_HOLD)
    assert f_lost is None
    assert f_end / f_start - 1 == pytest.approx(3e16 * (T_END - T_HOLD) / F0, abs=0.01)


def test_slip_in_the_hold_fails():
    inputs, time, phase = input_edges(3e16)
    outputs = divider_edges(time, phase, 4e-9, F0 / 2 * 0.8)
    with pytest.raises(MeasureError, match="hold"):
        lock_range.lock_edge(inputs, outputs, T_HOLD)


def test_garbled_edges_fail():
    inputs, time, phase = input_edges(3e16)
    outputs = divider_edges(time, phase, T_END, F0 / 2)
    with pytest.raises(MeasureError):
        lock_range.lock_edge(inputs[::-1], outputs, T_HOLD)
    with pytest.raises(MeasureError):
        lock_range.lock_edge(inputs, outputs[:1], T_HOLD)
    with pytest.raises(MeasureError):
        lock_range.lock_edge([], outputs, T_HOLD)
    with pytest.raises(MeasureError):
        lock_range.lock_edge(inputs, outputs[outputs > 10e-9], T_HOLD)


def ramp_run(slope, t_slip, vdd=0.7):
    """Sampled tap0 and half of a ramped run whose divider slips at t_slip."""
    inputs, time, phase = input_edges(slope)
    natural = F0 / 2 * (1 - 0.1 * np.sign(slope))
    outputs = divider_edges(time, phase, t_slip, natural)
    divided = np.interp(time, outputs, np.arange(outputs.size), left=0, right=outputs.size - 1)
    data = {"time": time, "v(tap0)": vdd / 2 * (1 + np.sin(2 * np.pi * phase)),
            "v(half)": vdd / 2 * (1 + np.sin(2 * np.pi * divided))}
    return data, frequency_at(time, phase, t_slip) / F0 - 1


@pytest.mark.parametrize("slope, t_slip", [(3e16, 20e-9), (-3e16, 30e-9), (1.5e16, 20e-9)])
def test_ramp_edge_of_sampled_traces(slope, t_slip):
    data, expected = ramp_run(slope, t_slip)
    edge, beyond = lock_range.ramp_edge(data, 0.7, T_HOLD)
    assert not beyond
    assert edge == pytest.approx(expected, abs=0.01)
    assert np.sign(edge) == np.sign(slope)


def test_ramp_edge_held_to_the_end_is_a_bound():
    data, _ = ramp_run(-3e16, T_END)
    edge, beyond = lock_range.ramp_edge(data, 0.7, T_HOLD)
    assert beyond
    assert edge == pytest.approx(-3e16 * (T_END - T_HOLD) / F0, abs=0.01)


def test_ramp_edge_without_a_trace_fails():
    data, _ = ramp_run(3e16, 20e-9)
    del data["v(half)"]
    with pytest.raises(MeasureError, match="half"):
        lock_range.ramp_edge(data, 0.7, T_HOLD)
    data, _ = ramp_run(3e16, 20e-9)
    data["v(tap0)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        lock_range.ramp_edge(data, 0.7, T_HOLD)
