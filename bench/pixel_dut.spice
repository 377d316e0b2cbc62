* Pixel or channel under test

* Run the searches on the channel alone and the patterns on the whole pixel,
* with its injection switch and logic (top = 1).
.param top=0
.if (top == 1)
Xpixel in cal clk rst_n vth cfg_clk cfg_in cfg_out hit vdda vddd 0 pixel
.else
Xdut in cal clk rst_n vth hit vdda vddd 0 pixel_channel
.endif
