Akeno switch from a 0.7 V pad to a 1.7 V pad
.include ../cells/akeno_core.spice
.include path_cosim.inc
.include switch_sources.inc

* a 5 ns step moved the settling time by 3 ns at ff_hot, 1 ns keeps it within 0.2 ns
.control
option method=gear klu
save v(out) v(rdy)
tran 5n 3800n 0 1n
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(out) v(rdy)
.endc
.end
