Recovery after a large hit

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.08
.param q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include netlist/pixel.spice
.include build/logic/pixel_logic.spice
.include bench/channel_fixture.spice
.include bench/pixel_dut.spice

* charge gain at the CSA output
.control
alterparam q1 = 1000
reset
save xdut.out
tran 20p 52n 0 50p
meas tran base find v(xdut.out) at=38.5n
meas tran peak max v(xdut.out) from=39n to=49.5n
let gain_lone = (peak - base) / 1000

* keep the gain in a variable, since destroy removes this plot's vectors
set gain_lone = "$&gain_lone"
destroy
alterparam q1 = 0
let qsearch = 600
let vth_lo = 0
let vth_hi = 0.2
.endc
.include bench/vth_search.spice

.control
* run empty (reset), empty, 20 ke, 1 ke, then empty crossings on the pixel
alterparam top = 1
alterparam q2 = 20000
alterparam q3 = 1000
reset
save hit xpixel.xchannel.out
tran 20p 6u 0 100p
meas tran d0 find v(hit) at=26n
meas tran d1 find v(hit) at=51n
meas tran d2 find v(hit) at=76n
meas tran d3 find v(hit) at=101n
meas tran d4 find v(hit) at=126n
meas tran d5 find v(hit) at=151n
* count crossings reported wrongly
let errors = (d0 gt 0.5) + (d1 gt 0.5) + (d2 lt 0.5) + (d3 lt 0.5) + (d4 gt 0.5) + (d5 gt 0.5)
if vth_edge gt 0
  echo "note: the vth search ran into its bracket, so the pattern is not judged"
  let errors = errors + 6
end

* Take the largest fall of the CSA output across one compare phase, from
* the falling clk to the next rising clk, over the whole return of the 20 ke
* pile-up; the return current grows as Ck droops, so the first phases after
* the hit are not the worst.
let gain_v_per_e = $gain_lone
let worst_fall = 0
let worst_phase = 0
let phase = 4
repeat 235
  let t_start = 25n * phase + 12.5n
  let t_end = 25n * (phase + 1)
  set t_start = "$&t_start"
  set t_end = "$&t_end"
  meas tran out_start find v(xpixel.xchannel.out) at=$t_start
  meas tran out_end find v(xpixel.xchannel.out) at=$t_end
  let fall = out_start - out_end
  if fall gt worst_fall
    let worst_fall = fall
    let worst_phase = phase
  end
  let phase = phase + 1
end
let ramp_e = abs(worst_fall) / gain_v_per_e
if worst_phase gt 237
  echo "note: the return was still steepening at the end of the run, so its worst phase is not known"
  let ramp_e = 1000
end
let gain_uv_per_e = gain_v_per_e * 1e6
let vth_mv = vth_found * 1000
echo "worst_phase = $&worst_phase"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "vth_mv = $&vth_mv"
echo "errors = $&errors"
echo "ramp_e = $&ramp_e"
.endc
.end
