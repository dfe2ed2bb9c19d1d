Akeno behavioural model, transfer from pad 0 to OUT over the input range
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4
.include ac_sources.inc
.include phase_source.inc
nmodel pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_fit

.control
set wr_singlescale
set wr_vecnames
dc vsrc0 0.7 1.7 1m
wrdata transfer_model.txt v(out)
.endc
.end
