* two pair fingers, a tail, a mirror leg and its resistor, wiring capacitors, as an extraction writes them
.subckt akeno_amp INP INN OUT VBP PD AVDD AVSS
X0 vm INN tail AVDD sg13_hv_pmos w=20u l=2u
X1 tail INN vm AVDD sg13_hv_pmos w=20u l=2u
X2 out1 INP tail AVDD sg13_hv_pmos w=20u l=2u
X3 tail VBP AVDD AVDD sg13_hv_pmos
+ w=20u l=1u
X4 vm vm s3 AVSS sg13_hv_nmos w=10u l=4u
X5 s3 AVSS AVSS rsil w=0.5u l=50u b=74
C0 s3 AVSS 1.2f
C1 INN tail 0.3f
.ends
.subckt other A B
X0 A B A A sg13_hv_nmos w=1u l=1u
.ends
