# lipid-rail LDO, datasheet

The macro is a capless low-dropout regulator on sky130A. It turns a 3.0 to 3.6 V input into 1.80 V for the burst-mode domain of a low-power radio and holds it through 0.1 to 10 mA load steps with 5 ns edges, with 200 pF of on-chip MIM as its only output capacitance. A 5T error amplifier drives a pfet_g5v0d10v5 pass device with a Miller capacitor from gate to output. Beside it a discharge sensor and a charge sensor, adaptive-biased V-to-I converters that stay off inside a 25 mV dead zone, move charge onto and off the pass gate through a gate pull-down, a clamped gate pull-up, an output sink and an output source. The output is trimmed once in production by a 5-bit tap code and the macro powers down whenever the radio sleeps.

Every block is hand-written SPICE on the kit's 5 V devices, except the trim comparator on 1.8 V devices. The error amplifier, both sensors and the compensation devices with C_c are drawn in Magic, and their extraction runs in every bench of the main configuration. The trim logic (trim_sar) is SystemVerilog on sky130_fd_sc_hd and sits outside the macro.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | input supply |
| VSS | supply | 0 V | ground, also the substrate tie |
| VOUT | output | 1.80 V | regulated output, 0.1 to 10 mA |
| VDDL | supply | 1.62 to 1.98 V | logic supply of the level shifters' input side and the trim comparator |
| EN | input | VDDL logic | high is on |
| VREF | input | 1.20 V | reference, 10 kohm source allowed |
| IBIAS | input | 2 uA into the pin | bias current, taken from VIN; the pin sits at 1.91 to 2.33 V |
| CODE[4:0] | input | VDDL logic | divider tap code, 0 gives 0.95 x 1.80 V and 31 gives 1.05 x 1.80 V |
| CLK | input | VDDL logic, 4 MHz | trim comparator clock, held low in mission mode |
| VTARGET | input | 1.80 V | tester force line for trim, 50 ohm and 10 pF allowed |
| CMP | output | VDDL logic | 1 when VOUT is above VTARGET, valid after a CLK rising edge |

The trim logic's own ports are listed under Trim.

## Operating conditions

| Condition | Range |
|---|---|
| Input supply VIN | 3.0 to 3.6 V |
| Logic supply VDDL | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| Load current | 0.1 to 10 mA, edges of 5 ns or slower |
| Load capacitance | 200 pF of cap_mim_m3_1 behind a 0.5 ohm wire (178 pF at the cap-low corner) |
| Reference | 1.20 V ±3%, trimmed out |
| Bias current | 2 uA. IBIAS must be present, with its pin settled at its operating level (1.91 to 2.33 V), before EN rises. |

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, resistors and capacitors high), ss_hot (3.0 V, 85 C, high) and ff_hot (3.6 V, 85 C, low). VDDL is 1.8 V at tt, 1.62 V at the slow corners and 1.98 V at ff_hot.

## Operation

The figures in this section are from the extracted core, in the whole run named under Results.

### Regulation

With EN high and CLK low, the error amplifier holds fb, taken from VOUT by the res_high_po divider at the selected tap, at VREF. The untrimmed output at code 16 lies within 1.790 to 1.801 V over corners with a nominal reference. The loop has at least 58 degrees of margin at every corner and load, and over 30 samples at 0.1 mA. Both sensors stay off at rest, and the whole macro draws 54.8 to 57.9 uA at 0.1 mA load (tt, five mismatch samples) and at most 61.7 uA over 30 samples at ss_cold, ss_hot and ff_hot.

### Load steps

