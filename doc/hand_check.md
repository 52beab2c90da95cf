# Hand check of the load steps

The droop equations of Lee and Kim, "Circuit Design of Voltage Down Converter for High Speed Application" (section II, equations 2-1 to 2-17, and section III, equations 3-1 to 3-5), treat the load as a current with no capacitance beside it. Here the 200 pF at the load takes the whole 10 mA step during the edge, so we work the charge balance on three nodes instead: the gate node with C_gs, the node cc_top between R_z and C_c, and the output node with C_L, with the pass current a function of the gate voltage. For the first R_z·C_s or so a gate current meets C_gs alone. With R_z = 0 the three nodes fall back to two (gate C_gs + C_c, output C_L + C_c).

doc/hand_check.py integrates these equations and computes the damping below. The tables under Load steps, Load steps with R_z, Sensor loop damping and Slope loop with R_z were printed by `python3 doc/hand_check.py`. The other tables give deck figures and the sensors' parameters.

## Values used

| Quantity | Value | Source |
|---|---|---|
| C_L | 200 pF | bench load |
| C_c | 8.06 pF | five cap_mim_m3_1 units of 28.2 x 28.2 um |
| C_gs | 2.5 pF | MP_PASS, 1000 um2 of 5 V gate oxide, estimate |
| D = C_gs C_L + C_c (C_gs + C_L) | 2120 pF2 | |
| C_s, C_gs, C_c and C_L in series | 1.89 pF | |
| R_z | 0, 300, 600, 1000 ohm | design review, R27 and R35 |
| V_SG of MP_PASS at 0.1, 1, 10 mA | 0.861, 0.994, 1.222 V (tt); 0.803, 0.957, 1.216 V (ss_hot); 0.677, 0.829, 1.073 V (ff_hot) | pass_iv block deck, schematic |
| gm of MP_PASS at 0.1, 1, 10 mA | 1.89, 15.1, 62.4 mS (tt); 1.62, 13.2, 54.2 mS (ss_hot); 1.62, 13.5, 59.9 mS (ff_hot) | same deck |
| Dead zone referred to VOUT | 25 mV | discharge_trip and charge_trip block decks |

Note that the pass gm at ff_hot is below tt's at every load (1.62 against 1.89 mS at 0.1 mA, 59.9 against 62.4 mS at 10 mA), as the high temperature outweighs the fast corner. Of the three corners tt has the highest gm, and the cold corners were not run.

## Equations

With i_g the sensors' and amplifier's current out of the gate, i_o the current that they put onto VOUT and i_z the current from the gate through R_z to cc_top (V_x),

    C_gs dV_g/dt = -i_g - i_z
    C_c d(V_x - V_o)/dt = i_z,   i_z = (V_g - V_x) / R_z
    C_L dV_o/dt = I_pass(V_SG) - I_load + i_o + i_z

With R_z = 0 the node cc_top is the gate, and the three lines reduce to the two-node equations

    (C_gs + C_c) dV_g/dt - C_c dV_o/dt = -i_g
    (C_L + C_c) dV_o/dt - C_c dV_g/dt = I_pass(V_SG) - I_load + i_o

The voltage across R_z relaxes with R_z·C_s, which is 1.9 ns for 1 kohm and 19 ps for 10 ohm. The script therefore steps that voltage exactly for the currents held over each 2 ps step, so that a small R_z stays stable, and R_z = 0 reproduces the two-node figures to the last printed digit (to about 1e-13 relative).

The pass current is taken as exponential in V_SG between the deck's three points. Each sensor gives

    i_g = max(0, C_d |dV_o/dt| - I_th) + G (|ΔV_o| - 25 mV),   i_o = G_o (|ΔV_o| - 25 mV)

in the direction that corrects the output only, the slope and level currents each through a first-order lag for the stage's delay, and the amplifier gives its boosted tail (40 uA) while the output is outside the dead zone. The threshold I_th is taken off the slope current after the lag and is zero unless stated.

