Empty crossings after a large hit

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.08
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
* run empty (reset), empty, 20 ke, then empty crossings on the pixel
alterparam top = 1
alterparam q2 = 20000
reset
save hit
tran 20p 202n 0 50p
meas tran d0 find v(hit) at=26n
meas tran d1 find v(hit) at=51n
meas tran d2 find v(hit) at=76n
meas tran d3 find v(hit) at=101n
meas tran d4 find v(hit) at=126n
meas tran d5 find v(hit) at=151n
meas tran d6 find v(hit) at=176n
meas tran d7 find v(hit) at=201n

* count crossings reported wrongly
let errors = (d0 gt 0.5) + (d1 gt 0.5) + (d2 lt 0.5) + (d3 gt 0.5) + (d4 gt 0.5) + (d5 gt 0.5) + (d6 gt 0.5) + (d7 gt 0.5)
if vth_edge gt 0
  echo "note: the vth search ran into its bracket, so the pattern is not judged"
  let errors = errors + 8
end
let vth_mv = vth_found * 1000
echo "vth_mv = $&vth_mv"
echo "errors = $&errors"
.endc
.end
