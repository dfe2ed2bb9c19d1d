* akeno_core
.include akeno_clamp.spice
.include akeno_ls.spice
.include akeno_mux.spice
.include akeno_bias.spice
.include akeno_amp.spice

.subckt akeno_core_open PAD0 PAD1 PAD2 PAD3 OUT FB IBIAS S0 S1 S2 S3 PDB PH AVDD AVSS DVDD

* pads
xclamp0 PAD0 in0 AVDD AVSS akeno_clamp
xclamp1 PAD1 in1 AVDD AVSS akeno_clamp
xclamp2 PAD2 in2 AVDD AVSS akeno_clamp
xclamp3 PAD3 in3 AVDD AVSS akeno_clamp

* level shifters; the power-down copy gates the four channel copies and the chopper phase
xlspd PDB AVDD pdb_a pd_a DVDD AVDD AVSS akeno_ls
xls0 S0 pdb_a s0_a sb0_a DVDD AVDD AVSS akeno_ls
xls1 S1 pdb_a s1_a sb1_a DVDD AVDD AVSS akeno_ls
xls2 S2 pdb_a s2_a sb2_a DVDD AVDD AVSS akeno_ls
xls3 S3 pdb_a s3_a sb3_a DVDD AVDD AVSS akeno_ls
xlsph PH pdb_a ch_a chb_a DVDD AVDD AVSS akeno_ls

* mux, bias and buffer
xmux in0 in1 in2 in3 s0_a s1_a s2_a s3_a sb0_a sb1_a sb2_a sb3_a vin AVDD AVSS akeno_mux
xbias IBIAS vbp pd_a pdb_a AVDD AVSS akeno_bias
xamp vin FB OUT vbp pd_a ch_a chb_a AVDD AVSS akeno_amp

* top-level wiring from the macro's extraction, less what the leaves' own extractions hold
* (make wire-loads on the macro as drawn with the chopper; tests/test_wire_loads.py holds them to the drawn macro)
xw1 vin AVSS cparasitic c=26.1f
xw2 FB AVSS cparasitic c=37.5f
xw3 vbp AVSS cparasitic c=8.9f
xw4 pd_a AVSS cparasitic c=56.4f
xw5 pdb_a AVSS cparasitic c=52.0f
xw6 ch_a AVSS cparasitic c=47.4f
xw7 chb_a AVSS cparasitic c=37.6f
xw8 s0_a AVSS cparasitic c=14.4f
xw9 s1_a AVSS cparasitic c=13.6f
xw10 s2_a AVSS cparasitic c=12.3f
xw11 s3_a AVSS cparasitic c=13.4f
xw12 sb0_a AVSS cparasitic c=14.5f
xw13 sb1_a AVSS cparasitic c=12.7f
xw14 sb2_a AVSS cparasitic c=13.9f
xw15 sb3_a AVSS cparasitic c=13.6f
xw16 in0 AVSS cparasitic c=8.5f
xw17 in1 AVSS cparasitic c=6.7f
xw18 in2 AVSS cparasitic c=2.9f
xw19 in3 AVSS cparasitic c=10.1f
.ends akeno_core_open

* unity-gain buffer: OUT drives INN
.subckt akeno_core PAD0 PAD1 PAD2 PAD3 OUT IBIAS S0 S1 S2 S3 PDB PH AVDD AVSS DVDD
xopen PAD0 PAD1 PAD2 PAD3 OUT OUT IBIAS S0 S1 S2 S3 PDB PH AVDD AVSS DVDD akeno_core_open
.ends akeno_core
