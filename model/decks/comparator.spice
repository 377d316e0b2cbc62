Model comparator deck
.include @HEADER@
.include @NETLIST@
@KIT@

.param vth=0 astep=0 apulse=0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias
Xbias vbp vbn vkt vbl vdda 0 bias
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

* crossing clock, high for the reset phase
Vclk clk_src 0 PULSE({vddd} 0 12.45n 100p 100p 12.4n 25n)
Rclk clk_src clk 1k

* flip-flop reset for the first crossing
Vrst rst_src 0 PWL(0 0 20n 0 20.2n {vddd})
Rrst rst_src rst_n 1k

* threshold
Vvth vth_src 0 {vth}
Rvth vth_src vth 1k

* CSA output from its baseline, a 4 ns ramp and a hit of the amplifier's own
* shape in electrons, in series
Vbase csa_base 0 @BASE@
Vstep csa_step csa_base PWL(0 0 39n 0 43n {astep})
Vpulse csa_src csa_step PWL(@PULSE@)
Rcsa csa_src out 1k

* follower, comparator, phases and decision flip-flop
Xfollower out sf vbn vdda 0 follower
Xphase clk clk_ff az1 az1_n az2 az2_n step step_n vddd 0 phase_gen
Xcomparator sf vth az1 az1_n az2 az2_n step step_n decision vbp vbn vdda vddd 0 comparator
Xlatch hit clk_ff decision rst_n vddd 0 sg13g2_dfrbpq_1

* wiring of the channel beyond the blocks' own
@WIRING@

.control
set num_threads=1

* time the release of az1 and the flip-flop edge in an empty crossing
alterparam vth = @VTH_HI@
reset
save az1 clk_ff hit
tran 20p 52n 0 50p
meas tran t_release when v(az1)=@HALF@ fall=1 td=30n
meas tran t_edge when v(clk_ff)=@HALF@ rise=1 td=40n
meas tran empty find v(hit) at=51n
let dt_ns = (t_edge - t_release) * 1e9
echo "result dt_ns = $&dt_ns"
echo "result t_edge = $&t_edge"
echo "result empty = $&empty"
destroy all

* bisect the vth at which a hit of the target charge just trips
alterparam apulse = @TARGET@
let lo = @VTH_LO@
let hi = @VTH_HI@
repeat @STEPS@
  let mid = (lo + hi) / 2
  alterparam vth = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt @HALF@
    let lo = mid
  else
    let hi = mid
  end
  destroy all
end
let vth_target = (lo + hi) / 2
echo "result vth_target = $&vth_target"

* bisect the step that trips at that vth
alterparam apulse = 0
alterparam vth = $&vth_target
let lo = @STEP_LO@
let hi = @STEP_HI@
repeat @STEPS@
  let mid = (lo + hi) / 2
  alterparam astep = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt @HALF@
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let step_vth = (lo + hi) / 2
echo "result step_vth = $&step_vth"

* bisect the step that trips at a vth of zero
alterparam vth = 0
let lo = @STEP_LO@
let hi = @STEP_HI@
repeat @STEPS@
  let mid = (lo + hi) / 2
  alterparam astep = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt @HALF@
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let step_zero = (lo + hi) / 2
echo "result step_zero = $&step_zero"
.endc
.end
