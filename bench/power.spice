Channel power at 40 MHz

.param vdd=1.2 vddd=1.2 cd=50f ileak=0 vth=0.025
.param q1=0 q2=0 q3=1000 q4=0 q5=0 q6=1000 q7=0 q8=0 q9=0
.include netlist/pixel_channel.spice
.include netlist/pixel.spice
.include build/logic/pixel_logic.spice
.include bench/channel_fixture.spice
.include bench/pixel_dut.spice
.include netlist/comparator.spice
.include netlist/phase_gen.spice

* Copy the phase generator and the comparator onto supplies of their own, so
* that the phase generator and the comparator's and2 are read apart. The copy
* follows the channel's own follower output and bias lines, and draws nothing
* from the channel's supplies. The flip-flop is what is left of vddd with the
* top-level phase wiring, because a copy of the kit cell would be simulated
* from its schematic.
Vddd_phase vddd_phase 0 {vddd}
Vddd_gate vddd_gate 0 {vddd}
Vdda_copy vdda_copy 0 {vdd}
.if (top == 1)
Esf sf_copy 0 xpixel.xchannel.sf 0 1
Evbp vbp_copy vdda_copy xpixel.xchannel.vbp vdda 1
Evbn vbn_copy 0 xpixel.xchannel.vbn 0 1
.else
Esf sf_copy 0 xdut.sf 0 1
Evbp vbp_copy vdda_copy xdut.vbp vdda 1
Evbn vbn_copy 0 xdut.vbn 0 1
.endif
Xphase_copy clk clk_ff_copy az1_c az1_n_c az2_c az2_n_c step_c step_n_c vddd_phase 0 phase_gen
Xcomparator_copy sf_copy vth az1_c az1_n_c az2_c az2_n_c step_c step_n_c decision_copy vbp_copy vbn_copy vdda_copy vddd_gate 0 comparator
Xw_decision_copy decision_copy 0 cparasitic c=1f

* Set vth for a 600 e switching point at the corner first, because the
* comparator's and2 draws most of its current when its input rests near the
* trip point, and how near depends on the threshold.
.control
let qsearch = 600
let vth_lo = 0
let vth_hi = 0.2
.endc
.include bench/vth_search.spice

.control
* average vdda and vddd of the pixel over crossings 1 to 9, with 1 ke hits
* in 3 and 6
alterparam top = 1
reset
save hit vdda#branch vddd#branch vdda vddd vddd_phase#branch vddd_gate#branch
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
meas tran iphase avg vddd_phase#branch from=25n to=250n
meas tran igate avg vddd_gate#branch from=25n to=250n
let power_phase_uw = -iphase * vd * 1e6
let power_gate_uw = -igate * vd * 1e6
let power_rest_uw = power_vddd_uw - power_phase_uw - power_gate_uw
echo "power_vdda_uw = $&power_vdda_uw"
echo "power_vddd_uw = $&power_vddd_uw"
if vth_edge gt 0
  echo "note: the vth search ran into its bracket, so the power is not judged"
  let power_uw = 1000
end
let vth_mv = vth_found * 1000
echo "vth_mv = $&vth_mv"
echo "power_uw = $&power_uw"
echo "hits_seen = $&hits_seen"
echo "power_phase_uw = $&power_phase_uw"
echo "power_gate_uw = $&power_gate_uw"
echo "power_rest_uw = $&power_rest_uw"
.endc
.end
