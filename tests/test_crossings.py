import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from crossings import Budget, Crossing, Outcome  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PFD_LOG = (CASES / "pfd_skews_log.txt").read_text()
SS_COLD = crossings.CROSSINGS[0]


def header_params(text):
    return {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in text.splitlines()
            if line.startswith(".param")}


def square(duty, vdd=0.7, frequency=6e9, swing=1.0, cycles=20, step=0.2e-12):
    time = np.arange(0, cycles / frequency, step)
    phase = (time * frequency) % 1
    return time, vdd * swing * (phase < duty)


def oscillator_log(f_osc):
    return f"  Measurements for Transient Analysis\ntfirst = 1e-10\nf_osc               =  {f_osc:e}\n"


def vco_logs(values):
    return {f"vco_b{band}_v{volts}": oscillator_log(values[(band, volts)])
            for band in (0, 31) for volts in (30, 50, 70)}


NOMINAL_VCO = {(0, 30): 6.9e9, (0, 50): 7.4e9, (0, 70): 8.1e9, (31, 30): 2.7e9, (31, 50): 2.9e9, (31, 70): 3.1e9}


def test_header_overrides_temperature_supply_and_passives():
    crossing = Crossing("test", "ff", 110, 0.665, rscale=1.15, cscale=1.10)
    text = crossings.header(crossing, "/pdk")
    assert ".include /pdk/asap7/models/ngspice/7nm_FF.pm" in text
    assert ".temp 110" in text
    params = header_params(text)
    assert params["vdd"] == 0.665
    assert params["rscale"] == 1.15 and params["cscale"] == 1.10
    assert params["cwire"] == pytest.approx(0.15e-15) and params["sigvt"] == pytest.approx(0.012)


def test_header_keeps_the_locked_passives_when_none_are_named():
    params = header_params(crossings.header(SS_COLD, "/pdk"))
    assert "7nm_SS.pm" in crossings.header(SS_COLD, "/pdk")
    assert ".temp -40" in crossings.header(SS_COLD, "/pdk")
    assert params["rscale"] == 1.15 and params["cscale"] == 1.10 and params["vdd"] == 0.665


def test_header_of_an_unknown_process_fails():
    with pytest.raises(spice.SimulationError):
        crossings.header(Crossing("test", "nokit", 25, 0.7), "/pdk")


def test_header_without_wire_load_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 0.665\ntemp = 110\n'
                      'params = { rscale = 1.15, cscale = 1.10, sigvt = 0.012 }\n')
    with pytest.raises(spice.SimulationError):
        crossings.header(SS_COLD, "/pdk", limits)


def test_crossings_cover_the_ranges():
    found = {(c.process, c.temp, c.vdd, c.rscale, c.cscale) for c in crossings.CROSSINGS}
    assert found == {("ss", -40, 0.665, None, None), ("ff", 110, 0.665, None, None), ("ff", 110, 0.735, None, None),
                     ("ss", 110, 0.665, 0.85, 0.90), ("ff", -40, 0.735, 1.15, 1.10)}


def test_budget_edges_and_sides():
    window = Budget(low=40, high=100)
    assert window.holds(40) and window.holds(100) and window.holds(63)
    assert not window.holds(39.9) and not window.holds(100.1)
    assert Budget(low=6.3).holds(6.3) and not Budget(low=6.3).holds(6.29)
    assert Budget(high=3.8).holds(3.8) and not Budget(high=3.8).holds(3.81)
    assert not Budget(low=0, strict=True).holds(0) and Budget(low=0, strict=True).holds(1e-3)
    assert not Budget(high=0, strict=True).holds(0) and Budget(high=0, strict=True).holds(-1e-3)
    assert Budget(low=2, high=2).text() == "exactly 2" and Budget(low=40, high=100).text() == "40 to 100"
    assert Budget(low=2, high=2).holds(2) and not Budget(low=2, high=2).holds(1)


def test_runs_of_every_block():
    chosen = crossings.runs(crossings.BLOCKS)
    assert len(chosen) == 6 + 6 + 1 + 16 + 4 + 10
    assert len({run.name for run in chosen}) == len(chosen)
    ilfd = {dict(run.params)["vctrl_ratio"] for run in chosen if run.block == "ilfd"}
    assert ilfd == {0.30, 0.70}


