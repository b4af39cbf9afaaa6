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
    assert ".param t_max=2e-11" in lines and ".param t_stop=3e-07" in lines
    assert ".tran 0.1n {t_stop} 0 {t_max}" in lines

    # the measurement is taken 100 ns after en, which the run must pass
    assert blocks.BIAS_STOP > blocks.BIAS_ENABLE + 100e-9
    with pytest.raises(spice.SimulationError):
        spice.render(blocks.BENCHES / "bias_settling.sp", {**params, "t_step": "1p"}, tmp_path / "h", tmp_path / "n")



def pump_seed_log(up=None, down=None, codes=range(16)):
    up = 20e-6 * 1.17 ** np.arange(16) if up is None else up
    down = 19e-6 * 1.17 ** np.arange(16) if down is None else down
    lines = [f"pump_seed up {k} {up[k]:.6E}" for k in codes] + [f"pump_seed down {k} {down[k]:.6E}" for k in codes]
    return "Circuit: pump code currents of one mismatch seed at dc, fed by the bias block\n" + "\n".join(lines) + "\n"


def test_read_pump_seed_log():
    currents = blocks.read_pump_seed_log(pump_seed_log())
    assert currents.shape == (16, 2)
    assert currents[0] == pytest.approx([20e-6, 19e-6])
    assert currents[15, 1] / currents[0, 1] == pytest.approx(1.17 ** 15, rel=1e-5)


@pytest.mark.parametrize("log", [
    pump_seed_log(codes=range(15)),
    pump_seed_log().replace("pump_seed down 7 ", "pump_seed dn 7 "),
    pump_seed_log() + "pump_seed up 3 2.0E-05\n",
    pump_seed_log() + "pump_seed up 16 2.0E-05\n",
    pump_seed_log().replace("pump_seed up 4 ", "pump_seed up 4 x"),
    pump_seed_log(down=-19e-6 * np.ones(16)),
    pump_seed_log() + "Error: no such vector\n",
    "",
])
def test_read_pump_seed_log_refuses_a_short_or_garbled_log(log):
    with pytest.raises(measure.MeasureError):
        blocks.read_pump_seed_log(log)


def seed_table(up_spread, down_spread, mean=50e-6):
    """Three seeds at every code, up at mean (1 - s, 1, 1 + s) and down likewise, so that the
    sample sigma is s of the mean."""
    table = np.empty((3, 16, 2))
    for seed, step in enumerate((-1, 0, 1)):
        table[seed, :, 0] = mean * (1 + step * np.asarray(up_spread))
        table[seed, :, 1] = mean * (1 + step * np.asarray(down_spread))
    return table


def test_code_sigma_is_the_sample_sigma_in_percent_of_the_mean():
    sigmas = blocks.code_sigma_pct(seed_table(0.10, 0.20))
    assert sigmas[:, 0] == pytest.approx(10.0)
    assert sigmas[:, 1] == pytest.approx(20.0)

    # four seeds 1, 2, 3, 4 give a mean of 2.5 and a sample sigma of 1.291
    table = np.ones((4, 16, 2)) * np.arange(1, 5)[:, None, None]
    assert blocks.code_sigma_pct(table) == pytest.approx(100 * 1.2909944 / 2.5)


@pytest.mark.parametrize("table", [seed_table(0.1, 0.1)[:1], seed_table(0.1, 0.1)[:, :15],
                                   np.where(np.arange(16)[None, :, None] == 4, np.nan, seed_table(0.1, 0.1)),
                                   -seed_table(0.1, 0.1)])
def test_code_sigma_refuses_short_or_garbled_tables(table):
    with pytest.raises(measure.MeasureError):
        blocks.code_sigma_pct(table)


