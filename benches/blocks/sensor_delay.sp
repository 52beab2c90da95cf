* sensor_delay: discharge sensor gate current on a 60 mV fall of VOUT in 4 ns, then 200 mV in 8 ns
VIN vin 0 {vdd}
VREF vref 0 1.2
IB vin ibias 2u
VEN en_h 0 {vdd}
VENB enb_h 0 0
XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XDIS vin 0 vref fb vout nbias pbias enb_h drv_pd drv_lv boost drv_src ldo_discharge_sensor

* OUTPUT RAMP
* The divider is not in this deck, so fb is driven with two thirds of the VOUT move.
VOUT vout 0 pwl(0 1.8 100n 1.8 104n 1.74 300n 1.74 304n 1.8 500n 1.8 508n 1.6 700n 1.6 704n 1.8)
VFB fb 0 pwl(0 1.2 100n 1.2 104n 1.16 300n 1.16 304n 1.2 500n 1.2 508n 1.0667 700n 1.0667 704n 1.2)

* AMPLIFIER TAIL AND PASS GATE AT REST
VBOOST boost 0 0.7
VGATE gate 0 2.2
VCH drv_ch 0 {vdd}
VSK drv_sk 0 0
XCOMP vin 0 gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias ldo_pass_comp

.include ../source_resistors.inc

.control
save v(vout) v(fb) v(drv_pd) v(xcomp.pd_src) v(xcomp.lv_src) v(xcomp.src_src) v(vin) v(pd_copy) v(lv_copy) v(src_copy)
tran 0.02n 800n 0 0.1n
let r_pd = v(pd_copy)[0]/1m
let r_src = v(src_copy)[0]/1m
let r_lv = v(lv_copy)[0]/1m
let ipd = v(xcomp.pd_src)/r_pd + v(xcomp.lv_src)/r_lv
let isrc = (v(vin) - v(xcomp.src_src))/r_src

* GATE CURRENT AFTER THE 20 MV CROSSING
meas tran t_cross when v(vout)=1.78 fall=1
let t_read = t_cross + 2n
meas tran ipd_2ns find ipd at=t_read
let ipd_2ns_ma = ipd_2ns*1e3
echo "ipd_2ns_ma = $&ipd_2ns_ma"

* CHARGE BY THE OUTPUT EXTREME
meas tran q_pd integ ipd from=100n to=104n
let q_pd_pc = q_pd*1e12
echo "q_pd_pc = $&q_pd_pc"

* DELAYS AND LIMITS
meas tran t_pd when ipd=5u rise=1
meas tran t_src when isrc=50u rise=1
let delay_pd_ns = (t_pd - t_cross)*1e9
let delay_src_ns = (t_src - t_cross)*1e9
echo "delay_pd_ns = $&delay_pd_ns"
echo "delay_src_ns = $&delay_src_ns"

* FULL-STEP DROOP
* the second fall has the load step's shape, 200 mV in 8 ns
meas tran t_cross_full when v(vout)=1.78 fall=2
meas tran t_pd_full when ipd=1e-4 rise=1 from=500n
let delay_pd_full_ns = (t_pd_full - t_cross_full)*1e9
echo "delay_pd_full_ns = $&delay_pd_full_ns"
meas tran ipd_peak_full max ipd from=500n to=700n
let ipd_peak_full_ma = ipd_peak_full*1e3
echo "ipd_peak_full_ma = $&ipd_peak_full_ma"
meas tran ipd_max max ipd from=100n to=300n
meas tran isrc_max max isrc from=100n to=300n
meas tran ipd_rest avg ipd from=50n to=100n
meas tran isrc_rest avg isrc from=50n to=100n
meas tran ipd_held avg ipd from=250n to=300n
.endc
.end
