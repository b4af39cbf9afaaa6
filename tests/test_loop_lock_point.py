import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop  # noqa: E402
import model_run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PUMP_LOCK_LOG = (CASES / "pump_lock_log.txt").read_text()
HAND_TT = CASES / "model_params_hand_tt.txt"
MeasureError = loop.measure.MeasureError


def test_pump_lock_log_gives_up_then_down():
    up, down = loop.read_pump_lock(PUMP_LOCK_LOG)
    assert up == pytest.approx(40.6013e-6)
    assert down == pytest.approx(42.6754e-6)

    # the lines in the other order give the same sides
    lines = PUMP_LOCK_LOG.splitlines()
    swapped = "\n".join(lines[:2] + lines[5:] + lines[2:5])
    assert loop.read_pump_lock(swapped) == (up, down)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pump_lock_down 4.26754E-05\n", ""), "no pump down"),
    (lambda text: text.replace("4.26754E-05", "4.2675x-05"), "cannot read"),
    (lambda text: text.replace("pump_lock_up 4.06013E-05", "pump_lock_up"), "cannot read"),
    (lambda text: text + "pump_lock_up 4.1E-05\n", "printed twice"),
    (lambda text: text.replace("4.26754E-05", "-4.26754E-05"), "not positive"),
    (lambda text: text + "Error: singular matrix\n", "error line"),
    (lambda text: "", "no pump up or down"),
])
def test_pump_lock_log_missing_or_garbled_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        loop.read_pump_lock(change(PUMP_LOCK_LOG))


def net_charge(skew, zero=4.5e-12, up=40e-6, down=42e-6, pulse=60e-12):
    """A detector with its reference path zero - pulse (down - up) / up slower than its feedback path, on
    unequal currents: the up source on for the pulse plus the lag, the down source for the pulse."""
    lag = skew - (zero - pulse * (down - up) / up)
    return up * (pulse + max(lag, 0.0)) - down * (pulse + max(-lag, 0.0))


def test_zero_charge_skew_of_a_known_curve_in_any_order():
    skews = np.arange(-10, 21, 5) * 1e-12
    charges = np.array([net_charge(s) for s in skews])
    assert loop.zero_charge_skew(skews, charges) == pytest.approx(4.5e-12, abs=0.02e-12)
    order = np.array([3, 6, 0, 5, 1, 4, 2])
    assert loop.zero_charge_skew(skews[order], charges[order]) == pytest.approx(4.5e-12, abs=0.02e-12)

    # a lead of the feedback
    charges = np.array([net_charge(s, zero=-6e-12) for s in skews])
    assert loop.zero_charge_skew(skews, charges) == pytest.approx(-6e-12, abs=0.02e-12)


@pytest.mark.parametrize("skews, charges, message", [
    ([0, 5e-12, 10e-12], [1e-16, 0.5e-16, -0.5e-16], "swapped"),
    ([0, 5e-12, 10e-12], [1e-16, 2e-16, 3e-16], "crosses zero 0 times"),
    ([0, 5e-12, 10e-12, 15e-12], [-1e-16, 1e-16, -1e-16, 1e-16], "crosses zero 3 times"),
    ([0, 5e-12, 10e-12], [-1e-16, float("nan"), 1e-16], "not finite"),
    ([0, 5e-12, 10e-12], [-1e-16, 1e-16], "3 skews and 2 charges"),
    ([0, 5e-12, 5e-12], [-1e-16, 1e-16, 2e-16], "same skew"),
    ([0], [-1e-16], "two or more"),
])
def test_zero_charge_skew_refuses_a_curve_it_cannot_read(skews, charges, message):
    with pytest.raises(MeasureError, match=message):
        loop.zero_charge_skew(skews, charges)


def test_feedback_source_places_inverted_edges_at_each_skew(tmp_path):
    schedule, measured = loop.skew_schedule([-5e-12, 10e-12])
    assert schedule == [0.0, 0.0, -5e-12, -5e-12, 10e-12, 10e-12]
    assert measured == [3, 5]
    loop.feedback_source(tmp_path / "fb.spice", 0.7, schedule)
    text = (tmp_path / "fb.spice").read_text()
    assert text.startswith("vfb_source fb_source 0 pwl(")
    points = np.array([[float(word) for word in line[1:].replace(")", "").split()]
                       for line in text.splitlines()[1:]])
    t, v = points[:, 0], points[:, 1]
    assert v[0] == 0.7
    falls = loop.measure.crossings(t, v, 0.35, "fall")
    expected = 1e-9 + 4e-9 * np.arange(6) + np.array(schedule) + 12.5e-12
    assert falls == pytest.approx(expected, abs=1e-16)


