Akeno behavioural model, channel switch from a 0.7 V pad to a 1.7 V pad
.include step_sources.inc
.include phase_source.inc
nmodel pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_fit

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 4u 0 1n
wrdata step_model.txt v(out)
.endc
.end
