level shifter delay into one mux channel
.include ../../cells/akeno_ls.spice
.include ../../cells/akeno_mux.spice

vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}

* input edge from a core buffer
vdrive drive 0 pulse(0 {dvdd} 50n 200p 200p 200n 300n)
xbuf a drive dvdd 0 sg13g2_buf_1
xls a avdd s0 sb0 dvdd avdd avss akeno_ls

* the other channels open
vs1 s1 0 0
vsb1 sb1 0 {vdd}
vs2 s2 0 0
vsb2 sb2 0 {vdd}
vs3 s3 0 0
vsb3 sb3 0 {vdd}
vin0 in0 0 1.0
vin1 in1 0 1.0
vin2 in2 0 1.0
vin3 in3 0 1.0
xmux in0 in1 in2 in3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 vin avdd avss akeno_mux

.option method=gear reltol=1e-4
.control
tran 50p 300n
let half = v(avdd)[0] / 2
let core = v(dvdd)[0] / 2
meas tran delay_y_rise trig v(a) val=core rise=1 targ v(s0) val=half rise=1
meas tran delay_yb_fall trig v(a) val=core rise=1 targ v(sb0) val=half fall=1
meas tran delay_y_fall trig v(a) val=core fall=1 targ v(s0) val=half fall=1
meas tran delay_yb_rise trig v(a) val=core fall=1 targ v(sb0) val=half rise=1
let low = v(avdd)[0] * 0.1
let high = v(avdd)[0] * 0.9
meas tran edge_y_rise trig v(s0) val=low rise=1 targ v(s0) val=high rise=1
meas tran edge_yb_fall trig v(sb0) val=high fall=1 targ v(sb0) val=low fall=1
let delay = 1e9 * max(max(delay_y_rise, delay_yb_fall), max(delay_y_fall, delay_yb_rise))
echo delay_ns = $&delay
.endc
.end
