* dc: output at mid code, 0.1, 1 and 10 mA
.param vref_shift=0
.include fixture.inc
.include mission.inc
.include ../circuits/ldo_top.spice
VLOAD iload_set 0 pwl(0 100u 20u 100u 21u 1m 30u 1m 31u 10m)

.control
save v(vload) v(ibias) v(xdut.fb) v(xdut.xcore.gate) i(vins) i(rvin)
tran 20n 40u
meas tran vout_v avg v(vload) from=19u to=20u
meas tran vout_v avg v(vload) from=29u to=30u
meas tran vout_v avg v(vload) from=39u to=40u

* IBIAS PIN
* the compliance that the system's bias source must give
meas tran ibias_pin_v avg v(ibias) from=19u to=20u
meas tran ibias_pin_v avg v(ibias) from=39u to=40u
.endc
.end
