* supplies, bias current, pads through 1 kohm and 2 pF, 4 pF load
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the 10 uA reference with 100 Mohm of output resistance; an ideal source left the operating point
* unsolved at fs and -40 C (doc/failures.rst)
ib 0 ibias 10u
rib ibias 0 100meg
vsrc0 src0 0 {vp0}
vsrc1 src1 0 {vp1}
vsrc2 src2 0 {vp2}
vsrc3 src3 0 {vp3}
rsrc0 src0 pad0 1k
rsrc1 src1 pad1 1k
rsrc2 src2 pad2 1k
rsrc3 src3 pad3 1k
cpad0 pad0 0 2p
cpad1 pad1 0 2p
cpad2 pad2 0 2p
cpad3 pad3 0 2p
cload out 0 4p

* 20 MHz clock, rising edges at 25 ns + k 50 ns; inputs move at multiples of 50 ns
vclk clk_in 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
xbclk clk clk_in dvdd 0 sg13g2_buf_1
xbrst rst_n rst_in dvdd 0 sg13g2_buf_1
xben en en_in dvdd 0 sg13g2_buf_1
xbsel0 sel0 sel0_in dvdd 0 sg13g2_buf_1
xbsel1 sel1 sel1_in dvdd 0 sg13g2_buf_1
xdut pad0 pad1 pad2 pad3 out ibias clk rst_n en sel0 sel1 rdy avdd 0 dvdd 0 akeno
