# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix that went in. Every figure here is from the schematic, from `signoff sim` of the named bench at the named corner with the cells of that moment, run in scratch configurations that are not kept.

## Regulation loop

- **Sensor tail out of saturation.** The first sensors had 5 V NMOS input pairs at 1.2 V common mode. The tail sat at 0.21 V at tt, the adaptive tail device was in triode and a 100 mV input gave only 0.2 mA of MN_PD current. Fix: PMOS input pairs in their own well, NMOS current comparison below them.
- **Amplifier tail headroom.** A 5 V NMOS pair at 1.2 V left the tail at 90 mV at tt and 46 mV at ss_cold (4 uA, W/L = 4/4). Fix: the pair moved to nfet_05v0_nvt, which puts the tail near 0.7 V.
- **Sensor limit cycle at 1 mA.** With MN_PD at 25 x and MN_SK at 125 x, a 0.1 to 1 mA step set off a cycle of about 140 ns between 1.67 and 1.93 V that never decayed (15 firings of each sensor in 2 us). The gate kept the charge that MN_PD had put there, and MN_SK's 250 um gate took 80 ns to charge, so each sensor acted late and too long. The damping ratio of the sensor loop was 0.26 at 1 mA (doc/hand_check.md). Fix: MN_PD cut to 8 x, MN_SK to 25 x, and the discharge sensor's current sent straight onto VOUT through MP_SRC, which adds damping instead of removing it.
- **Clamp follower cut off by body effect.** MN_CL and its reference were 5 V NMOS devices. With the pass gate near 2.4 V their threshold rose so far that the clamp reference needed a gate above VIN, and MP_CH pulled almost nothing. Fix: both moved to nfet_05v0_nvt.
- **Output offset from the rest clamp.** Resting drv_sk just below conduction let MP_CH pull on the gate at rest, and the untrimmed output fell by 21 mV. Fix: a 20 nA bleed into drv_ch takes the charge sensor's rest current, and the clamp reference was widened from 40 to 120 um so that the rest level is lower.
- **Rest clamp put the charge sensor in the loop.** Resting drv_sk just below conduction gave the charge sensor a small-signal path from fb to MN_SK, which raised the loop gain by 8 dB and pulled the phase margin at 0.1 mA down to 38 degrees at tt and ff_hot. Wider clamp references did not hold at 85 C. Fix: the clamp stays on the discharge sensor only, whose outputs at rest put about 3 uA of MP_SRC current into the load and 0.3 uA of MN_PD current on the gate.
- **Slow bias start-up at wake.** IBIAS alone took about 150 ns to charge the sensor tails' gates on pbias. Meanwhile the 1 mA load drained VOUT, then every path came on at once and VOUT peaked at 2.03 V at ff_hot. Fix: MIM coupling from en_h and enb_h onto nbias and pbias.
- **Wake overshoot through MP_SRC.** With the faster start, the discharge sensor drove MP_SRC and MN_PD far past their intended limit (27 mA through the pass) and VOUT peaked at 2.1 V. Fix: source degeneration on MN_PD (200 ohm) and MP_SRC (100 ohm) of kit poly resistors.

- **Trim off by an LSB at ss_hot.** The divider's speed-up pair (4.0 and 1.8 pF) held fb for about 0.5 us after each code step, so trim_sar's decision 750 ns later saw an output still moving, and the codes clustered at 3, 7, 24 and 28. One sample at ss_hot with the reference 3% high ended at -1.51%. Fix: the pair cut to 1.2 and 0.3 pF; the same sample set ends within -0.72% and the load step did not change.

## Slope-stage sensors

Figures in this part come from `signoff sim` runs on the schematic in scratch folders, unless an entry names the extracted core.

