.subckt ldo_discharge_sensor vin vss vref fb vout nbias pbias enb_h drv_pd drv_lv boost drv_src

* SLOPE STAGE
* C_f couples a falling VOUT onto the gate of the slope copy, which feeds the driver's input pd_in. The copy's DC gate
* comes through R_f from a diode held by C_hold, so R_f carries no DC and the coupling fades in
* about 10 ns. A rising VOUT only turns the copy off, so a load-off edge never drives MN_PD.
XC_F vout slope sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF
XR_F slope slope_bias vss sky130_fd_pr__res_high_po_0p69 l=9.4  $ 5 kohm
XC_HOLD slope_bias vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF
XMP_DIODE slope_bias slope_bias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN_DIODE_BIAS slope_bias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ three quarters of an nbias unit, 1.5 uA, long for matching
XMP_SLOPE pd_in slope vin vin sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=100.64 ps=120.64  $ 6 x the diode, 9 to 11 uA at rest

* SLOPE STAGE PARK
* In power-down slope_bias is pulled to VIN, so a re-enable does not find the stage armed
* while the gate still sits at VIN. Armed at once, it took the gate down on the re-enable
* droop and VOUT peaked at 2.06 V at ff_hot.
XMP_ENABLED enabled enb_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_ENABLED enabled enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_PARK slope_bias enabled vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLOPE STAGE ARMING CLAMP
* The diode bias alone brings slope_bias down from the park at 0.39 V/us, and a wake from 0 V
* couples it 0.4 V above VIN through C_f, so the stage armed only 5 us after EN. MP_ARM pulls
* slope_bias down to one PMOS drop above arm_ref, a replica two diodes below VIN, and lets go
* about 100 mV above the diode's level, so the stage arms within 1 us of EN. The replica runs
* at a twelfth of the diode's density, which keeps MP_ARM under 1 nA at rest. MN_ARM_EN opens
* MP_ARM's drain in power-down, where the unbiased replica sinks low and MP_ARM would pull
* against the park (44 uA at ss_cold).
XMP_ARM_REF1 arm_mid arm_mid vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
XMP_ARM_REF2 arm_ref arm_ref arm_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN_ARM_BIAS arm_ref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ an eighth unit, 0.25 uA
XMP_ARM arm_sink arm_ref slope_bias vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 to 25 uA from VIN + 0.4 V
XMN_ARM_EN arm_sink enabled vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tens of mV at 25 uA

* SLOPE STAGE REST CANCEL
* Sinks 14 uA, 1.3 x the copy's rest current at ff_hot where the copy runs highest (3.3 V
* across it), and 1.45 x at ss_hot. The rest clamp supplies the difference. Every 10% of
* surplus costs 3.4 mV of output fall before pd_in moves, which is why it is no larger.
* Three separate units and the long diode bias keep the copy under its cancel over mismatch;
* with one shared draw and a 1.5/2 bias one sample in 30 lifted pd_in at rest at ff_hot.
XMN_CANCELA pd_in cancel_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.7 l=2 ad=1.36 as=1.36 pd=10.18 ps=10.18
XMN_CANCELB pd_in cancel_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.7 l=2 ad=1.36 as=1.36 pd=10.18 ps=10.18
XMN_CANCELC pd_in cancel_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.7 l=2 ad=1.36 as=1.36 pd=10.18 ps=10.18

* CANCEL COUPLING
* C_x couples a falling VOUT onto the cancel's gates, so the cancel lets go while the copy
* climbs and the copy passes it about twice as soon. R_x carries no DC, so the rest balance
* is that of nbias, and it fades the coupling in 9 ns. 34 kohm fired MN_PD twice on a
* partial step at ff_hot. nbias moves by up to 55 mV on a full load step.
XC_X vout cancel_g sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, six times the cancel's gates
XR_X cancel_g nbias vss sky130_fd_pr__res_high_po_0p69 l=36  $ 17 kohm

