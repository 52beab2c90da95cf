.subckt ldo_error_amp vin vss vref fb gate nbias boost

* INPUT PAIR
* fb sits on the diode side, so a high fb raises the gate and cuts the pass
* native devices: a 5 V pair at 1.2 V left the tail 50 mV at ss_cold
* long devices for matching; W=16 puts gm1 near 77 uS at 4 uA and the loop near 0.8 MHz
XM1 mirror fb boost vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 gate vref boost vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LOAD MIRROR
* W/L of 2 holds 20 uA of boosted tail within 0.3 V of VIN; 32 um2 each keeps
* its offset referred to fb near 0.6 mV
XM3 mirror mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 gate mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL
* three bias units for 6 uA; the sensors add their boost current on the same node
XM5 boost nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 boost nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 boost nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ldo_error_amp
