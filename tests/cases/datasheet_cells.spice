* The cells of bench noise
* akeno_mux, extracted by Magic
.subckt akeno_mux IN0 IN1 IN2 IN3 S0 S1 S2 S3 SB0 SB1 SB2 SB3 VIN AVDD AVSS
X0 IN0 S0 MID0 AVSS sg13_hv_nmos w=4u l=0.45u
X1 VIN S0 MID0 AVSS sg13_hv_nmos w=4u l=0.45u
X2 IN1 S1 MID1 AVSS sg13_hv_nmos w=4u l=0.45u
X3 IN2 S2 MID2 AVSS sg13_hv_nmos w=4u l=0.45u
X4 IN3 S3 MID3 AVSS sg13_hv_nmos w=4u l=0.45u
C0 VIN AVSS 1f
.ends
* akeno_amp, extracted by Magic
.subckt akeno_amp INP INN OUT VBP PD AVDD AVSS
X0 tail INN vm AVDD sg13_hv_pmos w=20u l=2u
X1 out1 INP tail AVDD sg13_hv_pmos w=20u l=2u
X2 vm vm s3 AVSS sg13_hv_nmos w=10u l=4u
X3 out1 vm s4 AVSS sg13_hv_nmos w=10u l=4u
X4 s3 AVSS AVSS rsil w=0.5u l=50u
X5 s4 AVSS AVSS rsil w=0.5u l=50u
X6 tail VBP AVDD AVDD sg13_hv_pmos w=20u l=1u
X7 OUT out1 AVSS AVSS sg13_hv_nmos w=5u l=1u
X8 OUT VBP AVDD AVDD sg13_hv_pmos w=20u l=1u
X9 cz out1 AVSS rsil w=1u l=220u
X10 cz OUT cap_cmim w=47u l=47u
X11 out1 PD AVSS AVSS sg13_hv_nmos w=1u l=1u
X12 AVDD AVDD AVDD AVDD sg13_hv_pmos w=2u l=2u
C0 OUT AVSS 2f
.ends
* akeno_clamp
.subckt akeno_clamp PAD IN AVDD AVSS
xr PAD IN AVSS rsil w=2u l=40u
.ends akeno_clamp
