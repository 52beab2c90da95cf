Design review
=============

The plan was reviewed twice before transistors were drawn, by reading and hand calculation only, and the first circuit and the revised plan once more (R13 to R26). The table keeps every finding with its failing case, the fix that went into the circuit, the test or run that covers it and what that run shows now. Figures are at tt unless a corner is named, from the runs that doc/attempts.md and the README name. A row says where its figure comes from the extracted core or the model, and the rest are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - After 10 to 0.1 mA, MP_CH pulled the gate to VIN and the sensors cycled for microseconds.
     - serious
     - MP_CH clamped at a replica of the 0.2 mA gate voltage (native follower), MN_SK on VOUT, sensor-raised amplifier tail, proportional sensors.
     - load_step, every corner, 2 us after each edge, firings counted per edge; recovery_off row.
     - Rerun with the slope-stage sensors: at most two firings of a sensor on one edge at every corner, counted from each drive line's own level; recovery_off 122 to 698 ns (load_step, extracted core).
   * - R2
     - A sensor with G above gm makes the two-node loop ring.
     - serious
     - Gate-path gain cut (MN_PD 8 x), most of the discharge sensor's current sent straight onto VOUT by MP_SRC.
     - load_step small steps across the dead zone from 0.1, 1 and 10 mA; damping table in the hand check.
     - Rerun: damping 0.36, 0.47, 0.66 (discharge) and overdamped, 0.63, 0.52 (charge) at 0.1, 1, 10 mA with the delay in the linear form, below 0.5 for the discharge sensor; no edge rings on at any corner (load_step, extracted core).
   * - R3
     - Phase margin at 0.1 mA of 42 to 50 degrees.
     - serious
     - Native long input pair (gm1 about 40 uS), C_c 8 pF.
     - loop_ac at 0.1, 1 and 10 mA, every corner.
     - 61.2 to 88.2 degrees over the corners and loads with the corrected Tian sign (R16), worst at ss_cold and 0.1 mA, amplifier extracted.
   * - R4
     - A wake from a charged output fired the charge sensor.
     - serious
     - Divider stays connected in power-down, drive lines held off while enb_h is high.
     - wake, second wake after 200 ns of EN low, every corner.
     - 0.47 to 1.76 us over the corners, both wakes, extracted core.
   * - R5
     - Wake too slow through the amplifier, overshoot through the sensor.
     - serious
     - Sensor-raised tail, bias start-up kick, source degeneration that bounds MN_PD and MP_SRC.
     - wake rows (time, and the project's own peak-VOUT row of 1.98 V).
     - At most 1.76 us; peak VOUT 1.865 V at tt, 1.939 V at ff_hot, extracted core.
   * - R6
     - The paper's droop equations ignore the 200 pF at the load.
     - serious
     - Hand check on two-node charge equations.
     - doc/hand_check.md beside load_step; the model bench, whose model (model/ldo_model.sv) works the same two-node balance with the 0.5 ohm wire to C_L; tests/test_model_sv.py checks that halving C_L raises the model's undershoot.
     - The model reads 264.2 mV at tt against 274.5 mV from the transistors, 10.4 mV apart (limit 25 mV, met), and 231.0 to 312.6 mV over the corners (model bench in the whole run on commit 3d2bb8c).
   * - R7
     - Sensors too slow for their standby current.
     - moderate
     - 10 uA standby, output nodes clamped just below conduction at rest.
     - sensor_delay block deck; load_step at ff_hot and ss_cold.
     - Not met: the slope stages take 3.6 ns (discharge) and 4.3 ns (charge) from the 20 mV crossing to 0.1 mA on the gate. This is the cause of the missed undershoot row.
   * - R8
     - Power-down pull-up could not be driven.
     - moderate
     - PMOS pull-up gated by en_h in ldo_pass.
     - powerdown at 85 C, dc at tt.
     - VOUT released, gate within 0.3 mV of VIN after VDDL loss.
   * - R9
     - Level shifters start at random with VDDL absent.
     - moderate
     - VDDL-absent detector in each shifter forces the output low.
     - powerdown: VIN ramp with VDDL at 0, and VDDL lost with EN falling with it (project row off_without_vddl).
     - Gate within 0.4 mV of VIN after VDDL loss at every corner.
   * - R10
     - Bench sinks pulled a released VOUT below ground.
     - moderate
     - Load switched with EN and scaled down below 0.3 V, IBIAS cut with EN.
     - wake and powerdown minimum VOUT (project rows, at least -10 mV).
     - 0 V at every corner.
   * - R11
     - Comparator kickback biased the trim low.
     - moderate
     - Matched kit R-C networks on both comparator inputs, inside the cell.
     - comp_offset through each input's own network, 30 samples, every corner; trim rows.
     - Sigma 0.99 to 1.72 mV over the corners.
   * - R12
     - CI time underestimated.
     - moderate
     - Trim clock 4 MHz, comparator offset by bisection (12 decisions).
     - Whole signoff run timed, each bench's longest run logged in the README.
     - The whole main run took 27 min on 8 cores in the work tree (172 core-minutes) on commit 3d2bb8c, with the longer trim of M2; the clean-clone CI is timed in doc/run_times.md.
   * - S1
     - The production code lives only in trim_sar's flip-flops, so the first power cycle returns the part to code 16.
     - serious
     - trim_sar has a stored-code input (fuse bank) that its outputs follow from reset until a trim starts, with no clock.
     - trim bench: trims, removes power, restores it with CLK low and judges the output at the stored code.
     - Trimmed error -0.88 to +0.18% at every corner, both reference offsets, 5 samples (whole run on commit 3d2bb8c).
   * - S2
     - The discharge sensor cannot meet both its damping rule and the undershoot drive through the gate alone, and partial steps were never run.
     - serious
     - MP_SRC, a PMOS source from VIN onto VOUT driven by the discharge sensor; 0.1 to 1 and 1 to 10 mA steps added to load_step.
     - load_step partial steps; damping table.
     - Damping held. Undershoot still missed (pending).
   * - S3
     - The pull-down that the load step needs drives VOUT above 1.98 V at a wake from 0 V.
     - serious
     - MN_PD and MP_SRC bounded by source degeneration, bias kick so that the sensors act before VOUT drains; peak VOUT made a row.
     - wake_peak_vout row (project's own, 1.98 V), every corner.
     - Peak 1.939 V at ff_hot, extracted core (2.03 V before the fix).
   * - R13
     - The sensors moved 0.58 pC onto the gate, too late (0.1 mA 8 ns after the 20 mV crossing); undershoot 334 to 387 mV.
     - serious
     - A slope stage in each sensor (C_f from VOUT into the copy's gate or a held diode) drives MN_PD or MP_CH; MN_PD at 14 x.
     - step and load_step at every corner and over 10 samples; sensor_delay and charge_delay block decks; hand check.
     - Not met for undershoot: 230 to 313 mV (extracted, pending), because the discharge stage reaches 0.1 mA 3.6 ns after the crossing (peak 0.70 mA). Overshoot 172 to 221 mV, met.
   * - R14
     - Mismatch left a sensor at its trip at rest (4:3 skew, 3.1 sigma at 27 C).
     - serious
     - Equal pairs with an I·R dead zone; larger comparison mirrors; offset sigma 3.25 and 3.15 mV with the amplifier (doc/mismatch.md).
     - rest bench, 30 samples at ss_cold, ss_hot and ff_hot; phase margin at 0.1 mA over the same samples.
     - Ripple at most 1.16 mV, MN_PD at most 0.77 uA and MP_SRC at most 0.86 uA at rest over 90 samples; phase margin at 0.1 mA at least 59.8 deg. Two samples at ff_hot draw 66 to 68.5 uA (pending).
   * - R15
     - The firing count read drive lines against a fixed 0.7 V and was blind at ss_cold.
     - serious
     - benches/firings.py counts each rise of 0.1 V above the line's own level before the edge.
     - tests/test_firings.py on a known two-edge waveform; load_step at every corner.
     - The test counts the known pulses. load_step at every corner counts at most two firings of a sensor on one edge and none ringing on (R1, R2 rerun).
   * - R16
     - Tian's current injection had its sign flipped.
     - moderate
     - t_i = -i/(1 + i) in benches/tian.inc.
     - tests/test_tian.py on a two-pole loop of known margin (62.8 deg), within 1 degree.
     - The test reads 62.81 deg; the old sign read 69.4 deg, so the first circuit's margins were about 7 deg high.
   * - R17
     - loop_ac and psrr held the level shifters' outputs with ideal sources.
     - moderate
     - Both decks drive the macro's shifters through kit buffers with .nodeset and print en_h_v.
     - loop_ac and psrr at every corner.
     - en_h_v reads VIN at every corner.
   * - R18
     - The load-off peak can pass the 1.98 V rating.
     - moderate
     - load_step prints peak_off_v, a stretch row of the project's own.
     - load_off_peak_vout.
     - 1.97 to 2.03 V, missed at tt, ss_hot and ff_hot; a stretch row, printed.
   * - R19
     - Supply rejection is low by structure.
     - moderate
     - Deferred until every binding row holds.
     - psrr.
     - 1.3 dB at tt, missed; stretch row.
   * - R20
     - The IBIAS pin sits near 2.4 V at ss_cold.
     - moderate
     - Stated for the datasheet.
     - dc prints ibias_pin_v at every corner.
     - 1.91 V (ff_hot) to 2.33 V (ss_cold).
   * - R21
     - A level-driven gate current of 1 mA removes the damping.
     - serious
     - Gate current from the slope stages; the level stages drive MP_SRC, MN_SK and the amplifier's tail, with a limited share onto drv_pd.
     - damping table in the hand check; load_step partial steps and firings.
     - Damping 0.36, 0.47, 0.66 (discharge, with its level drive counted from the dead zone) and overdamped, 0.63, 0.52 (charge) at 0.1, 1, 10 mA with the delay; at most two firings an edge, none ringing on.
   * - R22
     - A capacitor onto the old drive lines had the wrong sign.
     - serious
     - Each slope stage has its own coupling of the right sign (PMOS copy for the discharge sensor, NMOS diode for the charge sensor).
     - sensor_delay and charge_delay; quiescent.
     - Both stages turn the gate device on from the first tens of mV; quiescent 57.0 uA at tt, met.
   * - R23
     - A 1 mA level pull-down at wake takes VOUT past 1.98 V.
     - serious
     - The discharge slope stage is parked at VIN in power-down and arms after the wake; the level drive onto drv_pd is a small copy past the cancel's surplus.
     - wake rows at every corner.
     - Peak VOUT at wake 1.939 V worst (ff_hot), wake 1.76 us worst (ss_cold).
   * - R24
     - A current-imbalance dead zone shrinks at -40 C.
     - serious
     - 0.5 uA of IBIAS through 34 kohm of res_high_po on the reference side; vref carries no net current.
     - discharge_trip and charge_trip at -40, 27 and 85 C; rest rows.
     - Trip 14.2, 15.2, 15.8 mV (discharge) and 20.2, 19.4, 18.9 mV (charge) at fb at -40, 27, 85 C, tt (doc/mismatch.md).
   * - R25
     - Benches that read device currents break on the extraction.
     - serious
     - rest reads MN_PD and MP_SRC as drops across pd_src and src_src, labelled in the layout; firings read the drive lines.
     - load_step, step and rest on the extracted core at every corner.
     - All three run on the extracted core at every corner in the whole run that the README names.
   * - R26
     - The slope stage works only inside a window of gain and delay.
     - serious
     - C_d in effect 7.3 pF (discharge) and 18.9 pF (charge) with 3.6 and 4.3 ns of delay.
     - load_step and step at every corner.
     - Undershoot 230 to 313 mV (pending), overshoot 172 to 221 mV (met), no edge rings on.
   * - M1
     - No cell holds the routing between cells, and the per-leaf configurations run the other drawn cells from schematics without their wire loads.
     - moderate
     - ldo_top keeps estimated wire loads on fb, the gate, the drive lines, boost and the sensors' vout branches.
     - Every bench of the main configuration and of the per-leaf configurations.
     - The per-leaf configurations read their rows up to 12.4 mV (undershoot), 10.6 mV (overshoot) and 0.5 deg better than the main one with all four cells extracted (313.0 against 300.5 mV, 220.6 against 210.0 mV, 61.2 against 61.8 deg; whole runs on commit 3d2bb8c), so the README and the datasheet quote the main one.
   * - M2
     - The trim wait of 750 ns is about four loop time constants, not six.
     - moderate
     - trim_sar holds each bit for 10 CLK edges and decides 2.25 us after the code moves; done rises after 50 edges.
     - trim_rtl: the Verilator bench against the model checks that every trim ends on the code nearest the target; trim bench on the transistors.
     - With 750 ns the bench failed 35 of 1335 checks, each a final code one off, and with 8 edges 8 checks, because the model falls more slowly than the transistors after a bit is cleared. With 16 edges it failed none. With the three-node model and its threshold law for the slope stages, 10 edges fail none and 8 edges fail 3 near-tie checks (trim_rtl), so 10 stand and the trim deck simulates 14.6 us instead of 22.1 us.
   * - M3
     - A fault planted in a drawn cell's schematic no longer reaches the models configuration.
     - moderate
     - The model-moving fault is in ldo_bias, which stays schematic: the reference diode drawn two units wide (tests/faults/bias_diode_doubled.patch).
     - faults check of the main configuration, row model_agreement.
     - With the fault the model bench reads 287.7 mV from the model and 414.7 mV from the transistors at tt, 126.9 mV apart, and the row fails (`signoff sim signoff/ldo.toml model --corner tt` in a scratch copy with the patch applied); the faults check of the whole run that the README names catches it.
   * - R27
     - The gate path waits on MN_PD's gate charge and on C_c: at ss_hot the output is 109 mV down 5 ns into the edge while MN_PD carries 8 uA.
     - serious
     - The slope copy lifts a small node (pd_in) into a native diode on a 5 V diode, and a native follower and master 8 x wider repeat that stack onto drv_pd, so MN_PD (28 units) mirrors the stack. R_z of 600 ohm in series with C_c. The copy doubled (9 to 11 uA) against a cancel of 1.3 x at ff_hot.
     - step and load_step at every corner and over 10 samples; the step deck's pd_delay_ns and pd_peak_ma; sensor_delay's 200 mV droop.
     - Undershoot 174 / 187 / 201 / 146 mV at tt / ss_hot / ff_hot / ss_cold on the schematic and, in the clean-clone CI run of commit 45e0816, 170 to 233 mV on load_step with its 0.1 ns breakpoint grid and at most 222 mV over the step bench's samples at tt and ss_hot (extracted core), with the arming clamp and C_x of R39 and R40. The delay to 0.1 mA is 2.9 to 3.7 ns (schematic) and 3.6 to 4.4 ns (extracted) against 1.5 ns aimed at (doc/attempts.md).
   * - R29
     - Two of 90 samples at ff_hot drew up to 68.5 uA at rest with the charge sensor half-firing.
     - serious
     - MN_PD's gate rests a follower's drop below pd_in with a 2 uA sink; natives at l=1.2 for less leakage; the cancel as three separate units with a long diode bias, so the copy stays under it over mismatch.
     - rest over 30 samples at ss_cold, ss_hot and ff_hot, with drv_pd and drv_sk printed.
     - At ff_hot on the schematic 50 to 58 uA and drv_sk at most 0.24 V over 30 samples. The first driver had one sample in 30 that lifted pd_in and drew 483 uA (doc/failures.md).
   * - R30
     - At 0.1 mA the output sat 20 to 45 mV low for 4 to 6 us after a wake.
     - moderate
     - The level drive pulls the gate through its own MN_LV behind a 0.5 uA surplus sink, with a copy of 6/0.8. MN_LV has its own 1 kohm source resistor, because on MN_PD's 48 ohm a wake from 0 V peaked at 2.057 V at ff_hot on the extracted core.
     - Project rows wake_light_time (wake at 0.1 mA within 2 us, every corner) and wake_peak_vout.
     - 0.43 to 1.54 us at the four corners on the schematic (3.4 us with a 3 uA sink). With the resistor, on the extracted core, 0.32 to 1.47 us at 0.1 mA and a wake peak of 1.86 to 1.88 V at 1 mA (clean-clone CI run of 45e0816).
   * - R32
     - The layout script repeated one wiring block a row, and every net left its row for a metal3 column.
     - moderate
     - One table a cell of rows and the nets each row joins, drawn by one wiring pass; nets other than supplies and biases climb short risers beside their rows; R_z beside C_c; the copy, its driver and pd_in in one row group.
     - drc and lvs of the four analog configurations; each configuration's step row against the schematic.
     - All four cells DRC-clean and LVS-matched. Drawing costs 26 mV of undershoot at ff_hot in the discharge sensor (248 mV against 222 mV, after the redraw that moved C_F beside the copy), 2 mV in ldo_pass_comp and 20 mV of overshoot in the charge sensor.
   * - R34
     - The budget did not pay for a stronger copy: each uA in the copy cost 1.7 uA with its cancel.
     - serious
     - Divider at 1.05 Mohm (1.7 uA), the charge sensor's slope stage at three quarters (3.5 uA less), the cancel at 1.3 x the copy at ff_hot.
     - quiescent at tt over 5 samples; quiescent_share block deck.
     - 55.2 uA at tt on the schematic (quiescent_share): bias 4.0, amplifier 5.8, discharge sensor 24.7, charge sensor 16.4, pass 1.5, pass_comp 2.5, divider 1.7, level shifters 0.3 uA.
   * - R35
     - R_z makes the slope stages about four times stronger at high frequency, and their window was found without it.
     - serious
     - The hand check gained the R_z node with the lag; R_z chosen at 600 ohm from the firing counts.
     - load_step's partial steps and firing counts at every corner; the hand check's damping table.
     - One firing an edge at every corner with 600 ohm; 300 ohm fired twice on the partial steps at ff_hot, and 1 kohm left a 281 ns recovery at ss_hot.
   * - R36
     - MN_PD resting near conduction pulls the output toward the charge sensor's trip.
     - serious
     - drv_pd rests about 0.2 V at ff_hot, held by the sink below pd_in.
     - rest rows over 30 samples.
     - 0.09 to 0.32 uA over 30 samples at ff_hot on the schematic and up to 0.23 uA on the extracted core (clean-clone CI run of 45e0816), under the 2 uA row but above the 0.1 uA aimed at, which stays listed in signoff/pending. rest_quiescent reads at most 61.7 uA against 65 uA over the 90 samples.
   * - R37
     - A voltage driver loses the matched level drive that holds the wake between its limits.
     - serious
     - MN_LV, 14 x its own master, carries the level drive; the driver carries the slope path alone and parks with the slope stage.
     - wake rows at every corner.
     - Wake at 1 mA within 1.07 us at ss_cold, peak 1.924 V at ff_hot (schematic).
   * - R38
     - A driver with gain would rail high and pull MN_PD far past its limit.
     - serious
     - The driver is a current mirror of the copy, so the pull-down stays metered by the copy's own current.
     - step at ss_cold (3.0 V) and ff_hot (3.6 V) with MN_PD's peak read from its source resistor.
     - 1.19 mA at ss_cold and 1.31 mA at ff_hot on the schematic; 1.9 mA at most on sensor_delay's held 200 mV droop.
   * - R39
     - A step 2 us after EN met an unarmed slope stage: up to 470 mV.
     - serious
     - MP_ARM pulls slope_bias from the park to a replica's level within 1 us.
     - wake_step, every corner.
     - 168 to 233 mV, extracted core.
   * - R40
     - Droop resolved: 251 mV at ff_hot, 259 mV at 3.0 V.
     - serious
     - C_x couples VOUT onto the cancel's gates, so the copy passes it sooner.
     - load_step on a 0.1 ns breakpoint grid; undershoot_low_supply.
     - 232.5 / 240.6 mV, extracted.
   * - R41
     - VDDL lost with EN held high: both shifter outputs drive high and the macro turns partly on.
     - moderate
     - None in the circuit; the datasheet requires EN low without VDDL.
     - None; powerdown drops EN with VDDL.
     - Open.
