# Delays of the routed sequencer at one corner of the kit's library (LIBERTY), as SDF for its gate-level
# simulations. The setup is that of flow/typical.tcl with the corner's library in place of the typical one.

read_liberty $::env(PLATFORM_LIB)/$::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design knitratio_sequencer
read_spef $::env(RESULTS)/6_final.spef

create_clock -name clk -period 125 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 2.0 [all_inputs]
set_load 0.02 [all_outputs]

write_sdf -divider . -include_typ -no_timestamp $::env(SDF)
