Akeno selected-channel error with unselected pads driven beyond each rail
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.include phase.inc
.param vp0=1.0 vp1=1.7 vp2=-1.0 vp3={vdd+1} acvdd=0 acp0=0
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

.control
option method=gear
tran 10n 10u
meas tran vout avg v(out) from=9u to=10u
meas tran vpad avg v(src0) from=9u to=10u
let err = abs(vout - vpad)*1e3
echo err_mv = $&err
.endc
.end
