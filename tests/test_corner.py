import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import blocks  # noqa: E402
import corner  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402

FILTER = """* The cells of bench loop
.subckt pump up out
r1 a b {99k*rscale}
.ends pump
.subckt loop_filter cp vctrl
r1 cp c1_top {7.6e3*rscale}
c1 c1_top vss {20e-12*cscale}
.ends loop_filter
"""


def fake_corner(cells=FILTER, rscale=1.0, vdd=0.7):
    return SimpleNamespace(cells=cells, rscale=rscale, vdd=vdd)


def linear_oscillator(slope_per_band):
    # band 10 gives 6.0 GHz at mid range; 1 GHz across the whole supply
    def oscillator(_corner, band, ratio):
        return 6.0e9 - slope_per_band * (band - 10) + (ratio - 0.5) * 1e9
    return oscillator


def test_preset_band_finds_known_band(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", linear_oscillator(0.1e9))
    band, vctrl, gain, _ = loop.preset_band(fake_corner())
    assert band == 10
    assert vctrl == pytest.approx(0.35, abs=1e-9)
    assert gain == pytest.approx(1e9 / 0.7, rel=1e-9)


def test_preset_band_between_bands_takes_nearer(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", lambda c, band, ratio: 6.03e9 - 0.1e9 * (band - 10) + (ratio - 0.5) * 1e9)
    band, vctrl, _, _ = loop.preset_band(fake_corner())
    assert band == 10
    assert vctrl == pytest.approx(0.35 - 0.03 * 0.7, abs=1e-6)
    monkeypatch.setattr(loop, "oscillator", lambda c, band, ratio: 5.93e9 - 0.1e9 * (band - 10) + (ratio - 0.5) * 1e9)
    band, _, _, _ = loop.preset_band(fake_corner())
    assert band == 9


def test_preset_band_fails_when_bands_run_the_wrong_way(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", linear_oscillator(-0.1e9))
    with pytest.raises(spice.SimulationError):
        loop.preset_band(fake_corner())


def curved_oscillator(_corner, band, ratio):
    # 6.0 GHz at 0.35 V in band 10, gain 2 GHz/V there and 4 GHz/V over the whole curve
    volts = ratio * 0.7
    return 6.0e9 - 0.1e9 * (band - 10) + 2e9 * (volts - 0.35) + 10e9 * (volts - 0.35) ** 2


def test_preset_band_gain_is_local(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", curved_oscillator)
    band, vctrl, gain, _ = loop.preset_band(fake_corner())
    assert band == 10
    assert vctrl == pytest.approx(0.35, abs=1e-9)
    assert gain == pytest.approx(2e9 + 10e9 * loop.GAIN_SPAN, rel=1e-6)


def test_preset_band_gives_the_model_the_local_line(monkeypatch):
    # the same band, whose line through 0.35 V and 0.362 V rises 2.12 GHz/V from 6.0 GHz, where the
    # quadratic's own points at 0.21, 0.35 and 0.49 V would give 2 GHz/V at 0.35 V
    monkeypatch.setattr(loop, "oscillator", curved_oscillator)
    _, _, _, line = loop.preset_band(fake_corner())
    assert line == pytest.approx([6.0e9 - 0.14 * 2.12e9, 6.0e9, 6.0e9 + 0.14 * 2.12e9], rel=1e-9)


def test_trim_code_matches_bandwidth():
    currents = np.array([[20e-6 * 1.17 ** k] * 2 for k in range(16)])
    gain = 2.5e9
    code, current, wanted = loop.trim_code(fake_corner(), gain, currents)
    assert wanted == pytest.approx(7.75e6 * 2 * math.pi * 24 / (7.6e3 * gain), rel=1e-9)
    assert code == int(np.argmin(np.abs(np.log(currents[:, 0] / wanted))))
    assert code == 7


def test_trim_code_follows_gain_both_ways():
    currents = np.array([[20e-6 * 1.17 ** k] * 2 for k in range(16)])
    low_gain, _, _ = loop.trim_code(fake_corner(), 1.5e9, currents)
    high_gain, _, _ = loop.trim_code(fake_corner(), 3.5e9, currents)
    assert low_gain > 7 > high_gain


LADDER = (0.294, 0.35, 0.406)


def tap_oscillator(f_low, f_high):
    def oscillator(_corner, band, ratio):
        assert band == 6
        return {round(LADDER[0] / 0.7, 9): f_low, round(LADDER[2] / 0.7, 9): f_high}[round(ratio, 9)]
    return oscillator


def test_logic_code_takes_the_logic_rule(monkeypatch):
    # 5.72 and 6.08 GHz on the taps count 2929 and 3113, so delta is 184 and the lock point lies
    # 6144 - 2929 - 3113 = 102 counts above the taps' middle. The reset curvature 20 adds
    # (102 * 20 + 32) >> 6 = 32 quarters to 768, and 12778 * 12 * 64 // 768 = 12778 is nearest the table's
    # 12163 (code 7). A correction of the wrong sign gives 13939 and code 8, counts of half the
    # frequency give code 4.
    monkeypatch.setattr(loop, "oscillator", tap_oscillator(5.72e9, 6.08e9))
    code, counts, relative = loop.logic_code(fake_corner(), 6, LADDER)
    assert counts == [2929, 3113]
    assert relative == pytest.approx(12778 / 4096, abs=1e-12)
    assert code == 7


def test_logic_code_follows_gain_both_ways(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", tap_oscillator(5.90e9, 6.10e9))
    high_gain, _, _ = loop.logic_code(fake_corner(), 6, LADDER)
    monkeypatch.setattr(loop, "oscillator", tap_oscillator(5.50e9, 6.30e9))
    low_gain, _, _ = loop.logic_code(fake_corner(), 6, LADDER)
    assert high_gain > 5 > low_gain


def test_logic_code_fails_where_the_logic_flags_the_gain(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", tap_oscillator(6.00e9, 6.02e9))
    with pytest.raises(loop.measure.MeasureError, match="gain count"):
        loop.logic_code(fake_corner(), 6, LADDER)
    monkeypatch.setattr(loop, "oscillator", tap_oscillator(6.10e9, 5.75e9))
    with pytest.raises(loop.measure.MeasureError, match="gain count"):
        loop.logic_code(fake_corner(), 6, LADDER)


def test_filter_r1_reads_loop_filter_only():
    assert blocks.filter_r1(fake_corner(rscale=1.15)) == pytest.approx(7.6e3 * 1.15)


def test_filter_r1_garbled_or_missing_fails():
    with pytest.raises(spice.SimulationError):
        blocks.filter_r1(fake_corner(cells=FILTER.replace("{7.6e3*rscale}", "7.6k")))
    with pytest.raises(spice.SimulationError):
        blocks.filter_r1(fake_corner(cells=FILTER.replace("loop_filter", "other")))


def read_source(path):
    values = [float(word) for line in path.read_text().splitlines()[1:] for word in line.strip("+ )").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_source_steps_once(tmp_path):
    path = tmp_path / "ref.spice"
    loop.reference_source(path, 0.7, 4.05e-9, 20e-9, 40e-9)
    times, volts = read_source(path)
    assert np.all(np.diff(times) > 0)
    fine = np.arange(0, 40e-9, 0.1e-12)
    rises = loop.measure.crossings(fine, np.interp(fine, times, volts), 0.35, "rise")
    spacing = np.diff(rises)
    assert rises[0] == pytest.approx(4.05e-9 + 12.5e-12, abs=1e-15)
    assert np.sum(np.abs(spacing - 4e-9) > 1e-15) == 1
    assert spacing[np.argmax(spacing)] == pytest.approx(4.1e-9, abs=1e-15)
    assert rises[rises > 20e-9][0] == pytest.approx(20.15e-9 + 12.5e-12, abs=1e-15)


def test_reference_source_keeps_an_edge_whose_fall_is_past_the_end(tmp_path):
    # the edge at 36.15 ns falls at 38.15 ns, after the end at 37 ns, and must still rise
    path = tmp_path / "ref.spice"
    loop.reference_source(path, 0.7, 4.05e-9, 20e-9, 37e-9)
    times, volts = read_source(path)
    fine = np.arange(0, 37e-9, 0.1e-12)
    rises = loop.measure.crossings(fine, np.interp(fine, times, volts), 0.35, "rise")
    assert rises.size == 9
    assert rises[-1] == pytest.approx(36.15e-9 + 12.5e-12, abs=1e-15)

    # and no edge starts after the end
    loop.reference_source(path, 0.7, 4.05e-9, 20e-9, 36.1e-9)
    times, volts = read_source(path)
    fine = np.arange(0, 37e-9, 0.1e-12)
    assert loop.measure.crossings(fine, np.interp(fine, times, volts), 0.35, "rise").size == 8


def test_reference_source_corners_keep_the_waveform(tmp_path):
    path = tmp_path / "ref.spice"
    loop.reference_source(path, 0.7, 4.05e-9, 20e-9, 40e-9)
    times, volts = read_source(path)

    # every corner lies on the plain trapezoid of 25 ps edges
    period = 4e-9
    phase = (times - 4.05e-9 - np.where(times >= 20.05e-9, 100e-12, 0)) % period
    plain = np.interp(phase, [0, 25e-12, 2e-9, 2.025e-9, period], [0, 0.7, 0.7, 0, 0])
    assert np.allclose(volts[times > 3e-9], plain[times > 3e-9], atol=1e-5)

    # corners every 5 ps from 30 ps before to 150 ps after each rising edge
    near = times[(times > 8.05e-9 - 31e-12) & (times < 8.05e-9 + 151e-12)]
    assert near.size == 37


def test_corner_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        corner.Corner()


def test_corner_with_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(spice.SimulationError):
        corner.Corner()


def test_report_refuses_a_non_finite_figure(capsys):
    corner.report("power_mw", 1.5)
    assert capsys.readouterr().out == "power_mw = 1.5\n"
    with pytest.raises(corner.measure.MeasureError):
        corner.report("power_mw", float("nan"))


def edge_trains(phase, period=4e-9, count=30):
    ref = 4e-9 + period * np.arange(count)
    fb = ref + phase
    return ref, fb


def test_step_state_reads_the_edge_before_the_step():
    ref, fb = edge_trains(3e-12)

    # the feedback period before the step is 2 ps longer than the reference's
    fb[-8:] += 2e-12 * np.arange(1, 9)
    t = np.linspace(0, 130e-9, 1301)
    traces = {"vctrl": 0.35 + 1e-3 * t / 130e-9, "c1": np.full(t.size, 0.351), "cp": np.full(t.size, 0.349)}
    t_step = ref[-6] + 1e-9
    state = loop.step_state(t, traces, ref, fb, t_step)
    assert state["t_step"] == pytest.approx(ref[-6] + 4e-9)
    assert state["phase"] == pytest.approx(3e-12 + 2e-12 * 3, abs=1e-16)
    assert state["period"] == pytest.approx(4e-9 + 2e-12, abs=1e-16)
    assert state["vctrl"] == pytest.approx(0.35 + 1e-3 * ref[-6] / 130e-9, abs=1e-9)
    assert state["c1"] == pytest.approx(0.351)
    assert state["cp"] == pytest.approx(0.349)


def test_step_state_leading_feedback_keeps_its_sign():
    ref, fb = edge_trains(-7e-12)
    t = np.linspace(0, 130e-9, 11)
    traces = {"vctrl": np.full(t.size, 0.3)}
    state = loop.step_state(t, traces, ref, fb, ref[10] + 1e-9)
    assert state["phase"] == pytest.approx(-7e-12, abs=1e-16)


def test_step_state_without_edges_before_the_step_fails():
    ref, fb = edge_trains(0.0)
    t = np.linspace(0, 130e-9, 11)
    with pytest.raises(loop.measure.MeasureError):
        loop.step_state(t, {"vctrl": np.zeros(t.size)}, ref, fb, ref[1] - 1e-9)


def test_write_records_formats_and_refuses_non_finite(tmp_path):
    path = tmp_path / "step_state.txt"
    loop.write_records(path, {"t_step": 1.6e-7, "phase": -3.5e-12, "icp_code": np.int64(5), "band": 7})
    lines = path.read_text().splitlines()
    assert lines[0].split()[0] == "t_step" and float(lines[0].split()[1]) == pytest.approx(1.6e-7)
    assert float(lines[1].split()[1]) == pytest.approx(-3.5e-12)
    assert lines[2:] == ["icp_code 5", "band 7"]
    with pytest.raises(loop.measure.MeasureError):
        loop.write_records(path, {"phase": float("nan")})


def line_run(settled, kick, tau=1e-6, t_stop=32e-9):
    """A bias line that starts at its operating point, is kicked by the ring's start and relaxes towards
    its level under switching with its filter's time constant, with the ring's ripple on it."""
    t = np.linspace(0, t_stop, 64001)
    start = 0.41
    trace = settled + (start + kick - settled) * np.exp(-t / tau) + 0.2e-3 * np.sin(2 * np.pi * 6e9 * t)
    trace[0] = start
    return t, trace


def test_bias_preset_lands_each_line_on_its_switching_level():
    # vbn settles 0.4 mV above its operating point and vbp 0.6 mV below, with kicks of both signs,
    # and swapping the nodes' values swaps the presets
    for first, second in (((0.4104, 0.1e-3), (0.4094, -0.05e-3)), ((0.4094, -0.05e-3), (0.4104, 0.1e-3))):
        t, vbn = line_run(*first)
        _, vbp = line_run(*second)
        preset, drift = loop.bias_preset(t, {"v(xcore.vbn)": vbn, "v(xcore.vbp)": vbp}, 32e-9,
                                         {"vbn": 1e-6, "vbp": 1e-6})
        assert preset["vbn"] == pytest.approx(first[0] - first[1], abs=10e-6)
        assert preset["vbp"] == pytest.approx(second[0] - second[1], abs=10e-6)
        assert drift["vbn"] == pytest.approx((first[0] - 0.41 - first[1]) / 1e-6, rel=0.05)


def test_bias_preset_scales_with_the_filter_time_constant():
    t, vbn = line_run(0.4104, 0.0, tau=2e-6)
    preset, _ = loop.bias_preset(t, {"v(xcore.vbn)": vbn, "v(xcore.vbp)": vbn}, 32e-9, {"vbn": 2e-6, "vbp": 1e-6})
    assert preset["vbn"] == pytest.approx(0.4104, abs=10e-6)
    assert preset["vbp"] == pytest.approx(0.4102, abs=10e-6)


def test_bias_preset_fails_without_a_line_or_a_long_enough_run():
    t, vbn = line_run(0.4104, 0.0)
    with pytest.raises(loop.measure.MeasureError):
        loop.bias_preset(t, {"v(xcore.vbn)": vbn}, 32e-9, {"vbn": 1e-6, "vbp": 1e-6})
    with pytest.raises(loop.measure.MeasureError):
        loop.bias_preset(t, {"v(xcore.vbn)": vbn, "v(xcore.vbp)": vbn}, 12e-9, {"vbn": 1e-6, "vbp": 1e-6})
    with pytest.raises(loop.measure.MeasureError):
        loop.bias_preset(t, {"v(xcore.vbn)": vbn, "v(xcore.vbp)": vbn * np.nan}, 32e-9, {"vbn": 1e-6, "vbp": 1e-6})


def test_line_time_constants_read_the_bias_filters():
    cells = (".subckt loop_filter cp vctrl vss\nr1 cp x {7.6k*rscale}\n.ends\n"
             ".subckt bias en vbn vbp vdd vss\nrfilter_n ndiode vbn {100k*rscale}\ncfilter_n vbn vss {10p*cscale}\n"
             "rfilter_p pdiode vbp {50k*rscale}\ncfilter_p vbp vdd {10p*cscale}\n.ends\n")
    constants = loop.line_time_constants(SimpleNamespace(cells=cells, rscale=1.2, cscale=0.9))
    assert constants["vbn"] == pytest.approx(100e3 * 1.2 * 10e-12 * 0.9)
    assert constants["vbp"] == pytest.approx(50e3 * 1.2 * 10e-12 * 0.9)
    with pytest.raises(loop.spice.SimulationError):
        loop.line_time_constants(SimpleNamespace(cells=cells.replace("cfilter_p", "cline_p"), rscale=1, cscale=1))


def test_loop_long_without_pdk_fails(monkeypatch):
    import loop_long
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(sys, "argv", ["loop_long.py", "tt"])
    assert loop_long.main() == 1


def square(t, edges, period, vdd=0.7, edge=10e-12):
    """A clock whose rising edges cross vdd/2 at the given times, high for half a period."""
    times = np.column_stack([edges - edge / 2, edges + edge / 2, edges + period / 2 - edge / 2,
                             edges + period / 2 + edge / 2]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], edges.size)
    return np.interp(t, times, levels, left=0.0, right=0.0)


RUN_END = corner.LOOP_STEP_AT + corner.LOOP_AFTER_STEP


def synthetic_loop(lag, spur_amplitude, vctrl_settled, t_step=corner.LOOP_STEP_AT, t_stop=RUN_END,
                   preset_lag=None, frequency_error=0.0, tail=None, residual=None, line_drift=None, output=6e9,
                   step=100e-12):
    # reference stepped by 100 ps at t_step, feedback lagging it by lag and following the step 40 ns later;
    # preset_lag replaces lag over the first half of the run before the step, tail is added to the last
    # edges, residual adds a lag to the edges from 40 ns after the step up to a time, and line_drift
    # ramps vbn up by that rate and vbp down by twice it
    base = 4.05e-9 + 4e-9 * np.arange(int((t_stop - 4.05e-9) / 4e-9) + 1)
    ref_edges = base + np.where(base >= t_step, step, 0)
    fb_edges = base + lag + np.where(base >= t_step + 40e-9, step, 0)
    if preset_lag is not None:
        fb_edges[base < t_step / 2] += preset_lag - lag
    if tail is not None:
        fb_edges[-len(tail):] += tail
    if residual is not None:
        until, size = residual
        fb_edges[(base >= t_step + 40e-9) & (base < until)] += size
    out_edges = 4.05e-9 + np.arange(int((t_stop - 4.05e-9) * output) + 1) / (output * (1 + frequency_error))
    out_edges += spur_amplitude * np.sin(2 * np.pi * 250e6 * out_edges)
    t = np.arange(0, t_stop + 1e-12, 2e-12)
    data = {"time": t, "i(vsupply)": np.full(t.size, -2e-3),
            "v(xcore.vctrl)": np.full(t.size, vctrl_settled), "v(xcore.cp)": np.full(t.size, vctrl_settled),
            "v(xcore.xfilter.c1_top)": np.full(t.size, vctrl_settled)}
    data["v(xcore.vbn)"] = np.full(t.size, 0.4148) + (0 if line_drift is None else line_drift * t)
    data["v(xcore.vbp)"] = np.full(t.size, 0.2558) - (0 if line_drift is None else 2 * line_drift * t)
    data["v(ref)"] = square(t, ref_edges, 4e-9)
    data["v(fdiv)"] = square(t, fb_edges, 4e-9)
    data["v(clk_out)"] = square(t, out_edges, 1 / output)
    return data


def judged(tmp_path, capsys, data, vctrl_bench=0.3600, t_stop=RUN_END, ratio=24):
    state = loop.judge_loop(SimpleNamespace(vdd=0.7, folder=tmp_path), data, corner.LOOP_STEP_AT, t_stop, vctrl_bench,
                            ratio)
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    return state, figures, out


def test_loop_timing_holds_the_lock_window_after_the_settling():
    # ten reference cycles before the step and 110 in all
    assert corner.LOOP_STEP_AT == pytest.approx(10 / corner.F_REF)
    assert RUN_END == pytest.approx(540e-9)
    assert corner.LOOP_AFTER_STEP - corner.FIGURE_WINDOW == pytest.approx(corner.STEP_SETTLING)
    for length in (corner.LOOP_STEP_AT, corner.STEP_SETTLING, corner.FIGURE_WINDOW):
        assert length * corner.F_REF == pytest.approx(round(length * corner.F_REF), abs=1e-9)

    # the lock row's last 20 reference cycles lie inside the figure window
    assert 20 / corner.F_REF < corner.FIGURE_WINDOW


def test_judge_loop_reads_the_bias_lines_change(tmp_path, capsys):
    # vbn rises by 300 V/s and vbp falls by twice that, so each line's change between the means of the
    # first 20 ns and of the last 100 ns is the rate times the 480 ns between the windows' middles
    _, figures, _ = judged(tmp_path, capsys, synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.3612,
                                                            line_drift=300.0))
    assert figures["vbn_change_mv"] == pytest.approx(300.0 * 480e-9 * 1e3, rel=1e-3)
    assert figures["vbp_change_mv"] == pytest.approx(-600.0 * 480e-9 * 1e3, rel=1e-3)
    _, still, _ = judged(tmp_path, capsys, synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.3612))
    assert still["vbn_change_mv"] == pytest.approx(0.0, abs=1e-9)


def test_judge_loop_fails_without_the_bias_lines(tmp_path, capsys):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.3612)
    del data["v(xcore.vbp)"]
    with pytest.raises(KeyError):
        judged(tmp_path, capsys, data)


def test_judge_loop_known_figures(tmp_path, capsys):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.3612)
    state, figures, _ = judged(tmp_path, capsys, data)
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["phase_before_step_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["vctrl_offset_mv"] == pytest.approx(1.2, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-4)
    assert figures["lock_error_ppm"] < 1

    # 0.1 ps of edge modulation at 6 GHz is a phase index of 3.77e-3, one sideband at -54.5 dBc
    assert figures["ref_spur_dbc"] == pytest.approx(-54.5, abs=0.3)
    assert figures["peak_after_step_ps"] == pytest.approx(-97.0, abs=0.1)

    # the feedback follows at the first reference edge from 80 ns on, 40.15 ns after the step
    assert figures["settle_1ps_ns"] == pytest.approx(40.15, abs=0.01)

    # the last reference edge before the step at 40 ns is the ninth, at 36.05 ns
    assert state["phase"] == pytest.approx(3e-12, abs=0.05e-12)
    assert state["t_step"] == pytest.approx(4.05e-9 + 4e-9 * 9, abs=1e-12)
    assert state["vctrl"] == pytest.approx(0.3612)
    trace = np.loadtxt(tmp_path / "phase_after_step.csv", delimiter=",")
    assert trace[0, 0] == pytest.approx(20.05e-9, abs=1e-12)
    assert trace[-1, 0] == pytest.approx(536.15e-9, abs=1e-12)


def test_judge_loop_leading_feedback_reads_the_same_magnitude(tmp_path, capsys):
    data = synthetic_loop(lag=-3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.3588)
    state, figures, _ = judged(tmp_path, capsys, data)
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["phase_before_step_ps"] == pytest.approx(-3.0, abs=0.05)
    assert figures["vctrl_offset_mv"] == pytest.approx(-1.2, abs=1e-3)
    assert state["phase"] == pytest.approx(-3e-12, abs=0.05e-12)


def test_judge_loop_phase_before_step_leaves_out_the_preset_cycles(tmp_path, capsys):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.36, preset_lag=20e-12)
    _, figures, _ = judged(tmp_path, capsys, data)
    assert figures["first_feedback_phase_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["phase_before_step_ps"] == pytest.approx(3.0, abs=0.05)


def test_judge_loop_lock_error_of_a_known_frequency_offset(tmp_path, capsys):
    # clk_out 30 ppm fast, so 24 of its periods fall 30 ppm short of the reference period
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.36, frequency_error=30e-6)
    _, figures, _ = judged(tmp_path, capsys, data)
    assert figures["lock_error_ppm"] == pytest.approx(30.0, abs=0.5)


def test_judge_loop_late_settling_is_reported(tmp_path, capsys):
    # 3 ps of residual lag up to 448 ns, so that the phase settles at the edge of 448.15 ns, 8.15 ns into
    # the figure window that starts at 440 ns
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.36, residual=(448e-9, 3e-12))
    _, figures, out = judged(tmp_path, capsys, data)
    assert figures["settle_1ps_ns"] == pytest.approx(408.15, abs=0.06)
    late = re.search(r"the phase settles ([0-9.]+) ns into the figure window", out)
    assert late and float(late.group(1)) == pytest.approx(8.15, abs=0.06)

    # settled 4 ns before the window, nothing is said
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.36, residual=(436e-9, 3e-12))
    _, figures, out = judged(tmp_path, capsys, data)
    assert figures["settle_1ps_ns"] == pytest.approx(396.15, abs=0.06)
    assert "into the figure window" not in out


