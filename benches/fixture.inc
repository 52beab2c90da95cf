.include cells.inc

* SUPPLIES AND REFERENCE
* VIN through 0.2 ohm, VREF through 10 kohm, VTARGET through 50 ohm and 10 pF
RVIN vin_src vin 0.2
VREF vref_src 0 {1.2*(1+vref_shift)}
RREF vref_src vref 10k
VTGT vtarget_src 0 1.8
RTGT vtarget_src vtarget 50
XCTGT vtarget 0 sky130_fd_pr__cap_mim_m3_1 w=70.3 l=70.3

* BIAS CURRENT AND LOAD, SWITCHED WITH EN
* iload_set carries the load current in volts. Like the logic it stands for, the
* load draws nothing below 0.3 V, so a wake from 0 V does not pull VOUT below ground.
BIBIAS vin ibias I = 2u*min(max((v(en_src)-0.3*{vddl})/(0.4*{vddl}), 0), 1)
BLOAD vload 0 I = v(iload_set)*min(max((v(en_src)-0.3*{vddl})/(0.4*{vddl}), 0), 1)*min(max(v(vload)/0.3, 0), 1)

* LOGIC INPUTS THROUGH KIT BUFFERS
XBEN en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
XBCLK clk_src 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
XBC4 code4_src 0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
XBC3 code3_src 0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
XBC2 code2_src 0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
XBC1 code1_src 0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
XBC0 code0_src 0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2
XBCMP cmp 0 0 vddl vddl cmp_out sky130_fd_sc_hd__buf_2

* MACRO
XDUT vin 0 vout vddl en vref ibias clk vtarget code4 code3 code2 code1 code0 cmp ldo_top

.include load.inc
