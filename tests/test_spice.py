import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402

TEMPLATE = """title line
.include corner.spice
.include leaves.spice
.include circuits/core.sp
.param band=0
.param vctrl_ratio=0.5
v1 a 0 1
.end
"""


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_render_fills_includes_and_params(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text(TEMPLATE)
    text = spice.render(template, {"band": 17}, "/h/header.spice", "/n/cells.spice", root=Path("/repo"))
    assert ".include /h/header.spice" in text
    assert ".include /n/cells.spice" in text
    assert ".include /repo/circuits/core.sp" in text
    assert ".param band=17" in text
    assert ".param vctrl_ratio=0.5" in text


def test_render_fails_on_unknown_param(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text(TEMPLATE)
    with pytest.raises(spice.SimulationError):
        spice.render(template, {"bandd": 3}, "h", "n")


def test_read_raw_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)", "i(vsupply)"], [[0, 0.1, -1e-3], [1e-12, 0.2, -2e-3], [3e-12, 0.5, -3e-3]])
    data = spice.read_raw(path)
    assert np.allclose(data["time"], [0, 1e-12, 3e-12])
    assert np.allclose(data["v(out)"], [0.1, 0.2, 0.5])
    assert np.allclose(data["i(vsupply)"], [-1e-3, -2e-3, -3e-3])


def test_read_raw_truncated_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 0.1], [1e-12, 0.2]], points=5)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_read_raw_backwards_time_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 0.1], [2e-12, 0.2], [1e-12, 0.3]])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_read_raw_missing_and_text_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw")
    path = tmp_path / "b.raw"
    path.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_read_raw_non_finite_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 0.1], [1e-12, float("nan")], [2e-12, 0.3]])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_read_raw_negative_time_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 0.1], [-2e-12, 0.2], [3e-12, 0.3]])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_read_raw_of_ngspice_rc(tmp_path):
    deck = """rc step into a raw file
v1 in 0 pulse(0 1 1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.options method=trap
.tran 1p 5n 0 10p
.end
"""
    spice.run(deck, tmp_path, "rc", raw=True)
    data = spice.read_raw(tmp_path / "rc.raw")
    assert set(data) >= {"time", "v(in)", "v(out)"}
    at_one_tau = np.interp(2e-9, data["time"], data["v(out)"])
    assert at_one_tau == pytest.approx(1 - np.exp(-1), abs=5e-3)
    assert data["time"][-1] == pytest.approx(5e-9)


def test_run_rc_time_constant(tmp_path):
    deck = """rc step
v1 in 0 pulse(0 1 1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.tran 1p 5n
.meas tran t63 when v(out)=0.632121 rise=1
.end
"""
    log = spice.run(deck, tmp_path, "rc")
    values = spice.measure.read_measures(log, ["t63"])
    assert values["t63"] == pytest.approx(2e-9, rel=1e-2)


def test_run_error_fails(tmp_path):
    deck = """broken deck
v1 in 0 1
x1 in out nosuchcell
.tran 1p 1n
.end
"""
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")
