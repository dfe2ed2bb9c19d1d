mux on-resistance and VIN capacitance
.include ../../cells/akeno_clamp.spice
.include ../../cells/akeno_mux.spice

vavdd avdd 0 {vdd}
vavss avss 0 0

* channel 0 closed
vs0 s0 0 {vdd}
vsb0 sb0 0 0
vs1 s1 0 0
vsb1 sb1 0 {vdd}
vs2 s2 0 0
vsb2 sb2 0 {vdd}
vs3 s3 0 0
vsb3 sb3 0 {vdd}

vpad0 pad0 0 dc 1.0 ac 0
xclamp0 pad0 in0 avdd avss akeno_clamp
vin1 in1 0 1.0
vin2 in2 0 1.0
vin3 in3 0 1.0
xmux in0 in1 in2 in3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 vin avdd avss akeno_mux

* vin held 1 mv below the pad
efollow vin offset pad0 0 1
voffset offset 0 dc -1m ac 1

.control
dc vpad0 0.7 1.7 0.02
let ron = (v(in0) - v(vin)) / abs(i(voffset))
let rpath = 1m / abs(i(voffset))
meas dc ron_0v7 find ron at=0.7
meas dc ron_1v0 find ron at=1.0
meas dc ron_1v7 find ron at=1.7
meas dc ron_max max ron
meas dc rpath_1v0 find rpath at=1.0
meas dc rpath_max max rpath

* capacitance seen from vin, 1 mhz
let supply = v(avdd)[0]
set supply = $&supply
ac lin 1 1meg 1meg
let cvin_sel_ff = 1e15 * abs(imag(i(voffset))) / (2 * pi * 1meg)
print cvin_sel_ff

alter vs0 dc = 0
alter vsb0 dc = $supply
ac lin 1 1meg 1meg
let cvin_open_ff = 1e15 * abs(imag(i(voffset))) / (2 * pi * 1meg)
print cvin_open_ff
.endc
.end
