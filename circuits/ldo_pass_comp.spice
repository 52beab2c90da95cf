.subckt ldo_pass_comp vin vss gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias

* MILLER CAPACITOR
* C_c of 8.06 pF as five equal 28.2 x 28.2 um units, as drawn
XCC1 cc_top vout sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XCC2 cc_top vout sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XCC3 cc_top vout sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XCC4 cc_top vout sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XCC5 cc_top vout sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2

* ZERO RESISTOR
* R_z lets the gate move on C_gs alone for the first R_z C_c, about 5 ns, so the sensors' gate
* current is not spent on C_c. 600 ohm keeps one firing an edge at ff_hot, where 300 ohm
* fired twice on the partial steps and 1 kohm rings after the full step.
XRZ gate cc_top vss sky130_fd_pr__res_high_po_5p73 l=9.3  $ 600 ohm

* GATE PULL-DOWNS
* MN_PD is 28 units, because behind the driver its gate no longer loads the slope copy.
* MN_LV, 14 x the level drive's master, carries the wake's level current on its own.
XMPD gate drv_pd pd_src vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLV gate drv_lv lv_src vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SOURCE
* MP_SRC puts the discharge sensor's current straight onto VOUT, 50 x its master
XMSRCD drv_src drv_src vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSRC vout drv_src src_src vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SINK
* MN_SK, 25 x the charge sensor's output diode, 1 mA at its 40 uA limit
* at 125 x its gate took 80 ns to charge and the late sink set off the discharge sensor
XMSK vout drv_sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLAMPED GATE PULL-UP
* MP_CH pulls through MN_CL, whose gate sits one NMOS drop above a replica of the
* light-load gate voltage, so the pull-up fades out there and never reaches VIN
* native devices: with 2.4 V of source bias a 5 V follower needed a gate above VIN
XMCHD drv_ch drv_ch vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MP_CH is 50 x, so less of the slope current is lost in the master
* 20 nA bleed takes the charge sensor's rest current, so MP_CH stays off at rest
XMCHB drv_ch pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCH pullup drv_ch vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL pullup vclamp gate vss sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLAMP REFERENCE
* one pass finger at about 1 uA, the replica sink less the clamp diode's bias, replicates
* the gate voltage of 0.1 mA through the pass
XMREP replica replica vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCLD vclamp vclamp replica vss sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLB vclamp pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 uA
XMRB1 replica nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT LIMITS
* Source degeneration bounds MP_SRC near 5 mA when a wake from 0 V drives the discharge
* sensor far past its limit, so VOUT peaks below 1.98 V. The sensor bounds MN_PD's level
* drive itself, so its resistor is cut to 48 ohm to keep the slope stage's swing short.
XRPD pd_src vss sky130_fd_pr__res_generic_po w=4 l=4
XRSRC vin src_src sky130_fd_pr__res_generic_po w=2 l=4
* MN_LV's own 1 kohm bounds the level drive when a wake from 0 V drives it full, where at
* ff_hot it took the gate 0.3 V below its final value and VOUT peaked at 2.06 V extracted.
* Its partial drive in a light wake at ss_cold, tens of uA, loses little.
XRLV lv_src vss sky130_fd_pr__res_generic_po w=0.5 l=9.2  $ 1 kohm
.ends ldo_pass_comp
