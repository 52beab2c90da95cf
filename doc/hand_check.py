"""Three-node hand check of the load steps and of the sensor loop's damping."""
import math

import numpy as np

# NODES
C_L = 200e-12
C_C = 8.0e-12
C_GS = 2.5e-12
D = C_GS * C_L + C_C * (C_GS + C_L)
C_SERIES = 1.0 / (1.0 / C_GS + 1.0 / C_C + 1.0 / C_L)  # seen by R_z, sets R_z's pole

# PASS DEVICE
# V_SG and gm at 0.1, 1 and 10 mA from the pass_iv block deck (schematic)
PASS_VSG = {
    "tt": (0.8612, 0.99407, 1.2215),
    "ss_hot": (0.80327, 0.95664, 1.2158),
    "ff_hot": (0.67719, 0.82923, 1.0726),
}
PASS_GM = {
    "tt": (1.89e-3, 15.1e-3, 62.4e-3),
    "ss_hot": (1.62e-3, 13.2e-3, 54.2e-3),
    "ff_hot": (1.62e-3, 13.5e-3, 59.9e-3),
}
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
def loop_polynomial(gm, c_d, gain_gate, gain_out, lag, r_z=0.0):
    """Characteristic polynomial of the gate, cc_top and VOUT nodes with one sensor on."""
    if r_z < 0 or lag < 0:
        raise ValueError("R_z and the lag must not be negative")
    s = np.polynomial.Polynomial([0, 1])
    lag_poly = 1 + lag * s
    zero = 1 + r_z * C_C * s
    return (lag_poly * s * s * (zero * C_GS * C_L + C_C * (C_GS + C_L))
            + s * gain_out * (zero * C_GS + C_C)
            + lag_poly * s * gm * C_C
            - (s * C_C - zero * gm) * (c_d * s + gain_gate))


def damping(gm, c_d, gain_gate, gain_out, lag, r_z=0.0):
    """Least damping ratio of the sensor loop's roots, the sensor's currents through a first-order lag."""
    poly = loop_polynomial(gm, c_d, gain_gate, gain_out, lag, r_z)
    coefficients = poly.coef
    # With no level drive onto the gate the gate integrates, which the amplifier closes
    # far below the sensor loop, so the root at the origin is dropped.
    if coefficients[0] == 0:
        coefficients = coefficients[1:]
    worst = 1.0
    for root in np.polynomial.Polynomial(coefficients).roots():
        if abs(root.imag) > 1e-9 * abs(root) or root.real > 0:
            worst = min(worst, -root.real / abs(root))
    return worst


def slope_loop_gain(gm, c_d, r_z, frequency):
    """Slope stage's loop gain from VOUT through the gate and the pass back to VOUT, no lag."""
    s = 2j * math.pi * frequency
    miller = s * C_C / (1 + s * r_z * C_C)
    return s * c_d * (gm - miller) / (s * s * C_GS * C_L + miller * (s * (C_GS + C_L) + gm))


def slope_crossover(gm, c_d, r_z):
    """Highest frequency where the slope loop's gain falls through one."""
    frequencies = np.logspace(11, 5, 601)
    above = [f for f in frequencies if abs(slope_loop_gain(gm, c_d, r_z, f)) >= 1]
    if not above:
        raise ValueError("slope loop gain below one from 100 kHz to 100 GHz")
    low, high = above[0], above[0] * 10 ** 0.01
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(slope_loop_gain(gm, c_d, r_z, middle)) >= 1:
            low = middle
        else:
            high = middle
    return low


