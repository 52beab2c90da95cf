# Attempts at missed limits

Each attempt names what changed, the figure and the run. All runs are `signoff sim` of the load_step bench at tt on the schematic, with the changed cells given to a scratch configuration, unless a row says otherwise.

## Undershoot (limit 250 mV) and overshoot (limit 250 mV)

Attempts 1 to 12 ran with the divider's first speed-up pair (4.0 and 1.8 pF). After it was cut to 1.2 and 0.3 pF for trim settling, the same circuit reads 334 and 254 mV at tt, which is the reference for attempt 13.

| # | Change | Undershoot | Overshoot | Notes |
|---|---|---|---|---|
| 1 | First circuit: NMOS-pair sensors, MN_PD 25 x, MN_SK 125 x, MP_SRC 50 x | 388 mV | 283 mV | 4 us debug deck of the full step |
| 2 | PMOS-pair sensors with a 1.5 : 1 skew, same output devices | 378 mV | 301 mV | limit cycle at 1 mA, 15 firings in 2 us |
| 3 | MN_PD 8 x, MN_SK 25 x | 368 mV | 258 mV | one firing per edge; MN_PD 12 x and MN_SK 40 x gave 363 and 266 mV |
| 4 | Output nodes clamped just below conduction at rest, 20 nA bleed on drv_ch | 339 mV | 230 mV | overshoot met at tt |
| 5 | MP_SRC 200 x and 400 x, MN_PD 16 x | 342, 338, 323 mV | 230, 230, 228 mV | wider output devices do not help; 16 x fires twice |
| 6 | 1 and 2 pF from VOUT onto drv_src and drv_sk | 339, 335 mV | 272, 282 mV | dropped |
| 7 | Sensor standby tails 20 uA | 307 mV | 217 mV | about 68 uA quiescent against 60 uA, not taken |
| 8 | Input skew 4 : 3, dead zone about 13 mV at fb | 321 mV | 228 mV | taken |
| 9 | Source degeneration on MN_PD and MP_SRC for the wake peak | 336 mV | 229 mV | taken, because the wake peak was 2.03 V at ff_hot |
| 10 | Rest clamp taken off the charge sensor, amplifier pair widened to W = 16 | 337 mV | 257 mV | taken: with the clamp the phase margin at 0.1 mA fell to 38 degrees at tt and ff_hot (loop_ac), a binding row |
| 11 | Charge-sensor clamp kept with its reference 3 and 9 times wider | 341, 341 mV | 237, 239 mV | phase margin 33 and 48 degrees at ff_hot, 0.1 mA; not taken |
| 12 | C_c 12 and 16 pF | 337, 337 mV | 249, 244 mV | phase margin 67 and 73 degrees at tt; not taken, because ss_hot would still miss and the loop slows |
| 13 | Sensors fed from their own tap: 1 pF from VOUT and 8 to 90 kohm to fb, so a fast edge reaches them unattenuated | 322 to 323 mV | 245 to 247 mV | not taken: the gain is small, and the second path from VOUT to the sensors is one that a Tian probe at fb no longer opens |
| 14 | Adaptive-tail gain 0.9 and 0.95 instead of 0.75 | 327, 325 mV | 253, 252 mV | ss_hot 383 and 382 mV, 278 and 277 mV; not taken, for a margin against latching that small gains do not justify |

The present circuit gives 295 to 387 mV of undershoot and 234 to 280 mV of overshoot over the four corners (whole signoff run, schematic). The hand check (doc/hand_check.md) shows why the width of the output devices no longer matters: the sensors deliver their gate charge about 5 ns after the dead-zone crossing, and 250 mV needs it within about 1 ns. The next attempt is a faster sensor, not a stronger one. Both rows stay in signoff/pending with these figures.

## Undershoot with ldo_pass_comp drawn (step bench)

These runs use the step bench of signoff/ldo_pass_comp.toml, which puts the extracted ldo_pass_comp into the regulator and simulates the other cells from their schematics. The schematic runs (`--schematic`) carry C_c as the same five 28.2 x 28.2 um units.

