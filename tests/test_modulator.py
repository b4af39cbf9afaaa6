import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
import modulator_reference  # noqa: E402

SOURCES = [ROOT / "rtl" / "hebilock_modulator.sv", ROOT / "tests" / "logic" / "tb_modulator.sv"]
PATCH = ROOT / "tests" / "faults" / "modulator_carry.patch"


def build(folder, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    output = folder / "tb_modulator.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in sources], check=True)
    return output


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("modulator"), SOURCES)


@pytest.fixture(scope="module")
def faulty_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("modulator_fault")
    copy = folder / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(SOURCES[0], copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    return build(folder, [copy / "rtl" / "hebilock_modulator.sv", SOURCES[1]])


def run(bench, modulus, fraction, cycles):
    """The integer-mode output and the (value, phase_step, error, out_of_range) of each step."""
    result = subprocess.run(["vvp", "-n", str(bench), f"+modulus={modulus}", f"+fraction={fraction}",
                             f"+cycles={cycles}"], capture_output=True, text=True)
    steps = [tuple(int(field) for field in match)
             for match in re.findall(r"^step (\d+) (\d+) (-?\d+) (\d)$", result.stdout, re.MULTILINE)]
    integer = re.findall(r"^integer (\d+) (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or "FATAL" in result.stdout or len(steps) != cycles or len(integer) != 1:
        raise AssertionError(result.stdout + result.stderr)
    return tuple(int(field) for field in integer[0]), steps


@pytest.mark.parametrize("modulus, fraction, values", modulator_reference.read())
def test_divide_values_match_the_reference(bench, modulus, fraction, values):
    integer, steps = run(bench, modulus, fraction, len(values))
    assert integer == (modulus, 0)
    for index, (value, (whole, sixths, _, flagged)) in enumerate(zip(values, steps)):
        held, clamped = modulator_reference.clamp(value)
        assert (whole, sixths, flagged) == (held // 6, held % 6, int(clamped)), f"step {index}"


def test_reference_gives_the_mean_ratio():
    values = modulator_reference.sequence(10, 10923, 65536)
    assert abs(sum(values) / len(values) - 6 * (10 + 10923 / 65536)) < 1e-3


def test_reference_refuses_a_ratio_out_of_range():
    with pytest.raises(ValueError):
        modulator_reference.sequence(13, 0, 10)


def test_garbled_vectors_fail(tmp_path):
    garbled = tmp_path / "vectors.txt"
    garbled.write_text("8 1 48 4x8\n")
    with pytest.raises(ValueError):
        modulator_reference.read(garbled)
    garbled.write_text("# nothing\n")
    with pytest.raises(ValueError):
        modulator_reference.read(garbled)


def test_vectors_are_generated_from_the_reference():
    assert modulator_reference.VECTORS.read_text() == modulator_reference.text()


def test_known_error_follows_the_running_sum(bench):
    # The running sum of D minus the ideal 6*(M + F/65536) a step equals minus the error output up to
    # a constant, in units of 2^-16 sixth.
    _, steps = run(bench, 9, 12345, 400)
    ideal = 6 * 12345
    drift = []
    running = 0
    for whole, sixths, error, _ in steps:
        running += (6 * whole + sixths - 6 * 9) * 65536 - ideal
        drift.append(running + error)
    assert max(drift[4:]) == min(drift[4:])
    assert max(-error for *_, error, _ in steps) > 65536


def test_dropped_carry_moves_the_mean(faulty_bench):
    # with c3's contribution gone the mean divide value misses 6*(M + F/65536) by far more than
    # the reference's boundary term
    _, steps = run(faulty_bench, 10, 12345, 4000)
    mean = sum(6 * whole + sixths for whole, sixths, _, _ in steps) / len(steps)
    assert abs(mean - 6 * (10 + 12345 / 65536)) > 0.05
