Akeno four-channel scan from reset, 2 us a channel
.include ../cells/akeno_core.spice
.include path_cosim.inc
.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4

* reset to 100 ns, enable at 150 ns, RDY due at 2225 ns; each slot ends 25 ns after a clock edge, where SEL moves
vrst rst_in 0 pwl(0 0 100n 0 101n {dvdd})
ven en_in 0 pwl(0 0 150n 0 151n {dvdd})
vsel0 sel0_in 0 pwl(0 0 4250n 0 4251n {dvdd} 6250n {dvdd} 6251n 0 8250n 0 8251n {dvdd})
vsel1 sel1_in 0 pwl(0 0 6250n 0 6251n {dvdd})

.control
* currents converge to 100 pA, four decades under the smallest that the bench reads
option method=gear klu abstol=1e-10
save v(out) v(rdy)
tran 5n 10250n 0 1n
set wr_singlescale
set wr_vecnames
wrdata scan.txt v(out) v(rdy)
.endc
.end
