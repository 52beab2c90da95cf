import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

VREF = 1.2
VREF_SOURCE = 10e3           # source resistance of VREF in the benches, ohm
NOMINAL_V = 1.8
LIGHT_LOAD = 100e-6
HEAVY_LOAD = 10e-3
BOOST_TEST = 20e-6           # sink on the amplifier tail for the boosted sweep, A
CAP_FREQUENCY = 10e6         # output node capacitance, Hz
CAP_LOW = 1e6                # gate node admittance, below the zero of R_z and C_c, Hz
CAP_HIGH = 30e6              # and near it, Hz
FB_STEP = (100e-9, 101e-9, 0.01, 1.5e-6)   # VOUT step for the divider: start, end, size, stop
DIVIDER_CODE_STEP = (16, 24, 100e-9, 100.1e-9, 4.1e-6)   # code step with VOUT held: from, to, start, end, stop
DIVIDER_CODE_WINDOW = 3.9e-6   # span of the code step fit, long enough for fb to settle, s

TEMPLATES = Path("benches")
TOP_NETLIST = Path("circuits/ldo_top.spice")
RESISTORS = Path("benches/source_resistors.inc")
STEP_DECK = Path("benches/step.sp")
MODEL_SOURCES = (Path("model/ldo_model.sv"), Path("model/ldo_model_tb.sv"))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# A pseudo-transient operating point is refused like a failed one.
ERROR_PATTERN = re.compile(
    r"(?i)^\s*error|\berror:|timestep too small|simulation\(s\) aborted|transient op"
    r"|can not be reused|\bmeas\b.*\bfailed|no such vector|singular matrix"
)
VALUE_PATTERN = re.compile(r"^\s*((?:mdl|model)_\w+)\s*=\s*(\S+)\s*$")
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# STIMULI
# Slope segments move VOUT with fb held: (start, size, fall time, time until the return, return time).
# Most turn back at their extreme, as a droop does, and one holds for the slow part of the recovery.
SLOPE_SEGMENTS = ((100e-9, 0.10, 4e-9, 4e-9, 12e-9),
                  (300e-9, 0.20, 6e-9, 6e-9, 20e-9),
                  (500e-9, 0.30, 10e-9, 10e-9, 25e-9),
                  (700e-9, 0.25, 5e-9, 5e-9, 15e-9),
                  (900e-9, 0.20, 15e-9, 15e-9, 30e-9),
                  (1100e-9, 0.30, 10e-9, 100e-9, 5e-9))
# Level segments step fb with VOUT held: (start, size at fb, edge, hold).
LEVEL_SEGMENTS = ((1500e-9, 0.04, 4e-9, 150e-9),
                  (1750e-9, 0.10, 4e-9, 150e-9),
                  (2000e-9, 0.20, 4e-9, 150e-9))
COUPLING_FALL = (20e-9, 0.06, 4e-9, 20e-9, 50e-9)
TRAN_STOP = 2250e-9
SLOPE_WINDOW = 80e-9
LEVEL_WINDOW = 150e-9
FIT_STEP = 50e-12
SLOPE_RESTARTS = 10
SLOPE_HOLD_LIMIT = 1e-6      # longest slow recovery of a slope stage, s
KNEE_START = 3e-3            # soft dead zone: first knee width, V
KNEE_RANGE = (0.1e-3, 30e-3)
KNEE_ITERATIONS = 400
MAX_DELAY = 35e-9            # the model keeps 40 ns of error history

# CODE STEP
# Code 16 to 24 and back, the largest steps after trim's first decision, at the trim load.
CODE_STEP_AT = 8e-6
CODE_STEP_WAIT = 2.25e-6      # nine 4 MHz clocks, from a code change to trim_sar's decision
CODE_STEP_HOLD = 6e-6
CODE_STEP_LOAD = 1e-3
CODE_STEP_SETTLE = 1e-6      # the model starts at its DC point, so it needs less time than the circuit


class ModelError(RuntimeError):
    pass


# PARSING

def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match or match.end() != len(text.strip()) and not text.strip()[match.end():].isalpha():
        raise ModelError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def check_log(text, name):
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise ModelError(f"{name}: ngspice reported: {line.strip()}")


