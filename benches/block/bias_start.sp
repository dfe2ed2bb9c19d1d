Akeno bias start from power-down, judged by the supply current of the amplifier that it biases
.include ../../cells/akeno_bias.spice
.include ../../cells/akeno_amp.spice
.include ../../cells/akeno_ls.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* the 10 uA reference with 100 Mohm of output resistance, as in benches/pads.inc
ib 0 ibias 10u
rib ibias 0 100meg

* power-down held for 5 us, then released through a core buffer and the power-down shifter
vdrive drive 0 pwl(0 0 5u 0 5.0002u {dvdd})
xbuf pdb_core drive dvdd 0 sg13g2_buf_1
xls pdb_core avdd pdb pd dvdd avdd 0 akeno_ls

xbias ibias vbp pd pdb avdd 0 akeno_bias

* the buffer as in the core, input at 1.0 V through 1 kohm, 4 pF load, on a supply source of its own
* so that iamp holds its tail and second stage alone
vavdd_amp avdd_amp 0 {vdd}
vin src 0 1.0
rin src inp 1k
xamp inp out out vbp pd 0 avdd_amp avdd_amp 0 akeno_amp
cload out 0 4p

.option method=gear reltol=1e-4
.control
save v(vbp) v(pd) v(avdd) i(vavdd_amp)
tran 2n 15u 0 2n
let half = v(avdd)[0] / 2
meas tran release when v(pd)=half fall=1
let iamp = -i(vavdd_amp)

* final value from the end of the record, band of 1 % around it
let n = length(iamp)
let final = iamp[n - 1]
let band = 0.01 * abs(final)
let outside = abs(iamp - final) gt band
let k = vecmax(outside * vector(n))
let above = abs(iamp[k] - final)
let inside = abs(iamp[k + 1] - final)
let entry = time[k] + (time[k + 1] - time[k]) * (above - band) / (above - inside)

* the last 2 us must hold the current within a tenth of the band, or the record is too short
let late = time gt (time[n - 1] - 2u)
let drift = vecmax(abs(iamp - final) * late)
let iamp_ua = final * 1e6
let vbp_v = v(vbp)[n - 1]
echo iamp_ua = $&iamp_ua
echo vbp_v = $&vbp_v
if drift > band / 10
  echo Error: the amplifier's current still moves by $&drift A in the last 2 us
else
  if entry <= release
    echo Error: the amplifier's current was already in its band when PD fell
  else
    let settle_us = (entry - release) * 1e6
    echo settle_us = $&settle_us
  end
end
.endc
.end
