* SOURCE RESISTOR REPLICAS
* Copies of MN_PD's, MN_LV's and MP_SRC's source resistors in ldo_pass_comp, each fed 1 mA,
* give their values at the corner, so the drops across the cell's own turn into currents.
XRPD_COPY pd_copy 0 sky130_fd_pr__res_generic_po w=4 l=4
IPD_COPY 0 pd_copy 1m
XRSRC_COPY src_copy 0 sky130_fd_pr__res_generic_po w=2 l=4
ISRC_COPY 0 src_copy 1m
XRLV_COPY lv_copy 0 sky130_fd_pr__res_generic_po w=0.5 l=9.2
ILV_COPY 0 lv_copy 1m
