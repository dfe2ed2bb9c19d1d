Akeno behavioural model small-signal curves
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4
.include ac_sources.inc
.include phase_source.inc
nmodel pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_fit

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames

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
destroy all

noise v(out) vsrc0 dec 10 10 10meg 1
setplot previous
write noise_model.raw
destroy all

alter vavdd acmag = 1
ac dec 10 10 100meg
wrdata supply_model.txt v(out)
destroy all
alter vavdd acmag = 0
alter vsrc0 acmag = 1
ac dec 10 10 100meg
wrdata closed_model.txt v(out) v(pad0) v(src0)
destroy all
alter vsrc0 acmag = 0
alter vsrc1 acmag = 1
ac dec 10 10 100meg
wrdata open_model.txt v(pad1) v(src1)
.endc
.end
