* charge_trip: fb above vref at which MN_SK reaches 10 uA, at the temperature of the run
VIN vin 0 {vdd}
VREF vref 0 1.2
VFB fb 0 1.2
IB vin ibias 2u
VEN en_h 0 {vdd}
VENB enb_h 0 0
XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XCHG vin 0 vref fb vout nbias pbias enb_h drv_sk boost drv_ch ldo_charge_sensor

* OTHER NODES HELD AT THEIR RESTING LEVELS
VGATE gate 0 {vdd - 1.22}
VBOOST boost 0 0.7
VOUT vout 0 1.8
VPD drv_pd 0 0
VLV drv_lv 0 0
VSRC drv_src 0 {vdd}
XCOMP vin 0 gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias ldo_pass_comp

.control
dc VFB 1.19 1.26 0.0002
let isk = -i(vout)
let above_mv = (v(fb) - 1.2)*1e3
meas dc trip_mv find above_mv when isk=10u
meas dc isk_rest find isk at=1.2
let dz_mv = (v(xchg.ref_dz) - v(vref))*1e3
meas dc dz_mv_rest find dz_mv at=1.2
.endc
.end