| # | Layout | Corner | Undershoot | Overshoot | Run |
|---|---|---|---|---|---|
| 1 | C_c in one row of five units, rows centred on it, every port at the top of its column | tt | 354 mV | 267 mV | `signoff sim signoff/ldo_pass_comp.toml step --corner tt --out /tmp/lay/comp_tt` |
| 2 | as 1 | ss_hot | 401 mV | 294 mV | `signoff sim signoff/ldo_pass_comp.toml step --corner ss_hot --out /tmp/lay/comp_ss_hot` |
| 3 | Rows moved next to their columns and columns ended at their last via, which cut drv_pd's wiring from 19 to 7 fF and drv_sk's from 28 to 17 fF | tt | 347 mV | 264 mV | `signoff sim signoff/ldo_pass_comp.toml step --corner tt --out /tmp/lay/comp_tt2` |
| 4 | C_c folded into rows of three and two units beside the device rows (area 19091 to 13978 um2) | tt | 347 mV | 264 mV | `signoff sim signoff/ldo_pass_comp.toml step --corner tt --out /tmp/lay/comp_tt3` |
| 5 | as 4, every corner | ss_cold, tt, ss_hot, ff_hot | 300, 347, 394, 391 mV | 242 to 278 mV | `signoff run signoff/ldo_pass_comp.toml -j 2` |
| 6 | schematic | ss_cold, tt, ss_hot, ff_hot | 296, 342, 389, 385 mV | 238, 259, 284, 272 mV | `signoff sim signoff/ldo_pass_comp.toml step --corner CORNER --schematic --out /tmp/lay/comp_CORNER_sch` (tt in /tmp/lay/comp_tt_sch) |

Drawing costs 3 to 6 mV at each corner, so the row stays pending for the reason given above.

## Sensors with slope stages (schematic)

The sensors were rebuilt around a slope stage each, as the design review of the first circuit asks (R13, R21, R22, R26). Runs are `signoff sim signoff/ldo.toml BENCH --corner CORNER --out DIR` on the schematic in a work copy whose other sensor was still the first circuit's, so each sensor's own row is the figure to read. The run folders were scratch folders and are not kept. "load_step" names the full bench, "step" the short one.

### Discharge sensor (undershoot, limit 250 mV)

| # | Change | Undershoot | Notes |
|---|---|---|---|
| 15 | C_f 0.23 pF into a 2 uA PMOS diode, copy 2 x, MN_PD 32 x, rest cancel 1.2 then 1.6 x | 308 mV (step, tt) | rest cycle of ±23 mV at 0.1 mA |
| 16 | diode 4 uA, copy 1 x, C_f 0.6 pF, MN_PD 24 x; then L = 1 | 324 mV | output not settled before the edge |
| 17 | wider diode, a share of the level current added | 296 mV | |
| 18 | C_f 1.2 pF | 270 mV tt, 280 mV ss_hot | |
| 19 | C_f 1.8 pF | 256 mV (load_step, tt) | double firings |
| 20 | level share removed | 256 mV | |
| 21 | 1 uA diode, copy 6 x, C_f 3.6 pF | 209 mV | 22 to 27 firings an edge, a limit cycle |
| 22 | the copy's gate coupled by C_f and fed from the diode through R_f (10 kohm) and C_hold | 243 mV | two firings on the full edge |
| 23 | R_f 5 kohm | 252 mV, one firing an edge | wake peak 1.99 V at tt and 2.06 V at ff_hot |
| 24 | slope current also onto MP_SRC; level-share variants | 251 to 252 mV | wake peak still 2.04 to 2.07 V at ff_hot |
| 25 | R_f 2 kohm | 276 mV | reverted |
| 26 | slope stage parked at VIN in power-down, so it arms after the wake | 252 mV | wake peak 1.857 V |
| 27 | diode 2 uA, copy 3 x, C_hold 0.9 pF | 231 mV tt, 266 mV ss_hot | up to 7 firings an edge |
| 28 | C_hold 1.8 pF, share filtered | 235 mV | double firings |
| 29 | MN_PD 12, 14 and 10 x, cancel 1.7 x | 245 to 281 mV over tt and ff_hot | undershoot against firings |
| 30 | MN_PD 14 x, cancel 1.7 x, MN_PD's source resistor 48 ohm | 247 mV tt, 285 ss_hot, 278 ff_hot, 212 ss_cold (load_step) | one firing an edge, taken |

### Charge sensor (overshoot, limit 250 mV)

| # | Change | Overshoot, tt / ss_hot / ff_hot / ss_cold | Notes |
|---|---|---|---|
| 15 | C_f 0.17 pF, 3 x mirror, drv_ch resting at VIN, I·R dead zone | 253 mV at tt | a few uA need 20 ns to swing MP_CH |
| 16 | drv_ch held just below conduction by a follower, 1 uA diode, 4 x mirror, C_f 0.7 pF | 182 / 208 / 207 / 152 mV | |
| 17 | C_f 0.9 pF | — / 205 / 205 / — mV | |
| 18 | diode and mirror at L = 0.5 | 110 mV at ss_hot | not taken: MP_CH on at rest, VOUT 26 mV low |
| 19 | 8 x from 1 uA | 158 / 181 / 186 / 126 mV | VOUT 20 mV low at tt and ss_cold |
| 20 | rest source of 6 units, tail 8 uA | 167 / 184 / 185 / 140 mV | |
| 21 | level copy onto drv_ch cut to 0.42/6, tail 6 uA, mirror 3.6 x | 175 / 193 / 196 / 147 mV | |
| 22 | C_f 1.1 then 1.4 pF | 166 / 184 / 187 / 140 mV | taken |