def parse_values(text, names):
    """Return the named `name = value` lines of a log, refusing duplicates, gaps and non-numbers."""
    values = {}
    for line in text.splitlines():
        match = VALUE_PATTERN.match(line)
        if not match:
            continue
        name, number = match.groups()
        if name in values:
            raise ModelError(f"{name} printed twice")
        try:
            value = float(number)
        except ValueError:
            raise ModelError(f"{name} is not a number: {number}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite: {number}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError("values missing: " + ", ".join(missing))
    return {name: values[name] for name in names}


def read_table(path, columns):
    """Columns of a wrdata file with vector names, the scale first, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds no data")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    table = {"scale": data[:, 0]}
    for name in columns:
        if name not in header[1:]:
            raise ModelError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name)]
    return table


# PASS DEVICE

def soft_plus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def pass_law(vsg, specific, knee, slope):
    return specific * soft_plus((np.asarray(vsg) - knee) / slope) ** 2


def pass_vsg(current, specific, knee, slope):
    root = math.sqrt(current / specific)
    return knee + slope * math.log(math.expm1(root))


def fit_pass(vsg, current, low=30e-6, high=20e-3):
    """Specific current, knee and slope of I = I_S ln(1 + e^((V_SG - V_K)/S))^2, fitted on ln I."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    used = (current > low) & (current < high)
    if used.sum() < 10:
        raise ModelError("pass I-V has fewer than 10 points between 30 uA and 20 mA")
    x, y = vsg[used], np.log(current[used])

    def cost(knee, slope):
        shape = 2.0 * np.log(soft_plus((x - knee) / slope))
        offset = np.mean(y - shape)
        return float(np.sum((y - shape - offset) ** 2)), offset

    best = None
    for knee in np.linspace(x.min() - 0.3, x.max(), 60):
        for slope in np.geomspace(0.02, 0.3, 40):
            error, offset = cost(knee, slope)
            if best is None or error < best[0]:
                best = (error, knee, slope)
    _, knee, slope = best
    vector, _ = nelder_mead(lambda point: cost(point[0], math.exp(point[1]))[0], [knee, math.log(slope)], 0.05, 300)
    knee, slope = float(vector[0]), math.exp(vector[1])
    specific = math.exp(cost(knee, slope)[1])
    spread = float(np.max(np.abs(np.log(pass_law(x, specific, knee, slope)) - y)))
    return specific, knee, slope, spread


def fit_channel(vsg, high, low, step, low_current=100e-6, high_current=10e-3):
    """Relative current per volt of V_SD from two sweeps whose drains differ by step volts."""
    used = (high > low_current) & (high < high_current)
    if used.sum() < 5:
        raise ModelError("too few pass points between 0.1 and 10 mA for the drain dependence")
    return float(np.mean(low[used] / high[used] - 1.0) / step)


# BLOCK TRANSFERS

def fit_dead_zone(error, current):
    """Dead zone, gain, knee, limit and rest value of a current that rises past a threshold and saturates.
    The line through the 20 to 80% points starts a least-squares fit of the soft law below 80%."""
    error = np.asarray(error, dtype=float)
    current = np.asarray(current, dtype=float)
    order = np.argsort(error)
    error, current = error[order], current[order]
    rest = current[np.argmin(np.abs(error))]
    current = current - rest
    limit = float(np.max(current))
    if not limit > 0:
        raise ModelError("transfer never rises above its rest value")
    used = (current >= 0.2 * limit) & (current <= 0.8 * limit)
    if used.sum() < 3:
        raise ModelError("transfer has fewer than 3 points between 20 and 80% of its limit")
    gain, intercept = np.polyfit(error[used], current[used], 1)
    if not gain > 0:
        raise ModelError("transfer falls where it must rise")
    below = current <= 0.8 * limit

    def cost(vector):
        zone, log_gain, log_knee = vector
        knee = min(max(math.exp(log_knee), KNEE_RANGE[0]), KNEE_RANGE[1])
        law = dead_zone(error[below], zone, math.exp(log_gain), knee, limit)
        return float(np.sum((law - current[below]) ** 2))

    start = (float(-intercept / gain), math.log(gain), math.log(KNEE_START))
    vector, _ = nelder_mead(cost, start, 0.3, KNEE_ITERATIONS)
    knee = min(max(math.exp(vector[2]), KNEE_RANGE[0]), KNEE_RANGE[1])
    return float(vector[0]), math.exp(vector[1]), knee, limit, float(rest)


def fit_amplifier(fb, current, reference=VREF, window=1.5e-3):
    """Offset, largest current and tail current over gm of the amplifier's gate current against fb."""
    fb = np.asarray(fb, dtype=float)
    current = np.asarray(current, dtype=float)
    order = np.argsort(fb)
    fb, current = fb[order], current[order]
    crossings = np.where(np.diff(np.sign(current)) != 0)[0]
    if len(crossings) != 1:
        raise ModelError(f"amplifier current crosses zero {len(crossings)} times")
    index = crossings[0]
    zero = fb[index] - current[index] * (fb[index + 1] - fb[index]) / (current[index + 1] - current[index])
    near = np.abs(fb - zero) <= window
    if near.sum() < 2:
        raise ModelError("too few amplifier points near its balance")
    gm = float(np.polyfit(fb[near], current[near], 1)[0])
    if not gm > 0:
        raise ModelError("amplifier gate current falls as fb rises")
    tail = float((np.max(current) - np.min(current)) / 2)
    return float(zero - reference), tail, tail / gm


def current_at(fb, current, point):
    order = np.argsort(fb)
    return float(np.interp(point, np.asarray(fb)[order], np.asarray(current)[order]))


def fit_ratio(codes, ratios):
    """fb/vout = ratio_0 - step * code, with the largest misfit in steps."""
    step, ratio_0 = np.polyfit(codes, ratios, 1)
    if not step < 0:
        raise ModelError("divider ratio does not fall with the code")
    misfit = float(np.max(np.abs(ratio_0 + step * np.asarray(codes) - ratios)) / -step)
    return float(ratio_0), float(-step), misfit


def two_lags(elapsed, lagging, fast_range, slow_range, total=None):
    """Amplitudes and time constants of lagging = A_f exp(-t/tau_f) + A_s exp(-t/tau_s), from a grid of
    the two time constants that starts Nelder-Mead, with the amplitudes solved at each point (and held
    to A_f + A_s = total if given). Refuses a time constant at the edge of its range."""
    def solve(fast_tau, slow_tau):
        fast_shape, slow_shape = np.exp(-elapsed / fast_tau), np.exp(-elapsed / slow_tau)
        if total is None:
            amplitudes, *_ = np.linalg.lstsq(np.stack([fast_shape, slow_shape], axis=1), lagging, rcond=None)
        else:
            apart = fast_shape - slow_shape
            fast = float(np.dot(apart, lagging - total * slow_shape) / np.dot(apart, apart))
            amplitudes = np.array([fast, total - fast])
        misfit = lagging - amplitudes[0] * fast_shape - amplitudes[1] * slow_shape
        return amplitudes, float(np.dot(misfit, misfit))

    best = None
    for fast_tau in np.geomspace(*fast_range, 60):
        for slow_tau in np.geomspace(*slow_range, 60):
            if slow_tau < 1.5 * fast_tau:
                continue
            cost = solve(fast_tau, slow_tau)[1]
            if best is None or cost < best[0]:
                best = (cost, fast_tau, slow_tau)
    vector, _ = nelder_mead(lambda point: solve(*np.exp(point))[1], np.log(best[1:]), 0.1, 200)
    fast_tau, slow_tau = (float(value) for value in np.exp(vector))
    if not (fast_range[0] < fast_tau < slow_tau < slow_range[1]) or slow_tau < 1.5 * fast_tau:
        raise ModelError(f"time constants {fast_tau:.3g} and {slow_tau:.3g} s sit at the edge of their search")
    (fast, slow), _ = solve(fast_tau, slow_tau)
    return float(fast), fast_tau, float(slow), slow_tau


def feedback_law(elapsed, first, fast, fast_tau, final, slow_tau):
    """fb per volt of a VOUT step: first at once, then a fast part and the rest slowly to the final ratio."""
    elapsed = np.asarray(elapsed, dtype=float)
    return final - fast * np.exp(-elapsed / fast_tau) - (final - first - fast) * np.exp(-elapsed / slow_tau)


def fit_feedback(time, vout, fb, start, end):
    """fb per volt of a fast VOUT step: the share at once, a fast part with its time constant, the final
    ratio and the time constant of the rest. fb first dips below its share at once, as the speed-up
    capacitors' charge spreads into the tree, so the fast part can be negative. Also returns the worst
    misfit in ratio."""
    time = np.asarray(time, dtype=float)
    before = (time >= start - 20e-9) & (time <= start)
    after = time >= end
    if before.sum() < 2 or after.sum() < 20:
        raise ModelError("feedback step record is too short")
    size = float(np.mean(vout[after]) - np.mean(vout[before]))
    if abs(size) < 1e-4:
        raise ModelError("feedback step record holds no VOUT step")
    grid = np.arange(end, time[-1], 1e-9)
    elapsed = grid - end
    response = (np.interp(grid, time, fb) - np.mean(fb[before])) / size
    final = float(np.mean(response[elapsed >= 0.9 * elapsed[-1]]))
    try:
        fast, fast_tau, slow, slow_tau = two_lags(elapsed, final - response, (0.5e-9, 200e-9), (20e-9, 2e-6))
    except ModelError as failure:
        raise ModelError(f"feedback step {failure}") from None
    first = final - fast - slow
    worst = float(np.max(np.abs(feedback_law(elapsed, first, fast, fast_tau, final, slow_tau) - response)))
    return first, fast, fast_tau, final, slow_tau, worst


def series_branch(omega, capacitor, resistor):
    return 1j * omega * capacitor / (1 + 1j * omega * capacitor * resistor)


def fit_gate_node(low, high, coupling):
    """C_GS, C_GD, C_C and R_Z from (frequency, admittance) pairs: the gate's own admittance at a low and a
    high frequency with VOUT held, and the gate current per volt of VOUT at the low one with fb held.
    The high point gives the series branch once the total capacitance is known from the low one, and the
    low point's share of that branch is taken off again, so a few passes settle both."""
    (f_low, y_low), (f_high, y_high), (f_coupling, y_coupling) = low, high, coupling
    if not f_high > 3 * f_low > 0:
        raise ModelError("gate admittance frequencies are not a low and a high one")
    w_low, w_high, w_coupling = (2 * math.pi * f for f in (f_low, f_high, f_coupling))
    conductance, total = y_low.real, y_low.imag / w_low
    for _ in range(5):
        branch = y_high - conductance
        lost = w_high * total - branch.imag
        if not (lost > 0 and branch.real > 0):
            raise ModelError("gate admittance shows no resistor in series with C_c")
        reactive = branch.real ** 2 / lost
        miller = (lost + reactive) / w_high
        zero = branch.real / (branch.real ** 2 + reactive ** 2)
        share = series_branch(w_low, miller, zero)
        conductance = y_low.real - share.real
        total = miller + (y_low.imag - share.imag) / w_low
    direct = (y_coupling - series_branch(w_coupling, miller, zero)).imag / w_coupling
    ground = total - miller - direct
    if min(ground, direct, miller) <= 0:
        raise ModelError(f"gate node fit gives C_GS {ground:.3g}, C_GD {direct:.3g}, C_C {miller:.3g} F")
    return ground, direct, miller, zero


def code_step_law(elapsed, share, fast, fast_tau, slow_tau):
    """Share of a code step seen at fb with VOUT held: a share at once, a fast share and the rest slowly."""
    return feedback_law(elapsed, share, fast, fast_tau, 1.0, slow_tau)


def fit_code_step(time, fb, before, after, end, window=DIVIDER_CODE_WINDOW):
    """Share of a code step that fb takes at once (never below zero), a fast share with its time constant
    and the rest with a slower one, fitted on a 1 ns grid over the window from a code change at time end
    with VOUT held. before and after are fb's resistive values at the two codes. The first 2 ns are left
    out, because the tree's charge injection kicks fb against the step there. Returns the share at once,
    the fast share, the two time constants and the worst misfit in shares."""
    time = np.asarray(time, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(fb))):
        raise ModelError("code step record is not finite")
    size = after - before
    if abs(size) < 1e-4:
        raise ModelError("code step record holds no step in the resistive ratio")
    if time[0] > end or time[-1] < end + window:
        raise ModelError("code step record is too short")
    grid = np.arange(end + 2e-9, end + window, 1e-9)
    elapsed = grid - end
    response = (np.interp(grid, time, fb) - before) / size

    # fb can start against the step at some corners, and the share at once is then held at zero.
    ranges = (2e-9, 400e-9), (50e-9, 0.5 * window)
    try:
        fast, fast_tau, slow, slow_tau = two_lags(elapsed, 1.0 - response, *ranges)
        if 1.0 - fast - slow < 0:
            fast, fast_tau, slow, slow_tau = two_lags(elapsed, 1.0 - response, *ranges, total=1.0)
    except ModelError as failure:
        raise ModelError(f"code step {failure}") from None
    share = max(1.0 - fast - slow, 0.0)
    if not 0 <= share < 1 or fast < 0 or slow < 0:
        raise ModelError(f"code step's share at once {share:.3g}, fast {fast:.3g} and slow {slow:.3g} "
                         "are not shares of the step")
    worst = float(np.max(np.abs(code_step_law(elapsed, share, fast, fast_tau, slow_tau) - response)))
    return share, fast, fast_tau, slow_tau, worst