def test_worst_sigma_takes_either_side_at_the_chosen_codes():
    sigmas = np.full((16, 2), 1.0)
    sigmas[5, 0] = 4.0
    sigmas[9, 1] = 6.0
    sigmas[1, 1] = 30.0
    sigmas[14, 0] = 20.0
    assert blocks.worst_sigma(sigmas, blocks.TRIM_CODES) == (6.0, 30.0)
    swapped = sigmas[:, ::-1]
    assert blocks.worst_sigma(swapped, blocks.TRIM_CODES) == (6.0, 30.0)
    sigmas[5, 0], sigmas[9, 1] = 6.0, 4.0
    assert blocks.worst_sigma(sigmas, range(3, 12)) == (6.0, 30.0)
    assert blocks.worst_sigma(sigmas, list(range(3, 12)) + [14]) == (20.0, 30.0)
    assert blocks.worst_sigma(sigmas, list(range(3, 12)) + [1]) == (30.0, 20.0)
    assert blocks.worst_sigma(sigmas, range(16)) == (30.0, None)


@pytest.mark.parametrize("codes", [[], [16], [-1, 3]])
def test_worst_sigma_refuses_codes_outside_the_pump(codes):
    with pytest.raises(measure.MeasureError):
        blocks.worst_sigma(np.ones((16, 2)), codes)


def test_trim_codes_are_3_to_11():
    assert list(blocks.TRIM_CODES) == list(range(3, 12))


def test_locking_edges_must_hold_the_operating_point():
    assert blocks.checked_edges((-0.30, True), (0.16, False)) == ((-0.30, True), (0.16, False))
    with pytest.raises(measure.MeasureError):
        blocks.checked_edges((0.16, False), (-0.30, True))
    with pytest.raises(measure.MeasureError):
        blocks.checked_edges((0.01, False), (0.16, False))


def test_locking_edges_need_a_time_step_for_the_corner():
    corner = SimpleNamespace(name="tt_hot")
    with pytest.raises(spice.SimulationError, match="time step"):
        blocks.lock_edges(corner)


def test_tracking_at_takes_its_own_row():
    rows = [(0, 0.5, 5e9, 2.6e9), (15, 0.5, 4e9, 2.04e9), (15, 0.3, 3e9, 1.47e9), (31, 0.5, 3e9, 1.5e9)]
    assert blocks.tracking_at(rows, 15, 0.5) == pytest.approx(0.02)
    assert blocks.tracking_at(rows, 15, 0.3) == pytest.approx(-0.02)
    with pytest.raises(measure.MeasureError):
        blocks.tracking_at(rows, 15, 0.7)
    with pytest.raises(measure.MeasureError):
        blocks.tracking_at(rows + [(15, 0.5, 4e9, 2e9)], 15, 0.5)


def test_pump_seed_deck_measures_both_sides_of_every_code():
    text = (spice.ROOT / "benches" / "pump_seeds.sp").read_text()
    assert text.splitlines()[2].strip().lower() == ".option seed=1"
    assert ".param mismatch=1" in text
    assert "echo pump_seed up $&code" in text and "echo pump_seed down $&code" in text
    assert "vout out 0 {0.5*vdd}" in text
    assert spice.set_seed(text, 7).count(".option seed=7") == 1

    # one sweep of the code at the bench's step, run once for each side
    assert ".dc vcode 0 15 {code_step}" in text
    assert [line.strip() for line in text.splitlines()].count("run") == 2
    rendered = spice.render(spice.ROOT / "benches" / "pump_seeds.sp", {"mismatch": 1, "code_step": "1"}, "h", "n")
    assert ".param code_step=1" in rendered


def test_pump_seed_code_step_is_whole_codes_at_ff_only():
    assert blocks.pump_seed_code_step("ff") == 1.0
    assert blocks.pump_seed_code_step("tt") == pytest.approx(0.05)
    assert blocks.pump_seed_code_step("ss") == pytest.approx(0.05)


@pytest.mark.parametrize("step", [0.3, 0.0, -1.0, 2.0])
def test_pump_seed_code_step_must_land_on_every_code(monkeypatch, step):
    monkeypatch.setitem(blocks.PUMP_SEED_CODE_STEPS, "ff", step)
    with pytest.raises(measure.MeasureError):
        blocks.pump_seed_code_step("ff")


def test_pump_seed_log_of_the_deck_at_ff():
    currents = blocks.read_pump_seed_log((CASES / "pump_seed_log_ff.txt").read_text())
    assert currents[0] == pytest.approx([2.4915e-05, 2.44801e-05], rel=1e-6)

    # the span of the nominal pump at ff is 10.33, and one seed's sides lie within 2% of it
    assert currents[15] / currents[0] == pytest.approx([10.33, 10.33], rel=0.02)
    assert np.all(np.diff(currents, axis=0) > 0)


