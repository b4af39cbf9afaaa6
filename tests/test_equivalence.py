import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import equivalence  # noqa: E402
from measure import MeasureError  # noqa: E402

OFFSET = "delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(main_units)}"
SINGLE = "delvtrand={mismatch*agauss(0,sigvt,1)}"


def deck(body, header_params="main_units=4", instances=("xone a b cell",)):
    return "\n".join(["title", f".subckt cell a b {header_params}", *body, ".ends", *instances, ".end"]) + "\n"


GROUP_DECK = deck([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*starve*main_units}} {OFFSET}",
                   f"Nsingle a a 0 0 nmos_lvt l=20n nfin=2 {SINGLE}",
                   "cw a 0 {cwire}"], header_params="starve=1 main_units=4")
GROUP_OFFSETS = {"xone.nmain": np.array([0.004, -0.002, 0.010, 0.000]), "xone.nsingle": np.array([-0.007])}


def device_lines(text, name):
    return [line for line in text.splitlines() if line.lower().startswith(name)]


def test_group_of_four_expanded():
    design = equivalence.Design(GROUP_DECK)
    assert design.devices == {"xone.nmain": 4, "xone.nsingle": 1}
    lines = device_lines(design.write("expanded", GROUP_OFFSETS), "nmain")
    assert [line.split()[0] for line in lines] == ["Nmain_1", "Nmain_2", "Nmain_3", "Nmain_4"]
    assert all("nfin={6*starve} " in line for line in lines)
    assert [float(line.split("delvtrand=")[1]) for line in lines] == pytest.approx([0.004, -0.002, 0.010, 0.0])


def test_group_of_four_lumped():
    lines = device_lines(equivalence.Design(GROUP_DECK).write("lumped", GROUP_OFFSETS), "nmain")
    assert len(lines) == 1
    assert "nfin={6*starve*main_units} " in lines[0]
    assert float(lines[0].split("delvtrand=")[1]) == pytest.approx(0.003, rel=1e-6)


def test_single_units_group_takes_one_fin_a_device():
    text = deck([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{main_units}} {OFFSET}"], "main_units=3")
    lines = device_lines(equivalence.Design(text).write("expanded", {"xone.nmain": np.array([0.001, 0.002, 0.003])}),
                         "nmain")
    assert len(lines) == 3
    assert all(" nfin=1 " in line for line in lines)


@pytest.mark.parametrize("copy", equivalence.COPIES)
def test_single_device_keeps_its_offset(copy):
    lines = device_lines(equivalence.Design(GROUP_DECK).write(copy, GROUP_OFFSETS), "nsingle")
    assert len(lines) == 1
    assert lines[0].startswith("Nsingle a a 0 0 nmos_lvt l=20n nfin=2 ")
    assert float(lines[0].split("delvtrand=")[1]) == pytest.approx(-0.007)


@pytest.mark.parametrize("copy", equivalence.COPIES)
def test_no_agauss_left_and_instance_renamed(copy):
    text = equivalence.Design(GROUP_DECK).write(copy, GROUP_OFFSETS)
    assert "agauss" not in text
    assert "xone a b cell_xone" in text
    assert ".subckt cell_xone a b starve=1 main_units=4" in text
    assert text.index(".subckt") < text.index(".end\n")


def test_instance_override_sets_units():
    text = deck([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*main_units}} {OFFSET}"], instances=("xone a b cell main_units=2",))
    assert equivalence.Design(text).devices == {"xone.nmain": 2}


@pytest.mark.parametrize("body, header_params", [
    ([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*main_units}} delvtrand={{mismatch*agauss(0,sigvt,1)/sqrt(other_units)}}"],
     "main_units=4 other_units=4"),
    ([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*main_units}} {OFFSET}"], "size=4"),
    ([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*main_units}} {OFFSET}"], "main_units=2.5"),
    ([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*main_units}} {SINGLE}"], "main_units=4"),
    ([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6+main_units}} {OFFSET}"], "main_units=4"),
    ([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*main_units}} delvtrand={{agauss(0,sigvt,1)}}"], "main_units=4"),
    ([f"Nmain a b 0 0 nmos_lvt l=40n nfin=6 delvtrand={{mismatch*agauss(0,sigvt,1)/sqrt(size)}}"], "size=4"),
])
def test_malformed_group_fails(body, header_params):
    with pytest.raises(equivalence.NetlistError):
        equivalence.Design(deck(body, header_params))


