import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def timing_log(corner, setup, hold):
    return (f"worst slack max {setup * 1000:.2f}\nworst slack min {hold * 1000:.2f}\n"
            f"hebilock_timing corner {corner} setup_ns {setup} hold_ns {hold} cells 7228 flops 640 "
            f"cell_area_um2 816.3 core_area_um2 1693.0\n")


# known answer

def test_timing_log_known_answer():
    result = flow.parse_timing((CASES / "flow_timing_slow.txt").read_text(), "slow")
    assert result["setup_ns"] == pytest.approx(-0.0122, abs=1e-6)
    assert result["hold_ns"] == pytest.approx(0.0588, abs=1e-6)
    assert (result["cells"], result["flops"]) == (6172, 640)
    assert result["core_area_um2"] == pytest.approx(1693.1)


def test_violations_known_answer():
    assert flow.parse_violations(json.dumps({flow.VIOLATIONS_KEY: 3, "other": 1.5})) == 3
    assert flow.parse_violations(json.dumps({flow.VIOLATIONS_KEY: 0})) == 0


def test_step_times(tmp_path):
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 0:10.00[h:]min:sec. CPU time: user 1.00 sys 0.50 (99%). Peak memory: 1KB.\n"
        "Elapsed time: 1:02.50[h:]min:sec. CPU time: user 120.25 sys 4.75 (190%). Peak memory: 1KB.\n")
    (tmp_path / "5_3_fillcell.log").write_text("no time line\n")
    assert flow.step_times(tmp_path) == {"5_2_route": pytest.approx(125.0)}


# the worst of both corners, in both orders

@pytest.mark.parametrize("slow, fast, expected", [
    ((-0.0133, 0.0250), (0.0120, -0.0149), (-0.0133, -0.0149)),
    ((0.0120, -0.0149), (-0.0133, 0.0250), (-0.0133, -0.0149)),
    ((0.2, 0.03), (0.1, 0.05), (0.1, 0.03)),
    ((0.1, 0.05), (0.2, 0.03), (0.1, 0.03)),
])
def test_worst_over_corners(slow, fast, expected):
    results = {corner: flow.parse_timing(timing_log(corner, *values), corner)
               for corner, values in (("slow", slow), ("fast", fast))}
    assert flow.worst(results) == pytest.approx(expected)


# missing and garbled reports

def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst({"slow": flow.parse_timing(timing_log("slow", 0.1, 0.1), "slow")})


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 12.00\n",
    timing_log("slow", 0.1, 0.1).replace("setup_ns 0.1", "setup_ns INF"),
    timing_log("slow", 0.1, 0.1).replace("hold_ns 0.1", "hold_ns nan"),
    timing_log("slow", 0.1, 0.1).replace("hold_ns 0.1", "hold_ns 1e+30"),
    timing_log("slow", 0.1, 0.1).replace("cells 7228", "cells many"),
    timing_log("slow", 0.1, 0.1) * 2,
    timing_log("slow", 0.1, 0.1).replace("worst slack min 100.00\n", ""),
    timing_log("slow", 0.1, 0.1).replace("worst slack max 100.00", "worst slack max 0.10"),
    timing_log("slow", 0.1, 0.1).replace("worst slack min 100.00", "worst slack min 200.00"),
    timing_log("slow", 0.1, 0.1).replace("worst slack min 100.00", "worst slack min -100.00"),
    timing_log("fast", 0.1, 0.1),
])
def test_garbled_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "slow")


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"other": 0}),
                                  json.dumps({flow.VIOLATIONS_KEY: -1}), json.dumps({flow.VIOLATIONS_KEY: "0"}),
                                  json.dumps({flow.VIOLATIONS_KEY: 0.5}), json.dumps({flow.VIOLATIONS_KEY: True})])
def test_garbled_violations_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_violations(text)


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.make(tmp_path, "route", tmp_path / "flow.log", 1)
