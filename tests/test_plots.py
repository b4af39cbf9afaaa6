import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402

HEADER = "time_us,vctrl_v,f_osc_hz,band,icp,locked"


def tuning_table():
    bands = np.arange(32)[:, None]
    return (8.0e9 - 0.15e9 * bands) * np.array([0.9, 1.0, 1.1])[None, :]


def test_tuning_table_of_known_bands(tmp_path):
    path = tmp_path / "tuning.csv"
    np.savetxt(path, tuning_table(), delimiter=",")
    table = plots.read_tuning(path)
    assert table[0, 2] == pytest.approx(8.8e9) and table[31, 0] == pytest.approx(0.9 * 3.35e9)


@pytest.mark.parametrize("change", ["bands_reversed", "control_reversed", "short", "nan", "missing"])
def test_tuning_table_out_of_order_or_garbled_fails(tmp_path, change):
    table = tuning_table()
    path = tmp_path / "tuning.csv"
    if change == "bands_reversed":
        table = table[::-1]
    elif change == "control_reversed":
        table = table[:, ::-1]
    elif change == "short":
        table = table[:31]
    elif change == "nan":
        table[4, 1] = np.nan
    if change != "missing":
        np.savetxt(path, table, delimiter=",")
    with pytest.raises(plots.PlotError):
        plots.read_tuning(path)


def test_cold_start_trace_reads_its_columns(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(f"{HEADER}\n0.004,0.35,5.9e9,16,0,0\n0.008,0.36,6.0e9,6,5,1\n")
    trace = plots.read_cold_start(path)
    assert trace["band"][1] == 6 and trace["f_osc_hz"][1] == pytest.approx(6.0e9)


@pytest.mark.parametrize("text", [f"{HEADER}\n0.004,0.35,5.9e9,16,0,0\n0.004,0.36,6.0e9,6,5,1\n",
                                  "time_us,vctrl_v\n0.004,0.35\n0.008,0.36\n",
                                  f"{HEADER}\n0.004,0.35,5.9e9,16,0,0\n0.008,x,6.0e9,6,5,1\n",
                                  f"{HEADER}\n0.004,0.35,5.9e9,16,0\n0.008,0.36,6.0e9,6,5,1\n"])
def test_cold_start_trace_garbled_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_cold_start(path)
    with pytest.raises(plots.PlotError):
        plots.read_cold_start(tmp_path / "absent.csv")


def test_phase_trace_of_the_loop_bench(tmp_path):
    path = tmp_path / "phase_after_step.csv"
    np.savetxt(path, np.column_stack([np.arange(5) * 4e-9, [0, 1e-10, 5e-11, 2e-11, 0]]), delimiter=",",
               header="reference edge s, feedback minus reference s")
    edges, phase = plots.read_phase_trace(path)
    assert edges[1] == pytest.approx(4e-9) and phase[1] == pytest.approx(1e-10)
    np.savetxt(path, np.column_stack([np.arange(5)[::-1] * 4e-9, np.zeros(5)]), delimiter=",")
    with pytest.raises(plots.PlotError):
        plots.read_phase_trace(path)
    path.write_text("0,1\n4e-9,oops\n")
    with pytest.raises(plots.PlotError):
        plots.read_phase_trace(path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "blocks", "tt")
    assert plots.main(["--runs", str(tmp_path)]) == 1
