import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)


# PARSING

def test_spice_numbers():
    assert model.spice_number("8.005u") == pytest.approx(8.005e-6)
    assert model.spice_number("10m") == pytest.approx(0.01)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("2.5") == pytest.approx(2.5)
    with pytest.raises(model.ModelError):
        model.spice_number("u10")


def test_parse_known_log():
    values = model.parse_values((CASES / "model_nodes.log").read_text(),
                                ["mdl_vref_current", "mdl_c_gate_light", "mdl_c_miller_light"])
    assert values["mdl_vref_current"] == pytest.approx(-1.03981e-7)
    assert values["mdl_c_gate_light"] == pytest.approx(10.5203e-12)
    assert values["mdl_c_miller_light"] == pytest.approx(8.63975e-12)


def test_parse_missing_value_fails():
    with pytest.raises(model.ModelError, match="missing"):
        model.parse_values((CASES / "model_nodes.log").read_text(), ["mdl_c_gate_heavy"])
    with pytest.raises(model.ModelError, match="missing"):
        model.parse_values("", ["mdl_c_gate_light"])


def test_parse_garbled_value_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.parse_values("mdl_c_out_light = 2.9e-12x\n", ["mdl_c_out_light"])
    with pytest.raises(model.ModelError, match="not finite"):
        model.parse_values("mdl_c_out_light = nan\n", ["mdl_c_out_light"])
    with pytest.raises(model.ModelError, match="twice"):
        model.parse_values("mdl_a = 1\nmdl_a = 2\n", ["mdl_a"])


def test_log_errors_are_refused():
    model.check_log((CASES / "model_nodes.log").read_text(), "nodes")
    for line in ("Error: no such vector pd", "doAnalyses: TRAN:  Timestep too small",
                 "Warning: transient op started", "meas tran v_low failed"):
        with pytest.raises(model.ModelError):
            model.check_log(f"Note: start\n{line}\n", "nodes")


def test_read_known_table():
    table = model.read_table(CASES / "model_table.txt", ["pd", "src", "boost"])
    assert list(table["scale"]) == pytest.approx([1.21, 1.20, 1.19])
    assert table["src"][2] == pytest.approx(1e-4)
    assert table["pd"][2] == pytest.approx(2.5e-5)


def test_read_table_refuses_missing_garbled_and_short():
    with pytest.raises(model.ModelError, match="not found"):
        model.read_table(CASES / "model_no_such_table.txt", ["pd"])
    with pytest.raises(model.ModelError, match="fields"):
        model.read_table(CASES / "model_table_garbled.txt", ["pd"])
    with pytest.raises(model.ModelError, match="no column"):
        model.read_table(CASES / "model_table.txt", ["sk"])


def test_load_on_edge_of_step_deck():
    assert model.load_on_edge((CASES / "model_step_deck.sp").read_text()) == pytest.approx(8e-6)
    with pytest.raises(model.ModelError):
        model.load_on_edge("* deck\nVLOAD iload_set 0 pwl(0 10m 1u 10m 1.005u 1m)\n")
    with pytest.raises(model.ModelError):
        model.load_on_edge("* deck without a load\n.end\n")


# PASS DEVICE

def test_pass_fit_known_answer():
    vsg = np.arange(0.5, 2.0, 0.002)
    current = model.pass_law(vsg, 0.9e-3, 0.94, 0.085)
    specific, knee, slope, spread = model.fit_pass(vsg, current)
    assert specific == pytest.approx(0.9e-3, rel=0.02)
    assert knee == pytest.approx(0.94, abs=0.003)
    assert slope == pytest.approx(0.085, rel=0.02)
    assert spread < 1e-3
    assert model.pass_vsg(1e-3, specific, knee, slope) == pytest.approx(
        model.pass_vsg(1e-3, 0.9e-3, 0.94, 0.085), abs=1e-3)


def test_pass_inverse_round_trip():
    for current in (1e-4, 1e-3, 1e-2):
        vsg = model.pass_vsg(current, 0.9e-3, 0.94, 0.085)
        assert float(model.pass_law(vsg, 0.9e-3, 0.94, 0.085)) == pytest.approx(current, rel=1e-9)


def test_channel_known_answer_and_sign():
    vsg = np.linspace(0.7, 1.4, 200)
    high = model.pass_law(vsg, 0.9e-3, 0.94, 0.085)
    assert model.fit_channel(vsg, high, high * 1.06, 0.3) == pytest.approx(0.2)
    assert model.fit_channel(vsg, high, high * 0.97, 0.3) == pytest.approx(-0.1)


# BLOCK TRANSFERS