### Both sensors together

These runs put both new sensors in the regulator, amplifier and compensation devices as schematics (`--schematic`), step at the four corners and quiescent at tt.

| # | Change | Undershoot tt / ss_hot / ff_hot / ss_cold | Overshoot tt | Quiescent, tt, worst of 5 |
|---|---|---|---|---|
| 31 | both sensors as above | 249 / 274 / 274 / 200 mV | 166 mV | 67.3 uA, over the 60 uA limit |
| 32 | discharge level tail 10 to 6 uA; amplifier tail 8 to 6 uA with its pair 32/2 instead of 16/4 | 237 / 273 / 272 / 202 mV | 167 mV | 60.7 uA |
| 33 | discharge rest cancel 1.45 x, step edge moved after the output settles | 243 / 281 / 273 / 210 mV | 166 mV | 60.0 uA |
| 34 | discharge copy 2.5 x, cancel scaled | 249 / 287 / 278 / 215 mV | 166 mV | one sample at 85.8 uA: MN_PD on at rest |
| 35 | copy 3 x, cancel 1.55 x; charge rest source 5 units and mirror 3 x | 246 / 283 / 276 / 212 mV | 168 mV | 58.2 uA |
| 36 | cancel back to 1.7 x, discharge rest follower W/L 1/4 instead of 4/1 (level rests deeper, trip at ff_hot 5.8 to 11.5 mV at fb) | as 35 within 1 mV | 168 mV | 58.7 uA; taken |

Attempt 34 and the rest bench at ff_hot over 30 samples showed that a cancel below 1.7 x lets MN_PD conduct at rest in some samples, which sets the charge sensor off and the pair cycles (270 uA of input current, 9 mV of ripple), so the cancel stays at 1.7 x.

### Extracted core

The four drawn cells cost 11 to 20 mV on the step bench. The drive lines carry most of it: about 0.37 mV for each fF on drv_pd and most of the charge sensor's cost on drv_ch (diagnostic runs on copies of signoff's decks with extracted capacitors removed, not kept). Rows placed in signal order, full-width fingers in the pairs, slope stages and mirrors, and the drive-line devices at the column end of their rows brought the discharge sensor's cost from 29 to 14 mV at tt and the charge sensor's from 22 to 13 mV, on the sizes of attempt 30 and 22.

With the circuit of attempt 36 and all four cells extracted, the step bench reads 264 / 302 / 298 / 226 mV of undershoot and 188 / 205 / 208 / 162 mV of overshoot at tt / ss_hot / ff_hot / ss_cold (`signoff sim signoff/ldo.toml step --corner CORNER`). The overshoot row is met at every corner. The undershoot row is met at ss_cold only and stays in signoff/pending with these figures. The discharge slope stage reaches 0.1 mA of gate current 3.6 to 4.7 ns after the 20 mV crossing where the plan asks for about 1 mA within 2 ns, and the hand check shows that the undershoot follows that delay. A faster stage needs more rest current than the quiescent budget leaves: to reach 1 mA within 2 ns of the crossing the copy would have to rest near 20 uA, some 40 uA more than now with its cancel, against the 3 uA that the budget has left (doc/hand_check.md).

### Binding rows after both sensors

The first whole run of the four extracted cells with attempt 36 (`signoff run signoff/ldo.toml`, work tree) missed three rows that the first circuit met: quiescent (60.4 uA at tt), trim (2.78% at ss_cold, reference +3%) and wake (2.64 us at ss_cold). These attempts brought them back. Runs are `signoff sim signoff/ldo.toml BENCH --schematic` in scratch copies of the tree, wake at ss_cold and ff_hot, load_step at ff_hot and quiescent at tt.

