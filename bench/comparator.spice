Comparator block bench

.param vdd=1.2 vddd=1.2
.param q=0 shift=0 thit=39n vth=0 ia=0 ib=0
.param qe=1.602176634e-19 cf=10f gsf=0.84 sfbase=0.24
.include netlist/comparator.spice
.include netlist/phase_gen.spice
.include netlist/bias.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias with the loads of the other channel blocks
Xbias vbp vbn vkt vbl vdda 0 bias
.include bench/tail_replica.spice
Vtail tail 0 0.85
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

* crossing clock, high for the reset phase
Vclk clk_src 0 PULSE({vddd} 0 12.45n 100p 100p 12.4n 25n)
Rclk clk_src clk 1k

* flip-flop reset for the first crossing
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vddd})
Rrst rst_src rst_n 1k

* threshold
Vvth vth_src 0 {vth}
Rvth vth_src vth 1k

* follower output with a 4 ns hit ramp from thit
Vsig sig 0 PWL(0 {sfbase} {thit} {sfbase} {thit + 4n} {sfbase + shift + gsf*q*qe/cf})
Rsig sig in 25k
Xw_in in 0 cparasitic c=2f

* comparator, phases and decision flip-flop
Xphase clk clk_ff az1 az1_n az2 az2_n step step_n vddd 0 phase_gen
Xcomp in vth az1 az1_n az2 az2_n step step_n out vbp vbn vdda vddd 0 comparator
Xlatch hit clk_ff out rst_n vddd 0 sg13g2_dfrbpq_1

* wire loads between blocks
Xw_out out 0 cparasitic c=1f
Xw_hit hit 0 cparasitic c=1f
Xw_clk_ff clk_ff 0 cparasitic c=1f
Xw_az1 az1 0 cparasitic c=1f
Xw_az1_n az1_n 0 cparasitic c=1f
Xw_az2 az2 0 cparasitic c=1f
Xw_az2_n az2_n 0 cparasitic c=1f
Xw_step step 0 cparasitic c=1f
Xw_step_n step_n 0 cparasitic c=1f

* test currents into the floating nodes of the zero switches, zero in the transients
Ia 0 xcomp.a {ia}
Ib 0 xcomp.b {ib}

.control
set num_threads=1

* Create every figure here, before the first analysis, so that it outlives destroy.
* e_in must match gsf*qe/cf on the .param line.
let e_in = 0.84 * 1.602176634e-19 / 10e-15
let vhalf = 0.6
let itest = 5e-9
let da_plus = 0
let da_minus = 0
let db_plus = 0
let db_minus = 0
let decided = 0
let offset_mv = 1000
let offset_e = 1000
let vth_600 = 0
let vth_600_mv = 1000
let vth_edge = 0
let decision_ns = 1000
let setup_margin_ns = -1000
let window_ns = -1000
let pattern_errors = 4
let h0 = 0
let h1 = 0
let h2 = 0
let h3 = 0
let r_az1_kohm = 1000
let r_az2_kohm = 1000
let zero_memory_mv = 1000
let offset_v = 0
let offset_edge = 0

* measure the zero switches in the reset phase
echo "measuring the zero switch resistances"
alterparam ia = $&itest
reset
op
let vhalf = v(vddd) / 2
let da_plus = v(xcomp.a) - v(xcomp.out1)
destroy
alterparam ia = -$&itest
reset
op
let da_minus = v(xcomp.a) - v(xcomp.out1)
destroy
alterparam ia = 0
alterparam ib = $&itest
reset
op
let db_plus = v(xcomp.b) - v(xcomp.out2)
destroy
alterparam ib = -$&itest
reset
op
let db_minus = v(xcomp.b) - v(xcomp.out2)
destroy
alterparam ib = 0
let r_az1_kohm = (da_plus - da_minus) / (2 * itest) / 1000
let r_az2_kohm = (db_plus - db_minus) / (2 * itest) / 1000

* bisect the input step at a vth of zero
echo "searching the offset"
let offset_lo = -0.03
let offset_hi = 0.03
let lo = offset_lo
let hi = offset_hi
alterparam vth = 0
alterparam q = 0
alterparam thit = 39n
repeat 10
  let mid = (lo + hi) / 2
  alterparam shift = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt 0.5
    let hi = mid
  else
    let lo = mid
  end
  echo "offset step at $&mid V, hit $&decided"
  destroy
