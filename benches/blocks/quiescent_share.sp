quiescent_share: each cell's share of the input current at 0.1 mA
.param vref_shift=0
.include ../fixture.inc
.include ../mission.inc
VLOAD iload_set 0 100u

* MACRO WITH ONE SUPPLY BRANCH PER CELL
* The instance lists of circuits/ldo_top.spice, copied so that every cell takes VIN
* through its own 0 V source. IBIAS comes from VIN in the fixture, so it is read in
* the bias cell's share through VIBIAS. The divider draws from VOUT only, and VDIV
* reads its part of the pass current.
.subckt ldo_core vin vss vout en_h enb_h vref ibias fb_div fb code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0

* SUPPLY BRANCHES
VBIAS vin vin_bias 0
VIBIAS ibias ibias_bias 0
VAMP vin vin_amp 0
VDIS vin vin_dis 0
VCHG vin vin_chg 0
VPASS vin vin_pass 0
VCOMP vin vin_comp 0
VDIV vout vout_div 0

* BIAS
XBIAS vin_bias vss ibias_bias en_h enb_h nbias pbias ldo_bias

* REGULATION LOOP
XAMP vin_amp vss vref fb gate nbias boost ldo_error_amp
XDIS vin_dis vss vref fb vout_dis nbias pbias enb_h drv_pd drv_lv boost drv_src ldo_discharge_sensor
XCHG vin_chg vss vref fb vout_chg nbias pbias enb_h drv_sk boost drv_ch ldo_charge_sensor
XPASS vin_pass gate vout en_h ldo_pass
XCOMP vin_comp vss gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias ldo_pass_comp
XDIV vout_div vss fb_div code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_divider

* WIRE LOADS BETWEEN CELLS
XCW_FB fb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCW_GATE gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCW_BOOST boost vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCW_PD drv_pd vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCW_LV drv_lv vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCW_SK drv_sk vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCW_CH drv_ch vin sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCW_SRC drv_src vin sky130_fd_pr__cap_mim_m3_1 w=3 l=3
RW_DIS vout vout_dis sky130_fd_pr__res_generic_m3 w=1 l=40
XCW_DIS vout_dis vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
RW_CHG vout vout_chg sky130_fd_pr__res_generic_m3 w=1 l=40
XCW_CHG vout_chg vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends ldo_core

.subckt ldo_shifters vin vddl vss en code4 code3 code2 code1 code0 en_h enb_h code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0
VSHIFT vin vin_shift 0
XLSEN vin_shift vddl vss en en_h enb_h ldo_level_shifter
XLS4 vin_shift vddl vss code4 code_h4 codeb_h4 ldo_level_shifter
XLS3 vin_shift vddl vss code3 code_h3 codeb_h3 ldo_level_shifter
XLS2 vin_shift vddl vss code2 code_h2 codeb_h2 ldo_level_shifter
XLS1 vin_shift vddl vss code1 code_h1 codeb_h1 ldo_level_shifter
XLS0 vin_shift vddl vss code0 code_h0 codeb_h0 ldo_level_shifter
.ends ldo_shifters

.subckt ldo_top vin vss vout vddl en vref ibias clk vtarget code4 code3 code2 code1 code0 cmp
XSHIFT vin vddl vss en code4 code3 code2 code1 code0 en_h enb_h code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_shifters
XCORE vin vss vout en_h enb_h vref ibias fb fb code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_core
XCMP vddl vss clk vout vtarget cmp ldo_trim_comparator
.ends ldo_top

.control
save i(vins) i(v.xdut.xcore.vbias) i(v.xdut.xcore.vibias) i(v.xdut.xcore.vamp) i(v.xdut.xcore.vdis)
save i(v.xdut.xcore.vchg) i(v.xdut.xcore.vpass) i(v.xdut.xcore.vcomp) i(v.xdut.xcore.vdiv) i(v.xdut.xshift.vshift)
tran 20n 30u 0 50n

* BRANCH AVERAGES
meas tran iin avg i(vins) from=25u to=30u
meas tran ibias_cell avg i(v.xdut.xcore.vbias) from=25u to=30u
meas tran ibias_pin avg i(v.xdut.xcore.vibias) from=25u to=30u
meas tran iamp avg i(v.xdut.xcore.vamp) from=25u to=30u
meas tran idis avg i(v.xdut.xcore.vdis) from=25u to=30u
meas tran ichg avg i(v.xdut.xcore.vchg) from=25u to=30u
meas tran ipass avg i(v.xdut.xcore.vpass) from=25u to=30u
meas tran icomp avg i(v.xdut.xcore.vcomp) from=25u to=30u
meas tran idiv avg i(v.xdut.xcore.vdiv) from=25u to=30u
meas tran ishift avg i(v.xdut.xshift.vshift) from=25u to=30u

* SHARES IN UA
* The divider's share is drawn through the pass device, so it is part of pass_ua and
* is left out of the sum.
let bias_ua = (ibias_cell + ibias_pin)*1e6
let error_amp_ua = iamp*1e6
let discharge_sensor_ua = idis*1e6
let charge_sensor_ua = ichg*1e6
let pass_ua = (ipass - 100u)*1e6
let pass_comp_ua = icomp*1e6
let level_shifters_ua = ishift*1e6
let divider_ua = idiv*1e6
let sum_ua = bias_ua + error_amp_ua + discharge_sensor_ua + charge_sensor_ua + pass_ua + pass_comp_ua + level_shifters_ua
let iq_ua = (-iin - 100u)*1e6
let unaccounted_ua = iq_ua - sum_ua
echo "bias_ua = $&bias_ua"
echo "error_amp_ua = $&error_amp_ua"
echo "discharge_sensor_ua = $&discharge_sensor_ua"
echo "charge_sensor_ua = $&charge_sensor_ua"
echo "pass_ua = $&pass_ua"
echo "pass_comp_ua = $&pass_comp_ua"
echo "level_shifters_ua = $&level_shifters_ua"
echo "divider_ua = $&divider_ua"
echo "sum_ua = $&sum_ua"
echo "iq_ua = $&iq_ua"
echo "unaccounted_ua = $&unaccounted_ua"
.endc
.end
