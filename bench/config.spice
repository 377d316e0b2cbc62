Pixel mask and test injection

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
let masked_errors = 0
let inject_errors = 0
alterparam top = 1

* mask the pixel, then send 1 ke hits in crossings 2 and 3
echo "masked pixel, 1 ke hits in crossings 2 and 3"
alterparam cfg_first = 0
alterparam cfg_second = 1
alterparam q2 = 1000
alterparam q3 = 1000
reset
save hit xpixel.decision xpixel.inject
tran 20p 127n 0 50p
meas tran m1 find v(hit) at=51n
meas tran m2 find v(hit) at=76n
meas tran m3 find v(hit) at=101n
meas tran m4 find v(hit) at=126n
meas tran seen2 find v(xpixel.decision) at=76n
meas tran seen3 find v(xpixel.decision) at=101n
let masked_errors = (m1 gt 0.5) + (m2 gt 0.5) + (m3 gt 0.5) + (m4 gt 0.5)
let masked_errors = masked_errors + (seen2 lt 0.5) + (seen3 lt 0.5)
echo "masked: hit $&m2 $&m3, decisions under the mask $&seen2 $&seen3"
destroy

* Enable the injection and fall by 1 ke on cal (1000 e over the 11 fF of
* Cinj, 14.57 mV) 1.5 ns into crossing 2's
* compare phase. The rise that comes first, in crossing 1's reset phase,
* injects the opposite charge, which moves the CSA output away from a hit.
echo "enabled injection, 1 ke step on cal in crossing 2"
alterparam q2 = 0
alterparam q3 = 0
alterparam cfg_first = 1
alterparam cfg_second = 0
alterparam vcal = 14.57m
reset
save hit xpixel.inject
tran 20p 127n 0 50p
meas tran e1 find v(hit) at=51n
meas tran e2 find v(hit) at=76n
meas tran e3 find v(hit) at=101n
meas tran e4 find v(hit) at=126n
meas tran enabled find v(xpixel.inject) at=35n
let inject_errors = (e1 gt 0.5) + (e2 lt 0.5) + (e3 gt 0.5) + (e4 gt 0.5) + (enabled lt 0.5)
echo "enabled: hit $&e1 $&e2 $&e3 $&e4"
destroy

* the same step on a pixel whose injection stays disabled
echo "disabled injection, the same step"
alterparam cfg_first = 0
reset
save hit xpixel.inject
tran 20p 127n 0 50p
meas tran n1 find v(hit) at=51n
meas tran n2 find v(hit) at=76n
meas tran n3 find v(hit) at=101n
meas tran n4 find v(hit) at=126n
let inject_errors = inject_errors + (n1 gt 0.5) + (n2 gt 0.5) + (n3 gt 0.5) + (n4 gt 0.5)
echo "disabled: hit $&n1 $&n2 $&n3 $&n4"

if vth_edge gt 0
  echo "note: the vth search ran into its bracket, so the patterns are not judged"
  let masked_errors = masked_errors + 6
  let inject_errors = inject_errors + 6
end
let vth_mv = vth_found * 1000
echo "vth_mv = $&vth_mv"
echo "masked_errors = $&masked_errors"
echo "inject_errors = $&inject_errors"
.endc
.end
