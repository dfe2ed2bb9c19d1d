* supplies, bias, pads through 1 kohm and 2 pF, 4 pF load
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ib 0 ibias 10u
rib ibias 0 100meg
vsrc0 src0 0 1.0
vsrc1 src1 0 1.7
vsrc2 src2 0 0.7
vsrc3 src3 0 1.4
rsrc0 src0 pad0 1k
rsrc1 src1 pad1 1k
rsrc2 src2 pad2 1k
rsrc3 src3 pad3 1k
cpad0 pad0 0 2p
cpad1 pad1 0 2p
cpad2 pad2 0 2p
cpad3 pad3 0 2p
cload out 0 4p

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
