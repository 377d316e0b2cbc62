* Comparator phase generator
.subckt phase_gen clk clk_ff az1 az1_n az2 az2_n strobe_n vddd vss

* Delay the flip-flop clock and the closing of the zero switches with six
* stacked gates, past the latch's resolve time at the slow corner. Each
* switches its stack-end input, so the clock's rising edge passes slowly and
* its falling edge fast.
Xslow1 slow1_n vddd vddd vddd clk vddd vss sg13g2_nand4_1
Xslow2 slow2 slow1_n vss vss vss vddd vss sg13g2_nor4_1
Xslow3 slow3_n vddd vddd vddd slow2 vddd vss sg13g2_nand4_1
Xslow4 slow4 slow3_n vss vss vss vddd vss sg13g2_nor4_1
Xslow5 slow5_n vddd vddd vddd slow4 vddd vss sg13g2_nand4_1
Xslow6 az1 slow5_n vss vss vss vddd vss sg13g2_nor4_1
Xaz1_n az1_n az1 vddd vss sg13g2_inv_1

* flip-flop clock, with the zero switches' closing
Xclk_ff clk_ff az1_n vddd vss sg13g2_inv_1

* open az2 just after az1 through a two-high stack
Xaz2 az2 vddd az1_n vddd vss sg13g2_nand2_1
Xaz2_n az2_n az2 vddd vss sg13g2_inv_1

* Strobe the latch on clk's rising edge and reset it when az2 closes, after
* the flip-flops' hold.
Xstrobe strobe_n clk az2_n vddd vss sg13g2_nand2_1

.ends phase_gen