def test_judge_loop_unsettled_tail_is_reported(tmp_path, capsys):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.0, vctrl_settled=0.36, tail=[2e-12, 4e-12])
    _, figures, out = judged(tmp_path, capsys, data)
    assert "settle_1ps_ns" not in figures
    assert "not within 1 ps of its final value" in out


def test_judge_loop_without_feedback_fails(tmp_path):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.36)
    data["v(fdiv)"] = np.zeros(data["time"].size)
    with pytest.raises(loop.measure.MeasureError):
        loop.judge_loop(SimpleNamespace(vdd=0.7, folder=tmp_path), data, corner.LOOP_STEP_AT, RUN_END, 0.36)


def test_judge_loop_run_cut_short_fails(tmp_path):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.36, t_stop=300e-9)
    with pytest.raises(loop.measure.MeasureError):
        loop.judge_loop(SimpleNamespace(vdd=0.7, folder=tmp_path), data, corner.LOOP_STEP_AT, RUN_END, 0.36)


class RecordingCorner:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 0.7
        self.rscale = 1.0
        self.cells = FILTER
        self.name = "tt"
        self.runs = []

    def run(self, template, params, name, raw=False):
        self.runs.append((template, dict(params), name))
        return ""


def test_loop_runs_the_short_transient(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("LOOP_RATIO", raising=False)
    monkeypatch.delenv("LOOP_STEP_PS", raising=False)
    recording = RecordingCorner(tmp_path)
    pump = np.array([[20e-6 * 1.17 ** k] * 2 for k in range(16)])
    open_runs = []

    def open_loop(_corner, name, band, code, vctrl, bias, t_stop, max_step, settling=True, ratio=24):
        open_runs.append((name, vctrl, t_stop, max_step))
        result = {"first_feedback": 4.1e-9, "reference_delay": 50e-12}
        if settling:
            result.update({"frequency": 5.98e9, "bias_preset": {"vbn": 0.41, "vbp": 0.26},
                           "bias_drift": {"vbn": 300.0, "vbp": -600.0}})
        return result

    curve = np.array([5.5e9, 6.0e9, 6.5e9])
    monkeypatch.setattr(loop, "preset_band", lambda _corner, _ratio: (6, 0.373, 3.68e9, curve))
    monkeypatch.setattr(loop, "read_pump_log", lambda _log: (pump, LADDER))
    monkeypatch.setattr(loop, "logic_code", lambda _corner, _band, _ladder, _ratio: (6, [2932, 3137], 2.0))
    monkeypatch.setattr(loop, "open_loop", open_loop)
    monkeypatch.setattr(loop.spice, "read_raw", lambda _path: synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12,
                                                                             vctrl_settled=0.3785))
    lock_runs = []

    def pump_at_lock(_corner, code, vctrl):
        lock_runs.append(("pump", code, vctrl))
        return 40e-6, 42e-6

    def detector_skew(_corner, code, vctrl):
        lock_runs.append(("skew", code, vctrl))
        return 4.5e-12

    # on the filter the pump gives three quarters of its held currents
    def filter_charges(_corner, code, vctrl):
        lock_runs.append(("charge", code, vctrl))
        skews = np.array([-95e-12, 5e-12, 105e-12])
        return skews, 0.2e-15 + np.array([-31.5e-6 * 100e-12, 0.0, 30e-6 * 100e-12])

    written = {}

    def write_step_parameters(_corner, band, _line, pump_table, pulse):
        written.update({"band": band, "pump": np.array(pump_table), "pulse": pulse})

    def step_traces(_folder, skew):
        written["skew"] = skew
        return np.full(100, 4.4e-12), np.full(100, 4.46e-12)

    monkeypatch.setattr(loop, "pump_at_lock", pump_at_lock)
    monkeypatch.setattr(loop, "detector_skew", detector_skew)
    monkeypatch.setattr(loop, "filter_charges", filter_charges)
    monkeypatch.setattr(loop, "pfd_pulse", lambda _corner: 60e-12)
    monkeypatch.setattr(loop.model_run, "write_step_parameters", write_step_parameters)
    monkeypatch.setattr(loop.model_run, "step_traces", step_traces)
    loop.loop(recording)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # the loop and its block runs take the logic's code 6, and the bench's own rule gives 5
    assert figures["logic_icp_code"] == "6" and figures["preset_icp_code"] == "6"
    assert figures["bench_icp_code"] == "5"
    assert lock_runs == [("pump", 6, 0.373), ("charge", 6, 0.373), ("skew", 6, 0.373)]
    assert {params["icp"] for template, params, _ in recording.runs if template == "loop.sp"} == {6}

    # the model's pump row of code 6 holds the currents on the filter, and its detector takes the
    # zero-charge skew less the 60 ps pulse's 3 ps from the 5% stronger down current
    assert written["pump"][6] == pytest.approx([30e-6, 31.5e-6])
    assert float(figures["lock_up_ua"]) == pytest.approx(40.0) and float(figures["filter_up_ua"]) == pytest.approx(30.0)
    assert float(figures["filter_down_ua"]) == pytest.approx(31.5)
    assert written["pump"][5] == pytest.approx(pump[5])
    assert written["pulse"] == 60e-12
    assert written["skew"] == pytest.approx(1.5e-12, abs=1e-18)
    assert float(figures["model_pump_offset_ps"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["model_path_skew_ps"]) == pytest.approx(1.5, abs=1e-3)
    assert float(figures["model_settled_offset_ps"]) == pytest.approx(4.4, abs=1e-3)

    # both open-loop runs at the deck's own step, the edge run from the vctrl moved onto 6.0 GHz
    assert [(name, t_stop) for name, _, t_stop, _ in open_runs] == [("open_loop_lines", loop.SETTLING_RUN),
                                                                   ("open_loop_settling", loop.SETTLING_RUN),
                                                                   ("open_loop_edge", loop.EDGE_RUN)]
    assert {max_step for *_, max_step in open_runs} == {corner.LOOP_MAX_STEP}
    assert open_runs[1][1] == pytest.approx(0.373, abs=1e-9)
    assert open_runs[2][1] == pytest.approx(0.373 + 20e6 / 3.68e9, abs=1e-9)

    # one closed-loop transient of 540 ns
    closed = [params for template, params, name in recording.runs if name == "loop"]
    assert len(closed) == 1
    assert float(closed[0]["t_stop"]) == pytest.approx(540e-9, rel=1e-4)
    assert closed[0]["pfd_enable"] == 1

    # the reference, first rising at 4.05 ns, is delayed once, from its edge at 40.05 ns, and its last
    # edge is the one at 536.15 ns
    times, volts = read_source(tmp_path / "ref_source.spice")
    fine = np.arange(0, 540e-9, 0.1e-12)
    rises = loop.measure.crossings(fine, np.interp(fine, times, volts), 0.35, "rise")
    assert rises[0] == pytest.approx(4.05e-9 + 12.5e-12, abs=1e-15)
    assert rises[-1] == pytest.approx(536.15e-9 + 12.5e-12, abs=1e-15)
    late = np.flatnonzero(np.abs(np.diff(rises) - 4e-9) > 1e-15)
    assert late.size == 1 and rises[late[0] + 1] == pytest.approx(40.15e-9 + 12.5e-12, abs=1e-15)

    # every row of the bench, and its CPU
    for name in ("lock_error_ppm", "ref_spur_dbc", "power_mw", "static_phase_error_ps", "vctrl_offset_mv",
                 "agreement_pct", "loop_cpu_s", "open_loop_cpu_s", "bench_cpu_s"):
        assert name in figures
    assert float(figures["vctrl_offset_mv"]) == pytest.approx((0.3785 - 0.373 - 20e6 / 3.68e9) * 1e3, abs=1e-3)
    assert float(figures["agreement_pct"]) == pytest.approx(0.06, abs=1e-4)
    state = (tmp_path / "step_state.txt").read_text()
    assert "t_step 4.005" in state and "icp_code 6" in state
