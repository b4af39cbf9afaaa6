import re
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

F_REF = 250e6
T_REF = 1 / F_REF


def square_wave(frequency, stop, step=1e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, 0.35 + 0.35 * np.tanh(4 * np.sin(2 * math.pi * frequency * time + phase))


def uniform_edges(period, start, stop):
    return start + period * np.arange(int((stop - start) / period) + 1)


def reference_edges(count, stretch=None):
    periods = np.full(count - 1, T_REF)
    for index, factor in (stretch or {}).items():
        periods[index] *= factor
    return 2e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def modulated_edges(f_out, beta, f_modulation, stop):
    ideal = np.arange(int(stop * f_out)) / f_out
    edges = ideal.copy()
    for _ in range(4):
        edges = ideal - beta * np.sin(2 * math.pi * f_modulation * edges + 0.7) / (2 * math.pi * f_out)
    return edges


def band_table(shift=None):
    low = 3.5e9 + 0.1e9 * np.arange(32)
    for band, offset in (shift or {}).items():
        low[band] += offset
    return np.column_stack([low, low + 0.1e9, low + 0.2e9])


# read_wrdata

def test_wrdata_with_header():
    data = measure.read_wrdata(CASES / "wrdata_header.txt", ["v(out)", "i(vdd)"])
    time, value = data["v(out)"]
    assert time.size == 6 and time[1] == pytest.approx(1e-12)
    assert value[2] == pytest.approx(0.35)
    assert data["i(vdd)"][1][2] == pytest.approx(1.5e-3)


def test_wrdata_header_names_are_normalized():
    data = measure.read_wrdata(CASES / "wrdata_header.txt", ["out", "vdd#branch"])
    assert data["out"][1][3] == pytest.approx(0.56)


def test_wrdata_without_header():
    data = measure.read_wrdata(CASES / "wrdata_plain.txt", ["out", "supply"])
    assert data["supply"][1][4] == pytest.approx(0.9e-3)


@pytest.mark.parametrize("names", [["i(vdd)", "v(out)"], ["v(out)"], ["v(out)", "i(vdd)", "v(ref)"]])
def test_wrdata_header_mismatch_fails(names):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_header.txt", names)


@pytest.mark.parametrize("case", ["wrdata_truncated.txt", "wrdata_text.txt", "wrdata_nan.txt",
                                  "wrdata_backwards.txt", "missing.txt"])
def test_wrdata_garbled_fails(case):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / case, ["v(out)", "i(vdd)"])


def test_wrdata_wrong_width_and_empty_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_plain.txt", ["out"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(empty, ["out"])


# read_measures

def test_measures_from_log():
    log = (CASES / "measure_log.txt").read_text()
    values = measure.read_measures(log, ["tper", "F_OSC", "idd_avg"])
    assert values["tper"] == pytest.approx(1.66712e-10)
    assert values["F_OSC"] == pytest.approx(5.998368e9)
    assert values["idd_avg"] == pytest.approx(-1.48213e-4)


def test_measure_name_holding_error_is_not_an_error_line():
    log = (CASES / "measure_log.txt").read_text() + "lock_error_ppm      =  3.100000e+01\n"
    assert measure.read_measures(log, ["lock_error_ppm"])["lock_error_ppm"] == pytest.approx(31)


@pytest.mark.parametrize("extra, names", [
    ("", ["f_osc", "t_rise"]),
    ("f_osc = 6.100000e+09\n", ["f_osc"]),
    ("t_rise              =  failed\n", ["t_rise"]),
    ("t_rise              =  nan\n", ["t_rise"]),
    ("Error: no such vector v(xvco.n9)\n", ["f_osc"]),
    ("stderr error: measure t_rise out of interval\n", ["f_osc"]),
    ("tran simulation(s) aborted\n", ["f_osc"]),
    ("Timestep too small; time = 1e-08\n", ["f_osc"]),
    ("doAnalyses: TRAN: trouble with node out\n", ["f_osc"]),
])
def test_measures_bad_log_fails(extra, names):
    log = (CASES / "measure_log.txt").read_text() + extra
    with pytest.raises(MeasureError):
        measure.read_measures(log, names)


