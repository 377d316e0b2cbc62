* Pixel power over nine crossings
.control
* average vdda and vddd of the pixel over crossings 1 to 9, with 1 ke hits
* in 3 and 6
alterparam top = 1
reset
save hit vdda#branch vddd#branch vdda vddd
tran 20p 250n 0 50p
meas tran ia avg vdda#branch from=25n to=250n
meas tran id avg vddd#branch from=25n to=250n
meas tran va find v(vdda) at=100n
meas tran vd find v(vddd) at=100n
meas tran d3 find v(hit) at=102.5n
meas tran d6 find v(hit) at=177.5n
let power_vdda_uw = -ia * va * 1e6
let power_vddd_uw = -id * vd * 1e6
let power_uw = power_vdda_uw + power_vddd_uw
let hits_seen = (d3 gt 0.5) + (d6 gt 0.5)
if vth_edge gt 0
  echo "note: the vth search ran into its bracket, so the power is not judged"
  let power_uw = 1000
end
echo "power_vdda_uw = $&power_vdda_uw"
echo "power_vddd_uw = $&power_vddd_uw"
echo "power_uw = $&power_uw"
echo "hits_seen = $&hits_seen"
.endc
