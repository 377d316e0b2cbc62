Equivalent noise charge
* ngspice devices are silent in transient, so the ENC is an estimate from .noise.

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
Ihit in 0 DC 0 AC 1 PULSE(0 {qhit*qe/thit} 2n 0.2n 0.2n 0.3n 1)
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

* Take the noise and the gain in the compare phase. In reset, Cc ends in the
* self-biased first stage and filters the follower's noise, but not the gain.
alterparam az = 0
alterparam hold_a = $zero_a
alterparam hold_b = $zero_b
reset

* integrate the output noise over the band
echo "noise from 1 MHz to 1 GHz"
noise v(sf) Ihit dec 50 1meg 1g
setplot noise2
let vnoise_uv = onoise_total * 1e6
echo "vnoise_uv = $&vnoise_uv"

* keep the noise in a variable, since the next analysis opens a new plot
set vnoise_uv = "$&vnoise_uv"

* charge gain from a 750 e hit
echo "transient of a 750 e hit"
save sf xcomparator.a xcomparator.b
tran 20p 40n 0 50p
meas tran sf_base find v(sf) at=1.9n
meas tran sf_peak max v(sf) from=2n to=40n
let gain_v_per_e = (sf_peak - sf_base) / 750
let gain_uv_per_e = gain_v_per_e * 1e6
let enc_e = $vnoise_uv / gain_uv_per_e
echo "gain_uv_per_e = $&gain_uv_per_e"
set enc_e = "$&enc_e"

* check that the compare-phase operating point keeps both zeros
op
let held_a_mv = abs(v(xcomparator.a) - $zero_a) * 1000
let held_b_mv = abs(v(xcomparator.b) - $zero_b) * 1000
echo "held_a_mv = $&held_a_mv"
echo "held_b_mv = $&held_b_mv"
if held_a_mv gt 5
  echo "note: the compare-phase operating point left the comparator input off its zero"
  set enc_e = 1000
end
if held_b_mv gt 5
  echo "note: the compare-phase operating point left stage 2 off its zero"
  set enc_e = 1000
end
echo "enc_e = $enc_e"
.endc
.end