def transfer(error, zone=0.02, gain=8e-3, knee=4e-3, limit=1e-3, rest=1e-7):
    return rest + model.dead_zone(error, zone, gain, knee, limit)


def test_dead_zone_known_answer_in_both_sweep_orders():
    error = np.arange(-0.01, 0.21, 0.001)
    for order in (slice(None), slice(None, None, -1)):
        zone, gain, knee, limit, rest = model.fit_dead_zone(error[order], transfer(error)[order])
        assert zone == pytest.approx(0.02, abs=3e-4)
        assert gain == pytest.approx(8e-3, rel=0.02)
        assert knee == pytest.approx(4e-3, rel=0.1)
        assert limit == pytest.approx(1e-3, rel=1e-3)
        assert rest == pytest.approx(1e-7, rel=1e-3)


def test_dead_zone_law_is_zero_at_no_error_and_clipped():
    law = model.dead_zone(np.array([0.0, 0.02, 0.5]), 0.02, 8e-3, 4e-3, 1e-3)
    assert law[0] == 0.0
    assert law[1] == pytest.approx(8e-3 * 4e-3 * (np.log(2.0) - np.log1p(np.exp(-5.0))), rel=1e-6)
    assert law[2] == pytest.approx(1e-3)


def test_dead_zone_refuses_wrong_sign_and_flat():
    error = np.arange(-0.01, 0.21, 0.001)
    with pytest.raises(model.ModelError):
        model.fit_dead_zone(error, transfer(-error))
    with pytest.raises(model.ModelError):
        model.fit_dead_zone(error, np.full(len(error), 1e-7))


def amplifier(fb, offset=2e-3, source=6e-6, sink=4e-6, gm=250e-6):
    """Unequal source and sink limits with one gm at balance."""
    x = fb - 1.2 - offset
    return np.where(x > 0, source * np.tanh(gm * x / source), sink * np.tanh(gm * x / sink))


def test_amplifier_known_answer_in_both_sweep_orders():
    fb = np.arange(1.1, 1.3, 0.0005)
    for order in (slice(None), slice(None, None, -1)):
        offset, tail, linear = model.fit_amplifier(fb[order], amplifier(fb)[order])
        assert offset == pytest.approx(2e-3, abs=5e-5)
        assert tail == pytest.approx(5e-6, rel=1e-3)
        assert tail / linear == pytest.approx(5e-6 / 0.02, rel=0.03)


def test_amplifier_refuses_wrong_sign():
    fb = np.arange(1.1, 1.3, 0.0005)
    with pytest.raises(model.ModelError):
        model.fit_amplifier(fb, -amplifier(fb))
    with pytest.raises(model.ModelError):
        model.fit_amplifier(fb, np.full(len(fb), 1e-6))


def test_ratio_law_known_answer():
    codes = np.arange(32)
    ratio_0, step, misfit = model.fit_ratio(codes, 0.7018 - 0.00224 * codes)
    assert ratio_0 == pytest.approx(0.7018)
    assert step == pytest.approx(0.00224)
    assert misfit < 1e-6
    with pytest.raises(model.ModelError):
        model.fit_ratio(codes, 0.6 + 0.00224 * codes)


def test_feedback_step_known_answer_with_its_dip():
    time = np.arange(0, 1.5e-6, 1e-9)
    vout = np.where(time < 101e-9, 1.8, 1.81)
    after = np.clip(time - 101e-9, 0, None)
    law = model.feedback_law(after, 0.645, -0.13, 7e-9, 0.667, 150e-9)
    fb = 1.2 + np.where(time < 101e-9, 0.0, 0.01 * law)
    first, fast, fast_tau, final, slow_tau, worst = model.fit_feedback(time, vout, fb, 100e-9, 101e-9)
    assert (first, fast, final) == pytest.approx((0.645, -0.13, 0.667), abs=2e-3)
    assert (fast_tau, slow_tau) == pytest.approx((7e-9, 150e-9), rel=0.05)
    assert worst < 1e-3
    with pytest.raises(model.ModelError, match="no VOUT step"):
        model.fit_feedback(time, np.full(len(time), 1.8), fb, 100e-9, 101e-9)
    with pytest.raises(model.ModelError, match="too short"):
        model.fit_feedback(time[:110], vout[:110], fb[:110], 100e-9, 101e-9)


