* step: the full 0.1-10 mA step and back, 5 ns edges
.param vref_shift=0
.include fixture.inc
.include mission.inc
.include ../circuits/ldo_top.spice

* LOAD PROGRAMME
* on at 8 us, off at 10 us
VLOAD iload_set 0 pwl(0 100u 8u 100u 8.005u 10m 10u 10m 10.005u 100u)

* TIME GRID
.include grid.inc
XGRID1 grid1 edge_grid start=8u
XGRID2 grid2 edge_grid start=10u

.include source_resistors.inc

.control
save v(vload) v(xdut.xcore.xcomp.pd_src) v(pd_copy)
tran 1n 12u 7u 10n

meas tran v_start avg v(vload) from=7.5u to=8u
meas tran v_low min v(vload) from=8u to=10u
meas tran v_high max v(vload) from=10u to=12u
meas tran v_off avg v(vload) from=11.8u to=12u
let undershoot_mv = (v_start - v_low)*1000
let overshoot_mv = (v_high - v_off)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

* GATE PULL-DOWN ON THE LOAD-ON EDGE
* MN_PD alone, the slope path; MN_LV has its own source resistor
let ipd = v(xdut.xcore.xcomp.pd_src)/(v(pd_copy)/1m)
meas tran ipd_peak max ipd from=8u to=8.1u
let pd_peak_ma = ipd_peak*1e3
echo "pd_peak_ma = $&pd_peak_ma"
let v_cross = v_start - 0.02
meas tran t_cross when v(vload)=v_cross fall=1 from=8u
meas tran t_pd when ipd=1e-4 rise=1 from=8u
let pd_delay_ns = (t_pd - t_cross)*1e9
echo "pd_delay_ns = $&pd_delay_ns"
.endc
.end
