* Self-biased reference
* A weak-inversion beta multiplier sets a core current of n*UT*ln(8)/R, which
* scales as T/R. vbp and vbn are the gates of diodes at the reference sizes
* (w=1u l=2u at 0.25 uA). vkt sets I_K in a w=1u l=10u PMOS; vbl is the CSA
* baseline, one follower VGS above a second NMOS diode.
.subckt bias vbp vbn vkt vbl vdda vss

* core
XMn1 n1 n1 vss vss sg13_lv_nmos w=1u l=2u ; diode at 0.25 uA, the vbn reference size
XMn2 p1 n1 sr vss sg13_lv_nmos w=8u l=2u ng=8 ; eight units, ln(8) of weak-inversion VGS across R
XMp1 p1 p1 vdda vdda sg13_lv_pmos w=1u l=2u ; diode at 0.25 uA, the vbp reference size
XMp2 n1 p1 vdda vdda sg13_lv_pmos w=1u l=2u ; matches XMp1, closes the loop
XR1 sr vss vss rppd w=0.5u l=20u b=30 ; 620 um, about 0.32 MOhm for a 0.25 uA core

* The outputs are filtered so that the loads see little core noise in the
* band of the amplifier (1 MHz to 1 GHz): no DC current flows in these
* resistors, so rhigh's temperature coefficient costs nothing.
XRfp p1 vbp vss rhigh w=0.5u l=50u b=14 ; about 2 MOhm
XCfp vbp vdda cap_cmim w=10u l=10u ; 150 fF to vdda, pole near 0.5 MHz
XRfn n1 vbn vss rhigh w=0.5u l=50u b=14 ; about 2 MOhm
XCfn vbn vss cap_cmim w=10u l=10u ; 150 fF, pole near 0.5 MHz

* Krummenacher tail reference: a PMOS diode at the tail size, fed from vbn
* through a long stack that carries about 1/100 of the core current
XMkt vkt vkt vdda vdda sg13_lv_pmos w=1u l=10u ; diode at the tail size
XMk1 vkt n1 k1 vss sg13_lv_nmos w=0.25u l=10u ; stack of thirteen narrow long units sets I_K near 2.4 nA
XMk2 k1 n1 k2 vss sg13_lv_nmos w=0.25u l=10u
XMk3 k2 n1 k3 vss sg13_lv_nmos w=0.25u l=10u
XMk4 k3 n1 k4 vss sg13_lv_nmos w=0.25u l=10u
XMk5 k4 n1 k5 vss sg13_lv_nmos w=0.25u l=10u
XMk6 k5 n1 k6 vss sg13_lv_nmos w=0.25u l=10u
XMk7 k6 n1 k7 vss sg13_lv_nmos w=0.25u l=10u
XMk8 k7 n1 k8 vss sg13_lv_nmos w=0.25u l=10u
XMk9 k8 n1 k9 vss sg13_lv_nmos w=0.25u l=10u
XMk10 k9 n1 k10 vss sg13_lv_nmos w=0.25u l=10u
XMk11 k10 n1 k11 vss sg13_lv_nmos w=0.25u l=10u
XMk12 k11 n1 k12 vss sg13_lv_nmos w=0.25u l=10u
XMk13 k12 n1 vss vss sg13_lv_nmos w=0.25u l=10u
XCkt vkt vdda cap_cmim w=10u l=10u ; 150 fF, holds the tail against its own switching

* CSA baseline: a replica of the follower device over a second NMOS diode
XMlp vbl p1 vdda vdda sg13_lv_pmos w=1u l=10u ; about 0.05 uA from the core gate
XMl1 vbl vbl l1 vss sg13_lv_nmos w=0.3u l=2u ; follower replica at about a fifth of its current density
XMl2 l1 l1 vss vss sg13_lv_nmos w=0.3u l=10u ; 0.28 V, sets the follower output level
XCbl vbl vss cap_cmim w=5u l=5u ; 37 fF, holds the reference gate of the feedback pair

* start-up: with the core off, vbn is low, XMs2 is off and XMs1 holds s high,
* so XMs3 pulls current out of the PMOS diode until vbn rises
XMs1 s vss vdda vdda sg13_lv_pmos w=0.15u l=20u ; a few tens of nA, the only static start-up current
XMs2 s n1 vss vss sg13_lv_nmos w=2u l=2u ; sinks far more than XMs1 once the core runs
XMs3 p1 s n1 vss sg13_lv_nmos w=0.3u l=1u ; kicks the PMOS diode into the vbn diode

.ends bias