def fit_clamp(vsg, current):
    """MP_CH limit, and the V_SG where the clamp closes and over which it opens, from 10 and 90% of the limit."""
    order = np.argsort(vsg)
    vsg, current = np.asarray(vsg)[order], np.asarray(current)[order]
    limit = float(np.max(current))
    if not limit > 0:
        raise ModelError("MP_CH never pulls the gate up")
    low = float(np.interp(0.1 * limit, current, vsg))
    high = float(np.interp(0.9 * limit, current, vsg))
    if not np.all(np.diff(current[(vsg >= low) & (vsg <= high)]) >= -1e-3 * limit) or not high > low:
        raise ModelError("MP_CH clamp does not open steadily")
    soft = (high - low) / 0.8
    return limit, low - 0.1 * soft, soft


def clamp_share(vsg, closed, soft):
    return min(max((vsg - closed) / soft, 0.0), 1.0)


# SENSOR STAGES
# These follow the model's own equations for one sensor, so the fit sees what the model will do.

def threshold_current(move, level, knee, gain):
    """Zero below the threshold, a parabola over the knee and then a line of the gain."""
    over = np.maximum(np.asarray(move, dtype=float) - level, 0.0)
    return gain * np.where(over < knee, over * over / (2.0 * knee), over - knee / 2.0)


