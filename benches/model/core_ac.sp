Akeno core small-signal curves for the behavioural model fit
.include ../../cells/akeno_core.spice
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4

.include ac_sources.inc
.include ../phase_open.inc

* loop probe in the OUT to INN wire, shorted at dc
xcore pad0 pad1 pad2 pad3 out fb ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core_open
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames

* dc error at both ends of the input range and at mid-range, with PH high and then low; the last
* point, 1.0 V with PH low, gives the supply current and stays set for the runs below
foreach level 0.7 1.7 1.0
  alterparam vp0 = $level
  foreach ph 1 0
    alterparam phase = $ph
    reset
    op
    let error = v(out) - v(pad0)
    echo dc_error_$level ph $ph = $&error
  end
end
let iavdd = -i(vavdd)
echo iavdd = $&iavdd
destroy all

* input-referred noise from the pad
noise v(out) vsrc0 dec 10 10 10meg 1
setplot previous
write noise_transistor.raw
destroy all

* supply gain, closed-loop gain and pad admittance
alter vavdd acmag = 1
ac dec 10 10 100meg
wrdata supply_transistor.txt v(out)
destroy all
alter vavdd acmag = 0
alter vsrc0 acmag = 1
ac dec 10 10 100meg
wrdata closed_transistor.txt v(out) v(pad0) v(src0)
destroy all
alter vsrc0 acmag = 0

* admittance of unselected pad 1
alter vsrc1 acmag = 1
ac dec 10 10 100meg
wrdata open_transistor.txt v(pad1) v(src1)
destroy all
alter vsrc1 acmag = 0

* loop gain by Tian's injection
alter vprobe acmag = 1
ac dec 20 10 100meg
set vplot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 100meg
set iplot = $curplot
let vv = {$vplot}.v(fb)
let vi = {$vplot}.i(vprobe)
let iv = {$iplot}.v(fb)
let ii = {$iplot}.i(vprobe)
let loop = -1/(1-1/(2*(vi*iv-vv*ii)+vv+ii))
wrdata loop_transistor.txt loop
.endc
.end