def test_unknown_subcircuit_fails():
    with pytest.raises(equivalence.NetlistError):
        equivalence.Design(deck([], instances=("xone a b other",)))


def test_two_instances_take_different_offsets():
    text = deck([f"Nmain a b 0 0 nmos_lvt l=40n nfin={{6*main_units}} {OFFSET}"],
                instances=("xone a b cell", "xtwo b a cell"))
    design = equivalence.Design(text)
    assert design.devices == {"xone.nmain": 4, "xtwo.nmain": 4}
    offsets = equivalence.draw_offsets(7, design.devices, 0.012)
    assert not np.allclose(offsets["xone.nmain"], offsets["xtwo.nmain"])
    lumped = device_lines(design.write("lumped", offsets), "nmain")
    assert len(lumped) == 2 and lumped[0].split("delvtrand=")[1] != lumped[1].split("delvtrand=")[1]


def test_draw_is_fixed_by_seed_and_sorted_paths():
    devices = {"xb.n": 2, "xa.n": 3}
    first = equivalence.draw_offsets(3, devices, 0.012)
    again = equivalence.draw_offsets(3, dict(reversed(devices.items())), 0.012)
    expected = np.random.default_rng(3).normal(0.0, 0.012, 5)
    assert np.array_equal(first["xa.n"], expected[:3]) and np.array_equal(first["xb.n"], expected[3:])
    assert all(np.array_equal(first[path], again[path]) for path in devices)
    assert not np.allclose(equivalence.draw_offsets(4, devices, 0.012)["xa.n"], first["xa.n"])


def test_copies_share_offsets():
    design = equivalence.Design(GROUP_DECK)
    offsets = equivalence.draw_offsets(1, design.devices, 0.012)
    expanded = [float(line.split("delvtrand=")[1]) for line in device_lines(design.write("expanded", offsets), "nmain")]
    lumped = float(device_lines(design.write("lumped", offsets), "nmain")[0].split("delvtrand=")[1])
    assert lumped == pytest.approx(np.mean(expanded), rel=1e-5)


EXPANDED = {1: -1.0, 2: 1.0, 3: -1.0, 4: 1.0}
SIGMA = math.sqrt(4 / 3)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, passed", [(0.999, True), (1.001, False)])
def test_quarter_sigma_edge(sign, scale, passed):
    shift = sign * scale * SIGMA / 4
    result = equivalence.compare(EXPANDED, {seed: value + shift for seed, value in EXPANDED.items()})
    assert result.sigma_expanded == pytest.approx(SIGMA)
    assert result.apart == pytest.approx(0.0, abs=1e-12)
    assert all(passed == flag for flag in result.seed_passes.values())
    assert result.passed is passed
    assert result.worst_ratio == pytest.approx(scale / 4)
    assert result.mean_ratio == pytest.approx(sign * scale / 4)


@pytest.mark.parametrize("factor, passed", [(1.09, True), (1.11, False)])
@pytest.mark.parametrize("larger", ["expanded", "lumped"])
def test_sigmas_apart_in_both_orders(factor, passed, larger):
    scaled = {seed: factor * value for seed, value in EXPANDED.items()}
    expanded, lumped = (scaled, EXPANDED) if larger == "expanded" else (EXPANDED, scaled)
    result = equivalence.compare(expanded, lumped)
    assert result.apart == pytest.approx(factor - 1)
    assert all(result.seed_passes.values())
    assert result.passed is passed


def test_no_spread_fails():
    with pytest.raises(MeasureError):
        equivalence.compare({1: 2.0, 2: 2.0}, {1: 2.0, 2: 2.0})


@pytest.mark.parametrize("short", ["expanded", "lumped"])
def test_seed_missing_from_one_copy_fails(short):
    shorter = {seed: value for seed, value in EXPANDED.items() if seed != 4}
    copies = {"expanded": EXPANDED, "lumped": dict(EXPANDED), short: shorter}
    result = equivalence.compare(copies["expanded"], copies["lumped"])
    assert result.missing == [4]
    assert sorted(result.seed_passes) == [1, 2, 3]
    assert not result.passed


