import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("hand_check", ROOT / "doc" / "hand_check.py")
hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hand)


# KNOWN ANSWERS

def test_undershoot_with_miller_alone():
    # 0.361 V more V_SG at 10 mA, the gate following the output by C_c/(C_c + C_gs)
    expected = (1.2215 - 0.8612) / (hand.C_C / (hand.C_C + hand.C_GS))
    figure = hand.step("tt", 0.1e-3, 10e-3, 0.0, 1e-9, 0.0, 0.0, 0.025, 0.0, 0.0, amp_current=0.0)
    assert figure == pytest.approx(expected, rel=0.03)


def test_slope_gain_lowers_undershoot_and_lag_raises_it():
    fast = hand.step("tt", 0.1e-3, 10e-3, 15e-12, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)
    slow = hand.step("tt", 0.1e-3, 10e-3, 15e-12, 4e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)
    none = hand.step("tt", 0.1e-3, 10e-3, 0.0, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)
    assert fast < slow < none


def test_damping_of_the_design_review():
    # level gate drive of 17 mS against the pass at 0.1 mA: negative damping (R21)
    assert hand.damping(1.89e-3, 0.0, 17e-3, 4.5e-3, 1e-15) == pytest.approx(-0.14, abs=0.03)
    # the first circuit's gains: 0.49 at 0.1 mA
    assert hand.damping(1.89e-3, 0.0, 0.8e-3, 4.5e-3, 1e-15) == pytest.approx(0.49, abs=0.02)


def test_pass_current_passes_through_the_deck_points():
    for vsg, load in zip(hand.PASS_VSG["ss_hot"], hand.LOADS):
        assert hand.pass_current(vsg, "ss_hot") == pytest.approx(load, rel=1e-9)
