import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402
import registers  # noqa: E402

SOURCE = (ROOT / "tests" / "cases" / "registers_small.toml").read_text()


def base_set(step=0.1e9):
    lines = ["corner tt", "vdd 0.7", "f_ref 250e6"]
    lines += [f"band {k} {7e9 - step * k:.6e} {7.5e9 - step * k:.6e} {8e9 - step * k:.6e}" for k in range(32)]
    lines += ["ilfd -0.01 -0.15 0.03"]
    return "\n".join(lines) + "\n"


def band_values(text):
    return logic_bench.bands(logic_bench.records(text))


# register package

def test_committed_package_is_generated_from_the_source():
    assert subprocess.run([sys.executable, str(ROOT / "scripts" / "registers.py"), "--check"]).returncode == 0


def test_package_places_fields_and_resets():
    text = registers.package(registers.load(SOURCE))
    assert "localparam logic [5:0] MODE_ADDRESS = 6'h04;" in text
    assert "localparam logic [15:0] MODE_RESET = 16'h0014;" in text
    assert "localparam int MODE_ON_LSB = 4;" in text
    assert "localparam logic [5:0] TABLE_ADDRESS = 6'h10;" in text
    assert "localparam logic [31:0] TABLE_RESET = {16'h2000, 16'h1000};" in text


@pytest.mark.parametrize("change, message", [
    (("lsb = 4\nwidth = 1", "lsb = 2\nwidth = 1"), "overlaps another field"),
    (("address = 0x10", "address = 0x04"), "overlaps mode"),
    (("reset = 4\n", "reset = 8\n"), "does not fit"),
    (("address = 0x04", "address = 0x05"), "not aligned"),
    (("access = \"rw\"\nreset = 1", "access = \"rx\"\nreset = 1"), "unknown access"),
    (("reset = [4096, 8192]", "reset = [4096]"), "reset values"),
    (("address_width = 6", ""), "no address_width"),
    (("[[register.field]]\nname = \"on\"", "[[register.field]\nname = \"on\""), "unreadable"),
])
def test_bad_source_is_refused(change, message):
    old, new = change
    assert old in SOURCE
    with pytest.raises(registers.RegisterError, match=message):
        registers.load(SOURCE.replace(old, new))


# parsing of the simulator's output

def test_verdict_reads_pass_and_fail():
    assert logic_bench.verdict("cold_tt_ratio4", "result x\nPASS cold_tt_ratio4\n") == (True, "PASS cold_tt_ratio4")
    passed, line = logic_bench.verdict("unreachable", "FAIL unreachable; lock claimed\n")
    assert not passed and "lock claimed" in line


def test_verdict_of_another_case_is_not_taken():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.verdict("cold_tt_ratio1", "PASS cold_tt_ratio10\n")


@pytest.mark.parametrize("output", ["", "PASS cold\nFAIL cold; late\n", "pass cold\n"])
def test_missing_or_double_verdict_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.verdict("cold", output)


@pytest.mark.parametrize("output, flagged", [
    ("calibration_failure_flag 1 locked 0 ratio 4", 1),
    ("calibration_failure_flag 1 locked 1 ratio 4", 0),
    ("calibration_failure_flag 0 locked 0 ratio 4", 0),
])
def test_failure_flag_needs_flag_and_no_lock(output, flagged):
    assert logic_bench.failure_flagged(output) == flagged


def test_missing_failure_flag_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.failure_flagged("PASS unreachable\n")


# divide values against the reference modulator

def reference():
    return logic_bench.reference_modulator()


def divide_line(name, ratio, fraction, values):
    return f"divide_values {name} {ratio} {fraction} {len(values)} " + " ".join(map(str, values))


def sequence(ratio, fraction, count):
    return [int(value) for value in reference().sequence(ratio, fraction, count)]


