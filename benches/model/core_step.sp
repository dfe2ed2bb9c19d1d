Akeno core channel switch from a 0.7 V pad to a 1.7 V pad for the behavioural model fit
.include ../../cells/akeno_core.spice
.include step_sources.inc
.include ../phase.inc
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

* reset re-reads the deck and drops what an option command in the control section set, so the
* later switches keep gear and the tighter tolerance only as netlist options
.options method=gear reltol=1e-4
.save v(out)

.control
set wr_singlescale
set wr_vecnames
* a 2 ns step limit moved both settling times by under 0.1 ns at ss_hot against 1 ns, for two thirds of the cpu time
tran 0.2n 4u 0 2n
wrdata step_transistor.txt v(out)

* the same switch from 1.7 V to 0.7 V
alterparam vp1 = 0.7
alterparam vp2 = 1.7
reset
tran 0.2n 4u 0 2n
wrdata step_down_transistor.txt v(out)

* a small switch, from 1.0 V to 1.05 V, which the pair follows without slewing
alterparam vp1 = 1.05
alterparam vp2 = 1.0
reset
tran 0.2n 4u 0 2n
wrdata step_small_transistor.txt v(out)
.endc
.end