def first_order(drive, decay, start=0.0, chunk=256):
    """y[k] = decay * y[k-1] + drive[k], evaluated in chunks so the powers of decay stay in range."""
    drive = np.asarray(drive, dtype=float)
    result = np.empty(len(drive))
    state = start
    for begin in range(0, len(drive), chunk):
        part = drive[begin:begin + chunk]
        powers = decay ** np.arange(1, len(part) + 1)
        result[begin:begin + len(part)] = powers * (state + np.cumsum(part / powers))
        state = result[begin + len(part) - 1]
    return result


def slope_stage(params, move_record, step):
    """Gate current of a slope stage for an output move record (positive towards firing)."""
    keep, fast, hold, level, knee, gain, lag, delay = params
    change = np.diff(np.asarray(move_record, dtype=float), prepend=move_record[0])
    move = first_order((1.0 - keep) * change, 1.0 - step / fast) + first_order(keep * change, 1.0 - step / hold)
    target = threshold_current(move, level, knee, gain)
    samples = np.arange(len(target), dtype=float)
    target = np.interp(samples - delay / step, samples, target, left=0.0)
    return first_order(target * step / lag, 1.0 - step / lag)


def level_stage(delay, lag, error_record, step):
    """Lagged error of a level stage after its delay; the record starts at rest."""
    error = np.asarray(error_record, dtype=float)
    shift = int(round(delay / step))
    if shift > 0:
        error = np.concatenate([np.full(shift, error[0]), error[:len(error) - shift]])
    return first_order(error * step / lag, 1.0 - step / lag)


def dead_zone(error, zone, gain, knee, limit):
    """Current past a soft dead zone, zero at no error and clipped at the limit."""
    error = np.asarray(error, dtype=float)
    current = gain * knee * (soft_plus((error - zone) / knee) - soft_plus(-zone / knee))
    return np.clip(current, 0.0, limit)


def nelder_mead(cost, start, spread, iterations):
    points = [np.array(start, dtype=float)]
    for index in range(len(start)):
        point = np.array(start, dtype=float)
        point[index] += spread
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, len(points)):
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    values[index] = cost(points[index])
    best = int(np.argmin(values))
    return points[best], values[best]


SLOPE_START = (0.4, 15e-9, 100e-9, 0.08, 0.03, 4e-3, 1.3e-9, 1e-9)


def slope_from_vector(vector):
    keep = 1.0 / (1.0 + math.exp(-vector[0]))
    return (keep, *np.exp(vector[1:]))


def fit_slope(windows, step=FIT_STEP, start=SLOPE_START):
    """Slope stage parameters from windows of (output move record, gate current record)."""
    scale = max(float(np.max(current)) for _, current in windows)
    if not scale > 0:
        raise ModelError("slope stage never drove its gate device")

    def cost(vector):
        params = slope_from_vector(vector)
        # The windows cannot see a recovery much slower than a microsecond, so none is allowed.
        if min(params[1], params[2], params[6]) < 4 * step or params[2] > SLOPE_HOLD_LIMIT or params[4] < 1e-3 \
                or params[7] > 10e-9:
            return 1e9
        return sum(float(np.sum((slope_stage(params, move, step) - current) ** 2))
                   for move, current in windows) / scale ** 2

    # Restarts continue until one gains less than 1%, because the fast recovery and the gain trade
    # against each other along a shallow valley.
    vector = np.array([math.log(start[0] / (1 - start[0])), *np.log(start[1:])])
    value = math.inf
    for _ in range(SLOPE_RESTARTS):
        vector, latest = nelder_mead(cost, vector, 0.3, 250)
        settled = latest > 0.99 * value
        value = min(value, latest)
        if settled:
            break
    params = slope_from_vector(vector)
    samples = sum(len(current) for _, current in windows)
    return params, math.sqrt(value / samples)


def fit_level(windows, zone, gain, knee, limit, step=FIT_STEP):
    """Delay and lag of a level stage, on a grid of delays with a golden-section search of the lag at each."""
    def cost(delay, log_lag):
        lag = math.exp(log_lag)
        return sum(float(np.sum((dead_zone(level_stage(delay, lag, error, step), zone, gain, knee, limit) - current) ** 2))
                   for error, current in windows)

    golden = (math.sqrt(5) - 1) / 2
    best = None
    for delay in np.arange(0.0, MAX_DELAY + 0.25e-9, 0.5e-9):
        low, high = math.log(0.2e-9), math.log(200e-9)
        first, second = high - golden * (high - low), low + golden * (high - low)
        first_cost, second_cost = cost(delay, first), cost(delay, second)
        for _ in range(30):
            if first_cost < second_cost:
                high, second, second_cost = second, first, first_cost
                first = high - golden * (high - low)
                first_cost = cost(delay, first)
            else:
                low, first, first_cost = first, second, second_cost
                second = low + golden * (high - low)
                second_cost = cost(delay, second)
        value = min(first_cost, second_cost)
        if best is None or value < best[0]:
            best = (value, float(delay), math.exp((low + high) / 2))
    _, delay, lag = best
    if lag < 0.3e-9 or lag > 150e-9 or delay >= MAX_DELAY:
        raise ModelError(f"level stage delay {delay:.3g} s or lag {lag:.3g} s sits at the edge of its search")
    return delay, lag


def resample(time, values, start, length, step=FIT_STEP):
    grid = np.arange(start, start + length, step)
    return np.interp(grid, time, values)


# STIMULI

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def output_wave(sign, coupling=False):
    """VOUT record: slope segments in the firing direction (sign -1 falls, +1 rises)."""
    points = [(0.0, NOMINAL_V)]
    segments = ((COUPLING_FALL,) if coupling else ()) + SLOPE_SEGMENTS
    for index, (start, size, edge, turn, back) in enumerate(segments):
        direction = -sign if coupling and index == 0 else sign
        extreme = NOMINAL_V + direction * size
        points += [(start, NOMINAL_V), (start + edge, extreme), (start + turn, extreme),
                   (start + turn + back, NOMINAL_V)]
    return pwl(points)


