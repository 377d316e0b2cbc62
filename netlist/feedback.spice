* Krummenacher feedback
.subckt feedback in out comp vbl vkt vdda vss

* feedback capacitor
XCf out in cap_cmim w=2.53u l=2.53u ; 10 fF with the edge term

* differential pair on its own well
XMtail tail vkt vdda vdda sg13_lv_pmos w=1u l=10u ; I_K, the vkt reference size
XMreturn in vbl tail tail sg13_lv_pmos w=1u l=2u ; weak inversion at 1.2 nA, source near vbl plus 0.3 V
XMsense slow out tail tail sg13_lv_pmos w=1u l=2u ; matches XMreturn

* slow mirror
XMdiode slow slow vss vss sg13_lv_nmos w=1u l=10u ; long channel for mirror matching at nanoamperes
XMmirror comp slow vss vss sg13_lv_nmos w=1u l=10u ; matches XMdiode
XCk slow vss cap_cmim w=9.95u l=9.95u ; 150 fF, holds the mirror through a compare phase after a large hit

* estimated wire loads
XCtail tail vss cparasitic c=1f
XCslow slow vss cparasitic c=1f
.ends feedback
