# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow beyond the four locked corners, on the schematic, with `make crossings` on commit 45e0816 (benches/blocks/crossings.toml, `signoff sim benches/blocks/crossings.toml BENCH --corner CORNER`). ss at -40 C and 3.0 V is the locked ss_cold corner and was not repeated.

| Crossing | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_3v0 | ff | 3.0 V | 85 C | low |
| ss_hot_rc_low | ss | 3.0 V | 85 C | low |
| ss_cold_rc_low | ss | 3.0 V | -40 C | low |
| ff_hot_rc_high | ff | 3.6 V | 85 C | high |

## Results

| Bench (block) | ff_hot_3v0 | ss_hot_rc_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| bias_mirror, n / p copy ratio | 1.00 to 1.03 / 1.00 to 1.04 | 1.00 to 1.03 / 0.99 to 1.06 | 1.00 to 1.02 / 0.98 to 1.06 | 1.00 to 1.03 / 1.00 to 1.04 |
| divider_codes, code 0 / 16 / 31 | 1.711 / 1.798 / 1.887 V | 1.709 / 1.799 / 1.893 V | 1.709 / 1.799 / 1.894 V | 1.711 / 1.797 / 1.886 V |
| level_shifter, rise / fall | 1.7 / 3.3 ns | 2.0 / 4.2 ns | 1.7 / 3.5 ns | 1.6 / 3.2 ns |
| pass_iv, V_SG at 10 mA | 1.095 V | 1.216 V | 1.378 V | 1.073 V |
| sensor_transfer, trip at 10 uA / G_o | 12.5 mV / 3.4 mS | 14.9 mV / 2.6 mS | 13.7 mV / 3.1 mS | 16.3 mV / 4.8 mS |
| charge_transfer, tail loop gain | 0.76 | 0.69 | 0.65 | 0.84 |
| dc, VOUT at 0.1 to 10 mA | 1.790 to 1.798 V | 1.789 to 1.797 V | 1.795 to 1.799 V | 1.788 to 1.798 V |
| dc, IBIAS pin | 1.91 V | 2.07 V | 2.33 V | 1.91 V |
| step, undershoot / overshoot | 210 / 186 mV | 211 / 189 mV | 163 / 141 mV | 178 / 168 mV |
| loop_ac, least phase margin at 0.1, 1 and 10 mA | 61.3 deg | 60.4 deg | 59.8 deg | 65.7 deg |
| wake, time / peak VOUT | 0.47 us / 1.852 V | 0.64 us / 1.860 V | 0.79 us / 1.868 V | 0.54 us / 1.846 V |
| comp_offset, sigma of 30 samples | 1.81 mV | 1.73 mV | 1.53 mV | 1.05 mV |

Every row that these benches judge holds at every crossing: the output at mid code, the phase margin, the wake time, the comparator offset and, on the schematic, the undershoot and the overshoot. The adaptive tail's loop gain stays below one, and no block stops working. With the four drawn cells extracted, ff_hot_3v0 reads an undershoot of 240.6 mV against 232.5 mV at ff_hot (load_step, `signoff sim signoff/ldo.toml load_step --corner ff_hot --at vdd=3.0`), and it is a row of its own in signoff/ldo.toml (undershoot_low_supply), judged on every whole run. The other crossings were not run extracted.
