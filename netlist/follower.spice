* Source follower
.subckt follower in out vbn vdda vss
XMfollow vdda in out vss sg13_lv_nmos w=4u l=1u ng=2 ; W/L of 4 keeps it in weak inversion, so it settles faster at the same current
XMsink out vbn vss vss sg13_lv_nmos w=3u l=2u ; 0.75 uA from vbn

* Band-limit the output to keep follower and sink noise out of the
* band up to 1 GHz. The pole stays near 2.3 ns, inside the decision budget.
* The output must also be settled when the comparator stores its next zero
* after a large hit, so the filter is no larger than the ENC needs.
XCfilter out vss cap_cmim w=4.7u l=4.7u ; 34 fF
.ends follower