Linearised with the lag τ on the sensor's currents and k = 1 + s R_z C_c, the sensor loop is the quartic

    (1 + sτ) s² [k C_gs C_L + C_c (C_gs + C_L)] + s G_o (k C_gs + C_c) + (1 + sτ) s gm C_c = (s C_c - k gm)(s C_d + G)

With k = 1 it is the two-node cubic, and with τ = 0 as well it is the architecture's form under Budgets, (D - C_c C_d)·s² + [gm (C_c + C_d) - C_c G + (C_gs + C_c) G_o]·s + gm·G = 0. With C_d = G = G_o = 0 it factors into s (1 + sτ)(R_z C_c C_gs C_L s² + D s + gm C_c), whose quadratic holds the Miller pole near gm C_c / D and R_z's pole near 1/(R_z C_s). At 10 mA and 1 kohm those two already form a pair with a damping ratio of 0.75 before any sensor acts. The sensors' gate currents reach VOUT through (s C_c - k gm), whose zero moves from gm/C_c in the right half-plane to -gm/(C_c (gm R_z - 1)) once gm R_z exceeds one. The tests check the quartic against the eigenvalues of the node equations, its roots at R_z = 0 against the cubic's, and the case above against its hand-worked roots.

## Sensors as built

C_d in effect is the gate charge moved by the output's extreme divided by the output's excursion, and the delay is the time from the output's 20 mV crossing to 0.1 mA on the gate. Both come from the step bench with the gate current read in a scratch copy and from the sensor_delay and charge_delay block decks, on the schematic at tt. G and G_o come from the sensor_transfer and charge_transfer block decks at tt.

| Quantity | Discharge sensor | Charge sensor | Plan |
|---|---|---|---|
| C_f | 1.8 pF onto the copy's gate | 1.4 pF onto the diode | |
| Rest current of the slope stage | 1.5 uA diode, 4.5 uA copy, 7.6 uA cancel | 2 uA diode, about 10 uA source | 2 to 4 uA |
| C_d in effect | 7.3 pF | 18.9 pF | 15 pF |
| Delay, crossing to 0.1 mA | 3.6 ns (4.7 ns ss_hot) | 4.3 ns (5.1 ns ss_hot) | 1 ns |
| Peak gate current, full step | 0.70 mA | 0.59 mA | about 1 mA |
| G onto the gate | 1.30 mS between 20 and 60 mV at fb, through the level drive past the cancel's surplus, at most 0.26 mA | 0.16 uS | 60 uS at most, 0.3 mA |
| G_o onto VOUT | 3.9 mS | 2.1 mS | |
| Adaptive tail, largest loop gain | 0.75 (0.66 ss_hot) | 0.77 (0.69 ss_hot) | below 1 |

Both slope stages work on large signals rather than as current mirrors. The discharge sensor couples VOUT onto the gate of a PMOS copy through C_f, and the charge sensor couples it onto an NMOS diode that a 2 uA source holds, so the copy's current grows e-fold for about 36 mV (discharge) or 60 mV (charge) of output move. A diode-input stage of 1 ns would need gm·τ = C_f at a few uA, which no MIM of useful size allows.

## Load steps

| Sensor | tt undershoot | tt overshoot | ss_hot undershoot | ss_hot overshoot |
|---|---|---|---|---|
| amplifier only | 401 mV | 256 mV | 460 mV | 292 mV |
| plan, 15 pF in 1 ns | 163 mV | 102 mV | 184 mV | 114 mV |
| as built | 239 mV | 116 mV | 265 mV | 129 mV |

