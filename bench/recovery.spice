Recovery after a large hit
* The charge gain comes from a lone 1 ke hit; then, after the 600 e switching
* point is found, crossings 0 to 5 are empty (reset), empty, 20 ke, 1 ke, empty,
* empty. The Krummenacher return is read over crossings 4 and 5 while the
* 20 ke pile-up discharges, as electrons per 12.5 ns compare phase.

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.08
.param q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include bench/channel_fixture.spice

* charge gain at the CSA output
.control
alterparam q1 = 1000
reset
save xdut.out
tran 20p 52n 0 50p
meas tran base find v(xdut.out) at=38.5n
meas tran peak max v(xdut.out) from=39n to=51n
let gain_lone = (peak - base) / 1000

* keep the gain in a variable, since destroy removes this plot's vectors
set gain_lone = "$&gain_lone"
destroy
alterparam q1 = 0
let qsearch = 600
let vth_lo = 0
let vth_hi = 0.2
.endc
.include bench/vth_search.spice

.control
alterparam q2 = 20000
alterparam q3 = 1000
reset
save hit xdut.out
tran 20p 152n 0 50p
meas tran d0 find v(hit) at=26n
meas tran d1 find v(hit) at=51n
meas tran d2 find v(hit) at=76n
meas tran d3 find v(hit) at=101n
meas tran d4 find v(hit) at=126n
meas tran d5 find v(hit) at=151n
meas tran out_early find v(xdut.out) at=101n
meas tran out_late find v(xdut.out) at=149n

* count crossings reported wrongly
let errors = (d0 gt 0.5) + (d1 gt 0.5) + (d2 lt 0.5) + (d3 lt 0.5) + (d4 gt 0.5) + (d5 gt 0.5)
if vth_edge gt 0
  echo "note: the vth search ran into its bracket, so the pattern is not judged"
  let errors = errors + 6
end

* return slope over 48 ns, scaled to one compare phase
let gain_v_per_e = $gain_lone
let ramp_e = abs(out_late - out_early) * (12.5 / 48) / gain_v_per_e
let gain_uv_per_e = gain_v_per_e * 1e6
let vth_mv = vth_found * 1000
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "vth_mv = $&vth_mv"
echo "errors = $&errors"
echo "ramp_e = $&ramp_e"
.endc
.end
