.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4

* reset to 100 ns, enable at 150 ns, RDY due at 2225 ns; SEL moves to 1 at 2250 ns and is taken at 2275 ns
vrst rst_in 0 pwl(0 0 100n 0 101n {dvdd})
ven en_in 0 pwl(0 0 150n 0 151n {dvdd})
vsel0 sel0_in 0 pwl(0 0 2250n 0 2251n {dvdd})
vsel1 sel1_in 0 0
