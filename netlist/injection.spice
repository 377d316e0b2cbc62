* Injection switch
.subckt injection cal_line cal enable enable_n vdda vss

* transmission gate
XSpass_n cal_line enable cal vss sg13_lv_nmos w=0.3u l=0.13u ; carries the 0 to 0.2 V range, under 7 kOhm at ss_cold, so 11 fF settles in about 0.2 ns
XSpass_p cal_line enable_n cal vdda sg13_lv_pmos w=0.3u l=0.13u ; nearly off this close to ground, but its overlap charge offsets the NMOS's on the enable edges

* plate hold while disabled
XShold cal enable_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum width, it only sinks the off gate's leakage and coupling

.ends injection
