* Self-biased reference
.subckt bias vbp vbn vkt vbl vdda vss

* core, weak-inversion beta multiplier
XMn1 vbn vbn vss vss sg13_lv_nmos w=1u l=2u ; diode at 0.3 uA, the vbn reference size
XMn2 vbp vbn sr vss sg13_lv_nmos w=8u l=2u ng=8 ; eight units put n*UT*ln(8) across R
XMp1 vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u ; diode at 0.25 uA, the vbp reference size
XMp2 vbn vbp vdda vdda sg13_lv_pmos w=1u l=2u ; matches XMp1
XR1 sr vss vss rppd w=0.5u l=20u b=30 ; about 0.32 MOhm for a 0.25 uA core

* Filter vbp with a capacitor on the diode's own 1/gm instead of a series
* resistor, which kept the loads from settling within 20 us of start-up and
* would add as much noise as the diode.
XCbp vbp vdda cap_cmim w=12u l=12u ; 215 fF to vdda, beside the load gates
XCbn vbn vss cap_cmim w=6u l=6u ; 55 fF

* Krummenacher tail reference
* The diode is a tail unit 1.4 times as wide, at 14 times the tail current,
* which keeps the gate node fast at nanoamperes. The tail is 1.8 nA at tt so
* that the return ramp holds at ff_hot over mismatch samples.
XMkn vkt vbn vss vss sg13_lv_nmos w=0.3u l=19u ; W/L of XMn1 over 32, about 23 nA
XMkt vkt vkt vdda vdda sg13_lv_pmos w=1.4u l=1u ; 1.4 tail units wide, so I_K is 1/14 of this

* CSA baseline, one follower VGS above a PTAT drop
* The core current is n*UT*ln(8)/R, so its drop on a second resistor rises
* with temperature and offsets the rise of the follower VGS at cold.
XMlp vbl vbp vdda vdda sg13_lv_pmos w=0.5u l=2u ; half the core current
XMl1 vbl vbl l1 vss sg13_lv_nmos w=0.75u l=2u ; follower replica at a third of its current density
XRl l1 vss vss rhigh w=0.5u l=20u b=25 ; about 1.4 MOhm, 0.18 V at tt
XCbl vbl vss cap_cmim w=5u l=5u ; 37 fF, holds the reference gate of the feedback pair

* start-up
* With the core off, vbp sits at vdda and vbn at vss, so sn is low, XMs1
* holds s high, and XMs3 and XMs6 pull vbp and vkt down into vbn. XMs4
* copies the PMOS diode's current onto the light node sn, so the kick backs
* off as soon as the diode carries about 60 % of the operating current,
* instead of waiting for the heavily loaded vbn, which let the core overshoot
* tenfold. Both kick devices return to vbn, whose 0.2 to 0.3 V holds them
* off at ff_hot, where a source at vss leaked nanoamperes into vkt.
XMs1 s vss vdda vdda sg13_lv_pmos w=0.15u l=20u ; 0.22 to 0.38 uA, tracks the core over corners
XMs4 sn vbp vdda vdda sg13_lv_pmos w=0.5u l=2u ; half the core into a light node, which follows vbp within tens of ns
XMs5 sn sn vss vss sg13_lv_nmos w=1u l=1u
XMs2 s sn vss vss sg13_lv_nmos w=4u l=1u ; twice the core against XMs1, so s rests under 25 mV
XMs3 vbp s vbn vss sg13_lv_nmos w=0.3u l=2u ; a few uA, enough to pull vbp down without a large overshoot of the core
XMs6 vkt s vbn vss sg13_lv_nmos w=0.3u l=0.5u ; pulls vkt under its operating point, so the tail stack fills in tens of ns

.ends bias
