import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop_design  # noqa: E402

# C2 and the extra pole pushed out of the way, so the loop is the textbook one
PLAIN = {"r1": 7e3, "c1": 20e-12, "c2": 1e-21, "r3": 1e-3, "c3": 1e-21}


def test_open_loop_matches_textbook_gain():
    f = 5e6
    s = 2j * math.pi * f
    expected = (60e-6 / (2 * math.pi)) * (7e3 + 1 / (s * 20e-12)) * (2 * math.pi * 2.5e9 / (24 * s))
    value = loop_design.open_loop(np.array([f]), 60e-6, 2.5e9, 24, PLAIN)[0]
    assert abs(value) == pytest.approx(abs(expected), rel=1e-6)


def test_phase_margin_of_textbook_loop():
    unity, margin = loop_design.margins(60e-6, 2.5e9, 24, PLAIN)
    omega = 2 * math.pi * unity
    expected = math.degrees(math.atan(omega * 7e3 * 20e-12)) - math.degrees(omega / (2 * 250e6))
    assert margin == pytest.approx(expected, abs=0.05)
    assert abs(loop_design.open_loop(np.array([unity]), 60e-6, 2.5e9, 24, PLAIN)[0]) == pytest.approx(1, rel=1e-6)


def test_unity_gain_follows_pump_current():
    low, _ = loop_design.margins(30e-6, 2.5e9, 24, PLAIN)
    high, _ = loop_design.margins(120e-6, 2.5e9, 24, PLAIN)
    assert 3.0 < high / low < 4.0


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop_design.margins(1e-15, 1.0, 24, PLAIN)