def pulses(t, rises, width=2e-9, edge=20e-12):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, 0.7), (rise + width, 0.7), (rise + width + edge, 0.0)]
    corners = np.array(corners)
    return np.interp(t, corners[:, 0], corners[:, 1])


def synthetic_skew_run(folder, zero, driver_delay=5.2e-12, missing_feedback=None, t_stop=None):
    """Edges and pump current of the skew deck for the feedback source that the bench wrote, 1 ps
    samples, with a rectangular current pulse that carries net_charge of each period's skew at the
    detector inputs."""
    text = (folder / "fb_source.spice").read_text()
    points = np.array([[float(word) for word in line[1:].replace(")", "").split()] for line in text.splitlines()[1:]])
    sources = loop.measure.crossings(points[:, 0], points[:, 1], 0.35, "fall")
    references = 1e-9 + 4e-9 * np.arange(sources.size) + 12.5e-12
    if t_stop is None:
        t_stop = 1e-9 + 4e-9 * sources.size
    t = np.arange(0, t_stop + 0.5e-12, 1e-12)
    feedbacks = sources + driver_delay
    current = np.zeros_like(t)
    for reference, feedback in zip(references, feedbacks):
        current[(t >= reference + 100e-12) & (t < reference + 200e-12)] = net_charge(feedback - reference, zero) / 100e-12
    if missing_feedback is not None:
        feedbacks = np.delete(feedbacks, missing_feedback)
    return {"time": t, "v(ref)": pulses(t, references), "v(fb)": pulses(t, feedbacks), "i(vout)": current}


class SkewCorner:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 0.7
        self.runs = []

    def run(self, template, params, name, raw=False):
        self.runs.append((template, dict(params), name, raw))
        return ""


def fake_raw(monkeypatch, folder, zeros, **options):
    """read_raw of the skew deck, whose zero of net charge is the next of zeros at each run."""
    zeros = iter(zeros)
    monkeypatch.setattr(loop.spice, "read_raw", lambda _path: synthetic_skew_run(folder, next(zeros), **options))


def test_detector_skew_finds_the_zero_of_a_known_run(monkeypatch, tmp_path):
    fake = SkewCorner(tmp_path)
    fake_raw(monkeypatch, tmp_path, [4.5e-12, -3e-12])
    assert loop.detector_skew(fake, 6, 0.373) == pytest.approx(4.5e-12, abs=0.05e-12)
    template, params, name, raw = fake.runs[0]
    assert (template, name, raw) == ("pfd_skew.sp", "pfd_skew", True)
    assert params["icp"] == 6 and float(params["vout"]) == 0.373
    assert float(params["t_stop"]) == pytest.approx(1e-9 + 16 * 4e-9, rel=1e-4)
    assert loop.detector_skew(fake, 6, 0.373) == pytest.approx(-3e-12, abs=0.05e-12)
    assert len(fake.runs) == 2


def test_detector_skew_runs_again_around_a_zero_outside_its_skews(monkeypatch, tmp_path):
    fake = SkewCorner(tmp_path)
    fake_raw(monkeypatch, tmp_path, [-48e-12, -48e-12])
    assert loop.detector_skew(fake, 4, 0.383) == pytest.approx(-48e-12, abs=0.05e-12)
    assert len(fake.runs) == 2

    # a zero that the second run does not bracket either
    fake_raw(monkeypatch, tmp_path, [-48e-12, -120e-12])
    with pytest.raises(MeasureError, match="one sign .* after 2 runs"):
        loop.detector_skew(SkewCorner(tmp_path), 4, 0.383)


def test_line_zero_refuses_a_falling_or_far_line():
    skews = np.arange(-10, 21, 5) * 1e-12
    assert loop.line_zero(skews, 0.04e-3 * (skews + 48e-12)) == pytest.approx(-48e-12, abs=1e-16)
    with pytest.raises(MeasureError, match="swapped"):
        loop.line_zero(skews, -0.04e-3 * (skews + 48e-12))
    with pytest.raises(MeasureError, match="beyond"):
        loop.line_zero(skews, 0.04e-3 * (skews + 2e-9))


