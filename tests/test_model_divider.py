import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402

modulator = model_run.load_model("modulator")

PERIOD = 400e-12
SPACING = np.array([1.0, -2.0, 3.0, 0.0, -4.0, 2.5]) * 1e-12


def parameters(folder, spacing=SPACING):
    path = Path(folder) / "params.txt"
    lines = ["divider 6e9"]
    if spacing is not None:
        lines.append("phase_spacing " + " ".join(f"{value:.4e}" for value in spacing))
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_edges(values, trims=(64,) * 6, spacing=SPACING, period=PERIOD):
    """Output edges by the shared interface. Phase 0 falls at period/2 and every period after. Values set
    after edge k govern the cycle from edge k+1 to edge k+2, the first value also the first two cycles,
    and each edge falls on the selected phase, the running sum of the phase steps modulo six."""
    def delay(phase):
        return phase * period / 6 + spacing[phase] - spacing[0] + 0.5e-12 * (trims[phase] - trims[0])

    index, selected = values[0] // 6 - 1, values[0] % 6
    edges = [period / 2 + index * period + delay(selected)]
    for governing in values[:-1]:
        index += governing // 6 + (selected + governing % 6 >= 6)
        selected = (selected + governing % 6) % 6
        edges.append(period / 2 + index * period + delay(selected))
    return np.array(edges)


@pytest.mark.parametrize("ratio, fraction", [(8, 10923), (9, 21845), (11, 65405)])
def test_divider_edges_follow_the_divide_values(tmp_path, ratio, fraction):
    values = list(modulator.sequence(ratio, fraction, 60))
    edges = model_run.divider_edges(parameters(tmp_path), values, PERIOD, tmp_path)
    assert edges[:len(values)] == pytest.approx(expected_edges(values), abs=1e-15)


def test_divider_periods_of_one_value(tmp_path):
    values = [53] * 12
    edges = model_run.divider_edges(parameters(tmp_path), values, PERIOD, tmp_path)
    periods = np.diff(edges[:12])
    assert periods == pytest.approx((53 / 6) * PERIOD + np.diff(SPACING[np.arange(1, 13) * 5 % 6]), abs=1e-15)


def test_trims_move_their_phase_by_half_picoseconds(tmp_path):
    values = [49] * 8
    trims = [64, 64, 70, 64, 64, 58]
    edges = model_run.divider_edges(parameters(tmp_path), values, PERIOD, tmp_path, trims)
    plain = model_run.divider_edges(parameters(tmp_path), values, PERIOD, tmp_path)
    shift = edges[:8] - plain[:8]
    assert shift == pytest.approx(0.5e-12 * (np.array(trims)[np.arange(1, 9) % 6] - 64), abs=1e-15)


def test_integer_values_need_no_spacing_record(tmp_path):
    edges = model_run.divider_edges(parameters(tmp_path, None), [48] * 6, PERIOD, tmp_path)
    assert np.diff(edges[:6]) == pytest.approx(np.full(5, 8 * PERIOD), abs=1e-15)


def test_a_phase_step_without_spacing_record_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="phase_spacing"):
        model_run.divider_edges(parameters(tmp_path, None), [49] * 6, PERIOD, tmp_path)


@pytest.mark.parametrize("value", [41, 78])
def test_a_value_outside_the_chain_fails(tmp_path, value):
    with pytest.raises(model_run.ModelError, match="only 7 to 12"):
        model_run.divider_edges(parameters(tmp_path), [48, value, 48, 48], PERIOD, tmp_path)
