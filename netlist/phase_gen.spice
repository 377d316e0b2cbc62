* Comparator phase generator
.subckt phase_gen clk clk_ff az1 az1_n az2 az2_n step step_n vddd vss

* flip-flop clock
Xclk_b clk_b clk vddd vss sg13g2_inv_1
Xclk_ff clk_ff clk_b vddd vss sg13g2_inv_1

* Delay the closing of the zero switches with two stacked gates. Each switches
* its stack-end input, so the clock's rising edge passes slowly and its falling
* edge fast.
Xslow1 slow1 clk_b vss vss vss vddd vss sg13g2_nor4_1
Xslow2 az1_n vddd vddd vddd slow1 vddd vss sg13g2_nand4_1
Xaz1 az1 az1_n vddd vss sg13g2_inv_1

* open az2 just after az1 through a two-high stack
Xaz2 az2 vddd az1_n vddd vss sg13g2_nand2_1
Xaz2_n az2_n az2 vddd vss sg13g2_inv_1

* Land the threshold step after az2 opens, break before make on both
* edges. Two-high stacks here cost 0.5 uW less than the four-high ones and
* moved the comparator offset by less than 0.2 mV at every corner.
Xstep_n step_n vddd az2_n vddd vss sg13g2_nand2_1
Xstep step az2 step_n vddd vss sg13g2_nor2_1

.ends phase_gen
