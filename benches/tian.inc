* TIAN'S TWO INJECTIONS
* VPROBE runs from fb_div (the driving side) to fb and IPROBE feeds fb. With the
* voltage injection t_v is the voltage return ratio; with the current injection
* the probe carries i(vprobe) from fb_div into fb, and t_i is taken from it.
* Middlebrook's general formula combines the two.
.control
save v(fb) v(fb_div) i(vprobe)
ac dec 40 1k 1g
alterparam ac_v=0
alterparam ac_i=1
reset
ac dec 40 1k 1g
let t_v = -ac1.v(fb_div)/ac1.v(fb)
let t_i = -ac2.i(vprobe)/(1 + ac2.i(vprobe))
let loop = (t_v*t_i - 1)/(t_v + t_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
echo "phase_margin_deg = $&phase_margin_deg"
.endc
