import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "hebilock_registers_pkg.sv", ROOT / "rtl" / "hebilock_modulator.sv",
           ROOT / "rtl" / "hebilock_phase_calibration.sv", ROOT / "tests" / "logic" / "tb_phase_calibration.sv"]

# The spacing errors are the design figure of the architecture, six draws of 7.5 ps sigma under each of
# sixteen fixed seeds, until the divider benches measure them. The detector noise of 1 ps rms and the
# loop's tracking gain of 0.05 a cycle are assumptions of this bench.
SPACING_SIGMA = 7.5
SEEDS = range(1, 17)
NOISE = 1.0
GAIN = 0.2
CYCLES = 50_000
EVERY = 1_000
LIMIT = 1.0

# (M, F, a sixth of the ILFD period in ps) at 4.09 and 5.92 GHz
RATIOS = [(8, 12345, 1e12 / (6 * 250e6 * (8 + 12345 / 65536))),
          (11, 54321, 1e12 / (6 * 250e6 * (11 + 54321 / 65536)))]


def spacing(seed):
    return np.random.default_rng(seed).normal(0.0, SPACING_SIGMA, 6)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("phase_calibration"))


def build(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    output = folder / "tb_phase_calibration.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in SOURCES], check=True)
    return output


def run(bench, modulus, fraction, sixth, errors, seed, enable=1, cycles=CYCLES):
    """The residual spacing sigma (ps) at every check and the trims at the last."""
    arguments = [f"+modulus={modulus}", f"+fraction={fraction}", f"+cycles={cycles}", f"+seed={seed}",
                 f"+sixth={sixth}", f"+noise={NOISE}", f"+gain={GAIN}", f"+every={EVERY}", f"+enable={enable}"]
    arguments += [f"+spacing{a}={value}" for a, value in enumerate(errors)]
    result = subprocess.run(["vvp", "-n", str(bench)] + arguments, capture_output=True, text=True)
    checks = re.findall(r"^check (\d+) ([\d.]+)((?: \d+){6})$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or "FATAL" in result.stdout or len(checks) != cycles // EVERY:
        raise AssertionError(result.stdout + result.stderr)
    residuals = np.array([float(residual) for _, residual, _ in checks])
    return residuals, [int(code) for code in checks[-1][2].split()]


def settling(residuals):
    """Cycles from the start of the calibration to the first check after which every check is within
    the limit, or None."""
    above = np.nonzero(residuals > LIMIT)[0]
    if len(above) and above[-1] == len(residuals) - 1:
        return None
    return EVERY * (above[-1] + 2 if len(above) else 1)


def test_settling_finds_the_last_crossing():
    assert settling(np.array([3.0, 0.9, 1.2, 0.8, 0.5])) == 4 * EVERY
    assert settling(np.array([0.5, 0.6])) == EVERY
    assert settling(np.array([0.5, 1.6])) is None


def test_disabled_calibration_leaves_the_spacing(bench):
    # Known answer: with the calibration off the trims stay at 64 and the residual is the population
    # sigma of the spacing errors themselves, which a wrong trim weight or sign would change.
    errors = np.array([4.0, -4.0, 4.0, -4.0, 10.0, -10.0])
    residuals, trims = run(bench, 8, 12345, RATIOS[0][2], errors, 1, enable=0, cycles=2 * EVERY)
    assert trims == [64] * 6
    assert residuals == pytest.approx(np.std(errors), abs=1e-3)


def test_missing_argument_fails(bench):
    result = subprocess.run(["vvp", "-n", str(bench), "+modulus=8"], capture_output=True, text=True)
    assert "needs" in result.stdout


@pytest.mark.parametrize("modulus, fraction, sixth", RATIOS)
def test_calibration_settles_within_200_us(bench, modulus, fraction, sixth):
    for seed in SEEDS:
        residuals, trims = run(bench, modulus, fraction, sixth, spacing(seed), seed)
        settled = settling(residuals)
        assert settled is not None and settled <= CYCLES, f"seed {seed}: {residuals[-5:]}"
        assert np.sqrt(np.mean(residuals[-10:] ** 2)) <= LIMIT, f"seed {seed}"
        assert all(0 < code < 127 for code in trims), f"seed {seed}: {trims}"


def main():
    """The settling time and residual of every seed at both ratios, for doc/logic.md."""
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        bench = build(Path(folder))
        for modulus, fraction, sixth in RATIOS:
            for seed in SEEDS:
                errors = spacing(seed)
                residuals, trims = run(bench, modulus, fraction, sixth, errors, seed)
                settled = settling(residuals)
                print(f"M {modulus} F {fraction} seed {seed} start {np.std(errors):.2f} ps "
                      f"settled {settled / 250:.0f} us rms_last_10 {np.sqrt(np.mean(residuals[-10:] ** 2)):.2f} ps "
                      f"worst_last_10 {residuals[-10:].max():.2f} ps trims {trims}"
                      if settled else f"M {modulus} F {fraction} seed {seed} not settled")


if __name__ == "__main__":
    sys.exit(main())