On a 0.1 to 10 mA step the output falls until the pass gate has come down by the 0.36 V of extra V_SG that 10 mA needs. The discharge sensor's slope stage couples the falling output onto a PMOS copy, whose current a native-follower stack mirrors onto MN_PD's gate, while R_z lets the gate move on its own capacitance before C_c, and its level stage drives MP_SRC onto VOUT and raises the amplifier's tail. The charge sensor does the same in the other direction on a 10 to 0.1 mA step, through MP_CH (clamped at a replica of the light-load gate voltage) and MN_SK. The undershoot reads 170 to 233 mV over the four corners, 241 mV at ff_hot with VIN at 3.0 V and at most 222 mV over 10 samples at ss_hot, and the overshoot 153 to 208 mV. A breakpoint grid after each edge, at most 0.1 ns apart, resolves the droop. The output recovers within 2% in 257 ns after the load-on step and 747 ns after the load-off step at the worst corner.

### Quiescent current

At 0.1 mA and tt the macro draws 55.2 uA beyond the load on the schematic. Each branch's share comes from the quiescent_share block deck, a transient that feeds every cell through its own 0 V source (`signoff sim benches/blocks/blocks.toml quiescent_share --corner tt`).

| Branch | Share |
|---|---|
| ldo_bias with IBIAS | 4.0 uA |
| ldo_error_amp | 5.8 uA |
| ldo_discharge_sensor | 24.7 uA |
| ldo_charge_sensor | 16.4 uA |
| ldo_pass, less the load | 1.5 uA |
| ldo_pass_comp | 2.5 uA |
| level shifters | 0.3 uA |
| divider, drawn from VOUT and counted in ldo_pass | 1.7 uA |

The discharge sensor's share holds the slope copy (9 to 11 uA) and its cancel of 14 uA, which the copy itself supplies but for the rest clamp's difference, the 2 uA that holds MN_PD's gate at rest and the arming replica's 0.25 uA.

### Wake

When EN rises the bias starts, the pass gate's pull-up releases and the gate comes down on its Miller plateau, so VOUT ramps at the level path's current over C_c. The output settles within 2% in at most 1.32 us with a 1 mA load and 1.47 us with 0.1 mA, from 0 V and from a charged output, and peaks at no more than 1.884 V. MN_LV, which carries the level stage's pull-down onto the gate, has its own 1 kohm source resistor, so a wake from 0 V cannot take the gate far below its final value (on MN_PD's 48 ohm the peak was 2.057 V at ff_hot). The discharge sensor's slope stage is parked at VIN in power-down, so the re-enable droop does not fire it, and MP_ARM brings it from the park to its operating level within 1 us of EN. A 0.1 to 10 mA step 2 us after EN, after a 0.1 mA wake from 0 V or from a charged output, undershoots by 168 to 233 mV over the four corners (wake_step).

### Power-down

With EN low the bias and both sensors are cut, the pass gate is pulled to VIN, and VOUT is released. The divider stays on VOUT, so a released output decays with a time constant of about 0.2 ms. The input current at 85 C is 374 to 1662 nA over the corners, with EN low and with VDDL lost.

### Trim

The tester applies 3.3 V, 27 C, a 1 mA load and VTARGET = 1.80 V, and clocks CLK at 4 MHz. trim_sar sets each code bit from the MSB, holds it for 10 clocks, takes CMP's decision from 2.25 us after the code moved, and clears the bit when VOUT is above target. After 50 clocks (12.5 us) it raises done and holds the code, which is then stored in the part's non-volatile storage. From reset until a trim starts, trim_sar passes the stored code to CODE, so a trimmed part comes up at its code with CLK held low. The LSB is 0.29 to 0.36% of 1.80 V and the quantisation is one-sided, so a trimmed part sits at or below the target by less than one LSB before drift.

| trim_sar port | Direction | Function |
|---|---|---|
| clk | input | trim clock, 4 MHz |
| rst_n | input | asynchronous reset, low active |
| start | input | starts a trim when high and done is low |
| cmp | input | from CMP |
| stored_code[4:0] | input | the stored production code |
| code[4:0] | output | to CODE[4:0] |
| done | output | high once a trim has finished, until reset |

### Special cases

