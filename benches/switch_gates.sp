Akeno switch from a 0.7 V pad to a 1.7 V pad, controller on transistors
.include ../cells/akeno.spice
.include path_pads.inc
.include switch_sources.inc

* the kit flip-flops stop ngspice with 'timestep too small' at random clock edges unless the step
* stays at most 0.1 ns, a tenth of the 1 ns clock edge (doc/failures.rst); KLU keeps ss_cold in time
.control
option method=gear klu
save v(out) v(rdy)
tran 5n 3800n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(out) v(rdy)
.endc
.end
