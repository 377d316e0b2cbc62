* Auto-zeroed two-stage comparator
.subckt comparator in vth az1 az1_n az2 az2_n step step_n out vbp vbn vdda vddd vss

* input coupling and threshold step
* Cc is ten units of Cth's size, about 40 fF with their edges, so that the
* threshold step ratio tracks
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
XCth a plate cap_cmim w=1.58u l=1.58u ; 4 fF, a tenth of Cc, so the step at a is a tenth of vth
XSth_n plate step_n vth vss sg13_lv_nmos w=0.3u l=0.13u ; vth is near ground, so the NMOS carries it
XSth_p plate step vth vdda sg13_lv_pmos w=0.3u l=0.13u ; covers a trimmed vth well above ground
XSgnd plate step vss vss sg13_lv_nmos w=0.3u l=0.13u ; a PMOS would pass nothing at vss

* stage 1, common source
XM1 out1 a vss vss sg13_lv_nmos w=2u l=0.3u ; zero point 0.31 V at tt, 0.39 V at ss_cold
XM1d out1 out1 vss vss sg13_lv_nmos w=0.15u l=1u ; weak diode sets the gain near 10 and clamps the wrong side
XL1 out1 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2 ; 2 uA from vbp

* stage 1 zero switch with dummies on the floating node
* The NMOS dummy is wider than half the switch on purpose. Its extra charge
* lifts a when az1 opens and lowers the switching point at a vth of zero, so
* that the extracted channel still reaches 600 e with a vth above zero at the
* slow corner.
XS1n out1 az1 a vss sg13_lv_nmos w=0.3u l=0.13u
XS1p out1 az1_n a vdda sg13_lv_pmos w=0.3u l=0.13u
XD1n a az1_n a vss sg13_lv_nmos w=0.22u l=0.13u
XD1p a az1 a vdda sg13_lv_pmos w=0.15u l=0.13u

* stage 2, AC-coupled self-biased inverter: its zero is its own trip point,
* which follows the and2's trip point over corners (an NMOS stage with a current
* load sat 0.2 V below the and2's trip at ff_hot and above it at ss_cold)
XC2 b out1 cap_cmim w=3.6u l=3.6u ; 20 fF, several times the gate load of the inverter
XM2 out2 b vss vss sg13_lv_nmos w=0.2u l=1u ; self-biased at its trip point in the reset phase
XL2 out2 b vdda vdda sg13_lv_pmos w=0.45u l=1u ; holds the trip a little under the and2's, which cuts its crossover current

* stage 2 zero switch with half-size dummies on the floating node
XS2n out2 az2 b vss sg13_lv_nmos w=0.3u l=0.13u
XS2p out2 az2_n b vdda sg13_lv_pmos w=0.3u l=0.13u
XD2n b az2_n b vss sg13_lv_nmos w=0.15u l=0.13u
XD2p b az2 b vdda sg13_lv_pmos w=0.15u l=0.13u

* output gate, held low while stage 2 sits at its zero
Xgate out out2 az2_n vddd vss sg13g2_and2_1

.ends comparator
