Akeno switch from a 0.7 V pad to a 1.7 V pad
.include ../cells/akeno_core.spice
.include path_cosim.inc
.include switch_sources.inc

* a 5 ns step moved the settling time by 3 ns at ff_hot, 1 ns keeps it within 0.2 ns
.control
* currents converge to 100 pA, four decades under the smallest that the bench reads
option method=gear klu abstol=1e-10
save v(out) v(rdy)
tran 5n 3800n 0 1n
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(out) v(rdy)
.endc
.end