def test_dividers_alone_still_run_the_fastest_oscillator_point():
    chosen = crossings.runs(("divider",))
    assert [run.name for run in chosen] == ["vco_b0_v70", "divider"]


def test_outbuf_deck_writes_its_output(tmp_path):
    run = next(run for run in crossings.runs(("outbuf",)))
    text = crossings.deck_text(run, tmp_path)
    assert f"wrdata {crossings.OUTBUF_WAVEFORM} v(out)\n.endc" in text
    assert ".param fin=6000000000.0" in text


def test_skew_measures_take_each_run_before_its_echo():
    found = crossings.skew_measures(PFD_LOG, ["up_width", "dn_width", "charge"], ["0", "100p", "-100p"])
    assert found["0"]["up_width"] == pytest.approx(63.15116e-12)
    assert found["-100p"]["dn_width"] == pytest.approx(163.2492e-12)
    assert found["100p"]["up_width"] == pytest.approx(163.0899e-12)
    assert found["100p"]["charge"] > 0 > found["-100p"]["charge"]


def test_skew_measures_missing_garbled_or_repeated_fail():
    with pytest.raises(measure.MeasureError):
        crossings.skew_measures(PFD_LOG.replace("skew 100p", "skew 50p"), ["charge"], ["0", "100p"])
    with pytest.raises(measure.MeasureError):
        crossings.skew_measures(PFD_LOG.replace("1.65821e-16", "1.6x5e-16"), ["charge"], ["0"])
    with pytest.raises(measure.MeasureError):
        crossings.skew_measures(PFD_LOG.replace("skew -100p", "skew 0"), ["charge"], ["0"])
    with pytest.raises(measure.MeasureError):
        crossings.skew_measures("", ["charge"], ["0"])


def test_duty_and_swing_of_known_waves():
    for duty in (0.30, 0.70):
        found, swing = crossings.duty_and_swing(*square(duty), 0.7, 10 / 6e9, 16 / 6e9)
        assert found == pytest.approx(100 * duty, abs=0.5)
        assert swing == pytest.approx(100, abs=0.1)
    _, half = crossings.duty_and_swing(*square(0.5, swing=0.8), 0.7, 10 / 6e9, 16 / 6e9)
    assert half == pytest.approx(80, abs=0.1)


def test_duty_and_swing_of_a_still_or_short_wave_fails():
    time, _ = square(0.5)
    with pytest.raises(measure.MeasureError):
        crossings.duty_and_swing(time, np.full(time.size, 0.7), 0.7, 10 / 6e9, 16 / 6e9)
    with pytest.raises(measure.MeasureError):
        crossings.duty_and_swing(*square(0.5), 0.7, 10 / 6e9, 30 / 6e9)


def geometric_currents(step=1.17, skew=None):
    current = 20e-6 * step ** np.arange(16)
    pairs = np.column_stack([current, current])
    if skew is not None:
        code, factor = skew
        pairs[code, 0] *= factor
    return pairs


def test_pump_figures_of_geometric_codes():
    table = 20e-6 * 1.17 ** np.arange(16)
    found = crossings.pump_figures(geometric_currents(), table)
    assert found["span"] == pytest.approx(1.17 ** 15)
    assert found["step_min"] == pytest.approx(17) and found["step_max"] == pytest.approx(17)
    assert found["table"] == pytest.approx(0, abs=1e-9) and found["mismatch"] == pytest.approx(0, abs=1e-9)


def test_pump_figures_find_the_odd_code_in_both_orders():
    table = 20e-6 * 1.17 ** np.arange(16)
    early = crossings.pump_figures(geometric_currents(skew=(3, 1.10)), table)
    late = crossings.pump_figures(geometric_currents(skew=(12, 0.90)), table)

    # up 10% high on one code moves the mean 5%, and mismatch counts against the mean
    assert early["table"] == pytest.approx(5.0)
    assert early["mismatch"] == pytest.approx(100 * 0.10 / 1.05)
    assert late["table"] == pytest.approx(-5.0)
    assert late["mismatch"] == pytest.approx(-100 * 0.10 / 0.95)
    assert early["step_max"] > 17 > early["step_min"]
    assert late["step_max"] > 17 > late["step_min"]


