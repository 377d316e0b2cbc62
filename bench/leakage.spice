Threshold shift with detector leakage

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.025
.param q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include bench/channel_fixture.spice
Xdut in cal clk rst_n vth hit vdda vddd 0 pixel_channel

.control
let q_lo = 100
let q_hi = 1400
let q_steps = 12

* record the slow mirror without leakage
op
let slow_dry_mv = v(xdut.xfeedback.slow) * 1000
set slow_dry_mv = "$&slow_dry_mv"

* return to the constant plot, where the searches keep their vectors
set op_plot = $curplot
setplot const
destroy $op_plot
.endc
.include bench/charge_search.spice

.control
let q_dry = q_found
let edge_dry = q_edge

* The slow mirror must carry the leakage on top of half the tail, so its gate
* voltage shows that the leakage reached the operating point.
alterparam ileak = 0.5n
reset
op
let slow_leak_mv = v(xdut.xfeedback.slow) * 1000
set slow_leak_mv = "$&slow_leak_mv"
set op_plot = $curplot
setplot const
destroy $op_plot
.endc
.include bench/charge_search.spice

.control
let q_leak = q_found
let shift_e = abs(q_leak - q_dry)
if edge_dry + q_edge gt 0
  echo "note: a charge search ran into its bracket"
  let shift_e = 1e6
end
echo "slow_dry_mv = $slow_dry_mv"
echo "slow_leak_mv = $slow_leak_mv"
echo "threshold_dry_e = $&q_dry"
echo "threshold_leak_e = $&q_leak"
echo "shift_e = $&shift_e"
.endc
.end
