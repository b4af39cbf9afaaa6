import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import corner  # noqa: E402
import loop  # noqa: E402
import model_run  # noqa: E402
import spice  # noqa: E402
from test_corner import LADDER, RUN_END, RecordingCorner, judged, read_source, synthetic_loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HAND_TT = ROOT / "tests" / "cases" / "model_params_hand_tt.txt"


def rises(path, t_stop):
    times, volts = read_source(path)
    fine = np.arange(0, t_stop, 0.1e-12)
    return loop.measure.crossings(fine, np.interp(fine, times, volts), 0.35, "rise")


def test_ratio_and_step_default_to_the_sign_off_bench():
    assert corner.loop_ratio({}) == 24
    assert corner.loop_ratio({"LOOP_RATIO": " "}) == 24
    assert corner.reference_step({}) == pytest.approx(100e-12)


@pytest.mark.parametrize("text, ratio", [("16", 16), ("20", 20), ("22", 22)])
def test_ratio_reads_the_environment(text, ratio):
    assert corner.loop_ratio({"LOOP_RATIO": text}) == ratio


@pytest.mark.parametrize("text", ["17", "26", "14", "20.5", "twenty"])
def test_ratio_outside_the_plan_fails(text):
    with pytest.raises(spice.SimulationError, match="LOOP_RATIO"):
        corner.loop_ratio({"LOOP_RATIO": text})


def test_step_reads_the_environment():
    assert corner.reference_step({"LOOP_STEP_PS": "150"}) == pytest.approx(150e-12)
    assert corner.reference_step({"LOOP_STEP_PS": "37.5"}) == pytest.approx(37.5e-12)


@pytest.mark.parametrize("text", ["0", "-100", "1500", "abc"])
def test_step_garbled_or_out_of_range_fails(text):
    with pytest.raises(spice.SimulationError, match="LOOP_STEP_PS"):
        corner.reference_step({"LOOP_STEP_PS": text})


def test_ratio_code_is_m_less_eight():
    assert [corner.ratio_code(n) for n in (16, 18, 20, 22, 24)] == [0, 1, 2, 3, 4]
    with pytest.raises(spice.SimulationError):
        corner.ratio_code(19)


def test_largest_step_holds_fifty_steps_a_cycle_at_every_ratio():
    step = float(corner.LOOP_MAX_STEP.rstrip("p")) * 1e-12
    for ratio in corner.LOOP_RATIOS:
        assert 1 / (ratio * corner.F_REF) / step >= corner.LOOP_STEPS_PER_CYCLE


@pytest.mark.parametrize("code", range(5))
def test_deck_drives_the_ratio_bits_of_its_code(code):
    deck = (ROOT / "benches" / "loop.sp").read_text()
    bits = []
    for k in range(3):
        match = re.search(rf"^vsource_ratio{k} source_ratio{k} 0 \{{(.+)\}}$", deck, re.MULTILINE)
        assert match, f"no source for ratio{k}"
        bits.append(eval(match.group(1), {"floor": np.floor, "vdd": 1.0, "ratio": code}))
    assert bits == [(code >> k) & 1 for k in range(3)]


def test_lock_error_counts_n_output_periods(tmp_path, capsys):
    # clk_out at 5 GHz and 30 ppm fast, so 20 of its periods fall 30 ppm short of the reference period
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.36, frequency_error=30e-6, output=5e9)
    _, figures, _ = judged(tmp_path, capsys, data, ratio=20)
    assert figures["lock_error_ppm"] == pytest.approx(30.0, abs=0.5)

    # and 24 periods of the same output miss the reference period by a sixth
    _, figures, _ = judged(tmp_path, capsys, data, ratio=24)
    assert figures["lock_error_ppm"] > 1e5


def test_reference_source_takes_its_step(tmp_path):
    path = tmp_path / "ref.spice"
    loop.reference_source(path, 0.7, 4.05e-9, 20e-9, 40e-9, 150e-12)
    spacing = np.diff(rises(path, 40e-9))
    assert np.sum(np.abs(spacing - 4e-9) > 1e-15) == 1
    assert spacing.max() == pytest.approx(4.15e-9, abs=1e-15)


