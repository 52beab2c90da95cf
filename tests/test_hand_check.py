import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("hand_check", ROOT / "doc" / "hand_check.py")
hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hand)

NONE = {"c_d": 0.0, "lag": 1e-9, "gain_gate": 0.0, "gain_out": 0.0}

# two-node figures in mV, as printed before R_z's node was added
TWO_NODE = [
    ("none", "none", "tt", 401.0864304186437, 255.9521044882543),
    ("none", "none", "ss_hot", 459.53758939634025, 292.3108074591039),
    ("plan", "plan", "tt", 163.44759964591296, 101.86061941327903),
    ("plan", "plan", "ss_hot", 184.0598287008654, 113.5066292575747),
    ("discharge", "charge", "tt", 239.11560659475072, 116.25099953006668),
    ("discharge", "charge", "ss_hot", 264.6749541420801, 128.81883274559715),
]
SENSORS = {"none": NONE, "plan": hand.PLAN, "discharge": hand.DISCHARGE, "charge": hand.CHARGE}


def two_node_cubic_roots(gm, c_d, gain_gate, gain_out, lag):
    s = np.polynomial.Polynomial([0, 1])
    lag_poly = 1 + lag * s
    poly = (lag_poly * s * s * (hand.C_L + hand.C_C) * (hand.C_GS + hand.C_C) + s * gain_out * (hand.C_GS + hand.C_C)
            - (s * hand.C_C - gm) * (s * hand.C_C * lag_poly + c_d * s + gain_gate))
    return np.sort_complex(poly.roots())


def state_roots(gm, c_d, gain_gate, gain_out, lag, r_z):
    # states: gate, cc_top, VOUT and the lagged VOUT seen by the sensor
    conductance = 1 / r_z
    capacitance = np.array([[hand.C_GS, 0, 0, 0], [0, hand.C_C, -hand.C_C, 0],
                            [0, -hand.C_C, hand.C_L + hand.C_C, 0], [0, 0, 0, lag]])
    currents = np.array([[-conductance, conductance, c_d / lag, gain_gate - c_d / lag],
                         [conductance, -conductance, 0, 0],
                         [-gm, 0, 0, -gain_out],
                         [0, 0, 1, -1]])
    return np.sort_complex(np.linalg.eigvals(np.linalg.solve(capacitance, currents)))


# KNOWN ANSWERS

def test_undershoot_with_miller_alone():
    # 0.361 V more V_SG at 10 mA, the gate following the output by C_c/(C_c + C_gs)
    expected = (1.2215 - 0.8612) / (hand.C_C / (hand.C_C + hand.C_GS))
    figure = hand.step("tt", 0.1e-3, 10e-3, 0.0, 1e-9, 0.0, 0.0, 0.025, 0.0, 0.0, amp_current=0.0)
    assert figure == pytest.approx(expected, rel=0.03)


def test_undershoot_with_miller_alone_and_r_z():
    # once R_z's current stops the gate again follows the output through C_c
    expected = (1.2215 - 0.8612) / (hand.C_C / (hand.C_C + hand.C_GS))
    figure = hand.step("tt", 0.1e-3, 10e-3, 0.0, 1e-9, 0.0, 0.0, 0.025, 0.0, 0.0, amp_current=0.0, r_z=300.0)
    assert figure == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("falling, rising, corner, undershoot, overshoot", TWO_NODE)
def test_zero_r_z_gives_the_two_node_figures(falling, rising, corner, undershoot, overshoot):
    assert hand.excursion(corner, True, SENSORS[falling]) == pytest.approx(undershoot, rel=1e-9)
    assert hand.excursion(corner, False, SENSORS[rising]) == pytest.approx(overshoot, rel=1e-9)


def test_small_r_z_joins_the_two_node_figure():
    assert hand.excursion("tt", True, hand.DISCHARGE, r_z=0.01) == pytest.approx(239.1156, abs=0.01)


def test_r_z_lowers_the_undershoot():
    figures = [hand.excursion("ss_hot", True, hand.DISCHARGE, r_z=r_z) for r_z in (0.0, 300.0, 1000.0)]
    assert figures[0] > figures[1] > figures[2]


def test_slope_gain_lowers_undershoot_and_lag_raises_it():
    fast = hand.step("tt", 0.1e-3, 10e-3, 15e-12, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)
    slow = hand.step("tt", 0.1e-3, 10e-3, 15e-12, 4e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)
    none = hand.step("tt", 0.1e-3, 10e-3, 0.0, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)
    assert fast < slow < none


def test_threshold_above_the_slope_current_removes_the_slope_stage():
    held = hand.step("tt", 0.1e-3, 10e-3, 15e-12, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3, r_z=300.0, threshold=1.0)
    none = hand.step("tt", 0.1e-3, 10e-3, 0.0, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3, r_z=300.0)
    assert held == pytest.approx(none, rel=1e-12)


def test_cancel_threshold_raises_the_undershoot():
    plain = hand.excursion("tt", True, hand.DISCHARGE)
    held = hand.excursion("tt", True, dict(hand.DISCHARGE, threshold=hand.CANCEL_THRESHOLD))
    assert hand.CANCEL_THRESHOLD == pytest.approx(43.4e-6, rel=1e-3)
    # 16.2 mV at tt, 8.5 mV at half the threshold and 30.2 mV at twice it
    assert held - plain == pytest.approx(16.2, abs=3.0)


