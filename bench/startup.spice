Bias start-up after a supply ramp

.param ramp=1u

* supply ramp from zero
* The DC values serve the operating point at the full supply, and the
* transient starts from the PWL values at zero.
Vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xbias vbp vbn vkt vbl vdda 0 bias

* ramp time for the control block
Vramp ramp_s 0 dc {ramp}
Rramp ramp_s 0 1meg

* gate loads of the channel
* Each drain sits on a source near its level in the channel, ramped with the
* supply so that no junction is forward biased while vdda is still low. The
* CSA load, the follower sink and the tail replica read the currents that
* the bias sets.
XLcsa_load dcsa vbp vdda vdda sg13_lv_pmos w=16u l=2u ng=16
XLcsa_boost dboost vbp vdda vdda sg13_lv_pmos w=2u l=2u
XLcomp_load dout1 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XLfollower_sink dsf vbn 0 0 sg13_lv_nmos w=3u l=2u
.include bench/tail_replica.spice
XLfeedback_return din vbl dret dret sg13_lv_pmos w=0.5u l=1u
Vdcsa dcsa 0 dc 0.55 pwl(0 0 {ramp} 0.55)
Vdboost dboost 0 dc 0.3 pwl(0 0 {ramp} 0.3)
Vdout1 dout1 0 dc 0.35 pwl(0 0 {ramp} 0.35)
Vdsf dsf 0 dc 0.2 pwl(0 0 {ramp} 0.2)
Vtail tail 0 dc 0.85 pwl(0 0 {ramp} 0.85)
Vdret dret 0 dc 0.85 pwl(0 0 {ramp} 0.85)
Vdin din 0 dc 0.35 pwl(0 0 {ramp} 0.35)

* wire loads
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

.control
set num_threads=1

* find the live operating point at the full supply
echo "operating point at the full supply"
op
let ramp_us = v(ramp_s) * 1e6
let supply_v = v(vdda)
let i_csa_ua = i(vdcsa) * 1e6
let i_sink_ua = -i(vdsf) * 1e6
let i_kt_na = i(vtail) * 1e9
let vbl_v = v(vbl)
echo "ramp_us = $&ramp_us"
echo "supply_v = $&supply_v"
echo "i_csa_ua = $&i_csa_ua"
echo "i_sink_ua = $&i_sink_ua"
echo "i_kt_na = $&i_kt_na"
echo "vbl_v = $&vbl_v"
set ramp_live = $&ramp_us
set i_csa_live = $&i_csa_ua
set i_sink_live = $&i_sink_ua
set i_kt_live = $&i_kt_na
set vbl_live = $&vbl_v
let live = 1
if i_csa_ua lt 0.8
  echo "note: the operating point is the dead state (i_csa_ua below 0.8)"
  let live = 0
end
if i_kt_na lt 0.5
  echo "note: the operating point has no tail current (i_kt_na below 0.5)"
  let live = 0
end
set live = $&live

* scale the run with the ramp
* The run ends 20 us after the ramp. The step is 5 ns up to a 1 us ramp and
* grows with the run beyond, so a 100 us ramp takes about as many steps.
let stop = ramp_us * 1e-6 + 20e-6
let step = 5e-9
if stop gt 21e-6
  let step = 5e-9 * stop / 21e-6
end
set stop = $&stop
set step = $&step
echo "transient of a $ramp_live us supply ramp, step $step s"
save vdda vbl vdcsa#branch vdsf#branch vtail#branch
tran $step $stop 0 $step uic

* band of every quantity around its live value
let samples = length(time)
let index = vector(samples)
let last = samples - 1
let out_csa = abs(i(vdcsa) * 1e6 / $i_csa_live - 1) gt 0.02
let out_sink = abs(-i(vdsf) * 1e6 / $i_sink_live - 1) gt 0.02
let out_kt = abs(i(vtail) * 1e9 / $i_kt_live - 1) gt 0.02
let out_bl = abs(v(vbl) - $vbl_live) gt 5m

* last sample outside each band
let exit_csa = vecmax(out_csa * index)
let exit_sink = vecmax(out_sink * index)
let exit_kt = vecmax(out_kt * index)
let exit_bl = vecmax(out_bl * index)
let exit_all = exit_csa
if exit_sink gt exit_all
  let exit_all = exit_sink
end
if exit_kt gt exit_all
  let exit_all = exit_kt
end
if exit_bl gt exit_all
  let exit_all = exit_bl
end

* core current from the CSA load, 16 units of the PMOS diode
let core_final_ua = i(vdcsa)[$&last] * 1e6 / 16
echo "core_final_ua = $&core_final_ua"

* settling time of each output and of the slowest, from the end of the ramp
let start_us = 1000
let settled = $live
if exit_csa ge last
  echo "note: i_csa never settles within 2 %"
  let settled = 0
end
if exit_sink ge last
  echo "note: i_sink never settles within 2 %"
  let settled = 0
end
if exit_kt ge last
  echo "note: i_kt never settles within 2 %"
  let settled = 0
end
if exit_bl ge last
  echo "note: vbl never settles within 5 mV"
  let settled = 0
end
if settled gt 0.5
  let csa_us = time[exit_csa + 1] * 1e6 - $ramp_live
  let sink_us = time[exit_sink + 1] * 1e6 - $ramp_live
  let kt_us = time[exit_kt + 1] * 1e6 - $ramp_live
  let bl_us = time[exit_bl + 1] * 1e6 - $ramp_live
  echo "settled after the ramp: csa $&csa_us us, sink $&sink_us us, tail $&kt_us us, vbl $&bl_us us"
  let start_us = time[exit_all + 1] * 1e6 - $ramp_live
  if start_us lt 0
    let start_us = 0
  end
end
echo "start_us = $&start_us"
.endc
.end
