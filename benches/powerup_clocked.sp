Akeno power-up with the analog supply first and with the core supply first, clock running
.include ../cells/akeno.spice

vclk clk_in 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
xbclk clk clk_in dvdd 0 sg13g2_buf_1

* the kit flip-flops stop ngspice with 'timestep too small' at random clock edges unless the step
* stays at most 0.1 ns, a tenth of the 1 ns clock edge (doc/failures.rst)
.control
let max_step = 0.1n
.endc
.include powerup.inc
.end
