Threshold shift with detector leakage
* The switching charge at one fixed vth, without leakage and with 0.5 nA of
* leakage, whose operating point the Krummenacher network absorbs.

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.025
.param q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include bench/channel_fixture.spice

.control
let q_lo = 100
let q_hi = 1400
.endc
.include bench/charge_search.spice

.control
let q_dry = q_found
let edge_dry = q_edge
alterparam ileak = 0.5n
.endc
.include bench/charge_search.spice

.control
let q_leak = q_found
let shift_e = abs(q_leak - q_dry)
if edge_dry + q_edge gt 0
  echo "note: a charge search ran into its bracket"
  let shift_e = 1e6
end
echo "threshold_dry_e = $&q_dry"
echo "threshold_leak_e = $&q_leak"
echo "shift_e = $&shift_e"
.endc
.end
