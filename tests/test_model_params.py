import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_params  # noqa: E402
from model_params import ModelParamsError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bands():
    low = 7e9 - 0.14e9 * np.arange(32)
    return np.column_stack([low, 1.08 * low, 1.16 * low])


def pump():
    current = 20e-6 * 1.17 ** np.arange(16)
    return np.column_stack([current, 0.99 * current])


def written(tmp_path, **changes):
    arguments = dict(corner="ss", vdd=0.665, bands=bands(), pump=pump(),
                     filter_values=(8.74e3, 22e-12, 0.385e-12, 5.75e3, 0.22e-12), ladder=(0.2793, 0.3325, 0.3857),
                     ilfd=(-0.012, -0.35, 0.14), bias=(4.2e-9, 1.5e-9), pfd_pulse=89e-12, pump_sigma=0.014)
    arguments.update(changes)
    path = tmp_path / "model_params.txt"
    model_params.write(path, **arguments)
    return path


def test_written_file_reads_back(tmp_path):
    params = model_params.read(written(tmp_path))
    assert params.value("corner") == "ss"
    assert params.value("vdd") == pytest.approx(0.665)
    assert params.value("f_ref") == pytest.approx(250e6)
    assert params.table("band") == pytest.approx(bands(), rel=1e-6)
    assert params.table("pump") == pytest.approx(pump(), rel=1e-5)
    assert params.table("pump_table")[:, 0] == pytest.approx(model_params.PUMP_TABLE, rel=1e-4)
    assert params.fields("filter") == pytest.approx((8.74e3, 22e-12, 0.385e-12, 5.75e3, 0.22e-12))
    assert params.fields("ilfd") == pytest.approx((-0.012, -0.35, 0.14))
    assert params.fields("bias") == pytest.approx((4.2e-9, 1.5e-9))
    assert params.value("pfd") == pytest.approx(89e-12)
    assert params.value("pump_sigma") == pytest.approx(0.014)


@pytest.mark.parametrize("offset", [1.0, 1.35, -0.6])
def test_a_divider_far_from_half_the_oscillator_is_written(tmp_path, offset):
    params = model_params.read(written(tmp_path, ilfd=(offset, -0.11, 0.11)))
    assert params.fields("ilfd") == pytest.approx((offset, -0.11, 0.11))


def test_an_offset_without_a_positive_frequency_is_refused(tmp_path):
    with pytest.raises(ModelParamsError, match="no positive free-running frequency"):
        written(tmp_path, ilfd=(-1.0, -0.11, 0.11))


@pytest.mark.parametrize("ilfd", [(0.65, -0.51, -0.29), (-0.3, 0.12, 0.40)])
def test_edges_to_one_side_of_the_free_running_point_are_written(tmp_path, ilfd):
    assert model_params.read(written(tmp_path, ilfd=ilfd)).fields("ilfd") == pytest.approx(ilfd)


@pytest.mark.parametrize("ilfd", [(0.01, 0.11, -0.11), (0.01, 0.05, 0.05), (0.01, -1.0, 0.11), (0.01, -0.11),
                                  (0.01, -0.11, 0.11, 0)])
def test_written_edges_must_be_an_ordered_range(tmp_path, ilfd):
    with pytest.raises(ModelParamsError):
        written(tmp_path, ilfd=ilfd)


@pytest.mark.parametrize("sigma", [0.0, -0.01, math.nan])
def test_a_pump_sigma_that_is_not_positive_is_refused(tmp_path, sigma):
    with pytest.raises(ModelParamsError):
        written(tmp_path, pump_sigma=sigma)


def test_edges_move_from_the_operating_point_to_the_free_running_point():
    # a divider 2% fast free-runs at 1.02 f_osc / 2, so an input 20% above f_osc is 17.6% above its own
    low, high = model_params.ilfd_record_edges(-0.30, 0.20, 0.02)
    assert high == pytest.approx(1.20 / 1.02 - 1)
    assert low == pytest.approx(0.70 / 1.02 - 1)
    slow_low, slow_high = model_params.ilfd_record_edges(-0.30, 0.20, -0.02)
    assert slow_high == pytest.approx(1.20 / 0.98 - 1)
    assert slow_high > 0.20 > high
    assert model_params.ilfd_record_edges(-0.30, 0.20, 0.0) == pytest.approx((-0.30, 0.20))


