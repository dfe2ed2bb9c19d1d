Akeno behavioural model, channel switches from a 1.7 V pad to a 0.7 V pad and from 1.0 V to 1.05 V
.include step_sources.inc
.include phase_source.inc
nmodel pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_fit

.control
set wr_singlescale
set wr_vecnames
alterparam vp1 = 0.7
alterparam vp2 = 1.7
reset
tran 0.2n 4u 0 1n
wrdata step_down_model.txt v(out)

* the small switch, from 1.0 V to 1.05 V
alterparam vp1 = 1.05
alterparam vp2 = 1.0
reset
tran 0.2n 4u 0 1n
wrdata step_small_model.txt v(out)
.endc
.end
