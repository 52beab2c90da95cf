# lipid-rail: capless 1.8 V regulator for SKY130

lipid-rail is a capless low-dropout regulator hard macro on sky130A. It turns a 3.0 to 3.6 V input into 1.8 V for the burst-mode domain of a low-power radio, holds its output through 0.1 to 10 mA load steps with 5 ns edges into 200 pF of on-chip MIM, is trimmed in production and powers down while the radio sleeps. Next to a plain 5T error amplifier sit a discharge sensor and a charge sensor, adaptive-biased V-to-I converters with bounded positive feedback after Lee and Kim, "Circuit Design of Voltage Down Converter for High Speed Application" (in Korean, sections II and III). Between them they drive a gate pull-down (MN_PD), a clamped gate pull-up (MP_CH), an output sink (MN_SK) and an output source (MP_SRC), with a Miller capacitor from the pass gate to the output.

Every cell is hand-written SPICE for ngspice 45 and is simulated as transistors. The error amplifier, both sensors and the compensation devices (ldo_error_amp, ldo_discharge_sensor, ldo_charge_sensor, ldo_pass_comp) are drawn in Magic from the kit's device generators, and every bench of the main configuration runs them extracted.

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
               │         ▲  ▲  ▲ vout (slope stages)                │
               │         └──┴──┴─ fb ◀── ldo_divider ◀── VOUT ◀────┘
 EN, CODE[4:0] ─▶ ldo_level_shifter (x6, VDDL to VIN) ─▶ en_h, enb_h, code_h, codeb_h
 CLK, VTARGET ─▶ ldo_trim_comparator (VDDL) ◀── VOUT ─▶ CMP ─▶ trim_sar (logic/) ─▶ CODE
