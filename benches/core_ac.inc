.include cells.inc

* REGULATION LOOP FROM ITS LEAF CELLS
* Same nets as the macro, with the loop opened at fb by a Tian probe (VPROBE, IPROBE).
* The level shifters are latches whose operating point is not unique, so their
* outputs are held at VIN-level logic here: enabled, mid code 16.
VIN vin_src 0 {vdd} ac {ac_vin}
RVIN vin_src vin 0.2
VREF vref_src 0 1.2
RREF vref_src vref 10k
IBIAS vin ibias 2u
VENH en_h 0 {vdd}
VENB enb_h 0 0
VCH4 code_h4 0 {vdd}
VCB4 codeb_h4 0 0
VCH3 code_h3 0 0
VCB3 codeb_h3 0 {vdd}
VCH2 code_h2 0 0
VCB2 codeb_h2 0 {vdd}
VCH1 code_h1 0 0
VCB1 codeb_h1 0 {vdd}
VCH0 code_h0 0 0
VCB0 codeb_h0 0 {vdd}

XBIAS vin 0 ibias en_h enb_h nbias pbias ldo_bias
XAMP vin 0 vref fb gate nbias boost ldo_error_amp
XDIS vin 0 vref fb vout nbias pbias enb_h drv_pd boost drv_src ldo_discharge_sensor
XCHG vin 0 vref fb vout nbias pbias enb_h drv_sk boost drv_ch ldo_charge_sensor
XPASS vin gate vout en_h ldo_pass
XCOMP vin 0 gate vout drv_pd drv_ch drv_sk drv_src nbias pbias ldo_pass_comp
XDIV vout 0 fb_div code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_divider

* TIAN PROBE
VPROBE fb_div fb dc 0 ac {ac_v}
IPROBE 0 fb dc 0 ac {ac_i}

* LOAD
RWIRE vout vload sky130_fd_pr__res_generic_m4 w=10 l=106
XCL1 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL2 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL3 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL4 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL5 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL6 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL7 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL8 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL9 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
XCL10 vload 0 sky130_fd_pr__cap_mim_m3_1 w=99.6 l=99.6
ILOAD vload 0 {iload}
