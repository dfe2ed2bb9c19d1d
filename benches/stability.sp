Akeno buffer loop gain by Tian's injection in the OUT to INN wire
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.include phase_open.inc
.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4 acvdd=0 acp0=0
xcore pad0 pad1 pad2 pad3 out fb ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core_open

* probe: voltage source with + on the INN side, current injected there
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let worst_pm = 180
let worst_ugb = 1e12
foreach level 0.7 1.7
  alterparam vp0 = $level
  reset
  alter iprobe acmag = 0
  alter vprobe acmag = 1
  ac dec 50 1k 100meg
  set vplot = $curplot
  alter iprobe acmag = 1
  alter vprobe acmag = 0
  ac dec 50 1k 100meg
  set iplot = $curplot
  let vv = {$vplot}.v(fb)
  let vi = {$vplot}.i(vprobe)
  let iv = {$iplot}.v(fb)
  let ii = {$iplot}.i(vprobe)
  let loop = -1/(1-1/(2*(vi*iv-vv*ii)+vv+ii))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugb when loop_db=0
  meas ac phase_at_ugb find loop_deg when loop_db=0
  meas ac loop_1k_db find loop_db at=1k
  wrdata stability_{$level}.txt loop_db loop_deg
  let pm = 180 + phase_at_ugb
  echo level $level pm $&pm ugb $&ugb loop_1k_db $&loop_1k_db
  if pm < worst_pm
    let worst_pm = pm
  end
  if ugb < worst_ugb
    let worst_ugb = ugb
  end
  destroy all
end
echo pm_deg = $&worst_pm
let ugb_mhz = worst_ugb/1e6
echo ugb_mhz = $&ugb_mhz
.endc
.end
