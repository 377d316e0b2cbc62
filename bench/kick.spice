Threshold step kick on the follower output

.param vdd=1.2 vddd=1.2 vth=0
.include netlist/comparator.spice
.include netlist/phase_gen.spice
.include netlist/bias.spice
.include netlist/follower.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias, with the CSA baseline taken from vbl
Xbias vbp vbn vkt vbl vdda 0 bias
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

* follower, driven at the baseline through the CSA's output resistance
Rin vbl in 1meg
Xw_in in 0 cparasitic c=2f
Xfollower in sf vbn vdda 0 follower
Xw_sf sf 0 cparasitic c=2f

* crossing clock, high for the reset phase
Vclk clk_src 0 PULSE({vddd} 0 12.45n 100p 100p 12.4n 25n)
Rclk clk_src clk 1k

* threshold
Vvth vth_src 0 {vth}
Rvth vth_src vth 1k

* comparator, its phases and its load
Xphase clk clk_ff az1 az1_n az2 az2_n strobe_n vddd 0 phase_gen
Xcomparator sf vth az1 az1_n az2 az2_n strobe_n vddd 0 decision vbp vbn vdda vddd 0 comparator
Xw_decision decision 0 cparasitic c=1f

.control
set num_threads=1

* run with vth at zero, then with the step, and compare sf at the strobe
let vth_kick = 0.35
let kick_mv = 1000
let peak_mv = 1000
alterparam vth = 0
reset
save sf strobe_n
tran 20p 51n 0 50p
meas tran t_strobe when v(strobe_n)=0.6 fall=1 td=40n
meas tran sf_quiet find v(sf) at=$&t_strobe
set t_strobe = "$&t_strobe"
set sf_quiet = "$&sf_quiet"
let quiet = v(sf)
set quiet_plot = $curplot
echo "sf at the strobe, vth zero: $sf_quiet"

alterparam vth = $&vth_kick
reset
save sf strobe_n
tran 20p 51n 0 50p
meas tran sf_kicked find v(sf) at=$t_strobe
let kicked_dev = abs(v(sf) - {$quiet_plot}.v(sf))
meas tran peak max kicked_dev from=37n to=50n
echo "sf at the strobe, vth stepped: $&sf_kicked"
let kick_mv = abs(sf_kicked - $sf_quiet) * 1000
let peak_mv = peak * 1000
echo "kick_mv = $&kick_mv"
echo "peak_mv = $&peak_mv"
.endc
.end