```

## Results

Every figure below comes from one whole `signoff run signoff/ldo.toml -j 8` in the work tree (verdict SIGNOFF OPEN, report in build/signoff/ldo/), with the four drawn cells extracted and the other cells from their schematics. "extracted" below means that run. The clean-clone `.ci/run` of the same sources gave the same figures and is timed in doc/run_times.md. No figure comes from the model yet.

| Figure | Limit | Worst value | Corner | From | Status |
|---|---|---|---|---|---|
| Output at mid code, 0.1 to 10 mA, tt | 1.773 to 1.827 V | 1.797 V | tt | extracted | met |
| Output at mid code, 0.1 to 10 mA, every corner | 1.764 to 1.836 V | 1.793 V | ss_hot | extracted | met |
| Output error after trim, reference -3% and +3%, 5 samples | within ±1.5% | -0.94% | ss_hot | extracted | met |
| Output error before trim (printed) | none | 3.38% | ff_hot | extracted | printed |
| Undershoot, 0.1 to 10 mA | 250 mV | 313 mV (tt 272, ff_hot 307, ss_cold 230) | ss_hot | extracted | missed, pending |
| Overshoot, 10 to 0.1 mA | 250 mV | 221 mV (tt 199, ss_hot 215, ss_cold 172) | ff_hot | extracted | met |
| Recovery after load-on | 500 ns | 53 ns | ff_hot | extracted | met |
| Recovery after load-off | 1000 ns | 698 ns | ss_hot | extracted | met |
| Phase margin at 0.1, 1 and 10 mA | 45 deg | 61.2 deg | ss_cold, 0.1 mA | extracted | met |
| Wake time, 1 mA, from 0 V and from a charged output | 2 us | 1.76 us | ss_cold | extracted | met |
| Quiescent current at 0.1 mA, 5 samples | 60 uA | 57.0 uA | tt | extracted | met |
| Power-down input current at 85 C (reported) | none | 868 nA | ff_hot | extracted | printed |
| Supply rejection at 1 MHz, 10 mA (stretch) | 30 dB | 1.3 dB | tt | extracted | missed, gates nothing |
| Trim comparator offset, sigma of 30 samples | 2 mV | 1.72 mV | ss_hot | schematic | met |
| Peak VOUT at wake (project row) | 1.98 V | 1.939 V | ff_hot | extracted | met |
| Lowest VOUT at wake and power-down (project rows) | -10 mV | 0 V | all | extracted | met |
| Gate drive after VDDL loss with EN high (project row) | 0.1 V | 0.4 mV | ss_hot | extracted | met |
| Peak VOUT after load-off (project stretch row) | 1.98 V | 2.028 V | ff_hot | extracted | missed, gates nothing |
| Ripple at rest, 30 samples at ss_cold, ss_hot, ff_hot (project row) | 2 mV | 1.16 mV | ss_hot | extracted | met |
| MN_PD and MP_SRC current at rest, same samples (project rows) | 2 and 5 uA | 0.77 and 0.86 uA | ff_hot | extracted | met |
| Input current at rest, same samples (project row) | 65 uA | 68.5 uA, two of 90 samples | ff_hot | extracted | missed, pending |
| Phase margin at 0.1 mA, same samples (project row) | 45 deg | 59.8 deg | ss_cold | extracted | met |
| Undershoot and overshoot, 10 samples at tt and ss_hot (project rows) | 250 mV | 321 and 219 mV | ss_hot | extracted | undershoot pending, overshoot met |

The undershoot misses because the discharge sensor's slope stage reaches its gate current 3.6 to 4.7 ns after the output's 20 mV crossing, where the budget asks for 1 ns (doc/hand_check.md). The model, the trim logic's reset test and Verilator bench, its OpenROAD flow and the datasheet are not built yet. signoff/pending lists them with every missed row, and CI prints it.

## Drawn core

layout/ldo_core.tcl draws each leaf as its own top cell from the kit's Magic generators, placed and wired by hand, and writes build/layout/CELL.gds. Every device is a whole number of equal generated units, set in one table at the top of the script. Matched pairs and mirrors sit in common-centroid or interdigitated rows with dummies at both ends, each row in its own tap ring, and each net leaves its row on a metal2 track to a metal3 column. C_c is five 28.2 x 28.2 um MIM units (8.06 pF) with their top plates on gate. Every port and every inner net that a bench reads (pd_src, src_src, the sensors' slope and level nodes) is labelled. doc/layout_CELL.png shows each cell (`make layout-png`).

| Cell | Area | DRC (KLayout and Magic) | LVS (netgen) | Its row, that cell extracted | Worst | Verdict |
|---|---|---|---|---|---|---|
| ldo_error_amp | 1954 um2 | clean | match | phase margin at 0.1, 1 and 10 mA, at least 45 deg | 61.8 deg, ss_cold, 0.1 mA | SIGNOFF PASS |
| ldo_discharge_sensor | 15410 um2 | clean | match | step undershoot, at most 250 mV | 310 mV, ss_hot (tt 270, ss_cold 232) | SIGNOFF OPEN |
| ldo_charge_sensor | 14505 um2 | clean | match | step overshoot, at most 250 mV | 210 mV, ff_hot (tt 189, ss_cold 162) | SIGNOFF PASS |
| ldo_pass_comp | 13978 um2 | clean | match | step undershoot, at most 250 mV | 301 mV, ss_hot (tt 261, ss_cold 225) | SIGNOFF OPEN |

These figures come from the whole `signoff run signoff/CELL.toml -j 8` of each configuration in the work tree, with the same sources as the results above.

Each cell has its own configuration of kind analog (signoff/CELL.toml), which puts that extracted leaf into the whole regulator and simulates the other cells from their schematics. Magic extracts capacitance only, and its extraction of the kit's MIM unit adds 70 fF between the plates beside the device, so the extracted C_c carries 370 fF (4.6%) more than the drawn 8.06 pF. The planted layout fault (tests/faults/tail_drain_unstrapped.patch) leaves one tail unit of the amplifier without its drain vias, and ldo_error_amp's lvs catches it.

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

`make blocks` runs the block decks in benches/blocks/ at the four corners, and `make crossings` runs each block's shortest bench at the crossing corners of benches/blocks/crossings.toml (doc/crossings.md). Neither is part of CI.

Run times are kept in doc/run_times.md.

## Changes from the plan

The circuit departs from the architecture where simulation showed the plan wrong. doc/failures.md gives each case.

- Both sensors have equal PMOS input pairs, because an NMOS pair at 1.2 V left no tail headroom, with the dead zone as 0.5 uA of IBIAS through 34 kohm of res_high_po on the reference side. Ports `vin vss vref fb vout nbias pbias enb_h drv_pd boost drv_src` and `vin vss vref fb vout nbias pbias enb_h drv_sk boost drv_ch`.
- The slope stages couple VOUT onto a copy's gate (discharge) or a held diode (charge) and act on large signals, not as current mirrors, because a diode input fast enough would need tens of uA of rest current. The discharge stage is parked at VIN in power-down and arms about 1.5 us after EN, so the re-enable droop does not fire it.
- The level stages drive MP_SRC, MN_SK and the amplifier's tail. A small copy of the discharge sensor's adaptive tail reaches drv_pd past the rest cancel, so the gate comes down after a wake (1.76 us at ss_cold).
- The amplifier's input pair is native (nfet_05v0_nvt), W/L = 16/4, with a 6 uA tail, and its load mirror is 8/4 for a smaller offset.
- ldo_pass_comp has MP_SRC, a PMOS source from VIN onto VOUT, and MN_PD is 14 times its master. MN_PD and MP_SRC carry poly source resistors (48 and 100 ohm) whose nets pd_src and src_src the benches read.
- MP_CH's clamp is a native source follower from a replica of one pass finger at about 1 uA.
- ldo_bias couples the enable lines onto nbias and pbias at wake.
- The divider's speed-up pair is 1.2 and 0.3 pF, so that a code step settles inside the 750 ns that trim waits for each bit.
- ldo_top.spice holds ldo_core (the regulation loop and the wire loads between cells) and ldo_shifters, so that loop_ac can open the loop at fb with the real level shifters in place.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one leaf cell a file, and ldo_top.spice (ldo_core, ldo_shifters, ldo_top), which the benches include |
| benches/ | ngspice decks and the two command benches (trim, comp_offset), block decks in benches/blocks/ |
| layout/ | the Magic script of the drawn core and its PNG renderer |
| logic/ | trim_sar and its d_cosim wrapper |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests of the bench scripts, planted faults in tests/faults/ |
| doc/ | design review table, hand check and its script, offsets, crossings, failures, attempts at missed rows, run times, layout views |
