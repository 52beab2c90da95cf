* load_step: full 0.1-10 mA steps, partial steps and steps across the dead zone, 2 us apart
.param vref_shift=0
.include fixture.inc
.include mission.inc
.include ../circuits/ldo_top.spice

* LOAD PROGRAMME
* 5 ns edges every 2 us from 20 us: 0.1-10-0.1, 0.1-1-0.1, 1-10-1 mA, then
* 1.5 mA steps that just cross the dead zone from 0.1, 1 and 10 mA
VLOAD iload_set 0 pwl(0 100u 20u 100u 20.005u 10m 22u 10m 22.005u 100u
+ 24u 100u 24.005u 1m 26u 1m 26.005u 100u
+ 28u 100u 28.005u 1m 30u 1m 30.005u 10m 32u 10m 32.005u 1m
+ 34u 1m 34.005u 100u 36u 100u 36.005u 1.6m 38u 1.6m 38.005u 100u
+ 40u 100u 40.005u 1m 42u 1m 42.005u 2.5m 44u 2.5m 44.005u 1m
+ 46u 1m 46.005u 10m 48u 10m 48.005u 8.5m 50u 8.5m 50.005u 10m 52u 10m)

* TIME GRID
* one at each of the sixteen edges
.include grid.inc
XGRID1 grid1 edge_grid start=20u
XGRID2 grid2 edge_grid start=22u
XGRID3 grid3 edge_grid start=24u
XGRID4 grid4 edge_grid start=26u
XGRID5 grid5 edge_grid start=28u
XGRID6 grid6 edge_grid start=30u
XGRID7 grid7 edge_grid start=32u
XGRID8 grid8 edge_grid start=34u
XGRID9 grid9 edge_grid start=36u
XGRID10 grid10 edge_grid start=38u
XGRID11 grid11 edge_grid start=40u
XGRID12 grid12 edge_grid start=42u
XGRID13 grid13 edge_grid start=44u
XGRID14 grid14 edge_grid start=46u
XGRID15 grid15 edge_grid start=48u
XGRID16 grid16 edge_grid start=50u

.control
save v(vload) v(iload_set) v(xdut.xcore.drv_pd) v(xdut.xcore.drv_sk)
tran 1n 52u 19u 5n

* FULL STEPS
meas tran v_start avg v(vload) from=19.5u to=20u
meas tran v_low min v(vload) from=20u to=22u
meas tran v_on avg v(vload) from=21.8u to=22u
meas tran v_high max v(vload) from=22u to=24u
meas tran v_off avg v(vload) from=23.8u to=24u
let undershoot_mv = (v_start - v_low)*1000
let overshoot_mv = (v_high - v_off)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

* RECOVERY TO 2 PERCENT
* error band of 36 mV around the value settled 2 us after the edge
let err_on = abs(v(vload) - v_on)
let err_off = abs(v(vload) - v_off)
meas tran t_on when err_on=0.036 cross=last from=20u to=22u
meas tran t_off when err_off=0.036 cross=last from=22u to=24u
let recovery_on_ns = (t_on - 20u)*1e9
let recovery_off_ns = (t_off - 22u)*1e9
echo "recovery_on_ns = $&recovery_on_ns"
echo "recovery_off_ns = $&recovery_off_ns"

* PEAK AFTER LOAD-OFF
meas tran peak_off_v max v(vload) from=22u to=24u

* DRIVE LINES FOR THE FIRING COUNT
set wr_singlescale
set wr_vecnames
wrdata drives.txt v(iload_set) v(xdut.xcore.drv_pd) v(xdut.xcore.drv_sk)
.endc
.end