- With VDDL absent and EN low, every level shifter rests low and the macro stays off. EN must not be held high while VDDL is absent, because the macro then turns partly on.
- IBIAS must be present, with its pin settled at its operating level (1.91 to 2.33 V), before EN rises. Without it the amplifier and the sensors have no bias and the output is not regulated.
- At ff_hot the output peaks at up to 2.008 V after the 10 to 0.1 mA step (2.013 V with VIN at 3.0 V), above the 1.98 V rating of the 1.8 V devices that it feeds. This is a stretch row of the project's own and gates nothing. The output also rings past the 1.98 V rating after the 0.1 to 10 mA step, at every corner.

## Results

Every figure below comes from the whole `signoff run signoff/ldo.toml -j 8` inside the clean-clone `.ci/run` of commit 45e0816 (verdict SIGNOFF OPEN). The From column says what each figure was simulated on: "extracted core" is the whole regulator with the four drawn cells extracted and the other cells from their schematics, "schematic" the comparator's own bench, "model" the real-number model fitted at that corner, "RTL" the trim logic's testbenches, and "routed logic" trim_sar after the OpenROAD flow. Where a row holds over mismatch, the corner names the worst sample. Rows marked pending miss their limit and are listed, with their cause, under Limitations.

<!-- results table: written by doc/results_table.py, do not edit by hand -->
| Row | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| Output at the load, mid trim code, 0.1 to 10 mA DC, typical | at least 1.773, at most 1.827 | 1.793 V | tt | extracted core | met |
| Output at the load, mid trim code, 0.1 to 10 mA DC, every corner | at least 1.764, at most 1.836 | 1.79 V | ss_hot | extracted core | met |
| Output error from 1.80 V after trim, 0.1 to 10 mA DC, reference offset -3% and +3% | at least -1.5, at most 1.5 | -0.6821 % | ss_hot vref_shift=-0.03 sample 3 | extracted core | met |
| Output error from 1.80 V before trim (printed) | no limit | -3.238 to 3.067 % | all runs | extracted core | printed (stretch) |
| Undershoot for a 0.1 to 10 mA step | at most 250 | 232.5 mV | ff_hot | extracted core | met |
| Overshoot for a 10 to 0.1 mA step | at most 250 | 208 mV | ff_hot | extracted core | met |
| Recovery to within 2% of final value after the load-on step | at most 500 | 256.9 ns | ss_hot | extracted core | met |
| Recovery to within 2% of final value after the load-off step | at most 1000 | 746.5 ns | ss_hot | extracted core | met |
| Loop phase margin at 0.1, 1 and 10 mA | at least 45 | 58.65 deg | tt iload=100u | extracted core | met |
| Wake-up from enable to within 2% of final value, 1 mA load | at most 2 | 1.32 us | ss_cold | extracted core | met |
| Input current minus load current at 0.1 mA, typical, over mismatch | at most 60 | 57.88 uA | tt sample 2 | extracted core | met |
| Input current with enable low at 85 C (reported) | no limit | 373.6 to 1662 nA | all runs | extracted core | printed (stretch) |
| Supply rejection at 1 MHz with 10 mA load, typical (stretch) | at least 30 | 0.9848 dB | tt | extracted core | missed (stretch) |
| Trim comparator offset, one sigma over mismatch | at most 2 | 1.717 mV | ss_hot, sigma of 30 samples | schematic | met |
| Model undershoot against the transistors, absolute difference, typical | at most 25 | 20.63 mV | tt | model | met |
| Undershoot for a 0.1 to 10 mA step, from the real-number model | at most 250 | 207 mV | ss_hot | model | met |
| Failed checks of the self-checking bench around the model (Verilator) | at most 0 | 0 | none | RTL | met |
| Unknown outputs after reset (Icarus) | at most 0 | 5 | none | RTL | missed, pending |
| Worst setup and hold slack of the routed trim logic, slow corner, 5% derate | at least 0 | 0.265 ns | the flow's slow and fast libraries | routed logic | met |
| Worst setup and hold slack of the routed trim logic, fast corner, 5% derate | at least 0 | 0.1814 ns | the flow's slow and fast libraries | routed logic | met |
| Routing and antenna violations of the routed trim logic | at most 0 | 0 | the flow's slow and fast libraries | routed logic | met |
| Peak VOUT during both wakes, below the rating of the 1.8 V devices that it feeds | at most 1.98 | 1.884 V | ff_hot | extracted core | met |
| Wake-up from enable to within 2% of final value at 0.1 mA, from 0 V and from a charged output | at most 2 | 1.473 us | ss_cold iload=100u | extracted core | met |
| Undershoot for a 0.1 to 10 mA step 2 us after EN, after a 0.1 mA wake from 0 V and from a charged output | at most 250 | 233 mV | ff_hot | extracted core | met |
| Lowest VOUT through power-up and both wakes | at least -0.01 | -0.002366 V | ss_cold | extracted core | met |
| Lowest VOUT through the power-down sequence | at least -0.01 | 1.418e-10 V | ss_cold | extracted core | met |
| Pass gate drive after VDDL is lost, EN falling with it | at most 0.1 | 0.0001421 V | ff_hot | extracted core | met |
| Undershoot for a 0.1 to 10 mA step at ff_hot with VIN at 3.0 V | at most 250 | 240.6 mV | ff_hot vdd=3.0 | extracted core | met |
| Peak VOUT after the 10 to 0.1 mA step, against the rating of the 1.8 V devices that it feeds | at most 1.98 | 2.008 V | ff_hot | extracted core | missed (stretch) |
| Output ripple at rest, 0.1 mA, over mismatch | at most 2 | 0.012 mV | ss_cold sample 8 | extracted core | met |
| MN_PD current at rest, its share of the quiescent budget, over mismatch | at most 2 | 0.2253 uA | ff_hot sample 28 | extracted core | met |
| MP_SRC current at rest, its share of the quiescent budget, over mismatch | at most 5 | 1.324 uA | ff_hot sample 1 | extracted core | met |
| Input current less load current at 0.1 mA over mismatch at the extreme corners, the typical budget plus 85 C leakage; a sensor that fires at rest draws hundreds of uA | at most 65 | 61.68 uA | ss_cold sample 24 | extracted core | met |
| Loop phase margin at 0.1 mA over mismatch | at least 45 | 58.35 deg | ff_hot iload=100u sample 26 | extracted core | met |
| Undershoot for a 0.1 to 10 mA step over mismatch | at most 250 | 222 mV | ss_hot sample 8 | extracted core | met |
| Overshoot for a 10 to 0.1 mA step over mismatch | at most 250 | 209.1 mV | ss_hot sample 9 | extracted core | met |
<!-- end of results table -->

