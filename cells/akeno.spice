* akeno
.include ../build/ctrl/akeno_ctrl.spice
.include akeno_core.spice

.subckt akeno PAD0 PAD1 PAD2 PAD3 OUT IBIAS CLK RST_N EN SEL0 SEL1 PHASE RDY AVDD AVSS DVDD
xctrl CLK RST_N EN SEL0 SEL1 PHASE s0 s1 s2 s3 pdb ph RDY DVDD AVSS akeno_ctrl
xcore PAD0 PAD1 PAD2 PAD3 OUT IBIAS s0 s1 s2 s3 pdb ph AVDD AVSS DVDD akeno_core

* top-level wiring from the macro's extraction, the controller's own routing included
* (make wire-loads on the macro as drawn with the chopper; tests/test_wire_loads.py holds them to the drawn macro)
xw1 s0 AVSS cparasitic c=12.8f
xw2 s1 AVSS cparasitic c=10.4f
xw3 s2 AVSS cparasitic c=7.1f
xw4 s3 AVSS cparasitic c=4.3f
xw5 pdb AVSS cparasitic c=6.4f
xw6 ph AVSS cparasitic c=10.6f
.ends akeno
