* charge_transfer: charge sensor output currents and adaptive-tail gain against fb above vref
VIN vin 0 {vdd}
VREF vref 0 1.2
VFB fb 0 1.2
IB vin ibias 2u
VEN en_h 0 {vdd}
VENB enb_h 0 0
XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XCHG vin 0 vref fb vout nbias pbias enb_h drv_sk boost drv_ch ldo_charge_sensor

* OTHER NODES HELD AT THEIR RESTING LEVELS
* gate at its 10 mA level, so the clamp passes MP_CH's current
VGATE gate 0 {vdd - 1.22}
VBOOST boost 0 0.7
VOUT vout 0 1.8
VPD drv_pd 0 0
VLV drv_lv 0 0
VSRC drv_src 0 {vdd}
XCOMP vin 0 gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias ldo_pass_comp

.control
save all @m.xchg.xm12.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xchg.xm15.msky130_fd_pr__pfet_g5v0d10v5[id]
dc VFB 1.19 1.40 0.001
let ich = i(vgate)
let isk = -i(vout)
let iboost = -i(vboost)

* ADAPTIVE TAIL
* the loop gain is the share of the tail that the adaptive branch supplies
let i_standby = abs(@m.xchg.xm12.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_adapt = abs(@m.xchg.xm15.msky130_fd_pr__pfet_g5v0d10v5[id])
let loop_gain = i_adapt/(i_standby + i_adapt)
meas dc loop_gain_max max loop_gain
meas dc i_adapt_max max i_adapt

* GAINS PER VOLT OF VOUT
* fb carries 2/3 of a VOUT move, so 20 to 60 mV at fb is 30 to 90 mV at VOUT
meas dc ich_20 find ich at=1.22
meas dc ich_60 find ich at=1.26
meas dc isk_20 find isk at=1.22
meas dc isk_60 find isk at=1.26
meas dc ich_rest find ich at=1.2
meas dc isk_rest find isk at=1.2
meas dc iboost_60 find iboost at=1.26
let g_ms = (ich_60 - ich_20)/0.06*1e3
let g_o_ms = (isk_60 - isk_20)/0.06*1e3
echo "g_ms = $&g_ms"
echo "g_o_ms = $&g_o_ms"
meas dc isk_max max isk
meas dc ich_max max ich
.endc
.end
