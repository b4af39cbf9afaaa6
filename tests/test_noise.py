import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import noise_bench  # noqa: E402

spec = importlib.util.spec_from_file_location("noise_model", ROOT / "model" / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 166.7e-12
CHARGE = 0.14e-15


def kicked_edges(plan, isf, period=PERIOD, charge=CHARGE, alternation=0.05e-12, drift=0.0):
    """Rising edges of a ring with a given ISF per tap, each kick shifting every later edge."""
    count = int(plan[-1][0] / period) + 8
    n = np.arange(count)
    edges = 20e-12 + n * period * (1 + drift * n) + alternation * (-1.0) ** n
    for time, node, sign in plan:
        last = edges[edges <= time][-1]
        position = ((time - last) / period) % 1.0
        phase = isf(node, position) * sign * charge
        edges[edges > time] -= phase / (2 * math.pi) * period
    return edges


def sine_isf(node, position):
    return 3e13 * math.sin(2 * math.pi * (position - node / 3)) + 0.5e13


def test_isf_recovers_known_shape_and_sign():
    plan = noise_bench.kick_plan(PERIOD, kicks_per_node=20)
    edges = kicked_edges(plan, sine_isf)
    samples, period, spreads = noise_bench.isf_samples(edges, plan, CHARGE, PERIOD, 2 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert spreads.max() < 1e-15
    for node, rows in samples.items():
        assert rows.shape == (20, 2)
        expected = [sine_isf(node, position) for position in rows[:, 0]]
        assert rows[:, 1] == pytest.approx(expected, rel=1e-3, abs=1e11)


def test_isf_positions_spread_over_the_cycle_with_a_small_period_error():
    plan = noise_bench.kick_plan(PERIOD * 1.0005, kicks_per_node=20)
    edges = kicked_edges(plan, sine_isf)
    samples, _, _ = noise_bench.isf_samples(edges, plan, CHARGE, PERIOD, 2 * PERIOD)
    for rows in samples.values():
        assert noise_bench.largest_gap(rows[:, 0]) < 0.07


def test_isf_fails_where_the_kicks_bunch_in_the_cycle():
    plan = noise_bench.kick_plan(PERIOD * 0.9965, kicks_per_node=20)
    edges = kicked_edges(plan, sine_isf)
    with pytest.raises(measure.MeasureError):
        noise_bench.isf_samples(edges, plan, CHARGE, PERIOD, 2 * PERIOD)


def test_largest_gap_wraps_round_the_cycle():
    assert noise_bench.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise_bench.largest_gap([0.05, 0.5, 0.95]) == pytest.approx(0.45)


def test_isf_of_a_late_edge_is_a_phase_lag():
    plan = noise_bench.kick_plan(PERIOD, kicks_per_node=20)
    edges = kicked_edges(plan, lambda node, position: -2e13)
    samples, _, _ = noise_bench.isf_samples(edges, plan, CHARGE, PERIOD, 2 * PERIOD)
    for rows in samples.values():
        assert rows[:, 1] == pytest.approx(-2e13, rel=1e-3)


def test_isf_needs_edges_on_both_sides_of_a_kick():
    plan = noise_bench.kick_plan(PERIOD, kicks_per_node=20)
    edges = kicked_edges(plan, sine_isf)
    with pytest.raises(measure.MeasureError):
        noise_bench.isf_samples(edges[: len(edges) // 2], plan, CHARGE, PERIOD, 2 * PERIOD)
    with pytest.raises(measure.MeasureError):
        noise_bench.isf_samples(edges, plan, -CHARGE, PERIOD, 2 * PERIOD)


def test_kick_sources_alternate_within_the_staircase():
    plan = noise_bench.kick_plan(PERIOD, kicks_per_node=4)
    text = noise_bench.kick_sources(plan, 0.7)
    levels = [float(value) for value in text.splitlines()[0].split("pwl(")[1].rstrip(")").split()[1::2]]
    assert max(levels) == pytest.approx(0.7) and min(levels) == 0.0
    assert len(text.splitlines()) == 3
    assert noise_bench.kick_sources([], 0.7).splitlines()[0] == "vkick0 kick0 0 0"


def test_flat_phase_noise_integrates_to_known_jitter():
    offsets = np.logspace(4, 8, 2001)
    ssb = np.full_like(offsets, 1e-10)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 6e9)
    assert noise.jitter_s(offsets, ssb, 6e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(3.751e-12, rel=1e-3)


def test_jitter_rejects_garbled_spectra():
    offsets = np.logspace(4, 8, 11)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(offsets, np.full(10, 1e-10), 6e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(offsets[::-1], np.full(11, 1e-10), 6e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(offsets, np.full(11, np.nan), 6e9)


def test_worst_ratio_in_both_orders():
    assert noise.worst_ratio({16: 1e-12, 24: 3e-12}) == 24
    assert noise.worst_ratio({16: 3e-12, 24: 1e-12}) == 16
    assert noise.worst_ratio({24: 1e-12, 16: 3e-12}) == 16
    with pytest.raises(noise.NoiseError):
        noise.worst_ratio({})
    with pytest.raises(noise.NoiseError):
        noise.worst_ratio({16: float("nan")})


def flat_frozen(white, flicker=0.0, slopes=(0.0, 0.0, 0.0)):
    return [[position, white, flicker, *slopes] for position in np.arange(12) / 12]


def test_white_ring_noise_has_the_known_level():
    h = 2e13
    isf = {0: [[x, h] for x in np.arange(20) / 20]}
    white, flicker, _ = noise.ring_terms(isf, {0: flat_frozen(1e-22)})
    assert white == pytest.approx(h ** 2 * 1e-22, rel=1e-9)
    thermal, _ = noise.ring_phase_noise(np.array([1e6]), white, flicker)
    assert 10 * math.log10(thermal[0]) == pytest.approx(10 * math.log10(4e4 / (2 * (2 * math.pi * 1e6) ** 2)), abs=0.01)


def test_flicker_of_opposite_halves_adds_in_power():
    isf = {0: [[x, 1e13 if x < 0.5 else -1e13] for x in (np.arange(400) + 0.5) / 400]}
    _, flicker, _ = noise.ring_terms(isf, {0: flat_frozen(1e-22, 1e-16)})
    assert flicker == pytest.approx(2 * (0.5 * 1e13 * 1e-8) ** 2, rel=0.02)


def test_line_gain_sign_follows_the_isf():
    isf = {0: [[x, 2e13] for x in np.arange(20) / 20]}
    _, _, gains = noise.ring_terms(isf, {0: flat_frozen(1e-22, 0.0, (-1e-4, 2e-4, 0.0))})
    assert gains == pytest.approx([-2e9, 4e9, 0.0])


def test_ring_terms_reject_mismatched_taps():
    with pytest.raises(noise.NoiseError):
        noise.ring_terms({0: [[0.0, 1e13], [0.5, 1e13]]}, {1: flat_frozen(1e-22)})
    with pytest.raises(noise.NoiseError):
        noise.ring_terms({0: [[0.0, 1e13], [0.5, 1e13]]}, {0: flat_frozen(-1e-22)})


FILTER = {"r1": 7.6e3, "c1": 20e-12, "c2": 0.35e-12, "r3": 5e3, "c3": 0.2e-12}


def state(ratio=24, pump_a=51.2e-6, kvco=3.2e9):
    return {"ratio": ratio, "f_ref": 250e6, "pump_a": pump_a, "kvco": kvco, "filter": FILTER,
            "pump_noise": [[1e4, 1e-23], [1e9, 1e-23]]}


def test_pump_noise_in_band_is_n_over_icp():
    offsets = np.array([1e4, 1e9])
    free = {name: np.zeros(2) for name in ("ring_thermal", "ring_flicker", "bias")}
    locked = noise.locked_phase_noise(offsets, free, state(), np.full(2, 1e-23), 300.0)
    expected = 1e-23 * (2 * math.pi * 24 / 51.2e-6) ** 2 / 2
    assert locked["pump"][0] == pytest.approx(expected, rel=0.01)
    assert locked["pump"][1] < 1e-3 * expected


def test_locked_ring_noise_is_suppressed_in_band_and_free_far_out():
    offsets = np.array([1e4, 1e9])
    free = {name: np.ones(2) for name in ("ring_thermal", "ring_flicker", "bias")}
    locked = noise.locked_phase_noise(offsets, free, state(), np.zeros(2), 300.0)
    assert locked["ring_thermal"][0] < 1e-4
    assert locked["ring_thermal"][1] == pytest.approx(1.0, rel=0.02)


def test_filter_resistor_noise_reaches_vctrl_whole_at_low_frequency():
    s = 2j * math.pi * np.array([1.0])
    r1_to_vctrl, r3_to_vctrl = noise.resistor_transfers(s, FILTER)
    assert abs(r1_to_vctrl[0]) == pytest.approx(20 / 20.55, rel=1e-3)
    assert abs(r3_to_vctrl[0]) == pytest.approx(20.35 / 20.55, rel=1e-3)


def inputs():
    isf = {str(node): [[x, 2e13 * math.sin(2 * math.pi * (x - node / 3))] for x in np.arange(20) / 20]
           for node in range(3)}
    frozen = {str(node): flat_frozen(1e-22, 1e-16, (-1e-4, -5e-3, -5e-3)) for node in range(3)}
    return {"isf": isf, "frozen": frozen, "f_vco": 6e9, "temperature_c": 25,
            "bias_noise": [[1e4, 1e-15, 1e-15, 1e4], [1e9, 1e-18, 1e-18, 1e1]], "pump_duty": 0.0157,
            "states": [state(16, kvco=2e9), state(24)]}


def test_budget_prints_every_figure():
    figures, results = noise.budget(inputs())
    for name in ("jitter_ps", "phase_noise_1mhz_dbc", "phase_noise_10mhz_dbc", "vco_phase_noise_1mhz_dbc",
                 "flicker_corner_khz"):
        assert math.isfinite(figures[name])
    shares = [figures[f"share_{name}_pct"] for name in noise.SOURCES]
    assert sum(shares) == pytest.approx(100.0)
    assert figures["jitter_ps"] == pytest.approx(max(row["jitter"] for row in results.values()) * 1e12)


def test_budget_fails_on_missing_inputs():
    for key in ("isf", "frozen", "states", "bias_noise", "pump_duty"):
        broken = inputs()
        del broken[key]
        with pytest.raises(noise.NoiseError):
            noise.budget(broken)
    broken = inputs()
    del broken["states"][0]["pump_noise"]
    with pytest.raises(noise.NoiseError):
        noise.budget(broken)


def test_garbled_inputs_file_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_inputs(CASES / "noise_inputs_garbled.json")
    with pytest.raises(noise.NoiseError):
        noise.read_inputs(CASES / "no_such_noise_inputs.json")


def test_frozen_log_needs_every_line():
    lines = [f"frozen 0 {case} 1e-4 2e-4 3e-4" for case in ("base", "vctrl", "vbn", "vbp")]
    currents = noise_bench.read_frozen_log("\n".join(lines), 1)
    assert currents[(0, "vbn")] == pytest.approx([1e-4, 2e-4, 3e-4])
    with pytest.raises(measure.MeasureError):
        noise_bench.read_frozen_log("\n".join(lines[:3]), 1)
    with pytest.raises(measure.MeasureError):
        noise_bench.read_frozen_log((CASES / "frozen_log_garbled.txt").read_text(), 1)


def test_white_and_flicker_fit():
    frequency = np.logspace(4, 9, 21)
    white, flicker = noise_bench.white_and_flicker(frequency, 1e-22 + 1e-16 / frequency)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)


def test_noise_density_squares_the_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e4 2e-12\n1e5 2e-12\n1e6 2e-12\n")
    frequency, density = noise_bench.noise_density(path)
    assert density == pytest.approx(4e-24)
    with pytest.raises(measure.MeasureError):
        noise_bench.noise_density(tmp_path / "missing.txt")


def test_temperature_from_the_header():
    assert noise_bench.temperature_c("* ss\n.temp 110\n.param vdd=0.665\n") == 110.0
    with pytest.raises(measure.MeasureError):
        noise_bench.temperature_c("* ss\n.param vdd=0.665\n")


def test_frequency_noise_gives_known_phase_noise():
    ssb = noise.line_phase_noise(np.array([1e6]), np.array([1e4]))
    assert ssb[0] == pytest.approx(5e-9, rel=1e-12)


def test_frozen_points_start_at_the_rising_edge():
    time = np.linspace(0, 2e-9, 20001)
    phase = 2 * math.pi * time / PERIOD
    taps = [0.35 - 0.3 * np.cos(phase - math.pi / 2 - 2 * math.pi * node / 3) for node in range(3)]
    positions, held = noise_bench.frozen_points(time, taps, PERIOD, 0.2e-9, 0.35, points=4)
    assert positions == pytest.approx([0, 0.25, 0.5, 0.75])
    assert held[:, 0] == pytest.approx([0.35, 0.65, 0.35, 0.05], abs=2e-3)
    with pytest.raises(measure.MeasureError):
        noise_bench.frozen_points(time, taps, PERIOD, 1.95e-9, 0.35)


def test_noise_control_holds_every_point_and_line():
    held = np.array([[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]])
    text = noise_bench.noise_control(held, {"vctrl": 0.35, "vbn": 0.41, "vbp": 0.26})
    assert text.count("noise v(sense") == 6
    assert text.count("echo frozen") == 8
    assert "alter vhold_vbn dc = 0.411000" in text and "alter vhold_vbn dc = 0.410000" in text
    with pytest.raises(measure.MeasureError):
        noise_bench.noise_control(held, {"vctrl": 0.35, "vbn": 0.41})


def test_control_goes_before_the_end():
    deck = noise_bench.with_control("title\nr1 a 0 1k\n.end\n", ".control\nop\n.endc\n")
    assert deck.endswith(".control\nop\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError):
        noise_bench.with_control("title\nr1 a 0 1k\n", ".control\n.endc\n")


def frozen_currents(points, value=1e-3):
    return {(point, case): np.full(3, value) for point in range(points) for case in ("base",) + noise_bench.LINES}


def test_points_of_a_floating_node_are_dropped():
    rows = {0: flat_frozen(1e-22), 1: flat_frozen(1e-22)}
    currents = frozen_currents(12)
    assert noise_bench.kept_points(currents, rows) == list(range(12))
    rows[1][7][1] = 1e-14
    currents[(3, "vbn")] = np.array([1e-3, -9.2e18, 1e-3])
    assert noise_bench.kept_points(currents, rows) == [0, 1, 2, 4, 5, 6, 8, 9, 10, 11]


def test_too_many_undefined_points_fail():
    rows = {0: flat_frozen(1e-22)}
    currents = frozen_currents(12)
    for point in range(4):
        currents[(point, "base")] = np.array([1.0, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        noise_bench.kept_points(currents, rows)


FILTER = {"r1": 7600, "c1": 2e-11, "c2": 3.5e-13, "r3": 5000, "c3": 2e-13}


def fractional_loop(ratio=16.004, fc=7.75e6):
    state = {"ratio": ratio, "pump_a": 40e-6, "kvco": 3e9, "filter": FILTER, "f_ref": 250e6}
    return noise.with_unity(state, fc)


def test_edge_errors_follow_the_selected_phase():
    spacing = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-12
    values = noise.modulator.sequence(8, 32768, 6)
    errors = noise.edge_errors(values, 8, 32768, 4.25e9, spacing)
    assert errors == pytest.approx([4e-12, 1e-12, 4e-12, 1e-12, 4e-12, 1e-12], abs=1e-18)


def test_edge_errors_take_a_sixth_of_the_ilfd_period():
    values = np.array([49, 48, 48, 48])
    errors = noise.edge_errors(values, 8, 0, 4e9, np.zeros(6))
    assert errors == pytest.approx(np.full(4, 1 / (3 * 4e9)), rel=1e-12)


def test_edge_errors_refuse_a_bad_spacing():
    with pytest.raises(noise.NoiseError):
        noise.edge_errors([48, 48], 8, 0, 4e9, np.zeros(5))
    with pytest.raises(noise.NoiseError):
        noise.edge_errors([48, 48], 8, 0, 4e9, [0, 0, 0, float("nan"), 0, 0])


def tone(amplitude, frequency, count=1 << 16, f_ref=250e6):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(count) / f_ref)


def test_jitter_of_a_tone_in_the_band():
    state = fractional_loop()
    frequency = 250e6 * 400 / (1 << 16)
    gain = abs(noise.closed_loop([frequency], state)[0])
    jitter = noise.edge_jitter_s(tone(1e-12, frequency), state)
    assert jitter == pytest.approx(1e-12 / math.sqrt(2) * gain, rel=0.03)


def test_jitter_leaves_a_tone_below_the_band_out():
    state = fractional_loop()
    assert noise.edge_jitter_s(tone(1e-12, 250e6 * 1 / (1 << 16)), state) < 0.2e-12


def test_spur_of_a_tone_through_the_loop():
    state = fractional_loop()
    frequency = 250e6 * 2000.3 / (1 << 16)
    gain = abs(noise.closed_loop([frequency], state)[0])
    spur, offset = noise.largest_spur(tone(1e-12, frequency), state, 4e9)
    assert spur == pytest.approx(20 * math.log10(2 * math.pi * 4e9 * 1e-12 * gain / 2), abs=0.3)
    assert offset == pytest.approx(frequency, abs=2 * 250e6 / (1 << 16))


def test_short_or_garbled_sequences_fail():
    state = fractional_loop()
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter_s(np.zeros(100), state)
    with pytest.raises(noise.NoiseError):
        noise.largest_spur(np.full(4096, np.nan), state, 4e9)
    with pytest.raises(noise.NoiseError):
        noise.largest_spur(np.zeros(4096), state, 0.0)


def test_quantisation_meets_the_architecture_check_figure():
    state = fractional_loop(2 * (8 + 20000 / 65536))
    assert noise.unity_frequency(state) == pytest.approx(7.75e6, rel=1e-4)
    terms = noise.fractional_terms(state, 8, 20000, [])
    assert 2.1e-12 < terms["quantisation"] < 2.7e-12


def test_uncalibrated_spacing_tone_near_integer():
    ratio, fraction = 8, 131
    state = fractional_loop(2 * (ratio + fraction / 65536))
    patterns = [noise.design_spacing(seed) for seed in noise.SPACING_SEEDS]
    terms = noise.fractional_terms(state, ratio, fraction, patterns)
    spurs = [row["spur_dbc"] for row in terms["patterns"]]
    assert -29 < np.median(spurs) < -21
    at_fundamental = [abs(row["spur_offset"] / 500e3 - 1) < 0.02 for row in terms["patterns"]]
    assert sum(at_fundamental) >= 14


def test_design_spacing_is_fixed_by_its_seed():
    assert np.array_equal(noise.design_spacing(3), noise.design_spacing(3))
    assert not np.array_equal(noise.design_spacing(3), noise.design_spacing(4))
    draws = np.concatenate([noise.design_spacing(seed) for seed in range(1, 201)])
    assert np.std(draws) == pytest.approx(7.5e-12, rel=0.1)


def test_worst_setting_in_both_orders():
    assert noise.worst_setting({(8, 1): 2.0, (9, 2): 3.0}) == (9, 2)
    assert noise.worst_setting({(9, 2): 3.0, (8, 1): 2.0}) == (9, 2)
    assert noise.worst_setting({(8, 1): -30.0, (9, 2): -40.0}) == (8, 1)
    with pytest.raises(noise.NoiseError):
        noise.worst_setting({})
    with pytest.raises(noise.NoiseError):
        noise.worst_setting({(8, 1): float("nan")})


LOOPS = [{"ratio": r, "pump_a": 30e-6 * r / 16, "kvco": 3e9, "fc_high": 9.4e6} for r in (16, 18, 20, 22, 24)]
FILTER_VALUES = [FILTER[key] for key in ("r1", "c1", "c2", "r3", "c3")]


def test_fractional_state_takes_the_nearest_whole_ratio():
    state, row = noise_bench.fractional_state(LOOPS, 17.1, FILTER_VALUES, 250e6)
    assert row["ratio"] == 18
    assert state["pump_a"] == pytest.approx(30e-6 * 18 / 16 * 17.1 / 18)
    state, row = noise_bench.fractional_state(LOOPS[::-1], 16.9, FILTER_VALUES, 250e6)
    assert row["ratio"] == 16
    with pytest.raises(noise_bench.NoiseBenchError):
        noise_bench.fractional_state([], 17.0, FILTER_VALUES, 250e6)


def test_trim_step_residue():
    spacing = np.array([1.0, 1.2, 0.4, -3.1, 1.0, 2.74]) * 1e-12
    residue = noise_bench.trim_step_residue(spacing)
    assert residue == pytest.approx(np.array([0.0, 0.2, -0.1, -0.1, 0.0, 0.24]) * 1e-12, abs=1e-18)


def test_fractional_budget_worst_and_refusals():
    lines = []
    figures = noise_bench.fractional_budget(LOOPS, FILTER_VALUES, 250e6, 1.5e-12, noise,
                                            fractions=((9, 32768), (8, 131)), seeds=range(1, 5), echo=lines.append)
    assert figures["frac_spur_dbc"] == figures["frac_spur_reset_trims_dbc"] > -35
    assert figures["frac_jitter_trim_step_ps"] < figures["frac_jitter_ps"]
    assert figures["frac_jitter_trim_step_ps"] >= 1.5
    assert any("frac_spur_dbc: worst at M 8 F 131" in line for line in lines)


def test_fractional_budget_takes_the_calibrated_pattern():
    spacing = noise.design_spacing(1)
    trims = 64 - np.round((spacing - spacing[0]) / 0.5e-12)
    common = dict(fractions=((9, 32768), (8, 131)), seeds=range(1, 3), echo=lambda line: None)
    calibrated = noise_bench.fractional_budget(LOOPS, FILTER_VALUES, 250e6, 1.5e-12, noise, (spacing, trims), **common)
    reset = noise_bench.fractional_budget(LOOPS, FILTER_VALUES, 250e6, 1.5e-12, noise,
                                          (spacing, np.full(6, 64)), **common)
    assert calibrated["frac_spur_dbc"] < -45 < reset["frac_spur_dbc"]
    assert calibrated["frac_jitter_ps"] < reset["frac_jitter_ps"]
    with pytest.raises(noise_bench.NoiseBenchError):
        noise_bench.fractional_budget(LOOPS, FILTER_VALUES, 250e6, 1.5e-12, noise, (spacing[:5], trims), **common)
    with pytest.raises(noise_bench.NoiseBenchError):
        noise_bench.fractional_budget(LOOPS, FILTER_VALUES, 250e6, float("nan"), noise)
    with pytest.raises(noise_bench.NoiseBenchError):
        noise_bench.fractional_budget(LOOPS, FILTER_VALUES, 250e6, 1e-12, noise, fractions=((12, 5),))
