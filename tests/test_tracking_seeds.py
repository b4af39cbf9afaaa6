import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import tracking_seeds  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_known_spread():
    mean, sigma, low, high = tracking_seeds.spread([0.01, -0.01, 0.01, -0.01])
    assert mean == pytest.approx(0.0, abs=1e-15)
    assert sigma == pytest.approx(0.01 * math.sqrt(4 / 3), rel=1e-12)
    assert (low, high) == (-0.01, 0.01)


def test_sample_sigma_not_population():
    _, sigma, _, _ = tracking_seeds.spread([0.0, 0.02])
    assert sigma == pytest.approx(0.02 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("values", [[0.03, -0.05, 0.01], [0.01, -0.05, 0.03]])
def test_extremes_in_either_order(values):
    _, _, low, high = tracking_seeds.spread(values)
    assert (low, high) == (-0.05, 0.03)


@pytest.mark.parametrize("values", [[], [0.01], [0.01, float("nan")], ["x", 0.01], [[0.01, 0.02]]])
def test_short_or_garbled_input_fails(values):
    with pytest.raises(MeasureError):
        tracking_seeds.spread(values)