The plan's row reproduces the design review's ideal injections (R26: 165 / 129 mV at tt and 193 / 148 mV at ss_hot) within 27 mV. The whole run that the README names gives 272 / 199 mV at tt and 313 / 215 mV at ss_hot on the extracted core (load_step), about 20 mV of it from the drawn cells (doc/attempts.md). The hand undershoot is 33 to 48 mV below it, because the hand stage has no threshold and the level drive in it acts from the dead zone on. The hand overshoot is 50 mV low, because the charge stage acts only once its copy passes its rest source (about 15 mV at VOUT), which a first-order lag does not hold.

The undershoot follows the delay. At 3.6 ns the discharge sensor's charge comes in after most of the droop, and the integration needs the plan's 1 ns to reach 200 mV. The copy's current at the 20 mV crossing plus about 25 mV more (2 ns later) is its rest current times e^(45/36), so 1 mA on the gate (71 uA in the copy at 14 x) needs about 20 uA of rest in the copy, some 40 uA more than now with its cancel. The regulator draws up to 57.0 uA of its 60 uA budget at tt, which is why the undershoot row stays pending.

## Load steps with R_z

We integrated the same 0.1 to 10 mA edges with R_z in place, for the sensors as built and for a slope stage of 7 or 15 pF with 1 ns of lag on the level gains as built. The rows at R_z = 0 repeat the table above.

| Sensors | R_z | tt undershoot | tt overshoot | ss_hot undershoot | ss_hot overshoot | ff_hot undershoot | ff_hot overshoot |
|---|---|---|---|---|---|---|---|
| as built | 0 ohm | 239 mV | 116 mV | 265 mV | 129 mV | 257 mV | 123 mV |
| as built | 300 ohm | 212 mV | 104 mV | 235 mV | 116 mV | 228 mV | 111 mV |
| as built | 600 ohm | 196 mV | 95 mV | 217 mV | 107 mV | 211 mV | 102 mV |
| as built | 1000 ohm | 185 mV | 86 mV | 204 mV | 98 mV | 199 mV | 94 mV |
| as built, discharge threshold | 0 ohm | 255 mV | 116 mV | 281 mV | 129 mV | 274 mV | 123 mV |
| as built, discharge threshold | 300 ohm | 229 mV | 104 mV | 253 mV | 116 mV | 246 mV | 111 mV |
| as built, discharge threshold | 600 ohm | 215 mV | 95 mV | 236 mV | 107 mV | 230 mV | 102 mV |
| 7 pF in 1 ns, level gains as built | 0 ohm | 203 mV | 147 mV | 226 mV | 165 mV | 219 mV | 157 mV |
| 7 pF in 1 ns, level gains as built | 300 ohm | 174 mV | 141 mV | 196 mV | 159 mV | 189 mV | 151 mV |
| 7 pF in 1 ns, level gains as built | 600 ohm | 155 mV | 135 mV | 174 mV | 153 mV | 168 mV | 145 mV |
| 7 pF in 1 ns, level gains as built | 1000 ohm | 141 mV | 127 mV | 158 mV | 145 mV | 153 mV | 137 mV |
| 15 pF in 1 ns, level gains as built | 0 ohm | 156 mV | 109 mV | 174 mV | 123 mV | 169 mV | 117 mV |
| 15 pF in 1 ns, level gains as built | 300 ohm | 124 mV | 103 mV | 141 mV | 117 mV | 135 mV | 111 mV |
| 15 pF in 1 ns, level gains as built | 600 ohm | 104 mV | 98 mV | 118 mV | 111 mV | 114 mV | 106 mV |
| 15 pF in 1 ns, level gains as built | 1000 ohm | 90 mV | 92 mV | 103 mV | 105 mV | 99 mV | 99 mV |

At 300 ohm the hand check gains 27 mV of undershoot at tt and 29 mV at ff_hot, against 27 mV on the landed schematic at both corners (design review, R27 and R35). At 1 kohm it gains 54 mV at tt and 61 mV at ss_hot, against 33 and 40 mV on the schematic (design review, R27), so for a large R_z the hand check gives about 1.6 times the schematic's gain. The integration reports the extreme only, so it does not show the second dip that 1 kohm gave at ss_hot and ff_hot.

