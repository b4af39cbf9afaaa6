import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import power_blocks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
WINDOW = (10e-9, 30e-9)


def subcircuit_lines(path, name):
    """Element lines of one subcircuit, continuation lines joined, comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    start = next(k for k, line in enumerate(joined) if line.lower().startswith(f".subckt {name} "))
    stop = next(k for k in range(start, len(joined)) if joined[k].lower().startswith(".ends"))
    return joined[start + 1:stop]


def supply_traces(powers, length=2001):
    """Supply currents of constant power in mW for each block, as ngspice signs them."""
    time = np.linspace(0, 40e-9, length)
    data = {"time": time}
    for name, source, _ in power_blocks.BLOCKS:
        data[f"i({source})"] = np.full(length, -powers[name] * 1e-3 / VDD)
    return time, data


def square(duty, frequency=6e9, swing=1.0, cycles=200, step=0.2e-12):
    time = np.arange(0, cycles / frequency, step) + 0.07e-12
    phase = (time * frequency) % 1
    return time, VDD * swing * (phase < duty)


def figures(**changes):
    values = {name: 0.1 * (k + 1) for k, name in enumerate(power_blocks.FIGURES)}
    values.update(changes)
    return values


def test_deck_core_is_the_core_with_split_supplies():
    core = subcircuit_lines(ROOT / "circuits" / "core.sp", "core")
    deck = subcircuit_lines(ROOT / "benches" / "power_blocks.sp", "core_supplies")
    assert [re.sub(r"\bvdd_\w+", "vdd", line) for line in deck] == core
    supplies = {line.split()[-3] for line in deck if line.lower().startswith("x") and "vdd_" in line}
    assert supplies == {f"vdd_{name}" for name in ("bias", "pfd", "pump", "vco", "ilfd", "count", "divider", "outbuf")}


def test_deck_has_one_source_for_each_block():
    text = (ROOT / "benches" / "power_blocks.sp").read_text()
    for _, source, _ in power_blocks.BLOCKS:
        assert re.search(rf"^{source} vdd_\w+ 0 {{vdd}}$", text, re.MULTILINE)
        assert f"i({source})" in text
    assert re.search(r"^cload clk_out 0 20f$", text, re.MULTILINE)


def test_block_power_of_known_currents():
    powers = {name: 0.25 + 0.5 * k for k, (name, _, _) in enumerate(power_blocks.BLOCKS)}
    time, data = supply_traces(powers)
    found = power_blocks.block_power(time, data, VDD, *WINDOW)
    for name, value in powers.items():
        assert found[name] == pytest.approx(value, rel=1e-9)


def test_block_power_reads_only_the_window():
    powers = {name: 1.0 for name, _, _ in power_blocks.BLOCKS}
    time, data = supply_traces(powers)
    data["i(vvco)"] = np.where(time < WINDOW[0], -10e-3, -2e-3 / VDD)
    assert power_blocks.block_power(time, data, VDD, *WINDOW)["vco"] == pytest.approx(2.0, rel=1e-3)


def test_block_power_of_a_swapped_sign_or_missing_source_fails():
    powers = {name: 1.0 for name, _, _ in power_blocks.BLOCKS}
    time, data = supply_traces(powers)
    data["i(vpump)"] = -data["i(vpump)"]
    with pytest.raises(measure.MeasureError):
        power_blocks.block_power(time, data, VDD, *WINDOW)
    time, data = supply_traces(powers)
    del data["i(voutbuf)"]
    with pytest.raises(measure.MeasureError):
        power_blocks.block_power(time, data, VDD, *WINDOW)


def test_output_figures_of_a_known_wave():
    found = power_blocks.output_figures(*square(0.45), VDD, 5e-9, 30e-9)
    assert found["f_out_ghz"] == pytest.approx(6.0, rel=1e-4)
    assert found["duty_pct"] == pytest.approx(45.0, abs=0.1)
    assert found["swing_mv"] == pytest.approx(700.0, abs=0.5)
    low = power_blocks.output_figures(*square(0.55, swing=0.8), VDD, 5e-9, 30e-9)
    assert low["duty_pct"] == pytest.approx(55.0, abs=0.1)
    assert low["swing_pct"] == pytest.approx(80.0, abs=0.1)


def test_output_off_6_ghz_fails_on_either_side():
    for frequency in (5.97e9, 6.03e9):
        with pytest.raises(measure.MeasureError):
            power_blocks.output_figures(*square(0.5, frequency=frequency), VDD, 5e-9, 30e-9)
    time, _ = square(0.5)
    with pytest.raises(measure.MeasureError):
        power_blocks.output_figures(time, np.full(time.size, VDD), VDD, 5e-9, 30e-9)


def test_results_round_trip(tmp_path):
    written = figures(vco_mw=1.75, duty_pct=48.5)
    power_blocks.write_results(tmp_path / "results.txt", written)
    read = power_blocks.read_results(tmp_path / "results.txt")
    assert read["vco_mw"] == pytest.approx(1.75) and read["duty_pct"] == pytest.approx(48.5)
    assert set(read) == set(power_blocks.FIGURES)


@pytest.mark.parametrize("change", ["drop", "garble", "repeat", "nan", "unknown"])
def test_results_missing_or_garbled_fail(tmp_path, change):
    path = tmp_path / "results.txt"
    power_blocks.write_results(path, figures())
    lines = path.read_text().splitlines()
    if change == "drop":
        lines = lines[1:]
    elif change == "garble":
        lines[2] = lines[2].split(" = ")[0] + " = 1.2.3"
    elif change == "repeat":
        lines.append(lines[0])
    elif change == "nan":
        lines[0] = lines[0].split(" = ")[0] + " = nan"
    else:
        lines.append("flux_mw = 1.0")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        power_blocks.read_results(path)
    with pytest.raises(measure.MeasureError):
        power_blocks.read_results(tmp_path / "absent.txt")


def test_table_sums_and_columns():
    first = figures(pfd_mw=0.05, pump_mw=0.12, total_mw=4.5)
    second = figures(pfd_mw=0.07, pump_mw=0.30, total_mw=3.25)
    text = power_blocks.table({"tt": first, "ff": second})
    assert "| tt (mW) | ff (mW) |" in text
    assert "| pfd and pump | 0.2 | 0.170 | 0.370 |" in text
    assert "| sum | 4.15 | 4.500 | 3.250 |" in text


def test_main_refuses_unknown_corners_and_a_missing_kit(monkeypatch):
    assert power_blocks.main(["xx"]) == 1
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert power_blocks.main(["tt"]) == 1


def test_budget_sums_to_the_architecture_total():
    budgets = [budget for _, _, budget in power_blocks.BLOCKS if budget is not None]
    assert math.isclose(sum(budgets) + power_blocks.PFD_AND_PUMP_BUDGET, power_blocks.TOTAL_BUDGET)
