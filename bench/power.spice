Channel power at 40 MHz

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.025
.param q1=0 q2=0 q3=1000 q4=0 q5=0 q6=1000 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include netlist/pixel.spice
.include build/logic/pixel_logic.spice
.include bench/channel_fixture.spice
.include bench/pixel_dut.spice

* set vth for a 600 e switching point at the corner
.control
let qsearch = 600
let vth_lo = 0
let vth_hi = 0.2
.endc
.include bench/vth_search.spice

.include bench/power_run.spice

.control
let vth_mv = vth_found * 1000
echo "vth_mv = $&vth_mv"
.endc
.end
