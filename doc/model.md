# Real-number model of the regulator

model/ldo_model.sv is a SystemVerilog model of the regulator with real ports. It balances charge on three nodes, as the hand check's R_z node does: the pass gate, cc_top between the zero resistor R_Z and the Miller capacitor C_C, and the output, with a direct C_GD from gate to output and the 0.5 ohm wire to the load's 200 pF. Each block has its own law. The pass current is a function of V_SG and V_SD, and the amplifier is a gm with its slew limit and boosted tail. Each sensor has level outputs with a dead zone, gain and limit behind a delay, and a slope stage onto the gate. The divider is a code-to-ratio law with the speed-up capacitors' share of a fast move and two settling times for a move of the pin and for a code step. Each rising edge of clk advances the model by one forward Euler step of DT (10 ps). There are no events or timers. On its first step the model starts at the DC point for the inputs it sees, and before that step its outputs already show that point.

The parameters default to the fit at tt. The model bench (`model` in signoff/ldo.toml, benches/model.py) fits them again at every corner from block simulations through the netlist that signoff gives it, with the four drawn cells extracted, and then runs the model's load step. The trim logic's Verilator bench instantiates the model.

## Ports

| Port | Type | Meaning |
|---|---|---|
| clk | logic | one step of DT on each rising edge |
| vin | real | input supply, V |
| vref | real | reference at the amplifier input, V |
| iload | real | load current, A |
| code[4:0] | logic | divider tap code |
| vout | real | voltage at the load, V |
| vgate | real | pass gate, V |

Note that vref is the voltage at the amplifier, after the 10 kohm source of the benches. The reference pin carries about 0.1 uA at tt, so the model bench drives the model with 1.2 V less the drop that model_nodes measures.

## Equations

With V_g the gate, V_o the output and the currents taken into each node,

    (C_GS + C_GD) dV_g/dt - C_GD dV_o/dt = i_amp - i_pd + i_ch - i_z
    (C_L + C_OUT + C_GD) dV_o/dt - C_GD dV_g/dt = I_pass + i_src - i_sk - V_pin/R_div - I_load + i_z
    C_C (dV_t/dt - dV_o/dt) = i_z,  i_z = (V_g - V_t)/R_Z
    V_pin = V_load + R_wire (I_load + C_L dV_load/dt)

V_t is cc_top. For the first R_Z C_C (about 5 ns) a gate current meets C_GS and C_GD alone, which is why the slope stages move the gate about four times faster than through C_c. The output node is the load, and the pin (which the divider and the sensors see) sits above it by the wire's drop. These are the hand check's equations with its third node, as design review R6 and R35 ask, and not the single-node droop equations of Lee and Kim, "Circuit Design of Voltage Down Converter for High Speed Application" (section II), which leave C_L out.

The blocks obey

    I_pass = I_S ln^2(1 + exp((V_SG - V_K)/S)) (1 + lambda (V_SD - V_SD0))
    i_amp  = I_tail tanh((fb - vref - V_os)/V_lin) - g_out (V_g - V_g0)
    I_tail = I_tail0 + boost_dis + boost_chg,  V_lin = V_lin0 (I_tail/I_tail0)^p
    fb = r(code) V_pin - m_f - m_s - c_f - c_s,  r(code) = r_0 - code dr

A move dV of the pin reaches fb in three parts: k dV at once through the speed-up capacitors, a part a_f dV (negative, a dip as that charge spreads into the tap tree) that settles with tau_f, and the rest (r - k - a_f) dV with tau_div, so m_f and m_s are the parts still missing and each decays with its own time. A code step with VOUT held behaves alike, with a share at once, a share settling with about 70 ns and the rest with about 490 ns at tt (c_f and c_s). At ss_hot, ff_hot and ss_cold fb first kicks against the step, so the share at once is held at zero there.

Each sensor's level stage takes its error at fb (vref - fb for the discharge sensor, fb - vref for the charge sensor), delays it by D and passes it through a first-order lag. Each level output is a soft dead zone, zero at no error and clipped at its limit, on top of its small rest current:

    i = G W [ln(1 + exp((e - e_dz)/W)) - ln(1 + exp(-e_dz/W))]

