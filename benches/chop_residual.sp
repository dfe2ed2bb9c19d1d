Akeno chop residual: PHASE toggled twice at a 1.0 V input, against the two-phase operating point
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4 acvdd=0 acp0=0
.param held=0
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

* PHASE through a kit buffer, high at 100 ns and low again at 1050 ns; held = 1 holds it high for
* the phase-high operating point
vphase phase_in 0 pwl(0 {held*dvdd} 100n {held*dvdd} 100.2n {dvdd} 1050n {dvdd} 1050.2n {held*dvdd})
xbph ph phase_in dvdd 0 sg13g2_buf_1
.nodeset v(xcore.xopen.xamp.pa)={vdd*(1-held)} v(xcore.xopen.xamp.pan)={vdd*held}
.nodeset v(xcore.xopen.xamp.pb)={vdd*held} v(xcore.xopen.xamp.pbn)={vdd*(1-held)}
.nodeset v(xcore.xopen.xamp.pa0)={vdd*(1-held)} v(xcore.xopen.xamp.pb0)={vdd*held}
.nodeset v(xcore.xopen.xamp.g1)={vp0} v(xcore.xopen.xamp.g2)={vp0}
.nodeset v(ibias)=1.0
.option rshunt=1e12

* the residual is a few microvolts on a 1 V output, so the tolerances are tightened for the
* operating points and the transient alike
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear klu

.control
save v(out)
tran 1n 2000n 0 1n
set transient = $curplot
meas tran high_sample find v(out) at=1050n
meas tran low_sample find v(out) at=2000n
meas tran kick_high max v(out) from=100n to=400n
meas tran kick_low min v(out) from=100n to=400n
let low_point = v(out)[0]
let kick = max(abs(kick_high - low_point), abs(kick_low - low_point))*1e3
echo kick_mv = $&kick

* the figures are taken from the transient's plot by name, because a printed value keeps only
* six digits, a microvolt of a 1 V output
alterparam held = 1
reset
op
let high_point = v(out)
let high_error = ({$transient}.high_sample - high_point)*1e6
let low_error = ({$transient}.low_sample - {$transient}.low_point)*1e6
let residual = (({$transient}.high_sample + {$transient}.low_sample)/2 - (high_point + {$transient}.low_point)/2)*1e6
echo high_error_uv = $&high_error
echo low_error_uv = $&low_error
echo residual_uv = $&residual
.endc
.end
