"""Two-node hand check of the load steps and of the sensor loop's damping."""
import math

import numpy as np

# NODES
C_L = 200e-12
C_C = 8.0e-12
C_GS = 2.5e-12
D = C_GS * C_L + C_C * (C_GS + C_L)

# PASS DEVICE
# V_SG at 0.1, 1 and 10 mA from the pass_iv block deck (schematic)
PASS_VSG = {
    "tt": (0.8612, 0.99407, 1.2215),
    "ss_hot": (0.80327, 0.95664, 1.2158),
}
PASS_GM = {"tt": (1.89e-3, 15.1e-3, 62.4e-3), "ss_hot": (1.62e-3, 13.2e-3, 54.2e-3)}
LOADS = (0.1e-3, 1e-3, 10e-3)


def pass_current(vsg, corner):
    """ln(I) linear in V_SG between the deck's three points, extended past them."""
    points = PASS_VSG[corner]
    logs = [math.log(load) for load in LOADS]
    if vsg <= points[1]:
        v0, v1, l0, l1 = points[0], points[1], logs[0], logs[1]
    else:
        v0, v1, l0, l1 = points[1], points[2], logs[1], logs[2]
    return math.exp(l0 + (l1 - l0) * (vsg - v0) / (v1 - v0))


# SENSOR LOOP DAMPING
def damping(gm, c_d, gain_gate, gain_out, lag):
    """Least damping ratio of the sensor loop's roots, the sensor's currents through a first-order lag."""
    a = (C_L + C_C) * (C_GS + C_C)
    b = C_GS + C_C
    s = np.polynomial.Polynomial([0, 1])
    lag_poly = 1 + lag * s
    poly = lag_poly * s * s * a + s * gain_out * b - (s * C_C - gm) * (s * C_C * lag_poly + c_d * s + gain_gate)
    roots = poly.roots()
    worst = 1.0
    for root in roots:
        if abs(root.imag) > 1e-9 * abs(root) or root.real > 0:
            worst = min(worst, -root.real / abs(root))
    return worst


# LOAD STEP INTEGRATION
def step(corner, load_from, load_to, c_d, lag, gain_gate, gain_out, dead_zone, gate_limit, out_limit,
         amp_current=40e-6, t_end=200e-9, dt=2e-12):
    """Extreme excursion of VOUT for a 5 ns load edge, from the two node equations.

    The slope current C_d*dV/dt acts only in the direction that corrects the
    output and passes through a first-order lag; the level currents act past
    the dead zone (referred to VOUT) and stop at their limits.
    """
    sign = 1.0 if load_to > load_from else -1.0
    vsg = PASS_VSG[corner][LOADS.index(load_from)]
    v_out = 0.0
    slope_current = 0.0
    level_current = 0.0
    previous = 0.0
    extreme = 0.0
    time = 0.0
    while time < t_end:
        load = load_from + (load_to - load_from) * min(time / 5e-9, 1.0)
        pass_i = pass_current(vsg, corner)
        error = -sign * v_out
        slope_target = c_d * max(0.0, -sign * previous)
        level_target = max(0.0, error - dead_zone)
        slope_current += (slope_target - slope_current) * dt / lag
        level_current += (level_target - level_current) * dt / lag
        gate_i = min(slope_current + gain_gate * level_current, gate_limit)
        out_i = min(gain_out * level_current, out_limit)
        amp_i = amp_current if error > dead_zone else 0.0
        # gate node charge (positive current lowers the gate for sign 1, raises it for -1)
        i_gate = sign * (gate_i + amp_i)
        i_out = pass_i - load + sign * out_i
        # solve both nodes: [C_gs+C_c, -C_c; -C_c, C_L+C_c] d[vg, vo] = [-i_gate, i_out], vsg = -vg
        det = (C_GS + C_C) * (C_L + C_C) - C_C * C_C
        dvg = (-i_gate * (C_L + C_C) + C_C * i_out) / det
        dvo = ((C_GS + C_C) * i_out - C_C * i_gate) / det
        vsg -= dvg * dt
        v_out += dvo * dt
        previous = dvo
        extreme = max(extreme, -sign * v_out)
        time += dt
    return extreme


# SENSORS AS BUILT
# C_d in effect is the gate charge moved by the output's extreme over the output's
# excursion, and the lag is the delay from the 20 mV crossing to 0.1 mA on the gate,
# both from the sensor_delay and charge_delay block decks and the step bench (schematic).
PLAN = {"c_d": 15e-12, "lag": 1e-9, "gain_gate": 60e-6, "gain_out": 4.5e-3}
DISCHARGE = {"c_d": 7.3e-12, "lag": 3.6e-9, "gain_gate": 1.30e-3, "gain_out": 3.9e-3}
CHARGE = {"c_d": 18.9e-12, "lag": 4.3e-9, "gain_gate": 0.1e-6, "gain_out": 2.1e-3}
DEAD_ZONE = 0.025


def excursion(corner, on, sensor):
    loads = (0.1e-3, 10e-3) if on else (10e-3, 0.1e-3)
    return 1e3 * step(corner, *loads, sensor["c_d"], sensor["lag"], sensor["gain_gate"],
                      sensor["gain_out"], DEAD_ZONE, 3e-3, 5e-3)


def main():
    print("| Sensor | tt undershoot | tt overshoot | ss_hot undershoot | ss_hot overshoot |")
    print("|---|---|---|---|---|")
    none = {"c_d": 0.0, "lag": 1e-9, "gain_gate": 0.0, "gain_out": 0.0}
    for name, falling, rising in (("amplifier only", none, none), ("plan, 15 pF in 1 ns", PLAN, PLAN),
                                  ("as built", DISCHARGE, CHARGE)):
        cells = [f"{excursion(corner, on, falling if on else rising):.0f} mV"
                 for corner in ("tt", "ss_hot") for on in (True, False)]
        print(f"| {name} | " + " | ".join(cells) + " |")
    print()
    print("| Load | gm | Discharge sensor | Charge sensor | Plan |")
    print("|---|---|---|---|---|")
    for load, gm in zip(LOADS, PASS_GM["tt"]):
        ratios = [damping(gm, s["c_d"], s["gain_gate"], s["gain_out"], s["lag"]) for s in (DISCHARGE, CHARGE, PLAN)]
        print(f"| {load * 1e3:g} mA | {gm * 1e3:.2f} mS | " + " | ".join("overdamped" if r >= 1 else f"{r:.2f}" for r in ratios) + " |")


if __name__ == "__main__":
    main()