def test_reference_source_refines_the_start(tmp_path):
    path = tmp_path / "ref.spice"
    loop.reference_source(path, 0.7, 4.05e-9, 20e-9, 40e-9)
    times, volts = read_source(path)
    start = times[times <= loop.START_REFINE + 1e-15]
    assert start.size == 501
    assert np.allclose(np.diff(start), 2e-12, atol=1e-16)
    assert np.all(volts[times <= loop.START_REFINE + 1e-15] == 0)
    assert rises(path, 40e-9)[0] == pytest.approx(4.05e-9 + 12.5e-12, abs=1e-15)


def test_a_source_that_moves_inside_the_start_fails(tmp_path):
    with pytest.raises(loop.measure.MeasureError, match="stay there"):
        loop.write_source(tmp_path / "ref.spice", [(0.0, 0.0), (0.5e-9, 0.0), (0.525e-9, 0.7)])
    with pytest.raises(loop.measure.MeasureError, match="stay there"):
        loop.write_source(tmp_path / "ref.spice", [(0.0, 0.0), (0.9e-9, 0.0), (1.2e-9, 0.7)])


def run_stubbed_loop(monkeypatch, tmp_path, ratio, step_ps):
    """The loop bench at N = ratio with its block runs and the model replaced, the ratio and step
    given through the environment as make loop gives them. Returns the corner, the figures, the
    ratio that each stub saw and the model's plusargs."""
    monkeypatch.setenv("LOOP_RATIO", str(ratio))
    monkeypatch.setenv("LOOP_STEP_PS", str(step_ps))
    recording = RecordingCorner(tmp_path)
    pump = np.array([[20e-6 * 1.17 ** k] * 2 for k in range(16)])
    seen = {"preset_band": [], "logic_code": [], "open_loop": []}

    curve = ratio * corner.F_REF + np.array([-0.4e9, 0.0, 0.4e9])

    def preset_band(_corner, asked):
        seen["preset_band"].append(asked)
        return 6, 0.373, 3.68e9, curve

    def logic_code(_corner, _band, _ladder, asked):
        seen["logic_code"].append(asked)
        return 6, [2932, 3137], 2.0

    def open_loop(_corner, name, band, code, vctrl, bias, t_stop, max_step, settling=True, ratio=24):
        seen["open_loop"].append((ratio, max_step))
        result = {"first_feedback": 4.1e-9, "reference_delay": 50e-12}
        if settling:
            result.update({"frequency": ratio * corner.F_REF, "bias_preset": {"vbn": 0.41, "vbp": 0.26},
                           "bias_drift": {"vbn": 300.0, "vbp": -600.0}})
        return result

    records = model_run.model_params.read(HAND_TT)
    parameters = tmp_path / "model_params.txt"
    parameters.write_text(model_run.step_parameters("tt", 0.7, 6, curve, records.table("pump"),
                                                    records.fields("filter"), records.value("pfd")))
    plusargs = {}

    # the model's trace lies 6 ps above the transistors' after the step, whatever the step
    def model_step(_parameters, state, edges, _folder, skew=0.0):
        plusargs.update(model_run.step_plusargs(parameters, state, edges))
        trace = model_run.read_phase_trace(tmp_path / "phase_after_step.csv")
        return trace[trace[:, 0] > state["t_step"], 1] + 6e-12

    monkeypatch.setattr(loop, "preset_band", preset_band)
    monkeypatch.setattr(loop, "read_pump_log", lambda _log: (pump, LADDER))
    monkeypatch.setattr(loop, "logic_code", logic_code)
    monkeypatch.setattr(loop, "open_loop", open_loop)
    monkeypatch.setattr(loop, "pump_at_lock", lambda _corner, _code, _vctrl: (40e-6, 42e-6))
    monkeypatch.setattr(loop, "detector_skew", lambda _corner, _code, _vctrl: 4.5e-12)
    monkeypatch.setattr(loop, "filter_charges", lambda _corner, _code, _vctrl: (
        np.array([-95e-12, 5e-12, 105e-12]), np.array([-31.5e-6 * 100e-12, 0.0, 30e-6 * 100e-12])))
    monkeypatch.setattr(loop, "pfd_pulse", lambda _corner: 60e-12)
    monkeypatch.setattr(loop.model_run, "write_step_parameters", lambda *_args: None)
    monkeypatch.setattr(loop.model_run, "model_step", model_step)
    monkeypatch.setattr(loop.spice, "read_raw", lambda _path: synthetic_loop(
        lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.3785, output=ratio * corner.F_REF, step=step_ps * 1e-12))
    loop.loop(recording)
    return recording, seen, plusargs


