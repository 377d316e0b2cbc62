Bias start-up after a supply ramp

* supply ramp from zero
* The DC values serve the operating point at the full supply, and the
* transient starts from the PWL values at zero.
Vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
Xbias vbp vbn vkt vbl vdda 0 bias

* reference replicas, each drain held by a source that reads its current
* The drain sources ramp with the supply so that no junction is forward
* biased while vdda is still low.
XMpref pref vbp vdda vdda sg13_lv_pmos w=1u l=2u
Vpref pref 0 dc 0.6 pwl(0 0 1u 0.6)
XMnref nref vbn 0 0 sg13_lv_nmos w=1u l=2u
Vnref nref 0 dc 0.6 pwl(0 0 1u 0.6)
.include bench/tail_replica.spice
Vtail tail 0 dc 0.85 pwl(0 0 1u 0.85)

* gate loads of the channel
XMcsa_load dcsa vbp vdda vdda sg13_lv_pmos w=24u l=2u ng=24
XMboost_load dlow vbp vdda vdda sg13_lv_pmos w=2u l=2u
XMcomp_load dlow vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2
XMsink dlow vbn 0 0 sg13_lv_nmos w=4u l=2u
Vdcsa dcsa 0 dc 0.55 pwl(0 0 1u 0.55)
Vdlow dlow 0 dc 0.3 pwl(0 0 1u 0.3)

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
let supply_v = v(vdda)
let i_p_ua = i(vpref) * 1e6
let i_n_ua = -i(vnref) * 1e6
let i_kt_na = i(vtail) * 1e9
let vbl_v = v(vbl)
echo "supply_v = $&supply_v"
echo "i_p_ua = $&i_p_ua"
echo "i_n_ua = $&i_n_ua"
echo "i_kt_na = $&i_kt_na"
echo "vbl_v = $&vbl_v"
set i_p_live = $&i_p_ua
set i_n_live = $&i_n_ua
set i_kt_live = $&i_kt_na
set vbl_live = $&vbl_v
let live = 1
if i_p_ua lt 0.05
  echo "note: the operating point is the dead state (i_p_ua below 0.05)"
  let live = 0
end
if i_kt_na lt 0.5
  echo "note: the operating point has no tail current (i_kt_na below 0.5)"
  let live = 0
end
set live = $&live

* ramp the supply from a zero state
echo "transient of a 1 us supply ramp"
save vdda vbl vpref#branch vnref#branch vtail#branch
tran 5n 21u 0 5n uic

* band of every quantity around its live value
let samples = length(time)
let index = vector(samples)
let last = samples - 1
let out_p = abs(i(vpref) * 1e6 / $i_p_live - 1) gt 0.02
let out_n = abs(-i(vnref) * 1e6 / $i_n_live - 1) gt 0.02
let out_kt = abs(i(vtail) * 1e9 / $i_kt_live - 1) gt 0.02
let out_bl = abs(v(vbl) - $vbl_live) gt 5m

* last sample outside each band
let exit_p = vecmax(out_p * index)
let exit_n = vecmax(out_n * index)
let exit_kt = vecmax(out_kt * index)
let exit_bl = vecmax(out_bl * index)
let exit_all = exit_p
if exit_n gt exit_all
  let exit_all = exit_n
end
if exit_kt gt exit_all
  let exit_all = exit_kt
end
if exit_bl gt exit_all
  let exit_all = exit_bl
end
let core_final_ua = i(vpref)[$&last] * 1e6
echo "core_final_ua = $&core_final_ua"

* settling time from the end of the ramp
let start_us = 1000
let settled = $live
if exit_p ge last
  echo "note: i_p never settles within 2 %"
  let settled = 0
end
if exit_n ge last
  echo "note: i_n never settles within 2 %"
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
  let start_us = time[exit_all + 1] * 1e6 - 1
  if start_us lt 0
    let start_us = 0
  end
end
echo "start_us = $&start_us"
.endc
.end
