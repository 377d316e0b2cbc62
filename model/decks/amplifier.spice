Model amplifier deck
.include @HEADER@
.include @NETLIST@

.param cd=@CD@ ileak=0
.param qe=1.602176634e-19 qhit=750 thit=0.5n
.param az=1 hold_a=0.3 hold_b=0.3 rhold=100meg
.param iac_in=1 iac_a=0 iac_b=0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias
Xbias vbp vbn vkt vbl vdda 0 bias
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

* sensor and a hit of exact charge
Cd in 0 {cd}
Ileak in 0 {ileak}
Ihit in 0 DC 0 AC {iac_in} PULSE(0 {qhit*qe/thit} 2n 0.2n 0.2n 0.3n 1)
XCinj cal in cap_cmim w=2.66u l=2.66u
Rcal cal 0 1k

* amplifier chain
Xcsa in out vbp vdda 0 csa
Xfeedback in out in vbl vkt vdda 0 feedback
Xfollower out sf vbn vdda 0 follower

* comparator in a static phase, az = 1 for reset and 0 for compare
Vaz1 az1_src 0 {az*vddd}
Raz1 az1_src az1 1k
Vaz1n az1n_src 0 {(1-az)*vddd}
Raz1n az1n_src az1_n 1k
Vaz2 az2_src 0 {az*vddd}
Raz2 az2_src az2 1k
Vaz2n az2n_src 0 {(1-az)*vddd}
Raz2n az2n_src az2_n 1k
Vstep step_src 0 {(1-az)*vddd}
Rstep step_src step 1k
Vstepn stepn_src 0 {az*vddd}
Rstepn stepn_src step_n 1k
Vvth vth_src 0 0.025
Rvth vth_src vth 1k
Xcomparator sf vth az1 az1_n az2 az2_n step step_n decision vbp vbn vdda vddd 0 comparator

* Hold the floating nodes at their zeros through 100 MOhm. The corner near
* 35 kHz is far below the band, and larger holds let the compare-phase
* operating point fall back to a transient one at some corners.
Rhold_a xcomparator.a hold_a_src {rhold}
Vhold_a hold_a_src 0 {hold_a}
Rhold_b xcomparator.b hold_b_src {rhold}
Vhold_b hold_b_src 0 {hold_b}
.nodeset v(xcomparator.a)={hold_a} v(xcomparator.b)={hold_b}

* wiring of the channel beyond the blocks' own
@WIRING@

* test currents into the floating nodes
Iac_a 0 xcomparator.a DC 0 AC {iac_a}
Iac_b 0 xcomparator.b DC 0 AC {iac_b}

.control
set num_threads=1

* find the zeros of the reset phase
op
let zero_a = v(xcomparator.a)
let zero_b = v(xcomparator.b)
set zero_a = "$&zero_a"
set zero_b = "$&zero_b"
destroy all

* hold the floating nodes in the compare phase
alterparam az = 0
alterparam hold_a = $zero_a
alterparam hold_b = $zero_b
reset
op
let held_a_mv = abs(v(xcomparator.a) - $zero_a) * 1000
let held_b_mv = abs(v(xcomparator.b) - $zero_b) * 1000
echo "result held_a_mv = $&held_a_mv"
echo "result held_b_mv = $&held_b_mv"
destroy all

* take the follower output noise and its transimpedance from the hit source
noise v(sf) Ihit dec 50 1meg 1g
wrdata noise.txt noise1.onoise_spectrum noise1.inoise_spectrum
let vnoise = noise2.onoise_total
echo "result vnoise = $&vnoise"
destroy all

* take the noise at stage 2, the comparator's own and the follower's
noise v(xcomparator.out2) Ihit dec 50 1meg 1g
wrdata noise_comparator.txt noise1.onoise_spectrum noise1.inoise_spectrum
destroy all

* take the transfer from the follower output into the comparator
ac dec 50 1meg 1g
wrdata transfer.txt v(sf) v(xcomparator.a) v(xcomparator.b) v(xcomparator.out2)
destroy all

* measure each floating node's admittance with the hit source silent
alterparam iac_in = 0
alterparam iac_a = 1
reset
ac lin 1 @FADMIT@ @FADMIT@
wrdata admittance_a.txt v(xcomparator.a)
destroy all
alterparam iac_a = 0
alterparam iac_b = 1
reset
ac lin 1 @FADMIT@ @FADMIT@
wrdata admittance_b.txt v(xcomparator.b)
destroy all

* run a 750 e hit at 2 ns
alterparam iac_b = 0
alterparam iac_in = 1
reset
save in out sf
tran 20p 40n 0 50p
wrdata hit.txt v(out) v(sf)
.endc
.end
