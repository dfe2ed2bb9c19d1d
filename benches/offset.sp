Akeno offset at a 1.0 V input, in both chopper phases
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.include phase.inc
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4 acvdd=0 acp0=0
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

* vos_mv: output less input with PHASE low, the untrimmed offset.
* vos_chopped_uv: the mean of both phases, less the same mean with the mismatch of the amplifier's
* transistors and resistors switched off in this run (the kit's mm_ok); the two phases are
* equal without mismatch, so one operating point gives that mean. Each op starts a plot of its
* own, so the first two figures are kept as variables.
.control
op
let vos_a = (v(out) - v(src0))*1e3
echo vos_mv = $&vos_a
set vos_a = $&vos_a
alterparam phase = 1
reset
op
let vos_b = (v(out) - v(src0))*1e3
echo vos_phase_high_mv = $&vos_b
set vos_b = $&vos_b
alterparam sg13_hv_nmos mm_ok = 0
alterparam sg13_hv_pmos mm_ok = 0
alterparam rsil mm_ok = 0
reset
op
let vos_nominal = (v(out) - v(src0))*1e3
let chopped = (($vos_a + $vos_b)/2 - vos_nominal)*1e3
echo vos_chopped_uv = $&chopped
.endc
.end
