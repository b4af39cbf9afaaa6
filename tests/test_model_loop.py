import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

F_REF = 250e6
ICP = 60e-6
KVCO = 2.5e9
RATIO = 24

# no C2 and a vanishing extra pole leave the textbook loop A (1 + s tau) / s^2
PLAIN = {"r1": 7e3, "c1": 20e-12, "c2": 0.0, "r3": 1e-3, "c3": 1e-21}


def textbook(pump_a, kvco, ratio, values):
    """Crossover and margin of A (1 + s tau) / s^2 in closed form, the delay excluded."""
    a = pump_a * kvco / (ratio * values["c1"])
    tau = values["r1"] * values["c1"]
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


def test_crossover_and_margin_of_textbook_loop():
    unity, margin = loop.margins(ICP, KVCO, RATIO, PLAIN, F_REF)
    expected_unity, expected_margin = textbook(ICP, KVCO, RATIO, PLAIN)
    delay = math.degrees(2 * math.pi * expected_unity * 0.5 / F_REF)
    assert unity == pytest.approx(expected_unity, rel=1e-4)
    assert margin == pytest.approx(expected_margin - delay, abs=0.02)


def test_unity_gain_follows_current_and_ratio():
    low, _ = loop.margins(ICP, KVCO, RATIO, PLAIN, F_REF)
    high, _ = loop.margins(4 * ICP, KVCO, RATIO, PLAIN, F_REF)
    half, _ = loop.margins(ICP, KVCO, 2 * RATIO, PLAIN, F_REF)
    assert textbook(4 * ICP, KVCO, RATIO, PLAIN)[0] / textbook(ICP, KVCO, RATIO, PLAIN)[0] == \
        pytest.approx(high / low, rel=1e-4)
    assert half < low


def test_design_loop_with_extra_pole():
    values = {"r1": 7.6e3, "c1": 20e-12, "c2": 0.35e-12, "r3": 5e3, "c3": 0.2e-12}
    unity, margin = loop.margins(65.1e-6, 2.5e9, 24, values, F_REF)
    # the open-loop magnitude at the crossover, from the impedance written out in closed form
    s = 2j * math.pi * unity
    admittance = 1 / (values["r1"] + 1 / (s * values["c1"])) + s * values["c2"] + \
        1 / (values["r3"] + 1 / (s * values["c3"]))
    gain = 65.1e-6 / (2 * math.pi) / admittance / (1 + s * values["r3"] * values["c3"]) * \
        2 * math.pi * 2.5e9 / (24 * s)
    assert abs(gain) == pytest.approx(1, rel=1e-4)
    expected = 180 + math.degrees(np.angle(gain)) - math.degrees(2 * math.pi * unity * 0.5 / F_REF)
    assert margin == pytest.approx(expected, abs=0.02)
    assert 50 < margin < 70


def test_no_crossing_fails():
    with pytest.raises(loop.ModelError):
        loop.margins(1e-15, 1.0, RATIO, PLAIN, F_REF)


def test_phase_step_starts_at_minus_step_and_settles():
    values = {"r1": 7.6e3, "c1": 20e-12, "c2": 0.35e-12, "r3": 5e3, "c3": 0.2e-12}
    time, phase = loop.phase_step(65.1e-6, 2.5e9, 24, values, F_REF, step_s=100e-12, span_s=1e-6)
    assert phase[0] == pytest.approx(-100e-12, rel=1e-6)
    assert phase.max() > 0
    assert abs(phase[-1]) < 1e-12


def synthetic(table_step=1.17, gain_curve=0.0, bias=1.0, pump_sigma=0.02):
    """A parameter set with a known stack: exact table steps, straight or bent bands."""
    vdd = 0.7
    bands = []
    for k in range(loop.BANDS):
        mid = 6e9 * 0.97 ** k
        spread = 1.0e9 * 0.97 ** k
        bands.append([mid - spread, mid - gain_curve * spread, mid + spread])
    table = table_step ** np.arange(loop.PUMP_CODES)
    pump = np.column_stack([20e-6 * table * bias, 20e-6 * table * bias])
    return loop.Parameters(vdd=vdd, f_ref=F_REF, bands=np.array(bands), pump=pump, pump_table=table,
                           filter={"r1": 7.6e3, "c1": 20e-12, "c2": 0.35e-12, "r3": 5e3, "c3": 0.2e-12},
                           ladder=(0.42 * vdd, 0.5 * vdd, 0.58 * vdd), pump_sigma=pump_sigma)


