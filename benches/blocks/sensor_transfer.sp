* sensor_transfer: discharge sensor output currents against fb below vref, outputs held at rest levels
VIN vin 0 {vdd}
VREF vref 0 1.2
VFB fb 0 1.2
IB vin ibias 2u
VEN en_h 0 {vdd}
VENB enb_h 0 0
XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XDIS vin 0 vref fb vout nbias pbias enb_h drv_pd drv_lv boost drv_src ldo_discharge_sensor

* AMPLIFIER TAIL, PASS GATE AND OUTPUT AT REST
VBOOST boost 0 0.7
VGATE gate 0 2.2
VOUT vout 0 1.8
VCH drv_ch 0 {vdd}
VSK drv_sk 0 0
XCOMP vin 0 gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias ldo_pass_comp

.include ../source_resistors.inc

.control
dc VFB 1.21 1.0 -0.001
let r_pd = v(pd_copy)[0]/1m
let r_src = v(src_copy)[0]/1m
let r_lv = v(lv_copy)[0]/1m
* MN_PD and MN_LV together, the whole pull-down on the gate
let ipd = v(xcomp.pd_src)/r_pd + v(xcomp.lv_src)/r_lv
let isrc = (v(vin) - v(xcomp.src_src))/r_src
let dz = 1.2 - v(fb)

* TRIP AND REST
meas dc dz_src10u find dz when isrc=10u
meas dc dz_src100u find dz when isrc=100u
meas dc ipd_rest find ipd at=1.2
meas dc isrc_rest find isrc at=1.2

* GAINS PER VOLT OF VOUT
* fb is two thirds of VOUT, so a volt at VOUT is 2/3 V at fb.
meas dc ipd_20 find ipd at=1.18
meas dc ipd_60 find ipd at=1.14
meas dc isrc_20 find isrc at=1.18
meas dc isrc_60 find isrc at=1.14
let g_ms = (ipd_60 - ipd_20)/0.06*1e3
let g_o_ms = (isrc_60 - isrc_20)/0.06*1e3
echo "g_ms = $&g_ms"
echo "g_o_ms = $&g_o_ms"
meas dc ipd_max max ipd
meas dc isrc_max max isrc

* ADAPTIVE TAIL LOOP GAIN
* The boost output is 0.8 of the level current and the adaptive tail returns 0.75 of it
* on top of the 6 uA standby tail. With a share 2f-1 of a tail increment reaching the
* level node, the loop gain is 0.75 I_level / I_tail, largest at full drive.
let level = -i(vboost)/0.8
let tail = 6u + 0.75*level
let loop = 0.75*level/tail
meas dc loop_gain_max max loop
.endc
.end
