* Source follower
.subckt follower in out vbn vdda vss
XMfollow vdda in out vss sg13_lv_nmos w=2u l=2u ; long channel, low Vt keeps the source near 0.19 V at every corner
XMsink out vbn vss vss sg13_lv_nmos w=3u l=2u ; 0.75 uA from vbn

* Band-limit the output to keep follower and sink noise out of the
* band up to 1 GHz. The pole stays near 1.5 ns, inside the decision budget.
XCfilter out vss cap_cmim w=4.42u l=4.42u ; 30 fF
.ends follower
