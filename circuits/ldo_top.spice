.subckt ldo_core vin vss vout en_h enb_h vref ibias fb_div fb code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0

* BIAS
XBIAS vin vss ibias en_h enb_h nbias pbias ldo_bias

* REGULATION LOOP
* fb_div and fb are one net in the macro; loop_ac opens the loop between them
XAMP vin vss vref fb gate nbias boost ldo_error_amp
XDIS vin vss vref fb vout_dis nbias pbias enb_h drv_pd drv_lv boost drv_src ldo_discharge_sensor
XCHG vin vss vref fb vout_chg nbias pbias enb_h drv_sk boost drv_ch ldo_charge_sensor
XPASS vin gate vout en_h ldo_pass
XCOMP vin vss gate vout drv_pd drv_lv drv_ch drv_sk drv_src nbias pbias ldo_pass_comp
XDIV vout vss fb_div code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_divider

* WIRE LOADS BETWEEN CELLS
* No drawn cell holds this routing, so its estimate stays here.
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
XLSEN vin vddl vss en en_h enb_h ldo_level_shifter
XLS4 vin vddl vss code4 code_h4 codeb_h4 ldo_level_shifter
XLS3 vin vddl vss code3 code_h3 codeb_h3 ldo_level_shifter
XLS2 vin vddl vss code2 code_h2 codeb_h2 ldo_level_shifter
XLS1 vin vddl vss code1 code_h1 codeb_h1 ldo_level_shifter
XLS0 vin vddl vss code0 code_h0 codeb_h0 ldo_level_shifter
.ends ldo_shifters

.subckt ldo_top vin vss vout vddl en vref ibias clk vtarget code4 code3 code2 code1 code0 cmp
XSHIFT vin vddl vss en code4 code3 code2 code1 code0 en_h enb_h code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_shifters
XCORE vin vss vout en_h enb_h vref ibias fb fb code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_core
XCMP vddl vss clk vout vtarget cmp ldo_trim_comparator
.ends ldo_top
