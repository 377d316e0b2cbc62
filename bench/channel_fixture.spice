* Channel test fixture

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* crossing clock, high for the reset phase; a crossing is 25 ns
Vclk clk_src 0 PULSE({vddd} 0 12.45n 100p 100p 12.4n 25n)
Rclk clk_src clk 1k

* reset low for the first crossing
Vrst rst_src 0 PWL(0 0 20n 0 20.2n {vddd})
Rrst rst_src rst_n 1k

* threshold
Vvth vth_src 0 {vth}
Rvth vth_src vth 1k

* sensor
Cd in 0 {cd}
Ileak in 0 {ileak}

* calibration line, rising by vcal at tcal_up and falling back at tcal_down
.param vcal=0 tcal_up=30n tcal_down=64n
Vcal cal_src 0 PWL(0 0 {tcal_up} 0 {tcal_up + 1n} {vcal} {tcal_down} {vcal} {tcal_down + 1n} 0)
Rcal cal_src cal 1k

* Shift two configuration bits between the release of rst_n and the end of
* the reset crossing, so that the shift stays out of the power bench's
* window. The first bit ends in the injection enable and the second in the
* mask.
.param cfg_first=0 cfg_second=0
Vcfg_clk cfg_clk_src 0 PWL(0 0 21n 0 21.2n {vddd} 21.8n {vddd} 22n 0 23n 0 23.2n {vddd} 23.8n {vddd} 24n 0)
Rcfg_clk cfg_clk_src cfg_clk 1k
Vcfg_in cfg_in_src 0 PWL(0 0 20.3n 0 20.5n {cfg_first * vddd} 22.2n {cfg_first * vddd} 22.4n {cfg_second * vddd})
Rcfg_in cfg_in_src cfg_in 1k

* hits: electrons collected 1.5 ns into each compare phase, 0.5 ns of charge
.param qe=1.602176634e-19 thit=0.5n
Ihit1 in 0 PULSE(0 {q1*qe/thit} 39n 0.2n 0.2n 0.3n 1)
Ihit2 in 0 PULSE(0 {q2*qe/thit} 64n 0.2n 0.2n 0.3n 1)
Ihit3 in 0 PULSE(0 {q3*qe/thit} 89n 0.2n 0.2n 0.3n 1)
Ihit4 in 0 PULSE(0 {q4*qe/thit} 114n 0.2n 0.2n 0.3n 1)
Ihit5 in 0 PULSE(0 {q5*qe/thit} 139n 0.2n 0.2n 0.3n 1)
Ihit6 in 0 PULSE(0 {q6*qe/thit} 164n 0.2n 0.2n 0.3n 1)
Ihit7 in 0 PULSE(0 {q7*qe/thit} 189n 0.2n 0.2n 0.3n 1)
Ihit8 in 0 PULSE(0 {q8*qe/thit} 214n 0.2n 0.2n 0.3n 1)
Ihit9 in 0 PULSE(0 {q9*qe/thit} 239n 0.2n 0.2n 0.3n 1)
