* Comparator phase generator
.subckt phase_gen clk clk_ff az1 az1_n az2 az2_n strobe_n vddd vss

* Delay clk's rising edge with an RC on the clock line, past the latch's
* resolve time at the slow corner. The nand2 passes the falling edge at once
* through its clk input, so the zeros are still released 0.2 ns after clk
* falls. The rhigh resistance rises at cold and at the slow corner, as the
* latch slows.
XRdelay clk clk_late vss rhigh w=0.5u l=8u b=5 ; about 130 kOhm
Xaz1_n az1_n clk clk_late vddd vss sg13g2_nand2_1
Xaz1 az1 az1_n vddd vss sg13g2_inv_1

* flip-flop clock, with the zero switches' closing
Xclk_ff clk_ff az1_n vddd vss sg13g2_inv_1

* open az2 just after az1 through a two-high stack
Xaz2 az2 vddd az1_n vddd vss sg13g2_nand2_1
Xaz2_n az2_n az2 vddd vss sg13g2_inv_1

* Strobe the latch on clk's rising edge and reset it when az2 closes, after
* the flip-flops' hold.
Xstrobe strobe_n clk az2_n vddd vss sg13g2_nand2_1

.ends phase_gen