def test_feedback_law_known_points():
    assert model.feedback_law(0.0, 0.645, -0.13, 7e-9, 0.667, 150e-9) == pytest.approx(0.645)
    assert model.feedback_law(1e-3, 0.645, -0.13, 7e-9, 0.667, 150e-9) == pytest.approx(0.667)
    dip = model.feedback_law(30e-9, 0.645, -0.13, 7e-9, 0.667, 150e-9)
    assert dip == pytest.approx(0.667 + 0.13 * math.exp(-30 / 7) - 0.152 * math.exp(-0.2))
    assert dip < 0.55


def gate_node(frequency, ground=1.6e-12, direct=0.5e-12, miller=8.5e-12, zero=600.0, conductance=0.1e-6):
    omega = 2 * np.pi * frequency
    branch = model.series_branch(omega, miller, zero)
    return (frequency, conductance + 1j * omega * (ground + direct) + branch), (frequency, 1j * omega * direct + branch)


def test_gate_node_fit_known_answer():
    (low, coupling), (high, _) = gate_node(1e6), gate_node(30e6)
    ground, direct, miller, zero = model.fit_gate_node(low, high, coupling)
    assert ground == pytest.approx(1.6e-12, rel=0.01)
    assert direct == pytest.approx(0.5e-12, rel=0.02)
    assert miller == pytest.approx(8.5e-12, rel=0.005)
    assert zero == pytest.approx(600.0, rel=0.005)


def test_gate_node_fit_refuses_wrong_sign_swapped_points_and_no_resistor():
    (low, coupling), (high, _) = gate_node(1e6), gate_node(30e6)
    with pytest.raises(model.ModelError):
        model.fit_gate_node((low[0], -low[1]), (high[0], -high[1]), coupling)
    with pytest.raises(model.ModelError):
        model.fit_gate_node(high, low, coupling)
    (low, coupling), (high, _) = gate_node(1e6, zero=0.0), gate_node(30e6, zero=0.0)
    with pytest.raises(model.ModelError):
        model.fit_gate_node(low, high, coupling)


CODE_TRUTH = (0.1, 0.3, 50e-9, 500e-9)


def code_record(before, after, truth=CODE_TRUTH):
    time = np.arange(0, 4.1e-6, 0.5e-9)
    elapsed = np.clip(time - 100.1e-9, 0, None)
    response = np.where(time < 100.1e-9, 0.0, model.code_step_law(elapsed, *truth))
    return time, before + (after - before) * response


def test_code_step_known_answer_both_ways():
    for before, after in ((1.2011, 1.1700), (1.1700, 1.2011)):
        time, fb = code_record(before, after)
        *fit, worst = model.fit_code_step(time, fb, before, after, 100.1e-9)
        assert fit == pytest.approx(CODE_TRUTH, rel=0.02)
        assert worst < 1e-3


def test_code_step_that_starts_against_the_step_has_no_share_at_once():
    truth = (-0.03, 0.2, 40e-9, 600e-9)
    time, fb = code_record(1.2011, 1.1700, truth)
    share, fast, fast_tau, slow_tau, worst = model.fit_code_step(time, fb, 1.2011, 1.1700, 100.1e-9)
    assert share == 0.0
    assert fast == pytest.approx(0.17, abs=0.03)
    assert slow_tau == pytest.approx(600e-9, rel=0.05)
    assert worst < 0.03


def test_code_step_law_known_points():
    assert model.code_step_law(0.0, *CODE_TRUTH) == pytest.approx(0.1)
    assert model.code_step_law(50e-9, *CODE_TRUTH) == pytest.approx(1 - 0.3 / math.e - 0.6 * math.exp(-0.1))
    assert model.code_step_law(1e-3, *CODE_TRUTH) == pytest.approx(1.0)


def test_code_step_refuses_no_step_short_record_wrong_sign_and_garble():
    time, fb = code_record(1.2011, 1.1700)
    with pytest.raises(model.ModelError, match="no step"):
        model.fit_code_step(time, fb, 1.2011, 1.2011, 100.1e-9)
    with pytest.raises(model.ModelError, match="too short"):
        model.fit_code_step(time[:4000], fb[:4000], 1.2011, 1.1700, 100.1e-9)
    with pytest.raises(model.ModelError, match="code step"):
        model.fit_code_step(time, fb, 1.1700, 1.2011, 100.1e-9)
    fb[3000] = float("nan")
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit_code_step(time, fb, 1.2011, 1.1700, 100.1e-9)


def test_clamp_known_answer():
    vsg = np.arange(0.3, 2.0, 0.005)
    current = 2e-3 * np.clip((vsg - 0.8) / 0.4, 0, 1)
    limit, closed, soft = model.fit_clamp(vsg, current)
    assert limit == pytest.approx(2e-3)
    assert closed == pytest.approx(0.8, abs=0.01)
    assert soft == pytest.approx(0.4, rel=0.03)
    with pytest.raises(model.ModelError):
        model.fit_clamp(vsg, -current)


