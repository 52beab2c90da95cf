* powerdown: input current with EN low, with and without VDDL, and VDDL loss
.param vref_shift=0
.include fixture.inc
.include ../circuits/ldo_top.spice

* SEQUENCE
* VIN ramps to vdd in 10 us with VDDL absent, VDDL up at 20 us, EN high at 22 us,
* VDDL lost at 40 us with EN falling with it (EN high without VDDL is not a supported state), VDDL back at 80 us with EN low
VINS vin_src 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 20u 0 21u {vddl} 40u {vddl} 41u 0 80u 0 81u {vddl})
VEN en_src 0 pwl(0 0 22u 0 22.001u {vddl} 40u {vddl} 41u 0)
VCLK clk_src 0 0
VC4 code4_src 0 0
VC3 code3_src 0 0
VC2 code2_src 0 0
VC1 code1_src 0 0
VC0 code0_src 0 0
VLOAD iload_set 0 100u

.control
save i(vins) v(vload) v(xdut.xcore.gate) v(vin)
tran 20n 110u 0 100n
meas tran vout_no_vddl_v max v(vload) from=0 to=20u
meas tran vout_on_v avg v(vload) from=35u to=40u
let gate_drive = v(vin) - v(xdut.xcore.gate)
meas tran gate_drive_no_vddl_v max gate_drive from=60u to=80u
meas tran iin_no_vddl avg i(vins) from=70u to=80u
meas tran iin_off avg i(vins) from=100u to=110u
let ipd_na = -iin_no_vddl*1e9
echo "ipd_na = $&ipd_na"
let ipd_na = -iin_off*1e9
echo "ipd_na = $&ipd_na"
meas tran min_vout_v min v(vload) from=0 to=110u
.endc
.end
