* tian_two_pole: a two-pole loop with a known phase margin, opened at fb
.param ac_v=1 ac_i=0

* FORWARD PATH
* inverting transconductor into 1 Mohm and 159 pF, buffer, second pole
GAMP n1 0 fb 0 1m
R1 n1 0 1meg
C1 n1 0 159p
E2 n2 0 n1 0 1
R2 n2 n3 1k
C2 n3 0 159p

* DIVIDER AND INPUT LOAD
* finite impedances on both sides of the probe, so both injections matter
RT n3 fb_div 10k
RB fb_div 0 20k
RIN fb 0 100k

VPROBE fb_div fb dc 0 ac {ac_v}
IPROBE 0 fb dc 0 ac {ac_i}
.include ../../benches/tian.inc
.end