| # | Change from attempt 36 | Wake ss_cold | Wake peak ff_hot | Quiescent tt | Firings, ff_hot | Notes |
|---|---|---|---|---|---|---|
| 37 | amplifier back to its first pair (16/4) at 8 uA, discharge copy 2 x | 3.14 us | | 57.5 uA | | trim at ss_cold met again (-0.87%) |
| 38 | 37 with a quarter-size copy of the adaptive tail sourcing into drv_pd (level drive) | 2.40 us | | 58.0 uA | 5 | rings on the 0.1 to 1 mA steps |
| 39 | copy 3 x, no level drive, discharge level tail 10 uA | 2.22 us | | 63.7 uA | 2 | |
| 40 | charge slope C_f 0.9 pF, or its rest source back to 6 units | 2.44, 2.22 us | | 59.4, 61.2 uA | 2, 1 | the charge slope stage holds MP_CH on through a slow wake ramp, and the clamp keeps the pass near 1 mA |
| 41 | 6-unit rest source and a level drive 2/0.5 | 1.74 us | | 61.2 uA | 2 | wake met |
| 42 | 41 with the clamp reference at one unit and the amplifier tail at 6 uA | 1.93 us | | 57.1 uA | 3 | a 5-unit rest source with the level drive rang (25 firings) |
| 43 | 42 with the discharge slope diode at 1.5 uA and its cancel scaled | 1.67 us | 1.978 V | 54.0 uA | 4 | peak too near 1.98 V |
| 44 | level drive 1.5/0.5, and the clamp diode's bias halved so the replica finger still carries about 1 uA | 1.64 to 1.90 us | 1.918 to 1.948 V | 54.0 uA | 3 | taken |
| 45 | level drive drawn as 4/L, L = 1.14, 0.9, 0.75 | 2.34, 2.21, 1.78 us | 1.860 to 1.877 V | 54.0 uA | 2 | 4/0.75 taken for the drawing |
| 46 | extracted core, level drive 4/0.75, 4/0.8, 4/0.85 | 1.66, 1.76, 1.86 us | 1.984, 1.939, 1.903 V | | | 4/0.75 missed the project's peak row by 3.6 mV on the re-enable from a charged output; 4/0.8 taken |

## Undershoot with R_z and a driver for MN_PD's gate

The design review's gate-path findings (R27, R34 to R38) replaced the attempts above: the slope copy now lifts a small node, pd_in, and a native-follower stack drives MN_PD's gate, R_z sits in series with C_c, and the wake's level drive has its own pull-down MN_LV. Each row is `signoff sim signoff/ldo.toml step --corner ss_hot,ff_hot --schematic --samples 0` in a scratch copy of the tree with one change from the row before it, unless it says otherwise. The schematic aims at 215 mV or less at ss_hot, because drawing added 11 to 20 mV and mismatch up to 20 mV more.

| # | Change | Undershoot ss_hot / ff_hot | Rest at ff_hot | Notes |
|---|---|---|---|---|
| 47 | as landed (reference), tt / ss_cold 256 / 221 mV | 295 / 287 mV | met | |
| 48 | driver: stack of a native diode on a 5 V diode at pd_in, follower and master 4 x, MN_PD 28 units, R_z 300 ohm, MN_LV 14 units on drv_lv | 234 / 215 mV | VOUT 60 mV high, charge sensor half-fires | the native follower (l=0.9) leaks 1 uA into MN_PD's gate at ff_hot |
| 49 | 48 with a 0.5 uA sink on drv_pd and the rest clamp follower at 0.5/1 | 237 / 228 mV | met | |
| 50 | 49 with R_z 600 ohm | 232 / 223 mV | | |
| 51 | 49 with the follower and master 8 x | 233 / 224 mV | | |
| 52 | 49 with the stack's 5 V diode halved (MN_PD 56 x it) | 232 / 224 mV | | |
| 53 | 49 with a PMOS cascode on the copy's drain, gate on the rest clamp's hold node | 251 mV (ss_hot) | | slower, dropped |
| 54 | 51 and 52 together | 229 / 221 mV | | |
| 55 | 54 with R_z 600 ohm | 227 / 218 mV | | |
| 56 | 55 with the copy and its cancel doubled (cancel 1.5 x the copy) | 219 / 211 mV | | |
| 57 | 55 with the copy doubled and its cancel at 1.1 x the copy | 195 / 146 mV | VOUT 50 mV high | the copy runs above its cancel at ff_hot, where 3.3 V across it raises its current by 11% |
| 58 | 55 with the copy doubled and its cancel at 1.3 x the copy at ff_hot, drv_pd sink 1 uA, charge slope stage at three quarters | 213 / 203 mV | MN_PD 0.33 to 1.67 uA, 58 to 105 uA over 6 samples | 58 misses rest_quiescent over mismatch |
| 59 | 58 with both natives at l=2 and the drv_pd sink at 2 uA | 230 / 229 mV | MN_PD 0.09 to 0.31 uA, 59 to 61 uA | rest met, undershoot lost |
| 60 | 59 with both natives at l=1.5 | 222 / 220 mV | MN_PD 0.11 to 0.37 uA, 59 to 61 uA | |
| 61 | 59 with both natives at l=1.2 | 216 / 213 mV | MN_PD 0.13 to 0.48 uA, 59 to 62 uA | taken |
| 62 | 61 with the drv_pd sink at 1 uA | 219 / 216 mV | MN_PD 0.19 to 0.70 uA, 58 to 61 uA | 1 uA less quiescent, twice the rest spread; 2 uA kept |
| 63 | 61 with the 1.05 Mohm divider and junction areas drawn out, rest over 30 samples | 220 / 217 mV | one sample of 30 lifts pd_in after the slope stage arms, 483 uA, ripple 86 mV | the copy passes its cancel in that sample |
| 64 | 63 with the cancel as three separate units and the diode bias 6/8 instead of 1.5/2 | 206 / 222 mV | MN_PD 0.10 to 0.37 uA, 50 to 58 uA over 30 samples | taken |
| 65 | 64 with the three cancel units at 4.4 um | 201 / 217 mV | MN_PD 0.12 to 1.12 uA, up to 64 uA, drv_sk up to 0.51 V | too near the rest row |
| 66 | 64 with the diode bias 3/4 | 214 / 225 mV | 50 to 58 uA | |
| 67 | 64 with R_z 1 kohm (load_step) | 197 / 212 mV | | recovery after load-on 281 ns at ss_hot, where 600 ohm gives 40 ns |
| 68 | 64 with 40 fF added on pd_in, or 25 fF on drv_pd (ff_hot) | 248 mV, 223 mV | | pd_in costs 0.66 mV a fF, drv_pd 0.04 mV |