# LOAD STEP INTEGRATION
def step(corner, load_from, load_to, c_d, lag, gain_gate, gain_out, dead_zone, gate_limit, out_limit,
         amp_current=40e-6, t_end=200e-9, dt=2e-12, r_z=0.0, threshold=0.0):
    """Extreme excursion of VOUT for a 5 ns load edge, from the three node equations.

    The slope current C_d*dV/dt acts only in the direction that corrects the
    output and passes through a first-order lag, less the threshold; the level
    currents act past the dead zone (referred to VOUT) and stop at their limits.
    """
    if r_z < 0 or threshold < 0:
        raise ValueError("R_z and the threshold must not be negative")
    if lag < dt:
        raise ValueError("lag shorter than the time step")
    sign = 1.0 if load_to > load_from else -1.0
    vsg = PASS_VSG[corner][LOADS.index(load_from)]
    v_out = 0.0
    v_rz = 0.0
    slope_current = 0.0
    level_current = 0.0
    previous = 0.0
    extreme = 0.0
    time = 0.0
    r_z_lag = r_z * C_SERIES
    decay = math.exp(-dt / r_z_lag) if r_z_lag > 0 else 0.0
    while time < t_end:
        load = load_from + (load_to - load_from) * min(time / 5e-9, 1.0)
        pass_i = pass_current(vsg, corner)
        error = -sign * v_out
        slope_target = c_d * max(0.0, -sign * previous)
        level_target = max(0.0, error - dead_zone)
        slope_current += (slope_target - slope_current) * dt / lag
        level_current += (level_target - level_current) * dt / lag
        gate_i = min(max(0.0, slope_current - threshold) + gain_gate * level_current, gate_limit)
        out_i = min(gain_out * level_current, out_limit)
        amp_i = amp_current if error > dead_zone else 0.0
        # gate node charge (positive current lowers the gate for sign 1, raises it for -1)
        i_gate = sign * (gate_i + amp_i)
        i_out = pass_i - load + sign * out_i

        # The voltage across R_z relaxes with R_z*C_SERIES, which can be far shorter than
        # dt, so it is stepped exactly for currents held over dt. R_z = 0 gives the two-node step.
        drive = -i_gate / C_GS - i_out / C_L
        settled = drive * r_z_lag
        charge_rz = C_SERIES * (drive * dt + (v_rz - settled) * (1.0 - decay))
        v_rz = settled + (v_rz - settled) * decay

        dvo = (i_out * dt + charge_rz) / (C_L * dt)
        vsg += (i_gate * dt + charge_rz) / C_GS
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
CANCEL_THRESHOLD = 14 * (7.6e-6 - 4.5e-6)  # cancel's surplus over the copy, at MN_PD's 14 x

# GRID
R_Z_VALUES = (0.0, 300.0, 600.0, 1000.0)
C_D_VALUES = (7e-12, 10e-12, 15e-12, 20e-12)
LAG_VALUES = (0.5e-9, 1e-9, 1.5e-9)
CORNERS = ("tt", "ss_hot", "ff_hot")
SETTINGS = (
    ("Discharge sensor", DISCHARGE["gain_gate"], DISCHARGE["gain_out"]),
    ("Discharge sensor, G = 0", 0.0, DISCHARGE["gain_out"]),
    ("Charge sensor", CHARGE["gain_gate"], CHARGE["gain_out"]),
)


def excursion(corner, on, sensor, r_z=0.0):
    loads = (0.1e-3, 10e-3) if on else (10e-3, 0.1e-3)
    return 1e3 * step(corner, *loads, sensor["c_d"], sensor["lag"], sensor["gain_gate"],
                      sensor["gain_out"], DEAD_ZONE, 3e-3, 5e-3, r_z=r_z,
                      threshold=sensor.get("threshold", 0.0))


def least_damping(gms, c_d, gain_gate, gain_out, lag, r_z):
    """Least damping ratio over the pass gm of each load."""
    return min(damping(gm, c_d, gain_gate, gain_out, lag, r_z) for gm in gms)


def damped_values(gms, gain_gate, gain_out, lag, r_z, c_d_values=C_D_VALUES, floor=0.5):
    """The C_d values with a damping ratio of floor or more at every load."""
    return [c_d for c_d in c_d_values if least_damping(gms, c_d, gain_gate, gain_out, lag, r_z) >= floor]


def range_text(values):
    if not values:
        return "none"
    low, high = min(values) * 1e12, max(values) * 1e12
    return f"{high:.0f} pF" if low == high else f"{low:.0f} to {high:.0f} pF"