def test_detector_skew_fails_on_a_missing_edge_or_a_short_run(monkeypatch, tmp_path):
    fake_raw(monkeypatch, tmp_path, [4.5e-12], missing_feedback=5)
    with pytest.raises(MeasureError, match="0 feedback edges"):
        loop.detector_skew(SkewCorner(tmp_path), 6, 0.373)
    fake_raw(monkeypatch, tmp_path, [4.5e-12], t_stop=1e-9 + 14 * 4e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        loop.detector_skew(SkewCorner(tmp_path), 6, 0.373)


def test_model_pump_offset_of_known_currents_in_both_orders():
    model = loop.loop_model
    assert model.pump_offset(40e-6, 42e-6, 60e-12) == pytest.approx(3e-12, abs=1e-18)
    assert model.pump_offset(42e-6, 40e-6, 60e-12) == pytest.approx(-3e-12, abs=1e-18)
    assert model.pump_offset(40e-6, 40e-6, 60e-12) == 0
    assert model.settled_offset(40e-6, 42e-6, 60e-12, 1.5e-12) == pytest.approx(4.5e-12, abs=1e-18)
    for arguments in ((0, 40e-6, 60e-12), (40e-6, -1e-6, 60e-12), (40e-6, 40e-6, 0)):
        with pytest.raises(model.ModelError, match="must be positive"):
            model.pump_offset(*arguments)


def test_settled_offset_is_the_mean_of_the_last_window():
    trace = np.concatenate([np.full(80, -50e-12), np.full(25, 4e-12)])
    assert loop.settled_offset(trace) == pytest.approx(4.0, abs=1e-9)
    with pytest.raises(model_run.ModelError, match="no settled window"):
        loop.settled_offset(trace[:10])
    with pytest.raises(model_run.ModelError, match="no settled window"):
        loop.settled_offset(np.append(trace, np.nan))


def step_case(folder, up=None, down=None):
    folder.mkdir(parents=True, exist_ok=True)
    records = {"t_step": 500e-9, "phase": 0.0, "period": 4e-9, "vctrl": 0.3689, "c1": 0.3689, "cp": 0.3689,
               "icp_code": 5, "band": 5, "ratio_code": 4, "step": 100e-12}
    (folder / "step_state.txt").write_text("".join(f"{k} {v}\n" for k, v in records.items()))
    lines = HAND_TT.read_text().splitlines()
    if up is not None:
        lines = [f"pump 5 {up:g} {down:g}" if line.startswith("pump 5 ") else line for line in lines]
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")
    return records


def model_settled(folder, state, skew, edges=250):
    trace = model_run.model_step(folder / "model_params.txt", state, edges, folder / f"model_{skew:g}", skew)
    return loop.settled_offset(trace)


def test_model_loop_settles_at_its_detector_skew_and_pump_offset(tmp_path):
    equal = tmp_path / "equal"
    state = step_case(equal, up=40e-6, down=40e-6)
    base = model_settled(equal, state, 0.0)
    assert base == pytest.approx(0.0, abs=0.3)
    assert model_settled(equal, state, 4e-12) - base == pytest.approx(4.0, abs=0.3)
    assert model_settled(equal, state, -4e-12) - base == pytest.approx(-4.0, abs=0.3)

    # 5% more down current holds the up source on for a twentieth of the model's reset pulse longer
    pulse = model_run.model_params.read(HAND_TT).value("pfd")
    unequal = tmp_path / "unequal"
    state = step_case(unequal, up=40e-6, down=42e-6)
    expected = loop.loop_model.pump_offset(40e-6, 42e-6, pulse) * 1e12
    assert expected > 1.0
    assert model_settled(unequal, state, 0.0) - base == pytest.approx(expected, abs=0.3)
    assert model_settled(unequal, state, 2e-12) - base == pytest.approx(expected + 2.0, abs=0.3)


def filter_case(up, down, bend=5e-12, skews=(-95e-12, 5e-12, 105e-12)):
    """Net charges of a pump whose up and down currents meet at bend, at each skew."""
    zero = bend + 60e-12 * (down - up) / up
    return np.array(skews), np.array([net_charge(s, zero, up, down) for s in skews])


def test_charge_currents_of_a_known_pump_in_any_order():
    skews, charges = filter_case(33.5e-6, 31e-6)
    assert loop.charge_currents(skews, charges) == pytest.approx((33.5e-6, 31e-6), rel=1e-9)
    order = np.array([2, 0, 1])
    assert loop.charge_currents(skews[order], charges[order]) == pytest.approx((33.5e-6, 31e-6), rel=1e-9)

    # unequal currents the other way round, and twice the charge
    skews, charges = filter_case(31e-6, 33.5e-6)
    assert loop.charge_currents(skews, charges) == pytest.approx((31e-6, 33.5e-6), rel=1e-9)
    assert loop.charge_currents(skews, 2 * charges) == pytest.approx((62e-6, 67e-6), rel=1e-9)


@pytest.mark.parametrize("skews, charges, message", [
    ([-95e-12, 5e-12, 105e-12], [3e-15, -0.3e-15, -3.4e-15], "swapped"),
    ([-95e-12, 5e-12, 105e-12], [-3e-15, 0.5e-15, 0.4e-15], "swapped"),
    ([-95e-12, 105e-12], [-3e-15, 3.4e-15], "2 skews and 2 charges, needs three"),
    ([-95e-12, 5e-12, 105e-12, 205e-12], [-3e-15, 0.3e-15, 3.4e-15, 6.8e-15], "needs three"),
    ([-95e-12, 5e-12, 105e-12], [-3e-15, float("nan"), 3.4e-15], "not finite"),
    ([-95e-12, 5e-12, 5e-12], [-3e-15, 0.3e-15, 0.4e-15], "same skew"),
    ([5e-12, 55e-12, 105e-12], [0.3e-15, 1.9e-15, 3.4e-15], "no lead and lag"),
])
def test_charge_currents_refuse_charges_they_cannot_read(skews, charges, message):
    with pytest.raises(MeasureError, match=message):
        loop.charge_currents(skews, charges)


def fake_charge_raw(monkeypatch, folder, bend, **options):
    """read_raw of the charge deck, its current on the probe between the pump and the filter."""
    def read(_path):
        data = synthetic_skew_run(folder, bend + 60e-12 * (42e-6 - 40e-6) / 40e-6, **options)
        data["i(vprobe)"] = data.pop("i(vout)")
        return data
    monkeypatch.setattr(loop.spice, "read_raw", read)


def test_filter_charges_of_a_known_run(monkeypatch, tmp_path):
    fake = SkewCorner(tmp_path)
    fake_charge_raw(monkeypatch, tmp_path, 5.2e-12)
    skews, charges = loop.filter_charges(fake, 5, 0.374)
    assert skews == pytest.approx([-94.8e-12, 5.2e-12, 105.2e-12], abs=0.05e-12)
    assert loop.charge_currents(skews, charges) == pytest.approx((40e-6, 42e-6), rel=2e-3)
    template, params, name, raw = fake.runs[0]
    assert (template, name, raw) == ("pump_charge.sp", "pump_charge", True)
    assert params["icp"] == 5 and float(params["vstart"]) == 0.374
    assert float(params["t_stop"]) == pytest.approx(1e-9 + 7 * 4e-9, rel=1e-4)


def test_filter_charges_fail_on_a_missing_edge_or_a_short_run(monkeypatch, tmp_path):
    fake_charge_raw(monkeypatch, tmp_path, 5.2e-12, missing_feedback=4)
    with pytest.raises(MeasureError, match="0 feedback edges"):
        loop.filter_charges(SkewCorner(tmp_path), 5, 0.374)
    fake_charge_raw(monkeypatch, tmp_path, 5.2e-12, t_stop=1e-9 + 5 * 4e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        loop.filter_charges(SkewCorner(tmp_path), 5, 0.374)
    monkeypatch.setattr(loop.spice, "read_raw", lambda _path: {"time": np.arange(3.0), "v(ref)": np.zeros(3)})
    with pytest.raises(MeasureError, match="no v\\(fb\\), i\\(vprobe\\)"):
        loop.filter_charges(SkewCorner(tmp_path), 5, 0.374)
