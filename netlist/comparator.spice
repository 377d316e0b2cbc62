* Auto-zeroed comparator with a clocked latch
.subckt comparator in vth az1 az1_n az2 az2_n strobe_n en en_n out vbp vbn vdda vddd vss

* input coupling and threshold step
* Cc is fifteen units of Cth's size, so that the threshold step ratio tracks
* and kT/C of the stored zero stays near 0.25 mV at node a
XCc1 a in cap_cmim w=1.58u l=1.58u
XCc2 a in cap_cmim w=1.58u l=1.58u
XCc3 a in cap_cmim w=1.58u l=1.58u
XCc4 a in cap_cmim w=1.58u l=1.58u
XCc5 a in cap_cmim w=1.58u l=1.58u
XCc6 a in cap_cmim w=1.58u l=1.58u
XCc7 a in cap_cmim w=1.58u l=1.58u
XCc8 a in cap_cmim w=1.58u l=1.58u
XCc9 a in cap_cmim w=1.58u l=1.58u
XCc10 a in cap_cmim w=1.58u l=1.58u
XCc11 a in cap_cmim w=1.58u l=1.58u
XCc12 a in cap_cmim w=1.58u l=1.58u
XCc13 a in cap_cmim w=1.58u l=1.58u
XCc14 a in cap_cmim w=1.58u l=1.58u
XCc15 a in cap_cmim w=1.58u l=1.58u
XCth a plate cap_cmim w=1.58u l=1.58u ; 4 fF, one unit

* Cancel the step's kick on the follower output. The plate of Ckick rises by
* vth as the Cth plate falls. Ckick is larger than Cth, because stage 1's
* output swings on the step and pulls a further through its Miller
* capacitance, and was sized for the least kick left at the strobe at tt.
XCkick in plate_kick cap_cmim w=2.1u l=2.1u ; about 7 fF

* threshold line, parked at vss when the comparator is disabled
XSen_n vth_en en vth vss sg13_lv_nmos w=0.3u l=0.13u
XSen_p vth_en en_n vth vdda sg13_lv_pmos w=0.3u l=0.13u
XSpark vth_en en_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* plates: Cth on vth and Ckick on vss while az2 is closed, swapped after
XSth_n plate az2 vth_en vss sg13_lv_nmos w=0.3u l=0.13u ; vth is near ground, so the NMOS carries it
XSth_p plate az2_n vth_en vdda sg13_lv_pmos w=0.3u l=0.13u ; covers a high vth
XSgnd plate az2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XSkick_n plate_kick az2_n vth_en vss sg13_lv_nmos w=0.3u l=0.13u
XSkick_p plate_kick az2 vth_en vdda sg13_lv_pmos w=0.3u l=0.13u
XSkick_gnd plate_kick az2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 1, common source
* No diode load: the gain near 20 divides the latch offset at a.
XM1 out1 a vss vss sg13_lv_nmos w=2u l=0.5u ; zero point near 0.29 V at tt, gain near 20
XL1 out1 vbp vdda vdda sg13_lv_pmos w=5u l=2u ng=2 ; 1.25 uA from vbp

* stage 1 zero switch with dummies on the floating node
XS1n out1 az1 a vss sg13_lv_nmos w=0.3u l=0.13u
XS1p out1 az1_n a vdda sg13_lv_pmos w=0.3u l=0.13u
XD1n a az1_n a vss sg13_lv_nmos w=0.15u l=0.13u
XD1p a az1 a vdda sg13_lv_pmos w=0.15u l=0.13u

* reference: stage 1's zeroed output, sampled when az2 opens
XCb b vss cap_cmim w=3.6u l=3.6u ; 20 fF, far above the charge that the zero switch injects
XS2n out1 az2 b vss sg13_lv_nmos w=0.3u l=0.13u
XS2p out1 az2_n b vdda sg13_lv_pmos w=0.3u l=0.13u
XD2n b az2_n b vss sg13_lv_nmos w=0.15u l=0.13u
XD2p b az2 b vdda sg13_lv_pmos w=0.15u l=0.13u

* Isolate the latch inputs while it evaluates. Its tail swings by half the
* supply at the strobe and kicks both gates, and out1 and b would take that
* kick unequally and flip a small decision.
XSg1 out1 strobe_n g1 vss sg13_lv_nmos w=0.3u l=0.13u
XSg2 b strobe_n g2 vss sg13_lv_nmos w=0.3u l=0.13u
XCg1 g1 vss cap_cmim w=2.2u l=2.2u ; 8 fF each, holds the gates against the kick
XCg2 g2 vss cap_cmim w=2.2u l=2.2u

* latch, PMOS input for the low common mode of out1 and b
* strobe_n low evaluates and high resets every node to vss, so nothing draws
* current at rest
XMtail tail strobe_tail vddd vddd sg13_lv_pmos w=2u l=0.13u

* enable: the tail takes strobe_n, or stays off when disabled
XSen_tail_n strobe_tail en strobe_n vss sg13_lv_nmos w=0.3u l=0.13u
XSen_tail_p strobe_tail en_n strobe_n vddd sg13_lv_pmos w=0.3u l=0.13u
XMtail_off strobe_tail en vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XMi1 x1 g1 tail vddd sg13_lv_pmos w=2u l=0.2u ; latch offset near 10 mV, 0.5 mV at a
XMi2 x2 g2 tail vddd sg13_lv_pmos w=2u l=0.2u
XMp1 o1 o2 x1 vddd sg13_lv_pmos w=0.5u l=0.2u
XMp2 o2 o1 x2 vddd sg13_lv_pmos w=0.5u l=0.2u
XMn1 o1 o2 vss vss sg13_lv_nmos w=0.5u l=0.2u
XMn2 o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.2u
XMr1 o1 strobe_n vss vss sg13_lv_nmos w=0.15u l=0.13u
XMr2 o2 strobe_n vss vss sg13_lv_nmos w=0.15u l=0.13u
XMr3 x1 strobe_n vss vss sg13_lv_nmos w=0.15u l=0.13u
XMr4 x2 strobe_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* Output: o1 rises on a hit, o2 on an empty crossing. The decision is o2
* inverted, so out rests high and falls only on an empty crossing. The
* dummy inverter loads o1 the same.
XMout_p out o2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XMout_n out o2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMdummy_p dummy o1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XMdummy_n dummy o1 vss vss sg13_lv_nmos w=0.6u l=0.13u

.ends comparator
