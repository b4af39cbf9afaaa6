import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import blocks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

FILTER = """.subckt loop_filter cp vctrl force_lo force_mid force_hi v_lo v_mid v_hi vss
r1 cp c1_top {7.6e3*rscale}
c1 c1_top vss {20e-12*cscale}
c2 cp vss {0.35e-12*cscale}
r3 cp vctrl {5k*rscale}
c3 vctrl vss {0.2p*cscale}
.ends
"""


def test_window_frequency_of_even_edges():
    edges = 1e-9 + 200e-12 * np.arange(20)
    assert blocks.window_frequency(edges, 1.05e-9, 2.5e-9) == pytest.approx(5e9, rel=1e-9)


def test_window_frequency_cancels_alternating_periods():
    periods = np.tile([190e-12, 210e-12], 10)
    edges = np.concatenate([[0], np.cumsum(periods)])
    for start in (0, 0.15e-9, 0.35e-9):
        assert blocks.window_frequency(edges, start, start + 1.1e-9) == pytest.approx(5e9, rel=1e-9)


def test_window_frequency_needs_three_edges():
    edges = 200e-12 * np.arange(20)
    with pytest.raises(measure.MeasureError):
        blocks.window_frequency(edges, 0.05e-9, 0.45e-9)
    with pytest.raises(measure.MeasureError):
        blocks.window_frequency([], 0, 1e-9)


def test_band_sources_step_every_bit():
    starts = [0.0, 1e-9, 2e-9]
    lines = blocks.band_sources([0, 1, 30], starts, 0.7).splitlines()
    assert len(lines) == 5
    points = {}
    for line in lines:
        name, body = line.split(" pwl(")
        values = [float(word) for word in body.rstrip(")").split()]
        points[name.split()[0]] = list(zip(values[0::2], values[1::2]))
    assert points["vbit0"] == [(0, 0), (1e-9, 0), (1e-9 + 20e-12, 0.7), (2e-9, 0.7), (2e-9 + 20e-12, 0)]
    assert points["vbit1"] == [(0, 0), (2e-9, 0), (2e-9 + 20e-12, 0.7)]
    assert points["vbit4"][-1] == (2e-9 + 20e-12, 0.7)


def test_period_bounds_from_the_level_above():
    table = np.full((32, 3), np.nan)
    table[:, 2] = 8e9 - 0.15e9 * np.arange(32)
    shortest, longest = blocks.period_bounds(table, range(8, 16), 1)
    assert shortest == pytest.approx(1 / table[8, 2])
    assert longest == pytest.approx(blocks.LEVEL_MARGIN / table[8:16, 2])


def test_period_bounds_extrapolate_along_the_top_level():
    table = np.full((32, 3), np.nan)
    periods = 120e-12 + 5e-12 * np.arange(8)
    table[:8, 2] = 1 / periods
    shortest, longest = blocks.period_bounds(table, range(8, 16), 2)
    assert shortest == pytest.approx(periods[-1])
    assert longest == pytest.approx(blocks.EXTRAPOLATION_MARGIN * (120e-12 + 5e-12 * np.arange(8, 16)))


def test_period_bounds_start_from_design():
    shortest, longest = blocks.period_bounds(np.full((32, 3), np.nan), range(8), 2)
    assert shortest == blocks.PERIOD_FIRST_MIN
    assert longest[0] == blocks.PERIOD_FIRST_MAX and np.all(np.diff(longest) > 0)


def pump_log(codes=range(16), ladder=True):
    lines = [f"pump_code {k} i_up {20e-6 * 1.17 ** k:.6E} i_down {19.8e-6 * 1.17 ** k:.6E}" for k in codes]
    if ladder:
        lines.insert(1, "ladder v_lo 0.293854 v_mid 0.349874 v_hi 0.405894")
    return "Circuit: pump\n" + "\n".join(lines) + "\n"


def test_read_pump_log():
    currents, ladder = blocks.read_pump_log(pump_log())
    assert currents[0] == pytest.approx([20e-6, 19.8e-6])
    assert currents[15, 0] / currents[0, 0] == pytest.approx(1.17 ** 15, rel=1e-5)
    assert ladder == pytest.approx([0.293854, 0.349874, 0.405894])


@pytest.mark.parametrize("log", [pump_log(range(15)), pump_log(ladder=False), pump_log() + "pump_code 3 i_up x\n",
                                 pump_log() + "pump_code 3 i_up 1e-5 i_down 1e-5\n",
                                 pump_log().replace("i_down 1.98", "i_down -1.98"),
                                 pump_log() + "Error: no such vector\n", ""])
def test_read_pump_log_refuses_a_short_or_garbled_log(log):
    with pytest.raises(measure.MeasureError):
        blocks.read_pump_log(log)