## Curves

The curves are drawn by `make plots` (doc/plots.py), which runs the project's own decks through `signoff sim signoff/ldo.toml` with the four drawn cells extracted, reruns each deck that signoff wrote with a `wrdata` of the plotted nodes, and draws them. The run named below each plot is that command on commit 3d2bb8c, into build/plots/. These curves predate R_z, the gate driver and MN_LV's source resistor and have not been drawn again, so their figures differ from the results above.

![Load steps](plot_load_step.png)

Load step, 0.1 to 10 mA and back with 5 ns edges, VOUT at the load (step deck, tt and ss_hot, extracted core, `make plots`). This run reads an undershoot of 275 mV at tt and 314 mV at ss_hot, and an overshoot of 196 and 214 mV. After the load-off step the output falls below its final value while the charge sensor lets go and the amplifier slews the gate back.

![Loop gain](plot_loop_gain.png)

Loop gain and phase at fb by Tian's two injections, at 0.1 and 10 mA (loop_ac deck, tt, extracted core, `make plots`).

![Supply rejection](plot_psrr.png)

Rejection from VIN to VOUT at the load with 10 mA (psrr deck, tt, extracted core, `make plots`). It falls to 1.3 dB at 1 MHz, where the loop gain is near unity.

![Wake](plot_wake.png)

