Akeno core channel switch from a 0.7 V pad to a 1.7 V pad for the behavioural model fit
.include ../../cells/akeno_core.spice
.include step_sources.inc
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb avdd 0 dvdd akeno_core

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
* a 2 ns step limit moved both settling times by under 0.1 ns at ss_hot against 1 ns, for two thirds of the cpu time
tran 0.2n 4u 0 2n
wrdata step_transistor.txt v(out)

* the same switch from 1.7 V to 0.7 V
alterparam vp1 = 0.7
alterparam vp2 = 1.7
reset
tran 0.2n 4u 0 2n
wrdata step_down_transistor.txt v(out)
.endc
.end