def test_pump_figures_of_a_bad_input_fail():
    table = 20e-6 * 1.17 ** np.arange(16)
    with pytest.raises(measure.MeasureError):
        crossings.pump_figures(geometric_currents()[:15], table)
    with pytest.raises(measure.MeasureError):
        crossings.pump_figures(-geometric_currents(), table)
    with pytest.raises(measure.MeasureError):
        crossings.pump_figures(geometric_currents(), table[:15])


def test_highest_oscillator_in_both_orders():
    assert crossings.highest_oscillator({"band0_v70": 8.1, "band0_v50": 7.4}) == pytest.approx(8.1e9)
    assert crossings.highest_oscillator({"band0_v70": 7.0, "band0_v50": 7.4}) == pytest.approx(7.4e9)
    with pytest.raises(measure.MeasureError):
        crossings.highest_oscillator({"band0_v50": 7.4})


def outcomes_of(logs, crossing=SS_COLD, deck="vco_band.sp", errors=()):
    return {(crossing.name, name): Outcome(deck, log=text, error="ngspice exited 1" if name in errors else None)
            for name, text in logs.items()}


def test_evaluate_reads_misses_and_failures():
    values = dict(NOMINAL_VCO)
    values[(31, 30)] = 3.95e9
    outcomes = outcomes_of(vco_logs(values), errors=("vco_b0_v50",))
    cells = crossings.evaluate(("vco",), [SS_COLD], outcomes, None)
    assert cells[("ss_cold", "vco", "band0_v70")].value == pytest.approx(8.1)
    assert cells[("ss_cold", "vco", "band0_v50")].value is None
    assert "vco_b0_v50" in cells[("ss_cold", "vco", "band0_v50")].problem
    text, problems = crossings.table(("vco",), [SS_COLD], cells)
    assert "**3.95 miss**" in text
    assert "| vco | band 0 at 0.50 VDD | GHz | at least 6.1 | range budget | failed |" in text
    assert len(problems) == 1


def count_tap_logs(counts=None, f_osc=3.2e9):
    """Logs of the tap-clocked count_div2 runs, each fcnt at f_osc/2 unless counts names another."""
    counts = counts or {}
    return {f"count_tap_b{band}_v{volts}": f"f_osc = {f_osc:e}\nf_count = {counts.get((band, volts), f_osc / 2):e}\n"
            for band in crossings.COUNT_TAP_BANDS for volts in (30, 70)}


def test_count_tap_runs_cover_the_slow_bands_at_both_ends():
    chosen = [run for run in crossings.runs(("count_div2",)) if run.deck == "count_tap.sp"]
    assert {(dict(run.params)["band"], dict(run.params)["vctrl_ratio"]) for run in chosen} == \
        {(band, ratio) for band in (16, 20, 24, 28, 31) for ratio in (0.30, 0.70)}


def count_tap_cell(counts):
    logs = vco_logs(NOMINAL_VCO)
    logs["count_div2"] = "fmax = 1.4e10\nrises_after_high = 2\nrises_after_low = 2\n"
    logs.update(count_tap_logs(counts))
    cells = crossings.evaluate(("count_div2",), [SS_COLD], outcomes_of(logs), None)
    return cells[("ss_cold", "count_div2", "tap_division")]


def test_count_tap_division_of_known_counts():
    assert count_tap_cell({}).value == pytest.approx(0.0, abs=1e-9)
    assert count_tap_cell({}).met(crossings.BUDGETS[("count_div2", "tap_division")])

    # fcnt at f_osc, a flip-flop that toggles on every input edge
    cell = count_tap_cell({(24, 70): 3.2e9})
    assert cell.value == pytest.approx(100.0)
    assert not cell.met(crossings.BUDGETS[("count_div2", "tap_division")])

    # a count 0.15% slow just misses, and 0.05% passes
    assert count_tap_cell({(31, 30): 1.6e9 * 0.9985}).value == pytest.approx(-0.15)
    assert not count_tap_cell({(31, 30): 1.6e9 * 0.9985}).met(crossings.BUDGETS[("count_div2", "tap_division")])
    assert count_tap_cell({(31, 30): 1.6e9 * 0.9995}).met(crossings.BUDGETS[("count_div2", "tap_division")])


