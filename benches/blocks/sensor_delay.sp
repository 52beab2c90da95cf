* sensor_delay: discharge sensor from dead-zone crossing to 0.5 mA of MP_SRC and 0.1 mA of MN_PD
VIN vin 0 {vdd}
VREF vref 0 1.2
VFB fb 0 pwl(0 1.2 100n 1.2 110n 1.1 300n 1.1 310n 1.2)
VEN en_h 0 {vdd}
IB vin ibias 2u
VENB enb_h 0 0
XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XDIS vin 0 vref fb vout nbias pbias enb_h drv_pd boost drv_src ldo_discharge_sensor
* amplifier tail and output held at their resting levels
VBOOST boost 0 0.7
VGATE gate 0 2.2
VOUT vout 0 1.8
VCH drv_ch 0 {vdd}
VSK drv_sk 0 0
XCOMP vin 0 gate vout drv_pd drv_ch drv_sk drv_src nbias pbias ldo_pass_comp
.control
save v(fb) v(drv_pd) i(vgate) i(vout)
tran 0.05n 400n 0 0.5n
let ipd = -i(vgate)
let isrc = i(vout)
meas tran t_cross when v(fb)=1.18 fall=1
meas tran t_src when isrc=0.5m rise=1
meas tran t_pd when ipd=0.1m rise=1
let delay_src_ns = (t_src - t_cross)*1e9
let delay_pd_ns = (t_pd - t_cross)*1e9
echo "delay_src_ns = $&delay_src_ns"
echo "delay_pd_ns = $&delay_pd_ns"
meas tran ipd_max max ipd from=100n to=300n
meas tran isrc_max max isrc from=100n to=300n
meas tran ipd_rest avg ipd from=50n to=100n
meas tran t_off when isrc=0.1m fall=1
meas tran t_back when v(fb)=1.18 rise=1
let off_ns = (t_off - t_back)*1e9
echo "off_ns = $&off_ns"
.endc
.end
