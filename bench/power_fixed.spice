Channel power at 40 MHz and a fixed threshold

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.1
.param q1=0 q2=0 q3=1000 q4=0 q5=0 q6=1000 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include netlist/pixel.spice
.include build/logic/pixel_logic.spice
.include bench/channel_fixture.spice
.include bench/pixel_dut.spice

* Keep the vth of the row, so that every mismatch sample runs at the same
* global threshold as a pixel of a matrix would.
.control
let vth_edge = 0
.endc
.include bench/power_run.spice
.end
