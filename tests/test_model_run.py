import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402

HAND_TT = CASES / "model_params_hand_tt.txt"
FULL_FIN_TT = CASES / "model_params_fault_ilfd_full_fin_tt.txt"


@pytest.fixture(scope="module")
def core_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    return folder, model_run.compile_icarus("tb_core", folder)


def run_core(core_bench, parameters, **plusargs):
    folder, vvp = core_bench
    arguments = {"model_params": parameters, "band": 5, "icp": 5, "ratio": 4, "stop_us": 1.5}
    arguments.update(plusargs)
    return model_run.simulate(vvp, arguments, folder, "core")


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_read_figures_takes_each_name_once():
    text = "a = 1\nnoise\nb = 2.5e-3\n"
    assert model_run.read_figures(text, ["a", "b"], "run") == {"a": 1.0, "b": 2.5e-3}
    with pytest.raises(model_run.ModelError, match="no b"):
        model_run.read_figures("a = 1\n", ["a", "b"], "run")
    with pytest.raises(model_run.ModelError, match="twice"):
        model_run.read_figures("a = 1\na = 2\n", ["a"], "run")
    with pytest.raises(model_run.ModelError, match="cannot read"):
        model_run.read_figures("a = x1\n", ["a"], "run")


def cold_row(code, lock_time, locked=1, held=1, failed=0, lost=0):
    return {"ratio_code": code, "divider_unlockable": 0, "locked": locked, "held": held, "calibration_failed": failed, "lock_lost": lost,
            "lock_time_us": lock_time, "logic_lock_us": 2.8, "band": 6, "icp": 5, "lock_vctrl_v": 0.37,
            "f_osc_hz": 6e9, "ilfd_locked": locked, "limit_us": 10.0, "warnings": []}


def test_trim_codes_leave_out_a_ratio_that_cannot_lock():
    rows = [cold_row(0, 2.9), cold_row(1, 3.0), cold_row(2, 3.1)]
    rows[1]["icp"] = 12
    rows[2] = {"ratio_code": 2, "divider_unlockable": 1, "lock_time_us": 10.0, "limit_us": 10.0}
    assert model_run.trim_codes(rows) == [5, 12]