def test_measures_aborted_run_and_empty_log_fail():
    with pytest.raises(MeasureError):
        measure.read_measures((CASES / "measure_log_aborted.txt").read_text(), ["f_osc"])
    with pytest.raises(MeasureError):
        measure.read_measures("", ["f_osc"])


# crossings and frequency

def test_crossings_rise_and_fall():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5e-12, 1.5e-12, 5000))
    value = 0.35 + 0.3 * np.sin(2 * math.pi * 1e9 * (time - 0.25e-9))
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    np.testing.assert_allclose(rise, 0.25e-9 + 1e-9 * np.arange(rise.size), atol=1e-14)
    np.testing.assert_allclose(fall, 0.75e-9 + 1e-9 * np.arange(fall.size), atol=1e-14)
    assert rise.size == 5 and fall.size == 5


def test_crossings_none_and_bad_input():
    time = np.arange(10) * 1e-12
    assert measure.crossings(time, np.zeros(10), 0.35, "rise").size == 0
    with pytest.raises(MeasureError):
        measure.crossings(time, np.zeros(10), 0.35, "up")
    with pytest.raises(MeasureError):
        measure.crossings(time, np.zeros(9), 0.35, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.35, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(time, np.where(time > 5e-12, np.nan, 0.0), 0.35, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(time[::-1], np.zeros(10), 0.35, "rise")


def test_frequency_six_gigahertz():
    time, value = square_wave(6e9, 20e-9)
    assert measure.frequency(time, value, 0.35, 1e-9, 19e-9) == pytest.approx(6e9, rel=1e-4)
    time, value = square_wave(3e9, 20e-9)
    assert measure.frequency(time, value, 0.35, 1e-9, 19e-9) == pytest.approx(3e9, rel=1e-4)


def test_frequency_too_few_edges_or_outside_window_fails():
    time, value = square_wave(6e9, 20e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.35, 1e-9, 1.3e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.35, 10e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.8, 1e-9, 19e-9)


# lock error

def test_lock_error_constant_offset():
    reference = reference_edges(30)
    for error in (50e-6, -80e-6):
        output = uniform_edges(T_REF / 24 * (1 + error), 1e-9, reference[-1] + 10e-9)
        assert measure.lock_error_ppm(output, reference) == pytest.approx(abs(error) * 1e6, abs=0.01)


@pytest.mark.parametrize("worst_window", [9, 28])
def test_lock_error_worst_window_first_and_last(worst_window):
    other = 37 - worst_window
    reference = reference_edges(30, {2: 1 + 900e-6, worst_window: 1 + 120e-6, other: 1 - 40e-6})
    output = uniform_edges(T_REF / 24, 1e-9, reference[-1] + 10e-9)
    assert measure.lock_error_ppm(output, reference) == pytest.approx(120, abs=0.1)


def test_lock_error_drops_only_an_uncovered_final_window():
    reference = reference_edges(22)
    output = uniform_edges(T_REF / 24 * (1 + 30e-6), 1e-9, reference[-1] - 2 * T_REF / 24)
    assert measure.lock_error_ppm(output, reference) == pytest.approx(30, abs=0.01)
    with pytest.raises(MeasureError):
        measure.lock_error_ppm(output, reference, windows=21)
    covering = uniform_edges(T_REF / 24 * (1 + 30e-6), 1e-9, reference[-1] + 10e-9)
    assert measure.lock_error_ppm(covering, reference, windows=21) == pytest.approx(30, abs=0.01)


def test_lock_error_short_or_uncovered_fails():
    reference = reference_edges(30)
    output = uniform_edges(T_REF / 24, 1e-9, reference[-1] + 10e-9)
    with pytest.raises(MeasureError):
        measure.lock_error_ppm(output, reference[:20])
    with pytest.raises(MeasureError):
        measure.lock_error_ppm(output[output > reference[15]], reference)
    with pytest.raises(MeasureError):
        measure.lock_error_ppm([], reference)
    with pytest.raises(MeasureError):
        measure.lock_error_ppm(output, np.where(reference > 50e-9, np.nan, reference))


# phase offsets and static phase error

@pytest.mark.parametrize("shift, expected", [(7e-12, 7.0), (-7e-12, -7.0)])
def test_phase_offsets_lag_is_positive(shift, expected):
    reference = reference_edges(12)
    offsets = measure.phase_offsets(reference + shift, reference)
    np.testing.assert_allclose(offsets * 1e12, expected, atol=1e-6)
    assert offsets.size == reference.size


def test_phase_offsets_missing_feedback_edge_fails():
    reference = reference_edges(12)
    with pytest.raises(MeasureError):
        measure.phase_offsets(np.delete(reference + 7e-12, 4), reference)
    with pytest.raises(MeasureError):
        measure.phase_offsets([], reference)
    with pytest.raises(MeasureError):
        measure.phase_offsets(reference, reference[:1])


@pytest.mark.parametrize("sign", [1, -1])
def test_static_phase_error_inside_window(sign):
    reference = reference_edges(20)
    feedback = reference + sign * np.where(np.arange(20) < 10, 20e-12, 7e-12)
    start = reference[10] - 1e-9
    assert measure.static_phase_error_ps(feedback, reference, start, 1e-6) == pytest.approx(7 * sign, abs=1e-6)
    assert measure.static_phase_error_ps(feedback, reference, 0, 1e-6) == pytest.approx(13.5 * sign, abs=1e-6)


def test_static_phase_error_empty_window_fails():
    reference = reference_edges(20)
    with pytest.raises(MeasureError):
        measure.static_phase_error_ps(reference, reference, 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.static_phase_error_ps(reference, reference, 50e-9, 40e-9)


# reference spur

def test_ref_spur_known_beta_and_twice_beta():
    f_out = 6e9 * (1 + 20e-6)
    single = measure.ref_spur_dbc(modulated_edges(f_out, 0.02, F_REF, 1.2e-6), F_REF, 13.7e-9, 1.0150e-6)
    double = measure.ref_spur_dbc(modulated_edges(f_out, 0.04, F_REF, 1.2e-6), F_REF, 13.7e-9, 1.0150e-6)
    assert single == pytest.approx(-40.0, abs=0.5)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_ref_spur_short_window():
    edges = modulated_edges(6e9, 0.02, F_REF, 100e-9)
    assert measure.ref_spur_dbc(edges, F_REF, 5e-9, 22e-9) == pytest.approx(-40.0, abs=0.5)
    with pytest.raises(MeasureError):
        measure.ref_spur_dbc(edges, F_REF, 5e-9, 20e-9)


def test_ref_spur_ignores_other_frequencies():
    edges = modulated_edges(6e9, 0.02, 2 * F_REF, 1.2e-6)
    assert measure.ref_spur_dbc(edges, F_REF, 10e-9, 1.01e-6) < -80


def test_ref_spur_bad_edges_fail():
    edges = modulated_edges(6e9, 0.02, F_REF, 400e-9)
    with pytest.raises(MeasureError):
        measure.ref_spur_dbc(np.delete(edges, 700), F_REF, 10e-9, 300e-9)
    with pytest.raises(MeasureError):
        measure.ref_spur_dbc(edges, F_REF, 300e-9, 500e-9)
    with pytest.raises(MeasureError):
        measure.ref_spur_dbc(edges[:5], F_REF, 0, 300e-9)
    with pytest.raises(MeasureError):
        measure.ref_spur_dbc(edges, float("nan"), 10e-9, 300e-9)


# power

def test_power_of_sinusoidal_current():
    time = np.arange(0, 10e-9, 1e-12)
    current = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 1e9 * time)
    assert measure.power_mw(time, current, 0.7, 2e-9, 7e-9) == pytest.approx(0.7, rel=1e-6)


def test_power_weights_uneven_samples():
    time = np.concatenate([np.linspace(0, 5e-9, 501), np.linspace(5.1e-9, 10e-9, 50)])
    current = np.where(time < 5.05e-9, 1e-3, 3e-3)
    expected = 0.7 * (1e-3 * 5e-9 + 0.5 * (1e-3 + 3e-3) * 0.1e-9 + 3e-3 * 4.9e-9) / 10e-9 * 1e3
    assert measure.power_mw(time, current, 0.7, 0, 10e-9) == pytest.approx(expected, rel=1e-9)
    assert measure.power_mw(time, current, 0.7, 6e-9, 8e-9) == pytest.approx(2.1, rel=1e-9)


def test_power_bad_window_or_sign_fails():
    time = np.arange(0, 10e-9, 1e-12)
    current = np.full(time.size, 1e-3)
    with pytest.raises(MeasureError):
        measure.power_mw(time, current, 0.7, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(time, -current, 0.7, 2e-9, 7e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(time, current, 0.0, 2e-9, 7e-9)
    with pytest.raises(MeasureError):
        measure.power_mw([], [], 0.7, 2e-9, 7e-9)


# bands

@pytest.mark.parametrize("first, last, expected", [(-0.05e9, 0.04e9, 25.0), (-0.04e9, 0.05e9, 25.0)])
def test_band_overlap_worst_pair_first_and_last(first, last, expected):
    table = band_table({0: first, 31: last})
    assert measure.band_overlap_pct(table) == pytest.approx(expected)
    assert measure.band_overlap_pct(table[::-1]) == pytest.approx(expected)


def test_band_overlap_gap_is_negative():
    table = band_table({band: 0.25e9 for band in range(16, 32)})
    assert measure.band_overlap_pct(table) == pytest.approx(-75.0)
    assert measure.band_overlap_pct(band_table()) == pytest.approx(50.0)


def test_band_overlap_divides_by_narrower_span():
    table = band_table()
    table[0] = [3.52e9, 3.57e9, 3.62e9]
    assert measure.band_overlap_pct(table) == pytest.approx(20.0)


def test_range_ghz():
    low, high = measure.range_ghz(band_table({0: -0.1e9}))
    assert low == pytest.approx(3.4) and high == pytest.approx(6.8)


@pytest.mark.parametrize("table", [band_table().T, band_table()[:31], np.zeros((32, 3)),
                                   np.where(band_table() > 6e9, np.nan, band_table()), []])
def test_band_tables_garbled_fail(table):
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(table)
    with pytest.raises(MeasureError):
        measure.range_ghz(table)


# pump

def test_pump_geometric_steps():
    currents = 10e-6 * 1.17 ** np.arange(16)
    span, least, largest = measure.pump_steps(currents)
    assert span == pytest.approx(1.17 ** 15)
    assert least == pytest.approx(17.0) and largest == pytest.approx(17.0)


@pytest.mark.parametrize("low_step, high_step", [(0, 14), (14, 0)])
def test_pump_steps_extremes_in_both_orders(low_step, high_step):
    factors = np.full(15, 1.17)
    factors[low_step] = 1.11
    factors[high_step] = 1.23
    currents = 10e-6 * np.concatenate([[1.0], np.cumprod(factors)])
    span, least, largest = measure.pump_steps(currents)
    assert least == pytest.approx(11.0) and largest == pytest.approx(23.0)
    assert span == pytest.approx(currents[-1] / currents[0])


@pytest.mark.parametrize("currents", [np.zeros(16), 10e-6 * np.ones(15), -10e-6 * np.ones(16),
                                      np.where(np.arange(16) == 3, np.nan, 1e-5), []])
def test_pump_garbled_fails(currents):
    with pytest.raises(MeasureError):
        measure.pump_steps(currents)


# tracking and worst

def test_tracking_sign_and_scale():
    assert measure.tracking(3.0e9, 6.0e9) == pytest.approx(0.0, abs=1e-15)
    assert measure.tracking(2.9e9, 6.0e9) == pytest.approx(-1 / 30)
    assert measure.tracking(3.06e9, 6.0e9) == pytest.approx(0.02)
    np.testing.assert_allclose(measure.tracking([2.9e9, 3.06e9], [6e9, 6e9]), [-1 / 30, 0.02])


@pytest.mark.parametrize("pairs, expected", [
    ([(3.06e9, 6e9), (2.9e9, 6e9)], -1 / 30),
    ([(2.9e9, 6e9), (3.06e9, 6e9)], -1 / 30),
    ([(3.3e9, 6e9), (2.9e9, 6e9)], 0.1),
    ([(2.9e9, 6e9), (3.3e9, 6e9)], 0.1),
])
def test_worst_tracking_keeps_sign(pairs, expected):
    assert measure.worst_tracking(pairs) == pytest.approx(expected)


@pytest.mark.parametrize("pairs", [[], [(3e9, 0.0)], [(3e9,)], [3e9], [(float("nan"), 6e9)]])
def test_worst_tracking_garbled_fails(pairs):
    with pytest.raises(MeasureError):
        measure.worst_tracking(pairs)


def test_worst_keys():
    assert measure.worst([1, -5, 3], "max") == 3
    assert measure.worst([1, -5, 3], "min") == -5
    assert measure.worst([1, -5, 3], "magnitude") == -5
    assert measure.worst([5, -3, 1], "magnitude") == 5
    for values, key in (([], "max"), ([1, float("nan")], "max"), ([1, 2], "largest")):
        with pytest.raises(MeasureError):
            measure.worst(values, key)


def test_mean_level_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    level = 0.1 * time / 1e-9
    assert measure.mean_level(time, level, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-9)
    assert measure.mean_level(time, level, 2.5e-9, 3.5e-9) == pytest.approx(0.3, rel=1e-9)


def test_mean_level_outside_or_garbled_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_level(time, time, 5e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_level(time, np.full(11, np.nan), 2e-9, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_level(time[::-1], time, 2e-9, 6e-9)


def test_settling_time_known_decay():
    time = np.arange(40) * 4e-9
    error = 100e-12 * np.exp(-time / 20e-9)
    # 100 ps decays below 1 ps after 20 ns times ln 100, 92.1 ns, so the first edge inside is at 96 ns
    assert measure.settling_time(time, error, 1e-12, 0.0) == pytest.approx(96e-9)
    assert measure.settling_time(time, -error, 1e-12, 0.0) == pytest.approx(96e-9)
    assert measure.settling_time(time, error + 5e-12, 1e-12, 5e-12) == pytest.approx(96e-9)


def test_settling_time_not_reached_or_garbled():
    time = np.arange(5) * 4e-9
    assert measure.settling_time(time, [0, 0, 0, 0, 2e-12], 1e-12, 0.0) is None
    assert measure.settling_time(time, np.zeros(5), 1e-12, 0.0) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.zeros(4), 1e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.zeros(5), 0.0, 0.0)


def test_exponential_fit_known_decay():
    time = np.arange(2e-9, 32e-9, 2e-9)
    for amplitude in (2e-3, -1e-3):
        values = 0.416 + amplitude * np.exp(-time / 7e-9)
        final, fitted, tau = measure.exponential_fit(time, values, 1e-9, 40e-9)
        assert final == pytest.approx(0.416, abs=2e-6)
        assert fitted == pytest.approx(amplitude, rel=0.02)
        assert tau == pytest.approx(7e-9, rel=0.02)


def test_exponential_fit_without_decay_or_garbled_fails():
    time = np.arange(2e-9, 32e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.exponential_fit(time, 0.4 + 1e-3 * time / 32e-9, 1e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.exponential_fit(time, np.full(time.size, np.nan), 1e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.exponential_fit(time[:3], time[:3], 1e-9, 40e-9)


def test_tagged_lines_read_only_their_tag_in_order():
    pattern = re.compile(r"^pump_lock_(up|down)\s+(\S+)\s*$")
    log = "pump_lock_down 2e-05\nother 1\npump_lock_up 3e-05\n"
    matches = measure.tagged_lines(log, "pump_lock", pattern)
    assert [(m.group(1), float(m.group(2))) for m in matches] == [("down", 2e-05), ("up", 3e-05)]


def test_tagged_lines_fail_on_a_garbled_line_or_an_error():
    pattern = re.compile(r"^pump_lock_(up|down)\s+(\S+)\s*$")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.tagged_lines("pump_lock_up\n", "pump_lock", pattern)
    with pytest.raises(measure.MeasureError, match="error line"):
        measure.tagged_lines("Error: no such vector\npump_lock_up 1e-05\n", "pump_lock", pattern)