def test_filter_values_take_the_corner_scales():
    corner = SimpleNamespace(cells=FILTER, rscale=1.15, cscale=0.9)
    assert blocks.filter_value(corner, "r1") == pytest.approx(7.6e3 * 1.15)
    assert blocks.filter_value(corner, "c1") == pytest.approx(20e-12 * 0.9)
    assert blocks.filter_value(corner, "r3") == pytest.approx(5e3 * 1.15)
    assert blocks.filter_value(corner, "c3") == pytest.approx(0.2e-12 * 0.9)


def test_filter_value_missing_or_garbled_fails():
    corner = SimpleNamespace(cells=FILTER, rscale=1.0, cscale=1.0)
    with pytest.raises(spice.SimulationError):
        blocks.filter_value(corner, "r2")
    corner.cells = FILTER.replace("{20e-12*cscale}", "20p")
    with pytest.raises(spice.SimulationError):
        blocks.filter_value(corner, "c1")


def test_band_groups_cover_every_band_once():
    for first in (2, 8):
        groups = blocks.band_groups(first)
        assert sum(groups, []) == list(range(32))
        assert len(groups[0]) == first and all(len(group) <= blocks.GROUP_SIZE for group in groups)


class LogCorner:
    def __init__(self, text):
        self.text = text

    def run(self, template, params, name, raw=False):
        return self.text


def test_pfd_pulse_takes_the_shorter_width_in_either_order():
    assert blocks.pfd_pulse(LogCorner("up_width = 6.3e-11\ndn_width = 6.5e-11\n")) == pytest.approx(63e-12)
    assert blocks.pfd_pulse(LogCorner("up_width = 6.5e-11\ndn_width = 6.3e-11\n")) == pytest.approx(63e-12)


def test_pfd_pulse_without_a_width_fails():
    with pytest.raises(measure.MeasureError):
        blocks.pfd_pulse(LogCorner("up_width = 6.3e-11\ndn_width = failed\n"))
    with pytest.raises(measure.MeasureError):
        blocks.pfd_pulse(LogCorner("up_width = 6.3e-11\n"))


def test_period_bounds_take_the_shortest_period_wherever_it_lies():
    table = np.full((32, 3), np.nan)
    table[:, 2] = 5e9
    table[11, 2] = 6e9
    shortest, _ = blocks.period_bounds(table, range(8, 16), 1)
    assert shortest == pytest.approx(1 / 6e9)
    table[11, 2], table[8, 2] = 5e9, 6e9
    shortest, _ = blocks.period_bounds(table, range(8, 16), 1)
    assert shortest == pytest.approx(1 / 6e9)


def test_tracking_runs_cover_the_eighth_divider_rise_of_a_slow_divider():
    table = np.full((32, 3), np.nan)
    table[:, 0], table[:, 1], table[:, 2] = 4e9, 5e9, 8e9
    runs = []

    def run(template, params, name):
        runs.append(params)
        return "f_osc = 5e9\nf_ilfd = 2.5e9\n"

    rows = blocks.tracking_table(SimpleNamespace(run=run), table)
    assert len(rows) == 9 and rows[0][2:] == (5e9, 2.5e9)
    for params, (band, ratio, _, _) in zip(runs, rows):
        period = 1 / table[band, blocks.CONTROL_RATIOS.index(ratio)]
        assert float(params["tstop"]) == pytest.approx(1.15 * 15 * period, rel=1e-4)
        assert float(params["t_max"]) == pytest.approx(period / 200, rel=1e-4)

        # the eighth rise comes 14.2 periods in, 14.6 for a divider 3% slow
        assert float(params["tstop"]) > 1.03 * 14.2 * period


def test_tracking_fails_on_a_log_without_the_divider():
    table = np.full((32, 3), 5e9)
    with pytest.raises(measure.MeasureError):
        blocks.tracking_table(SimpleNamespace(run=lambda *args: "f_osc = 5e9\n"), table)


def test_bias_settling_deck_takes_the_bench_step_and_length(tmp_path):
    params = {"t_enable": f"{blocks.BIAS_ENABLE:g}", "t_stop": f"{blocks.BIAS_STOP:g}", "t_max": f"{blocks.BIAS_MAX_STEP:g}"}
    text = spice.render(blocks.BENCHES / "bias_settling.sp", params, tmp_path / "h.spice", tmp_path / "n.spice")
    lines = [line.strip() for line in text.splitlines()]
    assert ".param t_max=1e-10" in lines and ".param t_stop=3e-07" in lines
    assert ".tran 0.1n {t_stop} 0 {t_max}" in lines

    # the measurement is taken 100 ns after en, which the run must pass
    assert blocks.BIAS_STOP > blocks.BIAS_ENABLE + 100e-9
    with pytest.raises(spice.SimulationError):
        spice.render(blocks.BENCHES / "bias_settling.sp", {**params, "t_step": "1p"}, tmp_path / "h", tmp_path / "n")

