* akeno_amp
.subckt akeno_amp INP INN OUT VBP PD CH CHB AVDD AVSS

* Chopping: phase a (PHASE low, CH low) has INN on g1 and d1 on vm, phase b exchanges both, so
* the signal keeps its path while the offset and flicker of xm1/xm2 and of xm3/xm4 change sign at out1.

* input pair, bulk to avdd so the body effect lifts the source at the 0.7 V end
xm1 d1 g1 tail AVDD sg13_hv_pmos w=960u l=2u ng=48 $ gm/id 18 at 10 uA and ss_hot, fingers rounded up to a multiple of four for the centroid; l trades flicker against the INN gate load on OUT
xm2 d2 g2 tail AVDD sg13_hv_pmos w=960u l=2u ng=48 $ as xm1

* gate chopper: transmission gates, 0.7 to 1.7 V
xgn1 INN pa g1 AVSS sg13_hv_nmos w=20u l=0.45u ng=2 $ carries the low end of the range; with its pmos about 250 ohm, 2 nV/rtHz, against the pair's 14
xgp1 INN pan g1 AVDD sg13_hv_pmos w=40u l=0.4u ng=4 $ carries the high end, where the nmos has 0.3 V of overdrive at ss
xgn2 INP pa g2 AVSS sg13_hv_nmos w=20u l=0.45u ng=2 $ as xgn1
xgp2 INP pan g2 AVDD sg13_hv_pmos w=40u l=0.4u ng=4 $ as xgp1
xgn3 INN pb g2 AVSS sg13_hv_nmos w=20u l=0.45u ng=2 $ as xgn1, phase b
xgp3 INN pbn g2 AVDD sg13_hv_pmos w=40u l=0.4u ng=4 $ as xgp1, phase b
xgn4 INP pb g1 AVSS sg13_hv_nmos w=20u l=0.45u ng=2 $ as xgn1, phase b
xgp4 INP pbn g1 AVDD sg13_hv_pmos w=40u l=0.4u ng=4 $ as xgp1, phase b

* drain chopper: nmos alone, the drains sit near 1.3 to 1.5 V
xdn1 d1 pa vm AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ 10 uA through about 200 ohm takes 2 mV of m1's 0.3 V headroom at ss_hot
xdn2 d2 pa out1 AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as xdn1
xdn3 d1 pb out1 AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as xdn1, phase b
xdn4 d2 pb vm AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as xdn1, phase b

* mirror chopper: the leg that meets vm is the diode
xmn1 vm pa d3 AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as xdn1; its drop only takes vds from the diode
xmn2 out1 pa d4 AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as xmn1
xmn3 out1 pb d3 AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as xmn1, phase b
xmn4 vm pb d4 AVSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as xmn1, phase b

* non-overlapping phases from CH and CHB: each set opens before the other closes
xna1 pa0 CH pxa AVDD sg13_hv_pmos w=2u l=0.4u $ nor of CH and pb, series pmos twice the nmos
xna2 pxa pb AVDD AVDD sg13_hv_pmos w=2u l=0.4u $ as xna1
xna3 pa0 CH AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u $ small, the loop delay is the dead time
xna4 pa0 pb AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u $ as xna3
xnb1 pb0 CHB pxb AVDD sg13_hv_pmos w=2u l=0.4u $ as xna1, for phase b
xnb2 pxb pa AVDD AVDD sg13_hv_pmos w=2u l=0.4u $ as xna1
xnb3 pb0 CHB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u $ as xna3
xnb4 pb0 pa AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u $ as xna3
xia1 pan pa0 AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ drives the pmos gates of the gate chopper, 60 fF
xia2 pan pa0 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ as xia1
xia3 pa pan AVSS AVSS sg13_hv_nmos w=4u l=0.45u $ drives the nmos gates, 0.2 pF, in under 0.5 ns
xia4 pa pan AVDD AVDD sg13_hv_pmos w=8u l=0.4u $ as xia3
xib1 pbn pb0 AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ as xia1, phase b
xib2 pbn pb0 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ as xia2
xib3 pb pbn AVSS AVSS sg13_hv_nmos w=4u l=0.45u $ as xia3
xib4 pb pbn AVDD AVDD sg13_hv_pmos w=8u l=0.4u $ as xia4

* tail
xm5 tail VBP AVDD AVDD sg13_hv_pmos w=40u l=1u ng=2 $ two bias units, 20 uA; l of 1 um leaves 0.24 V of saturation margin at 1.7 V and ss_cold

* degenerated mirror
xm3 d3 vm s3 AVSS sg13_hv_nmos w=100u l=4u ng=10 $ weak inversion keeps vgs3 low; larger slows settling through the mirror doublet
xm4 d4 vm s4 AVSS sg13_hv_nmos w=100u l=4u ng=10 $ as xm3
xr3 s3 AVSS AVSS rsil w=0.5u l=45.5u b=74 $ 0.63 V at 10 uA and ss_hot leaves m1 its headroom; less lifts the mirror past its 10 % noise share at ff_hot
xr4 s4 AVSS AVSS rsil w=0.5u l=45.5u b=74 $ as xr3

* second stage
xm6 OUT out1 AVSS AVSS sg13_hv_nmos w=12u l=1u ng=2 $ vgs 0.2 v under vm (m3 body effect included) at 200 ua and ss_hot, so it stays saturated at a 0.7 v output; the difference is booked as offset
xm7 OUT VBP AVDD AVDD sg13_hv_pmos w=400u l=1u ng=20 $ twenty bias units, 200 uA for the output pole

* compensation
xrz out1 cz AVSS rsil w=1u l=200u b=3 $ puts the zero of cc on the output pole
xcc cz OUT cap_cmim w=50u l=50u $ 3.75 pF, gm1/cc of 11.5 MHz at ss_cold; 47 um left 54.3 deg at ss_cold with bcs passives once the chopper loaded the mirror node

* power-down clamps and output pull-down
xmp1 out1 PD AVSS AVSS sg13_hv_nmos w=1u l=1u $ holds m6 off; long for low leakage when active
xmp2 vm PD AVSS AVSS sg13_hv_nmos w=1u l=1u $ as xmp1, for the mirror
xmp3 OUT PD AVSS AVSS sg13_hv_nmos w=4u l=0.5u $ discharges the 4 pF load in power-down
.ends akeno_amp
