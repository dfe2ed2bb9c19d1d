* akeno
.include ../build/ctrl/akeno_ctrl.spice
.include akeno_core.spice

.subckt akeno PAD0 PAD1 PAD2 PAD3 OUT IBIAS CLK RST_N EN SEL0 SEL1 RDY AVDD AVSS DVDD
xctrl CLK RST_N EN SEL0 SEL1 s0 s1 s2 s3 pdb RDY DVDD AVSS akeno_ctrl
xcore PAD0 PAD1 PAD2 PAD3 OUT IBIAS s0 s1 s2 s3 pdb AVDD AVSS DVDD akeno_core

* estimated wire loads
xw1 s0 AVSS cparasitic c=10f
xw2 s1 AVSS cparasitic c=10f
xw3 s2 AVSS cparasitic c=10f
xw4 s3 AVSS cparasitic c=10f
xw5 pdb AVSS cparasitic c=10f
.ends akeno
