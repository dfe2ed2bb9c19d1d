Akeno power-up with the analog supply first and with the core supply first, clock running
.include ../cells/akeno.spice

* With the clock running, the kit flip-flops stopped ngspice with 'timestep too small' at ss_cold unless
* the step stayed at 0.1 ns (doc/failures.rst, failure 6). This case runs at tt alone, where 1 ns finishes.
vclk clk_in 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
xbclk clk clk_in dvdd 0 sg13g2_buf_1

.include powerup.inc
.end