def test_stack_terms_have_known_values():
    parameters = synthetic()
    state = loop.LockState(ratio=4, band=3, vctrl=0.35, code=5, curvature=0.0)
    terms = loop.stack_terms(parameters, state, parameters)
    chord = 2e9 * 0.97 ** 3 / (0.4 * 0.7)
    count = 128 * chord * 0.16 * 0.7 / F_REF
    assert terms["half_trim_step"] == pytest.approx(0.085, rel=1e-9)
    assert terms["pump_table"] == pytest.approx(0, abs=1e-12)
    assert terms["icp_r1"] == pytest.approx(0, abs=1e-12)
    assert terms["gain_measurement"] == pytest.approx(2.125 / count, rel=1e-6)
    assert terms["pump_mismatch"] == pytest.approx(0.06)
    assert 0.003 < terms["capacitor_spread"] < 0.03


def test_stack_takes_three_times_the_measured_pump_sigma():
    state = loop.LockState(ratio=4, band=3, vctrl=0.35, code=5, curvature=0.0)
    reference = synthetic()
    for sigma in (0.014, 0.40):
        terms = loop.stack_terms(synthetic(pump_sigma=sigma), state, reference)
        assert terms["pump_mismatch"] == pytest.approx(3 * sigma, rel=1e-12)

    # the reference's own sigma plays no part
    assert loop.stack_terms(reference, state, synthetic(pump_sigma=0.3))["pump_mismatch"] == pytest.approx(0.06)


def test_stack_without_a_measured_sigma_fails():
    parameters = synthetic(pump_sigma=None)
    state = loop.LockState(ratio=4, band=3, vctrl=0.35, code=5, curvature=0.0)
    with pytest.raises(loop.ModelError, match="pump sigma"):
        loop.stack_terms(parameters, state, synthetic())


def test_a_stack_of_the_whole_current_leaves_no_low_bandwidth_or_margin():
    parameters = synthetic(pump_sigma=0.40)
    state = loop.LockState(ratio=4, band=3, vctrl=0.35, code=5, curvature=0.0)
    row = loop.loop_at(parameters, state, synthetic())
    assert row["stack"] > 1
    assert row["fc_low"] == 0 and row["margin_worst"] == 0
    assert row["fc_high"] > row["fc"]

    # a wide stack below the whole current still gives a low loop, below the trimmed one
    wide = loop.loop_at(synthetic(pump_sigma=0.2), state, synthetic())
    assert 0 < wide["stack"] < 1
    assert 0 < wide["fc_low"] < wide["fc"]


def test_stack_sees_a_pump_away_from_its_table_and_reference():
    reference = synthetic()
    high = synthetic(bias=1.1)
    state = loop.LockState(ratio=4, band=3, vctrl=0.35, code=5, curvature=0.0)
    assert loop.stack_terms(high, state, reference)["icp_r1"] == pytest.approx(0.1, rel=1e-9)
    assert loop.stack_terms(reference, state, high)["icp_r1"] == pytest.approx(1 - 1 / 1.1, rel=1e-9)

    bent = synthetic()
    bent.pump[5] *= 1.2
    assert loop.stack_terms(bent, state, reference)["pump_table"] == pytest.approx(0.2, rel=1e-9)


def test_gain_measurement_sees_curvature():
    straight = synthetic()
    bent = synthetic(gain_curve=0.2)
    state = loop.LockState(ratio=4, band=3, vctrl=0.3 * 0.7, code=5, curvature=0.0)
    assert loop.stack_terms(bent, state, bent)["gain_measurement"] > \
        loop.stack_terms(straight, state, straight)["gain_measurement"] + 0.1


def lock_state(parameters, band, ratio, curvature):
    """The lock state of a band at ratio code ratio, at the control voltage where the band meets the target."""
    target = 2 * (8 + ratio) * F_REF
    voltages = np.linspace(0.3, 0.7, 40001) * parameters.vdd
    frequencies = np.array([loop.band_frequency(parameters, band, v) for v in voltages])
    vctrl = float(voltages[np.argmin(np.abs(frequencies - target))])
    return loop.LockState(ratio=ratio, band=band, vctrl=vctrl, code=5, curvature=curvature)


