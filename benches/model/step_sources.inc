* supplies, bias, pads through 1 kohm and 2 pF, 4 pF load
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.include ../pads.inc

* pad 2 selected, every switch open for one 50 ns clock cycle from 100 ns, then pad 1,
* each select through 1 kohm with 1 ns edges
vsel0 sel0 0 0
vsel1 sel1 0 pwl(0 0 150n 0 151n {dvdd})
vsel2 sel2 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)
vsel3 sel3 0 0
vpdb pdbin 0 {dvdd}
rsel0 sel0 s0 1k
rsel1 sel1 s1 1k
rsel2 sel2 s2 1k
rsel3 sel3 s3 1k
rpdb pdbin pdb 1k