def test_count_tap_division_worst_in_both_orders():
    assert count_tap_cell({(16, 30): 1.6e9 * 1.004, (31, 70): 1.6e9 * 0.997}).value == pytest.approx(0.4)
    assert count_tap_cell({(16, 30): 1.6e9 * 0.997, (31, 70): 1.6e9 * 1.004}).value == pytest.approx(0.4)
    assert count_tap_cell({(16, 30): 1.6e9 * 0.996, (31, 70): 1.6e9 * 1.003}).value == pytest.approx(-0.4)


def test_count_tap_division_missing_or_garbled_fails():
    logs = vco_logs(NOMINAL_VCO)
    logs["count_div2"] = "fmax = 1.4e10\nrises_after_high = 2\nrises_after_low = 2\n"
    logs.update(count_tap_logs())
    del logs["count_tap_b28_v30"]
    cells = crossings.evaluate(("count_div2",), [SS_COLD], outcomes_of(logs), None)
    assert cells[("ss_cold", "count_div2", "tap_division")].value is None
    logs.update(count_tap_logs())
    logs["count_tap_b20_v70"] = "f_osc = 3.2e9\nf_count = slow\n"
    cells = crossings.evaluate(("count_div2",), [SS_COLD], outcomes_of(logs), None)
    assert cells[("ss_cold", "count_div2", "tap_division")].value is None
    logs.update(count_tap_logs())
    cells = crossings.evaluate(("count_div2",), [SS_COLD], outcomes_of(logs, errors=("count_tap_b16_v70",)), None)
    assert cells[("ss_cold", "count_div2", "tap_division")].value is None


def test_divider_need_follows_the_fastest_oscillator():
    logs = vco_logs(NOMINAL_VCO)
    logs["count_div2"] = "fmax = 1.2e10\nrises_after_high = 2\nrises_after_low = 1\n"
    logs.update(count_tap_logs())
    outcomes = outcomes_of(logs)
    cells = crossings.evaluate(("count_div2",), [SS_COLD], outcomes, None)
    assert cells[("ss_cold", "count_div2", "margin")].value == pytest.approx(12 / 8.1)
    assert cells[("ss_cold", "count_div2", "pause")].value == 1
    assert ("ss_cold", "vco", "band0_v70") not in cells


def test_divider_without_the_oscillator_fails():
    logs = vco_logs(NOMINAL_VCO)
    logs["divider"] = "fmax = 6e9\nfirst_edge_cycles = 12.08\nfdiv_rise = 1.1e-11\nfdiv_fall = 6.9e-12\n"
    cells = crossings.evaluate(("divider",), [SS_COLD], outcomes_of(logs, errors=("vco_b0_v70",)), None)
    assert cells[("ss_cold", "divider", "margin")].value is None
    cells = crossings.evaluate(("divider",), [SS_COLD], outcomes_of(logs), None)
    assert cells[("ss_cold", "divider", "margin")].value == pytest.approx(6 / 4.05)
    assert cells[("ss_cold", "divider", "first_edge")].value == pytest.approx(12.08)


def run_main(monkeypatch, tmp_path, logs, errors=()):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(crossings, "circuit_version", lambda: "0123456789")
    monkeypatch.setattr(crossings.run_deck, "leaves", lambda: "")
    monkeypatch.setattr(crossings.Sweep, "run", lambda self, tasks, *rest, **keywords:
                        outcomes_of(logs, crossing=tasks[0][0], errors=errors))
    return crossings.main(["--blocks", "vco", "--crossings", "ff_hot", "--markdown", str(tmp_path / "table.md")])


