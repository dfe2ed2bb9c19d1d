* synthetic noise run around the cells of datasheet_cells.spice
.include cells.spice
.subckt akeno_core_open PAD0 PAD1 PAD2 PAD3 OUT FB IBIAS S0 S1 S2 S3 PDB AVDD AVSS DVDD
xclamp0 PAD0 in0 AVDD AVSS akeno_clamp
xclamp1 PAD1 in1 AVDD AVSS akeno_clamp
xclamp2 PAD2 in2 AVDD AVSS akeno_clamp
xclamp3 PAD3 in3 AVDD AVSS akeno_clamp
xlspd PDB AVDD pdb_a pd_a DVDD AVDD AVSS akeno_ls
xmux in0 in1 in2 in3 S0 S1 S2 S3 sb0 sb1 sb2 sb3 vin AVDD AVSS akeno_mux
xbias IBIAS vbp pd_a pdb_a AVDD AVSS akeno_bias
xamp vin FB OUT vbp pd_a AVDD AVSS akeno_amp
xw1 vin AVSS cparasitic c=80f
.ends akeno_core_open
.subckt akeno_core PAD0 PAD1 PAD2 PAD3 OUT IBIAS S0 S1 S2 S3 PDB AVDD AVSS DVDD
xopen PAD0 PAD1 PAD2 PAD3 OUT OUT IBIAS S0 S1 S2 S3 PDB AVDD AVSS DVDD akeno_core_open
.ends akeno_core
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb avdd 0 dvdd akeno_core
rib ibias 0 100meg
.end
