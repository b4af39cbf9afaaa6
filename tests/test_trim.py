import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "hebilock_registers_pkg.sv", ROOT / "rtl" / "hebilock_trim.sv",
           ROOT / "tests" / "logic" / "tb_trim.sv"]


@pytest.fixture(scope="module")
def trim_bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    output = tmp_path_factory.mktemp("trim") / "tb_trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in SOURCES], check=True)
    return output


# the trim constant 34.0, with 8 fractional bits
CONSTANT = 8704


def trim(bench, low, high, modulus, curvature):
    result = subprocess.run(["vvp", "-n", str(bench), f"+low={low}", f"+high={high}", f"+modulus={modulus}",
                             f"+curvature={curvature}", f"+constant={CONSTANT}"], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or "FATAL" in result.stdout or set(figures) != {"divisor", "code", "cycles"}:
        raise AssertionError(result.stdout + result.stderr)
    return {name: int(value) for name, value in figures.items()}


# At M = 12 the lock target is 512*M = 6144 counts of low plus high. Low 2896 and high 3072 put it one
# half tap step above v_mid (x = +1, delta 176), low 3072 and high 3248 one below (x = -1). A curvature
# of 64 (0.25) moves the gain count by a quarter, more than a table step, so that each wrong rule picks
# another code: 176 counts give code 5, 220 code 4, 132 code 7, 264 code 3 and 88 code 10. The divisor
# is in quarter counts.
@pytest.mark.parametrize("low, high, curvature, counts, code", [
    (2896, 3072, 0, 176, 5),
    (2896, 3072, 64, 220, 4),
    (3072, 3248, 64, 132, 7),
    (2896, 3072, 128, 264, 3),
    (3072, 3248, 128, 88, 10),
])
def test_gain_count_moves_to_the_lock_point(trim_bench, low, high, curvature, counts, code):
    result = trim(trim_bench, low, high, 12, curvature)
    assert result["divisor"] == 4 * counts
    assert result["code"] == code


def test_lock_point_at_mid_needs_no_correction(trim_bench):
    assert trim(trim_bench, 2984, 3160, 12, 64)["divisor"] == 4 * 176


def test_reset_curvature_rounds_its_correction(trim_bench):
    # 176 * 20 / 256 = 13.75 counts, 55 quarters; 170 * 20 / 256 = 13.28 counts, rounded to 53 quarters
    assert trim(trim_bench, 2896, 3072, 12, 20)["divisor"] == 4 * 176 + 55
    assert trim(trim_bench, 2902, 3072, 12, 20)["divisor"] == 4 * 170 + 53


def test_divisor_is_held_above_zero(trim_bench):
    result = trim(trim_bench, 4000, 4100, 12, 255)
    assert result["divisor"] == 1
    assert result["code"] == 15


def test_result_is_ready_within_the_last_mid_step(trim_bench):
    assert trim(trim_bench, 2896, 3072, 12, 20)["cycles"] <= 44


def test_missing_argument_fails(trim_bench):
    result = subprocess.run(["vvp", "-n", str(trim_bench), "+low=2896", "+high=3072", "+modulus=12",
                             f"+constant={CONSTANT}"], capture_output=True, text=True)
    assert "needs +low" in result.stdout


def python_trim():
    spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the mirror that the transistor loop bench takes its code from, against the logic itself, with the
# lock point on either side of the taps' middle and at both ends of the table
@pytest.mark.parametrize("low, high, modulus, curvature", [
    (2896, 3072, 12, 20),
    (2902, 3072, 12, 20),
    (3072, 3248, 12, 64),
    (2946, 3122, 12, 20),
    (2967, 3117, 12, 25),
    (1950, 2110, 8, 13),
    (2600, 2624, 10, 255),
    (2500, 2980, 11, 0),
])
def test_python_mirror_picks_the_logic_code(trim_bench, low, high, modulus, curvature):
    model = python_trim()
    table = model.registers.load(model.registers.SOURCE.read_text())
    resets = {register["name"]: register["resets"] for register in table["register"]}
    code, quotient = model.logic_trim_code(low, high, modulus, CONSTANT, curvature, resets["pump_table"])
    assert trim(trim_bench, low, high, modulus, curvature)["code"] == code
