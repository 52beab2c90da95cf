* rest: output devices, output ripple and supply current at rest, 0.1 mA
.param vref_shift=0
.include fixture.inc
.include mission.inc
.include ../circuits/ldo_top.spice
VLOAD iload_set 0 100u

.include source_resistors.inc

.control
save v(vload) i(vins) v(vin) v(pd_copy) v(src_copy) v(xdut.xcore.drv_pd) v(xdut.xcore.drv_sk)
+ v(xdut.xcore.xcomp.pd_src) v(xdut.xcore.xcomp.src_src)
tran 10n 12u 0 20n

* OUTPUT DEVICES
let ipd = v(xdut.xcore.xcomp.pd_src)/(v(pd_copy)/1m)
let isrc = (v(vin) - v(xdut.xcore.xcomp.src_src))/(v(src_copy)/1m)
meas tran ipd_avg avg ipd from=8u to=12u
meas tran isrc_avg avg isrc from=8u to=12u
let pd_rest_ua = ipd_avg*1e6
let src_rest_ua = isrc_avg*1e6
echo "pd_rest_ua = $&pd_rest_ua"
echo "src_rest_ua = $&src_rest_ua"

* DRIVE LINES
* drv_sk well above its level in a good sample means the charge sensor half-fires at rest
meas tran drv_pd_v avg v(xdut.xcore.drv_pd) from=8u to=12u
meas tran drv_sk_v avg v(xdut.xcore.drv_sk) from=8u to=12u

* RIPPLE AND SUPPLY CURRENT
meas tran vout_max max v(vload) from=8u to=12u
meas tran vout_min min v(vload) from=8u to=12u
let ripple_mv = (vout_max - vout_min)*1000
echo "ripple_mv = $&ripple_mv"
meas tran iin avg i(vins) from=8u to=12u
let iq_ua = (-iin - 100u)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