end
alterparam shift = 0
let offset_v = (lo + hi) / 2
let offset_mv = offset_v * 1000
let offset_e = offset_v / e_in
if offset_v lt offset_lo + (offset_hi - offset_lo) / 512
  let offset_edge = 1
end
if offset_v gt offset_hi - (offset_hi - offset_lo) / 512
  let offset_edge = 1
end
if offset_edge gt 0
  echo "note: the offset search ended at a bracket edge"
  let offset_mv = 1000
  let offset_e = 1000
end

* bisect vth for a 600 e switching point
echo "searching vth for 600 e"
let vth_lo = 0
let vth_hi = 0.2
let lo = vth_lo
let hi = vth_hi
alterparam q = 600
repeat 10
  let mid = (lo + hi) / 2
  alterparam vth = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt 0.5
    let lo = mid
  else
    let hi = mid
  end
  echo "vth step at $&mid V, hit $&decided"
  destroy
end
let vth_600 = (lo + hi) / 2
let vth_600_mv = vth_600 * 1000
if vth_600 lt vth_lo + (vth_hi - vth_lo) / 512
  let vth_edge = 1
end
if vth_600 gt vth_hi - (vth_hi - vth_lo) / 512
  let vth_edge = 1
end
if vth_edge gt 0
  echo "note: the vth search ended at a bracket edge"
  let vth_600_mv = 1000
end

* run crossing 0 in reset, then empty, 1000 e and empty crossings
echo "running the hit pattern at vth_600"
alterparam vth = $&vth_600
alterparam q = 1000
alterparam thit = 64n
reset
save hit out clk_ff az2_n xcomp.b
tran 20p 102n 0 50p
meas tran h0 find v(hit) at=26n
meas tran h1 find v(hit) at=51n
meas tran h2 find v(hit) at=76n
meas tran h3 find v(hit) at=101n
let pattern_errors = (h0 gt 0.5) + (h1 gt 0.5) + (h2 lt 0.5) + (h3 gt 0.5)

* Compare the stage 2 zero stored after the 1000 e crossing with the one
* stored after the empty crossing before it, just before az2 opens.
meas tran zero_empty find v(xcomp.b) at=62.4n
meas tran zero_after_hit find v(xcomp.b) at=87.4n
let zero_memory_mv = abs(zero_after_hit - zero_empty) * 1000

* Time the 1000 e decision. The compare phase ends when az2_n falls and the and2
* pulls out low, so the rising crossing is searched only up to there.
meas tran t_sample when v(clk_ff)=$&vhalf rise=1 td=70n
meas tran t_gate when v(az2_n)=$&vhalf fall=1 td=70n

* The flip-flop must sample before the and2 closes and pulls D low.
let window_ns = (t_gate - t_sample) * 1e9
meas tran out_start find v(out) at=64n
meas tran out_end find v(out) at=$&t_gate
if out_start gt vhalf
  echo "note: out is already high when the 1000 e hit starts"
else
  if out_end lt vhalf
    echo "note: out does not rise in the compare phase of the 1000 e hit"
  else
    meas tran t_out when v(out)=$&vhalf rise=1 td=64n
    let decision_ns = (t_out - 64e-9) * 1e9
    let setup_margin_ns = (t_sample - t_out) * 1e9
    if setup_margin_ns lt 0
      echo "note: out rises after the sampling edge of clk_ff"
    end
  end
end
destroy

if vth_edge gt 0
  echo "note: vth_600 is at a bracket edge, so the pattern and the decision are not judged"
  let pattern_errors = 4
  let decision_ns = 1000
  let setup_margin_ns = -1000
  let window_ns = -1000
end

* print the figures
echo "offset_mv = $&offset_mv"
echo "offset_e = $&offset_e"
echo "vth_600_mv = $&vth_600_mv"
echo "decision_ns = $&decision_ns"
echo "setup_margin_ns = $&setup_margin_ns"
echo "window_ns = $&window_ns"
echo "pattern_errors = $&pattern_errors"
echo "r_az1_kohm = $&r_az1_kohm"
echo "r_az2_kohm = $&r_az2_kohm"
echo "zero_memory_mv = $&zero_memory_mv"
.endc
.end