Rest figures are `signoff sim signoff/ldo.toml rest --corner ff_hot --schematic`, with 6 samples up to attempt 62 and 30 from attempt 63, MN_PD's current and the input current less the load. With attempt 61 and the 1.05 Mohm divider the step bench read 209 to 230 mV over 10 samples at ss_hot and 182 to 205 mV at tt on the schematic, and load_step counted one firing an edge at every corner. 300 ohm of R_z fired MN_PD twice on the partial steps at ff_hot (load_step), and 600 ohm once, so 600 ohm stands.

With attempt 64 the step bench reads 192 / 206 / 222 / 163 mV at tt / ss_hot / ff_hot / ss_cold on the schematic (`signoff sim signoff/ldo.toml step --schematic --samples 0`), with 3.4 to 4.0 ns from the 20 mV crossing to 0.1 mA of pull-down and a peak of 1.18 to 1.31 mA, and 223 / 238 / 257 / 190 mV with the four cells extracted (`signoff sim signoff/ldo.toml step --samples 0`). Each cell's own configuration puts the cost of drawing at ff_hot on the discharge sensor (254 mV against 222 mV), with ldo_pass_comp at 224 mV and the charge sensor's overshoot 20 mV up (200 mV). The discharge sensor's extraction puts 38 fF of wiring on pd_in, a third of it between the copy's drain and source strips (pd_in to vin 11 fF, to vss 11 fF, to slope 6 fF), so moving tracks gains little: standing the diode bias at the other end of the cancel row took 1.6 fF off. A last redraw put C_F and R_F beside the copy row and cut the metal1 on the copy's, the cancel's and the follower's strips back, which took pd_in to 32 fF (21 fF of it the drawn devices alone) and the discharge sensor's own row to 248 mV at ff_hot. With all four cells extracted the step bench then reads 232 mV at ss_hot and 251 mV at ff_hot. The undershoot row stays missed at ff_hot by 1 mV, and the other three corners are met.

The gate path still waits. From the output's 20 mV crossing to 0.1 mA of gate pull-down the step bench reads 3.6 ns at tt, ff_hot and ss_cold and 4.4 ns at ss_hot, against 1.5 ns aimed at, and the sensor_delay block deck's 200 mV droop gives 4.0 to 5.1 ns. Most of it is the copy's climb past its cancel (about 9 mV of output fall at ff_hot at 1.3 x, more at the slow corners where the copy runs lower) and the stack's swing at pd_in from its rest to the current that MN_PD needs. The rest clamp cannot move pd_in closer, because the native follower leaks into MN_PD's gate at ff_hot.

### Wake at 0.1 mA

After a re-enable from a charged output the gate starts at VIN. At 0.1 mA the level stage settles where MP_SRC carries the load, 46 mV below the target, and its copy onto MN_LV stays below the surplus sink, so the amplifier alone slews the gate down. Runs are `signoff sim signoff/ldo.toml wake --at iload=100u --schematic` in scratch copies, wake time from 0 V and from the charged output.

