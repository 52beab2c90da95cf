.include cells.inc
.include ../circuits/ldo_top.spice

* SUPPLIES, REFERENCE AND BIAS
VIN vin_src 0 {vdd} ac {ac_vin}
RVIN vin_src vin 0.2
VDDL vddl 0 {vddl}
VREF vref_src 0 1.2
RREF vref_src vref 10k
IBIAS vin ibias 2u

* LOGIC INPUTS THROUGH KIT BUFFERS
* enabled, mid code 16
XBEN vddl 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
XBC4 vddl 0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
XBC3 0 0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
XBC2 0 0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
XBC1 0 0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
XBC0 0 0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2

* LEVEL SHIFTERS
* The operating point search is started in the state that the inputs select,
* because the cross-coupled latches can settle in the other one.
XSHIFT vin vddl 0 en code4 code3 code2 code1 code0 en_h enb_h code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_shifters
.nodeset v(en_h)={vdd} v(enb_h)=0 v(code_h4)={vdd} v(codeb_h4)=0
.nodeset v(code_h3)=0 v(codeb_h3)={vdd} v(code_h2)=0 v(codeb_h2)={vdd}
.nodeset v(code_h1)=0 v(codeb_h1)={vdd} v(code_h0)=0 v(codeb_h0)={vdd}

* REGULATION LOOP, OPENED AT FB BY A TIAN PROBE
XCORE vin 0 vout en_h enb_h vref ibias fb_div fb code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_core
VPROBE fb_div fb dc 0 ac {ac_v}
IPROBE 0 fb dc 0 ac {ac_i}

.include load.inc
ILOAD vload 0 {iload}