def test_damping_of_the_design_review():
    # level gate drive of 17 mS against the pass at 0.1 mA: negative damping (R21)
    assert hand.damping(1.89e-3, 0.0, 17e-3, 4.5e-3, 1e-15) == pytest.approx(-0.14, abs=0.03)
    # the first circuit's gains: 0.49 at 0.1 mA
    assert hand.damping(1.89e-3, 0.0, 0.8e-3, 4.5e-3, 1e-15) == pytest.approx(0.49, abs=0.02)


@pytest.mark.parametrize("gm, c_d, gain_gate, gain_out, lag", [
    (1.89e-3, 7.3e-12, 1.30e-3, 3.9e-3, 3.6e-9),
    (15.1e-3, 18.9e-12, 0.1e-6, 2.1e-3, 4.3e-9),
    (62.4e-3, 15e-12, 60e-6, 4.5e-3, 1e-9),
])
def test_zero_r_z_gives_the_two_node_cubic(gm, c_d, gain_gate, gain_out, lag):
    roots = np.sort_complex(hand.loop_polynomial(gm, c_d, gain_gate, gain_out, lag).roots())
    assert np.allclose(roots, two_node_cubic_roots(gm, c_d, gain_gate, gain_out, lag), rtol=1e-9)


def test_open_miller_loop_poles_with_r_z():
    # R_z C_c C_gs C_L s^2 + D s + gm C_c = 0 at 0.1 mA and 1 kohm, with the lag's pole and the origin
    roots = np.sort_complex(hand.loop_polynomial(1.89e-3, 0.0, 0.0, 0.0, 1e-9, r_z=1000.0).roots())
    expected = np.sort_complex(np.array([-5.22769e8, -1e9, -7.23072e6, 0.0]))
    assert np.allclose(roots, expected, rtol=1e-5, atol=1.0)


def test_open_miller_loop_damping_with_r_z():
    # D / (2 sqrt(R_z C_c C_gs C_L gm C_c)) at 10 mA and 1 kohm
    assert hand.damping(62.4e-3, 0.0, 0.0, 0.0, 1e-9, r_z=1000.0) == pytest.approx(0.7501, abs=1e-3)


@pytest.mark.parametrize("gm, c_d, gain_gate, gain_out, lag, r_z", [
    (62.4e-3, 15e-12, 1.30e-3, 3.9e-3, 1e-9, 600.0),
    (1.89e-3, 7e-12, 0.0, 2.1e-3, 1.5e-9, 300.0),
    (15.1e-3, 20e-12, 1.30e-3, 3.9e-3, 0.5e-9, 1000.0),
])
def test_polynomial_matches_the_node_equations(gm, c_d, gain_gate, gain_out, lag, r_z):
    roots = np.sort_complex(hand.loop_polynomial(gm, c_d, gain_gate, gain_out, lag, r_z).roots())
    assert np.allclose(roots, state_roots(gm, c_d, gain_gate, gain_out, lag, r_z), rtol=1e-6, atol=10.0)


def test_slope_crossover_without_r_z():
    # gm sqrt((C_d^2 - C_c^2) / (D^2 - C_d^2 C_c^2)) / 2 pi at 10 mA, tt
    assert hand.slope_crossover(62.4e-3, 15e-12, 0.0) == pytest.approx(59.54e6, rel=1e-3)


def test_slope_crossover_on_the_gate_alone():
    # a large R_z leaves C_d gm / (2 pi C_gs C_L)
    assert hand.slope_crossover(62.4e-3, 15e-12, 1e5) == pytest.approx(297.9e6, rel=0.01)


def test_pass_current_passes_through_the_deck_points():
    for corner in hand.PASS_VSG:
        for vsg, load in zip(hand.PASS_VSG[corner], hand.LOADS):
            assert hand.pass_current(vsg, corner) == pytest.approx(load, rel=1e-9)


# WORST CASES

def test_least_damping_in_either_order():
    low = hand.damping(1.89e-3, 7e-12, 1.30e-3, 3.9e-3, 1e-9, 300.0)
    high = hand.damping(62.4e-3, 7e-12, 1.30e-3, 3.9e-3, 1e-9, 300.0)
    assert low < high
    for gms in ((1.89e-3, 62.4e-3), (62.4e-3, 1.89e-3)):
        assert hand.least_damping(gms, 7e-12, 1.30e-3, 3.9e-3, 1e-9, 300.0) == low


def test_damped_values_drop_the_low_and_the_high_end():
    # the level drive undamps 0.1 mA at small C_d, R_z undamps 10 mA at large C_d
    values = hand.damped_values((1.62e-3, 62.4e-3), 1.30e-3, 3.9e-3, 1e-9, 600.0)
    assert values == [15e-12]
    assert hand.range_text(values) == "15 pF"
    assert hand.range_text([7e-12, 10e-12]) == "7 to 10 pF"
    assert hand.range_text([]) == "none"


# BAD INPUTS

def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        hand.step("tt_hot", 0.1e-3, 10e-3, 15e-12, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)


def test_load_off_the_deck_points_fails():
    with pytest.raises(ValueError):
        hand.step("tt", 0.2e-3, 10e-3, 15e-12, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3)


def test_negative_r_z_fails():
    with pytest.raises(ValueError):
        hand.step("tt", 0.1e-3, 10e-3, 15e-12, 1e-9, 0.0, 0.0, 0.025, 3e-3, 5e-3, r_z=-300.0)
    with pytest.raises(ValueError):
        hand.damping(62.4e-3, 15e-12, 0.0, 3.9e-3, 1e-9, r_z=-300.0)


def test_lag_below_the_time_step_fails():
    with pytest.raises(ValueError):
        hand.step("tt", 0.1e-3, 10e-3, 15e-12, 1e-12, 0.0, 0.0, 0.025, 3e-3, 5e-3)
