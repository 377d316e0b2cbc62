* Krummenacher feedback
.subckt feedback in out comp vbl vkt vdda vss

* feedback capacitor
XCf out in cap_cmim w=2.53u l=2.53u ; 10 fF with the edge term

* differential pair on its own well
XMtail1 t1 vkt vdda vdda sg13_lv_pmos w=1u l=1u ; I_K from ten series units of the vkt diode
XMtail2 t2 vkt t1 vdda sg13_lv_pmos w=1u l=1u
XMtail3 t3 vkt t2 vdda sg13_lv_pmos w=1u l=1u
XMtail4 t4 vkt t3 vdda sg13_lv_pmos w=1u l=1u
XMtail5 t5 vkt t4 vdda sg13_lv_pmos w=1u l=1u
XMtail6 t6 vkt t5 vdda sg13_lv_pmos w=1u l=1u
XMtail7 t7 vkt t6 vdda sg13_lv_pmos w=1u l=1u
XMtail8 t8 vkt t7 vdda sg13_lv_pmos w=1u l=1u
XMtail9 t9 vkt t8 vdda sg13_lv_pmos w=1u l=1u
XMtail10 tail vkt t9 vdda sg13_lv_pmos w=1u l=1u
XMreturn in vbl tail tail sg13_lv_pmos w=0.5u l=1u ; small gate, see the tail capacitor
XMsense slow out tail tail sg13_lv_pmos w=0.5u l=1u ; matches XMreturn

* Hold the tail node. A large step at out drives charge through the gate of
* XMsense into the tail well, and without this capacitor the tail rose 0.1 V
* and dumped that charge into in through XMreturn over the next crossings.
XCtail_hold tail vdda cap_cmim w=8u l=8u ; 96 fF

* slow mirror
XMdiode slow slow vss vss sg13_lv_nmos w=0.3u l=20u ; narrow and long, so VGS is near 0.1 V and the diode saturates
XMmirror comp slow vss vss sg13_lv_nmos w=0.3u l=20u ; matches XMdiode
XCk slow vss cap_cmim w=9.95u l=9.95u ; 150 fF, holds the mirror through a compare phase after a large hit
.ends feedback