def test_divide_values_from_a_restart_match():
    values = [72, 72, 72] + sequence(10, 16182, 300)
    records = logic_bench.divide_records("frac", divide_line("frac", 10, 16182, values) + "\nPASS frac\n")
    assert records == [(10, 16182, values)]
    assert logic_bench.modulator_mismatch(*records[0], reference()) is None


def test_dropped_carry_is_a_mismatch():
    values = sequence(8, 131, 300)
    changed = next(k for k in range(20, 300) if values[k] != values[k - 1])
    values[changed] -= 1
    assert "differ from the reference" in logic_bench.modulator_mismatch(8, 131, values, reference())


def test_another_fraction_is_a_mismatch():
    assert logic_bench.modulator_mismatch(10, 16183, sequence(10, 16182, 300), reference()) is not None


def test_too_few_divide_values_fail():
    assert "only 50" in logic_bench.modulator_mismatch(10, 16182, sequence(10, 16182, 50), reference())


@pytest.mark.parametrize("line", ["divide_values frac 10 16182 3 61 62",
                                  "divide_values frac 10 16182 2 61 x",
                                  "divide_values frac 10"])
def test_garbled_divide_values_fail(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.divide_records("frac", line + "\n")


def test_fractional_case_without_divide_values_fails():
    case = logic_bench.Case("frac", "model_params_spacing_tt.txt", "cold", 2, fraction=16182)
    with pytest.raises(logic_bench.BenchError, match="0 divide_values lines"):
        logic_bench.case_outcome(case, "PASS frac\n", reference())


def test_fractional_case_with_wrong_values_fails():
    case = logic_bench.Case("frac", "model_params_spacing_tt.txt", "cold", 2, fraction=16182)
    output = divide_line("frac", 10, 16182, sequence(10, 16181, 300)) + "\nPASS frac\n"
    passed, line = logic_bench.case_outcome(case, output, reference())
    assert not passed and line.startswith("FAIL frac; divide values")


def test_missing_reference_modulator_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="no reference modulator"):
        logic_bench.reference_modulator(tmp_path / "modulator.py")


def test_phase_trims_read():
    output = "phase_trims trim 62 55 65 87 57 63 before_ps 5.496 after_ps 0.703\nPASS trim\n"
    assert logic_bench.phase_trims("trim", output) == ([62, 55, 65, 87, 57, 63], 5.496, 0.703)


@pytest.mark.parametrize("output", ["PASS trim\n",
                                    "phase_trims trim 62 55 65 87 57 before_ps 5.496 after_ps 0.703\n",
                                    "phase_trims trim 62 55 65 87 57 63 before_ps 5.496 after_ps nan\n"])
