import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results  # noqa: E402
import wireload  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIGHT, HEAVY = wireload.LOADS

MAX_ROW = {"name": "lock", "figure": "loop.lock_error_ppm", "max": 100, "unit": "ppm"}
MIN_ROW = {"name": "range_high", "figure": "blocks.f_high_ghz", "min": 6.0, "unit": "GHz"}
WINDOW_ROW = {"name": "ilfd_tracking", "figure": "blocks.tracking_worst_pct", "min": -3, "max": 3, "unit": "%"}
TYPICAL_ROW = {"name": "power", "figure": "loop.power_mw", "max": 20, "unit": "mW", "corners": ["tt"]}
LOGIC_ROW = {"name": "logic_bench", "figure": "logic.failures", "max": 0, "unit": "checks", "corners": ["tt"]}
FLOW_ROW = {"name": "flow_violations", "figure": "flow.route_violations", "max": 0, "unit": "violations"}
BENCHES = {"blocks", "loop", "logic", "divider_low", "divider_high"}


def test_margin_of_each_kind_of_limit():
    assert wireload.margin(40.0, high=100) == pytest.approx(60.0)
    assert wireload.margin(7.5, low=6.0) == pytest.approx(1.5)
    assert wireload.margin(8.5, low=6.0, high=10.0) == pytest.approx(1.5)
    assert wireload.margin(-4.0, high=-35) == pytest.approx(-31.0)


def test_margin_takes_the_nearer_limit_in_both_orders():
    assert wireload.margin(-2.5, low=-3, high=3) == pytest.approx(0.5)
    assert wireload.margin(2.5, low=-3, high=3) == pytest.approx(0.5)
    assert wireload.margin(-1.0, low=-3, high=3) == pytest.approx(2.0)
    assert wireload.margin(1.0, low=-3, high=3) == pytest.approx(2.0)


def test_margin_outside_the_limit_is_negative():
    assert wireload.margin(120.0, high=100) == pytest.approx(-20.0)
    assert wireload.margin(5.0, low=6.0) == pytest.approx(-1.0)


def test_row_without_limit_fails():
    with pytest.raises(wireload.WireLoadError):
        wireload.margin(1.0)


def test_move_is_margin_lost_to_the_heavier_load():
    assert wireload.move(60.0, 45.0) == pytest.approx(-15.0)
    assert wireload.move(1.5, 1.75) == pytest.approx(0.25)


def figures(light, heavy):
    return {LIGHT: light, HEAVY: heavy}


def table(rows, light, heavy):
    return wireload.row_table(rows, ["tt", "ss", "ff"], {"logic"}, BENCHES, figures(light, heavy), wireload.LOADS)


def test_row_that_moves_the_wrong_way_is_listed():
    lines, lost = table([MAX_ROW], {("lock", "tt"): 40.0, ("lock", "ss"): 50.0, ("lock", "ff"): 30.0},
                        {("lock", "tt"): 55.0, ("lock", "ss"): 45.0, ("lock", "ff"): 30.0})
    assert lost == [("lock", "tt", pytest.approx(-15.0))]
    assert "| lock | tt | ≤ 100 | ppm | 40 | 60 | 55 | 45 | -15 |" in lines
    assert "| lock | ss | ≤ 100 | ppm | 50 | 50 | 45 | 55 | +5 |" in lines


def test_falling_figure_of_a_min_row_loses_margin():
    _, lost = table([MIN_ROW], {("range_high", corner): 7.0 for corner in ("tt", "ss", "ff")},
                    {("range_high", "tt"): 6.5, ("range_high", "ss"): 7.25, ("range_high", "ff"): 7.0})
    assert lost == [("range_high", "tt", pytest.approx(-0.5))]


def test_window_row_toward_either_limit_loses_margin():
    light = {("ilfd_tracking", "tt"): 0.5, ("ilfd_tracking", "ss"): -0.5, ("ilfd_tracking", "ff"): 0.0}
    heavy = {("ilfd_tracking", "tt"): 1.5, ("ilfd_tracking", "ss"): -1.5, ("ilfd_tracking", "ff"): 0.25}
    lines, lost = table([WINDOW_ROW], light, heavy)
    assert {(name, corner) for name, corner, _ in lost} == {("ilfd_tracking", "tt"), ("ilfd_tracking", "ss")}
    assert [shift for *_, shift in lost] == pytest.approx([-1.0, -1.0])
    assert "| ilfd_tracking | ff | ≥ -3 and ≤ 3 | % | 0 | 3 | 0.25 | 2.75 | -0.25 |" in lines