Wake with a 1 mA load, EN at time 0 (wake deck, tt and ss_cold, extracted core, `make plots`). The supplies ramp in 1 us with EN low, which leaves VOUT at 0.68 V (tt) to 0.84 V (ss_cold) before EN. The load, switched with EN, then discharges VOUT to 0 V before the regulator brings it up.

![Trim](plot_trim.png)

Output error from 1.80 V after trim at 27 C and 3.3 V, worst of 0.1, 1 and 10 mA, and before trim at code 16, over the reference offset (trim bench, tt and ss_hot, nominal devices with no mismatch, extracted core, `make plots`).

## Drawn core

The error amplifier, both sensors and ldo_pass_comp (the compensation capacitor C_c and the devices MN_PD, MP_CH, MN_SK and MP_SRC) are drawn in Magic by layout/ldo_core.tcl from the kit's device generators, one top cell each. Every device is a whole number of equal generated units. Matched pairs and mirrors sit in common-centroid or interdigitated rows with dummies at both ends, each row in its own tap ring. C_c is five 28.2 x 28.2 um MIM units (8.06 pF). The bias, the pass device, the divider, the level shifters and the trim comparator stay schematic.

| Cell | Area | DRC (KLayout and Magic) | LVS (netgen) |
|---|---|---|---|
| ldo_error_amp | 1855 um2 | clean | match |
| ldo_discharge_sensor | 22726 um2 | clean | match |
| ldo_charge_sensor | 12012 um2 | clean | match |
| ldo_pass_comp | 16838 um2 | clean | match |

DRC and LVS are from the whole run of each cell's own configuration (`signoff run signoff/CELL.toml`) in the same CI run of commit 45e0816. The views are rendered from the layout script's GDS by `make layout-png`.

![ldo_error_amp](layout_ldo_error_amp.png) ![ldo_pass_comp](layout_ldo_pass_comp.png)

![ldo_discharge_sensor](layout_ldo_discharge_sensor.png) ![ldo_charge_sensor](layout_ldo_charge_sensor.png)

Magic extracts capacitance only. Its extraction of the MIM unit adds 70 fF between the plates beside the device, so the extracted C_c is 370 fF (4.6%) above the drawn value. Every figure under Results marked "extracted core" simulates these four cells extracted.

## Limitations

- MN_PD reaches 0.1 mA 3.6 to 4.4 ns after the output has fallen by 20 mV (step bench, tt and ss_hot samples, extracted core; 2.9 to 3.7 ns on the schematic), against 1.5 ns aimed at. The undershoot meets its limit with 9.4 mV to spare at ff_hot with VIN at 3.0 V.
- MN_PD carries up to 0.23 uA at rest over 30 samples at ff_hot, against the 0.1 uA that the design review sets, because the native follower leaks into drv_pd at ff_hot.
- Supply rejection at 1 MHz and 10 mA is 1.0 dB, because the loop gain is near unity there.
- The output peaks at up to 2.008 V after the load-off step at ff_hot, and 2.013 V with VIN at 3.0 V. The output also rings past the 1.98 V rating after the 0.1 to 10 mA step, at every corner. No load-step row reads the maximum after the load-on edge.
- The real-number model reads 20.6 mV below the transistors' undershoot at tt and 28.3 mV below at ff_hot (204.2 against 232.5 mV), because its fitted slope delay is shorter than the circuit's. Its laws follow this circuit's blocks (doc/model.md).
- trim_sar's wait of 2.25 us a bit is set by its bench against the model, which fails 3 near-tie trims with 1.75 us. The transistors end a code step within 0.4 mV after 1.75 us and within 0.1 mV after 2.25 us.
- trim_sar passes stored_code straight to CODE from reset, so an unknown stored code is an unknown CODE. The reset test counts these five bits and the row stays unmet.
- trim_sar's reset is not synchronised to CLK, and done stays high until the next reset. The flow was timed with one nominal RC extraction for both corners, and its GDS was not checked by LVS or KLayout DRC.
- The model has no enable, power-down or wake.