def ratio_text(ratio):
    return "overdamped" if ratio >= 1 else f"{ratio:.2f}"


def ratio_down(ratio):
    # rounded down so that a printed 0.50 meets the 0.5 floor, 1.00 for real roots only
    return f"{math.floor(min(ratio, 1.0) * 100) / 100:.2f}"


def print_two_node_tables():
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
        print(f"| {load * 1e3:g} mA | {gm * 1e3:.2f} mS | " + " | ".join(ratio_text(r) for r in ratios) + " |")


def print_load_steps():
    print("| Sensors | R_z | " + " | ".join(f"{corner} undershoot | {corner} overshoot" for corner in CORNERS) + " |")
    print("|---|---|" + "---|" * 2 * len(CORNERS))
    thresholded = dict(DISCHARGE, threshold=CANCEL_THRESHOLD)
    rows = [("as built", DISCHARGE, CHARGE, r_z) for r_z in R_Z_VALUES]
    rows += [("as built, discharge threshold", thresholded, CHARGE, r_z) for r_z in (0.0, 300.0, 600.0)]
    for c_d in (7e-12, 15e-12):
        falling = dict(DISCHARGE, c_d=c_d, lag=1e-9)
        rising = dict(CHARGE, c_d=c_d, lag=1e-9)
        rows += [(f"{c_d * 1e12:.0f} pF in 1 ns, level gains as built", falling, rising, r_z) for r_z in R_Z_VALUES]
    for name, falling, rising, r_z in rows:
        cells = [f"{excursion(corner, on, falling if on else rising, r_z):.0f} mV"
                 for corner in CORNERS for on in (True, False)]
        print(f"| {name} | {r_z:.0f} ohm | " + " | ".join(cells) + " |")


def print_damping():
    print("| Load | R_z | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for index, load in enumerate(LOADS):
        for r_z in R_Z_VALUES:
            cells = [" / ".join(ratio_down(damping(PASS_GM[corner][index], 15e-12, gate, out, 1e-9, r_z))
                                for _, gate, out in SETTINGS) for corner in CORNERS]
            print(f"| {load * 1e3:g} mA | {r_z:.0f} ohm | " + " | ".join(cells) + " |")

    for corner in CORNERS:
        print()
        print(f"| {corner}: R_z | Lag | " + " | ".join(f"{c_d * 1e12:.0f} pF" for c_d in C_D_VALUES) + " |")
        print("|---|---|" + "---|" * len(C_D_VALUES))
        for r_z in R_Z_VALUES:
            for lag in LAG_VALUES:
                cells = [" / ".join(ratio_down(least_damping(PASS_GM[corner], c_d, gate, out, lag, r_z))
                                    for _, gate, out in SETTINGS) for c_d in C_D_VALUES]
                print(f"| {r_z:.0f} ohm | {lag * 1e9:g} ns | " + " | ".join(cells) + " |")

    print()
    print("| R_z | Lag | " + " | ".join(name for name, _, _ in SETTINGS) + " |")
    print("|---|---|" + "---|" * len(SETTINGS))
    every_gm = [gm for corner in CORNERS for gm in PASS_GM[corner]]
    for r_z in R_Z_VALUES:
        for lag in LAG_VALUES:
            cells = [range_text(damped_values(every_gm, gate, out, lag, r_z)) for _, gate, out in SETTINGS]
            print(f"| {r_z:.0f} ohm | {lag * 1e9:g} ns | " + " | ".join(cells) + " |")


def print_crossover():
    print("| R_z | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for r_z in R_Z_VALUES:
        cells = []
        for corner in CORNERS:
            frequency = slope_crossover(PASS_GM[corner][2], 15e-12, r_z)
            lag_phase = math.degrees(math.atan(2 * math.pi * frequency * 1e-9))
            cells.append(f"{frequency / 1e6:.0f} MHz, {lag_phase:.0f} deg")
        print(f"| {r_z:.0f} ohm | " + " | ".join(cells) + " |")


def main():
    for table in (print_two_node_tables, print_load_steps, print_damping, print_crossover):
        table()
        print()


if __name__ == "__main__":
    main()
