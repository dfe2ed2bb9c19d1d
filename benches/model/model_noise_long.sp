Akeno behavioural model, input-referred noise from 1 Hz to 10 MHz
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4
.include ac_sources.inc
.include phase_source.inc
nmodel pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_fit

.control
set filetype=ascii
noise v(out) vsrc0 dec 20 1 10meg
setplot previous
write noise_long_model.raw
.endc
.end