def test_pump_seed_log_of_the_deck_refuses_a_cut_or_garbled_copy():
    text = (CASES / "pump_seed_log_ff.txt").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("pump_seed down 15 "))
    with pytest.raises(measure.MeasureError):
        blocks.read_pump_seed_log(cut)
    with pytest.raises(measure.MeasureError):
        blocks.read_pump_seed_log(text.replace("pump_seed up 0 2.4915E-05", "pump_seed up 0 2.4915E-0x"))


def test_locking_deck_loads_the_bias_with_the_pump():
    text = (spice.ROOT / "benches" / "ilfd_edges.sp").read_text()
    assert "Npumpdiode" not in text
    pump = [line for line in text.splitlines() if line.startswith("xpump ")]
    assert len(pump) == 1 and pump[0].split()[-1] == "pump"
    # code 7: icp0 to icp2 high, icp3 low, and the bias block's ibias on the pump's
    assert pump[0].split()[5:10] == ["vdd", "vdd", "vdd", "0", "ibias"]


def test_charge_shares_lie_on_the_line_through_the_measured_codes():
    # 0.80 at code 5 and 0.74 at code 11 fall by 0.01 a code, so code 0 takes 0.85 and code 15 0.70
    line = blocks.charge_shares([5, 11], [0.80, 0.74])
    assert line.shape == (16,)
    assert line[0] == pytest.approx(0.85)
    assert line[8] == pytest.approx(0.77)
    assert line[15] == pytest.approx(0.70)
    assert blocks.charge_shares([11, 5], [0.74, 0.80]) == pytest.approx(line)
    assert blocks.charge_shares([5, 11], [0.74, 0.80])[0] == pytest.approx(0.69)


@pytest.mark.parametrize("codes, shares", [
    ([5], [0.8]),
    ([5, 5], [0.8, 0.7]),
    ([5, 16], [0.8, 0.7]),
    ([-1, 5], [0.8, 0.7]),
    ([5, 11], [0.8, float("nan")]),
    ([5, 11], [0.8, -0.7]),
    ([5, 11], [0.8, 7.0]),
    ([5, 11, 13], [0.8, 0.7]),
    ([0, 1], [0.8, 0.2]),
])
def test_charge_shares_refuse_what_they_cannot_read(codes, shares):
    with pytest.raises(measure.MeasureError):
        blocks.charge_shares(codes, shares)


def test_filter_currents_scale_the_held_currents_by_the_measured_share(monkeypatch):
    import loop

    held = np.array([[20e-6 * 1.17 ** k, 19.8e-6 * 1.17 ** k] for k in range(16)])
    asked = []

    # the fake filter takes 0.80 of the held sum at code 5 and 0.74 at code 11, split unequally
    def filter_charges(_corner, code, vctrl):
        asked.append((code, vctrl))
        return code, None

    def charge_currents(code, _charges):
        share = {5: 0.80, 11: 0.74}[code]
        total = share * held[code].sum()
        return 0.6 * total, 0.4 * total

    monkeypatch.setattr(loop, "filter_charges", filter_charges)
    monkeypatch.setattr(loop, "charge_currents", charge_currents)
    currents, shares = blocks.filter_currents(None, held, 0.35)
    assert asked == [(5, 0.35), (11, 0.35)]
    assert shares == pytest.approx([0.80, 0.74])
    assert currents[5] == pytest.approx(0.80 * held[5])
    assert currents[0] == pytest.approx(0.85 * held[0])
    assert currents[15] == pytest.approx(0.70 * held[15])


def test_design_spacing_figures_are_read_by_no_row():
    import tomllib
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "hebilock.limits.toml").read_text())
    read = {row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith("blocks.")}
    assert set(blocks.DESIGN_SPACING_NAMES) == {"frac_jitter_ps", "frac_spur_dbc"} <= read
    assert not read & set(blocks.DESIGN_SPACING_NAMES.values())
