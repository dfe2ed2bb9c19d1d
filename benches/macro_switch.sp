Akeno macro, switch from a 0.7 V pad to a 1.7 V pad through the board's supply network
.include ../cells/akeno.spice
.include macro_board.inc

* the chip's own logic drives the inputs from the die's supplies
vclk clk_in avss pulse(0 {dvdd} 25n 1n 1n 24n 50n)
xbclk clk clk_in dvdd avss sg13g2_buf_1
xbrst rst_n rst_in dvdd avss sg13g2_buf_1
xben en en_in dvdd avss sg13g2_buf_1
xbsel0 sel0 sel0_in dvdd avss sg13g2_buf_1
xbsel1 sel1 sel1_in dvdd avss sg13g2_buf_1
xbphase phase phase_in dvdd avss sg13g2_buf_1
xdut pad0 pad1 pad2 pad3 out ibias clk rst_n en sel0 sel1 phase rdy avdd avss dvdd_macro akeno

* the macro's own DVDD current, apart from the input buffers on the same node
vddmacro dvdd dvdd_macro 0

* reset to 100 ns, enable at 150 ns, SEL moves to 1 at 1300 ns and is taken at 1325 ns
* SEL moves once the buffer has woken (about 0.8 us after EN) and while the wake count still runs,
* so RDY follows the settle count at 2275 ns and the record needs 2.85 us of 0.1 ns steps, not 3.8
vrst rst_in avss pwl(0 0 100n 0 101n {dvdd})
ven en_in avss pwl(0 0 150n 0 151n {dvdd})
vsel0 sel0_in avss pwl(0 0 1300n 0 1301n {dvdd})
vsel1 sel1_in avss 0
vphase phase_in avss 0

* the kit flip-flops stop ngspice with 'timestep too small' at clock edges unless the step stays
* at most 0.1 ns (doc/failures.rst)
.control
* currents converge to 100 pA, four decades under the smallest that the bench reads
option method=gear klu abstol=1e-10
save v(out) v(avss) v(rdy) v(clk) i(vddmacro)
tran 5n 2850n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata macro_switch.txt v(out) v(avss) v(rdy) v(clk) i(vddmacro)
.endc
.end