The discharge threshold row takes 14 x (7.6 - 4.5 uA), the rest cancel's surplus over the copy at MN_PD's ratio, or 43 uA, off the slope current. It adds 16 to 19 mV of undershoot at every R_z, about a third to a half of the gap to the extracted core named under Load steps. The threshold fits the stage form only in slope terms. In the circuit the copy passes its cancel after about 19 mV of output move (e-fold for 36 mV from 4.5 to 7.6 uA), while 43 uA of slope current at 7.3 pF is reached at 5.9 mV/ns, early in the edge. The C_d in effect was also measured on the stage with its cancel, so part of the cost is counted twice. The row is therefore a bracket and not a prediction.

## Gate path as built

The circuit that followed the hand check takes R_z at 600 ohm, where the damping table below still gives 0.5 or more for C_d up to 15 pF at 1 ns, and drives MN_PD through a native-follower stack from the slope copy's small node pd_in. Beside the hand check's 600 ohm rows the transistors read as follows (`signoff sim signoff/ldo.toml step --samples 0`, with `--schematic` for the schematic rows).

| Figure | tt | ss_hot | ff_hot | ss_cold |
|---|---|---|---|---|
| hand check, as built at 600 ohm | 196 mV | 217 mV | 211 mV | |
| hand check, as built with the discharge threshold at 600 ohm | 215 mV | 236 mV | 230 mV | |
| step, schematic | 192 mV | 206 mV | 222 mV | 163 mV |
| step, four cells extracted | 223 mV | 238 mV | 257 mV | 190 mV |
| the same, discharge sensor redrawn with C_F beside the copy | | 232 mV | 251 mV | |
| delay from the 20 mV crossing to 0.1 mA of pull-down, schematic | 3.6 ns | 4.0 ns | 3.7 ns | 3.4 ns |
| peak pull-down current, schematic | 1.26 mA | 1.18 mA | 1.31 mA | 1.19 mA |

The hand rows use the first circuit's stage (7.3 pF in 3.6 ns) and so bracket the schematic from both sides. The driver did not shorten the delay as much as planned. The copy still climbs past a cancel of 1.3 x its rest current at ff_hot before pd_in moves, and pd_in then swings from its rest through a native and a 5 V threshold. What the driver removed is the load of MN_PD's gate on the copy, so MN_PD doubled and R_z could be used without the second dip.

## Sensor loop damping

Without R_z, at tt and with each sensor's own C_d and delay:

| Load | gm | Discharge sensor | Charge sensor | Plan |
|---|---|---|---|---|
| 0.1 mA | 1.89 mS | 0.36 | overdamped | overdamped |
| 1 mA | 15.10 mS | 0.47 | 0.63 | overdamped |
| 10 mA | 62.40 mS | 0.66 | 0.52 | 0.70 |

The discharge sensor misses the plan's 0.5 at 0.1 and 1 mA, because its level drive onto drv_pd (added for the wake) counts here as 1.3 mS from the dead zone on. In the circuit that drive starts only once the level stage has passed the rest cancel's surplus, near its limit, so the linear form is pessimistic for it and optimistic for the slope stages' thresholds. Some attempts that it called damped fired two to seven times an edge in load_step, where the two sensors set each other off. The firing count of the load_step bench is therefore the test, and it reads at most one firing of each sensor per edge at every corner in the whole run that the README names.

With R_z we computed the damping on a grid of C_d and lag at each corner. Every cell gives three ratios: the discharge sensor with its level gains as built (G 1.30 mS onto the gate, with the caveat above, and G_o 3.9 mS), the discharge sensor with G = 0 in case the level drive moves off MN_PD, and the charge sensor (G 0.1 uS, G_o 2.1 mS). Ratios are rounded down, so 0.50 meets the 0.5 floor, and 1.00 means that every root is real. At 15 pF with 1 ns of lag, load by load:

| Load | R_z | tt | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 mA | 0 ohm | 0.51 / 1.00 / 1.00 | 0.51 / 1.00 / 1.00 | 0.51 / 1.00 / 1.00 |
| 0.1 mA | 300 ohm | 0.54 / 1.00 / 1.00 | 0.53 / 1.00 / 1.00 | 0.53 / 1.00 / 1.00 |
| 0.1 mA | 600 ohm | 0.57 / 1.00 / 1.00 | 0.56 / 1.00 / 1.00 | 0.56 / 1.00 / 1.00 |
| 0.1 mA | 1000 ohm | 0.60 / 1.00 / 1.00 | 0.59 / 1.00 / 1.00 | 0.59 / 1.00 / 1.00 |
| 1 mA | 0 ohm | 0.97 / 1.00 / 1.00 | 0.91 / 1.00 / 1.00 | 0.92 / 1.00 / 1.00 |
| 1 mA | 300 ohm | 0.97 / 0.97 / 0.97 | 0.92 / 0.98 / 0.98 | 0.93 / 0.98 / 0.98 |
| 1 mA | 600 ohm | 0.83 / 0.82 / 0.82 | 0.85 / 0.85 / 0.85 | 0.85 / 0.84 / 0.84 |
| 1 mA | 1000 ohm | 0.77 / 0.77 / 0.77 | 0.80 / 0.80 / 0.80 | 0.80 / 0.79 / 0.80 |
| 10 mA | 0 ohm | 0.70 / 0.70 / 0.71 | 0.74 / 0.73 / 0.74 | 0.71 / 0.71 / 0.71 |
| 10 mA | 300 ohm | 0.67 / 0.67 / 0.68 | 0.71 / 0.71 / 0.71 | 0.68 / 0.69 / 0.69 |
| 10 mA | 600 ohm | 0.50 / 0.51 / 0.51 | 0.53 / 0.54 / 0.54 | 0.51 / 0.52 / 0.52 |
| 10 mA | 1000 ohm | 0.43 / 0.45 / 0.45 | 0.46 / 0.48 / 0.48 | 0.44 / 0.46 / 0.46 |

The discharge sensor's level drive sets its damping at 0.1 mA, where R_z raises it a little (0.51 to 0.60 at tt for 1 kohm). At 10 mA R_z lowers the damping of every sensor. 300 ohm costs little (0.70 to 0.67 at tt), while 600 ohm leaves 0.50 and 1 kohm 0.43. The least ratio over the three loads, on the whole grid:

| tt: R_z | Lag | 7 pF | 10 pF | 15 pF | 20 pF |
|---|---|---|---|---|---|
| 0 ohm | 0.5 ns | 0.40 / 1.00 / 1.00 | 0.44 / 1.00 / 1.00 | 0.52 / 0.89 / 0.90 | 0.59 / 0.80 / 0.80 |
| 0 ohm | 1 ns | 0.39 / 0.89 / 0.89 | 0.44 / 0.80 / 0.81 | 0.51 / 0.70 / 0.71 | 0.59 / 0.63 / 0.63 |
| 0 ohm | 1.5 ns | 0.39 / 0.79 / 0.80 | 0.43 / 0.72 / 0.73 | 0.51 / 0.63 / 0.63 | 0.55 / 0.56 / 0.57 |
| 300 ohm | 0.5 ns | 0.43 / 0.81 / 0.81 | 0.47 / 0.75 / 0.75 | 0.54 / 0.67 / 0.67 | 0.61 / 0.61 / 0.62 |
| 300 ohm | 1 ns | 0.43 / 0.81 / 0.82 | 0.47 / 0.75 / 0.75 | 0.54 / 0.67 / 0.68 | 0.61 / 0.62 / 0.62 |
| 300 ohm | 1.5 ns | 0.42 / 0.87 / 0.87 | 0.46 / 0.80 / 0.81 | 0.53 / 0.72 / 0.72 | 0.61 / 0.65 / 0.65 |
| 600 ohm | 0.5 ns | 0.46 / 0.75 / 0.75 | 0.50 / 0.67 / 0.67 | 0.57 / 0.58 / 0.59 | 0.52 / 0.52 / 0.53 |
| 600 ohm | 1 ns | 0.46 / 0.65 / 0.65 | 0.50 / 0.58 / 0.59 | 0.50 / 0.51 / 0.51 | 0.45 / 0.46 / 0.46 |
| 600 ohm | 1.5 ns | 0.45 / 0.63 / 0.63 | 0.49 / 0.57 / 0.57 | 0.48 / 0.50 / 0.50 | 0.44 / 0.45 / 0.45 |
| 1000 ohm | 0.5 ns | 0.50 / 0.74 / 0.74 | 0.54 / 0.65 / 0.65 | 0.54 / 0.55 / 0.55 | 0.48 / 0.49 / 0.49 |
| 1000 ohm | 1 ns | 0.50 / 0.59 / 0.59 | 0.50 / 0.52 / 0.52 | 0.43 / 0.45 / 0.45 | 0.39 / 0.40 / 0.40 |
| 1000 ohm | 1.5 ns | 0.49 / 0.53 / 0.54 | 0.45 / 0.48 / 0.48 | 0.39 / 0.41 / 0.41 | 0.35 / 0.37 / 0.37 |

| ss_hot: R_z | Lag | 7 pF | 10 pF | 15 pF | 20 pF |
|---|---|---|---|---|---|
| 0 ohm | 0.5 ns | 0.40 / 1.00 / 1.00 | 0.44 / 1.00 / 1.00 | 0.51 / 0.94 / 0.95 | 0.58 / 0.84 / 0.85 |
| 0 ohm | 1 ns | 0.40 / 0.92 / 0.93 | 0.44 / 0.84 / 0.85 | 0.51 / 0.73 / 0.74 | 0.58 / 0.65 / 0.66 |
| 0 ohm | 1.5 ns | 0.39 / 0.82 / 0.83 | 0.43 / 0.74 / 0.75 | 0.50 / 0.65 / 0.65 | 0.57 / 0.58 / 0.58 |
| 300 ohm | 0.5 ns | 0.43 / 0.83 / 0.83 | 0.47 / 0.78 / 0.78 | 0.54 / 0.70 / 0.71 | 0.60 / 0.65 / 0.65 |
| 300 ohm | 1 ns | 0.43 / 0.85 / 0.85 | 0.47 / 0.79 / 0.79 | 0.53 / 0.71 / 0.71 | 0.60 / 0.65 / 0.65 |
| 300 ohm | 1.5 ns | 0.42 / 0.91 / 0.91 | 0.46 / 0.85 / 0.85 | 0.53 / 0.76 / 0.76 | 0.60 / 0.70 / 0.70 |
| 600 ohm | 0.5 ns | 0.46 / 0.78 / 0.78 | 0.50 / 0.71 / 0.71 | 0.56 / 0.62 / 0.62 | 0.55 / 0.56 / 0.56 |
| 600 ohm | 1 ns | 0.46 / 0.68 / 0.68 | 0.49 / 0.62 / 0.62 | 0.53 / 0.54 / 0.54 | 0.48 / 0.49 / 0.49 |
| 600 ohm | 1.5 ns | 0.45 / 0.66 / 0.67 | 0.49 / 0.60 / 0.60 | 0.52 / 0.53 / 0.53 | 0.47 / 0.48 / 0.48 |
| 1000 ohm | 0.5 ns | 0.50 / 0.77 / 0.78 | 0.54 / 0.68 / 0.69 | 0.58 / 0.59 / 0.59 | 0.52 / 0.52 / 0.52 |
| 1000 ohm | 1 ns | 0.49 / 0.62 / 0.62 | 0.53 / 0.55 / 0.55 | 0.46 / 0.48 / 0.48 | 0.41 / 0.42 / 0.43 |
| 1000 ohm | 1.5 ns | 0.49 / 0.57 / 0.57 | 0.48 / 0.51 / 0.51 | 0.42 / 0.44 / 0.44 | 0.38 / 0.39 / 0.39 |