- **Diode-input slope stage too slow.** A few uA of diode current behind a pF of C_f gives a time constant of 40 to 100 ns, so the stage followed the output's level, not its slope, and set off a limit cycle (22 to 27 firings an edge). Fix: the discharge sensor couples VOUT straight onto the copy's gate through C_f, with the gate's DC fed through R_f from a diode held by C_hold, and the charge sensor couples it onto a diode node that a 2 uA source holds.
- **Copy current high at its drain voltage.** A 5 V PMOS copy at L = 0.5 carried 1.9 times its diode's current with 2.5 V more on its drain, and an NMOS mirror at L = 0.5 gave 7 uA for 4 uA, which turned MP_CH on at rest. Fix: L = 1 in both slope stages, and rest cancels sized for the worst corner (1.7 x in the discharge sensor, a 2 uA margin in the charge sensor).
- **Re-enable peak.** Armed at once, the discharge slope stage took the gate down from VIN on the droop that follows EN, and VOUT peaked at 2.06 V at ff_hot. Fix: the slope stage's bias node is parked at VIN in power-down.
- **Slow settling at 0.1 mA after a wake.** While the slope stage arms, MP_SRC carries the light load at the discharge sensor's trip and the amplifier sees only the dead zone, so the gate came down at about 0.3 V/us and VOUT sat 20 to 45 mV low until 5 to 6 us after EN. The level drive below and, later, the arming clamp cover it.
- **Slope stage armed 5 us after a wake.** The park's release was meant to arm the stage about 1.5 us after EN, but a wake from 0 V coupled slope_bias above VIN through C_f, and only the 1.5 uA diode bias brought it down, at 0.39 V/us. A 0.1 to 10 mA step 2 us after EN undershot by 342 to 470 mV on the extracted core (wake_step, four corners), because MN_PD took no part in the edge. No bench stepped the load within 6 us of EN. Fix: MP_ARM pulls slope_bias down to about 100 mV above the diode's level from a replica two diodes below VIN, so the stage arms within 1 us of EN, and wake_step is a row.
- **Arming clamp on in power-down.** With nbias cut, the unbiased replica sank to 1.09 V at ss_cold and MP_ARM pulled slope_bias against the park, so the macro drew 44 uA with EN low at -40 C and 2.6 uA at 85 C (powerdown, extracted core; 0.56 uA before the clamp). Fix: MN_ARM_EN, gated by the enable inverter, opens MP_ARM's drain in power-down (0.56 uA at ss_cold and 85 C again).
- **Undershoot read low with a 5 ns time step.** load_step ran with a 5 ns maximum step and no breakpoints after its edges, and read the full step's undershoot at 239.6 mV at ff_hot where the step deck's breakpoint grid, at most 0.1 ns apart, reads 251.0 mV, and 259.5 mV with VIN at 3.0 V (extracted core). Fix: a breakpoint grid after each edge in every load-step deck, and a row at ff_hot with VIN at 3.0 V.
- **Undershoot over 250 mV at fast and hot corners.** The gate pull-down waits while the copy climbs past its cancel, 1.3 to 1.45 times its rest current. Fix: C_x couples a falling VOUT onto the cancel's gates, so the cancel lets go while the copy climbs (240.6 mV at ff_hot and 3.0 V, 232.5 mV at ff_hot, extracted core). C_x hangs on nbias behind R_x and slowed nbias at EN, which put the wake at 1 mA at ff_hot at 1.19 us against 0.49 us, so ldo_bias's kick onto nbias grew from 5 to 14 um square.
- **Wake at ss_cold over 2 us.** With both new sensors the wake from 0 V took 2.6 to 3.1 us at ss_cold. The charge slope stage held MP_CH on through the slow ramp, the clamp kept the pass near 1 mA against the 1 mA load, and nothing but the amplifier pulled the gate down. Fix: a small copy of the discharge sensor's adaptive tail sources into drv_pd, so a level stage near its limit drives MN_PD past the rest cancel (1.76 us worst, extracted). Its size is set between the wake at ss_cold and the peak on re-enable at ff_hot (1.984 V at 4/0.75, 1.939 V at 4/0.8).
- **Trim off at ss_cold after the amplifier was changed.** With a 32/2 pair at 6 uA, tried for more slew under boost, trim with the reference 3% high ended at 2.78% at ss_cold, and the phase margin at 0.1 mA rose by about 9 degrees, a sign of a slower loop. Fix: the first pair (16/4), now at 6 uA, -0.94% worst.
- **Sensors setting each other off.** A slope stage that took the gate too far made the output overshoot, the other sensor fired, and the first fired again (up to 7 firings an edge). Fix: MN_PD at 14 x its master and the 1.7 x rest cancel, one firing each edge at every corner.
- **drv_ch resting at VIN.** A few uA of slope current needed over 20 ns to swing MP_CH. Fix: a follower holds drv_ch just below conduction, its gate set by a replica 120 times as wide as MP_CH's master.
- **Quiescent current over budget.** Both slope stages together drew 67 uA at tt against 60 uA. Fix: the discharge sensor's level tail and the amplifier's tail cut to 6 uA, the discharge slope diode to 1.5 uA with its copy and cancel in proportion, and the clamp reference's replica bias to one unit with its diode bias halved (57.0 uA worst of 5 samples, extracted).
- **Rest cancel too small.** At 1.45 to 1.55 x, one sample of 30 at ff_hot had MN_PD conducting at rest, which fired the charge sensor, and the pair cycled with 270 uA of input current. Fix: the cancel stays at 1.7 x.
- **Trip point low at ff_hot.** The discharge sensor's level node rested so near conduction at ff_hot that it tripped 5.8 mV below vref against a 14 mV I·R drop. Fix, in part: the rest follower cut from W/L = 4/1 to 1/4, so the node rests deeper (trip 11.5 mV). Two of 30 samples at ff_hot still conduct at rest (doc/mismatch.md).
- **Quarter-unit bias by length.** A copy of the nbias unit at L = 8 gave 0.37 uA instead of 0.5 uA, a 12.7 mV dead zone. Fix: L = 6 in the charge sensor's copy.

