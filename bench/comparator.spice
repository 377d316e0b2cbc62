Comparator block bench

.param vdd=1.2 vddd=1.2
.param q=0 vth=0 itest=0
.param qe=1.602176634e-19 cf=10f gsf=0.8
.param base=0.55 sfbase=0.3

* supplies, the comparator on its own source
Vdda vdda 0 {vdd}
Vcomp vdda_comp 0 {vdd}
Vddd vddd 0 {vddd}

* bias stand-in at the shared mirror sizes
Ibp vbp 0 0.25u
XMbp vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u
Ibn vdda vbn 0.25u
XMbn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u

* crossing clock, high for the reset phase
Vclk clk_src 0 PULSE({vddd} 0 12.45n 100p 100p 12.4n 25n)
Rclk clk_src clk 1k

* flip-flop reset for the first reset phase
Vrst rst_src 0 PWL(0 0 20n 0 20.2n {vddd})
Rrst rst_src rst_n 1k

* threshold
Vvth vth_src 0 {vth}
Rvth vth_src vth 1k

* hit 1.5 ns into the second compare phase, 4 ns ramp at the CSA output
Vsig sig 0 PWL(0 {sfbase} 39n {sfbase} 43n {sfbase + gsf*q*qe/cf})
Rsig sig in 25k

* comparator with its phases and flip-flop
Xphase clk clk_ff az1 az1_n az2 az2_n step step_n vddd 0 phase_gen
Xcomp in vth az1 az1_n az2 az2_n step step_n out vbp vbn vdda_comp vddd 0 comparator
Xlatch hit clk_ff out rst_n vddd 0 sg13g2_dfrbpq_1

* test current for the az1 switch resistance, zero in the transients
Itest 0 xcomp.out1 0

* wire loads between blocks
Xw_in in 0 cparasitic c=2f
Xw_out out 0 cparasitic c=1f
Xw_clk_ff clk_ff 0 cparasitic c=1f
Xw_az1 az1 0 cparasitic c=1f
Xw_az1_n az1_n 0 cparasitic c=1f
Xw_az2 az2 0 cparasitic c=1f
Xw_az2_n az2_n 0 cparasitic c=1f
Xw_step step 0 cparasitic c=1f
Xw_step_n step_n 0 cparasitic c=1f

.control
set num_threads=1
let e_in = 0.8 * 1.602176634e-19 / 10e-15

* offset at a vth of zero: bisect the charge in e at the CSA output
echo "searching the offset"
let lo = -400
let hi = 400
let step = 0
alterparam vth = 0
while step lt 9
  let mid = (lo + hi) / 2
  alterparam q = $&mid
  reset
  save hit in
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt 0.5
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
  destroy
end
let q_offset = (lo + hi) / 2
alterparam q = $&q_offset
reset
save in
tran 20p 52n 0 50p
meas tran in_before find v(in) at=38.9n
meas tran in_after find v(in) at=50n
let offset_mv = (in_after - in_before) * 1000
let offset_e = offset_mv / 1000 / e_in
echo "offset_mv = $&offset_mv"
echo "offset_e = $&offset_e"
destroy

.endc
.end