| ff_hot: R_z | Lag | 7 pF | 10 pF | 15 pF | 20 pF |
|---|---|---|---|---|---|
| 0 ohm | 0.5 ns | 0.40 / 1.00 / 1.00 | 0.44 / 1.00 / 1.00 | 0.51 / 0.91 / 0.91 | 0.58 / 0.81 / 0.81 |
| 0 ohm | 1 ns | 0.40 / 0.90 / 0.91 | 0.44 / 0.81 / 0.82 | 0.51 / 0.71 / 0.71 | 0.58 / 0.63 / 0.64 |
| 0 ohm | 1.5 ns | 0.39 / 0.80 / 0.81 | 0.43 / 0.73 / 0.73 | 0.50 / 0.64 / 0.64 | 0.56 / 0.57 / 0.57 |
| 300 ohm | 0.5 ns | 0.43 / 0.81 / 0.82 | 0.47 / 0.76 / 0.76 | 0.54 / 0.68 / 0.68 | 0.60 / 0.62 / 0.63 |
| 300 ohm | 1 ns | 0.43 / 0.82 / 0.83 | 0.47 / 0.76 / 0.77 | 0.53 / 0.69 / 0.69 | 0.60 / 0.63 / 0.63 |
| 300 ohm | 1.5 ns | 0.42 / 0.89 / 0.89 | 0.46 / 0.82 / 0.82 | 0.53 / 0.73 / 0.73 | 0.60 / 0.67 / 0.67 |
| 600 ohm | 0.5 ns | 0.46 / 0.76 / 0.76 | 0.50 / 0.68 / 0.68 | 0.56 / 0.59 / 0.60 | 0.53 / 0.53 / 0.53 |
| 600 ohm | 1 ns | 0.46 / 0.66 / 0.66 | 0.49 / 0.59 / 0.60 | 0.51 / 0.52 / 0.52 | 0.46 / 0.47 / 0.47 |
| 600 ohm | 1.5 ns | 0.45 / 0.64 / 0.64 | 0.49 / 0.58 / 0.58 | 0.49 / 0.51 / 0.51 | 0.44 / 0.46 / 0.46 |
| 1000 ohm | 0.5 ns | 0.50 / 0.75 / 0.75 | 0.54 / 0.66 / 0.66 | 0.55 / 0.56 / 0.56 | 0.49 / 0.50 / 0.50 |
| 1000 ohm | 1 ns | 0.49 / 0.60 / 0.60 | 0.51 / 0.53 / 0.53 | 0.44 / 0.46 / 0.46 | 0.39 / 0.41 / 0.41 |
| 1000 ohm | 1.5 ns | 0.49 / 0.54 / 0.55 | 0.45 / 0.49 / 0.49 | 0.40 / 0.42 / 0.42 | 0.36 / 0.37 / 0.38 |

The C_d values of the grid with a damping ratio of 0.5 or more at every load and at all three corners are these (the grid stops at 20 pF):