* GATE DRIVER
* The copy lifts pd_in, a small node, instead of MN_PD's gate. Its current past the cancel
* runs down a native diode on a 5 V diode, and the follower and master beside them repeat
* that stack 8 times wider onto drv_pd. So MN_PD (56 x the 5 V diode) is a current mirror of
* the stack, the follower lifts drv_pd with 8 x the copy's current and the master takes it
* down as fast. The copy's own current bounds the pull-down, about 1.5 mA at 27 uA.
XMA pd_in pd_in pd_mid vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=1.2, less DIBL leak at ff_hot than 0.9
XMB pd_mid pd_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF vin pd_in drv_pd vss sky130_fd_pr__nfet_05v0_nvt w=16 l=1.2 nf=8 ad=2.32 as=2.9 pd=20.64 ps=24.64
XM5 drv_pd drv_pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=10.32 ps=14.32  $ drv_pd master, MN_PD is 7 x this

* DRIVER REST AND PARK
* The sink holds drv_pd a follower's drop below pd_in, where MN_PD carries well under 1 uA at
* ff_hot; the native leaks there with 3 V on its drain. enb_h parks both nodes at ground.
XM31 drv_pd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA
XM6 pd_in enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B drv_pd enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEVEL PULL-DOWN MASTER
* The wake's level drive keeps a current mirror of its own onto the gate (MN_LV), because
* through the driver an offset of 10 mV would move the wake current by 7%. The small surplus
* sink keeps MN_LV off at rest only.
XM28 drv_lv drv_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MN_LV is 14 x this
XM29 drv_lv enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 drv_lv nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ surplus, 0.5 uA

* DEAD ZONE
* The reference side of the pair sits I_dz R_dz below vref. The charge sensor sources the same
* I_dz into its own R_dz, so vref carries no net DC current.
XR_DZ vref vref_dz vss sky130_fd_pr__res_high_po_0p69 l=72  $ 34 kohm, 16 mV at 27 C
XMN_DZ vref_dz nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA, a quarter unit

* INPUT PAIR
* PMOS pair in its own well, because at 1.2 V an NMOS pair leaves the tail no headroom.
* 48 um2 a side, 2.4 mV of offset sigma.
XM1A mirror vref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1B mirror vref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1C mirror vref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1D mirror vref_dz tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2A level fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2B level fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2C level fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2D level fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CURRENT COMPARISON
XM3 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 12 um2, 1.6 mV at the input
XM4 level mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LEVEL OUTPUT DIODE
XM7 level level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 level enb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STANDBY TAIL
* five PMOS bias units, 10 uA, cut with enb_h
XM9 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 tail_on pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 tail enb_h tail_on vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ADAPTIVE TAIL
* 0.75 of the level current returns to the tail, so the positive feedback
* stays below unity and the output saturates near 4 x 10 uA instead of latching
XM15 adapt level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM16 adapt adapt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17 tail adapt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LEVEL DRIVE ONTO DRV_LV
* A copy of the adaptive tail, 1.5 x at 1.6 times the length. It pulls the gate down while
* VOUT sits past the trip after a wake, where the amplifier alone slewed the gate from VIN
* in 3 us at 0.1 mA. Twice the width put the wake peak at 1.964 V at ff_hot.
XM27 drv_lv adapt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58


* AMPLIFIER BOOST
* 0.8 x level, about 32 uA into the amplifier tail at full drive
XM18 boost level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78

* LEVEL SHARE TO THE SLOPE DIODE
* The level current, limited to 2.5 uA, is also drawn through the slope diode. Behind C_hold it acts
* in tens of ns. Without it the gate took over 4 us to come down after a wake at 0.1 mA, with
* MP_SRC carrying the load.
XM25 share level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 slope_bias nbias share vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 2.5 uA limit

* SOURCE DRIVE
* sinks from the MP_SRC master in the pass stage
XM19 drv_src level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REST CLAMP
* level and pd_in rest just below conduction instead of at ground, so a firing only charges
* them over the last part of their swing. The followers carry the pair's rest deficit and the
* slope cancel's surplus.
XM20 hold pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
XM21 hold hold rest vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM22 rest rest vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM23 vin hold level vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 vin hold pd_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ldo_discharge_sensor
