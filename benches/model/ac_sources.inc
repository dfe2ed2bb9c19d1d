* supplies, bias, pads through 1 kohm and 2 pF, 4 pF load, no ac source on
.param acvdd=0 acp0=0
.include ../supplies_pads.inc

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
