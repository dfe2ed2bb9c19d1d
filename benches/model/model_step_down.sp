Akeno behavioural model, channel switch from a 1.7 V pad to a 0.7 V pad
.include step_sources.inc
nmodel pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb avdd 0 dvdd akeno_fit

.control
set wr_singlescale
set wr_vecnames
alterparam vp1 = 0.7
alterparam vp2 = 1.7
reset
tran 0.2n 4u 0 1n
wrdata step_down_model.txt v(out)
.endc
.end
