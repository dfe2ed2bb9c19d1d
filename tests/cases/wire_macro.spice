* known case: a macro of two leaves joined by one wire
.subckt akeno A B VSS
X0 A n1 VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A VSS 5f
Cw1 A B 2f
Cw2 B VSS 3.5f
Cw3 n1 VSS 1e-15
.ends akeno