def test_trim_gain_follows_the_lock_point():
    # Band 0 of this set is f(u) = 5.75 + u + 0.25 u^2 GHz with u = (vctrl/vdd - 0.5)/0.2, so the taps at
    # u = -0.4 and 0.4 run at 5.39 and 6.19 GHz, the chord is 0.8 GHz over 0.112 V, the curvature is
    # 0.8 * 0.25 = 0.2, and 6.0 GHz lies at (12 - 11.58)/0.8 = 0.525 half tap steps above v_mid.
    bent = synthetic(gain_curve=0.25)
    assert loop.gain_curvature(bent) == pytest.approx(0.2, rel=1e-9)
    state = lock_state(bent, 0, 4, 0.2)
    gain, count = loop.trim_gain(bent, state)
    assert gain == pytest.approx(0.8e9 / 0.112 * 1.105, rel=1e-9)
    assert count == pytest.approx(128 * 0.8e9 / F_REF * 1.105, rel=1e-9)

    # the slope at 6.0 GHz, u = 2 (sqrt(1.25) - 1), is (1 + 0.5 u) GHz over 0.14 V
    slope = (1 + (math.sqrt(1.25) - 1)) * 1e9 / 0.14
    assert loop.band_gain(bent, 0, state.vctrl) == pytest.approx(slope, rel=1e-4)
    assert gain / slope - 1 == pytest.approx(-0.0117, abs=0.0005)


@pytest.mark.parametrize("ratio, band", [(4, 0), (1, 9), (0, 13)])
def test_curvature_takes_the_gain_to_the_lock_point(ratio, band):
    # The corrected gain misses the slope at the lock point only by the error of the linear place, at
    # most curvature^2/2 = 2%; no correction, half or twice the curvature and the wrong sign miss by more.
    bent = synthetic(gain_curve=0.25)
    curvature = loop.gain_curvature(bent)
    state = lock_state(bent, band, ratio, curvature)
    slope = loop.band_gain(bent, band, state.vctrl)
    place = (state.vctrl / 0.7 - 0.5) / 0.08
    assert abs(place) > 0.3

    def error(factor):
        state.curvature = factor * curvature
        return abs(loop.trim_gain(bent, state)[0] / slope - 1)

    assert error(1) < 0.02
    for factor in (0, 0.5, 2, -1):
        assert error(factor) > error(1) + 0.04 * abs(place)


def test_register_resets_follow_the_typical_characterisation():
    import tomllib
    source = tomllib.loads((ROOT / "rtl" / "registers.toml").read_text())
    resets = {register["name"]: register["field"][0]["reset"] for register in source["register"]}
    typical = loop.read_parameters(CASES / "model_params_tt.txt")
    assert resets["trim_constant"] == round(256 * loop.trim_constant(typical))
    assert resets["gain_curvature"] == round(256 * loop.gain_curvature(typical))


def test_logic_registers_are_the_resets_and_the_written_table():
    constant, curvature, table = loop.logic_registers()
    assert (constant, curvature) == (0x31EA, 20)
    assert table[0] == 4096 and table[15] == round(4096 * 10.2868)
    assert len(table) == 16


def test_gain_count_takes_both_edges_of_half_the_oscillator():
    # 6.0 GHz counts 256 M = 3072 over 128 reference cycles at M = 12
    assert loop.gain_count(6.0e9, F_REF) == 3072
    assert loop.gain_count(6.0e9 + 1.5e6, F_REF) == 3073


@pytest.mark.parametrize("arguments, message", [
    ((2944, 2944 + 23, 12), "gain count"),
    ((2944, 2944 + 481, 12), "gain count"),
    ((3123, 2944, 12), "gain count"),
    ((2944, 1 << 15, 12), "15 bits"),
    ((2944, 3123, 13), "modulus"),
])
def test_logic_trim_code_refuses_what_the_logic_flags_or_cannot_hold(arguments, message):
    constant, curvature, table = loop.logic_registers()
    with pytest.raises(loop.ModelError, match=message):
        loop.logic_trim_code(*arguments, constant, curvature, table)
    with pytest.raises(loop.ModelError, match="16 entries"):
        loop.logic_trim_code(2944, 3123, 12, constant, curvature, table[:15])


def test_trim_target_puts_the_unity_gain_on_target():
    parameters = synthetic()
    target = loop.trim_target(parameters)
    unity, _ = loop.margins(2 * math.pi * 24 * target / (7.6e3 * 3e9), 3e9, 24, parameters.filter, F_REF)
    assert unity == pytest.approx(loop.FC_TARGET, rel=1e-5)
    # C2 and C3 take current at the crossover, so the target lies a few per cent above the unity gain
    assert 1.01 * loop.FC_TARGET < target < 1.1 * loop.FC_TARGET


def test_trim_target_fails_without_a_crossing_near_the_target():
    parameters = synthetic()
    parameters.filter = dict(parameters.filter, c2=200e-12)
    with pytest.raises(loop.ModelError, match="no trim target"):
        loop.trim_target(parameters)


