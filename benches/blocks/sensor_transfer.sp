* sensor_transfer: discharge sensor output currents against fb below vref, outputs held at rest levels
VIN vin 0 {vdd}
VREF vref 0 1.2
VFB fb 0 1.2
IB vin ibias 2u
VEN en_h 0 {vdd}
VENB enb_h 0 0
XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XDIS vin 0 vref fb vout nbias pbias enb_h drv_pd boost drv_src ldo_discharge_sensor
* amplifier tail and pass gate held at their resting levels
VBOOST boost 0 0.7
VGATE gate 0 2.2
VOUT vout 0 1.8
VCH drv_ch 0 {vdd}
VSK drv_sk 0 0
XCOMP vin 0 gate vout drv_pd drv_ch drv_sk drv_src nbias pbias ldo_pass_comp
.control
dc VFB 1.21 1.0 -0.001
let ipd = -i(vgate)
let isrc = i(vout)
let dz = 1.2 - v(fb)
meas dc dz_pd10u find dz when ipd=10u
meas dc dz_src100u find dz when isrc=100u
meas dc ipd_20 find ipd at=1.18
meas dc ipd_40 find ipd at=1.16
meas dc ipd_60 find ipd at=1.14
meas dc isrc_20 find isrc at=1.18
meas dc isrc_40 find isrc at=1.16
meas dc isrc_60 find isrc at=1.14
meas dc ipd_rest find ipd at=1.2
meas dc isrc_rest find isrc at=1.2
.endc
.end
