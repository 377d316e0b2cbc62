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

* sensor and injection input
Cd in 0 {cd}
Ileak in 0 {ileak}
Rcal cal 0 1k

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

Xdut in cal clk rst_n vth hit vdda vddd 0 pixel_channel