def test_the_cold_start_rows_reach_the_hook_before_the_loop_reads_the_file(monkeypatch, tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text((CASES / "model_params_tt.txt").read_text())
    rows = [dict(cold_row(code, 3.0), gain_curvature=0.05) for code in range(5)]
    monkeypatch.setattr(model_run, "cold_start", lambda parameters, folder: rows)
    seen = []

    def widen(cold_start_rows):
        seen.append(model_run.trim_codes(cold_start_rows))
        path.write_text(path.read_text().replace("pump_sigma 0.02", "pump_sigma 0.05"))

    lines = []
    model_run.model_figures(path, tmp_path, echo=lines.append, after_cold_start=widen)
    assert seen == [[5]]
    assert all("pump_mismatch 15.0%" in line for line in lines if " stack " in line)
    assert sum(" stack " in line for line in lines) == 5


def test_lock_time_is_the_worst_ratio_in_either_order():
    rows = [cold_row(0, 2.9), cold_row(1, 3.4)]
    assert model_run.lock_time_us(rows) == 3.4
    assert model_run.lock_time_us(rows[::-1]) == 3.4
    with pytest.raises(model_run.ModelError):
        model_run.lock_time_us([])


def test_a_ratio_without_lock_takes_the_limit_or_its_last_edge_outside():
    rows = [cold_row(0, 2.9, held=0), cold_row(1, 3.4)]
    assert model_run.ratio_lock_time_us(rows[0]) == 10.0
    assert model_run.lock_time_us(rows) == 10.0
    assert model_run.lock_time_us(rows[::-1]) == 10.0
    late = cold_row(2, 11.5, locked=0, held=0, lost=1)
    assert model_run.lock_time_us([late, rows[1]]) == 11.5
    assert model_run.lock_time_us([rows[1], late]) == 11.5
    assert model_run.ratio_lock_time_us(cold_row(3, 2.5, failed=1)) == 10.0


def test_warnings_name_their_modules():
    text = ("WARNING: /m/vco.sv:51: vco: vctrl 0.2 V is 0.29 of vdd, outside 0.30 to 0.70, at 5\n"
            "         Time: 5  Scope: tb.xcore.xvco\nlocked = 0\n"
            "WARNING: /m/ilfd.sv:45: ilfd: input 6e9 Hz is -50.00% from its natural input\n")
    assert model_run.warnings(text) == ["vco", "ilfd"]
    assert model_run.warnings("locked = 1\n") == []
    with pytest.raises(model_run.ModelError, match="module of every warning"):
        model_run.warnings("WARNING: something went wrong\n")


def test_an_unlocked_ratio_prints_its_lock_time_and_no_loop_figures(monkeypatch, tmp_path):
    rows = [cold_row(0, 2.9), cold_row(1, 11.5, locked=0, held=0, lost=1)]
    rows[1]["warnings"] = ["ilfd", "divider", "divider"]
    monkeypatch.setattr(model_run, "cold_start", lambda parameters, folder: rows)
    lines = []
    figures = model_run.model_figures(CASES / "model_params_tt.txt", tmp_path, echo=lines.append)
    assert figures["lock_time_us"] == 11.5
    assert figures["lock_time_ratio0_us"] == 2.9 and figures["lock_time_ratio1_us"] == 11.5
    assert figures["unlocked_ratios"] == 1
    assert figures["model_warnings"] == 3
    assert not {"bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"} & set(figures)
    assert any("ratio 1: warnings ilfd 1, divider 2" in line for line in lines)
    assert any(line.startswith("ratio 1: no lock held") for line in lines)


def test_agreement_is_the_largest_difference_over_the_step():
    model = np.array([-100e-12, -60e-12, -20e-12, 5e-12, 2e-12])
    assert model_run.agreement(model, model, 100e-12) == 0
    shifted = model.copy()
    shifted[3] += 7e-12
    assert model_run.agreement(model, shifted, 100e-12) == pytest.approx(7.0)
    shifted[3] -= 14e-12
    assert model_run.agreement(model, shifted, 100e-12) == pytest.approx(7.0)
    assert model_run.agreement(shifted, model, 100e-12) == pytest.approx(7.0)

    # the same 7 ps against a 150 ps step
    assert model_run.agreement(shifted, model, 150e-12) == pytest.approx(7.0 / 1.5)
    with pytest.raises(model_run.ModelError):
        model_run.agreement(model, model[:-1], 100e-12)
    with pytest.raises(model_run.ModelError):
        model_run.agreement(model, np.where(model > 0, np.nan, model), 100e-12)
    for step in (0.0, -100e-12, float("nan")):
        with pytest.raises(model_run.ModelError, match="reference step"):
            model_run.agreement(model, shifted, step)


def test_model_locks_to_the_ratio_it_is_given(core_bench):
    for ratio_code, target in ((4, 6.0e9), (0, 4.0e9)):
        band = 5 if ratio_code == 4 else 17
        result = figures(run_core(core_bench, HAND_TT, band=band, ratio=ratio_code))
        assert result["f_osc_hz"] == pytest.approx(target, rel=1e-4)
        assert result["ilfd_locked"] == 1
        assert result["last_outside_us"] < 1.2
        records = model_run.model_params.read(HAND_TT)
        expected = model_run.control_voltage(records.value("vdd"), records.row("band", band), target)
        assert result["vctrl_v"] == pytest.approx(expected, abs=2e-3)


def test_counter_clock_runs_at_half_the_oscillator(core_bench):
    text = run_core(core_bench, HAND_TT)
    clk, fcnt = (int(n) for n in re.search(r"clk_edges = (\d+) fcnt_edges = (\d+)", text).groups())
    assert fcnt == pytest.approx(clk / 2, abs=1)
    assert figures(text)["f_osc_hz"] == pytest.approx(6e9, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [l for l in lines if not l.startswith("filter ")], "no filter record"),
    (lambda lines: [l.replace("pfd 6.3e-11", "pfd 6.3e-1l") for l in lines], "not a number"),
    (lambda lines: lines + ["spread 1"], "unknown record"),
    (lambda lines: [l.replace("ladder ", "ladder 0.1 ") for l in lines], "takes 3 fields"),
    (lambda lines: lines + ["vdd 0.7"], "given twice"),
    (lambda lines: lines + ["band 32 1 2 3"], "not below 32"),
    (lambda lines: [l for l in lines if not l.startswith("band 5 ")], "no band 5 record"),
    (lambda lines: [re.sub(r"^ilfd \S+", "ilfd -1", l) for l in lines], "no positive free-running frequency"),
    (lambda lines: [re.sub(r"^ilfd .*", "ilfd 0.6 -0.29 -0.51", l) for l in lines], "is empty or reaches zero"),
    (lambda lines: [re.sub(r"^ilfd .*", "ilfd 0.6 -1.2 -0.29", l) for l in lines], "is empty or reaches zero"),
    (lambda lines: [l.replace("pump_sigma 0.02", "pump_sigma 0") for l in lines], "pump sigma 0 is not positive"),
    (lambda lines: lines + ["pump_sigma 0.02"], "given twice"),
])
def test_model_fails_on_a_missing_or_garbled_record(core_bench, tmp_path, change, message):
    lines = HAND_TT.read_text().splitlines()
    path = tmp_path / "model_params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(model_run.ModelError, match=message):
        run_core(core_bench, path, stop_us=0.5)


