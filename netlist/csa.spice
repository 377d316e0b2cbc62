* Charge-sensitive amplifier
.subckt csa in out vbp vdda vss

* input branch
XMinput cascode in vss vss sg13_lv_nmos w=10u l=0.3u ng=4 ; weak inversion at 4 uA for a gate load of 7 fF
XMcascode out boost cascode vss sg13_lv_nmos w=4u l=1u ; 1 um length keeps Vt low and the cascode node small
XMload out vbp vdda vdda sg13_lv_pmos w=16u l=2u ng=16 ; 4 uA from vbp, 1 um fingers as in the bias reference

* booster
XMbooster boost cascode vss vss sg13_lv_nmos w=1u l=2u ; long channel puts the cascode node near 0.3 V at every corner
XMboostload boost vbp vdda vdda sg13_lv_pmos w=2u l=2u ; 0.5 uA from vbp
.ends csa
