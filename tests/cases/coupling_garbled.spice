.subckt pixel_channel in cal clk rst_n vth hit vdda vddd vss
Cw0 az1 xcomparator_a 4.5e-17
Cw1 step xcomparator_a ten
.ends pixel_channel