def test_model_fails_on_a_missing_file(core_bench, tmp_path):
    with pytest.raises(model_run.ModelError, match="cannot open"):
        run_core(core_bench, tmp_path / "absent.txt")


def test_icarus_and_verilator_give_the_same_edges(core_bench, tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    sources = [str(p) for p in model_run.sources("tb_core")]
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "-Wno-ZERODLY", "--top-module", "tb_core", "-Mdir", str(tmp_path), "-o", "tb_core"]
                           + sources, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    arguments = [f"+model_params={HAND_TT}", "+band=5", "+icp=5", "+ratio=4", "+stop_us=1.0"]
    verilated = subprocess.run([str(tmp_path / "tb_core")] + arguments, capture_output=True, text=True)
    assert verilated.returncode == 0, verilated.stdout[-2000:]
    icarus = run_core(core_bench, HAND_TT, stop_us=1.0)
    edges = re.compile(r"clk_edges = (\d+) fcnt_edges = (\d+)")
    assert edges.search(verilated.stdout).groups() == edges.search(icarus).groups()
    assert int(edges.search(icarus).group(1)) > 5000


def step_case(folder, phase=6e-12, period=4e-9, t_step=500e-9):
    folder.mkdir(parents=True, exist_ok=True)
    records = {"t_step": t_step, "phase": phase, "period": period, "vctrl": 0.3689, "c1": 0.3689, "cp": 0.3689,
               "icp_code": 5, "band": 5, "ratio_code": 4, "step": 100e-12}
    (folder / "step_state.txt").write_text("".join(f"{k} {v}\n" for k, v in records.items()))
    shutil.copy(HAND_TT, folder / "model_params.txt")
    return records


def write_trace(folder, t_step, after, before=5):
    index = np.arange(before + len(after))
    edges = t_step + 4e-9 * (index - before) + np.where(index >= before, 100e-12, 0)
    phase = np.concatenate([np.full(before, 6e-12), after])
    np.savetxt(folder / "phase_after_step.csv", np.column_stack([edges, phase]), delimiter=",",
               header="reference edge s, feedback minus reference s")


def test_agreement_of_a_trace_with_a_known_difference(tmp_path):
    state = step_case(tmp_path / "run")
    model = model_run.model_step(tmp_path / "run" / "model_params.txt", state, 60, tmp_path / "first")
    assert model[0] == pytest.approx(-100e-12 + 6e-12, abs=3e-12)
    assert model.max() > 0
    assert abs(model[-1]) < 10e-12

    transistor = model.copy()
    transistor[12] += 8e-12
    write_trace(tmp_path / "run", state["t_step"], transistor)
    assert model_run.agreement_pct(tmp_path / "run") == pytest.approx(8.0, abs=0.01)

    transistor = model - 3e-12
    write_trace(tmp_path / "run", state["t_step"], transistor)
    assert model_run.agreement_pct(tmp_path / "run") == pytest.approx(3.0, abs=0.01)


