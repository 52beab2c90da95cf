* wake: enable from VOUT at 0 V and from a charged output, 1 mA load unless iload is set
.param vref_shift=0
.param iload=1m
.include fixture.inc
.include ../circuits/ldo_top.spice

* SEQUENCE
* supplies up in 1 us with EN low, EN at 2 us (VOUT at 0 V), EN low for 200 ns at 12 us
VINS vin_src 0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vddl})
VEN en_src 0 pwl(0 0 2u 0 2.001u {vddl} 12u {vddl} 12.001u 0 12.2u 0 12.201u {vddl})
VCLK clk_src 0 0
RC4 code4_src vddl 1k
VC3 code3_src 0 0
VC2 code2_src 0 0
VC1 code1_src 0 0
VC0 code0_src 0 0
VLOAD iload_set 0 {iload}

.control
save v(vload) v(en)
tran 2n 20u 0 10n
meas tran v_final1 avg v(vload) from=11u to=12u
meas tran v_final2 avg v(vload) from=19u to=20u
meas tran t_en1 when v(en)=0.9 rise=1
meas tran t_en2 when v(en)=0.9 rise=2
let err1 = abs(v(vload) - v_final1)
let err2 = abs(v(vload) - v_final2)
meas tran t_set1 when err1=0.036 cross=last from=2u to=12u
meas tran t_set2 when err2=0.036 cross=last from=12.2u to=20u
let wake_time_us = (t_set1 - t_en1)*1e6
echo "wake_time_us = $&wake_time_us"
let wake_time_us = (t_set2 - t_en2)*1e6
echo "wake_time_us = $&wake_time_us"
meas tran peak_vout_v max v(vload) from=2u to=20u
meas tran min_vout_v min v(vload) from=0 to=20u
.endc
.end
