Bias reference block bench

.param vdd=1.2 vddd=1.2

Vdda vdda 0 {vdd} ac 1
Vload vload 0 {vdd}
Xbias vbp vbn vkt vbl vdda 0 bias

* replicas of the loads, each drain held by a source that reads its current
.include bench/tail_replica.spice
Vtail tail 0 0.85
XMpref pref vbp vdda vdda sg13_lv_pmos w=1u l=2u
Vpref pref 0 0.6
XMnref nref vbn 0 0 sg13_lv_nmos w=1u l=2u
Vnref vload nref 0.6

* gate loads of the channel
XMcsa_load dcsa vbp vdda vdda sg13_lv_pmos w=24u l=2u ng=24
Vdcsa dcsa 0 0.55
XMsink dsink vbn 0 0 sg13_lv_nmos w=4u l=2u
Vdsink vload dsink 0.9
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

.control
set num_threads=1
op
let i_kt_na = i(vtail) * 1e9
let i_p_ua = i(vpref) * 1e6
let i_n_ua = i(vnref) * 1e6
let vbl_v = v(vbl)
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vkt_v = v(vkt)
* the PMOS replicas draw from vdda too
let bias_current_ua = -i(vdda) * 1e6 - i_p_ua - i_kt_na / 1000 - i(vdcsa) * 1e6
let bias_power_uw = bias_current_ua * v(vdda)
echo "i_kt_na = $&i_kt_na"
echo "i_p_ua = $&i_p_ua"
echo "i_n_ua = $&i_n_ua"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "vkt_v = $&vkt_v"
echo "vbl_v = $&vbl_v"
echo "bias_current_ua = $&bias_current_ua"
echo "bias_power_uw = $&bias_power_uw"
noise v(vbp) Vdda dec 10 1meg 100meg
* the filtered gate noise that the CSA load sees
setplot noise1
let a = onoise_spectrum[10] * 1e9
let b = onoise_spectrum[20] * 1e9
let fa = frequency[10]
let fb = frequency[20]
echo "noise frequencies = $&fa $&fb"
echo "vbp_noise_10mhz_nv = $&a"
echo "vbp_noise_100mhz_nv = $&b"
.endc
.end
