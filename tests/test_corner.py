import math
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
    # 5.75 and 6.10 GHz on the taps count 2944 and 3123, so delta is 179 and the lock point lies
    # 6144 - 2944 - 3123 = 77 counts above the taps' middle. The reset curvature 20 adds
    # (77 * 20 + 32) >> 6 = 24 quarters to 716, and 9054 * 12 * 64 // 740 = 9396 is nearest the table's
    # 9008 (code 5). A correction of the wrong sign gives 10048 and code 6, counts of half the
    # frequency give code 2.
    monkeypatch.setattr(loop, "oscillator", tap_oscillator(5.75e9, 6.10e9))
    code, counts, relative = loop.logic_code(fake_corner(), 6, LADDER)
    assert counts == [2944, 3123]
    assert relative == pytest.approx(9396 / 4096, abs=1e-12)
    assert code == 5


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


def test_bias_preset_takes_the_kick_off_the_operating_point():
    t = np.linspace(0, 32e-9, 32001)
    data = {}
    for node, settled, kick in (("vbn", 0.416, 1.6e-3), ("vbp", 0.257, -0.4e-3)):
        trace = settled + kick * np.exp(-t / 6e-9) + 2e-3 * np.sin(2 * np.pi * 6e9 * t)
        trace[0] = settled
        data[f"v(xcore.{node})"] = trace
    preset = loop.bias_preset(t, data, 32e-9)
    assert preset["vbn"] == pytest.approx(0.416 - 1.6e-3, abs=30e-6)
    assert preset["vbp"] == pytest.approx(0.257 + 0.4e-3, abs=30e-6)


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


def synthetic_loop(lag, spur_amplitude, vctrl_settled, t_step=150e-9, t_stop=600e-9):
    # reference stepped by 100 ps at t_step, feedback lagging it by lag and following the step 40 ns later
    base = 4.05e-9 + 4e-9 * np.arange(149)
    ref_edges = base + np.where(base >= t_step, 100e-12, 0)
    fb_edges = base + lag + np.where(base >= t_step + 40e-9, 100e-12, 0)
    out_edges = 4.05e-9 + np.arange(3577) / 6e9
    out_edges += spur_amplitude * np.sin(2 * np.pi * 250e6 * out_edges)
    t = np.arange(0, t_stop + 1e-12, 2e-12)
    data = {"time": t, "i(vsupply)": np.full(t.size, -2e-3),
            "v(xcore.vctrl)": np.full(t.size, vctrl_settled), "v(xcore.cp)": np.full(t.size, vctrl_settled),
            "v(xcore.xfilter.c1_top)": np.full(t.size, vctrl_settled)}
    data["v(ref)"] = square(t, ref_edges, 4e-9)
    data["v(fdiv)"] = square(t, fb_edges, 4e-9)
    data["v(clk_out)"] = square(t, out_edges, 1 / 6e9)
    return data


def test_judge_loop_known_figures(tmp_path, capsys):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.3612)
    state = loop.judge_loop(SimpleNamespace(vdd=0.7, folder=tmp_path), data, 150e-9, 600e-9, 0.3600)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["static_phase_error_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(figures["phase_before_step_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(figures["vctrl_offset_mv"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["power_mw"]) == pytest.approx(1.4, rel=1e-4)
    assert float(figures["lock_error_ppm"]) < 20

    # 0.1 ps of edge modulation at 6 GHz is a phase index of 3.77e-3, one sideband at -54.5 dBc
    assert float(figures["ref_spur_dbc"]) == pytest.approx(-54.5, abs=0.3)
    assert float(figures["peak_after_step_ps"]) == pytest.approx(-97.0, abs=0.1)
    assert state["phase"] == pytest.approx(3e-12, abs=0.05e-12)
    assert state["t_step"] == pytest.approx(4.05e-9 + 4e-9 * 37, abs=1e-12)
    assert state["vctrl"] == pytest.approx(0.3612)
    assert (tmp_path / "phase_after_step.csv").is_file()


def test_judge_loop_leading_feedback_reads_the_same_magnitude(tmp_path, capsys):
    data = synthetic_loop(lag=-3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.3588)
    state = loop.judge_loop(SimpleNamespace(vdd=0.7, folder=tmp_path), data, 150e-9, 600e-9, 0.3600)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["static_phase_error_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(figures["phase_before_step_ps"]) == pytest.approx(-3.0, abs=0.05)
    assert float(figures["vctrl_offset_mv"]) == pytest.approx(-1.2, abs=1e-3)
    assert state["phase"] == pytest.approx(-3e-12, abs=0.05e-12)


def test_judge_loop_without_feedback_fails(tmp_path):
    data = synthetic_loop(lag=3e-12, spur_amplitude=0.1e-12, vctrl_settled=0.36)
    data["v(fdiv)"] = np.zeros(data["time"].size)
    with pytest.raises(loop.measure.MeasureError):
        loop.judge_loop(SimpleNamespace(vdd=0.7, folder=tmp_path), data, 150e-9, 600e-9, 0.36)
