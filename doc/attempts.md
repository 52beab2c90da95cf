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
