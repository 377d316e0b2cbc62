Threshold at a fixed global vth

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.025
.param q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include bench/channel_fixture.spice
Xdut in cal clk rst_n vth hit vdda vddd 0 pixel_channel

.control
let q_lo = 100
let q_hi = 1400
let q_steps = 9
.endc
.include bench/charge_search.spice

.control
if q_edge gt 0
  echo "note: the charge search ran into its bracket"
  let q_found = 1e6
end
echo "threshold_e = $&q_found"
.endc
.end
