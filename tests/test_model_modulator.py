import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location("modulator_copy", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


modulator = load(ROOT / "model" / "modulator.py")

FRACTIONS = [1, 131, 10923, 10922, 21845, 32767, 32768, 43691, 54613, 65535]


def third_sum_residue(module, fraction_sixths, cycles):
    """cumsum^3 of the input over 2^16 less cumsum^3 of c, which is acc3 / 2^16 and lies in [0, 1)."""
    corrections = module.corrections(fraction_sixths, cycles)
    inputs = np.full(cycles, fraction_sixths, dtype=np.int64)
    inputs[0] += 1
    triple_input = np.cumsum(np.cumsum(np.cumsum(inputs)))
    triple_output = np.cumsum(np.cumsum(np.cumsum(corrections)))
    return triple_input - (triple_output << modulator.WIDTH)


@pytest.mark.parametrize("fraction", FRACTIONS)
def test_mean_meets_the_programmed_ratio_within_the_residue(fraction):
    cycles = 65536
    values = modulator.sequence(9, fraction, cycles)
    ideal = 6 * (9 + fraction / 65536)
    assert abs(values.sum() - cycles * ideal) <= 3
    assert abs(values.mean() - ideal) < 1e-4


def test_integer_and_half_settings_give_constant_values():
    assert np.all(modulator.sequence(8, 0, 100) == 48)
    assert np.all(modulator.sequence(12, 0, 100) == 72)
    assert np.all(modulator.sequence(10, 32768, 100) == 63)


def test_first_values_of_a_small_fraction():
    # 6 * 10923 = 65538, so one whole sixth and a fraction of 2 / 65536
    values = modulator.sequence(8, 10923, 5)
    assert list(values) == [49, 49, 49, 49, 49]
    value, step = modulator.divider_inputs([42, 47, 48, 53, 72])
    assert list(value) == [7, 7, 8, 8, 12]
    assert list(step) == [0, 5, 0, 5, 0]


@pytest.mark.parametrize("fraction", FRACTIONS)
def test_correction_stays_within_its_range(fraction):
    k = 6 * fraction
    corrections = modulator.corrections(k & modulator.MASK, 20000)
    assert corrections.min() >= -3 and corrections.max() <= 4


def test_correction_reaches_both_ends_of_its_range():
    corrections = np.concatenate([modulator.corrections(f, 20000) for f in (20011, 32771, 45007)])
    assert corrections.min() == -3 and corrections.max() == 4


@pytest.mark.parametrize("fraction_sixths", [3, 786, 20011, 65534])
def test_every_carry_is_counted(fraction_sixths):
    residue = third_sum_residue(modulator, fraction_sixths, 4096)
    assert residue.min() >= 0 and residue.max() < 1 << modulator.WIDTH


def test_phase_error_spread_of_the_architecture():
    values = modulator.sequence(8, 131, 100000)
    error = modulator.phase_error(values, 8, 131)
    assert 0.65 < error.std() < 0.77
    assert -2.5 < error.min() < -1.5 and 1.5 < error.max() < 2.5
    assert abs(np.mean(np.exp(2j * np.pi * error / 6))) == pytest.approx(0.75, abs=0.02)


def test_planted_dropped_carry_is_seen(tmp_path):
    patch = (ROOT / "tests" / "faults" / "modulator_third_carry_dropped.patch").read_text()
    assert "deliberate test bug" in patch.splitlines()[0].lower()
    (tmp_path / "model").mkdir()
    shutil.copy(ROOT / "model" / "modulator.py", tmp_path / "model" / "modulator.py")
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=tmp_path, check=True)
    broken = load(tmp_path / "model" / "modulator.py")
    residue = third_sum_residue(broken, 20011, 4096)
    assert residue.min() < 0 or residue.max() >= 1 << modulator.WIDTH


@pytest.mark.parametrize("ratio, fraction", [(6, 0), (12, 1), (13, 0), (8, 65536), (8, -1), (8.0, 3), (8, "3")])
def test_settings_outside_the_plan_are_refused(ratio, fraction):
    with pytest.raises(modulator.ModulatorError):
        modulator.sequence(ratio, fraction, 10)


def test_bad_counts_and_fractions_are_refused():
    with pytest.raises(modulator.ModulatorError):
        modulator.corrections(1 << 16, 10)
    with pytest.raises(modulator.ModulatorError):
        modulator.corrections(5, 0)
