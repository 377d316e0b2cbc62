* Coupling case: a channel whose wiring adds to its comparator's own
.subckt comparator in vth az1 az1_n az2 az2_n step step_n out vbp vbn vdda vddd vss
Cw0 a az1 30a
Cw1 a step 1.0e-17
Cw2 az2_n b 6.9e-17
Cw3 a vss 2.2f
.ends comparator
.subckt pixel_channel in cal clk rst_n vth hit vdda vddd vss
Cw0 az1 xcomparator_a 4.5e-17
Cw1 step xcomparator_a 1.0e-17
Cw2 az2_n xcomparator_b 6.0e-17
Cw3 xcomparator_b decision 7e-18
Cw4 vss xcomparator_a 2.2e-15
Cw5 in xcomparator_a 1e-18
Cw6 vbp vdda 1f
.ends pixel_channel
