.subckt ldo_bias vin vss ibias en_h enb_h nbias pbias

* REFERENCE DIODE
* IBIAS stays in the diode while disabled, so an external source never drives an open pin.
XMN_REF nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, 2 uA
XMN_RCAS ibias ibias nref vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, keeps ibias below 2.4 V at ss_cold
XMN_PASS nref en_h nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no DC, only the line charge

* PMOS REFERENCE
* The cascode holds the copy at the diode voltage. Without it pbias came out 3 to 4% high.
XMN_PMIR ncas nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, 2 uA
XMN_PCAS pbias ibias ncas vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches MN_RCAS
XMP_REF pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, 2 uA

* POWER-DOWN CLAMPS
XMN_OFF nbias enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_OFF pbias en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD ESTIMATE
* nbias and pbias run across the core, about 15 fF each.
XC_NBIAS nbias vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XC_PBIAS pbias vin sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* START-UP KICK
* Coupling from the enable lines moves both bias lines most of the way on EN, because
* 2 uA alone took 150 ns to charge the sensor tails' gates and VOUT sagged meanwhile.
XCK_P enb_h pbias sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCK_N en_h nbias sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ sized for C_x in the discharge sensor, 0.5 pF behind 17 kohm

.ends ldo_bias