| R_z | Lag | Discharge sensor | Discharge sensor, G = 0 | Charge sensor |
|---|---|---|---|---|
| 0 ohm | 0.5 ns | 15 to 20 pF | 7 to 20 pF | 7 to 20 pF |
| 0 ohm | 1 ns | 15 to 20 pF | 7 to 20 pF | 7 to 20 pF |
| 0 ohm | 1.5 ns | 15 to 20 pF | 7 to 20 pF | 7 to 20 pF |
| 300 ohm | 0.5 ns | 15 to 20 pF | 7 to 20 pF | 7 to 20 pF |
| 300 ohm | 1 ns | 15 to 20 pF | 7 to 20 pF | 7 to 20 pF |
| 300 ohm | 1.5 ns | 15 to 20 pF | 7 to 20 pF | 7 to 20 pF |
| 600 ohm | 0.5 ns | 10 to 20 pF | 7 to 20 pF | 7 to 20 pF |
| 600 ohm | 1 ns | 15 pF | 7 to 15 pF | 7 to 15 pF |
| 600 ohm | 1.5 ns | none | 7 to 15 pF | 7 to 15 pF |
| 1000 ohm | 0.5 ns | 7 to 15 pF | 7 to 15 pF | 7 to 15 pF |
| 1000 ohm | 1 ns | 10 pF | 7 to 10 pF | 7 to 10 pF |
| 1000 ohm | 1.5 ns | none | 7 pF | 7 pF |

Up to 300 ohm every C_d of the grid up to 20 pF holds 0.5 at every lag, as without R_z. At 600 ohm the largest is 20 pF at 0.5 ns and 15 pF at 1 and 1.5 ns, and at 1 kohm it is 15 pF at 0.5 ns, 10 pF at 1 ns and 7 pF at 1.5 ns. With its level drive as built the discharge sensor also needs 15 pF or more up to 300 ohm to hold 0.1 mA, and at 1.5 ns no C_d of the grid passes for 600 ohm or 1 kohm. As before the linear form is optimistic at the top of the grid. It gives 0.59 to 0.63 for 20 pF in 1 ns without R_z, which oscillated on the first circuit's schematic at tt and ff_hot (design review, R26), so the largest C_d above is an upper bound and the firing count of load_step stays the test.

## Slope loop with R_z

The slope stage alone (G = G_o = 0, no lag) closes the loop gain

    T = s C_d (gm - Y_c) / [s² C_gs C_L + Y_c (s (C_gs + C_L) + gm)],   Y_c = s C_c / (1 + s R_z C_c)

which is the quartic above with G = G_o = 0, written as 1 + T/(1 + sτ) = 0. Its unity-gain frequency at 10 mA with C_d of 15 pF, and the phase that a 1 ns lag costs there:

| R_z | tt | ss_hot | ff_hot |
|---|---|---|---|
| 0 ohm | 60 MHz, 21 deg | 52 MHz, 18 deg | 57 MHz, 20 deg |
| 300 ohm | 175 MHz, 48 deg | 117 MHz, 36 deg | 157 MHz, 45 deg |
| 600 ohm | 275 MHz, 60 deg | 231 MHz, 55 deg | 262 MHz, 59 deg |
| 1000 ohm | 292 MHz, 61 deg | 251 MHz, 58 deg | 280 MHz, 60 deg |

This confirms the design review's figures (R35) for 1 kohm: the crossover moves from 60 to 292 MHz at tt and the 1 ns lag's phase from 21 to 61 degrees, against about 60 and 295 MHz and 21 and 62 degrees there. The rise is less at smaller R_z, to 175 MHz and 48 degrees for 300 ohm, because below 1/(2π R_z C_s) the gate still sees C_c. The fourfold gain, (C_gs + C_c)/C_gs, holds only above that frequency. At 15 pF and 1 ns the damping ratio at 10 mA falls from 0.70 to 0.67 for 300 ohm and to 0.43 for 1 kohm, so the design review's window (R26) still holds at 300 ohm and closes above 10 pF at 1 kohm.

## Recovery

After load-on the pass current overshoots the load and the output returns through the boosted amplifier and MP_SRC. After load-off the surplus charge, 200 pF times the overshoot less the 36 mV band, goes out through MN_SK at up to 0.7 mA, and the amplifier brings the gate back at its own slew rate. Both figures are in the README's table.