def test_loop_at_another_ratio_follows_it_everywhere(monkeypatch, tmp_path, capsys):
    recording, seen, plusargs = run_stubbed_loop(monkeypatch, tmp_path, 20, 100)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["ratio_n"] == "20"
    assert seen["preset_band"] == [20] and seen["logic_code"] == [20]
    assert seen["open_loop"] == [(20, "3.3p")] * 3
    assert [params["ratio"] for template, params, _ in recording.runs if template == "loop.sp"] == [2]
    assert [params["t_max"] for template, params, _ in recording.runs if template == "loop.sp"] == ["3.3p"]

    # the open-loop output at 5.0 GHz leaves the preset on the bench vctrl, and 20 periods of it make
    # the reference period
    assert float(figures["preset_vctrl_v"]) == pytest.approx(0.373, abs=1e-6)
    assert float(figures["lock_error_ppm"]) < 1

    # the model runs ratio code 2, and the state says so
    assert plusargs["ratio"] == 2
    assert "ratio_code 2" in (tmp_path / "step_state.txt").read_text()


@pytest.mark.parametrize("step_ps", [100, 150])
def test_the_model_takes_the_decks_step(monkeypatch, tmp_path, capsys, step_ps):
    _, _, plusargs = run_stubbed_loop(monkeypatch, tmp_path, 24, step_ps)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # the deck's step, read from the reference source that it ran
    spacing = np.diff(rises(tmp_path / "ref_source.spice", RUN_END))
    deck_step = spacing.max() - 4e-9
    assert deck_step == pytest.approx(step_ps * 1e-12, abs=1e-15)
    assert np.sum(np.abs(spacing - 4e-9) > 1e-15) == 1

    # the model's step plusarg in ps is the same, and agreement is taken against it
    assert float(plusargs["step"]) * 1e-12 == pytest.approx(deck_step, abs=1e-15)
    assert float(figures["agreement_pct"]) == pytest.approx(6.0 / step_ps * 100, rel=1e-3)


def test_lock_trace_of_a_known_frequency_offset(tmp_path, capsys):
    # 30 ppm fast at 5 GHz, as the row reads it, in every reference period after the step
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.36, frequency_error=30e-6, output=5e9)
    judged(tmp_path, capsys, data, ratio=20)
    trace = np.loadtxt(tmp_path / "lock_after_step.csv", delimiter=",")
    assert trace[0, 0] > corner.LOOP_STEP_AT
    assert trace.shape[0] >= 95
    assert np.allclose(trace[:, 1], -30.0, atol=0.5)


def test_lock_errors_take_n_periods_in_either_direction():
    ref = 4e-9 * np.arange(6)
    slow = np.arange(200) / (5e9 * (1 - 50e-6))
    fast = np.arange(200) / (5e9 * (1 + 50e-6))
    assert np.allclose(loop.lock_errors(slow, ref, 20)[1], 50.0, atol=0.01)
    assert np.allclose(loop.lock_errors(fast, ref, 20)[1], -50.0, atol=0.01)
    assert np.allclose(loop.lock_errors(fast, ref, 24)[1], 0.2e6 - 50.0 * 1.2, rtol=1e-3)


def test_lock_errors_missing_or_garbled_edges_fail():
    ref = 4e-9 * np.arange(6)
    out = np.arange(200) / 5e9
    with pytest.raises(loop.measure.MeasureError):
        loop.lock_errors(out[:10], ref, 20)
    with pytest.raises(loop.measure.MeasureError):
        loop.lock_errors(out[::-1], ref, 20)
    with pytest.raises(loop.measure.MeasureError):
        loop.lock_errors(out, ref[:1], 20)
    with pytest.raises(loop.measure.MeasureError, match="no clk_out edge"):
        loop.lock_errors(np.concatenate([out[:5], 30e-9 + out[:100]]), ref, 20)
