source /opt/signoff/sdc.tcl

set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays from the mean clock arrival at the registers
set outside [at_mean_arrival CLK]

# inputs from the converter, on CLK
# 20 % of the period is twice the 5 ns after the edge at which the testbench's converter moves SEL and PHASE.
# The minimum of zero lets an input change right at the edge. EN and RST_N are asynchronous in use,
# and timing them on CLK as well keeps a bound on their clear paths (recovery, removal, cleared outputs).
set inputs [get_ports {EN RST_N SEL[*] PHASE}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# switches, power-down and phase into the level shifters, RDY into the converter
# 20 % of the period covers the 10 ns that the level shifter's delay row allows, and RDY gets the same share.
set outputs [get_ports {S[*] PDB PH RDY}]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# RDY follows SEL and PHASE through gates alone, so that path gets the 30 ns the two delays above leave of a period
