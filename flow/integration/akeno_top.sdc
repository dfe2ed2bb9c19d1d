set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N EN SEL[*] PHASE}]
set_load 0.01 [get_ports RDY]

# the converter's ports, 20 % of the period outside
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports {RST_N EN SEL[*] PHASE}]
set_input_delay -clock CLK -min 0.0 [get_ports {RST_N EN SEL[*] PHASE}]
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports RDY]
set_output_delay -clock CLK -min 0.0 [get_ports RDY]
