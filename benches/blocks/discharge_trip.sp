* discharge_trip: fb below vref at which MP_SRC reaches 10 uA, at the temperature of the run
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
dc VFB 1.2 1.14 -0.0002
let r_src = v(src_copy)[0]/1m
let isrc = (v(vin) - v(xcomp.src_src))/r_src
let below = 1.2 - v(fb)
meas dc trip find below when isrc=10u
let trip_mv = trip*1e3
let trip_vout_mv = trip*1.5e3
let offset_dz_mv = (v(vref)[0] - v(xdis.vref_dz)[0])*1e3
echo "trip_mv = $&trip_mv"
echo "trip_vout_mv = $&trip_vout_mv"
echo "offset_dz_mv = $&offset_dz_mv"
.endc
.end