## Drawn sensors

- **Wire capacitance on the drive lines.** The first drawing of the sensors added 29 mV of undershoot and 22 mV of overshoot at tt (extracted). Most of it sat on drv_pd and drv_ch (about 0.37 mV for each fF on drv_pd). Fix: rows in signal order, full-width fingers, the drive-line devices at the column end of their rows and the drive-line columns first, 14 and 13 mV.
- **A MIM unit placed on an identical one.** Magic refused C_hold ("Can't place a cell on an exact copy of itself") because it was generated at the origin on top of C_f. The script generates each MIM unit at its own place.
- **Metal1 notch at narrow risers.** A 0.26 um riser met a 0.32 um via pad 5 nm above the gate bar (met1.2). Risers are 0.32 um wide.
- **Narrow follower shorted.** A 0.42 um wide rest follower put its source and drain tracks on one strip and LVS found level joined to vin. The follower is w = 1 um, l = 4 um in the schematic and the drawing.

## Benches

- **Wake pulled VOUT below ground.** The ideal load sink drew 1 mA as soon as EN rose, before the pass conducted, and VOUT fell to -0.18 V. A real logic load draws nothing while unpowered, so the bench load now scales down below 0.3 V.
- **Loop gain sign.** The first Tian expression read -6 dB at DC because the probe current flows into fb_div, not out of it. The bench now combines the two injections as Middlebrook's general formula with the probe current's direction written out. It reads 53 dB at DC and falls through 0 dB at about 450 kHz.
- **Sensor firings counted past the run.** linearize used the 1 ns step of the tran line, not 0.5 ns, and the last windows ran off the vector. The count now follows the tran step.

- **Trim co-simulation.** An adc_bridge with two thresholds passed an unknown state, which Icarus took as a second rising edge, so the SAR ran two phases a clock. The bridges now switch at VDDL/2. After `reset` Icarus refuses to rerun and ngspice hangs, so the trim bench runs each phase as its own ngspice process, which draws the same mismatch from the same header.
- **Measures that fail quietly.** A `meas avg` window that runs past the end of the transient prints a clipped value, and a failed `meas` leaves ngspice's exit code at 0. The trim bench's parser refuses both.

## Blocks from the cell work

- `*` after a device is not a comment in ngspice. Inline comments use `$`.
- pfet_g5v0d10v5 has no model bin above L = 20 um, so a longer device is two in series.
- The PMOS bias copy ran 7 to 10% high with 2 V on its drain. A cascode matched to the reference brought it within 1 to 6%.
- The comparator's NAND SR latch loaded the StrongARM outputs by its held state and gave 1.5 mV of systematic offset. Equal inverters on both latch nodes and a NOR latch removed it.
- The comparator's offset sigma was 4.5 mV because the latch NMOS mismatch reached the input almost one to one. Integration capacitors on the pair's drains and wider latch NMOS devices brought it to 1.1 mV at tt.
- At ss_cold the comparator's input pair left saturation before the latch fired (1.8 V input on a 1.62 V supply), and offsets reached 10 mV. A stronger, shorter tail fixed it.
- A command bench's netlist holds only the cells that it lists, so comp_offset failed with "unknown subckt" until the kit buffer was listed.

## Gate driver

