include = "signoff/akeno.limits.toml"

[library]
cells = ["akeno_clamp", "akeno_mux", "akeno_amp"]

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 tools/noise_split.py noise_0.7.raw noise_1.0.raw noise_1.7.raw --cell akeno_amp=xcore.xopen.xamp --netlist run.sp --netlist $SIGNOFF_NETLIST --group pair=g:inp,g:inn --group mirror=n:s3,n:s4"

[[bench]]
name = "op"
command = "python3 tools/device_bench.py benches/op.sp"
cell = "akeno_amp"

[[bench]]
name = "op_crossings"
command = "python3 tools/device_bench.py benches/op.sp --case sf_hot:process=sf"
cell = "akeno_amp"
no_corners = "it writes its own kit sections"

[[spec]]
name = "offset_systematic"
about = "Offset without mismatch"
figure = "offset.vos_mv"
min = -0.3
max = 0.3
unit = "mV"

[[spec]]
name = "m1_headroom"
about = "Source-drain voltage of M1 and M2"
figure = "op.m1_vsd_v"
min = 0.25
unit = "V"

[[spec]]
name = "m1_saturation_sf_hot"
about = "Saturation margin of M1 and M2 at sf and 85 C"
figure = "op_crossings.sf_hot_m1_vsat_v"
min = 0.05
unit = "V"

[[spec]]
name = "psrr_avss_1m"
about = "Rejection from AVSS at 1 MHz"
figure = "psrr.psrr_avss_1m_db"
min = 20
unit = "dB"
stretch = true
