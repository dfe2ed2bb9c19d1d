Akeno behavioural model, four-channel scan of 200 us with 10 mV of 1 MHz ripple on AVDD
vavdd avdd 0 sin({vdd} 10m 1meg)
vdvdd dvdd 0 {dvdd}
.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4
.include ../pads.inc

* 2 us a channel in turn, every switch open for the first 50 ns clock cycle of a slot,
* each select through 1 kohm with 1 ns edges
vsel0 sel0 0 pulse(0 {dvdd} 50n 1n 1n 1949n 8u)
vsel1 sel1 0 pulse(0 {dvdd} 2050n 1n 1n 1949n 8u)
vsel2 sel2 0 pulse(0 {dvdd} 4050n 1n 1n 1949n 8u)
vsel3 sel3 0 pulse(0 {dvdd} 6050n 1n 1n 1949n 8u)
vpdb pdbin 0 {dvdd}
rsel0 sel0 s0 1k
rsel1 sel1 s1 1k
rsel2 sel2 s2 1k
rsel3 sel3 s3 1k
rpdb pdbin pdb 1k
.include phase_source.inc
nmodel pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_fit

.control
set wr_singlescale
set wr_vecnames
tran 5n 200u 0 10n
wrdata scan_model.txt v(out) v(src0) v(src1) v(src2) v(src3)
.endc
.end