@pytest.mark.parametrize("low, high, tracking", [(0.01, 0.2, 0.0), (-0.3, -0.01, 0.0), (-0.3, 0.2, -1.0)])
def test_edges_that_miss_the_operating_point_are_refused(low, high, tracking):
    with pytest.raises(ModelParamsError):
        model_params.ilfd_record_edges(low, high, tracking)


def test_first_line_names_writer_and_corner(tmp_path):
    first = written(tmp_path, corner="ff").read_text().splitlines()[0]
    assert first.startswith("#") and "scripts/model_params.py" in first and "ff" in first


def test_bands_keep_their_order(tmp_path):
    table = model_params.read(written(tmp_path)).table("band")
    assert table[0, 2] > table[31, 2]
    assert table[5, 0] < table[5, 1] < table[5, 2]


def test_pump_table_is_tt_and_not_the_corner(tmp_path):
    slipped = pump()
    slipped[11] *= 0.86
    params = model_params.read(written(tmp_path, pump=slipped))
    ratio = params.table("pump")[11, 0] / params.table("pump")[0, 0]
    assert ratio == pytest.approx(0.86 * 1.17 ** 11, rel=1e-4)
    assert params.table("pump_table")[11, 0] == pytest.approx(model_params.PUMP_TABLE[11])


def test_pump_table_rises_in_steps_of_about_17_percent():
    steps = np.diff(np.log(model_params.PUMP_TABLE))
    assert model_params.PUMP_TABLE[0] == 1
    assert np.all(np.exp(steps) > 1.12) and np.all(np.exp(steps) < 1.22)


def test_a_missing_record_fails_when_asked_for(tmp_path):
    text = written(tmp_path).read_text()
    params = model_params.parse(text.replace("pfd ", "# pfd ").replace("\ndivider ", "\n# divider "))
    with pytest.raises(ModelParamsError):
        params.value("pfd")
    with pytest.raises(ModelParamsError):
        params.value("divider")
    assert params.value("vdd") == pytest.approx(0.665)


def test_a_missing_band_fails(tmp_path):
    lines = [line for line in written(tmp_path).read_text().splitlines() if not line.startswith("band 17 ")]
    with pytest.raises(ModelParamsError):
        model_params.parse("\n".join(lines)).table("band")


@pytest.mark.parametrize("line", ["vdd", "vdd 0.7 0.7", "vdd 0,7", "vdd nan", "vdd -0.7", "band 32 1e9 2e9 3e9",
                                  "band x 1e9 2e9 3e9", "pump 3 1e-5", "corner xx", "supply 0.7",
                                  "ilfd 0.01 0.11 0.05", "ilfd 0.01 -1.2 0.1", "ilfd -1 -0.11 0.11", "ilfd -1.4 -0.11 0.11",
                                  "ilfd 1,0 -0.11 0.11", "bias 0 1e-9", "f_ref 250MHz", "pump_sigma",
                                  "pump_sigma 0", "pump_sigma -0.02", "pump_sigma 2%", "pump_sigma 0.02 0.03"])
def test_a_garbled_line_fails(line):
    with pytest.raises(ModelParamsError):
        model_params.parse(f"corner tt\n{line}\n")


def test_a_record_given_twice_fails():
    with pytest.raises(ModelParamsError):
        model_params.parse("vdd 0.7\nvdd 0.7\n")
    with pytest.raises(ModelParamsError):
        model_params.parse("pump 3 1e-5 1e-5\npump 3 1e-5 1e-5\n")


def test_comments_and_blank_lines_are_skipped():
    params = model_params.parse("# header\n\nvdd 0.7   # supply\n")
    assert params.value("vdd") == pytest.approx(0.7)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelParamsError):
        model_params.read(tmp_path / "none.txt")


def test_write_refuses_a_short_table(tmp_path):
    with pytest.raises(ModelParamsError):
        written(tmp_path, bands=bands()[:31])


def step(tau, delay, t_enable=10e-9, final=0.42, stop=300e-9):
    time = np.arange(0, stop, 0.1e-9)
    started = np.clip(time - t_enable - delay, 0, None)
    return time, final * (1 - np.exp(-started / tau))


