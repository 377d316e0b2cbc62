Amplifier rise time

.param cd=50f ileak=0
.param qe=1.602176634e-19 qhit=750 thit=0.5n
.param az=1 hold_a=0.3 hold_b=0.3

* 100 MOhm holds put the corner of the floating nodes near 35 kHz, far below
* the band. With 1 GOhm or more the compare-phase operating point fell back to
* a transient one at some corners.
.param rhold=100meg

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias
Xbias vbp vbn vkt vbl vdda 0 bias
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

* sensor, leakage and a hit of exact charge
Cd in 0 {cd}
Ileak in 0 {ileak}
Ihit in 0 PULSE(0 {qhit*qe/thit} 2n 0.2n 0.2n 0.3n 1)
XCinj cal in cap_cmim w=2.66u l=2.66u
Rcal cal 0 1k

* amplifier chain
Xcsa in out vbp vdda 0 csa
Xfeedback in out in vbl vkt vdda 0 feedback
Xfollower out sf vbn vdda 0 follower

* comparator load
.include bench/comparator_held.spice

* estimated wire loads between blocks
Xw_in in 0 cparasitic c=3f
Xw_out out 0 cparasitic c=2f
Xw_sf sf 0 cparasitic c=2f

.control
set num_threads=1

* find the zeroed voltages in the reset phase
echo "operating point in the reset phase"
op
let zero_a = v(xcomparator.a)
let zero_b = v(xcomparator.b)
set zero_a = "$&zero_a"
set zero_b = "$&zero_b"
let out_dc = v(out)
let in_dc = v(in)
let cascode_dc = v(xcsa.cascode)
let sf_dc = v(sf)
echo "in_v = $&in_dc"
echo "out_v = $&out_dc"
echo "cascode_v = $&cascode_dc"
echo "sf_v = $&sf_dc"

* compare phase with the floating nodes held
alterparam az = 0
alterparam hold_a = $zero_a
alterparam hold_b = $zero_b
reset
echo "transient of a 750 e hit"
save out sf xcomparator.a xcomparator.b
tran 20p 40n 0 50p
meas tran a_start find v(xcomparator.a) at=1.9n
meas tran b_start find v(xcomparator.b) at=1.9n
let held_a_mv = abs(a_start - $zero_a) * 1000
let held_b_mv = abs(b_start - $zero_b) * 1000
meas tran base find v(out) at=1.9n
meas tran peak max v(out) from=2n to=40n
meas tran sf_base find v(sf) at=1.9n
meas tran sf_peak max v(sf) from=2n to=40n
let level10 = base + 0.1 * (peak - base)
let level90 = base + 0.9 * (peak - base)
let t10 = -1
let t90 = -1
meas tran t10 when v(out)=$&level10 rise=1
meas tran t90 when v(out)=$&level90 rise=1

* report no rise time if a crossing was not found
let rise_ns = 1000
if t10 gt 0
  if t90 gt t10
    let rise_ns = (t90 - t10) * 1e9
  end
end
let gain_mv_per_ke = (peak - base) * 1e3 / 0.75
let follower_gain_mv_per_ke = (sf_peak - sf_base) * 1e3 / 0.75
if held_a_mv gt 5
  echo "note: the compare-phase operating point left the comparator input off its zero"
  let rise_ns = 1000
end
if held_b_mv gt 5
  echo "note: the compare-phase operating point left stage 2 off its zero"
  let rise_ns = 1000
end
echo "held_a_mv = $&held_a_mv"
echo "held_b_mv = $&held_b_mv"
echo "rise_ns = $&rise_ns"
echo "gain_mv_per_ke = $&gain_mv_per_ke"
echo "follower_gain_mv_per_ke = $&follower_gain_mv_per_ke"
.endc
.end
