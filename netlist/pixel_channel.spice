* Pixel readout channel
.subckt pixel_channel in cal clk rst_n vth hit vdda vddd vss

* injection
XCinj cal in cap_cmim w=2.66u l=2.66u ; 11 fF: 1.5 fF/um2 plus the 40 aF/um edge

* analog chain
Xbias vbp vbn vkt vbl vdda vss bias
Xcsa in out vbp vdda vss csa
Xfeedback in out in vbl vkt vdda vss feedback
Xfollower out sf vbn vdda vss follower
Xcomparator sf vth az1 az1_n az2 az2_n step step_n decision vbp vbn vdda vddd vss comparator

* phases and decision
Xphase clk clk_ff az1 az1_n az2 az2_n step step_n vddd vss phase_gen
Xlatch hit clk_ff decision rst_n vddd vss sg13g2_dfrbpq_1

.ends pixel_channel