def test_settling_fit_recovers_tau_and_delay():
    time, voltage = step(4e-9, 2e-9)
    tau, delay = model_params.settling_fit(time, voltage, 10e-9)
    assert tau == pytest.approx(4e-9, rel=0.01)
    assert delay == pytest.approx(2e-9, abs=0.05e-9)


def test_settling_fit_tells_slow_from_fast():
    slow, _ = model_params.settling_fit(*step(8e-9, 1e-9), 10e-9)
    fast, _ = model_params.settling_fit(*step(4e-9, 1e-9), 10e-9)
    assert slow / fast == pytest.approx(2, rel=0.02)
    _, late = model_params.settling_fit(*step(4e-9, 3e-9), 10e-9)
    _, early = model_params.settling_fit(*step(4e-9, 1e-9), 10e-9)
    assert late - early == pytest.approx(2e-9, abs=0.1e-9)


def test_settling_fit_handles_a_falling_step():
    time, voltage = step(5e-9, 1e-9)
    tau, _ = model_params.settling_fit(time, 0.7 - voltage, 10e-9)
    assert tau == pytest.approx(5e-9, rel=0.01)


def test_settling_fit_refuses_bad_input():
    time, voltage = step(4e-9, 1e-9)
    with pytest.raises(ModelParamsError):
        model_params.settling_fit(time, np.full_like(time, 0.3), 10e-9)
    with pytest.raises(ModelParamsError):
        model_params.settling_fit(time, voltage[:-1], 10e-9)
    with pytest.raises(ModelParamsError):
        model_params.settling_fit(time, np.where(time > 50e-9, np.nan, voltage), 10e-9)
    with pytest.raises(ModelParamsError):
        model_params.settling_fit(time, voltage, 400e-9)
    with pytest.raises(ModelParamsError):
        model_params.settling_fit(time[::400], voltage[::400], 10e-9)
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_recorded_corner_files_read(corner):
    path = CASES / f"model_params_{corner}.txt"
    params = model_params.read(path)
    first = path.read_text().splitlines()[0]
    assert "scripts/model_params.py" in first and corner in first
    assert params.value("corner") == corner
    assert params.table("band").shape == (32, 3)
    assert params.table("pump").shape == (16, 2)
    assert params.table("pump_table")[:, 0] == pytest.approx(model_params.PUMP_TABLE, rel=1e-4)
    assert math.isclose(params.value("f_ref"), 250e6)
    assert params.value("pump_sigma") > 0


def test_every_case_file_carries_the_pump_sigma_and_says_where_it_came_from():
    for path in sorted(CASES.glob("model_params_*.txt")):
        params = model_params.read(path)
        assert params.value("pump_sigma") > 0, path.name
        # a set derived from a corner set says so on its first line and takes that set's record
        text = path.read_text()
        derived = re.match(r"# from (model_params_\w+\.txt),", text)
        if derived:
            text = (CASES / derived.group(1)).read_text()
        comments = [line for line in text.splitlines() if line.startswith("#")]
        assert any("pump_sigma" in line for line in comments), path.name


SPACING = (2.6e-12, 6.2e-12, 2.5e-12, -9.8e-12, 6.8e-12, 3.3e-12)


def test_phase_spacing_is_written_with_its_seed(tmp_path):
    path = written(tmp_path, spacing=SPACING, spacing_seed=1)
    assert model_params.read(path).fields("phase_spacing") == pytest.approx(SPACING)
    assert "design draw of six errors with 7.5 ps sigma, seed 1" in path.read_text()
    assert not model_params.read(written(tmp_path)).has("phase_spacing")


def test_phase_spacing_needs_six_errors_within_50_ps(tmp_path):
    with pytest.raises(ModelParamsError):
        written(tmp_path, spacing=SPACING[:5], spacing_seed=1)
    with pytest.raises(ModelParamsError, match="beyond 50 ps"):
        written(tmp_path, spacing=(51e-12, 0, 0, 0, 0, 0), spacing_seed=1)
    with pytest.raises(ModelParamsError, match="takes 6 fields"):
        model_params.parse("phase_spacing 1e-12 2e-12\n")