The knee W lets the output start below e_dz, as the regenerative stages do (MN_SK carries 16 uA at 22 mV at fb, tt, where a hard dead zone fitted to the same sweep gives none). The discharge sensor's outputs are MN_PD onto the gate, MP_SRC onto VOUT and its boost of the amplifier's tail. The charge sensor's are MP_CH onto the gate, MN_SK from VOUT and its boost.

Each slope stage follows the output's move m at the pin (a fall for the discharge sensor, a rise for the charge sensor). A share K of the move recovers slowly and the rest quickly:

    dx_f/dt = (1 - K) dm/dt - x_f/tau_f,   dx_h/dt = K dm/dt - x_h/tau_h
    x = x_f + x_h
    i_target = 0                  for x <= X
             = G (x - X)^2/(2W)   for X < x < X + W
             = G (x - X - W/2)    above

A slope stage puts no current onto the gate until the recovering move passes its threshold, because its copy stays under its rest cancel until then, and a slow fall of a few tens of mV (the output after a lowered trim code) leaves the amplifier alone to move the gate, as in the circuit. A soft threshold in its place put about 0.7 uA onto the gate on such a fall, which took most of the amplifier's 1.1 uA and held the model's code steps back. Each stage also has a delay ahead of its lag, and its slow recovery is capped at 1 us because the fit windows of 80 ns see nothing slower.

The gate current follows i_target through a lag and stops at the device's limit. MP_CH's current is also scaled by its clamp, which opens linearly from V_SG = V_cl over V_w. The hand check took the slope stage as a constant C_d times the output's slope. In the block decks the gate current keeps flowing while a fall is held and decays over about 150 ns, and a 100 mV droop barely fires the stage while 300 mV gives 0.7 mA, so the model gives the stage a threshold in output move, with two recovery times, instead.

The step of 10 ps is small against every time constant. Halving it moves the undershoot at tt by 0.03 mV and doubling it by 0.06 mV (the model testbench with the parameters fitted at tt, rebuilt with the other step in a scratch folder). tests/test_model_sv.py runs the model in Icarus and checks that halving C_L raises the undershoot, that the model starts at its DC point and that a code step from 16 to 24 is within two LSB of its final output 750 ns after it.

## Where the parameters come from

Every parameter but the bench's load (C_L, R_WIRE) and the step DT comes from a block deck that the model bench writes from a template in benches/ and runs at the corner. None is fitted to the transistor step.

| Parameters | Deck | Stimulus | Fit |
|---|---|---|---|
| C_GS, C_C, R_Z, C_OUT | model_nodes.sp.in | ldo_core from ldo_top with its gate net and VOUT held, the gate's admittance at 1 and 30 MHz, gate at its 0.1 and 10 mA levels | two-point fit of C_GS in parallel with R_Z and C_C in series, mean of the two levels |
| C_GD | model_nodes.sp.in | gate current per volt of VOUT at 1 MHz, with the amplifier's and sensors' fb inputs held | imaginary part over omega |
| DIV_CAP_RATIO, DIV_CAP_FAST, DIV_CAP_FAST_TAU, DIV_TAU | model_nodes.sp.in | 10 mV step on VOUT in 1 ns | fb's share at once and two exponentials for the rest, on the whole record |
| DIV_CODE_SHARE, DIV_CODE_FAST, DIV_CODE_FAST_TAU, DIV_CODE_SLOW_TAU | model_divider.sp.in | code step from 16 to 24 with VOUT held and an fb gate load, 4.1 us | share at once and two exponentials, on the whole record |
| PASS_IS, PASS_VT, PASS_SLOPE, PASS_LAMBDA | model_pass.sp.in | ldo_pass, V_SG swept at VOUT of 1.8 and 1.5 V | least squares on ln I from 30 uA to 20 mA, lambda from the two sweeps between 0.1 and 10 mA |
| AMP_TAIL, AMP_VLIN, AMP_VLIN_POWER, AMP_OFFSET, AMP_GOUT | model_amp.sp.in | ldo_error_amp with ldo_bias, fb swept 100 mV each side of vref at the light-load gate, at the heavy-load gate and with 20 uA sunk from the tail | zero crossing, half the swing, gm over 1.5 mV each side of balance |
| DIV_RATIO_0, DIV_RATIO_STEP, DIV_RES | model_divider.sp.in | ldo_divider at all 32 codes, VOUT at 1.8 V | straight line in code |
| DIS_GATE_LIMIT, CHG_GATE_LIMIT, CHG_CLAMP_VSG, CHG_CLAMP_SOFT | model_pass_comp.sp.in | ldo_pass_comp with drv_ch at 0 V and the gate swept, then drv_pd at VIN | largest current, 10 and 90% points |
| DIS level outputs and rests | model_discharge.sp.in | fb swept from 10 mV above to 200 mV below vref | line through the 20 to 80% points of each output as a start, then least squares of the soft law on every point below 80% |
| DIS_DELAY, DIS_LAG | model_discharge.sp.in | fb steps of 40, 100 and 200 mV with VOUT held | MP_SRC current, delays on a 0.5 ns grid with a golden-section search of the lag |
| DIS_SLOPE_* | model_discharge.sp.in | six VOUT droops of 100 to 300 mV in 4 to 15 ns, five of them turning back at their extreme, with fb held | gate current of MN_PD and MN_LV, Nelder-Mead from a fixed start, delay included |
| CHG_* | model_charge.sp.in | the same, mirrored, with the gate at its 10 mA level | as the discharge sensor, with the coupling of C_c onto the gate source taken from a first fall and removed |

