.subckt ldo_charge_sensor vin vss vref fb vout nbias pbias enb_h drv_sk boost drv_ch

* SKEWED INPUT PAIR
* PMOS pair in its own well, because at 1.2 V an NMOS pair leaves the tail no headroom
* the fb side is 4/3 as wide, so at rest it takes 57% of the tail and
* the output node is held low; the pair balances only when fb is about 13 mV above vref
* 12 um fingers in weak inversion; the dead zone is near 6 sigma of 8.2 mV um
XM1A mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1B mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1C mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1D mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2A drv_sk vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2B drv_sk vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2C drv_sk vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CURRENT COMPARISON
XM3 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 drv_sk mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT DIODE
* master of MN_SK (x25) in the pass stage; short L for a small node capacitance
XM5 drv_sk drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 drv_sk enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STANDBY TAIL
* five PMOS bias units, 10 uA, cut with enb_h
XM7 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 tail enb_h tail_on vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ADAPTIVE TAIL
* 0.75 of the output current returns to the tail, so the positive feedback
* stays below unity and the output saturates near 4 x 10 uA instead of latching
XM13 adapt drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM14 adapt adapt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15 tail adapt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AMPLIFIER BOOST
* 0.8 x output, about 32 uA into the amplifier tail at full drive
XM16 boost drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78

* GATE PULL-UP DRIVE
* sinks from the MP_CH master in the pass stage
XM17 drv_ch drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
XCW1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCW2 tail vin sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends ldo_charge_sensor
