.subckt akeno_ls A EN Y YB DVDD AVDD AVSS

* input complement
xinv AB A DVDD AVSS sg13g2_inv_1

* latch
XN1 QB A AVSS AVSS sg13_hv_nmos w=12u l=0.45u ng=3 $ overpowers xp1 and xpw in about 1 ns with 1.08 v of gate drive at sf, -40 c and 3.6 v, and still flips at 0.95 v
XN2 Q AB AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ only fights the weak xp2
XP1 QB Q AVDD AVDD sg13_hv_pmos w=1u l=0.5u $ stronger than xp2, so qb wins the race while avdd ramps
XP2 Q QB AVDD AVDD sg13_hv_pmos w=0.3u l=1u $ weak so that xn2 and the ramp race both favour qb high

* dvdd presence
* With dvdd absent xn1 is off and nothing pulls qb down, so xpw holds qb at avdd and y low.
* It draws current only while a is high, never in power-down.
XPW QB DVDD AVDD AVDD sg13_hv_pmos w=0.3u l=60u $ the hv minimum width; 100 to 200 na against xn1, releases a below about 0.36 to 0.62 v of dvdd
XC AVDD QB cap_cmim w=8u l=8u $ lifts qb with avdd before any device conducts, where xpw is too slow; grown fourfold with xpw's gate area, or pd is released at ss_cold

* y = a and en
XN3 QN QB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u $ small load on qb
XP3 QN QB AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ small load on qb
XN4 N1 QN NS AVSS sg13_hv_nmos w=1.5u l=0.45u $ series pair drives the first buffer
XN5 NS EN AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u $ as xn4
XP4 N1 QN AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ drives the first buffer
XP5 N1 EN AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ as xp4

* output buffers
XN8 X1 N1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ taper of about three to the output stages
XP8 X1 N1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ as xn8
XN9 X2 X1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ as xn8
XP9 X2 X1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ as xn8
XN10 YB X1 AVSS AVSS sg13_hv_nmos w=6u l=0.45u ng=2 $ drives the mux pmos gates and shunts in under 0.3 ns
XP10 YB X1 AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=2 $ as xn10
XN11 Y X2 AVSS AVSS sg13_hv_nmos w=6u l=0.45u ng=2 $ drives the mux nmos gates in under 0.3 ns
XP11 Y X2 AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=2 $ as xn11

.ends akeno_ls
