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
def test_reference_judged_against_pump_limit(pair):
    rows = {row[0]: row for row in bias_seeds.judge(seeds_table(*pair))}
    name, mean, sigma, limit, inside = rows["pump_reference"]
    assert mean == pytest.approx(10e-6)
    assert sigma == pytest.approx(100 * math.sqrt(2) * 1e-6 / 10e-6, rel=1e-9)
    assert limit == bias_seeds.PUMP_LIMIT_PCT
    assert not inside
    assert rows["pump_up_0"][4]


def test_missing_figure_fails():
    table = seeds_table(10e-6, 10e-6)
    del table[2]["pump_down_15"]
    with pytest.raises(KeyError):
        bias_seeds.judge(table)
