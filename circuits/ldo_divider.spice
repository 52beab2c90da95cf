.subckt ldo_divider vout vss fb code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0

* UPPER STRING
* 1.05 Mohm in all, 1.7 uA from VOUT at tt. The long segments are 0.35 um wide to keep the string's
* poly-to-substrate capacitance near 40 fF. At 1.41 um the string would carry 0.7 pF, which sags fb
* after every VOUT step and made a code step overshoot by 0.6 mV at ss_hot (0.1 mV in 2.9 us, not 2.0 us).
* Upper and lower segments share the width and nearly the length, so their ratio holds over the resistor
* corners. The model gives the contact heads no temperature coefficient, which moves code 31 by under 1 mV
* from -40 to 85 C.
XR_TOP0 vout top1 vss sky130_fd_pr__res_high_po_0p35 l=38.28  $ 39.1 kohm each, eight in series
XR_TOP1 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=38.28
XR_TOP2 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=38.28
XR_TOP3 top3 top4 vss sky130_fd_pr__res_high_po_0p35 l=38.28
XR_TOP4 top4 top5 vss sky130_fd_pr__res_high_po_0p35 l=38.28
XR_TOP5 top5 top6 vss sky130_fd_pr__res_high_po_0p35 l=38.28
XR_TOP6 top6 top7 vss sky130_fd_pr__res_high_po_0p35 l=38.28
XR_TOP7 top7 tap0 vss sky130_fd_pr__res_high_po_0p35 l=38.28

* TAP STRING
* The taps stay 1.41 um wide, so the contact heads are a tenth of each tap (a third at 0.35 um).
XR_TAP0 tap0 tap1 vss sky130_fd_pr__res_high_po_1p41 l=8.6  $ 2.26 kohm, one LSB of fb
XR_TAP1 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP2 tap2 tap3 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP3 tap3 tap4 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP4 tap4 tap5 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP5 tap5 tap6 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP6 tap6 tap7 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP7 tap7 tap8 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP8 tap8 tap9 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP9 tap9 tap10 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP10 tap10 tap11 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP11 tap11 tap12 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP12 tap12 tap13 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP13 tap13 tap14 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP14 tap14 tap15 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP15 tap15 tap16 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP16 tap16 tap17 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP17 tap17 tap18 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP18 tap18 tap19 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP19 tap19 tap20 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP20 tap20 tap21 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP21 tap21 tap22 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP22 tap22 tap23 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP23 tap23 tap24 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP24 tap24 tap25 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP25 tap25 tap26 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP26 tap26 tap27 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP27 tap27 tap28 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP28 tap28 tap29 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP29 tap29 tap30 vss sky130_fd_pr__res_high_po_1p41 l=8.6
XR_TAP30 tap30 tap31 vss sky130_fd_pr__res_high_po_1p41 l=8.6

* LOWER STRING
XR_BOTTOM0 tap31 bottom1 vss sky130_fd_pr__res_high_po_0p35 l=40.81  $ 41.6 kohm each, sixteen in series
XR_BOTTOM1 bottom1 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM2 bottom2 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM3 bottom3 bottom4 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM4 bottom4 bottom5 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM5 bottom5 bottom6 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM6 bottom6 bottom7 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM7 bottom7 bottom8 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM8 bottom8 bottom9 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM9 bottom9 bottom10 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM10 bottom10 bottom11 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM11 bottom11 bottom12 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM12 bottom12 bottom13 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM13 bottom13 bottom14 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM14 bottom14 bottom15 vss sky130_fd_pr__res_high_po_0p35 l=40.81
XR_BOTTOM15 bottom15 vss vss sky130_fd_pr__res_high_po_0p35 l=40.81

