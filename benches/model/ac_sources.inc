* supplies, bias, pads through 1 kohm and 2 pF, 4 pF load
vavdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}
ib 0 ibias 10u
rib ibias 0 100meg
vsrc0 src0 0 dc {vp0} ac 0
vsrc1 src1 0 {vp1}
vsrc2 src2 0 {vp2}
vsrc3 src3 0 {vp3}
rsrc0 src0 pad0 1k noisy=0
rsrc1 src1 pad1 1k noisy=0
rsrc2 src2 pad2 1k noisy=0
rsrc3 src3 pad3 1k noisy=0
cpad0 pad0 0 2p
cpad1 pad1 0 2p
cpad2 pad2 0 2p
cpad3 pad3 0 2p
cload out 0 4p

* channel 0 held selected through 1 kohm
vsel0 sel0 0 {dvdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vpdb pdbin 0 {dvdd}
rsel0 sel0 s0 1k
rsel1 sel1 s1 1k
rsel2 sel2 s2 1k
rsel3 sel3 s3 1k
rpdb pdbin pdb 1k
