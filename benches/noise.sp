Akeno input-referred noise from the selected pad
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.include phase.inc
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4 acvdd=0 acp0=1
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

* one spectrum at each end of the input range and at mid-range; the post script reports the worse
* the mid-range spectrum spans 0.1 Hz to 10 MHz for the datasheet and the chopped low-frequency estimate,
* the ends only the decades around 10 kHz to save CPU time
.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
foreach level 0.7 1.0 1.7
  alterparam vp0 = $level
  reset
  op
  set start = 1k
  set stop = 100k
  if $level = 1.0
    set start = 0.1
    set stop = 10meg
  end
  noise v(out) vsrc0 dec 10 $start $stop 1
  setplot previous
  write noise_{$level}.raw
  wrdata noise_{$level}.txt inoise_spectrum onoise_spectrum
  destroy all
end
.endc
.end