def test_agreement_fails_without_its_inputs(tmp_path):
    folder = tmp_path / "run"
    step_case(folder)
    with pytest.raises(model_run.ModelError, match="no phase trace"):
        model_run.agreement_pct(folder)
    write_trace(folder, 500e-9, np.zeros(5))
    with pytest.raises(model_run.ModelError, match="only 5"):
        model_run.agreement_pct(folder)
    write_trace(folder, 500e-9, np.zeros(20))
    lines = HAND_TT.read_text().splitlines()
    (folder / "model_params.txt").write_text("\n".join(l for l in lines if not l.startswith("band 5 ")) + "\n")
    with pytest.raises(model_run.ModelError, match="no band 5 record"):
        model_run.agreement_pct(folder)
    good = (folder / "step_state.txt").read_text()
    for record, value in (("ratio_code", "7"), ("step", "0"), ("step", "3e-9")):
        (folder / "step_state.txt").write_text(re.sub(rf"^{record} .*$", f"{record} {value}", good, flags=re.M))
        with pytest.raises(model_run.ModelError, match=record):
            model_run.agreement_pct(folder)
    (folder / "step_state.txt").write_text(re.sub(r"^step .*\n", "", good, flags=re.M))
    with pytest.raises(model_run.ModelError, match="no step"):
        model_run.agreement_pct(folder)
    (folder / "step_state.txt").write_text("t_step 5e-7\nphase 6e-12\n")
    with pytest.raises(model_run.ModelError, match="no "):
        model_run.agreement_pct(folder)
    (folder / "step_state.txt").write_text("t_step 5e-7 1\n")
    with pytest.raises(model_run.ModelError, match="cannot read"):
        model_run.agreement_pct(folder)
    (folder / "step_state.txt").unlink()
    with pytest.raises(model_run.ModelError, match="no step state"):
        model_run.agreement_pct(folder)


def test_cold_start_with_the_logic_picks_the_nearest_band(tmp_path):
    rows = model_run.cold_start(HAND_TT, tmp_path, ratio_codes=[4])
    row = rows[0]
    assert row["locked"] == 1 and row["held"] == 1 and row["calibration_failed"] == 0
    assert row["f_osc_hz"] == pytest.approx(6e9, rel=1e-4)
    middle = [float(line.split()[3]) for line in HAND_TT.read_text().splitlines() if line.startswith("band ")]
    assert row["band"] == int(np.argmin(np.abs(np.array(middle) - 6e9)))
    assert 1.0 < model_run.lock_time_us(rows) < 5.0


def test_a_bias_that_starts_early_leaves_the_band_search_its_oscillator(tmp_path):
    rows = model_run.cold_start(CASES / "model_params_bias_fast_start_ff.txt", tmp_path, ratio_codes=[0])
    row = rows[0]
    assert row["calibration_failed"] == 0 and row["locked"] == 1 and row["held"] == 1
    assert row["f_osc_hz"] == pytest.approx(4e9, rel=1e-4)


def test_full_fin_divider_does_not_divide_by_two_and_no_lock_is_claimed(tmp_path):
    # The divider free-runs at f_osc, so the detector pulls the oscillator down from 6.0 GHz towards
    # half of it, the pump stops at ground, and the counter on count_div2 sees the oscillator.
    rows = model_run.cold_start(FULL_FIN_TT, tmp_path, ratio_codes=[4], full_run=True)
    row = rows[0]
    assert row["divider_unlockable"] == 0
    assert row["locked"] == 0 and row["held"] == 0 and row["ilfd_locked"] == 0
    assert row["lock_lost"] == 1 or row["calibration_failed"] == 1
    assert row["lock_vctrl_v"] == pytest.approx(0, abs=1e-3)
    records = model_run.model_params.read(FULL_FIN_TT)
    offset = records.fields("ilfd")[0]
    assert offset == pytest.approx(1.0, abs=0.01)
    grounded = model_run.band_frequency(records.value("vdd"), records.row("band", int(row["band"])), 0.0)
    assert row["f_osc_hz"] == pytest.approx(grounded, rel=1e-3)
    assert 6e9 / (1 + offset) < row["f_osc_hz"] < 0.9 * 6e9
    assert "ilfd" in row["warnings"]
    assert model_run.lock_time_us(rows) >= row["limit_us"] == 10.0


def with_ilfd_offset(folder, offset):
    """The hand-written tt parameters, whose locking range of -15% to +3% is lopsided, at another offset."""
    lines = [f"ilfd {offset} -0.15 0.03" if line.startswith("ilfd ") else line
             for line in HAND_TT.read_text().splitlines()]
    path = Path(folder) / f"model_params_offset_{offset}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("offset, detuning_pct", [(-0.04, 4.1667), (0.19, -15.966)])
