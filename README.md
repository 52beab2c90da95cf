# lipid-rail: capless 1.8 V regulator for SKY130

lipid-rail is a capless low-dropout regulator hard macro on sky130A. It turns a 3.0 to 3.6 V input into 1.8 V for the burst-mode domain of a low-power radio, holds its output through 0.1 to 10 mA load steps with 5 ns edges into 200 pF of on-chip MIM, is trimmed in production and powers down while the radio sleeps. Next to a plain 5T error amplifier sit a discharge sensor and a charge sensor, adaptive-biased V-to-I converters with bounded positive feedback after Lee and Kim, "Circuit Design of Voltage Down Converter for High Speed Application" (in Korean, sections II and III). Between them they drive a gate pull-down (MN_PD), a clamped gate pull-up (MP_CH), an output sink (MN_SK) and an output source (MP_SRC), with a Miller capacitor from the pass gate to the output.

Every cell is hand-written SPICE for ngspice 45 and is simulated as transistors. The error amplifier and the compensation devices (ldo_error_amp, ldo_pass_comp) are drawn in Magic from the kit's device generators, and the two sensors are not drawn yet.

## Block diagram

```
 VIN ──────────┬──────────────┬───────────────┬──────────────────────────┐
               │              │               │                          │
 IBIAS ─▶ ldo_bias ─nbias, pbias─┬────────────┼──────────────┐      ldo_pass
               │              │  │            │              │   (MP_PASS, MP_PU)
 VREF ─────────┼──▶ ldo_error_amp ───gate─────┼──────────────┼────────┤ gate
               │         ▲ boost              │              │        │
               │   ldo_discharge_sensor ─drv_pd, drv_src─▶ ldo_pass_comp (C_c, MN_PD,
               │   ldo_charge_sensor ───drv_sk, drv_ch──▶  MP_SRC, MN_SK, MP_CH clamp)
               │         ▲  ▲                                      │
               │         └──┴──── fb ◀── ldo_divider ◀── VOUT ◀────┘
 EN, CODE[4:0] ─▶ ldo_level_shifter (x6, VDDL to VIN) ─▶ en_h, enb_h, code_h, codeb_h
 CLK, VTARGET ─▶ ldo_trim_comparator (VDDL) ◀── VOUT ─▶ CMP ─▶ trim_sar (logic/) ─▶ CODE
```

## Results

Every figure below comes from the schematic, in the whole `signoff run signoff/ldo.toml` that CI ran on a clean clone of this tree (verdict SIGNOFF OPEN, report in build/signoff/ldo/). No figure comes from an extracted layout or from the model yet.

| Figure | Limit | Worst value | Corner | From | Run | Status |
|---|---|---|---|---|---|---|
| Output at mid code, 0.1 to 10 mA, tt | 1.773 to 1.827 V | 1.798 V | tt | schematic | signoff run | met |
| Output at mid code, 0.1 to 10 mA, every corner | 1.764 to 1.836 V | 1.796 V | ss_hot | schematic | signoff run | met |
| Output error after trim, reference -3% and +3%, 5 samples | within ±1.5% | -0.90% | ss_hot | schematic | signoff run | met |
| Output error before trim (printed) | none | -3.33% | ss_cold | schematic | signoff run | printed |
| Undershoot, 0.1 to 10 mA | 250 mV | 387 mV | ss_hot | schematic | signoff run | missed, pending |
| Overshoot, 10 to 0.1 mA | 250 mV | 280 mV | ss_hot | schematic | signoff run | missed, pending |
| Recovery after load-on | 500 ns | 48 ns | ss_hot | schematic | signoff run | met |
| Recovery after load-off | 1000 ns | 589 ns | ss_hot | schematic | signoff run | met |
| Phase margin at 0.1, 1 and 10 mA | 45 deg | 61 deg | ff_hot, 0.1 mA | schematic | signoff run | met |
| Wake time, 1 mA, from 0 V and from a charged output | 2 us | 0.56 us | ss_cold | schematic | signoff run | met |
| Quiescent current at 0.1 mA, 5 samples | 60 uA | 46.2 uA | tt | schematic | signoff run | met |
| Power-down input current at 85 C (reported) | none | 824 nA | ff_hot | schematic | signoff run | printed |
| Supply rejection at 1 MHz, 10 mA (stretch) | 30 dB | 2.8 dB | tt | schematic | signoff run | missed, gates nothing |
| Trim comparator offset, sigma of 30 samples | 2 mV | 1.72 mV | ss_hot | schematic | signoff run | met |
| Peak VOUT at wake (project row) | 1.98 V | 1.88 V | ff_hot | schematic | signoff run | met |
| Lowest VOUT at wake and power-down (project rows) | -10 mV | 0 V | all | schematic | signoff run | met |
| Gate drive after VDDL loss with EN high (project row) | 0.1 V | 0.4 mV | ss_hot | schematic | signoff run | met |

The model, the trim logic's reset test and Verilator bench, its OpenROAD flow, the sensors' layout and the datasheet are not built yet. signoff/pending lists them with every missed row, and CI prints it.

