Akeno switch from a 0.7 V pad to a 1.7 V pad, 10 kohm sensors
.include ../cells/akeno_core.spice
.include path_cosim.inc
.include switch_sources.inc

* at the select change VIN's charge is shared with the new pad, which recovers through its source
.control
* currents converge to 100 pA, four decades under the smallest that the bench reads
option method=gear klu abstol=1e-10
alter rsrc0 = 10k
alter rsrc1 = 10k
alter rsrc2 = 10k
alter rsrc3 = 10k
save v(out) v(rdy)
tran 5n 3800n 0 1n
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(out) v(rdy)
.endc
.end
