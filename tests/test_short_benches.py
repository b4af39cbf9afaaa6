import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import blocks  # noqa: E402
import measure  # noqa: E402
import short_benches  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REGISTERS = (ROOT / "rtl" / "registers.toml").read_text()
TABLE = 1.17 ** np.arange(16)


def currents_of(relative, code0=20e-6, down_share=0.99):
    relative = np.asarray(relative, dtype=float)
    return np.column_stack([code0 * relative, down_share * code0 * relative])


def test_committed_table_is_the_register_reset():
    table = short_benches.committed_table(REGISTERS)
    assert table.shape == (16,)
    assert table[0] == 1
    assert table[1] == pytest.approx(4785 / 4096)
    assert table[15] == pytest.approx(42135 / 4096)


@pytest.mark.parametrize("old, new", [
    ('name = "pump_table"', 'name = "pump_gain"'),
    ('name = "relative_current"', 'name = "current"'),
    ("reset = [4096, 4785,", "reset = [4000, 4785,"),
    ("reset = [4096, 4785, 5590,", "reset = [4096, 5590, 4785,"),
    ("count = 16\nstride = 2\nabout = \"Current of pump", "count = 15\nstride = 2\nabout = \"Current of pump"),
    ("[[register]]", "[[register"),
])
def test_committed_table_refuses_a_missing_or_garbled_register(old, new):
    assert old in REGISTERS
    text = REGISTERS.replace(old, new, 1)
    if "count = 15" in new:
        text = text.replace(", 42135]", "]")
    with pytest.raises(measure.MeasureError):
        short_benches.committed_table(text)


def test_table_errors_of_a_known_code():
    relative = TABLE.copy()
    relative[9] *= 1.05
    errors = short_benches.table_errors(currents_of(relative), TABLE)
    assert errors[9] == pytest.approx(0.05, rel=1e-9)
    assert np.delete(errors, 9) == pytest.approx(np.zeros(15), abs=1e-12)


def test_table_errors_keep_the_sign_and_take_the_mean_of_up_and_down():
    currents = currents_of(TABLE)
    currents[4, 0] *= 0.96
    assert short_benches.table_errors(currents, TABLE)[4] == pytest.approx((0.96 + 0.99) / 1.99 - 1, rel=1e-9)


def test_table_errors_do_not_see_the_corner_scale_of_code_0():
    assert short_benches.table_errors(1.3 * currents_of(TABLE), TABLE) == pytest.approx(np.zeros(16), abs=1e-12)


@pytest.mark.parametrize("error3, error12, worst", [(0.04, -0.06, -0.06), (-0.06, 0.04, -0.06),
                                                    (0.06, -0.04, 0.06), (-0.04, 0.06, 0.06)])
def test_worst_table_error_in_both_orders(error3, error12, worst):
    relative = TABLE.copy()
    relative[3] *= 1 + error3
    relative[12] *= 1 + error12
    assert short_benches.worst_table_error(currents_of(relative), TABLE) == pytest.approx(worst, rel=1e-9)


def test_worst_table_error_of_a_heavy_bit_2():
    relative = TABLE * np.where((np.arange(16) >> 2) & 1, 1.22, 1.0)
    assert short_benches.worst_table_error(currents_of(relative), TABLE) == pytest.approx(0.22, rel=1e-9)


@pytest.mark.parametrize("currents, table", [
    (currents_of(TABLE)[:15], TABLE),
    (currents_of(TABLE)[:, 0], TABLE),
    (currents_of(TABLE), TABLE[:15]),
    (np.where(np.arange(32).reshape(16, 2) == 7, np.nan, currents_of(TABLE)), TABLE),
    (-currents_of(TABLE), TABLE),
    (currents_of(TABLE), np.where(np.arange(16) == 5, 0.0, TABLE)),
    ("garbled", TABLE),
])
def test_table_errors_refuse_a_short_or_garbled_input(currents, table):
    with pytest.raises(measure.MeasureError):
        short_benches.table_errors(currents, table)


def test_tracking_periods_run_the_top_level_first_on_the_design_bounds(monkeypatch):
    calls = []

    def sweep(corner, ratio, bands, shortest, longest):
        calls.append((ratio, list(bands), shortest, np.asarray(longest)))
        return [5e9 * ratio / 0.7 - 1e8 * index for index in range(len(bands))]

    monkeypatch.setattr(blocks, "band_sweep", sweep)
    table = short_benches.tracking_periods(SimpleNamespace())
    assert [call[0] for call in calls] == [0.70, 0.50, 0.30]
    assert all(call[1] == [0, 15, 31] for call in calls)
    assert calls[0][2] == blocks.PERIOD_FIRST_MIN
    assert calls[0][3] == pytest.approx(blocks.PERIOD_FIRST_MAX + blocks.PERIOD_PER_BAND_MAX * np.array([0, 15, 31]))
    assert calls[1][2] == pytest.approx(1 / 5e9)
    assert calls[1][3] == pytest.approx(blocks.LEVEL_MARGIN / np.array([5e9, 4.9e9, 4.8e9]))
    assert table[15, 2] == pytest.approx(4.9e9)
    assert np.isnan(table[1, 0])


def test_main_fails_without_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["short_benches.py", "pump_table"])
    assert short_benches.main() == 1
    assert "not set" in capsys.readouterr().err
