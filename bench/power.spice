Channel power at 40 MHz

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.025
.param q1=0 q2=0 q3=1000 q4=0 q5=0 q6=1000 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include bench/channel_fixture.spice

.control
* average vdda and vddd over crossings 1 to 9, with 1 ke hits in 3 and 6
save hit vdda#branch vddd#branch vdda vddd
tran 20p 250n 0 50p
meas tran ia avg vdda#branch from=25n to=250n
meas tran id avg vddd#branch from=25n to=250n
meas tran va find v(vdda) at=100n
meas tran vd find v(vddd) at=100n
meas tran d3 find v(hit) at=101n
meas tran d6 find v(hit) at=176n
let power_vdda_uw = -ia * va * 1e6
let power_vddd_uw = -id * vd * 1e6
let power_uw = power_vdda_uw + power_vddd_uw
let hits_seen = (d3 gt 0.5) + (d6 gt 0.5)
echo "power_vdda_uw = $&power_vdda_uw"
echo "power_vddd_uw = $&power_vddd_uw"
echo "power_uw = $&power_uw"
echo "hits_seen = $&hits_seen"
.endc
.end
