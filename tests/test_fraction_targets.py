import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "hebilock_registers_pkg.sv"
TABLE = tomllib.loads((ROOT / "rtl" / "registers.toml").read_text())
PUMP_TABLE = next(register for register in TABLE["register"] if register["name"] == "pump_table")["field"][0]["reset"]

# the trim constant 34.0, with 8 fractional bits
CONSTANT = 8704


def build(folder, top, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    output = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in sources],
                   check=True, capture_output=True)
    return output


@pytest.fixture(scope="module")
def targets(tmp_path_factory):
    return build(tmp_path_factory.mktemp("targets"), "tb_targets",
                 [PACKAGE, ROOT / "rtl" / "hebilock_sequencer.sv", ROOT / "tests" / "logic" / "tb_targets.sv"])


@pytest.fixture(scope="module")
def trim(tmp_path_factory):
    return build(tmp_path_factory.mktemp("trim"), "tb_trim",
                 [PACKAGE, ROOT / "rtl" / "hebilock_trim.sv", ROOT / "tests" / "logic" / "tb_trim.sv"])


def run(bench, pattern, arguments):
    result = subprocess.run(["vvp", "-n", str(bench)] + [f"+{key}={value}" for key, value in arguments.items()],
                            capture_output=True, text=True)
    figures = dict(re.findall(pattern, result.stdout, re.MULTILINE))
    if result.returncode != 0 or "FATAL" in result.stdout or not figures:
        raise AssertionError(result.stdout + result.stderr)
    return {name: int(value) for name, value in figures.items()}


def calibrate(bench, fraction, search, low, high):
    line = run(bench, r"^(band) (\d+)", {"ratio": 0, "fraction": fraction, "search": search, "low": low,
                                          "high": high})
    text = subprocess.run(["vvp", "-n", str(bench), "+ratio=0", f"+fraction={fraction}", f"+search={search}",
                           f"+low={low}", f"+high={high}"], capture_output=True, text=True).stdout
    flags = dict(re.findall(r"(\w+) (\d+)", text.splitlines()[0]))
    return line["band"], int(flags["out_of_reach"]), int(flags["trials"])


# At M = 8 and F = 12345 the search target 16*N is 131.014 counts: 131 misses it and 132 reaches it,
# where 16*M alone would pass both.
def test_band_search_takes_the_fractional_target(targets):
    assert calibrate(targets, 12345, 131, 2000, 2064)[:1] == (1,)
    assert calibrate(targets, 12345, 132, 2000, 2064)[:1] == (31,)
    assert calibrate(targets, 12345, 132, 2000, 2064)[2] == 5


# The gain target 1024*N is 8384.89 quarter counts. The high count extrapolated to 0.70*VDD,
# 4*high + 3*delta, gives 8380 and 8387 quarters, and the low one, 4*low - 3*delta, 8388 and 8384.
@pytest.mark.parametrize("low, high, flagged", [(1990, 2050, 1), (1990, 2051, 0), (2127, 2167, 1),
                                                (2126, 2166, 0)])
def test_gain_target_takes_the_fractional_ratio(targets, low, high, flagged):
    assert calibrate(targets, 12345, 132, low, high)[1] == flagged


def trim_reference(low, high, modulus, fraction, curvature, constant=CONSTANT):
    """The divisor in quarter counts and the code, in the trim's fixed point with N = {M, F}."""
    ratio = modulus << 16 | fraction
    delta = high - low
    offset = ratio - ((low + high) << 7)
    quarters = 4 * delta + ((offset * curvature + 4096) >> 13)
    divisor = min(max(quarters, 1), (1 << 17) - 1)
    quotient = ((constant * ratio) >> 10) // divisor
    errors = [abs(entry - quotient) for entry in PUMP_TABLE]
    return divisor, errors.index(min(errors))


def test_trim_reference_matches_the_integer_rule():
    # with F = 0 the offset and the product are those of the integer trim, (512*M - low - high)*k
    # rounded at 64 and c*M shifted by 6
    low, high, curvature = 2896, 3072, 64
    quarters = 4 * (high - low) + (((512 * 12 - low - high) * curvature + 32) >> 6)
    assert trim_reference(low, high, 12, 0, curvature)[0] == quarters


@pytest.mark.parametrize("low, high, modulus, fraction, curvature", [
    (1900, 2100, 8, 0, 20),
    (1900, 2100, 8, 30000, 20),
    (1900, 2100, 8, 60000, 20),
    (2000, 2160, 8, 45000, 64),
    (2500, 2800, 10, 65535, 128),
    (2896, 3072, 11, 32768, 0),
])
def test_trim_takes_the_fractional_ratio(trim, low, high, modulus, fraction, curvature):
    result = run(trim, r"^(\w+) = (\d+)$", {"low": low, "high": high, "modulus": modulus, "fraction": fraction,
                                             "curvature": curvature, "constant": CONSTANT})
    assert (result["divisor"], result["code"]) == trim_reference(low, high, modulus, fraction, curvature)


def test_fraction_moves_the_trim_code():
    # a wrong or dropped F in the product or the offset would show as the integer code
    assert trim_reference(1900, 2100, 8, 60000, 20)[1] != trim_reference(1900, 2100, 8, 0, 20)[1]
    assert trim_reference(2000, 2160, 8, 45000, 64)[0] != trim_reference(2000, 2160, 8, 0, 64)[0]
