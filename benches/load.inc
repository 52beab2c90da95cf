* LOAD
* 0.5 ohm of metal 4 to the load, 200 pF of MIM there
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
