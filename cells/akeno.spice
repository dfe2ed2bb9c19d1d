* akeno
.include ../build/ctrl/akeno_ctrl.spice
.include akeno_core.spice

.subckt akeno PAD0 PAD1 PAD2 PAD3 OUT IBIAS CLK RST_N EN SEL0 SEL1 RDY AVDD AVSS DVDD
xctrl CLK RST_N EN SEL0 SEL1 s0 s1 s2 s3 pdb RDY DVDD AVSS akeno_ctrl
xcore PAD0 PAD1 PAD2 PAD3 OUT IBIAS s0 s1 s2 s3 pdb AVDD AVSS DVDD akeno_core

* top-level wiring from the macro's extraction, the controller's own routing included
* (make wire-loads on the layout of commit 3ee9480; tests/test_wire_loads.py holds them to the drawn macro)
xw1 s0 AVSS cparasitic c=12.5f
xw2 s1 AVSS cparasitic c=11.5f
xw3 s2 AVSS cparasitic c=8.5f
xw4 s3 AVSS cparasitic c=3.1f
xw5 pdb AVSS cparasitic c=4.4f
.ends akeno