def test_a_divider_outside_its_range_ends_the_cold_start_with_the_limit(tmp_path, offset, detuning_pct):
    rows = model_run.cold_start(with_ilfd_offset(tmp_path, offset), tmp_path, ratio_codes=[4])
    row = rows[0]
    assert row["divider_unlockable"] == 1
    assert row["ilfd_detuning_pct"] == pytest.approx(detuning_pct, abs=1e-3)
    assert row["warnings"] == ["ilfd"]
    assert model_run.ratio_lock_time_us(row) == row["limit_us"] == 10.0
    assert "finish called at 0 " in (tmp_path / "cold_start_ratio4.out").read_text()


def test_a_divider_inside_its_lopsided_range_runs_the_cold_start(tmp_path):
    # a detuning of -14.5%, which the range holds and a swapped sign would not
    rows = model_run.cold_start(with_ilfd_offset(tmp_path, 0.17), tmp_path, ratio_codes=[4])
    row = rows[0]
    assert row["divider_unlockable"] == 0
    assert row["locked"] == 1 and row["held"] == 1 and row["ilfd_locked"] == 1


@pytest.mark.parametrize("low, high, unlockable", [(-0.51, -0.29, 0), (-0.30, -0.10, 1)])
def test_a_range_to_one_side_of_the_free_running_point_decides_the_cold_start(tmp_path, low, high, unlockable):
    # an offset of +65% gives a steady detuning of -39.4%, inside the first range and below the second
    lines = [f"ilfd 0.65 {low} {high}" if line.startswith("ilfd ") else line
             for line in HAND_TT.read_text().splitlines()]
    path = tmp_path / "model_params_one_side.txt"
    path.write_text("\n".join(lines) + "\n")
    row = model_run.cold_start(path, tmp_path, ratio_codes=[4])[0]
    assert row["divider_unlockable"] == unlockable
    if unlockable:
        assert row["ilfd_detuning_pct"] == pytest.approx(-39.394, abs=1e-3)
    else:
        assert row["locked"] == 1 and row["ilfd_locked"] == 1


def test_the_full_fin_divider_ends_every_ratio_at_its_start(tmp_path):
    rows = model_run.cold_start(FULL_FIN_TT, tmp_path)
    assert [int(row["ratio_code"]) for row in rows] == list(model_run.RATIO_CODES)
    assert all(row["divider_unlockable"] == 1 for row in rows)
    assert model_run.lock_time_us(rows) == 10.0


@pytest.mark.parametrize("text, message", [
    ("ratio_code = 4\ndivider_unlockable = 2\n", "divider_unlockable is 2"),
    ("ratio_code = 4\ndivider_unlockable = 1\nilfd_detuning_pct = -50\nlimit_us = 10\n", "no lock_time_us"),
    ("ratio_code = 4\ndivider_unlockable = 1\nilfd_detuning_pct = -50\nlock_time_us = 3\nlimit_us = 10\n",
     "limit as its lock time"),
    ("ratio_code = 4\nlocked = 1\n", "no divider_unlockable"),
])
def test_a_garbled_cold_start_fails(text, message):
    with pytest.raises(model_run.ModelError, match=message):
        model_run.read_cold_start(text, "run")


def test_pump_trim_bit_fault_moves_the_bandwidth(tmp_path):
    # the fault shows only where the trim picks a code with bit 2 set, which it does at ff
    typical = CASES / "model_params_tt.txt"
    corner = CASES / "model_params_ff.txt"
    fault = CASES / "model_params_fault_pump_trim_bit_ff.txt"
    clean = model_run.cold_start(corner, tmp_path / "clean", ratio_codes=[4])
    faulty = model_run.cold_start(fault, tmp_path / "fault", ratio_codes=[4])
    clean_loop = model_run.loop_model.summary(model_run.loop_rows(corner, clean, typical))
    faulty_loop = model_run.loop_model.summary(model_run.loop_rows(fault, faulty, typical))
    assert faulty[0]["icp"] == clean[0]["icp"]
    assert int(clean[0]["icp"]) & 4
    assert clean_loop["bandwidth_max_mhz"] <= 10
    assert faulty_loop["bandwidth_max_mhz"] > 10


def test_control_range_warns_and_stops_a_bench_that_asks(core_bench):
    # band 0 runs above 6.0 GHz over the whole control range, so the loop pulls vctrl below 0.30 vdd
    text = run_core(core_bench, HAND_TT, band=0, stop_us=0.8)
    assert re.search(r"vco: vctrl .* outside 0.30 to 0.70", text)
    with pytest.raises(model_run.ModelError, match="stopped outside the control range"):
        run_core(core_bench, HAND_TT, band=0, stop_us=0.8, stop_outside_range=None)


