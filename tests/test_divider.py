import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import divider  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12


def adler_edges(detuning, half_range, cycles, period=PERIOD, phase=0.0, steps=200):
    """Oscillator and divider rising edges of a divider injected at its second harmonic,
    from Adler's equation: d(theta)/dt = w_inj * (detuning - half_range * sin(theta)), with
    theta the input phase less twice the divider phase and both terms fractions of the input."""
    dt = period / steps
    omega = 2 * math.pi / period
    divider_phase = phase
    time = np.arange(cycles * steps + 1) * dt
    trace = np.empty_like(time)
    for i, t in enumerate(time):
        trace[i] = divider_phase
        theta = omega * t - 2 * divider_phase
        divider_phase += dt * omega / 2 * (1 - detuning + half_range * math.sin(theta))
    turns = trace / (2 * math.pi)
    crossing = np.flatnonzero(np.floor(turns[1:]) > np.floor(turns[:-1]))
    fraction = (np.floor(turns[crossing + 1]) - turns[crossing]) / (turns[crossing + 1] - turns[crossing])
    return np.arange(1, cycles) * period, time[crossing] + fraction * dt


def locked_train(cycles=80, offset=0.3, ratio=2.0):
    oscillator = np.arange(cycles) * PERIOD
    divider_edges = np.arange(offset, cycles - 1, ratio) * PERIOD
    return oscillator, divider_edges


def test_beat_of_a_divider_one_percent_outside_eleven_percent():
    assert 1 / math.sqrt(0.12 ** 2 - 0.11 ** 2) == pytest.approx(20.85, abs=0.01)
    assert divider.BEAT_CYCLES == 21