| # | Change from attempt 61 | Wake at 0.1 mA, tt / ss_cold | Wake at 1 mA, ss_cold | Wake peak ff_hot |
|---|---|---|---|---|
| 63 | none, MN_LV's surplus sink 3 uA | 3.42 / 3.43 us | 1.64 us | 1.848 V |
| 64 | surplus sink 0.5 uA | 3.04 / 2.81 us | 1.25 us | |
| 65 | surplus sink 0.5 uA, level drive 8/0.8 | 0.62 / 1.03 us | 0.95 us | 1.964 V |
| 66 | surplus sink 0.5 uA, level drive 6/0.8 | 0.91 / 1.47 us | 1.07 us | 1.924 V, taken |

## Wake peak with the core drawn (limit 1.98 V)

The whole run on the redrawn discharge sensor read 2.057 V at ff_hot and 1 mA, against 1.905 V on the schematic. The waveforms of that wake (gate, drv_lv, drv_src, level and fb from a copy of the run folder of `signoff sim signoff/ldo.toml wake --corner ff_hot`) show the first wake from 0 V at fault. The level stage fires fully about 250 ns after EN, MN_LV takes the gate to 2.47 V against its final 2.77 V and MP_SRC turns fully on, so VOUT climbs at 40 to 60 mV/ns. drv_lv decays for about 30 ns after the level stage lets go, and VOUT peaks at 2.32 us. Putting any one cell back to its schematic gave 2.016 to 2.069 V, so the extra stop delay is spread over the four cells. Each change below was made on the extracted netlist in a copy of that run folder and of the ss_cold run folder at 0.1 mA, one at a time.

| # | Change | Wake peak, ff_hot, 1 mA | Wake from a charged output, ss_cold, 0.1 mA |
|---|---|---|---|
| 1 | none, MN_LV (14 units) on MN_PD's 48 ohm | 2.057 V | 1.53 us |
| 2 | MN_LV 12 units | 2.000 V | 1.65 us |
| 3 | MN_LV 11 units | 1.970 V | |
| 4 | MN_LV 10 units | 1.956 V | 1.80 us |
| 5 | MN_LV 7 units | 1.906 V | 2.10 us |
| 6 | level drive XM27 4/0.8 | 1.965 V | |
| 7 | MN_LV removed | 1.854 V | |
| 8 | MN_LV on a source resistor of its own, 48 ohm | 2.055 V | |
| 9 | its own 300 ohm | 1.961 V | |
| 10 | its own 1 kohm | 1.889 V | 1.66 us |
| 11 | its own 3 kohm | 1.854 V | 1.85 us |
| 12 | attempt 10 drawn, ldo_pass_comp redrawn (LVS and DRC clean) | 1.897 V | 1.67 us |

Fewer units trade the ff_hot peak against the light wake at ss_cold one for one, because the full drive of a wake from 0 V and the partial drive of a light wake scale alike. A source resistor bounds only the full drive, where MN_LV carries hundreds of uA, and costs the light wake little at tens of uA, so attempt 12 stands. With it the whole wake row reads 1.86 to 1.90 V for the peak, 0.51 to 1.54 us at 1 mA and 0.63 to 1.67 us at 0.1 mA over the four corners, and load_step keeps its figures within 1 mV and one firing an edge (`signoff sim signoff/ldo.toml wake`, `load_step` and `step --samples 0` at each corner, extracted core).

## Unknown outputs after reset (limit 0)

The reset test (logic/tb/trim_sar_reset_tb.sv, run by the trim_rtl bench in Icarus) powers trim_sar up with rst_n, clk, start and cmp unknown, applies reset and counts the outputs that are X or Z after it. It runs 33 cases, one with stored_code unknown and one for each of the 32 known codes. Each attempt below was run as that test in a scratch copy of the tree with the changed trim_sar.

| # | Change | Unknown outputs, stored_code unknown | Unknown outputs, 32 known codes | Stored code at CODE after reset, no clock |
|---|---|---|---|---|
| 1 | as built: code is stored_code until a trim starts | 5 (the five code bits) | 0 | yes |
| 2 | a code register, reset to 16 and loaded from stored_code on the first clock | 0 | 0 | no, CODE reads 16 until CLK runs |
| 3 | code forced to 16 while rst_n is low, stored_code after release | 0 during reset, 5 after release | 0 | yes |

The state registers (sar, bit mask, phase, trimming) and done are known after reset in every case. The five unknown bits are the stored code itself, which the macro must carry from reset to CODE with CLK held low (a trimmed part has to come up at its code). Any design that keeps that behaviour passes an unknown stored code through, and any design that hides it needs a clock, so attempt 1 stays. The row stays unmet at 5 and in signoff/pending.