def test_pump_stops_at_the_rail_it_drives_towards(core_bench):
    # band 31 never reaches 6.0 GHz and band 0 never comes down to it, so the loop rails both ways
    high = figures(run_core(core_bench, HAND_TT, band=31, stop_us=1.5))
    low = figures(run_core(core_bench, HAND_TT, band=0, stop_us=1.5))
    vdd = model_run.model_params.read(HAND_TT).value("vdd")
    assert high["vctrl_v"] == pytest.approx(vdd, abs=1e-3)
    assert low["vctrl_v"] == pytest.approx(0, abs=1e-3)


def test_step_parameters_of_the_loop_bench_serve_the_step_bench(tmp_path):
    records = model_run.model_params.read(HAND_TT)
    text = model_run.step_parameters("tt", 0.7, 5, records.row("band", 5), records.table("pump"),
                                     records.fields("filter"), records.value("pfd"))
    written = model_run.model_params.parse(text)
    assert written.row("band", 5) == pytest.approx(records.row("band", 5))
    assert not written.has("bias") and not written.has("ladder")
    path = tmp_path / "model_params.txt"
    path.write_text(text)

    state = step_case(tmp_path / "run")
    own = model_run.model_step(path, state, 30, tmp_path / "own")
    hand = model_run.model_step(HAND_TT, state, 30, tmp_path / "hand")
    assert own == pytest.approx(hand, abs=1e-15)

    with pytest.raises(model_run.ModelError):
        model_run.step_parameters("tt", 0.7, 5, records.row("band", 5), records.table("pump")[:3] * -1,
                                  records.fields("filter"), records.value("pfd"))


def test_step_parameters_are_written_from_the_loop_bench_runs(tmp_path, monkeypatch):
    import blocks

    records = model_run.model_params.read(HAND_TT)
    cells = (ROOT / "circuits" / "loop_filter.sp").read_text()
    corner = SimpleNamespace(name="ss", vdd=0.665, cells=cells, rscale=1.15, cscale=1.1, folder=tmp_path)
    monkeypatch.setattr(blocks, "pfd_pulse", lambda c: 60e-12)
    curve = [5.5e9, 5.9e9, 6.3e9]
    pump = records.table("pump")
    model_run.write_step_parameters(corner, 7, curve, pump)
    written = model_run.model_params.read(tmp_path / "model_params.txt")
    assert written.row("band", 7) == pytest.approx(curve)
    assert written.table("pump") == pytest.approx(pump)
    assert written.fields("filter")[0] == pytest.approx(7.6e3 * 1.15)
    assert written.fields("filter")[1] == pytest.approx(20e-12 * 1.1)

    with pytest.raises(model_run.ModelError):
        model_run.write_step_parameters(corner, 7, curve, pump * -1)


def test_cold_start_trace_follows_the_run(tmp_path):
    rows = model_run.cold_start(CASES / "model_params_tt.txt", tmp_path, ratio_codes=[4], trace=True)
    trace = np.genfromtxt(tmp_path / "cold_start_ratio4.csv", delimiter=",", names=True)
    assert list(trace.dtype.names) == ["time_us", "vctrl_v", "f_osc_hz", "band", "icp", "locked"]
    assert np.all(np.diff(trace["time_us"]) == pytest.approx(0.004, rel=1e-3))
    assert trace["band"][-1] == rows[0]["band"] and trace["icp"][-1] == rows[0]["icp"]
    assert trace["f_osc_hz"][-1] == pytest.approx(6e9, rel=1e-3)
    assert trace["locked"][-1] == 1 and trace["locked"][0] == 0
    assert trace["time_us"][-1] > rows[0]["lock_time_us"]


FRACTIONAL_TEXT = """ratio_code = 0
divider_unlockable = 0
locked = 1
lock_lost = 0
calibration_failed = 0
held = 1
lock_time_us = 2.9824
logic_lock_us = 2.9010
band = 18
icp = 8
lock_vctrl_v = 0.35633
f_osc_hz = 3.997691e+09
gain_curvature = 0.078125
ilfd_locked = 1
limit_us = 10.0000
trim 3500000.0 3 65
trim 9000000.0 3 68
trim 12000000.0 1 63
trim 30000000.0 3 67
trim 31000000.0 3 66
phase_trim0 = 64
phase_trim1 = 63
phase_trim2 = 64
phase_trim3 = 66
phase_trim4 = 64
phase_trim5 = 64
fraction = 131
target_ratio = 16.003997803
long_edges = 40011
long_period_ps = 249.937556516
lock_lost_events = 0
value_out_of_range = 0
end_us = 40.0
"""


