Akeno wake-up with a select change at the fourth wake cycle
.include ../cells/akeno_core.spice
.include path_cosim.inc
.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4

* enable at 150 ns, wake edge at 225 ns; SEL moves from 0 to 2 at 400 ns, taken at the fourth wake edge (425 ns)
vrst rst_in 0 pwl(0 0 100n 0 101n {dvdd})
ven en_in 0 pwl(0 0 150n 0 151n {dvdd})
vsel0 sel0_in 0 0
vsel1 sel1_in 0 pwl(0 0 400n 0 401n {dvdd})

* the co-simulated controller loads once a process, so each case is a deck of its own
.control
* currents converge to 100 pA, four decades under the smallest that the bench reads
option method=gear klu abstol=1e-10
save v(out) v(rdy)
tran 5n 2700n 0 1n
set wr_singlescale
set wr_vecnames
wrdata wake_select.txt v(out) v(rdy)
.endc
.end