def test_missing_or_garbled_phase_trims_fail(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.phase_trims("trim", output)


def test_unknown_outputs_read():
    assert logic_bench.unknown_outputs("unknown output icp\nreset_unknown_outputs 3\n") == 3


@pytest.mark.parametrize("output", ["", "reset_unknown_outputs x\n", "reset_unknown_outputs\n"])
def test_unknown_outputs_missing_or_garbled_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.unknown_outputs(output)


# parameter sets changed from the corner sets

def test_committed_changed_sets_follow_their_bases():
    for name in logic_bench.DERIVED:
        assert (ROOT / "tests" / "cases" / name).read_text() == logic_bench.derived_text(name), name


def test_scaling_multiplies_every_band():
    lines, how = logic_bench.derive("model_params_unreachable.txt", base_set())
    scaled = band_values("\n".join(lines))
    base = band_values(base_set())
    assert "0.6" in how
    assert scaled[0] == pytest.approx([0.6 * f for f in base[0]], rel=1e-6)
    assert scaled[31] == pytest.approx([0.6 * f for f in base[31]], rel=1e-6)


def test_shift_moves_each_band_by_one_code():
    lines, _ = logic_bench.derive("model_params_band_shift.txt", base_set())
    shifted = band_values("\n".join(lines))
    base = band_values(base_set())
    assert shifted[0] == pytest.approx(base[1], rel=1e-6)
    assert shifted[30] == pytest.approx(base[31], rel=1e-6)
    assert shifted[31][1] == pytest.approx(base[31][1] ** 2 / base[30][1], rel=1e-6)


def test_end_cases_place_the_target_on_the_right_side():
    between = band_values("\n".join(logic_bench.derive("model_params_band0_between.txt", base_set())[0]))
    beyond = band_values("\n".join(logic_bench.derive("model_params_band0_beyond.txt", base_set())[0]))
    assert between[0][1] < 6.0e9 < between[0][2]
    assert beyond[0][2] == pytest.approx(5.85e9, rel=1e-6)
    between = band_values("\n".join(logic_bench.derive("model_params_band31_between.txt", base_set())[0]))
    beyond = band_values("\n".join(logic_bench.derive("model_params_band31_beyond.txt", base_set())[0]))
    assert between[31][0] < 4.0e9 < between[31][1]
    assert beyond[31][0] == pytest.approx(4.15e9, rel=1e-6)


def test_ilfd_case_puts_the_input_outside_the_range():
    lines, _ = logic_bench.derive("model_params_ilfd_outside.txt", base_set())
    offset, low, high = (float(value) for value in next(line for line in lines if line.startswith("ilfd")).split()[1:])
    detuning = 1 / (1 + offset) - 1
    assert not low <= detuning <= high


def test_base_without_every_band_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.derive("model_params_unreachable.txt", base_set().replace("band 7 ", "bend 7 "))


# runs of the bench itself, on the stand-in core, which takes about a second a case

def bench(*arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py"), *arguments],
                          capture_output=True, text=True, env=env)


def test_clean_logic_passes_a_cold_start(tmp_path):
    result = bench("--standin", "--skip-bringup", "--case", "cold_tt_ratio4",
                   env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout
    assert "reset_unknown_outputs = 0" in result.stdout


def test_planted_band_search_fault_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = (ROOT / "tests" / "faults" / "band_search_farther.patch").read_text()
    assert "deliberate test bug" in patch.splitlines()[0]
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=copy, check=True)
    result = bench("--standin", "--skip-bringup", "--rtl", str(copy / "rtl"), "--case", "cold_tt_ratio4",
                   env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode == 0, result.stderr
    assert "failures = 1" in result.stdout


def fractional_case():
    return next(case for case in logic_bench.CASE_LIST if case.name == "fractional_ordinary")


def test_clean_logic_passes_a_fractional_cold_start(tmp_path):
    assert logic_bench.run(tmp_path, ROOT / "rtl", [fractional_case()], standin=True)[0] == 0


def test_planted_modulator_carry_fault_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = (ROOT / "tests" / "faults" / "modulator_carry.patch").read_text()
    assert "deliberate test bug" in patch.splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=copy, check=True)
    assert logic_bench.run(tmp_path / "run", copy / "rtl", [fractional_case()], standin=True)[0] == 1


def test_manual_codes_skip_search_and_trim(tmp_path):
    case = logic_bench.Case("manual_tt_ratio4", "model_params_tt.txt", "manual", 4)
    assert logic_bench.run(tmp_path, ROOT / "rtl", [case], standin=True)[0] == 0


def test_reset_check_counts_unknown_outputs(tmp_path):
    rtl = [ROOT / "rtl" / "hebilock_registers_pkg.sv", ROOT / "tests" / "cases" / "reset_unknown_ctrl.sv"]
    assert logic_bench.reset_check(rtl, tmp_path) == 2


def test_garbled_parameter_file_stops_the_bench(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(base_set().replace("vdd 0.7", "vdd 0,7 V"))
    case = logic_bench.Case("cold_tt_ratio4", str(garbled), "cold", 4)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(tmp_path, ROOT / "rtl", [case], standin=True)


def test_missing_simulator_fails(tmp_path):
    (tmp_path / "python3").symlink_to(sys.executable)
    result = bench("--standin", "--case", "cold_tt_ratio4",
                   env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