def test_small_loss_is_not_listed_and_leaving_the_limit_is():
    assert not wireload.notable(3.0, 2.75)
    assert wireload.notable(3.0, 2.5)
    assert wireload.notable(0.05, -0.01)
    assert wireload.notable(-1.0, -1.5)
    assert not wireload.notable(-1.0, -0.5)
    assert not wireload.notable(1.0, 1.5)


def test_unmeasured_row_and_corners_of_a_typical_row():
    lines, lost = table([TYPICAL_ROW, LOGIC_ROW, FLOW_ROW], {("power", "tt"): 2.0}, {})
    assert "| power | tt | ≤ 20 | mW | 2 | 18 | not measured |  |  |" in lines
    assert not any(line.startswith(("| power | ss", "| logic_bench", "| flow_violations")) for line in lines)
    assert lost == []


def test_rows_outside_the_wire_load():
    lines = wireload.untouched_table([MAX_ROW, LOGIC_ROW, FLOW_ROW], {"logic"}, BENCHES)
    assert any(line.startswith("| logic_bench | logic | simulated with the model alone") for line in lines)
    assert any(line.startswith("| flow_violations | flow | no bench") for line in lines)
    assert not any(line.startswith("| lock |") for line in lines)


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("ss_cwire_3e-16", "ss"), ("ff cwire=3e-16", "ff")])
def test_corner_of_a_place(where, corner):
    assert wireload.corner_of(where) == corner


def test_place_without_corner_fails():
    with pytest.raises(wireload.WireLoadError):
        wireload.corner_of("=3e-16")


def test_row_twice_at_one_corner_fails():
    with pytest.raises(wireload.WireLoadError, match="twice"):
        wireload.figures_by_corner({("lock", "tt"): (40.0, "ppm"), ("lock", "tt_cwire_3e-16"): (41.0, "ppm")})


def test_the_command_of_each_load():
    command = wireload.sim_command(HEAVY, 2, Path("build/wireload"))
    assert command[:3] == ["signoff", "sim", "signoff/hebilock.toml"]
    assert command[command.index("--at") + 1] == "cwire=3.00e-16"
    assert command[command.index("--corner") + 1] == "tt,ss,ff"
    assert command[command.index("--out") + 1] == "build/wireload/cwire_0.30"
    assert wireload.load_folder(LIGHT, Path("out")) == Path("out/cwire_0.15")
    assert set(wireload.BENCHES) == {"blocks", "loop", "divider_low", "divider_high"}


def test_every_row_of_the_configuration_is_read():
    rows, corners, without_corners, benches = wireload.spec_rows(ROOT / "signoff" / "hebilock.toml")
    names = {row["name"] for row in rows}
    assert {"range_low", "jitter", "lock_typical", "ilfd_tracking", "settled_vctrl", "logic_bench"} <= names
    assert corners == ["tt", "ss", "ff"]
    assert without_corners == {"logic", "flow"}
    assert set(wireload.BENCHES) <= benches


def run_folders(tmp_path, light_values="wireload_values_light.csv", heavy_values="wireload_values_heavy.csv",
                light_log="wireload_sim_light.txt"):
    """Two run folders of every bench at every corner, built from the cases."""
    out = tmp_path / "build"
    for load, values, log in ((LIGHT, light_values, light_log), (HEAVY, heavy_values, "wireload_sim_heavy.txt")):
        folder = wireload.load_folder(load, out)
        for bench in wireload.BENCHES:
            for corner in wireload.CORNERS:
                run = folder / "spec" / bench / f"{corner}_cwire_{load:.0e}"
                run.mkdir(parents=True)
                cpu = 60.0 if load == LIGHT else 90.0
                names = wireload.CPU_FIGURES[bench]
                run.joinpath("command.log").write_text("".join(f"{name} = {cpu / len(names)}\n" for name in names)
                                                       + "f_high_ghz = 7.5\n")
        if values is not None:
            shutil.copy(CASES / values, folder / "spec" / "values.csv")
        if log is not None:
            shutil.copy(CASES / log, out / f"{folder.name}.log")
    return out


