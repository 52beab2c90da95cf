* charge_delay: charge sensor gate pull-up and output sink for a 60 mV rise of VOUT in 4 ns
VIN vin 0 {vdd}
VREF vref 0 1.2
VOUT vout 0 pwl(0 1.8 20n 1.8 24n 1.74 40n 1.74 340n 1.8 400n 1.8 404n 1.86 700n 1.86)
VFB fb 0 pwl(0 1.2 400n 1.2 404n 1.24 700n 1.24)
VEN en_h 0 {vdd}
VENB enb_h 0 0
IB vin ibias 2u
XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XCHG vin 0 vref fb vout nbias pbias enb_h drv_sk boost drv_ch ldo_charge_sensor

* PASS GATE AND OTHER SENSOR HELD
* gate at its 10 mA level, so the clamp passes MP_CH's current
VGATE gate 0 {vdd - 1.22}
VBOOST boost 0 0.7
VPD drv_pd 0 0
VLV drv_lv 0 0
VSRC drv_src 0 {vdd}
XCOMP vin 0 gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias ldo_pass_comp

.control
tran 0.02n 700n 0 0.1n
let ich_raw = i(vgate)
let isk_raw = -i(vout)

* COUPLING FROM THE FALL
* The sensor never answers a fall, so the charge that the 60 mV fall at 20 ns moves
* gives the coupling of C_c and the devices, which is then taken off the rise.
meas tran ich_base avg ich_raw from=10n to=20n
meas tran isk_base avg isk_raw from=10n to=20n
meas tran q_gate_fall integ ich_raw from=20n to=30n
meas tran q_out_fall integ isk_raw from=20n to=30n
let c_gate = (q_gate_fall - ich_base*10n)/(-0.06)
let c_out = (q_out_fall - isk_base*10n)/(-0.06)
let c_gate_pf = c_gate*1e12
let c_out_pf = c_out*1e12
echo "c_gate_pf = $&c_gate_pf"
echo "c_out_pf = $&c_out_pf"

* RISE
* deriv spikes for one step at each corner of the ramp, so the peak and the
* delay are read from 0.5 ns after the ramp ends
let dvdt = deriv(v(vout))
meas tran ich_rest avg ich_raw from=380n to=400n
meas tran isk_rest avg isk_raw from=380n to=400n
let ich = ich_raw - ich_rest - c_gate*dvdt
let isk = isk_raw - isk_rest - c_out*dvdt
meas tran t_cross when v(vout)=1.82 rise=1 from=390n
let t_read = t_cross + 2n
meas tran ich_2ns find ich at=t_read
meas tran isk_2ns find isk at=t_read
let t_read = t_cross + 4n
meas tran ich_4ns find ich at=t_read
let t_read = t_cross + 8n
meas tran ich_8ns find ich at=t_read
meas tran q_gate integ ich from=400n to=404n
meas tran q_gate_10ns integ ich from=400n to=410n
meas tran ich_peak max ich from=404.5n to=700n
meas tran isk_peak max isk from=404.5n to=700n
meas tran t_ch when ich=50u rise=1 from=404.5n
let ich_2ns_ma = ich_2ns*1e3
let isk_2ns_ma = isk_2ns*1e3
let q_gate_pc = q_gate*1e12
let q_gate_10ns_pc = q_gate_10ns*1e12
let delay_ch_ns = (t_ch - t_cross)*1e9
echo "ich_2ns_ma = $&ich_2ns_ma"
echo "isk_2ns_ma = $&isk_2ns_ma"
echo "q_gate_pc = $&q_gate_pc"
echo "q_gate_10ns_pc = $&q_gate_10ns_pc"
echo "delay_ch_ns = $&delay_ch_ns"
.endc
.end
