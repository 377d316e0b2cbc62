Source follower block bench

.param vdd=1.2 vddd=1.2
.param az=1 hold_a=0.3 hold_b=0.3 rhold=100meg lift=0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias, with the CSA baseline taken from vbl
Xbias vbp vbn vkt vbl vdda 0 bias
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

* The input sits at vbl, where the Krummenacher pair holds the CSA output, plus
* a lift for the pile-up range. The CSA output resistance is a few MOhm, so the
* follower gate is driven through 1 MOhm.
Vin in_src vbl DC {lift} AC 1
Rin in_src in 1meg
Xw_in in 0 cparasitic c=2f

Xfollower in sf vbn vdda 0 follower
Xw_sf sf 0 cparasitic c=2f

* comparator load
.include bench/comparator_held.spice

.control
set num_threads=1

* operating point at the baseline, reset phase
echo "operating point at the baseline"
op
let in_v = v(in)
let sf_v = v(sf)
let sink_vds_v = v(sf)
let gate_source_v = v(in) - v(sf)
let zero_a = v(xcomparator.a)
let zero_b = v(xcomparator.b)
set in_v = "$&in_v"
set sf_v = "$&sf_v"
set sink_vds_v = "$&sink_vds_v"
set gate_source_v = "$&gate_source_v"
set zero_a = "$&zero_a"
set zero_b = "$&zero_b"
destroy all

* small-signal gain and band in the compare phase
alterparam az = 0
alterparam hold_a = $zero_a
alterparam hold_b = $zero_b
reset
echo "gain and band in the compare phase"
ac dec 20 10k 10g
let gain_db = db(v(sf) / v(in))
let gain = mag(v(sf)[20] / v(in)[20])
let gain_freq = real(frequency[20])
set gain_freq = "$&gain_freq"
let gain_3db = db(gain) - 3
meas ac f3db when gain_db=$&gain_3db fall=1
let tau_ns = 1e9 / (2 * pi * f3db)
set gain = "$&gain"
set tau_ns = "$&tau_ns"
destroy all

* DC gain at the top of the pile-up range, 0.35 V above the baseline
echo "gain at the top of the output range"
alterparam az = 1
alterparam lift = 0.35
reset
dc vin 0.34 0.36 0.01
let gain_top = (v(sf)[2] - v(sf)[0]) / (v(in)[2] - v(in)[0])
let sf_top_v = v(sf)[1]
set gain_top = "$&gain_top"
set sf_top_v = "$&sf_top_v"
destroy all

echo "gain frequency = $gain_freq Hz"
echo "in_v = $in_v"
echo "sf_v = $sf_v"
echo "sink_vds_v = $sink_vds_v"
echo "gate_source_v = $gate_source_v"
echo "gain = $gain"
echo "tau_ns = $tau_ns"
echo "gain_top = $gain_top"
echo "sf_top_v = $sf_top_v"
.endc
.end
