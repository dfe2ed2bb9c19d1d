Akeno power-up with the analog supply first and with the core supply first, clock held low
.include ../cells/akeno.spice

* A converter holds its clock while its own supply comes up. With the clock held the bench finishes
* at 1 ns steps at every corner, where a running clock stopped ngspice at ss_cold (doc/failures.rst, failure 6).
xtclk clk dvdd 0 sg13g2_tielo

.include powerup.inc
.end