def test_read_fractional_takes_the_trim_changes():
    row = model_run.read_fractional(FRACTIONAL_TEXT, "run")
    assert row["trim_changes"][0] == (pytest.approx(3.5e-6), 3, 65)
    assert len(row["trim_changes"]) == 5
    assert list(model_run.trims_of(row)) == [64, 63, 64, 66, 64, 64]


@pytest.mark.parametrize("line, replacement", [("long_period_ps = 249.937556516", "long_period_ps = fast"),
                                               ("trim 12000000.0 1 63", "trim 12000000.0 x 63"),
                                               ("end_us = 40.0\n", ""),
                                               ("long_edges = 40011", "long_edges = 12")])
def test_read_fractional_refuses_garbled_or_missing_lines(line, replacement):
    with pytest.raises(model_run.ModelError):
        model_run.read_fractional(FRACTIONAL_TEXT.replace(line, replacement), "run")


def test_frequency_error_known_answer_and_sign():
    row = model_run.read_fractional(FRACTIONAL_TEXT, "run")
    exact = 1e12 / (16.003997803 * 250e6)
    row["long_period_ps"] = exact / (1 + 0.5e-6)
    assert model_run.frequency_error_ppm(row, 250e6) == pytest.approx(0.5, abs=1e-3)
    row["long_period_ps"] = exact / (1 - 0.25e-6)
    assert model_run.frequency_error_ppm(row, 250e6) == pytest.approx(-0.25, abs=1e-3)
    row["target_ratio"] = 16.0
    with pytest.raises(model_run.ModelError):
        model_run.frequency_error_ppm(row, 250e6)


def test_calibration_settling_from_the_trim_changes():
    row = model_run.read_fractional(FRACTIONAL_TEXT, "run")
    settling, settled = model_run.calibration_settling_s(row, 2.9e-6)
    assert settling == pytest.approx(12e-6 - 2.9e-6)
    assert settled
    row["end_us"] = 14.0
    assert not model_run.calibration_settling_s(row, 2.9e-6)[1]
    row["phase_trim1"] = 62
    with pytest.raises(model_run.ModelError):
        model_run.calibration_settling_s(row, 2.9e-6)


def test_spacing_sigma_with_trims():
    spacing = np.array([0.0, 1.0, 0.0, -1.0, 0.0, 0.0]) * 1e-12
    assert model_run.spacing_sigma_s(spacing, [64] * 6) == pytest.approx(np.std(spacing))
    assert model_run.spacing_sigma_s(spacing, [64, 62, 64, 66, 64, 64]) == pytest.approx(0.0, abs=1e-18)
    assert model_run.spacing_sigma_s(spacing, [64, 66, 64, 62, 64, 64]) == pytest.approx(3 * np.std(spacing))
    with pytest.raises(model_run.ModelError):
        model_run.spacing_sigma_s(spacing[:5], [64] * 5)


def test_fractional_cold_start_locks_near_integer(tmp_path):
    parameters = tmp_path / "model_params.txt"
    spacing = model_run.load_model("noise").design_spacing(1)
    parameters.write_text(HAND_TT.read_text() + "phase_spacing " + " ".join(f"{v:.5g}" for v in spacing) + "\n")
    figures, rows = model_run.fractional_figures(parameters, tmp_path, settings=((3, 65405, 4.0),),
                                                 echo=lambda line: None)
    assert figures["frac_lock_time_us"] < 5
    assert figures["frac_error_ppm"] < 0.5
    assert figures["frac_lock_lost_events"] == 0
    assert rows[0]["band"] < 16


def test_calibration_row_is_the_longest_run():
    rows = [{"long_us": 6.0, "name": "a"}, {"long_us": 200.0, "name": "b"}, {"long_us": 200.0, "name": "c"}]
    assert model_run.calibration_row(rows)["name"] == "b"
    assert model_run.calibration_row(rows[::-1])["name"] == "c"
    with pytest.raises(model_run.ModelError):
        model_run.calibration_row([])
