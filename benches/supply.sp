Akeno active supply current
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.include phase.inc
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4 acvdd=0 acp0=0
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

.control
option method=gear reltol=1e-4
tran 10n 20u
meas tran iavdd avg i(vavdd) from=15u to=20u
let iavdd_ua = -iavdd*1e6
echo iavdd_ua = $&iavdd_ua
.endc
.end
