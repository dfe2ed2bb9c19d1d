Akeno power-up with the analog supply first and with the core supply first, clock held low
.include ../cells/akeno.spice

* A converter holds its clock while its own supply comes up. With the clock held the bench finishes
* at a 1 ns step; at every corner the kit flip-flops need 0.1 ns only while they toggle.
xtclk clk dvdd 0 sg13g2_tielo

.control
let max_step = 1n
.endc
.include powerup.inc
.end
