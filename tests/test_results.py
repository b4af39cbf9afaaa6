import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MET = "row range_low, met on the schematic: 2.76387 GHz (at most 4) at tt\n"
UNMEASURED = "row jitter, not measured: 1 of 1 runs gave no value: at tt, no line 'jitter_ps = number' was printed\n"
MISSED = "row bandwidth_low, missed on the schematic: 5.9 MHz (at least 6) at tt\n"
PENDING = "hebilock:spec:jitter   the noise budget is not built yet\nnoise_budget   not written\n"


def write_log(folder, bench, corner, text):
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def rows_case(tmp_path, printed, pending=PENDING):
    write_log(tmp_path, "blocks", "tt", "f_low_ghz = 2.76\n")
    (tmp_path / "sim.log").write_text("blocks tt: f_low_ghz=2.76\n" + printed + "Not a sign-off.\n")
    (tmp_path / "pending").write_text(pending)
    return run(tmp_path, "--rows", tmp_path / "sim.log", "--pending", tmp_path / "pending")


def test_table_lists_each_figure(tmp_path):
    write_log(tmp_path, "loop", "tt", "ngspice chatter\nlock_error_ppm = 12.5\npower_mw = 3.25\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert "| loop | tt | lock_error_ppm | 12.5 | schematic |" in result.stdout
    assert "| loop | tt | power_mw | 3.25 | schematic |" in result.stdout


def test_each_figure_carries_its_own_source(tmp_path):
    write_log(tmp_path, "blocks", "tt", "f_low_ghz = 2.76\nlock_time_us = 3.07\nbandwidth_min_mhz = 6.61\n"
                                        "phase_margin_deg = 61\njitter_ps = 1.44\nfrac_jitter_ps = 2.9\n"
                                        "frac_jitter_calibrated_ps = 2.8\nfrac_lock_time_us = 3.5\nblocks_cpu_s = 352\n")
    write_log(tmp_path, "loop", "tt", "agreement_pct = 1.0\nlock_error_ppm = 7.3\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| blocks | tt | f_low_ghz | 2.76 | schematic |" in result.stdout
    assert "| blocks | tt | lock_time_us | 3.07 | model |" in result.stdout
    assert "| blocks | tt | bandwidth_min_mhz | 6.61 | model |" in result.stdout
    assert "| blocks | tt | phase_margin_deg | 61 | model |" in result.stdout
    estimate = "estimate from simulated sensitivities and device noise"
    assert f"| blocks | tt | jitter_ps | 1.44 | {estimate} |" in result.stdout
    assert f"| blocks | tt | frac_jitter_ps | 2.9 | {estimate} |" in result.stdout
    assert f"| blocks | tt | frac_jitter_calibrated_ps | 2.8 | {estimate} |" in result.stdout
    assert "| blocks | tt | frac_lock_time_us | 3.5 | model |" in result.stdout
    assert "| blocks | tt | blocks_cpu_s | 352 | run statistics |" in result.stdout
    assert "| loop | tt | agreement_pct | 1 | schematic and model |" in result.stdout
    assert "| loop | tt | lock_error_ppm | 7.3 | schematic |" in result.stdout


def test_figure_of_unknown_source_fails(tmp_path):
    write_log(tmp_path, "blocks", "tt", "f_low_ghz = 2.76\nmystery_figure = 1\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "mystery_figure" in result.stderr


def test_run_without_figures_fails(tmp_path):
    write_log(tmp_path, "loop", "tt", "corner script failed: no raw file\n")
    assert run(tmp_path).returncode == 1


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "none").returncode == 1


def test_unmeasured_row_in_pending_passes_and_prints_the_table(tmp_path):
    result = rows_case(tmp_path, MET + UNMEASURED)
    assert result.returncode == 0
    assert "| blocks | tt | f_low_ghz | 2.76 | schematic |" in result.stdout
    assert "| jitter | not measured" in result.stdout and ", pending |" in result.stdout


def test_unmet_row_outside_pending_fails(tmp_path):
    result = rows_case(tmp_path, MET + UNMEASURED + MISSED)
    assert result.returncode == 1
    assert "bandwidth_low" in result.stderr and "jitter" not in result.stderr
    assert "| f_low_ghz | 2.76 |" in result.stdout


def test_wildcard_pending_key_covers_the_row(tmp_path):
    assert rows_case(tmp_path, MISSED, "hebilock:spec:*   every row open\n").returncode == 0


def test_pending_row_of_another_design_does_not_cover(tmp_path):
    assert rows_case(tmp_path, UNMEASURED, "otherchip:spec:jitter   not built\n").returncode == 1


def test_log_without_rows_fails(tmp_path):
    assert rows_case(tmp_path, "signoff: cannot read the configuration\n").returncode == 1


def test_pending_key_without_reason_fails(tmp_path):
    assert rows_case(tmp_path, UNMEASURED, "hebilock:spec:jitter\n").returncode == 1


def test_missing_pending_file_fails(tmp_path):
    write_log(tmp_path, "blocks", "tt", "f_low_ghz = 2.76\n")
    (tmp_path / "sim.log").write_text(UNMEASURED)
    assert run(tmp_path, "--rows", tmp_path / "sim.log", "--pending", tmp_path / "none").returncode == 1
