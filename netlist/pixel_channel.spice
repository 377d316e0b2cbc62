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

* estimated wire loads between blocks
Xw_in in vss cparasitic c=3f ; bump pad to the CSA gate
Xw_out out vss cparasitic c=2f ; CSA, feedback and follower
Xw_sf sf vss cparasitic c=2f ; follower to Cc
Xw_decision decision vss cparasitic c=1f
Xw_clk_ff clk_ff vss cparasitic c=1f
Xw_hit hit vss cparasitic c=1f
Xw_vbp vbp vss cparasitic c=3f ; bias lines run to three blocks
Xw_vbn vbn vss cparasitic c=2f
Xw_vkt vkt vss cparasitic c=1f
Xw_vbl vbl vss cparasitic c=1f
Xw_az1 az1 vss cparasitic c=1f
Xw_az1_n az1_n vss cparasitic c=1f
Xw_az2 az2 vss cparasitic c=1f
Xw_az2_n az2_n vss cparasitic c=1f
Xw_step step vss cparasitic c=1f
Xw_step_n step_n vss cparasitic c=1f

.ends pixel_channel