def test_seed_missing_from_both_copies_fails():
    result = equivalence.compare(EXPANDED, EXPANDED, seeds=[1, 2, 3, 4, 5])
    assert result.missing == [5]
    assert not result.passed


def test_tracking_figure_known_answer():
    assert equivalence.tracking_figure("f_osc = 4.000e+09\nf_ilfd = 1.980e+09\n") == pytest.approx(-1.0)


@pytest.mark.parametrize("log", ["f_osc = 4.000e+09\n", "f_osc = 4.000e+09\nf_ilfd = abc\n",
                                 "f_osc = 4.000e+09\nf_ilfd = 1.98e+09\nError: timestep too small\n"])
def test_tracking_log_missing_or_garbled_fails(log):
    with pytest.raises(MeasureError):
        equivalence.tracking_figure(log)


def bias_log(skip=None, garble=None):
    lines = []
    for index, name in enumerate(equivalence.bias_seeds.FIGURES):
        if name != skip:
            lines.append(f"{name} = {'1.0e-05x' if name == garble else f'{(index + 1) * 1e-6:e}'}")
    return "\n".join(lines) + "\n"


def test_bias_figures_in_microamps():
    figures = equivalence.bias_figures(bias_log())
    assert figures["ring_n_current"] == pytest.approx(1.0)
    assert figures["pump_down_15"] == pytest.approx(len(equivalence.bias_seeds.FIGURES))


@pytest.mark.parametrize("log", [bias_log(skip="pump_down_15"), bias_log(garble="pump_reference")])
def test_bias_log_missing_or_garbled_fails(log):
    with pytest.raises(MeasureError):
        equivalence.bias_figures(log)


def test_noopiter_goes_before_end():
    assert equivalence.with_noopiter("title\n.tran 1p 4n\n.end\n") == "title\n.tran 1p 4n\n.options noopiter\n.end\n"
    with pytest.raises(equivalence.NetlistError):
        equivalence.with_noopiter("title\n.tran 1p 4n\n")


def test_only_initial_point_stops_are_retried_in_both_copies(monkeypatch):
    jobs = [("tt", seed, copy, "tracking_v30", None) for seed in (1, 2) for copy in equivalence.COPIES]
    results = {("tt", "tracking_v30", "lumped", 1): -0.5, ("tt", "tracking_v30", "expanded", 2): -0.4,
               ("tt", "tracking_v30", "lumped", 2): -0.41}
    failures = {("tt", 1, "expanded", "tracking_v30"): "Timestep too small; initial timepoint: trouble with node vctrl"}
    asked = []

    def fake_run_jobs(retry_jobs, workers, retry=False):
        asked.extend((job[1], job[2], retry) for job in retry_jobs)
        return {("tt", "tracking_v30", copy, 1): value for copy, value in (("expanded", -0.52), ("lumped", -0.51))}, {}, {}

    monkeypatch.setattr(equivalence, "run_jobs", fake_run_jobs)
    retried = equivalence.retry_stopped(jobs, results, {}, failures, 3)
    assert asked == [(1, "expanded", True), (1, "lumped", True)]
    assert retried == [{"corner": "tt", "seed": 1, "deck": "tracking_v30", "first": {"expanded": None, "lumped": -0.5}}]
    assert results[("tt", "tracking_v30", "lumped", 1)] == -0.51 and results[("tt", "tracking_v30", "lumped", 2)] == -0.41
    assert failures == {}


def test_other_failures_are_not_retried(monkeypatch):
    failures = {("tt", 1, "expanded", "tracking_v30"): "measures missing from the log: f_ilfd"}
    monkeypatch.setattr(equivalence, "run_jobs", lambda jobs, workers, retry=False: ({}, {}, {}) if not jobs else None)
    assert equivalence.retry_stopped([("tt", 1, "expanded", "tracking_v30", None)], {}, {}, failures, 3) == []
    assert list(failures) == [("tt", 1, "expanded", "tracking_v30")]