def test_locked_train_has_no_drift():
    drift, period, edges, ratio = divider.phase_drift(*locked_train(), 0, 80 * PERIOD)
    assert drift == pytest.approx(0, abs=1e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert ratio == pytest.approx(0, abs=1e-9)
    assert edges == 40


def test_slow_divider_drifts_by_its_frequency_error():
    oscillator = np.arange(200) * PERIOD
    divider_edges = np.arange(0.5, 190, 2 / 0.96) * PERIOD
    drift, _, edges, ratio = divider.phase_drift(oscillator, divider_edges, 0, 199 * PERIOD)
    assert ratio == pytest.approx(-0.04, abs=1e-6)
    assert drift == pytest.approx((edges - 1) * (1 / 0.96 - 1), rel=1e-6)


def test_fast_and_slow_dividers_drift_alike_with_opposite_signs():
    oscillator = np.arange(200) * PERIOD
    slow = divider.phase_drift(oscillator, np.arange(0.5, 190, 2.1) * PERIOD, 0, 199 * PERIOD)
    fast = divider.phase_drift(oscillator, np.arange(0.5, 190, 1.9) * PERIOD, 0, 199 * PERIOD)
    assert slow[3] < -0.04 and fast[3] > 0.04
    assert slow[0] > 1 and fast[0] > 1


def test_divider_that_stops_dividing_is_unlocked():
    oscillator = np.arange(100) * PERIOD
    drift, _, _, ratio = divider.phase_drift(oscillator, oscillator[:-1] + 0.3 * PERIOD, 0, 99 * PERIOD)
    assert ratio == pytest.approx(1, rel=1e-9)
    assert drift > 40
    quarter = divider.phase_drift(oscillator, np.arange(0.3, 99, 4) * PERIOD, 0, 99 * PERIOD)
    assert quarter[3] == pytest.approx(-0.5, rel=1e-9)


def judged_windows(half_range, cycles=300):
    oscillator, divider_edges = adler_edges(half_range + divider.OUTSIDE, half_range, cycles)
    length = 2 * divider.BEAT_CYCLES * PERIOD
    return [divider.phase_drift(oscillator, divider_edges, start * PERIOD, start * PERIOD + length)[0]
            for start in range(20, cycles - 2 * divider.BEAT_CYCLES - 2, 3)]


def test_adler_divider_one_percent_outside_reads_unlocked_in_every_window():
    windows = judged_windows(divider.HALF_RANGE)
    assert min(windows) > 0.6
    assert max(windows) < 1.05


@pytest.mark.parametrize("half_range", [0.08, 0.05])
def test_narrower_divider_one_percent_outside_reads_unlocked_in_every_window(half_range):
    windows = judged_windows(half_range, 400)
    assert min(windows) > 0.5


def test_adler_divider_one_percent_inside_reads_locked():
    oscillator, divider_edges = adler_edges(0.07, 0.08, 2 * (divider.SETTLE_CYCLES + divider.BEAT_CYCLES) + 4,
                                            phase=2.5)
    end = oscillator[-1]
    start = end - 2 * divider.BEAT_CYCLES * PERIOD
    drift, _, _, ratio = divider.phase_drift(oscillator, divider_edges, start, end)
    assert drift < divider.DRIFT_LIMIT_UI
    assert ratio == pytest.approx(0, abs=2e-3)


def test_a_third_of_a_beat_can_miss_a_divider_outside_its_range():
    oscillator, divider_edges = adler_edges(0.09, 0.08, 300)
    windows = [divider.phase_drift(oscillator, divider_edges, start * PERIOD, (start + 16) * PERIOD)[0]
               for start in range(100, 250, 4)]
    assert min(windows) < divider.DRIFT_LIMIT_UI < max(windows)


def known(label):
    window, oscillator, divider_edges = divider.read_case(CASES / f"divider_{label}.txt")
    drift, period, _, _ = divider.phase_drift(oscillator, divider_edges, *window)
    assert (window[1] - window[0]) / (2 * period) >= divider.BEAT_CYCLES
    return drift


def test_known_case_outside_reads_unlocked():
    assert known("outside") >= divider.DRIFT_LIMIT_UI


def test_known_case_inside_reads_locked():
    assert known("inside") < divider.DRIFT_LIMIT_UI


def test_steps_per_period_count_each_judged_window():
    rows = np.array([(0.0, 1e-9, 3e-9), (3e-9, 4e-9, 8e-9)])
    time = np.concatenate([np.arange(0, 3e-9, 10e-12), np.arange(3e-9, 8e-9 + 1e-15, 20e-12)])
    steps = divider.steps_per_period(time, rows, [5e9, 2e9])
    assert steps[0] == pytest.approx(20, abs=0.1)
    assert steps[1] == pytest.approx(25, abs=0.1)
    assert measure.worst(steps, "min") == pytest.approx(steps[0])
    assert measure.worst(steps[::-1], "min") == pytest.approx(steps[0])


def test_steps_per_period_rejects_bad_input():
    rows = np.array([(0.0, 1e-9, 3e-9)])
    time = np.arange(0, 3e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        divider.steps_per_period(time, rows, [5e9, 2e9])
    with pytest.raises(measure.MeasureError):
        divider.steps_per_period(time, rows, [0.0])
    with pytest.raises(measure.MeasureError):
        divider.steps_per_period(time[::-1], rows, [5e9])
    with pytest.raises(measure.MeasureError):
        divider.steps_per_period(time, np.array([(0.0, 2e-9, 1e-9)]), [5e9])


def test_known_case_deck_takes_the_lock_run_step_control():
    lock = divider.deck_options(divider.BENCHES / "divider_lock.sp")
    assert lock == divider.deck_options(divider.BENCHES / "divider_known.sp")
    assert "trtol=" in lock and "method=trap" in lock
    for label in ("outside", "inside"):
        assert f"'{lock}'" in (CASES / f"divider_{label}.txt").read_text().splitlines()[0]


def test_deck_options_needs_exactly_one_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.options  method=trap   trtol=0.7\n.end\n")
    assert divider.deck_options(deck) == ".options method=trap trtol=0.7"
    deck.write_text("title\n.end\n")
    with pytest.raises(measure.MeasureError):
        divider.deck_options(deck)
    deck.write_text("title\n.options method=trap\n.options trtol=1\n.end\n")
    with pytest.raises(measure.MeasureError):
        divider.deck_options(deck)
    with pytest.raises(measure.MeasureError):
        divider.deck_options(tmp_path / "missing.sp")


def test_band_periods_are_linear_in_the_code():
    periods = divider.band_periods(100e-12, 400e-12)
    assert periods.size == 32
    assert periods[0] == pytest.approx(100e-12) and periods[-1] == pytest.approx(400e-12)
    assert periods[31 // 2 + 1] - periods[31 // 2] == pytest.approx(300e-12 / 31)


def test_schedule_gives_each_band_its_own_beat():
    rows = divider.schedule([100e-12, 300e-12], start=1e-9, margin=0)
    assert rows[0, 0] == pytest.approx(1e-9)
    assert rows[0, 1] - rows[0, 0] == pytest.approx(divider.SETTLE_CYCLES * 200e-12)
    assert rows[0, 2] - rows[0, 1] == pytest.approx(divider.BEAT_CYCLES * 200e-12)
    assert rows[1, 2] - rows[1, 1] == pytest.approx(divider.BEAT_CYCLES * 600e-12)
    assert rows[1, 0] == pytest.approx(rows[0, 2])


def test_schedule_rejects_a_bad_period():
    with pytest.raises(measure.MeasureError):
        divider.schedule([100e-12, -1e-12])
    with pytest.raises(measure.MeasureError):
        divider.schedule([])


def bit_levels(text, bit, time):
    line = text.splitlines()[bit]
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    return float(np.interp(time, values[0::2], values[1::2]))


def test_bit_sources_step_through_the_codes():
    text = divider.bit_sources([5, 6, 31], [0.0, 1e-9, 2e-9], 0.7)
    assert len(text.splitlines()) == 5
    for time, code in ((0.5e-9, 5), (1.5e-9, 6), (2.5e-9, 31)):
        assert [bit_levels(text, bit, time) for bit in range(5)] == [0.7 * ((code >> b) & 1) for b in range(5)]
    assert bit_levels(text, 0, 1e-9 + divider.BIT_EDGE / 2) == pytest.approx(0.35)


def rows_for(count, period=PERIOD):
    step = 2 * period * (divider.SETTLE_CYCLES + divider.BEAT_CYCLES) * 1.05
    return np.array([(k * step, k * step + 2 * period * divider.SETTLE_CYCLES * 1.05, (k + 1) * step)
                     for k in range(count)])


def test_judge_counts_an_unlocked_band():
    rows = rows_for(2)
    oscillator = np.arange(0, rows[-1, 2] / PERIOD + 2) * PERIOD
    first = np.arange(0.3, rows[0, 2] / PERIOD, 2) * PERIOD
    second = np.arange(rows[1, 0] / PERIOD + 0.3, rows[1, 2] / PERIOD, 2.1) * PERIOD
    results = divider.judge(oscillator, np.concatenate([first, second]), rows)
    assert [row["locked"] for row in results] == [True, False]
    assert divider.unlocked_points(results) == 1
    assert divider.worst_drift(results) == pytest.approx(results[1]["drift_ui"])
    assert divider.worst_drift(list(reversed(results))) == pytest.approx(results[1]["drift_ui"])


def test_judge_fails_on_a_window_shorter_than_the_beat():
    rows = rows_for(1)
    rows[0, 2] = rows[0, 1] + 2 * PERIOD * (divider.BEAT_CYCLES - 2)
    oscillator, divider_edges = locked_train(200)
    with pytest.raises(measure.MeasureError, match="judged over"):
        divider.judge(oscillator, divider_edges, rows)


def test_judge_fails_on_too_few_divider_edges():
    rows = rows_for(1)
    oscillator = np.arange(0, rows[-1, 2] / PERIOD + 2) * PERIOD
    with pytest.raises(measure.MeasureError):
        divider.judge(oscillator, np.array([rows[0, 1] + PERIOD, rows[0, 1] + 9 * PERIOD]), rows)
    sparse = np.arange(rows[0, 1] / PERIOD, rows[0, 2] / PERIOD, 10) * PERIOD
    with pytest.raises(measure.MeasureError, match="too few"):
        divider.judge(oscillator, sparse, rows)


def test_phase_drift_rejects_missing_or_garbled_edges():
    oscillator, divider_edges = locked_train()
    with pytest.raises(measure.MeasureError):
        divider.phase_drift([], divider_edges, 0, 1e-8)
    with pytest.raises(measure.MeasureError):
        divider.phase_drift(oscillator, [], 0, 1e-8)
    with pytest.raises(measure.MeasureError):
        divider.phase_drift(oscillator, np.append(divider_edges, np.nan), 0, 1e-8)
    with pytest.raises(measure.MeasureError):
        divider.phase_drift(oscillator[::-1], divider_edges, 0, 1e-8)
    with pytest.raises(measure.MeasureError):
        divider.phase_drift(oscillator, divider_edges, 1e-8, 0)


def test_read_case_rejects_garbled_lines(tmp_path):
    good = "# written for this test\nwindow 0 1e-9\noscillator 1e-10\ndivider 2e-10\n"
    path = tmp_path / "case.txt"
    path.write_text(good)
    window, oscillator, divider_edges = divider.read_case(path)
    assert window == (0, 1e-9) and oscillator.tolist() == [1e-10] and divider_edges.tolist() == [2e-10]
    for text in (good.replace("window 0 1e-9\n", ""), good + "divider 3e-10 4e-10\n", good + "oscilator 1e-9\n",
                 good + "divider abc\n", good + "window 0 2e-9\n"):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            divider.read_case(path)
    with pytest.raises(measure.MeasureError):
        divider.read_case(tmp_path / "missing.txt")


def test_set_seed_replaces_the_one_seed_line():
    text = "title\n.option seed=1\n.include corner.spice\n"
    assert ".option seed=102\n" in divider.set_seed(text, 102)
    with pytest.raises(spice.SimulationError):
        divider.set_seed("title\n.include corner.spice\n", 5)
    with pytest.raises(spice.SimulationError):
        divider.set_seed(text + ".option seed=3\n", 5)


def test_every_end_and_corner_has_its_own_seed():
    seeds = list(divider.SEEDS.values())
    assert len(seeds) == 6 and len(set(seeds)) == 6
    assert not set(seeds) & set(range(1, 17))


def sweep_table(path, rows, fields=None):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields or divider.SWEEP_FIELDS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
    return path


def tracking_row(seed, tracking, ibias=10.0, end="low", status="ok"):
    row = {"corner": "tt", "end": end, "seed": seed, "part": "tracking", "status": status, "ibias_ua": ibias,
           "ring_bias_n_ua": 1000.0, "ring_bias_p_ua": 1200.0, "cpu_s": 100}
    row.update({name: tracking for name in divider.TRACKING_FIELDS})
    return row


def lock_row(seed, unlocked=0, bands="", end="low", status="ok"):
    return {"corner": "tt", "end": end, "seed": seed, "part": "lock", "status": status, "unlocked_points": unlocked,
            "unlocked_bands": bands, "worst_drift_ui": 0.001, "ibias_ua": 10.0, "ring_bias_n_ua": 1000.0,
            "ring_bias_p_ua": 1200.0, "cpu_s": 2400}


SWEEP_ROWS = [tracking_row("nominal", 0.01), tracking_row("seed1", 0.04, ibias=9.0),
              tracking_row("seed2", -0.02, ibias=11.0), tracking_row("seed3", 0.0, status="failed: no edges"),
              lock_row("seed1", unlocked=3, bands="29 30 31"), lock_row("seed2"), lock_row("nominal")]


def cells(line):
    return [cell.strip() for cell in line.split("|")[1:-1]]


def test_summary_gives_sigma_margin_and_unlocked_counts(tmp_path):
    forward = divider.summary(sweep_table(tmp_path / "forward.csv", SWEEP_ROWS))
    backward = divider.summary(sweep_table(tmp_path / "backward.csv", SWEEP_ROWS[::-1]))
    assert forward == backward
    row = cells(forward.splitlines()[2])
    sigma = 3 * math.sqrt(2)
    assert row[:3] == ["tt", "low", "2"]
    assert row[3] == f"+1.00, {sigma:.2f}"
    assert float(row[6]) == pytest.approx((11 - 1) / sigma, abs=0.05)
    assert float(row[7]) == pytest.approx(100 * math.sqrt(2) / 10, abs=0.01)
    assert row[9:13] == ["2", "1", "3", "0"]
    assert row[13] == "100, 2400"
    assert "seed3 tracking failed: no edges" in forward


def test_margin_is_taken_from_the_nominal_tracking_of_either_sign():
    rows = {("tt", "low", "nominal", "tracking"): tracking_row("nominal", 0.0),
            ("tt", "low", "seed1", "tracking"): tracking_row("seed1", 0.0)}
    for sign in (1, -1):
        for key, value in (("nominal", 0.02), ("seed1", 0.05)):
            rows[("tt", "low", key, "tracking")].update({name: sign * value for name in divider.TRACKING_FIELDS})
        assert cells(divider.seed_table(rows).splitlines()[3])[4] == "6.00"


def test_seed_table_lists_every_seed_and_what_did_not_run(tmp_path):
    text = divider.summary(sweep_table(tmp_path / "table.csv", SWEEP_ROWS))
    seeds = {cells(line)[2]: cells(line) for line in text.splitlines() if line.startswith("| tt | low | ")}
    assert seeds["nominal"][3:9] == ["+1.00, +1.00, +1.00", "10.00", "10.00", "1000, 1200", "0", "none"]
    assert seeds["seed1"][3:9] == ["+4.00, +4.00, +4.00", "7.00", "9.00", "1000, 1200", "3", "29 30 31"]
    assert seeds["seed3"][3:8] == ["failed", "", "", "", "not run"]


def test_tracking_runs_come_before_lock_runs_corner_by_corner():
    tasks = divider.sweep_tasks(["tt", "ss"], 2, ["lock", "tracking"])
    assert len(tasks) == 2 * 2 * 3 * 2
    assert {task[3] for task in tasks[:12]} == {"tracking"}
    assert tasks[0] == ("tt", "low", None, "tracking") and tasks[1] == ("tt", "high", None, "tracking")
    assert tasks[6][0] == "ss" and tasks[12] == ("tt", "low", None, "lock")
    assert divider.sweep_tasks(["ff"], 1, ["lock"], nominal=False) == [("ff", "low", 1, "lock"),
                                                                       ("ff", "high", 1, "lock")]


@pytest.mark.parametrize("corners, parts", [(["xx"], ["lock"]), (["tt"], ["period"])])
def test_sweep_tasks_reject_an_unknown_corner_or_part(corners, parts):
    with pytest.raises(measure.MeasureError):
        divider.sweep_tasks(corners, 1, parts)


def test_finished_runs_are_skipped_and_failed_ones_not(tmp_path):
    table = sweep_table(tmp_path / "table.csv", SWEEP_ROWS)
    done = divider.finished(table)
    assert ("tt", "low", "seed1", "lock") in done and ("tt", "low", "seed3", "tracking") not in done
    assert divider.finished(tmp_path / "absent.csv") == set()


@pytest.mark.parametrize("change", [{"tracking_b15": "0.0x"}, {"ibias_ua": ""}, {"ibias_ua": "nan"},
                                    {"part": "period"}, {"corner": "sf"}, {"seed": "seven"}])
def test_garbled_results_fail(tmp_path, change):
    rows = [dict(SWEEP_ROWS[1], **change)]
    with pytest.raises(measure.MeasureError):
        divider.summary(sweep_table(tmp_path / "table.csv", rows))


def test_results_of_another_layout_or_twice_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        divider.summary(sweep_table(tmp_path / "old.csv", SWEEP_ROWS[:3], fields=divider.SWEEP_FIELDS[:3]))
    with pytest.raises(measure.MeasureError):
        divider.summary(sweep_table(tmp_path / "twice.csv", SWEEP_ROWS + SWEEP_ROWS[:1]))
    with pytest.raises(measure.MeasureError):
        divider.summary(tmp_path / "absent.csv")
