# Hand check of the load steps

The droop equations of Lee and Kim, "Circuit Design of Voltage Down Converter for High Speed Application" (section II, equations 2-1 to 2-17, and section III, equations 3-1 to 3-5), treat the load as a current with no capacitance beside it. Here the 200 pF at the load takes the whole 10 mA step during the edge, so we work the same charge balance on two nodes: the gate node (C_gs + C_c) and the output node (C_L + C_c), with the pass current a function of the gate voltage. doc/hand_check.py integrates these equations and computes the damping below; every table in this note that carries its figures was printed by that script (`python3 doc/hand_check.py`).

## Values used

| Quantity | Value | Source |
|---|---|---|
| C_L | 200 pF | bench load |
| C_c | 8.06 pF | five cap_mim_m3_1 units of 28.2 x 28.2 um |
| C_gs | 2.5 pF | MP_PASS, 1000 um2 of 5 V gate oxide, estimate |
| D = C_gs C_L + C_c (C_gs + C_L) | 2120 pF2 | |
| V_SG of MP_PASS at 0.1, 1, 10 mA | 0.861, 0.994, 1.222 V (tt); 0.803, 0.957, 1.216 V (ss_hot) | pass_iv block deck, schematic |
| gm of MP_PASS at 0.1, 1, 10 mA | 1.89, 15.1, 62.4 mS (tt) | same deck |
| Dead zone referred to VOUT | 25 mV | discharge_trip and charge_trip block decks |

## Equations

With i_g the sensors' and amplifier's current out of the gate and i_o the current that they put onto VOUT,

    (C_gs + C_c) dV_g/dt - C_c dV_o/dt = -i_g
    (C_L + C_c) dV_o/dt - C_c dV_g/dt = I_pass(V_SG) - I_load + i_o

The pass current is taken as exponential in V_SG between the deck's three points. Each sensor gives

    i_g = C_d |dV_o/dt| + G (|ΔV_o| - 25 mV),   i_o = G_o (|ΔV_o| - 25 mV)

in the direction that corrects the output only, both through a first-order lag for the stage's delay, and the amplifier gives its boosted tail (40 uA) while the output is outside the dead zone. Linearised with the lag τ on the sensor's currents, the sensor loop is the cubic

    (1 + sτ) s² (C_L + C_c)(C_gs + C_c) + s G_o (C_gs + C_c) = (s C_c - gm)(s C_c (1 + sτ) + s C_d + G)

which with τ = 0 is the design review's D·s² + [gm (C_c + C_d) - C_c G + (C_gs + C_c) G_o]·s + gm·G = 0.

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

## Sensor loop damping

| Load | gm | Discharge sensor | Charge sensor | Plan |
|---|---|---|---|---|
| 0.1 mA | 1.89 mS | 0.36 | overdamped | overdamped |
| 1 mA | 15.10 mS | 0.47 | 0.63 | overdamped |
| 10 mA | 62.40 mS | 0.66 | 0.52 | 0.70 |

The discharge sensor misses the plan's 0.5 at 0.1 and 1 mA, because its level drive onto drv_pd (added for the wake) counts here as 1.3 mS from the dead zone on. In the circuit that drive starts only once the level stage has passed the rest cancel's surplus, near its limit, so the linear form is pessimistic for it and optimistic for the slope stages' thresholds. Some attempts that it called damped fired two to seven times an edge in load_step, where the two sensors set each other off. The firing count of the load_step bench is therefore the test, and it reads at most one firing of each sensor per edge at every corner in the whole run that the README names.

## Recovery

After load-on the pass current overshoots the load and the output returns through the boosted amplifier and MP_SRC. After load-off the surplus charge, 200 pF times the overshoot less the 36 mV band, goes out through MN_SK at up to 0.7 mA, and the amplifier brings the gate back at its own slew rate. Both figures are in the README's table.