def test_trim_constant_of_the_textbook_loop():
    # with the filter's shunt capacitors nearly gone the target is the unity gain itself, and
    # c = 4 pi 128 0.16 fc vdd / (I0 R1 f_ref)
    parameters = synthetic()
    parameters.filter = dict(PLAIN, r1=7.6e3)
    expected = 4 * math.pi * 128 * 0.16 * 0.7 * loop.FC_TARGET / (20e-6 * 7.6e3 * F_REF)
    assert loop.trim_constant(parameters) == pytest.approx(expected, rel=0.01)


def test_loop_at_brackets_the_trimmed_bandwidth():
    parameters = synthetic()
    state = loop.LockState(ratio=4, band=3, vctrl=0.35, code=0, curvature=0.0)
    wanted = loop.ideal_current(parameters, state, loop.trim_target(parameters))
    state.code = int(np.argmin(np.abs(np.log(parameters.pump.mean(axis=1) / wanted))))
    row = loop.loop_at(parameters, state, parameters)
    assert row["fc_low"] < row["fc"] < row["fc_high"]
    assert row["fc_high"] / row["fc_low"] == pytest.approx((1 + row["stack"]) / (1 - row["stack"]), rel=0.05)
    assert row["margin_worst"] <= row["margin"]


def test_summary_takes_the_worst_in_either_order():
    rows = [{"fc_low": 6.5e6, "fc_high": 9.0e6, "margin_worst": 60.0},
            {"fc_low": 6.1e6, "fc_high": 9.6e6, "margin_worst": 57.0}]
    for order in (rows, rows[::-1]):
        figures = loop.summary(order)
        assert figures["bandwidth_min_mhz"] == pytest.approx(6.1)
        assert figures["bandwidth_max_mhz"] == pytest.approx(9.6)
        assert figures["phase_margin_deg"] == pytest.approx(57.0)
    with pytest.raises(loop.ModelError):
        loop.summary([])


def test_reader_takes_the_hand_made_set():
    parameters = loop.read_parameters(CASES / "model_params_hand_tt.txt")
    assert parameters.vdd == pytest.approx(0.7)
    assert parameters.bands.shape == (32, 3)
    assert parameters.pump_table[0] == pytest.approx(1.0)
    assert parameters.filter["r1"] == pytest.approx(7.6e3)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [l for l in lines if not l.startswith("filter ")], "no filter"),
    (lambda lines: [l for l in lines if not l.startswith("band 7 ")], "band"),
    (lambda lines: lines + ["filter 1 2 3 4 5"], "twice"),
    (lambda lines: lines + ["phase_noise 1"], "unknown record"),
    (lambda lines: [l.replace("vdd 0.7", "vdd 0.7x") for l in lines], "not a number"),
    (lambda lines: [l.replace("ladder ", "ladder 0.1 ") for l in lines], "fields"),
    (lambda lines: lines + ["pump 16 1e-6 1e-6"], "is not 0 to 15"),
    (lambda lines: lines + ["f_ref nan"], "finite"),
    (lambda lines: [l for l in lines if not l.startswith("pump_sigma ")], "no pump_sigma"),
    (lambda lines: [l.replace("pump_sigma 0.02", "pump_sigma 2%") for l in lines], "not a number"),
])
def test_reader_fails_on_a_missing_or_garbled_record(tmp_path, change, message):
    lines = (CASES / "model_params_hand_tt.txt").read_text().splitlines()
    path = tmp_path / "model_params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(loop.ModelError, match=message):
        loop.read_parameters(path)


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(loop.ModelError):
        loop.read_parameters(tmp_path / "absent.txt")


def test_the_measured_tt_sigma_leaves_the_low_loop_no_current():
    # the blocks bench at tt measured 58.9%, so three sigmas exceed the whole pump current
    parameters = loop.read_parameters(CASES / "model_params_measured_tt.txt")
    assert parameters.pump_sigma == pytest.approx(0.58945)
    state = loop.LockState(ratio=4, band=6, vctrl=0.3762, code=5, curvature=loop.gain_curvature(parameters))
    row = loop.loop_at(parameters, state, loop.read_parameters(CASES / "model_params_tt.txt"))
    assert row["terms"]["pump_mismatch"] == pytest.approx(3 * 0.58945)
    assert row["fc_low"] == 0 and row["margin_worst"] == 0
    assert 6e6 < row["fc"] < 10e6 < row["fc_high"]