- **Native follower leaking into MN_PD's gate.** The first driver used natives of l=0.9. At ff_hot, with 3.3 V on its drain, the follower carried about 0.4 uA at zero gate-source voltage, so drv_pd rested above pd_in, MN_PD drew about 2 uA from the gate, VOUT sat 60 mV high and the charge sensor half-fired (step bench, ff_hot). Fix: both natives at l=1.2 and a 2 uA sink on drv_pd, which hold MN_PD at 0.13 to 0.48 uA over six samples at ff_hot.
- **Slope copy above its cancel.** A cancel of 1.1 x the copy's rest current gave 195 mV of undershoot at ss_hot, but at ff_hot the copy runs 11% higher with 3.3 V across it, passed the cancel at rest and lifted VOUT 50 mV. Fix: the cancel sinks 1.3 x the copy's rest current at ff_hot, which costs about 10 mV of undershoot at ss_hot.
- **Slope copy above its cancel over mismatch.** With the cancel as one device of three multiples (one mismatch draw) and a 1.5/2 diode bias, one sample of 30 at ff_hot lifted pd_in once the slope stage armed, so MN_PD pulled the gate, the charge sensor fought it and the regulator drew 483 uA (rest bench). Fix: three separate cancel units and a 6/8 diode bias, after which the 30 samples read 50 to 58 uA.
- **Slow wake at light load.** With the level drive moved onto MN_LV behind a 3 uA surplus sink, a re-enable from a charged output at 0.1 mA took 3.4 us, because the level stage settles where MP_SRC carries the load and its copy never passes the sink, so the amplifier slews the gate down from VIN alone. Fix: a 0.5 uA sink and a level drive of 6/0.8, which wake in 1.5 us or less at 0.1 mA and keep the peak at 1.924 V at ff_hot.
- **Wake peak with the core drawn.** With MN_LV on MN_PD's 48 ohm, a wake from 0 V at ff_hot took the gate 0.3 V below its final value and VOUT peaked at 2.057 V on the extracted core (1.905 V on the schematic), because the drawn cells stop the level stage a few ns later while VOUT climbs at 40 to 60 mV/ns (wake bench, ff_hot). Fewer MN_LV units slowed the light wake at ss_cold as much as they lowered the peak. Fix: MN_LV's own 1 kohm source resistor, which bounds the full drive only (1.897 V, and 1.67 us for the light wake at ss_cold).
- **Cascode on the slope copy.** A PMOS cascode between the copy and pd_in, meant to hide the copy's drain capacitance, made the undershoot 20 mV worse at ss_hot. Its own source node had to move first at the copy's rest current. It was not kept.

## Drawn core

- **Via enclosure.** A via1 or via2 drawn at its minimum size left metal1 and metal2 short of the enclosure that the KLayout deck (m2.5, m3.4) and Magic (via.5a, met2.5) want on two sides. Every via now carries its own metal pads: metal1 0.03 um past the via along the strip or gate bar, metal2 0.17 um round its centre, metal2 and metal3 0.2 um round a via2.
- **Metal1 notch at a diode.** The first tie from a master's drain to its gate bar started at the edge of the poly contact, and the via pad on that contact stood 0.015 um proud of the bar, which left a 0.07 um notch (met1.2). The tie now starts at the gate's centre line and reaches the top of the via pad.
- **MIM array not connected.** The kit's cap_mim_m3_1 generator draws an array of units with neither plate joined, whatever bconnect and tconnect say. The script bridges the bottom plates in metal3 and joins the top plates by metal4 tabs and bars.
- **Extra plate capacitance in extraction.** Magic extracts 70 fF between the plates of one 28.2 x 28.2 um unit beside the MIM device itself, so the extracted C_c is 370 fF (4.6%) above the drawn 8.06 pF. It is left as extracted, because the schematic must stay the drawn array.

## Trim logic and model
- **Unloaded cell output refused by the flow's figures.** With 10 edges a bit the synthesised phase counter kept a half adder whose SUM reaches no pin, and OpenSTA listed that output among the unannotated drivers, so the flow's figures refused the routed report (trim_flow). Fix: flow_figures.py reads the routed netlist and accepts, besides the clock tree's dummy loads, only cell outputs whose net reaches no other pin and no port.
- **Trim logic image not found from a clone with capitals in its path.** ngspice lower-cases the string in a .model's sim_args, so from a clean clone in a mktemp folder (/work/ci.WCHa/...) Icarus could not open trim_sar_cosim.vvp, and every trim run ended with "mismatched XSPICE/co-simulator input counts", which the trim bench refused. Fix: the trim bench copies the image into each run folder and names it there by a lower-case relative name.

- **Trim wait too short for the nearest code.** trim_sar took each decision 750 ns after the code moved, as planned. A code step from 16 to 24 at 1 mA is still 4.6 mV (0.8 LSB) short on the transistors after 750 ns (model bench, tt), and the Verilator bench against the model ended 35 of its trims one code off the nearest (trim_rtl). Fix: each bit was held for 16 CLK edges (3.75 us). With 8 edges the bench still ended 8 trims low, because the model's soft slope threshold held its fall back after a bit was cleared (doc/model.md). With the threshold law in the model, 10 edges (2.25 us) pass and done rises after 50 edges.
- **Hard dead zone in the model's level stages.** A line through the 20 to 80% points of each sensor output put MN_SK's onset at 29 mV at fb, where the block deck carries 16 uA at 22 mV, and MN_PD's at 6 mV, where the block carries under 0.4 uA up to 28 mV. Fix: a soft dead zone with a fitted knee (doc/model.md). It left the model's undershoot within 0.2 mV and the code steps' settling nearly as before.