## Failed checks of the trim bench (limit 0)

The Verilator bench (logic/tb/trim_sar_model_tb.sv, run by trim_rtl) trims the model over 13 reference offsets and every stored code and counts failed checks out of 1335. Each attempt was `signoff sim signoff/ldo.toml trim_rtl` in the work tree.

| # | Change | Failures | Model |
|---|---|---|---|
| 1 | decision 750 ns after the code moves (4 edges a bit), as planned | 35, each a final code one off the nearest | hard dead zones |
| 2 | 8 edges a bit (1.75 us) | 8, each a trim that ended one code low after a bit was cleared | hard dead zones |
| 3 | 16 edges a bit (3.75 us) | 0 | hard dead zones, and again with the soft dead zones of doc/model.md |

| 4 | 8 edges, three-node model with a hard slope threshold and two-time-constant divider laws | 3, each a near tie (code 12 at 0.29 mV above target kept) | threshold law |
| 5 | 10 edges (2.25 us), same model | 0 | threshold law |
| 6 | 12 edges (2.75 us), same model | 0 | threshold law |

Attempt 5 stands, and the transistors are then within 0.1 mV of a code step's end at tt, ss_hot and ss_cold (code steps 16 to 24 and back at 1 mA, copies of the model bench's transistor decks read at 2.25 us). Before it, attempt 3 stood. The transistors settle a code step to 0.1 mV in 1.75 us (doc/model.md), so the longer wait is set by the model's slower fall. To bring the model's fall closer, a slow 50 mV fall over 100 ns was added to the slope stages' fit in a scratch copy (`signoff sim signoff/ldo.toml model --corner tt`). The model's 24 to 16 step was still 6.5 mV short 1.75 us after it, against 6.9 mV without the added fall and 0.03 mV on the transistors, so the soft threshold itself leaks and 8 edges was not tried again.

## Load step soon after a wake (limit 250 mV)

The wake_step bench steps the load from 0.1 to 10 mA 2 us after EN, after a 0.1 mA wake from 0 V and from a charged output. As first run it read 417 / 412 mV at tt, 470 / 401 mV at ss_hot, 464 / 342 mV at ff_hot and 363 / 343 mV at ss_cold (from 0 V / from a charged output, `signoff sim signoff/ldo.toml wake_step --corner CORNER`, extracted core). The waveforms of slope_bias, slope, pd_in and the gate at tt showed the cause. The wake from 0 V couples slope_bias above VIN through C_f, and from there only the 1.5 uA diode bias brings it down, at 0.39 V/us, so it reached its operating level of 2.26 V about 4.5 us after EN. Until then pd_in rests 0.15 V below its armed level and MN_PD takes no part in the edge. Each row below is one change on the extracted netlist in copies of those run folders, at the four corners.

| # | Change | Undershoot tt / ss_hot / ff_hot / ss_cold | Notes |
|---|---|---|---|
| 1 | MP_ARM (4/1) pulling slope_bias down to one drop above a replica of two 16/1 diodes at 0.5 uA | 217 / 231 / 248 / 185 mV | armed 1 us after EN; MP_ARM leaks 41 nA at rest, which raises MN_PD's rest current by 10% (ff_hot, nominal) and 16% at the worst of 30 samples |
| 2 | 1 with the replica at 0.25 uA | 219 / 235 / 251 / 186 mV | the 3 mV lost at ff_hot was the leak's extra bias on the copy, not a later arming |
| 3 | 1 with MP_ARM 2/1, then 8/1 | 218 / 232 / 249 / 185 mV, 217 / 230 / 247 / 184 mV | |
| 4 | replica at 0.25 uA with its upper diode 32/1, MP_ARM 4/1 | 201 / 217 / 233 / 170 mV with the cancel coupling below | MP_ARM leaks 0.26 nA at rest at ff_hot; taken |

With the step moved 6 us after EN, attempt 1 reads 248 mV at ff_hot and the circuit as first run 251 mV, so once armed the stage reads the same as in the step bench, which at ff_hot missed 250 mV by itself once its droop was resolved. That miss is the next section's.

## Undershoot at ff_hot and at ff, 3.0 V, 85 C (limit 250 mV)

