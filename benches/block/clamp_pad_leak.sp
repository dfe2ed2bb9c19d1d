clamp leakage from AVDD with one pad at each end of the input range and its mux channel selected
.include ../../cells/akeno_clamp.spice
.include ../../cells/akeno_mux.spice

vavdd avdd 0 {vdd}
vavss avss 0 0

* pad through 1 kohm, 1.7 V for 10 us, then 0.7 V for 10 us
vsource source 0 pwl(0 1.7 10u 1.7 10.01u 0.7)
rsource source pad 1k
xclamp pad in0 avdd avss akeno_clamp

* the mux has a supply source of its own, so iavdd holds the clamp's current alone
vavdd_mux avdd_mux 0 {vdd}
vs0 s0 0 {vdd}
vsb0 sb0 0 0
vs1 s1 0 0
vsb1 sb1 0 {vdd}
vs2 s2 0 0
vsb2 sb2 0 {vdd}
vs3 s3 0 0
vsb3 sb3 0 {vdd}

* unselected inputs at mid-range through 1 kohm
vrest rest 0 1.0
rrest1 rest in1 1k
rrest2 rest in2 1k
rrest3 rest in3 1k
xmux in0 in1 in2 in3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 vin avdd_mux avss akeno_mux

.option method=gear reltol=1e-4
.control
save i(vavdd) i(vsource)
tran 10n 20u
* average over the second half of each level on a 10 ns grid
linearize i(vavdd) i(vsource)
let iavdd_1p7_na = -1e9 * mean(i(vavdd)[500,1000])
let ipad_1p7_na = -1e9 * mean(i(vsource)[500,1000])
let iavdd_0p7_na = -1e9 * mean(i(vavdd)[1500,2000])
let ipad_0p7_na = -1e9 * mean(i(vsource)[1500,2000])
print iavdd_1p7_na ipad_1p7_na iavdd_0p7_na ipad_0p7_na
if iavdd_0p7_na > iavdd_1p7_na
  let iavdd_na = iavdd_0p7_na
else
  let iavdd_na = iavdd_1p7_na
end
print iavdd_na
.endc
.end
