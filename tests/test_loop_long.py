import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import corner  # noqa: E402
import loop_long  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PRINTED = {"lock_error_ppm": 12.5, "ref_spur_dbc": -58.25, "static_phase_error_ps": 5.375, "vctrl_offset_mv": -0.125,
           "agreement_pct": 3.5, "logic_icp_code": 4, "bench_icp_code": 3, "preset_icp_code": 4,
           "zero_charge_skew_ps": 4.5, "model_settled_offset_ps": 4.25, "bench_cpu_s": 1234}


def printed(figures=PRINTED):
    return "preset_band = 6\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_figures_of_a_known_output():
    figures = loop_long.read_figures(printed())
    assert figures == {name: float(value) for name, value in PRINTED.items()}


@pytest.mark.parametrize("text, message", [
    (printed().replace("ref_spur_dbc = -58.25\n", ""), "no ref_spur_dbc"),
    (printed().replace("= 12.5", "= 12.5x"), "cannot read"),
    (printed() + "bench_cpu_s = 99\n", "printed twice"),
    (printed().replace("= 5.375", "= nan"), "not finite"),
    ("", "no lock_error_ppm"),
])
def test_figures_missing_or_garbled_fail(text, message):
    with pytest.raises(loop_long.measure.MeasureError, match=message):
        loop_long.read_figures(text)


@pytest.fixture
def environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.option seed=1\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    return tmp_path


def test_mismatch_corner_draws_offsets_in_every_deck(monkeypatch, environment):
    decks = {}
    monkeypatch.setattr(corner.spice, "run", lambda text, _folder, name, raw=False: decks.setdefault(name, text))
    mismatch = loop_long.MismatchCorner()
    mismatch.run("pfd_skew.sp", {"icp": 4}, "pfd_skew")
    assert ".param mismatch=1" in decks["pfd_skew"] and ".param icp=4" in decks["pfd_skew"]
    corner.Corner().run("pfd_skew.sp", {"icp": 4}, "nominal")
    assert ".param mismatch=0" in decks["nominal"]

    # a deck that cannot take the offsets fails rather than running without them
    plain = environment / "plain.sp"
    plain.write_text("no offsets\n.param icp=0\n.end\n")
    with pytest.raises(loop_long.spice.SimulationError, match="mismatch"):
        mismatch.run(plain, {"icp": 4}, "plain")


def test_loop_bench_decks_all_take_offsets():
    for deck in ("vco_band.sp", "pump_codes.sp", "pump_lock.sp", "pump_charge.sp", "pfd_skew.sp", "pfd_pulse.sp", "loop.sp"):
        assert ".param mismatch=0" in (ROOT / "benches" / deck).read_text(), deck


def fake_run(monkeypatch, tmp_path, text):
    runs = []

    def loop(bench_corner, step, after, max_step):
        runs.append((bench_corner, step, after, max_step))
        print(text, end="")

    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(loop_long.spice, "ROOT", tmp_path)
    monkeypatch.setattr(loop_long.loop, "loop", loop)
    return runs


def test_seeded_run_writes_its_results(monkeypatch, tmp_path, capsys):
    runs = fake_run(monkeypatch, tmp_path, printed())
    assert loop_long.main(["ff", "--seed", "7"]) == 0
    folder = tmp_path / "build" / "loop_mismatch" / "ff"
    assert ".option seed=7" in (folder / "header.spice").read_text().splitlines()
    bench_corner, step, after, _ = runs[0]
    assert isinstance(bench_corner, loop_long.MismatchCorner)
    assert (step, after) == (corner.LOOP_STEP_AT, corner.LOOP_AFTER_STEP)
    assert bench_corner.cscale == pytest.approx(0.90) and bench_corner.rscale == pytest.approx(0.85)
    lines = (folder / "results.txt").read_text().splitlines()
    assert lines[:3] == ["corner ff", "seed 7", "mismatch 1"]
    assert "static_phase_error_ps 5.375" in lines and "logic_icp_code 4" in lines and "bench_cpu_s 1234" in lines
    assert "lock_error_ppm = 12.5" in capsys.readouterr().out


def test_seeded_run_without_a_figure_fails(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, printed().replace("agreement_pct = 3.5\n", ""))
    assert loop_long.main(["tt", "--seed", "7"]) == 1
    assert not (tmp_path / "build" / "loop_mismatch" / "tt" / "results.txt").exists()
    assert "no agreement_pct" in capsys.readouterr().err


def test_plain_run_keeps_the_long_run(monkeypatch, tmp_path):
    runs = fake_run(monkeypatch, tmp_path, "")
    assert loop_long.main(["tt"]) == 0
    bench_corner, step, after, _ = runs[0]
    assert type(bench_corner) is corner.Corner
    assert step + after == pytest.approx(loop_long.LONG_RUN)
    assert ".option seed=1" in (tmp_path / "build" / "loop_long" / "tt" / "header.spice").read_text()


def test_make_target_fixes_the_seed():
    result = subprocess.run(["make", "-n", "loop-mismatch"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "scripts/loop_long.py tt --seed 7" in result.stdout