def test_main_exit_status(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, vco_logs(NOMINAL_VCO)) == 0
    assert "| vco | band 0 at 0.70 VDD | GHz | at least 6.3 | range budget | 8.1 |" in (tmp_path / "table.md").read_text()
    missing = dict(NOMINAL_VCO)
    missing[(0, 70)] = 6.2e9
    assert run_main(monkeypatch, tmp_path, vco_logs(missing)) == 2
    assert run_main(monkeypatch, tmp_path, vco_logs(NOMINAL_VCO), errors=("vco_b31_v30",)) == 1
    garbled = vco_logs(NOMINAL_VCO)
    garbled["vco_b0_v30"] = "f_osc = fast\n"
    assert run_main(monkeypatch, tmp_path, garbled) == 1


def test_main_refuses_unknown_names_and_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert crossings.main(["--blocks", "vco,nokit"]) == 1
    assert crossings.main(["--crossings", "ss_warm"]) == 1
    monkeypatch.delenv("PDK_ROOT")
    assert crossings.main(["--blocks", "vco"]) == 1


def test_sweep_holds_to_two_runs():
    with pytest.raises(ValueError):
        crossings.Sweep(jobs=3)
    with pytest.raises(ValueError):
        crossings.Sweep(jobs=0)


def test_tracking_figure_sign():
    logs = {f"ilfd_b{band}_v{volts}": f"f_osc = 6e9\nf_ilfd = {3.06e9 if band == 15 else 2.97e9:e}\n"
            for band in (0, 15, 31) for volts in (30, 70)}
    cells = crossings.evaluate(("ilfd",), [SS_COLD], outcomes_of(logs, deck="ilfd_tracking.sp"), None)
    assert cells[("ss_cold", "ilfd", "tracking_b15_v30")].value == pytest.approx(2.0)
    assert cells[("ss_cold", "ilfd", "tracking_b0_v70")].value == pytest.approx(-1.0)


def bias_log(vbn=-0.01, vbp=0.06, pump=0.03, headroom=75.6):
    return (f"settling_vbn_pct = 5.2e-03\nsettling_vbp_pct = 5.8e-03\nibias_ua = 10.01\n"
            f"vbn_regulation_pct = {vbn:e}\nvbp_regulation_pct = {vbp:e}\npump_regulation_pct = {pump:e}\n"
            f"vbn_headroom_mv = {headroom:e}\n")


def bias_cells(text, errors=()):
    outcomes = outcomes_of({"bias_settling": text}, deck="bias_settling.sp", errors=errors)
    return crossings.evaluate(("bias",), [SS_COLD], outcomes, None)


def test_bias_regulation_of_known_loops():
    cells = bias_cells(bias_log())
    assert cells[("ss_cold", "bias", "regulation")].value == pytest.approx(0.06)
    assert cells[("ss_cold", "bias", "vbn_headroom")].value == pytest.approx(75.6)

    # a railed vbn loop, 7.9% short of its tap, misses, and 0.4% passes
    railed = bias_cells(bias_log(vbn=-7.9, headroom=32.6))[("ss_cold", "bias", "regulation")]
    assert railed.value == pytest.approx(-7.9)
    assert not railed.met(crossings.BUDGETS[("bias", "regulation")])
    assert bias_cells(bias_log(vbn=-0.4))[("ss_cold", "bias", "regulation")].met(crossings.BUDGETS[("bias", "regulation")])
    assert not bias_cells(bias_log(pump=0.6))[("ss_cold", "bias", "regulation")].met(crossings.BUDGETS[("bias", "regulation")])


def test_bias_regulation_worst_in_both_orders():
    assert bias_cells(bias_log(vbn=-0.3, vbp=0.2))[("ss_cold", "bias", "regulation")].value == pytest.approx(-0.3)
    assert bias_cells(bias_log(vbn=-0.2, vbp=0.3))[("ss_cold", "bias", "regulation")].value == pytest.approx(0.3)


def test_bias_regulation_missing_or_garbled_fails():
    text = bias_log().replace("pump_regulation_pct = 3.000000e-02\n", "")
    assert bias_cells(text)[("ss_cold", "bias", "regulation")].value is None
    text = bias_log().replace("vbn_headroom_mv = 7.560000e+01", "vbn_headroom_mv = low")
    assert bias_cells(text)[("ss_cold", "bias", "vbn_headroom")].value is None
    assert bias_cells(bias_log(), errors=("bias_settling",))[("ss_cold", "bias", "regulation")].value is None
