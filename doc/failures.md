# Design failures

Each entry is a failure met while building the first circuit, with its cause and the fix that went in. Every figure here is from the schematic, from `signoff sim` of the named bench at the named corner with the cells of that moment, run in scratch configurations that are not kept.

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

## Drawn core

- **Via enclosure.** A via1 or via2 drawn at its minimum size left metal1 and metal2 short of the enclosure that the KLayout deck (m2.5, m3.4) and Magic (via.5a, met2.5) want on two sides. Every via now carries its own metal pads: metal1 0.03 um past the via along the strip or gate bar, metal2 0.17 um round its centre, metal2 and metal3 0.2 um round a via2.
- **Metal1 notch at a diode.** The first tie from a master's drain to its gate bar started at the edge of the poly contact, and the via pad on that contact stood 0.015 um proud of the bar, which left a 0.07 um notch (met1.2). The tie now starts at the gate's centre line and reaches the top of the via pad.
- **MIM array not connected.** The kit's cap_mim_m3_1 generator draws an array of units with neither plate joined, whatever bconnect and tconnect say. The script bridges the bottom plates in metal3 and joins the top plates by metal4 tabs and bars.
- **Extra plate capacitance in extraction.** Magic extracts 70 fF between the plates of one 28.2 x 28.2 um unit beside the MIM device itself, so the extracted C_c is 370 fF (4.6%) above the drawn 8.06 pF. It is left as extracted, because the schematic must stay the drawn array.
