* step: the full 0.1-10 mA step and back, 5 ns edges
.param vref_shift=0
.include fixture.inc
.include mission.inc
.include ../circuits/ldo_top.spice

* LOAD PROGRAMME
* on at 8 us, off at 10 us; at 0.1 mA the output takes about 5 us after EN to settle
VLOAD iload_set 0 pwl(0 100u 8u 100u 8.005u 10m 10u 10m 10.005u 100u)

* TIME GRID
* breakpoints every 0.125 ns for 60 ns from each edge, so the 5 ns edges and the
* extremes are resolved while the rest of the run takes long steps
VGRID1 grid1 0 pulse(0 1 8u 0.1n 0.1n 0.025n 0.25n 240)
VGRID2 grid2 0 pulse(0 1 10u 0.1n 0.1n 0.025n 0.25n 240)
RGRID1 grid1 0 1k
RGRID2 grid2 0 1k

.control
save v(vload)
tran 1n 12u 7u 10n

meas tran v_start avg v(vload) from=7.5u to=8u
meas tran v_low min v(vload) from=8u to=10u
meas tran v_high max v(vload) from=10u to=12u
meas tran v_off avg v(vload) from=11.8u to=12u
let undershoot_mv = (v_start - v_low)*1000
let overshoot_mv = (v_high - v_off)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