def feedback_wave(sign):
    points = [(0.0, VREF)]
    for start, size, edge, hold in LEVEL_SEGMENTS:
        points += [(start, VREF), (start + edge, VREF + sign * size), (start + hold, VREF + sign * size),
                   (start + hold + edge, VREF)]
    return pwl(points)


# DECKS

def render(template, fields):
    deck = template
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_0-9]+@", deck)
    if leftover:
        raise ModelError("deck template fields not filled: " + ", ".join(sorted(set(leftover))))
    return deck


def run_deck(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path.resolve())], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {name}, see {log}")
    check_log(result.stdout, name)
    return result.stdout


def load_on_edge(step_text):
    """Time at which the step deck's load programme first rises."""
    for line in step_text.splitlines():
        if line.upper().startswith("VLOAD"):
            inside = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
            if not inside:
                break
            numbers = [spice_number(token) for token in inside.group(1).split()]
            if len(numbers) % 2 or len(numbers) < 4:
                raise ModelError("step deck's load programme has an odd number of values")
            pairs = list(zip(numbers[0::2], numbers[1::2]))
            for (time, value), (_, after) in zip(pairs, pairs[1:]):
                if after > value:
                    return time
            raise ModelError("step deck's load programme never rises")
    raise ModelError("step deck has no VLOAD pwl line")