def test_collect_and_document_of_known_runs(tmp_path):
    out = run_folders(tmp_path)
    collected = wireload.collect(out, wireload.LOADS, ROOT / "signoff" / "hebilock.toml")
    commands = {load: wireload.sim_command(load, 2, out) for load in wireload.LOADS}
    text, lost = wireload.document(*collected, commands, {LIGHT: 3600.0}, {LIGHT: "commit 66e5886"})
    assert text.startswith("<!-- written by scripts/wireload.py -->\n")
    assert "| range_high | ss | ≥ 6 | GHz | 7.1 | 1.1 | 6.9 | 0.9 | -0.2 |" in text
    assert "| jitter | tt | ≤ 5 | ps | not measured |  | not measured |  |  |" in text
    assert "| jitter | not measured | not measured |" in text
    assert "| lock | missed on the schematic | met on the schematic |" in text
    assert "| blocks | tt | 1.0 | 1.5 |" in text
    assert "| 0.30 fF | `" in text and "| commit 66e5886 | 60 |" in text
    assert "| not recorded | not recorded |" in text
    assert ("range_high", "ss", pytest.approx(-0.2)) in lost
    assert not any(name == "range_high" and corner == "tt" for name, corner, _ in lost)


@pytest.mark.parametrize("case", [
    {"light_values": None},
    {"light_log": None},
    {"light_values": "wireload_values_garbled.csv"},
    {"light_values": "wireload_values_header.csv"},
    {"light_log": "wireload_sim_empty.txt"},
])
def test_missing_or_garbled_run_fails(tmp_path, case):
    out = run_folders(tmp_path, **case)
    with pytest.raises(wireload.WireLoadError):
        wireload.collect(out, wireload.LOADS, ROOT / "signoff" / "hebilock.toml")


def test_missing_bench_run_fails(tmp_path):
    out = run_folders(tmp_path)
    shutil.rmtree(next((wireload.load_folder(HEAVY, out) / "spec" / "loop").glob("ff*")))
    with pytest.raises(wireload.WireLoadError, match="no run of loop"):
        wireload.collect(out, wireload.LOADS, ROOT / "signoff" / "hebilock.toml")


def test_nan_figure_fails(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nlock,tt,nan,ppm,schematic\n")
    with pytest.raises(ValueError, match="nan"):
        results.signoff_values(folder)


def test_unmet_row_outside_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("hebilock:spec:jitter   the noise budget is not built\n")
    printed = {LIGHT: {"jitter": "not measured", "lock": "met on the schematic"},
               HEAVY: {"jitter": "not measured", "lock": "missed on the schematic: 120 ppm"}}
    assert wireload.unmet(printed, wireload.LOADS, pending) == ["lock"]
    printed[HEAVY]["lock"] = "met on the schematic"
    assert wireload.unmet(printed, wireload.LOADS, pending) == []
    with pytest.raises(wireload.WireLoadError):
        wireload.unmet(printed, wireload.LOADS, tmp_path / "none")


def test_script_without_runs_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wireload.py"), "--loads",
                             "--out", str(tmp_path / "none"), "--document", str(tmp_path / "wireload.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "wireload.md").exists()


def test_unknown_load_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wireload.py"), "--loads", "0.2",
                             "--out", str(tmp_path / "none"), "--document", str(tmp_path / "wireload.md")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "0.2 fF" in result.stderr


def test_budget_lost_in_either_direction():
    budgets = (("static phase error", "loop", "static_phase_error_ps", None, 10, ("tt", "ss")),
               ("detector reset pulse", "blocks", "pfd_pulse_ps", 40, 100, ("ss", "ff")),
               ("power at 6 GHz", "loop", "power_mw", None, 4.15, ("tt",)))
    light = {("loop", "tt", "static_phase_error_ps"): 5.0, ("loop", "ss", "static_phase_error_ps"): 9.5,
             ("blocks", "ss", "pfd_pulse_ps"): 88.0, ("blocks", "ff", "pfd_pulse_ps"): 45.0,
             ("loop", "tt", "power_mw"): 2.0}
    heavy = {("loop", "tt", "static_phase_error_ps"): 4.0, ("loop", "ss", "static_phase_error_ps"): 13.0,
             ("blocks", "ss", "pfd_pulse_ps"): 108.0, ("blocks", "ff", "pfd_pulse_ps"): 42.0}
    lines, lost = wireload.budget_table(figures(light, heavy), wireload.LOADS, budgets)
    assert [(quantity, corner) for quantity, corner, _ in lost] == [
        ("static phase error", "ss"), ("detector reset pulse", "ss"), ("detector reset pulse", "ff")]
    assert [shift for *_, shift in lost] == pytest.approx([-3.5, -20.0, -3.0])
    assert "| static phase error | loop.static_phase_error_ps | ≤ 10 | ss | 9.5 | 0.5 | 13 | -3 | -3.5 |" in lines
    assert "| detector reset pulse | blocks.pfd_pulse_ps | ≥ 40 and ≤ 100 | ss | 88 | 12 | 108 | -8 | -20 |" in lines
    assert "| power at 6 GHz | loop.power_mw | ≤ 4.15 | tt | 2 | 2.15 | not printed |  |  |" in lines