# SENSOR STAGES

def test_first_order_known_answer():
    result = model.first_order(np.ones(600), 0.5)
    assert result[0] == pytest.approx(1.0)
    assert result[1] == pytest.approx(1.5)
    assert result[-1] == pytest.approx(2.0)


def test_slope_threshold_is_zero_below_and_known_above():
    level, knee, gain = 0.05, 0.01, 10e-3
    assert model.threshold_current(0.049, level, knee, gain) == 0.0
    assert model.threshold_current(-0.2, level, knee, gain) == 0.0
    assert model.threshold_current(0.055, level, knee, gain) == pytest.approx(10e-3 * 0.005 ** 2 / 0.02)
    assert model.threshold_current(0.10, level, knee, gain) == pytest.approx(10e-3 * 0.045)
    assert model.threshold_current(0.060, level, knee, gain) == pytest.approx(10e-3 * 0.005)


def test_slope_stage_puts_nothing_on_the_gate_for_a_slow_fall():
    params = (0.59, 20e-9, 260e-9, 0.013, 0.128, 13e-3, 0.6e-9, 1.3e-9)
    step = model.FIT_STEP
    time = np.arange(0, 3e-6, step)
    slow = 0.045 * np.clip(time / 1e-6, 0, 1)
    fast = 0.3 * np.clip(time / 10e-9, 0, 1)
    assert float(np.max(model.slope_stage(params, slow, step))) == 0.0
    assert float(np.max(model.slope_stage(params, fast, step))) > 100e-6


def test_slope_fit_refuses_a_stage_that_never_fires():
    move = np.linspace(0, 0.1, 200)
    with pytest.raises(model.ModelError, match="never drove"):
        model.fit_slope([(move, np.zeros(200))])


def test_slope_stage_fit_recovers_its_own_parameters():
    truth = (0.25, 2e-9, 250e-9, 0.05, 0.006, 14e-3, 4.4e-9, 2e-9)
    step = model.FIT_STEP
    windows = []
    for size, fall in ((0.1, 4e-9), (0.2, 6e-9), (0.3, 10e-9)):
        time = np.arange(0, model.SLOPE_WINDOW, step)
        move = size * np.clip((time - 2e-9) / fall, 0, 1) * np.clip(1 - (time - 2e-9 - fall) / 20e-9, 0, 1)
        windows.append((move, model.slope_stage(truth, move, step)))
    params, misfit = model.fit_slope(windows, start=(0.4, 4e-9, 100e-9, 0.06, 0.01, 10e-3, 3e-9, 1e-9))
    assert misfit < 0.02
    assert params[7] == pytest.approx(2e-9, abs=0.3e-9)
    for size, fall in ((0.25, 8e-9),):
        time = np.arange(0, model.SLOPE_WINDOW, step)
        move = size * np.clip((time - 2e-9) / fall, 0, 1)
        expected = model.slope_stage(truth, move, step)
        assert float(np.max(model.slope_stage(params, move, step))) == pytest.approx(float(np.max(expected)), rel=0.1)


def test_level_fit_recovers_delay_and_lag():
    step = model.FIT_STEP
    windows = []
    for size in (0.04, 0.1, 0.2):
        time = np.arange(0, 188e-9, step)
        error = np.where(time > 40e-9, size, 0.0)
        current = model.dead_zone(model.level_stage(10e-9, 6e-9, error, step), 0.012, 5.7e-3, 1e-3, 1e-3)
        windows.append((error, current))
    delay, lag = model.fit_level(windows, 0.012, 5.7e-3, 1e-3, 1e-3)
    assert delay == pytest.approx(10e-9, abs=0.6e-9)
    assert lag == pytest.approx(6e-9, rel=0.1)


# MODEL PARAMETERS

def test_parameter_text_refuses_gaps_and_non_numbers():
    params = {name: 1.0 for name in model.PARAMETER_ORDER}
    text = model.parameter_text(params)
    assert text.count(", .") == len(model.PARAMETER_ORDER)
    del params["C_GS"]
    with pytest.raises(model.ModelError, match="C_GS"):
        model.parameter_text(params)
    params["C_GS"] = float("nan")
    with pytest.raises(model.ModelError, match="C_GS"):
        model.parameter_text(params)


def test_every_parameter_exists_in_the_model():
    source = (ROOT / "model" / "ldo_model.sv").read_text()
    for name in model.PARAMETER_ORDER:
        assert f"parameter real {name} " in source, name
