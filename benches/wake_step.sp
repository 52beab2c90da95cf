* wake_step: the full 0.1-10 mA step 2 us after EN, after a 0.1 mA wake from 0 V and from a charged output
.param vref_shift=0
.include fixture.inc
.include ../circuits/ldo_top.spice

* SEQUENCE
* supplies up in 1 us with EN low, EN at 2 us (VOUT at 0 V), EN low for 200 ns at 12 us,
* so the second wake starts from a charged output
VINS vin_src 0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vddl})
VEN en_src 0 pwl(0 0 2u 0 2.001u {vddl} 12u {vddl} 12.001u 0 12.2u 0 12.201u {vddl})
VCLK clk_src 0 0
RC4 code4_src vddl 1k
VC3 code3_src 0 0
VC2 code2_src 0 0
VC1 code1_src 0 0
VC0 code0_src 0 0

* OUTPUT DISCHARGE
* The pass conducts briefly during the supply ramp, so a switch at the load empties the
* output until EN and the first wake starts from 0 V.
XSW_DIS vload dis 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
VDIS dis 0 pwl(0 0 1u {vddl} 1.99u {vddl} 2u 0)

* IBIAS AHEAD OF EN
* The fixture switches IBIAS with EN. This source carries it from the supply ramp until EN
* rises, so the bias has settled before the wake, as the datasheet asks.
BIBIAS_LEAD vin ibias I = 2u*min(max(v(vin_src)/{vdd}, 0), 1)*(1 - min(max((v(en_src)-0.3*{vddl})/(0.4*{vddl}), 0), 1))

* LOAD PROGRAMME
* 0.1 mA through each wake, on 2 us after each EN and off 2 us later
VLOAD iload_set 0 pwl(0 100u 4u 100u 4.005u 10m 6u 10m 6.005u 100u
+ 14.2u 100u 14.205u 10m 16.2u 10m 16.205u 100u)

* TIME GRID
.include grid.inc
XGRID1 grid1 edge_grid start=4u
XGRID2 grid2 edge_grid start=14.2u

.control
save v(vload)
tran 1n 17u 0 10n

* LOAD-ON STEP AFTER EACH WAKE
meas tran v_start1 avg v(vload) from=3.9u to=4u
meas tran v_low1 min v(vload) from=4u to=6u
meas tran v_start2 avg v(vload) from=14.1u to=14.2u
meas tran v_low2 min v(vload) from=14.2u to=16.2u
let undershoot_mv = (v_start1 - v_low1)*1000
echo "undershoot_mv = $&undershoot_mv"
let undershoot_mv = (v_start2 - v_low2)*1000
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
