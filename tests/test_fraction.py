import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "tb_fraction.sv"

# spacing errors of the six phases for the whole-chain calibration case, ps
SPACING = [6.1, -9.0, 3.2, -11.8, 5.4, 1.1]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    sources = [RTL / "hebilock_registers_pkg.sv"] + sorted(set(RTL.glob("*.sv")) - {RTL / "hebilock_registers_pkg.sv"})
    output = tmp_path_factory.mktemp("fraction") / "tb_fraction.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_fraction", "-o", str(output)] + [str(path) for path in sources]
                   + [str(BENCH)], check=True, capture_output=True)
    return output


def run(bench, case, *arguments):
    result = subprocess.run(["vvp", "-n", str(bench), f"+case={case}", *arguments], capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0 or "FATAL" in result.stdout or "fdiv_edges" not in result.stdout:
        raise AssertionError(result.stdout + result.stderr)
    return result.stdout


def report(text, label):
    """The fields of one status line of the bench."""
    match = re.search(rf"^{label} (.*)$", text, re.MULTILINE)
    if not match:
        raise AssertionError(f"no {label} line in\n{text}")
    return {key: float(value) for key, value in re.findall(r"(\w+) ([\d.]+)", match.group(1))}


def figure(text, name):
    match = re.search(rf"^{name} ([\w.]+)", text, re.MULTILINE)
    if not match:
        raise AssertionError(f"no {name} in\n{text}")
    return match.group(1)


def test_report_parsing_fails_on_a_missing_line():
    with pytest.raises(AssertionError):
        report("fractional_lock locked 1\n", "fractional_held")
    assert report("kept locked 1 icp 6\n", "kept") == {"locked": 1.0, "icp": 6.0}


def test_unknown_case_fails(bench):
    with pytest.raises(AssertionError):
        run(bench, "nocase")


def test_registers(bench):
    text = run(bench, "registers")
    assert figure(text, "mode_spread_refused") == "1"
    assert re.search(r"^mode_spread_refused 1 ratio 0x0004$", text, re.MULTILINE)
    assert figure(text, "trim_reset") == "0x4040"
    assert figure(text, "trim_written") == "0x2a15"
    trims = int(re.search(r"trims_port 0x([0-9a-f]+)", text).group(1), 16)
    assert [(trims >> 7 * a) & 127 for a in range(6)] == [64, 64, 64, 64, 0x15, 0x2a]


def test_integer_mode_drives_the_whole_value(bench):
    fields = report(run(bench, "integer"), "integer")
    assert fields["locked"] == 1 and fields["lost_events"] == 0


def test_fractional_lock_holds_and_calibrates_the_trims(bench):
    text = run(bench, "fractional", *[f"+spacing{a}={value}" for a, value in enumerate(SPACING)])
    for label in ("fractional_lock", "fractional_held"):
        fields = report(text, label)
        assert fields["locked"] == 1 and fields["lock_lost"] == 0 and fields["lost_events"] == 0, label
    mean, expected = re.search(r"^mean_sixths ([\d.]+) expected ([\d.]+)$", text, re.MULTILINE).groups()
    assert abs(float(mean) - float(expected)) < 1e-3
    assert int(figure(text, "worst_window_sixths")) <= 12
    assert float(figure(text, "residual_lock")) > 5.0
    assert float(figure(text, "residual_end")) <= 1.0


def test_fraction_change_keeps_or_recalibrates(bench):
    text = run(bench, "fraction_change")
    assert report(text, "before")["locked"] == 1
    kept = report(text, "kept_at_once")
    assert (kept["kept"], kept["recalibrated"], kept["locked"], kept["state"]) == (1, 0, 0, 12)
    assert report(text, "kept")["locked"] == 1
    recalibrating = report(text, "recalibrating")
    assert recalibrating["recalibrated"] == 1 and recalibrating["kept"] == 0 and recalibrating["state"] not in (12, 13)
    final = report(text, "recalibrated")
    assert final["locked"] == 1 and final["lost_events"] == 0


def test_value_out_of_range_is_flagged_and_clamped(bench):
    text = run(bench, "range")
    fields = report(text, "range")
    assert fields["range"] == 1 and fields["locked"] == 1
    assert int(figure(text, "range_values")) > 0


def test_tonal_fraction_holds_the_trims(bench):
    text = run(bench, "tonal")
    assert report(text, "tonal")["locked"] == 1
    assert figure(text, "trims") == "0x" + format(sum(64 << 7 * a for a in range(6)), "011x")