## Agreement with the transistors

The model bench prints undershoot_model_mv at every corner. At tt it also runs the step bench's load-on edge through the same netlist and prints undershoot_error_mv, the absolute difference, against which the specification allows 25 mV. The figures below are from the model bench at each corner in the clean-clone CI run of commit 45e0816 (`signoff run signoff/ldo.toml`, four drawn cells extracted).

| Corner | R_Z | C_C | Model | Transistors | Difference |
|---|---|---|---|---|---|
| tt | 599 ohm | 8.49 pF | 180.4 mV | 201.0 mV (model bench's own step run) | 20.6 mV |
| ss_cold | 659 ohm | 9.48 pF | 149.4 mV | 169.5 mV | 20.1 mV |
| ss_hot | 698 ohm | 9.49 pF | 207.0 mV | 214.7 mV | 7.7 mV |
| ff_hot | 531 ohm | 7.54 pF | 204.2 mV | 232.5 mV | 28.3 mV |

The transistor figures at ss_cold, ss_hot and ff_hot are load_step's in the same run, which the model bench does not rerun. R_Z is the 600 ohm resistor at each corner's resistor spread. The model stays below the transistors, most at ff_hot, because its fitted slope delay is shorter than the 3.6 to 4.4 ns that the step bench reads from the 20 mV crossing to 0.1 mA of gate pull-down (tt and ss_hot samples).

Code steps from 16 to 24 and back at 1 mA are also run at tt on both and read when trim_sar takes its decision after the code moves. With the threshold law both directions end within 0.02 mV on the model 3.75 us after the step, against 9.99 mV short after the fall with the soft threshold. In a closed-loop comparison at 100 ns spacing the model's shortfall after 16 to 24 reads 43.0, 28.3, 17.4, 9.2 and 4.9 mV at 0.1, 0.3, 0.5, 0.75 and 1 us, against 43.7, 29.6, 16.9, 6.8 and 2.1 mV on the transistors, so the model's tail after 750 ns is still slower.

## Long records

These come from the two-node model that preceded R_Z, with the parameters that the model bench fitted at each corner, and not from the transistors, and they have not been made again with the three-node model. They were made on the sources of commit 3d2bb8c by `make model-load-range model-trim-codes`, which runs the model bench at each corner into build/model/CORNER and then the model alone (Verilator) from the parameters in that folder.

Undershoot in mV for steps from 0.1 mA to each load with a 5 ns edge:

| Corner | 1 mA | 2 mA | 3 mA | 4 mA | 5 mA | 6 mA | 7 mA | 8 mA | 9 mA | 10 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 86 | 128 | 155 | 176 | 194 | 210 | 225 | 239 | 252 | 264 |
| ss_cold | 77 | 112 | 135 | 153 | 169 | 183 | 196 | 209 | 220 | 231 |
| ss_hot | 106 | 156 | 188 | 212 | 233 | 252 | 268 | 284 | 299 | 313 |
| ff_hot | 86 | 136 | 168 | 193 | 214 | 232 | 248 | 264 | 278 | 292 |

Output at the load in V for every trim code at 1 mA, the corner's VIN and the nominal reference, each code held 1.5 us:

| Code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 1.7133 | 1.7122 | 1.7123 | 1.7163 |
| 1 | 1.7185 | 1.7174 | 1.7172 | 1.7215 |
| 2 | 1.7238 | 1.7227 | 1.7223 | 1.7267 |
| 3 | 1.7292 | 1.7281 | 1.7274 | 1.7319 |
| 4 | 1.7346 | 1.7335 | 1.7326 | 1.7372 |
| 5 | 1.7400 | 1.7390 | 1.7377 | 1.7424 |
| 6 | 1.7454 | 1.7444 | 1.7429 | 1.7477 |
| 7 | 1.7509 | 1.7499 | 1.7481 | 1.7531 |
| 8 | 1.7564 | 1.7555 | 1.7534 | 1.7584 |
| 9 | 1.7620 | 1.7611 | 1.7586 | 1.7638 |
| 10 | 1.7676 | 1.7667 | 1.7639 | 1.7692 |
| 11 | 1.7732 | 1.7723 | 1.7692 | 1.7746 |
| 12 | 1.7788 | 1.7780 | 1.7745 | 1.7801 |
| 13 | 1.7845 | 1.7837 | 1.7799 | 1.7855 |
| 14 | 1.7903 | 1.7895 | 1.7852 | 1.7910 |
| 15 | 1.7960 | 1.7953 | 1.7906 | 1.7965 |
| 16 | 1.8018 | 1.8011 | 1.7960 | 1.8021 |
| 17 | 1.8077 | 1.8070 | 1.8014 | 1.8076 |
| 18 | 1.8135 | 1.8129 | 1.8069 | 1.8132 |
| 19 | 1.8195 | 1.8189 | 1.8123 | 1.8188 |
| 20 | 1.8254 | 1.8249 | 1.8178 | 1.8244 |
| 21 | 1.8314 | 1.8309 | 1.8233 | 1.8300 |
| 22 | 1.8375 | 1.8369 | 1.8288 | 1.8356 |
| 23 | 1.8435 | 1.8431 | 1.8344 | 1.8412 |
| 24 | 1.8496 | 1.8492 | 1.8399 | 1.8469 |
| 25 | 1.8558 | 1.8554 | 1.8455 | 1.8525 |
| 26 | 1.8620 | 1.8616 | 1.8510 | 1.8582 |
| 27 | 1.8682 | 1.8679 | 1.8566 | 1.8639 |
| 28 | 1.8745 | 1.8742 | 1.8622 | 1.8696 |
| 29 | 1.8808 | 1.8806 | 1.8678 | 1.8753 |
| 30 | 1.8872 | 1.8870 | 1.8735 | 1.8809 |
| 31 | 1.8936 | 1.8934 | 1.8791 | 1.8866 |

## Limits of the model

- The level stages are regenerative, and their delay falls with overdrive (about 45 ns at 40 mV and 15 ns at 200 mV at fb, tt). A fixed delay and one lag fit the block's steps only on average, and they fire on the short fb pulse of a load-on edge, which the transistors ride out. Over the microsecond after that edge the model's output rises 33 mV above its start at tt where the transistors rise 11 mV (both printed by the model bench), and the model rises 33 mV at ss_hot and 107 mV at ff_hot. The undershoot is over before the level stages act.
- The discharge slope stage fits the block's droops within 19 to 23 uA rms against peaks of 0.3 to 0.7 mA. It is furthest off on the smallest droop (100 mV), whose peak of 30 uA it doubles.
- The charge sensor's MP_CH current is read at the gate source, so the coupling through C_c is taken off. Its fit is within 44 to 82 uA rms of peaks up to 1.5 mA. The overshoot is printed by the model testbench but not judged.
- The laws follow this circuit's blocks, and the model bench refits their parameters for whatever circuit it is given. With the reference diode of ldo_bias drawn two units wide (every bias copy at about half its current, the planted fault tests/faults/bias_diode_doubled.patch), the model bench at tt reads 287.7 mV from the model against 414.7 mV from the transistors, 126.9 mV apart (run in a scratch copy of the tree with the patch applied). The level and slope stages slow down and regenerate more than a fixed delay and threshold can follow. With MP_PASS cut to 25 or 50 fingers instead, the two stay within 2.6 and 6.0 mV (336.9 against 334.3 mV, 288.5 against 294.4 mV, scratch copies with the cut).
- The model has no enable, power-down or wake, and no supply rejection beyond the pass current's dependence on V_SD.
