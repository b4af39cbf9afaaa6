import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import bias_seeds  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_known_spread():
    mean, sigma = bias_seeds.spread([9e-6, 11e-6, 9e-6, 11e-6])
    assert mean == pytest.approx(10e-6, rel=1e-12)
    assert sigma == pytest.approx(10 * math.sqrt(4 / 3), rel=1e-12)


def test_sample_sigma_not_population():
    _, sigma = bias_seeds.spread([1.0, 3.0])
    assert sigma == pytest.approx(100 * math.sqrt(2) / 2, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1e-5], [1e-5, float("nan")], [-1e-5, 0.0], ["x", 1e-5],
                                    [[1e-5, 2e-5]]])
def test_short_or_garbled_input_fails(values):
    with pytest.raises((MeasureError, ValueError)):
        bias_seeds.spread(values)


def seeds_table(reference_low, reference_high):
    """Two seeds with every figure at 100 uA, and the reference at the two given values."""
    table = {}
    for seed, reference in ((1, reference_low), (2, reference_high)):
        values = {name: 100e-6 for name in bias_seeds.FIGURES}
        values["pump_reference"] = reference
        values["pump_up_0"] = 100e-6 * (1 + 0.001 * seed)
        table[seed] = values
    return table


@pytest.mark.parametrize("pair", [(9e-6, 11e-6), (11e-6, 9e-6)])
def test_reference_judged_against_chosen_code_limit(pair):
    rows = {row[0]: row for row in bias_seeds.judge(seeds_table(*pair))}
    name, mean, sigma, limit, inside = rows["pump_reference"]
    assert mean == pytest.approx(10e-6)
    assert sigma == pytest.approx(100 * math.sqrt(2) * 1e-6 / 10e-6, rel=1e-9)
    assert limit == bias_seeds.CHOSEN_LIMIT_PCT
    assert not inside
    assert rows["pump_up_0"][4]


def test_every_code_both_sides_judged():
    names = [row[0] for row in bias_seeds.judge(seeds_table(10e-6, 10e-6))]
    for code in range(16):
        assert f"pump_up_{code}" in names
        assert f"pump_down_{code}" in names


@pytest.mark.parametrize("code, limit", [(0, 3.0), (2, 3.0), (3, 1.4), (7, 1.4), (11, 1.4), (12, 3.0), (15, 3.0)])
def test_code_limits(code, limit):
    assert bias_seeds.limit_of(f"pump_up_{code}") == limit
    assert bias_seeds.limit_of(f"pump_down_{code}") == limit


@pytest.mark.parametrize("spread_pct", [2.0, 1.0])
def test_chosen_code_between_limits(spread_pct):
    # 1.4 % < 2.0 % < 3 %: a chosen code misses where an outer code with the same spread is met
    table = seeds_table(10e-6, 10e-6)
    half = spread_pct / 100 / math.sqrt(2)
    for seed, sign in ((1, -1), (2, 1)):
        table[seed]["pump_down_7"] = 50e-6 * (1 + sign * half)
        table[seed]["pump_down_0"] = 50e-6 * (1 + sign * half)
    rows = {row[0]: row for row in bias_seeds.judge(table)}
    assert rows["pump_down_7"][2] == pytest.approx(spread_pct, rel=1e-9)
    assert rows["pump_down_7"][4] == (spread_pct <= 1.4)
    assert rows["pump_down_0"][4]


def test_own_ratio_removes_the_reference():
    # every code current follows its reference exactly, so the pump's own share is zero
    table = seeds_table(9e-6, 11e-6)
    for seed in table:
        for name in bias_seeds.CODE_FIGURES:
            table[seed][name] = 10 * table[seed]["pump_reference"]
    own = bias_seeds.own_ratios(table)
    assert own["pump_up_7"] == pytest.approx(0, abs=1e-9)
    rows = {row[0]: row for row in bias_seeds.judge(table)}
    assert rows["pump_up_7"][2] == pytest.approx(100 * math.sqrt(2) * 1e-6 / 10e-6, rel=1e-9)


def test_own_ratio_known_spread():
    table = seeds_table(10e-6, 10e-6)
    table[1]["pump_up_5"], table[2]["pump_up_5"] = 99e-6, 101e-6
    own = bias_seeds.own_ratios(table)
    assert own["pump_up_5"] == pytest.approx(100 * math.sqrt(2) * 1e-6 / 100e-6, rel=1e-9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_up_down_known_values(order):
    # seed a gives up 4 % above down, seed b 2 % above, so the mean is +3 % and the sigma 1.414 %
    table = seeds_table(10e-6, 10e-6)
    first, second = order
    table[first]["pump_up_9"], table[first]["pump_down_9"] = 102e-6, 98e-6
    table[second]["pump_up_9"], table[second]["pump_down_9"] = 101e-6, 99e-6
    mean, sigma = bias_seeds.up_down(table)[9]
    assert mean == pytest.approx(3.0, rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(2), rel=1e-9)


def test_up_down_sign():
    table = seeds_table(10e-6, 10e-6)
    for seed in table:
        table[seed]["pump_up_4"], table[seed]["pump_down_4"] = 95e-6, 105e-6
    assert bias_seeds.up_down(table)[4][0] == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("values", [[1e-5], [0.01, float("nan")], [[0.01, 0.02]]])
def test_difference_spread_short_or_garbled_fails(values):
    with pytest.raises((MeasureError, ValueError)):
        bias_seeds.difference_spread(values)


def levels(low_seed, low_code, low):
    return {seed: {f"ibias_level_{code}": low if (seed, code) == (low_seed, low_code) else 0.55 for code in range(16)}
            for seed in (1, 2)}


@pytest.mark.parametrize("seed, code", [(1, 3), (2, 15)])
def test_lowest_level_found(seed, code):
    assert bias_seeds.lowest_level(levels(seed, code, 0.41)) == (0.41, seed, code)


def test_lowest_level_garbled_fails():
    with pytest.raises(MeasureError):
        bias_seeds.lowest_level(levels(1, 0, float("nan")))
    with pytest.raises(KeyError):
        bias_seeds.lowest_level({1: {"ibias_level_0": 0.5}})


def test_missing_figure_fails():
    table = seeds_table(10e-6, 10e-6)
    del table[2]["pump_down_15"]
    with pytest.raises(KeyError):
        bias_seeds.judge(table)


def test_log_with_code_missing_fails():
    names = bias_seeds.FIGURES + bias_seeds.LEVEL_FIGURES
    text = "\n".join(f"{name} = 1e-05" for name in names if name != "pump_down_12")
    with pytest.raises(MeasureError):
        bias_seeds.measure.read_measures(text, names)
