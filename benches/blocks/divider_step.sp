ldo_divider fb response to a 100 mV step on vout

* SOURCES
* vout steps from 1.80 to 1.90 V in 5 ns through 1 ohm.
vstep vsrc 0 pwl(0 1.8 100n 1.8 105n 1.9)
rsrc vsrc vout 1
vcode code 0 16

* CODE BITS
bc4 code_h4 0 v = {vdd}*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
bc3 code_h3 0 v = {vdd}*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
bc2 code_h2 0 v = {vdd}*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
bc1 code_h1 0 v = {vdd}*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
bc0 code_h0 0 v = {vdd}*(floor(v(code)+1e-3) - 2*floor(v(code)/2+1e-3))
bb4 codeb_h4 0 v = {vdd} - v(code_h4)
bb3 codeb_h3 0 v = {vdd} - v(code_h3)
bb2 codeb_h2 0 v = {vdd} - v(code_h2)
bb1 codeb_h1 0 v = {vdd} - v(code_h1)
bb0 codeb_h0 0 v = {vdd} - v(code_h0)

xdut vout 0 fb code_h4 code_h3 code_h2 code_h1 code_h0 codeb_h4 codeb_h3 codeb_h2 codeb_h1 codeb_h0 ldo_divider

* FB GATE LOAD
* About 0.2 pF of amplifier and sensor input gates, held in inversion.
vtail tail 0 0.3
xg1 tail fb tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=3.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg2 tail fb tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=3.3 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(vout) v(fb)
foreach code 0 16 31
  alter vcode dc=$code
  tran 0.2n 4.1u 0 1n
  meas tran fb_start find v(fb) at=95n
  meas tran fb_end find v(fb) at=4.09u
  let ratio = fb_start/1.8
  let half = fb_start + 0.05*ratio
  meas tran t_vout when v(vout)=1.85 rise=1
  meas tran t_fb when v(fb)=half rise=1
  let fb_delay_ns = (t_fb - t_vout)*1e9
  meas tran fb_after find v(fb) at=106n
  let fb_error_pct = (fb_after - fb_start - 0.1*ratio)/(0.1*ratio)*100
  let error = abs(v(fb) - fb_start - 0.1*ratio)
  meas tran t_settle when error=1m fall=last
  let fb_settle_ns = (t_settle - 100n)*1e9

  * FINE SETTLING
  * Read from the last sample outside 0.1 mV rather than a .meas, because a failed
  * .meas would keep the previous code's value. A run that never settles reads 4000 ns.
  let outside = error gt 0.1m
  let fb_settle_fine_ns = (vecmax(outside*time) - 100n)*1e9
  let final_error_mv = (fb_end - fb_start - 0.1*ratio)*1e3
  echo "fb_delay_code{$code}_ns = $&fb_delay_ns"
  echo "fb_error_code{$code}_pct = $&fb_error_pct"
  echo "fb_settle_code{$code}_ns = $&fb_settle_ns"
  echo "fb_settle_fine_code{$code}_ns = $&fb_settle_fine_ns"
  echo "fb_final_error_code{$code}_mv = $&final_error_mv"
end
.endc
.end
