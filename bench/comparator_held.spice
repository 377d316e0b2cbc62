* Comparator held in a static phase
* Takes az (1 for the reset phase, 0 for the compare phase), hold_a, hold_b and
* rhold, and loads the follower output sf.

* static phases
Vaz1 az1_src 0 {az*vddd}
Raz1 az1_src az1 1k
Vaz1n az1n_src 0 {(1-az)*vddd}
Raz1n az1n_src az1_n 1k
Vaz2 az2_src 0 {az*vddd}
Raz2 az2_src az2 1k
Vaz2n az2n_src 0 {(1-az)*vddd}
Raz2n az2n_src az2_n 1k
Vstep step_src 0 {(1-az)*vddd}
Rstep step_src step 1k
Vstepn stepn_src 0 {az*vddd}
Rstepn stepn_src step_n 1k
Vvth vth_src 0 0.025
Rvth vth_src vth 1k
Xcomparator sf vth az1 az1_n az2 az2_n step step_n decision vbp vbn vdda vddd 0 comparator
Xw_decision decision 0 cparasitic c=1f

* hold the floating nodes at their zeroed voltages
Rhold_a xcomparator.a hold_a_src {rhold}
Vhold_a hold_a_src 0 {hold_a}
Rhold_b xcomparator.b hold_b_src {rhold}
Vhold_b hold_b_src 0 {hold_b}

* Start the operating point from the held voltages. Without this guess the
* compare-phase point of the loop bench at ss_cold with Cd 0 fell back to a
* transient one that left the comparator input off its zero.
.nodeset v(xcomparator.a)={hold_a} v(xcomparator.b)={hold_b}
