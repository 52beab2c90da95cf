# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow beyond the four locked corners, on the schematic, with `make crossings` (benches/blocks/crossings.toml, `signoff sim benches/blocks/crossings.toml BENCH --corner CORNER`). ss at -40 C and 3.0 V is the locked ss_cold corner and was not repeated.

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
| divider_codes, code 0 / 16 / 31 | 1.710 / 1.798 / 1.890 V | 1.710 / 1.798 / 1.890 V | 1.709 / 1.799 / 1.893 V | 1.711 / 1.798 / 1.888 V |
| level_shifter, rise / fall | 1.7 / 3.3 ns | 2.0 / 4.2 ns | 1.7 / 3.5 ns | 1.6 / 3.2 ns |
| pass_iv, V_SG at 10 mA | 1.095 V | 1.216 V | 1.378 V | 1.073 V |
| sensor_transfer, trip at 10 uA / G_o | 12.5 mV / 3.4 mS | 14.9 mV / 2.6 mS | 13.7 mV / 3.1 mS | 16.3 mV / 4.8 mS |
| charge_transfer, tail loop gain | 0.76 | 0.69 | 0.65 | 0.84 |
| dc, VOUT at 0.1 to 10 mA | 1.797 to 1.805 V | 1.794 to 1.801 V | 1.798 to 1.802 V | 1.797 to 1.807 V |
| dc, IBIAS pin | 1.91 V | 2.07 V | 2.33 V | 1.91 V |
| step, undershoot / overshoot | 296 / 203 mV | 312 / 208 mV | 233 / 160 mV | 272 / 184 mV |
| loop_ac, phase margin at 0.1 mA | 65.9 deg | 63.3 deg | 61.6 deg | 69.7 deg |
| wake, time / peak VOUT | 0.93 us / 1.861 V | 1.15 us / 1.866 V | 1.58 us / 1.872 V | 0.95 us / 1.859 V |
| comp_offset, sigma of 30 samples | 1.81 mV | 1.73 mV | 1.53 mV | 1.05 mV |

Every row that these benches judge holds at every crossing: the output at mid code, the phase margin, the wake time and the comparator offset. The adaptive tail's loop gain stays below one. The undershoot misses 250 mV at three crossings as it does at the locked corners (signoff/pending, ldo:spec:undershoot), and no other block stops working, so no crossing needed a mend or a row of its own.