* TAP SELECT TREE
* Each level is a bank of 5 V transmission gates steered by one code bit, LSB first. fb drives gates only,
* so the tree carries no DC current. The PMOS wells sit on vout, the highest voltage the cell sees.
* level 0, code bit 0
XMN_S0_0_0 tap0 codeb_h0 sel0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on-resistance is harmless, no DC through the tree
XMP_S0_0_0 tap0 code_h0 sel0_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_0_1 tap1 code_h0 sel0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_0_1 tap1 codeb_h0 sel0_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_1_0 tap2 codeb_h0 sel0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_1_0 tap2 code_h0 sel0_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_1_1 tap3 code_h0 sel0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_1_1 tap3 codeb_h0 sel0_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_2_0 tap4 codeb_h0 sel0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_2_0 tap4 code_h0 sel0_2 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_2_1 tap5 code_h0 sel0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_2_1 tap5 codeb_h0 sel0_2 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_3_0 tap6 codeb_h0 sel0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_3_0 tap6 code_h0 sel0_3 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_3_1 tap7 code_h0 sel0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_3_1 tap7 codeb_h0 sel0_3 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_4_0 tap8 codeb_h0 sel0_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_4_0 tap8 code_h0 sel0_4 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_4_1 tap9 code_h0 sel0_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_4_1 tap9 codeb_h0 sel0_4 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_5_0 tap10 codeb_h0 sel0_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_5_0 tap10 code_h0 sel0_5 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_5_1 tap11 code_h0 sel0_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_5_1 tap11 codeb_h0 sel0_5 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_6_0 tap12 codeb_h0 sel0_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_6_0 tap12 code_h0 sel0_6 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_6_1 tap13 code_h0 sel0_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_6_1 tap13 codeb_h0 sel0_6 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_7_0 tap14 codeb_h0 sel0_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_7_0 tap14 code_h0 sel0_7 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_7_1 tap15 code_h0 sel0_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_7_1 tap15 codeb_h0 sel0_7 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_8_0 tap16 codeb_h0 sel0_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_8_0 tap16 code_h0 sel0_8 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_8_1 tap17 code_h0 sel0_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_8_1 tap17 codeb_h0 sel0_8 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_9_0 tap18 codeb_h0 sel0_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_9_0 tap18 code_h0 sel0_9 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_9_1 tap19 code_h0 sel0_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_9_1 tap19 codeb_h0 sel0_9 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_10_0 tap20 codeb_h0 sel0_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_10_0 tap20 code_h0 sel0_10 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_10_1 tap21 code_h0 sel0_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_10_1 tap21 codeb_h0 sel0_10 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_11_0 tap22 codeb_h0 sel0_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_11_0 tap22 code_h0 sel0_11 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_11_1 tap23 code_h0 sel0_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_11_1 tap23 codeb_h0 sel0_11 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_12_0 tap24 codeb_h0 sel0_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_12_0 tap24 code_h0 sel0_12 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_12_1 tap25 code_h0 sel0_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_12_1 tap25 codeb_h0 sel0_12 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_13_0 tap26 codeb_h0 sel0_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_13_0 tap26 code_h0 sel0_13 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_13_1 tap27 code_h0 sel0_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_13_1 tap27 codeb_h0 sel0_13 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_14_0 tap28 codeb_h0 sel0_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_14_0 tap28 code_h0 sel0_14 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_14_1 tap29 code_h0 sel0_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_14_1 tap29 codeb_h0 sel0_14 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_15_0 tap30 codeb_h0 sel0_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_15_0 tap30 code_h0 sel0_15 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S0_15_1 tap31 code_h0 sel0_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S0_15_1 tap31 codeb_h0 sel0_15 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 1, code bit 1
XMN_S1_0_0 sel0_0 codeb_h1 sel1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_0_0 sel0_0 code_h1 sel1_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_0_1 sel0_1 code_h1 sel1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_0_1 sel0_1 codeb_h1 sel1_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_1_0 sel0_2 codeb_h1 sel1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_1_0 sel0_2 code_h1 sel1_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_1_1 sel0_3 code_h1 sel1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_1_1 sel0_3 codeb_h1 sel1_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_2_0 sel0_4 codeb_h1 sel1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_2_0 sel0_4 code_h1 sel1_2 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_2_1 sel0_5 code_h1 sel1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_2_1 sel0_5 codeb_h1 sel1_2 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_3_0 sel0_6 codeb_h1 sel1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_3_0 sel0_6 code_h1 sel1_3 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_3_1 sel0_7 code_h1 sel1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_3_1 sel0_7 codeb_h1 sel1_3 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_4_0 sel0_8 codeb_h1 sel1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_4_0 sel0_8 code_h1 sel1_4 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_4_1 sel0_9 code_h1 sel1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_4_1 sel0_9 codeb_h1 sel1_4 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_5_0 sel0_10 codeb_h1 sel1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_5_0 sel0_10 code_h1 sel1_5 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_5_1 sel0_11 code_h1 sel1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_5_1 sel0_11 codeb_h1 sel1_5 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_6_0 sel0_12 codeb_h1 sel1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_6_0 sel0_12 code_h1 sel1_6 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_6_1 sel0_13 code_h1 sel1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_6_1 sel0_13 codeb_h1 sel1_6 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_7_0 sel0_14 codeb_h1 sel1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_7_0 sel0_14 code_h1 sel1_7 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S1_7_1 sel0_15 code_h1 sel1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S1_7_1 sel0_15 codeb_h1 sel1_7 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 2, code bit 2
XMN_S2_0_0 sel1_0 codeb_h2 sel2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_0_0 sel1_0 code_h2 sel2_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S2_0_1 sel1_1 code_h2 sel2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_0_1 sel1_1 codeb_h2 sel2_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S2_1_0 sel1_2 codeb_h2 sel2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_1_0 sel1_2 code_h2 sel2_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S2_1_1 sel1_3 code_h2 sel2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_1_1 sel1_3 codeb_h2 sel2_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S2_2_0 sel1_4 codeb_h2 sel2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_2_0 sel1_4 code_h2 sel2_2 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S2_2_1 sel1_5 code_h2 sel2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_2_1 sel1_5 codeb_h2 sel2_2 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S2_3_0 sel1_6 codeb_h2 sel2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_3_0 sel1_6 code_h2 sel2_3 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S2_3_1 sel1_7 code_h2 sel2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S2_3_1 sel1_7 codeb_h2 sel2_3 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 3, code bit 3
XMN_S3_0_0 sel2_0 codeb_h3 sel3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S3_0_0 sel2_0 code_h3 sel3_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S3_0_1 sel2_1 code_h3 sel3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S3_0_1 sel2_1 codeb_h3 sel3_0 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S3_1_0 sel2_2 codeb_h3 sel3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S3_1_0 sel2_2 code_h3 sel3_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S3_1_1 sel2_3 code_h3 sel3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S3_1_1 sel2_3 codeb_h3 sel3_1 vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 4, code bit 4
XMN_S4_0_0 sel3_0 codeb_h4 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S4_0_0 sel3_0 code_h4 fb vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_S4_0_1 sel3_1 code_h4 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_S4_0_1 sel3_1 codeb_h4 fb vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SPEED-UP CAPACITORS
* Ratio set for code 16 against the load that the regulator puts on fb, about 0.19 pF of gates, tree and
* wire as read from fb's first 4 ns in a load step. There the input pairs' common sources move with fb,
* while divider_step holds its gates' sources fixed, so the bench counts more load and reads about 7% low
* at code 16.
* After a code step VOUT settles with the tap's source resistance (about 230 kohm) times XC_TOP over the tap
* ratio, about 250 ns at ss_hot, so XC_TOP is kept small. With 1.0 and 0.3 pF a code step took 3.4 us to
* settle to 0.1 mV at ss_hot.
XC_TOP vout fb sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1  $ 0.60 pF
XC_BOTTOM fb vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 0.10 pF

* WIRE LOAD ESTIMATE
* Tree and tap nets carry about 2 fF each. They are not modelled because fb is held by the MIM pair.

.ends ldo_divider
