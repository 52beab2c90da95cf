.subckt ldo_level_shifter vin vddl vss in out outb

* INPUT INVERTER (VDDL)
XMP_INV inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 V pfet at 1.62 V, sized up for ss_cold
XMN_INV inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSS-COUPLED LATCH
XMN_SET qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wins against the pfet with only VDDL on its gate
XMN_RESET q inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_Q q qb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, so a 1.62 V input still flips the latch
XMP_QB qb q vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VDDL-ABSENT DETECTOR
* The load gate sits on vddl rather than vss, which cuts the static current while VDDL is up
* and turns the load fully on once VDDL has gone.
XMP_DET1 det_mid vddl vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ two longest bins in series, about 60 nA at tt
XMP_DET2 det vddl det_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_DET det vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_FORCE q det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds q low, so out rests low while in is low (with in high, qb is low too and both outputs go high)

* OUTPUT BUFFERS
XMP_OUT out qb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.5 pF of enable gates in a few ns
XMN_OUT out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_OUTB outb q vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_OUTB outb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD ESTIMATE
XC_INB inb vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ about 4 fF
XC_Q q vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XC_QB qb vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XC_DET det vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

.ends ldo_level_shifter
