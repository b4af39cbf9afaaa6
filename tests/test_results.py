import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def write_log(folder, bench, corner, text):
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def run(*folders):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results.py"), *map(str, folders)],
                          capture_output=True, text=True)


def test_table_lists_each_figure(tmp_path):
    write_log(tmp_path, "loop", "tt", "ngspice chatter\nlock_error_ppm = 12.5\npower_mw = 3.25\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert "| loop | tt | lock_error_ppm | 12.5 | schematic |" in result.stdout
    assert "| loop | tt | power_mw | 3.25 | schematic |" in result.stdout


def test_run_without_figures_fails(tmp_path):
    write_log(tmp_path, "loop", "tt", "corner script failed: no raw file\n")
    assert run(tmp_path).returncode == 1


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "none").returncode == 1
