* step: a load programme for the parser
.param vref_shift=0
.include fixture.inc
VLOAD iload_set 0 pwl(0 100u 8u 100u 8.005u 10m 10u 10m 10.005u 100u)
.control
tran 1n 12u
.endc
.end