With the droop resolved on the step deck's breakpoint grid, at most 0.1 ns apart, the step bench reads 251.0 mV at ff_hot and 259.5 mV at ff_hot with VIN at 3.0 V (232 / 218 / 185 mV at ss_hot / tt / ss_cold), against 239.6 mV from load_step's 5 ns maximum step. The gate pull-down still waits for the copy to climb past its cancel, 1.3 to 1.45 times its rest current. Each row is one change on the extracted netlist in copies of the run folders of `signoff sim signoff/ldo.toml step --samples 0 --corner CORNER`, with attempt 4 above in place from D2 on, read at ff_hot with VIN at 3.0 V / ff_hot / ss_hot / tt / ss_cold. Firings are counted by load_step's post script in copies of its run folders at the four locked corners.

| # | Change | Undershoot | Notes |
|---|---|---|---|
| E1 | cancel 10% smaller | 252.2 / 242.9 / 224.5 / 212.1 / 180.5 mV | not taken: the cancel is sized to keep the copy under it over mismatch at ff_hot |
| E2 | R_f 7 kohm instead of 5 kohm | 254.6 / 246.4 / 229.0 / 214.5 / 182.5 mV | |
| E3 | C_x of 0.5 pF from VOUT onto the cancel's gates, which take their DC through R_x of 17 kohm from nbias | 239.4 / 231.2 / 213.6 / 199.9 / 168.3 mV | no DC change, pd_delay 3.5 to 4.2 ns |
| E4 | E3 with R_x 34 kohm | 238.7 / 230.5 / 213.1 / 199.4 / 167.9 mV | |
| D1 | C_x 0.25 pF, R_x 17 kohm | 242.7 / 234.5 / 216.0 / 202.4 / 170.3 mV | one firing an edge |
| D2 | C_x 0.5 pF, R_x 9 kohm | 240.5 / 232.3 / 214.4 / 200.8 / 169.0 mV | one firing an edge; wake at 1 mA from 0 V at ff_hot 1.19 us against 0.49 us, lowest VOUT -3 mV at ss_cold |
| D3 | C_x 0.25 pF, R_x 9 kohm | 244.4 / 236.1 / 217.4 / 203.8 / 171.5 mV | |
| D5 | C_x 0.12 pF, R_x 17 kohm | 247.9 / 239.6 / 220.1 / 206.6 / 173.9 mV | wake at ff_hot still 0.90 us |
| D7 | C_x 0.5 pF, R_x 100 kohm | 238.1 / 230.0 / 212.8 / 199.0 / 167.7 mV | two firings on one to five edges a corner with the kick of K14, recovery after load-on 330 ns at ss_hot |
| K10, K14, K20 | D2 with ldo_bias's kick onto nbias 10, 14 and 20 um square instead of 5 | | wake at 1 mA, ff_hot / ss_cold: 1.06 / 1.49, 0.36 / 1.30, 0.20 / 0.88 us; K20 throws nbias to 1.5 V at EN, K14 lands it near its final 0.91 V at ff_hot |
| F2 | C_x 0.5 pF, R_x 34 kohm, K14 | 238.6 / 230.4 / 213.0 / 199.3 / 167.9 mV | two firings on one partial step at ff_hot |
| F3 | C_x 0.5 pF, R_x 17 kohm, K14 | 239.3 / 231.1 / 213.6 / 199.8 / 168.4 mV | one firing an edge at every corner, recovery 268 / 749 ns at worst; taken |

C_x hangs on nbias behind R_x, so with the old kick nbias needed a few hundred ns more to rise at EN (0.45 V against 0.90 V 300 ns after EN at ff_hot), which delayed the level stage at wake, and the kick is sized for it in F3. On a full step nbias moves by up to 55 mV with 17 kohm and 13 to 33 mV with 100 kohm (ff_hot). With F3 and attempt 4 drawn (ldo_discharge_sensor redrawn, DRC and LVS clean), the extracted core reads 240.6 mV at ff_hot with VIN at 3.0 V, 232.5 / 214.7 / 201.0 / 169.5 mV at ff_hot / ss_hot / tt / ss_cold on load_step with the grid, and 233.1 mV on wake_step at ff_hot (`signoff sim signoff/ldo.toml BENCH --corner CORNER`). From the output's 20 mV crossing to 0.1 mA of MN_PD the step bench reads 3.5 to 4.2 ns (3.95 to 4.69 ns before).

The whole run then showed the clamp on in power-down (doc/failures.md), and MN_ARM_EN went into MP_ARM's drain. With it drawn, wake_step, load_step and the step bench read the same figures to 0.2 mV at the four corners and at ff_hot with VIN at 3.0 V, and the worst wake times move by 16 ns (1 mA) and 3 ns (0.1 mA) (`signoff sim signoff/ldo.toml wake wake_step load_step step --samples 0 --corner CORNER`, extracted core).
