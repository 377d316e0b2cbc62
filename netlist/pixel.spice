* Pixel
.subckt pixel in cal clk rst_n vth cfg_clk cfg_in cfg_out hit vdda vddd vss

* channel and its test charge
Xchannel in cal_pixel clk rst_n vth decision vdda vddd vss pixel_channel
Xinjection cal cal_pixel inject inject_n vdda vss injection

* configuration, mask and injection enable
Xlogic rst_n cfg_clk cfg_in cfg_out decision hit inject inject_n vddd vss pixel_logic

* Estimated wire loads. The logic is placed by the flow beside the channel's
* logic row, so these nets are a few tens of um long.
Xw_decision decision vss cparasitic c=2f
Xw_cal_pixel cal_pixel vss cparasitic c=2f
Xw_inject inject vss cparasitic c=2f
Xw_inject_n inject_n vss cparasitic c=2f

.ends pixel
