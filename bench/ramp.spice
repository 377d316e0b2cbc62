Krummenacher return and leakage absorption

.param vdd=1.2 cd=50f ileak=0 q=0
.param qe=1.602176634e-19 thit=0.5n

* supply and bias
Vdda vdda 0 {vdd}
Xbias vbp vbn vkt vbl vdda 0 bias

* sensor, leakage, injection capacitor and hit
Cd in 0 {cd}
Ileak in 0 {ileak}
XCinj cal in cap_cmim w=2.66u l=2.66u
Rcal cal 0 1k
Ihit in 0 PULSE(0 {q*qe/thit} 39n 0.2n 0.2n 0.3n 1)

* amplifier with its own feedback and the follower load
Xcsa in out vbp vdda 0 csa
Xfeedback in out in vbl vkt vdda 0 feedback
Xfollower out sf vbn vdda 0 follower
Xw_in in 0 cparasitic c=3f
Xw_out out 0 cparasitic c=2f
Xw_sf sf 0 cparasitic c=2f

.control
set num_threads=1
let gain_v_per_e = 0
let ramp_e = 1000
let leak_shift_mv = 1000
let out_base_v = 0
let out_leak_v = 0

* baseline shift with 0.5 nA of leakage
echo "operating points without and with leakage"
op
let out_base_v = v(out)
set out_base_v = "$&out_base_v"
destroy all
alterparam ileak = 0.5n
reset
op
let out_leak_v = v(out)
set out_leak_v = "$&out_leak_v"
destroy all
alterparam ileak = 0
let leak_shift_mv = abs($out_leak_v - $out_base_v) * 1000

* charge gain of a lone 1 ke hit
echo "gain of a 1 ke hit"
alterparam q = 1000
reset
save out
tran 20p 60n 0 50p
meas tran base find v(out) at=38.5n
meas tran peak max v(out) from=39n to=59n
let gain_v_per_e = (peak - base) / 1000
set gain_v_per_e = "$&gain_v_per_e"
destroy all

* Take the steepest return after a 20 ke hit over one compare phase. The
* return current grows as Ck droops, so the whole 5 us are searched.
echo "return after a 20 ke hit"
alterparam q = 20000
reset
save out
tran 2n 5u 0 5n
let window = 12.5n
let worst_fall = 0
let worst_time = 0
let start = 100n
repeat 390
  let stop = start + window
  set start_time = "$&start"
  set stop_time = "$&stop"
  meas tran out_start find v(out) at=$start_time
  meas tran out_stop find v(out) at=$stop_time
  let fall = out_start - out_stop
  if fall gt worst_fall
    let worst_fall = fall
    let worst_time = start
  end
  let start = start + window
end
let ramp_e = worst_fall / $gain_v_per_e
if worst_time gt 4.8u
  echo "note: the return was still steepening at the end of the run"
  let ramp_e = 1000
end
let worst_us = worst_time * 1e6
let gain_uv_per_e = $gain_v_per_e * 1e6

echo "out_base_v = $out_base_v"
echo "out_leak_v = $out_leak_v"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "worst_us = $&worst_us"
echo "ramp_e = $&ramp_e"
echo "leak_shift_mv = $&leak_shift_mv"
.endc
.end
