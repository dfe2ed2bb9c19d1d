* supplies, bias current, pads and load
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.include pads.inc

* 20 MHz clock, rising edges at 25 ns + k 50 ns; inputs move at multiples of 50 ns
vclk clk_in 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)

* chopper phase held low
vphase phase_in 0 0

* controller as its gate netlist in Icarus; every bridge delay is set because they default to 1 ns
abridge_in [clk_in rst_in en_in sel0_in sel1_in phase_in] [clk_d rst_d en_d sel0_d sel1_d phase_d] ctrl_in
.model ctrl_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
actrl [clk_d rst_d en_d sel0_d sel1_d phase_d] [s0_d s1_d s2_d s3_d pdb_d ph_d rdy_d] null ctrl
.model ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl/akeno_ctrl.vvp"] delay=200p)
abridge_out [s0_d s1_d s2_d s3_d pdb_d ph_d rdy_d] [s0_b s1_b s2_b s3_b pdb_b ph_b rdy] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.5n t_fall=0.5n)

* kit buffers on DVDD give the level shifters real edges
xbs0 s0 s0_b dvdd 0 sg13g2_buf_1
xbs1 s1 s1_b dvdd 0 sg13g2_buf_1
xbs2 s2 s2_b dvdd 0 sg13g2_buf_1
xbs3 s3 s3_b dvdd 0 sg13g2_buf_1
xbpdb pdb pdb_b dvdd 0 sg13g2_buf_1
xbph ph ph_b dvdd 0 sg13g2_buf_1
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd 0 dvdd akeno_core

* estimated wire loads, as in akeno
xw1 s0 0 cparasitic c=10f
xw2 s1 0 cparasitic c=10f
xw3 s2 0 cparasitic c=10f
xw4 s3 0 cparasitic c=10f
xw5 pdb 0 cparasitic c=10f
xw6 ph 0 cparasitic c=10f

* the chopper's phase nets at phase low; the operating point search otherwise failed now and then
* on mismatch samples (three of 30 offset samples at tt), in the drivers' dead state where the
* pair's drains have no dc path
.nodeset v(xcore.xopen.xamp.pa)={vdd} v(xcore.xopen.xamp.pan)=0
.nodeset v(xcore.xopen.xamp.pb)=0 v(xcore.xopen.xamp.pbn)={vdd}
.nodeset v(xcore.xopen.xamp.pa0)={vdd} v(xcore.xopen.xamp.pb0)=0
