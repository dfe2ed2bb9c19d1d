level shifter power-up in both supply orders
.include ../../cells/akeno_ls.spice

vavss avss 0 0

* avdd first, then dvdd up, then dvdd slowly down
va1h avdd1h 0 pwl(0 0 10u {vdd})
va1l avdd1l 0 pwl(0 0 10u {vdd})
vd1 dvdd1 0 pwl(0 0 20u 0 30u {dvdd} 40u {dvdd} 60u 0)
xhigh1 a1h dvdd1 0 sg13g2_tiehi
xlow1 a1l dvdd1 0 sg13g2_tielo
xls1h a1h avdd1h y1h yb1h dvdd1 avdd1h avss akeno_ls
xls1l a1l avdd1l y1l yb1l dvdd1 avdd1l avss akeno_ls

* dvdd first, then avdd
va2h avdd2h 0 pwl(0 0 20u 0 30u {vdd})
va2l avdd2l 0 pwl(0 0 20u 0 30u {vdd})
vd2 dvdd2 0 pwl(0 0 10u {dvdd})
xhigh2 a2h dvdd2 0 sg13g2_tiehi
xlow2 a2l dvdd2 0 sg13g2_tielo
xls2h a2h avdd2h y2h yb2h dvdd2 avdd2h avss akeno_ls
xls2l a2l avdd2l y2l yb2l dvdd2 avdd2l avss akeno_ls

.option method=gear reltol=1e-4
.control
save v(y1h) v(yb1h) v(y1l) v(yb1l) v(y2h) v(yb2h) v(y2l) v(yb2l) v(dvdd1) v(avdd1h) i(va1h) i(va1l)
tran 10n 70u
linearize
let half = v(avdd1h)[7000] / 2

* dvdd absent: a high must not reach y
let y_max_avdd_first = vecmax(v(y1h)[0,2000])
let yb_min_avdd_first = vecmin(v(yb1h)[1000,2000])
let y_max_reset_avdd_first = vecmax(v(y1l))
let y_max_dvdd_first = vecmax(v(y2l))
let yb_min_dvdd_first = vecmin(v(yb2l)[3000,7000])
print y_max_avdd_first yb_min_avdd_first y_max_reset_avdd_first y_max_dvdd_first yb_min_dvdd_first

* both supplies up
let y_on_v = v(y1h)[3900]
let y_on_dvdd_first_v = v(y2h)[6900]
print y_on_v y_on_dvdd_first_v

* dvdd level at which a high is released on a falling dvdd
let held = v(yb1h)[4000,6000] lt half
let dvdd_release_v = vecmin(v(dvdd1)[4000,6000] * held + 10 * (1 - held))
let y_max_after_release = vecmax(v(y1h)[6500,7000])
print dvdd_release_v y_max_after_release

* static supply current of one cell
let iavdd_dvdd_down_na = -1e9 * mean(i(va1h)[1500,2000])
let iavdd_a_high_na = -1e9 * mean(i(va1h)[3500,4000])
let iavdd_a_low_na = -1e9 * mean(i(va1l)[3500,4000])
let iavdd_released_na = -1e9 * mean(i(va1h)[6500,7000])
print iavdd_dvdd_down_na iavdd_a_high_na iavdd_a_low_na iavdd_released_na
.endc
.end