def transistor_deck(setup, control, load=None, code_bit=None, at=None, falling=False):
    """The step bench's circuit through the corner's netlist, with its own control, and optionally
    a fixed load and one code bit that rises (or falls) at a given time."""
    root = setup["root"]
    text = (root / STEP_DECK).read_text()
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if line.strip().lower() == ".control":
            break
        if load is not None and words[:1] == ["VLOAD"]:
            line = f"VLOAD iload_set 0 {load:.6g}"
        if words[:1] == [".include"]:
            body += included(root / "benches" / words[1], code_bit, at, falling)
            continue
        body.append(line)
    else:
        raise ModelError("step deck has no .control section")
    head = [lines[0], f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    return "\n".join(head + body + control + [".end"]) + "\n"


def included(path, code_bit, at, falling=False):
    """Lines that stand for one of the step deck's includes: the fixture and mission set-up are
    read in, without the leaf cells that the netlist already holds."""
    if path.name == "cells.inc":
        return []
    if path.name not in ("fixture.inc", "mission.inc"):
        return [f'.include "{path.resolve()}"']
    result = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            result += included(path.parent / words[1], code_bit, at, falling)
            continue
        if code_bit is not None and words[:1] == [f"VC{code_bit}"]:
            before, after = ("{vddl}", "0") if falling else ("0", "{vddl}")
            line = f"VC{code_bit} {words[1]} 0 pwl(0 {before} {at:.6g} {before} {at + 2e-9:.6g} {after})"
        result.append(line)
    return result


def step_deck(setup):
    """The step bench's load-on edge, measured as the step bench measures it, and the highest
    output over the microsecond after the edge, as the model testbench reads it."""
    edge = load_on_edge((setup["root"] / STEP_DECK).read_text())
    stop = edge + 1e-6
    control = [".control", "save v(vload)", f"tran 1n {stop:.6g} {edge - 1e-6:.6g} 10n",
               f"meas tran v_start avg v(vload) from={edge - 0.5e-6:.6g} to={edge:.6g}",
               f"meas tran v_low min v(vload) from={edge:.6g} to={stop:.6g}",
               f"meas tran v_high max v(vload) from={edge:.6g} to={stop:.6g}",
               "let undershoot = (v_start - v_low)*1000",
               "let rise = (v_high - v_start)*1000",
               'echo "mdl_step_undershoot_mv = $&undershoot"',
               'echo "mdl_step_rise_mv = $&rise"', ".endc"]
    return transistor_deck(setup, control)


def code_step_deck(setup, falling):
    """Code 16 to 24 (or back) at 1 mA, read when trim_sar takes its decision and when settled."""
    at, wait, hold = CODE_STEP_AT, CODE_STEP_WAIT, CODE_STEP_HOLD
    control = [".control", "save v(vload)", f"tran 1n {at + hold:.6g} {at - 1e-6:.6g} 5n",
               f"meas tran v_wait find v(vload) at={at + wait:.6g}",
               f"meas tran v_final avg v(vload) from={at + hold - 100e-9:.6g} to={at + hold:.6g}",
               "let short = (v_final - v_wait)*1000",
               'echo "mdl_code_step_short_mv = $&short"', ".endc"]
    return transistor_deck(setup, control, load=CODE_STEP_LOAD, code_bit=3, at=at, falling=falling)


# MODEL RUN

PARAMETER_ORDER = (
    "C_GS", "C_GD", "C_C", "R_Z", "C_OUT", "PASS_IS", "PASS_VT", "PASS_SLOPE", "PASS_LAMBDA", "PASS_VSD",
    "AMP_TAIL", "AMP_VLIN", "AMP_VLIN_POWER", "AMP_OFFSET", "AMP_GOUT", "AMP_VG",
    "DIV_RATIO_0", "DIV_RATIO_STEP", "DIV_RES", "DIV_CAP_RATIO", "DIV_CAP_FAST", "DIV_CAP_FAST_TAU", "DIV_TAU",
    "DIV_CODE_SHARE", "DIV_CODE_FAST", "DIV_CODE_FAST_TAU", "DIV_CODE_SLOW_TAU",
    "DIS_DELAY", "DIS_LAG", "DIS_PD_REST", "DIS_SRC_REST", "DIS_PD_DZ", "DIS_PD_G", "DIS_PD_KNEE", "DIS_PD_LIMIT", "DIS_SRC_DZ", "DIS_SRC_G", "DIS_SRC_KNEE", "DIS_SRC_LIMIT",
    "DIS_BOOST_DZ", "DIS_BOOST_G", "DIS_BOOST_KNEE", "DIS_BOOST_LIMIT",
    "DIS_SLOPE_KEEP", "DIS_SLOPE_FAST", "DIS_SLOPE_HOLD", "DIS_SLOPE_TH", "DIS_SLOPE_KNEE", "DIS_SLOPE_G",
    "DIS_SLOPE_LAG", "DIS_SLOPE_DELAY", "DIS_GATE_LIMIT",
    "CHG_DELAY", "CHG_LAG", "CHG_CH_REST", "CHG_SK_REST", "CHG_CH_DZ", "CHG_CH_G", "CHG_CH_KNEE", "CHG_CH_LIMIT", "CHG_SK_DZ", "CHG_SK_G", "CHG_SK_KNEE", "CHG_SK_LIMIT",
    "CHG_BOOST_DZ", "CHG_BOOST_G", "CHG_BOOST_KNEE", "CHG_BOOST_LIMIT",
    "CHG_SLOPE_KEEP", "CHG_SLOPE_FAST", "CHG_SLOPE_HOLD", "CHG_SLOPE_TH", "CHG_SLOPE_KNEE", "CHG_SLOPE_G",
    "CHG_SLOPE_LAG", "CHG_SLOPE_DELAY", "CHG_GATE_LIMIT", "CHG_CLAMP_VSG", "CHG_CLAMP_SOFT",
)


def parameter_text(params):
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing:
        raise ModelError("model parameters missing: " + ", ".join(missing))
    for name, value in params.items():
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite")
    return "".join(f"        , .{name}({params[name]:.6e})\n" for name in PARAMETER_ORDER)


def compile_model(folder, params, root):
    (folder / "model_parameters.svh").write_text(parameter_text(params))
    image = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-DMODEL_PARAMETERS", f"-I{folder}", "-o", str(image)]
    command += [str(root / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model_compile.log").write_text(result.stdout)
    if result.returncode != 0 or result.stdout.strip():
        raise ModelError(f"iverilog failed on the model, see {folder / 'model_compile.log'}")
    return image


def run_model(image, folder, name, plusargs, names):
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{arg}" for arg in plusargs], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "model_error" in result.stdout:
        raise ModelError(f"model run {name} failed, see {folder / (name + '.log')}")
    return parse_values(result.stdout, names)


# FITTING AT THE CORNER

def fit_corner(setup, report):
    folder = setup["folder"]
    vdd = setup["vdd"]
    params = {"PASS_VSD": vdd - NOMINAL_V}
    base = {"HEADER": setup["header"], "NETLIST": setup["netlist"]}

    # Pass device
    run_deck(render(setup["templates"]["pass"], {**base, "DRAIN_HIGH": NOMINAL_V, "DRAIN_LOW": NOMINAL_V - 0.3}),
             folder, "pass")
    high = read_table(folder / "pass_high.txt", ["i(vd)"])
    low = read_table(folder / "pass_low.txt", ["i(vd)"])
    specific, knee, slope, spread = fit_pass(high["scale"], high["i(vd)"])
    params.update(PASS_IS=specific, PASS_VT=knee, PASS_SLOPE=slope,
                  PASS_LAMBDA=fit_channel(high["scale"], high["i(vd)"], low["i(vd)"], 0.3))
    vsg_light = pass_vsg(LIGHT_LOAD, specific, knee, slope)
    vsg_heavy = pass_vsg(HEAVY_LOAD, specific, knee, slope)
    report["pass_fit_spread_pct"] = 100 * (math.exp(spread) - 1)
    gate_light, gate_heavy = vdd - vsg_light, vdd - vsg_heavy

    # Node capacitances and divider transfer
    fb_start, fb_end, fb_size, fb_stop = FB_STEP
    text = run_deck(render(setup["templates"]["nodes"], {
        **base, "TOP": setup["top"], "GATE_LIGHT": f"{gate_light:.6f}", "GATE_HEAVY": f"{gate_heavy:.6f}",
        "FREQUENCY": f"{CAP_FREQUENCY:.6g}", "CAP_LOW": f"{CAP_LOW:.6g}", "CAP_HIGH": f"{CAP_HIGH:.6g}",
        "FB_STEP_AT": f"{fb_start:.6g}", "FB_STEP_END": f"{fb_end:.6g}",
        "FB_STEP_TO": f"{NOMINAL_V + fb_size:.6g}", "FB_STOP": f"{fb_stop:.6g}"}), folder, "nodes")
    loads = ("light", "heavy")
    names = [f"mdl_gate_{part}_{point}_{load}" for load in loads for point in ("low", "high") for part in "gc"]
    names += [f"mdl_coupling_{part}_{load}" for load in loads for part in "gc"]
    nodes = parse_values(text, names + [f"mdl_c_out_{load}" for load in loads] + ["mdl_vref_current"])
    report["vref_current"] = nodes["mdl_vref_current"]
    output = [nodes[f"mdl_c_out_{load}"] for load in loads]
    if min(output) <= 0:
        raise ModelError("the output node capacitance came out negative")

    def admittance(name, frequency):
        return frequency, complex(nodes[name.format("g")], 2 * math.pi * frequency * nodes[name.format("c")])

    gate_fits = [fit_gate_node(admittance(f"mdl_gate_{{}}_low_{load}", CAP_LOW),
                               admittance(f"mdl_gate_{{}}_high_{load}", CAP_HIGH),
                               admittance(f"mdl_coupling_{{}}_{load}", CAP_LOW)) for load in loads]
    ground, direct, miller, zero = (float(np.mean(values)) for values in zip(*gate_fits))
    params.update(C_GS=ground, C_GD=direct, C_C=miller, R_Z=zero, C_OUT=float(np.mean(output)))
    step = read_table(folder / "nodes_fb.txt", ["v(vout)", "v(fb)"])
    first, fast, fast_tau, _, slow_tau, report["divider_move_misfit"] = fit_feedback(
        step["scale"], step["v(vout)"], step["v(fb)"], fb_start, fb_end)
    params.update(DIV_CAP_RATIO=first, DIV_CAP_FAST=fast, DIV_CAP_FAST_TAU=fast_tau, DIV_TAU=slow_tau)

    # Divider law
    code_from, code_to, code_at, code_end, code_stop = DIVIDER_CODE_STEP
    run_deck(render(setup["templates"]["divider"], {
        **base, "CODE_FROM": code_from, "CODE_TO": code_to, "CODE_AT": f"{code_at:.6g}",
        "CODE_END": f"{code_end:.6g}", "CODE_STOP": f"{code_stop:.6g}"}), folder, "divider")
    divider = read_table(folder / "divider.txt", ["ratio", "string"])
    ratio_0, ratio_step, misfit = fit_ratio(divider["scale"], divider["ratio"])
    params.update(DIV_RATIO_0=ratio_0, DIV_RATIO_STEP=ratio_step,
                  DIV_RES=NOMINAL_V / float(np.mean(divider["string"])))
    report["divider_misfit_lsb"] = misfit
    code = read_table(folder / "divider_code.txt", ["v(fb)"])
    before, after = (NOMINAL_V * float(np.interp(tap, divider["scale"], divider["ratio"]))
                     for tap in (code_from, code_to))
    (params["DIV_CODE_SHARE"], params["DIV_CODE_FAST"], params["DIV_CODE_FAST_TAU"], params["DIV_CODE_SLOW_TAU"],
     report["divider_code_misfit"]) = fit_code_step(code["scale"], code["v(fb)"], before, after, code_end)

    # Amplifier
    run_deck(render(setup["templates"]["amp"], {**base, "GATE_REST": f"{gate_light:.6f}",
                                                "GATE_HEAVY": f"{gate_heavy:.6f}", "BOOST": f"{BOOST_TEST:.6g}"}),
             folder, "amp")
    rest = read_table(folder / "amp_rest.txt", ["i(vgate)"])
    heavy = read_table(folder / "amp_heavy.txt", ["i(vgate)"])
    boosted = read_table(folder / "amp_boost.txt", ["i(vgate)"])
    offset, tail, linear = fit_amplifier(rest["scale"], rest["i(vgate)"])
    _, tail_boost, linear_boost = fit_amplifier(boosted["scale"], boosted["i(vgate)"])
    if not tail_boost > tail:
        raise ModelError("the boost sink did not raise the amplifier's tail")
    params.update(AMP_OFFSET=offset, AMP_TAIL=tail, AMP_VLIN=linear, AMP_VG=gate_light,
                  AMP_VLIN_POWER=math.log(linear_boost / linear) / math.log(tail_boost / tail),
                  AMP_GOUT=-current_at(heavy["scale"], heavy["i(vgate)"], VREF + offset) / (gate_heavy - gate_light))
    report["amp_gm_us"] = 1e6 * tail / linear

    # Compensation devices
    run_deck(render(setup["templates"]["pass_comp"], {**base, "GATE_HEAVY": f"{gate_heavy:.6f}",
                                                      "GATE_LOW": f"{vdd - 2.0:.4f}", "GATE_HIGH": f"{vdd - 0.3:.4f}",
                                                      "VDD": vdd}),
             folder, "pass_comp")
    clamp = read_table(folder / "clamp.txt", ["i(vgate)"])
    limit, closed, soft = fit_clamp(vdd - clamp["scale"], clamp["i(vgate)"])
    params.update(CHG_GATE_LIMIT=limit, CHG_CLAMP_VSG=closed, CHG_CLAMP_SOFT=soft,
                  DIS_GATE_LIMIT=parse_values((folder / "pass_comp.log").read_text(), ["mdl_pd_limit"])["mdl_pd_limit"])

    # Sensors
    tran = {"STEP": "0.04n", "STOP": f"{TRAN_STOP:.6g}", "MAXSTEP": "0.1n", "RESISTORS": setup["resistors"]}
    run_deck(render(setup["templates"]["discharge"], {**base, **tran, "GATE": f"{gate_heavy:.6f}",
                                                      "VOUT_WAVE": output_wave(-1), "FB_WAVE": feedback_wave(-1)}),
             folder, "discharge")
    fit_sensor(folder, "discharge", params, report)
    run_deck(render(setup["templates"]["charge"], {**base, **tran, "GATE": f"{gate_heavy:.6f}",
                                                   "VOUT_WAVE": output_wave(1, coupling=True),
                                                   "FB_WAVE": feedback_wave(1)}),
             folder, "charge")
    share = clamp_share(vsg_heavy, closed, soft)
    if share < 0.05:
        raise ModelError("MP_CH clamp is nearly closed at the 10 mA gate, where the charge sensor deck holds it")
    fit_sensor(folder, "charge", params, report, share)
    return params


def fit_sensor(folder, sensor, params, report, share=1.0):
    if sensor == "discharge":
        prefix, sign, gate_name, outputs = "DIS", -1, "pd", (("PD", "pd"), ("SRC", "src"), ("BOOST", "boost"))
        main = "src"
    else:
        prefix, sign, gate_name, outputs = "CHG", 1, "ch", (("CH", "ch"), ("SK", "sk"), ("BOOST", "boost"))
        main = "sk"
    columns = [name for _, name in outputs]
    transfer = read_table(folder / f"{sensor}_dc.txt", columns)
    error = sign * (transfer["scale"] - VREF)
    for key, name in outputs:
        zone, gain, knee, limit, rest = fit_dead_zone(error, transfer[name])
        params.update({f"{prefix}_{key}_DZ": zone, f"{prefix}_{key}_G": gain, f"{prefix}_{key}_KNEE": knee,
                       f"{prefix}_{key}_LIMIT": limit})
        if key != "BOOST":
            params[f"{prefix}_{key}_REST"] = rest

    record = read_table(folder / f"{sensor}_tran.txt", ["v(vout)", "v(fb)"] + columns)
    time = record["scale"]
    gate = record[gate_name]
    if sensor == "charge":
        # The fall couples C_c and the devices onto the gate source; that share of the rises is taken off.
        start, size, *_ = COUPLING_FALL
        window = (time >= start - 10e-9) & (time < start)
        base = float(np.mean(gate[window]))
        span = (time >= start) & (time <= start + 10e-9)
        excess = gate[span] - base
        charge = float(np.sum((excess[1:] + excess[:-1]) * np.diff(time[span])) / 2)
        coupling = charge / -size
        gate = gate - base - coupling * np.gradient(record["v(vout)"], time)
        report["charge_gate_coupling_pf"] = coupling * 1e12
    gate = gate / share

    move = sign * (record["v(vout)"] - NOMINAL_V)
    windows = [(resample(time, move, start - 2e-9, SLOPE_WINDOW), resample(time, gate, start - 2e-9, SLOPE_WINDOW))
               for start, *_ in SLOPE_SEGMENTS]
    slope, misfit = fit_slope(windows)
    for name, value in zip(("KEEP", "FAST", "HOLD", "TH", "KNEE", "G", "LAG", "DELAY"), slope):
        params[f"{prefix}_SLOPE_{name}"] = value
    report[f"{sensor}_slope_misfit_ua"] = misfit * max(float(np.max(current)) for _, current in windows) * 1e6

    level_error = sign * (record["v(fb)"] - VREF)
    level_windows = [(resample(time, level_error, start - 40e-9, LEVEL_WINDOW + 38e-9),
                      resample(time, record[main] - params[f"{prefix}_{main.upper()}_REST"], start - 40e-9,
                               LEVEL_WINDOW + 38e-9))
                     for start, *_ in LEVEL_SEGMENTS]
    key = "SRC" if sensor == "discharge" else "SK"
    params[f"{prefix}_DELAY"], params[f"{prefix}_LAG"] = fit_level(
        level_windows, params[f"{prefix}_{key}_DZ"], params[f"{prefix}_{key}_G"], params[f"{prefix}_{key}_KNEE"],
        params[f"{prefix}_{key}_LIMIT"])


# MAIN

def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [key for key in needed if not os.environ.get(key)]
    if missing:
        raise ModelError("environment lacks " + ", ".join(missing))
    root = Path.cwd()
    setup = {
        "root": root,
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "top": root / TOP_NETLIST,
        "resistors": root / RESISTORS,
        "templates": {},
    }
    for path in [setup["top"], setup["resistors"], root / STEP_DECK] + [root / source for source in MODEL_SOURCES]:
        if not path.is_file():
            raise ModelError(f"{path} not found")
    for name in ("pass", "nodes", "divider", "amp", "pass_comp", "discharge", "charge"):
        path = root / TEMPLATES / f"model_{name}.sp.in"
        if not path.is_file():
            raise ModelError(f"{path} not found")
        setup["templates"][name] = path.read_text()
    return setup


STEP_NAMES = ["model_v_start", "model_v_low", "model_undershoot_mv", "model_rise_mv"]


def main():
    setup = environment()
    folder = setup["folder"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    report = {}
    params = fit_corner(setup, report)

    image = compile_model(folder, params, setup["root"])
    # The benches feed VREF through its source resistance, which the pin's own current drops across.
    vref_uv = round((VREF - VREF_SOURCE * report["vref_current"]) * 1e6)
    vin_mv = round(setup["vdd"] * 1e3)
    step = run_model(image, folder, "model_step",
                     ["mode=step", f"vin_mv={vin_mv}", f"vref_uv={vref_uv}", f"load_from_ua={LIGHT_LOAD * 1e6:.0f}",
                      f"load_to_ua={HEAVY_LOAD * 1e6:.0f}"], STEP_NAMES)
    model_mv = step["model_undershoot_mv"]

    figures = {}
    if setup["corner"] == "tt":
        text = run_deck(step_deck(setup), folder, "step")
        transistor = parse_values(text, ["mdl_step_undershoot_mv", "mdl_step_rise_mv"])
        figures["undershoot_transistor_mv"] = transistor["mdl_step_undershoot_mv"]
        figures["undershoot_error_mv"] = abs(model_mv - transistor["mdl_step_undershoot_mv"])
        figures["rise_after_on_transistor_mv"] = transistor["mdl_step_rise_mv"]

        # Code steps both ways, short of their final output when trim_sar decides (positive when short)
        for direction, start_code, end_code in (("up", 16, 24), ("down", 24, 16)):
            falling = direction == "down"
            text = run_deck(code_step_deck(setup, falling), folder, f"code_step_{direction}")
            transistor_short = parse_values(text, ["mdl_code_step_short_mv"])["mdl_code_step_short_mv"]
            code = run_model(image, folder, f"model_code_step_{direction}",
                             ["mode=code_step", f"code={start_code}", f"code_to={end_code}", f"vin_mv={vin_mv}",
                              f"vref_uv={vref_uv}", f"load_from_ua={CODE_STEP_LOAD * 1e6:.0f}",
                              f"settle_ns={CODE_STEP_SETTLE * 1e9:.0f}", f"hold_ns={CODE_STEP_HOLD * 1e9:.0f}",
                              f"wait_ns={CODE_STEP_WAIT * 1e9:.0f}"], ["model_vout_wait", "model_vout_final"])
            model_short = (code["model_vout_final"] - code["model_vout_wait"]) * 1e3
            sign = -1.0 if falling else 1.0
            figures[f"code_step_{direction}_short_transistor_mv"] = sign * transistor_short
            figures[f"code_step_{direction}_short_model_mv"] = sign * model_short

    print(f"undershoot_model_mv = {model_mv:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"rise_after_on_model_mv = {step['model_rise_mv']:.2f}")
    print(f"pass_fit_spread_pct = {report['pass_fit_spread_pct']:.2f}")
    print(f"divider_misfit_lsb = {report['divider_misfit_lsb']:.3f}")
    print(f"model_vout_light_v = {step['model_v_start']:.4f}")
    print(f"c_gs_pf = {params['C_GS'] * 1e12:.3f}")
    print(f"c_gd_pf = {params['C_GD'] * 1e12:.3f}")
    print(f"c_c_pf = {params['C_C'] * 1e12:.3f}")
    print(f"r_z_ohm = {params['R_Z']:.1f}")
    print(f"divider_code_share = {params['DIV_CODE_SHARE']:.3f}")
    print(f"divider_move_fast = {params['DIV_CAP_FAST']:.3f}")
    print(f"divider_move_fast_tau_ns = {params['DIV_CAP_FAST_TAU'] * 1e9:.1f}")
    print(f"divider_move_slow_tau_ns = {params['DIV_TAU'] * 1e9:.1f}")
    print(f"divider_move_misfit = {report['divider_move_misfit']:.4f}")
    print(f"divider_code_fast = {params['DIV_CODE_FAST']:.3f}")
    print(f"divider_code_fast_tau_ns = {params['DIV_CODE_FAST_TAU'] * 1e9:.1f}")
    print(f"divider_code_slow_tau_ns = {params['DIV_CODE_SLOW_TAU'] * 1e9:.1f}")
    print(f"divider_code_misfit = {report['divider_code_misfit']:.3f}")
    print(f"amp_gm_us = {report['amp_gm_us']:.2f}")
    print(f"discharge_slope_gain_ms = {params['DIS_SLOPE_G'] * 1e3:.3f}")
    print(f"discharge_slope_threshold_mv = {params['DIS_SLOPE_TH'] * 1e3:.1f}")
    print(f"discharge_slope_delay_ns = {params['DIS_SLOPE_DELAY'] * 1e9:.2f}")
    print(f"discharge_slope_misfit_ua = {report['discharge_slope_misfit_ua']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
