* akeno_core
.include akeno_clamp.spice
.include akeno_ls.spice
.include akeno_mux.spice
.include akeno_bias.spice
.include akeno_amp.spice

.subckt akeno_core_open PAD0 PAD1 PAD2 PAD3 OUT FB IBIAS S0 S1 S2 S3 PDB AVDD AVSS DVDD

* pads
xclamp0 PAD0 in0 AVDD AVSS akeno_clamp
xclamp1 PAD1 in1 AVDD AVSS akeno_clamp
xclamp2 PAD2 in2 AVDD AVSS akeno_clamp
xclamp3 PAD3 in3 AVDD AVSS akeno_clamp

* level shifters; the power-down copy gates the four channel copies
xlspd PDB AVDD pdb_a pd_a DVDD AVDD AVSS akeno_ls
xls0 S0 pdb_a s0_a sb0_a DVDD AVDD AVSS akeno_ls
xls1 S1 pdb_a s1_a sb1_a DVDD AVDD AVSS akeno_ls
xls2 S2 pdb_a s2_a sb2_a DVDD AVDD AVSS akeno_ls
xls3 S3 pdb_a s3_a sb3_a DVDD AVDD AVSS akeno_ls

* mux, bias and buffer
xmux in0 in1 in2 in3 s0_a s1_a s2_a s3_a sb0_a sb1_a sb2_a sb3_a vin AVDD AVSS akeno_mux
xbias IBIAS vbp pd_a pdb_a AVDD AVSS akeno_bias
xamp vin FB OUT vbp pd_a AVDD AVSS akeno_amp

* estimated wire loads
xw1 vin AVSS cparasitic c=80f
xw2 FB AVSS cparasitic c=30f
xw3 vbp AVSS cparasitic c=40f
.ends akeno_core_open

* unity-gain buffer: OUT drives INN
.subckt akeno_core PAD0 PAD1 PAD2 PAD3 OUT IBIAS S0 S1 S2 S3 PDB AVDD AVSS DVDD
xopen PAD0 PAD1 PAD2 PAD3 OUT OUT IBIAS S0 S1 S2 S3 PDB AVDD AVSS DVDD akeno_core_open
.ends akeno_core
