# RDY is ready & (SEL == served) & (PHASE == phase served), all flops, but write_timing_model gives RDY
# only its combinational arcs from SEL[*] and PHASE and drops the one from CLK. With timing through
# those ports disabled the model keeps the clocked path, and tools/views.py takes RDY's CLK arc from
# it and nothing else.
# One corner a session: with two corners defined, write_timing_model -scene fast gave every output
# arc the slow corner's intrinsic delay.
define_corners $::env(AKENO_CORNER)
read_liberty -corner $::env(AKENO_CORNER) $::env(AKENO_LIB)
read_db $::env(AKENO_ODB)
read_sdc $::env(AKENO_SDC)
read_spef $::env(AKENO_SPEF)

# clocks as the flow's generate_abstract.tcl sets them
set_propagated_clock [all_clocks]
set_clock_latency -source 0 [all_clocks]

set_disable_timing [get_ports {SEL[*] PHASE}]

write_timing_model -scene $::env(AKENO_CORNER) $::env(AKENO_MODELS)/akeno_ctrl_clocked_$::env(AKENO_CORNER).lib
