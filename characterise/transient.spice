Transient of one hit

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.025
.param q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include netlist/pixel.spice
.include build/logic/pixel_logic.spice
.include bench/channel_fixture.spice
.include bench/pixel_dut.spice

.control
let qsearch = 600
let vth_lo = 0
let vth_hi = 0.2
.endc
.include bench/vth_search.spice

.control
* write a 1 ke hit in crossing 2 on the pixel
alterparam top = 1
alterparam q2 = 1000
reset
save clk hit xpixel.xchannel.out xpixel.xchannel.sf xpixel.xchannel.xcomparator_out2 xpixel.decision
tran 20p 100n 0 50p
wrdata hit_transient.txt v(clk) v(xpixel.xchannel.out) v(xpixel.xchannel.sf) v(xpixel.xchannel.xcomparator_out2) v(xpixel.decision) v(hit)
meas tran reported find v(hit) at=76n
let vth_mv = vth_found * 1000
echo "vth_mv = $&vth_mv"
echo "reported = $&reported"
.endc
.end
