Akeno operating point at both ends of the input range
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.include phase.inc
.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4 acvdd=0 acp0=0
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

* 10 Tohm from every node to ground; without it the operating point failed at fs and -40 C with
* every leaf extracted (doc/failures.rst, failure 8)
.option rshunt=1e13

* $m1, $m2, $m5 and $m6 list the fingers of each transistor (tools/device_bench.py)
.control
let m1_vsat = 10
let m5_vsat = 10
let m6_vsat = 10
let m2_gain = 1e9
let m1_vsd = 10
foreach level 0.7 1.7
  alterparam vp0 = $level
  reset
  op
  let pair = 10
  foreach device $m1 $m2
    let pair = min(pair, @{$device}[vsat])
  end
  let tail = 10
  foreach device $m5
    let tail = min(tail, @{$device}[vsat])
  end
  let stage2 = 10
  foreach device $m6
    let stage2 = min(stage2, @{$device}[vsat])
  end
  let gm = 0
  let gds = 0
  foreach device $m2
    let gm = gm + @{$device}[gm]
    let gds = gds + @{$device}[gds]
  end
  let gain = gm/gds
  let vsd1 = v(xcore.xopen.xamp.tail) - v(xcore.xopen.xamp.d1)
  let vsd2 = v(xcore.xopen.xamp.tail) - v(xcore.xopen.xamp.d2)
  echo level $level pair $&pair tail $&tail stage2 $&stage2 vsd1 $&vsd1 vsd2 $&vsd2 m2_gm_gds $&gain
  let m1_vsat = min(m1_vsat, pair)
  let m5_vsat = min(m5_vsat, tail)
  let m6_vsat = min(m6_vsat, stage2)
  let m1_vsd = min(m1_vsd, min(vsd1, vsd2))
  let m2_gain = min(m2_gain, gain)
end
echo m1_vsat_v = $&m1_vsat
echo m5_vsat_v = $&m5_vsat
echo m6_vsat_v = $&m6_vsat
echo m2_gm_gds = $&m2_gain
echo m1_vsd_v = $&m1_vsd
.endc
.end