## Drawn core

layout/ldo_core.tcl draws each leaf as its own top cell from the kit's Magic generators, placed and wired by hand, and writes build/layout/CELL.gds. Every device is a whole number of equal generated units, set in one table at the top of the script. Matched pairs and mirrors sit in common-centroid rows with dummies at both ends, each row in its own tap ring, and each net leaves its row on a metal2 track to a metal3 column on the right. C_c is five 28.2 x 28.2 um MIM units (8.06 pF) with their top plates on gate.

| Cell | Area | DRC (KLayout and Magic) | LVS (netgen) | Row | Extracted, worst | Schematic, worst |
|---|---|---|---|---|---|---|
| ldo_error_amp | 1883 um2 | clean | match | phase margin, 0.1 to 10 mA, at least 45 deg | 60.5 deg, ff_hot, 0.1 mA | 61 deg, ff_hot, 0.1 mA |
| ldo_pass_comp | 13978 um2 | clean | match | step undershoot, at most 250 mV | 394 mV, ss_hot | 389 mV, ss_hot |

Each cell has its own configuration of kind analog (signoff/ldo_error_amp.toml, signoff/ldo_pass_comp.toml), which puts the extracted leaf into the whole regulator and simulates the other cells from their schematics. A whole `signoff run` of each reads SIGNOFF PASS for ldo_error_amp and SIGNOFF OPEN for ldo_pass_comp, whose undershoot row is pending with the regulator's own. Drawing adds 3 to 6 mV of undershoot at each corner. Magic extracts capacitance only. Its extraction of the kit's own MIM unit adds 70 fF between the plates beside the device, so the extracted C_c carries 370 fF (4.6%) more than the drawn 8.06 pF.

## Macro ports

| Port | Level | Note |
|---|---|---|
| VIN | 3.0 to 3.6 V | input supply |
| VSS | 0 V | ground |
| VOUT | 1.80 V | regulated output |
| VDDL | 1.62 to 1.98 V | logic supply of the level shifters' input side and the comparator |
| EN | VDDL logic | high is on; IBIAS must be present before EN rises |
| VREF | 1.20 V | reference, 10 kohm source |
| IBIAS | 2 uA into the pin | bias current, cut by the system in power-down |
| CLK | VDDL logic, 4 MHz | trim only, held low otherwise |
| VTARGET | 1.80 V | tester force line |
| CODE[4:0] | VDDL logic | tap code, 0 is 1.71 V and 31 is 1.89 V, 16 untrimmed |
| CMP | VDDL logic | 1 when VOUT is above VTARGET |

trim_sar (logic/trim_sar.sv) sits outside the macro. Its stored_code input carries the production code from non-volatile storage, and its code output follows stored_code from reset until a trim is started, so a trimmed part powers up at its code with CLK held low.

## Use

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, Icarus Verilog, Magic, netgen, KLayout and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is on the pending list.

    make              # builds the trim logic, runs the dc and load_step benches at tt
    make test         # unit tests, then the layout, then signoff run on every configuration in signoff/
    make layout       # draws the core cells into build/layout/
    make layout-png   # renders each drawn cell to doc/layout_CELL.png

`make blocks` runs the block decks in benches/blocks/ at the four corners. It is not part of CI.

Run times are kept in doc/run_times.md.

## Changes from the plan

The circuit departs from the architecture where simulation showed the plan wrong. doc/failures.md gives each case.

- Both sensors have PMOS input pairs, because an NMOS pair at 1.2 V left no tail headroom. Their bias comes from pbias, and they are cut with enb_h (ports `vin vss vref fb pbias enb_h drv_pd boost drv_src` and `vin vss vref fb pbias enb_h drv_sk boost drv_ch`).
- The amplifier's input pair is native (nfet_05v0_nvt), W/L = 16/4.
- ldo_pass_comp has MP_SRC, a PMOS source from VIN onto VOUT driven by the discharge sensor, and takes nbias and pbias for its clamp reference (ports `vin vss gate vout drv_pd drv_ch drv_sk drv_src nbias pbias`).
- MN_SK is sized for about 1 mA, not 5 mA, and MN_PD for about 0.3 mA, because the larger devices made the sensors slow and set off a limit cycle at 1 mA. MN_PD and MP_SRC carry poly source resistors that bound them at wake.
- MP_CH's clamp is a native source follower from a replica of one pass finger.
- ldo_bias couples the enable lines onto nbias and pbias at wake.
- The divider's speed-up pair is 1.2 and 0.3 pF, so that a code step settles inside the 750 ns that trim waits for each bit.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one leaf cell a file, and ldo_top.spice, which the benches include |
| benches/ | ngspice decks and the two command benches (trim, comp_offset), block decks in benches/blocks/ |
| layout/ | the Magic script of the drawn core and its PNG renderer |
| logic/ | trim_sar and its d_cosim wrapper |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests of the bench scripts, planted faults in tests/faults/ |
| doc/ | design review table, hand check, failures, attempts at missed rows |
