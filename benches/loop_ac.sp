* loop_ac: loop gain at fb by Tian's method, 0.1, 1 and 10 mA
.param iload=1m
.param ac_v=1 ac_i=0 ac_vin=0
.include core_ac.inc

.control
op
let en_h_v = v(en_h)
let code_h4_v = v(code_h4)
echo "en_h_v = $&en_h_v"
echo "code_h4_v = $&code_h4_v"
.endc
.include tian.inc
.end
