* akeno_bias
.subckt akeno_bias IBIAS VBP PD PDB AVDD AVSS

* input mirror
xmb1 IBIAS IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ diode on the 10 uA input, long for matching to xmb2; two fingers for the a-b-b-a row
xmb2 VBP IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1:1 copy into the pmos diode; fingers as xmb1
xcf IBIAS AVSS cap_cmim w=20u l=20u $ filters noise picked up on the ibias wire and keeps the diode node from ringing

* pmos reference
xmb3 VBP VBP AVDD AVDD sg13_hv_pmos w=20u l=1u $ the unit of the tail (x2) and the second stage (x20), gm/id 8
xcd VBP AVDD cap_cmim w=30u l=30u $ holds vbp to avdd so the current sources ride supply ripple

* power-down
xms1 IBIAS PD AVSS AVSS sg13_hv_nmos w=4u l=0.5u $ shorts the 10 uA input to avss
xms2 VBP PDB AVDD AVDD sg13_hv_pmos w=4u l=0.5u $ pulls vbp to avdd, turning off the tail and m7
.ends akeno_bias
