.subckt akeno_clamp PAD IN AVDD AVSS

* primary pair
XNP PAD AVSS AVSS AVSS sg13_hv_nmos w=200u l=0.6u ng=20 $ wide for discharge current, l above minimum for lower leakage; 20 fingers leave room for 10 um of strap metal on the drains and on the sources
XPP PAD AVDD AVDD AVDD sg13_hv_pmos w=200u l=0.6u ng=20 $ as xnp, its leakage from avdd is the pad budget

* series resistor
XR PAD IN AVSS rsil w=2u l=40u $ about 143 ohm typical and 192 ohm at ss_hot, leaving the rest of 500 ohm to the mux

* secondary pair
XNS IN AVSS AVSS AVSS sg13_hv_nmos w=20u l=0.6u ng=2 $ only takes what passes the resistor
XPS IN AVDD AVDD AVDD sg13_hv_pmos w=20u l=0.6u ng=2 $ as xns

.ends akeno_clamp
