* akeno_amp
.subckt akeno_amp INP INN OUT VBP PD AVDD AVSS

* input pair, bulk to avdd so the body effect lifts the source at the 0.7 V end
xm1 vm INN tail AVDD sg13_hv_pmos w=960u l=2u ng=48 $ gm/id 18 at 10 uA and ss_hot, fingers rounded up to a multiple of four for the centroid; l trades flicker against the INN gate load on OUT
xm2 out1 INP tail AVDD sg13_hv_pmos w=960u l=2u ng=48 $ as xm1

* tail
xm5 tail VBP AVDD AVDD sg13_hv_pmos w=40u l=1u ng=2 $ two bias units, 20 uA; l of 1 um leaves 0.24 V of saturation margin at 1.7 V and ss_cold

* degenerated mirror
xm3 vm vm s3 AVSS sg13_hv_nmos w=100u l=4u ng=10 $ weak inversion keeps vgs3 low; larger slows settling through the mirror doublet
xm4 out1 vm s4 AVSS sg13_hv_nmos w=100u l=4u ng=10 $ as xm3
xr3 s3 AVSS AVSS rsil w=0.5u l=45.5u b=74 $ 0.63 V at 10 uA and ss_hot leaves m1 its headroom; less lifts the mirror past its 10 % noise share at ff_hot
xr4 s4 AVSS AVSS rsil w=0.5u l=45.5u b=74 $ as xr3

* second stage
xm6 OUT out1 AVSS AVSS sg13_hv_nmos w=12u l=1u ng=2 $ vgs 0.2 v under vm (m3 body effect included) at 200 ua and ss_hot, so it stays saturated at a 0.7 v output; the difference is booked as offset
xm7 OUT VBP AVDD AVDD sg13_hv_pmos w=400u l=1u ng=20 $ twenty bias units, 200 uA for the output pole

* compensation
xrz out1 cz AVSS rsil w=1u l=200u b=3 $ puts the zero of cc on the output pole
xcc cz OUT cap_cmim w=47u l=47u $ 3.3 pF, gm1/cc of 13 MHz at ss_cold

* power-down clamps and output pull-down
xmp1 out1 PD AVSS AVSS sg13_hv_nmos w=1u l=1u $ holds m6 off; long for low leakage when active
xmp2 vm PD AVSS AVSS sg13_hv_nmos w=1u l=1u $ as xmp1, for the mirror
xmp3 OUT PD AVSS AVSS sg13_hv_nmos w=4u l=0.5u $ discharges the 4 pF load in power-down
.ends akeno_amp
