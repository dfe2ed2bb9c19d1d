* supplies, bias current, pads and load
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.include pads.inc

* 20 MHz clock, rising edges at 25 ns + k 50 ns; inputs move at multiples of 50 ns
vclk clk_in 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
xbclk clk clk_in dvdd 0 sg13g2_buf_1
xbrst rst_n rst_in dvdd 0 sg13g2_buf_1
xben en en_in dvdd 0 sg13g2_buf_1
xbsel0 sel0 sel0_in dvdd 0 sg13g2_buf_1
xbsel1 sel1 sel1_in dvdd 0 sg13g2_buf_1
xbphase phase phase_in dvdd 0 sg13g2_buf_1
xdut pad0 pad1 pad2 pad3 out ibias clk rst_n en sel0 sel1 phase rdy avdd 0 dvdd akeno
