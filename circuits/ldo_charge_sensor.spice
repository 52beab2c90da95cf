.subckt ldo_charge_sensor vin vss vref fb vout nbias pbias enb_h drv_sk boost drv_ch

* DEAD-ZONE REFERENCE
* The pair's reference sits 0.5 uA x 34 kohm = 17 mV above vref. The discharge sensor
* sinks the same current through its own copy of the resistor, so vref carries no net DC.
XRDZ vref ref_dz vss sky130_fd_pr__res_high_po_0p35 l=30  $ 34 kohm
XMDZ ref_dz pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.5 uA; l=8 gave only 0.37 uA

* INPUT PAIR
* PMOS pair in its own well, because at 1.2 V an NMOS pair leaves the tail no headroom
* equal halves, so the trip point is the I*R offset alone and holds over temperature
XM1A mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1B mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1C mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1D mirror fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2A drv_sk ref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2B drv_sk ref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2C drv_sk ref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2D drv_sk ref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CURRENT COMPARISON
* l=2 keeps the mirror's share of the input offset near 1 mV
XM3 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 drv_sk mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT DIODE
* master of MN_SK (x25) in the pass stage; short L for a small node capacitance
XM5 drv_sk drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 drv_sk enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STANDBY TAIL
* three PMOS bias units, 6 uA, cut with enb_h
XM7 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 tail enb_h tail_on vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ADAPTIVE TAIL
* 0.75 of the output current returns to the tail, so the positive feedback
* stays below unity and the output saturates near 4 x 6 uA instead of latching
XM13 adapt drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM14 adapt adapt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15 tail adapt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AMPLIFIER BOOST
* 0.8 x output
XM16 boost drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78

* GATE PULL-UP DRIVE
* A weak copy, because the level stage must put well under 60 uS per volt of VOUT on the
* gate. Below about 2 uA the rest clamp takes it all, so MP_CH answers to the slope stage.
XM17 drv_ch drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLOPE STAGE
* C_f couples VOUT onto a diode that a pbias copy holds at 2 uA. A fast rise lifts the node
* by most of its own size, so the mirror current grows e-fold for about 60 mV of rise and
* pulls drv_ch down, and MP_CH pulls the gate up while VOUT climbs. A fall cuts the diode off.
* The stage runs at three quarters of its first bias, which costs about 2 mV of overshoot and
* pays for the discharge sensor's slope copy.
XCF vout slope sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5  $ 1.4 pF
XMSB slope pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three quarters of a unit, 1.5 uA
XMSD slope slope vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=1 nf=3 ad=2.61 as=2.61 pd=20.32 ps=20.32  $ mirror ratio 3
XMSO drv_ch slope vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40.5 l=1 nf=9 ad=6.53 as=7.83 pd=47.9 ps=56.9

* DRV_CH REST CLAMP
* The source gives about 7.5 uA against the mirror's 6 uA at rest, and the PMOS follower
* takes the difference and holds drv_ch where MP_CH carries about 0.2 uA. Deeper would
* slow a firing, and shallower moves VOUT by about 20 mV for each uA on the gate at rest.
* The 1.5 uA margin also covers mismatch and drain-voltage error between mirror and source.
XMSR drv_ch pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 4.5 units, 9 uA
XMHR rest_ch rest_ch vin vin sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 120 x the MP_CH master
XMHD hold_ch hold_ch rest_ch rest_ch sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHB hold_ch nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ quarter unit, 0.5 uA
XMHF vss hold_ch drv_ch drv_ch sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ldo_charge_sensor
