Akeno power-up with the analog supply first and with the core supply first, clock held low
.include ../cells/akeno.spice

* A converter holds its clock while its own supply comes up. With the clock held the bench finishes
* at 1 ns steps at every corner, where a running clock stopped ngspice at ss_cold (doc/failures.rst, failure 6).
* The clock's driver is a kit buffer with its input low; a tie cell there stopped ngspice at ss_cold
* once the routed controller's clock tree hung on it (doc/failures.rst, failure 21).
xbclk clk 0 dvdd 0 sg13g2_buf_1

.include powerup.inc
.end
