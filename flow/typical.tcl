# The routed sequencer at 1.2 V and 25 C: the kit's typical library, the flow's netlist and parasitics, the
# 8 MHz clock propagated through the tree and the gates, the convert bench's 2 ns edges on every input, and
# the analog gate drivers' inputs on the outputs. Read by flow/power.tcl.

read_liberty $::env(PLATFORM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(RESULTS)/6_final.v
link_design knitratio_sequencer
read_spef $::env(RESULTS)/6_final.spef

create_clock -name clk -period 125 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 2.0 [all_inputs]
set_load 0.02 [all_outputs]
